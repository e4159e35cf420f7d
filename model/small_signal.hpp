#pragma once

#include "model/loop.hpp"
#include "model/parameters.hpp"

namespace lentick::model {

// the loop equations at one operating point, with the corner's filter, regulator pole and divider latency
LoopParameters small_signal(const Parameters& parameters, double kvco_hz_per_v, int tile_ratio, double icp_a);

}  // namespace lentick::model
