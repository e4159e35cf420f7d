#pragma once

#include <string>

#include "model/loop_model.hpp"

namespace lentick::model {

constexpr int cold_start_cycle_limit = 12000;
constexpr int change_cycle_limit = 2500;
constexpr double settle_ppm = 100.0;

struct Outcome {
    bool done = false;
    double settle_s = 0.0;  // from the write until the tile clock runs within 100 ppm for good
    std::string reason;
};

// enable from reset with a target ratio, until locked or cal_fail
Outcome cold_start(LoopModel& model, int tile_ratio, int cycle_limit = cold_start_cycle_limit);

// a legal ratio write from lock, until locked again at the new ratio
Outcome change_ratio(LoopModel& model, int tile_ratio, int cycle_limit = change_cycle_limit);

// the last cycle after a write in which the tile clock was gated or off frequency, measured from the write
Outcome settle_time(const LoopModel& model, std::size_t first_cycle, double write_time_s, int tile_ratio);

bool in_lock(const CycleRecord& record, int tile_ratio);

}  // namespace lentick::model
