#include "bench/jitter.hpp"

namespace lentick {

int noise_check(const Bench&) { throw MeasureError("the noise runs are not built yet"); }

}  // namespace lentick
