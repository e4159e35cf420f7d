#include "bench/jitter.hpp"

namespace lentick {

ImpulseSensitivity impulse_sensitivity(const Bench&, const LockPoint&, const std::string& run, const IsfSettings&) {
    throw MeasureError(run + ": the impulse sensitivity run is not built yet");
}

int isf_check(const Bench&) { throw MeasureError("the impulse sensitivity check is not built yet"); }

}  // namespace lentick
