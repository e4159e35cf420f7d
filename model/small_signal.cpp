#include "model/small_signal.hpp"

namespace lentick::model {

LoopParameters small_signal(const Parameters& parameters, double kvco_hz_per_v, int tile_ratio, double icp_a) {
    LoopParameters loop{icp_a, kvco_hz_per_v, 2 * tile_ratio};
    loop.r_ohm = parameters.filter_r_ohm;
    loop.c1_f = parameters.filter_c1_f;
    loop.c2_f = parameters.vctrl_c_f;
    loop.regulator_hz = parameters.regulator_pole_hz;
    loop.divider_delay_s = parameters.divider_latency_s;
    return loop;
}

}  // namespace lentick::model
