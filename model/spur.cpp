#include "model/spur.hpp"

#include <cmath>
#include <stdexcept>

#include "model/loop.hpp"

namespace lentick::model {

double reference_spur_dbc(double ripple_v, double gain_hz_per_v, double regulator_pole_hz, int ring_to_tile) {
    if (!(ripple_v > 0) || !(gain_hz_per_v > 0) || !(regulator_pole_hz > 0) || ring_to_tile < 1)
        throw std::invalid_argument("reference spur: ripple, gain, regulator pole and division must be positive");
    const double regulator = 1.0 / std::hypot(1.0, reference_hz / regulator_pole_hz);
    const double deviation_hz = gain_hz_per_v * regulator * ripple_v / ring_to_tile;
    const double beta = deviation_hz / reference_hz;
    return 20 * std::log10(beta / 2);
}

}  // namespace lentick::model
