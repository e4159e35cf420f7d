#include "model/scenario.hpp"

#include <cmath>

namespace lentick::model {

namespace {

// the settled tile clock must hold for at least this many cycles before a run ends
constexpr int sustain_cycles = 50;

std::string ratio_text(int tile_ratio) { return std::to_string(tile_ratio); }

bool off_frequency(const CycleRecord& record, int tile_ratio) {
    const double target = 2.0 * tile_ratio / reference_period_s;
    return !record.outputs.out_en || std::abs(record.ring_hz / target - 1.0) * 1e6 > settle_ppm;
}

}  // namespace

bool in_lock(const CycleRecord& record, int tile_ratio) {
    return record.outputs.locked && !record.outputs.busy && record.outputs.ratio == tile_ratio;
}

Outcome settle_time(const LoopModel& model, std::size_t first_cycle, double write_time_s, int tile_ratio) {
    Outcome outcome;
    const auto& history = model.history;
    std::size_t last_bad = first_cycle;
    bool any_bad = false;
    for (std::size_t cycle = first_cycle; cycle < history.size(); ++cycle)
        if (off_frequency(history[cycle], tile_ratio)) {
            last_bad = cycle;
            any_bad = true;
        }
    if (history.size() < first_cycle + sustain_cycles || (any_bad && history.size() - last_bad <= sustain_cycles)) {
        outcome.reason = "the tile clock did not hold within 100 ppm of N " + ratio_text(tile_ratio) + " for " +
                         std::to_string(sustain_cycles) + " cycles before the run ended";
        return outcome;
    }
    outcome.done = true;
    outcome.settle_s = any_bad ? history[last_bad].time_s - write_time_s : 0.0;
    return outcome;
}

Outcome cold_start(LoopModel& model, int tile_ratio, int cycle_limit) {
    model.start_cold();
    const double start = model.time();
    const std::size_t first = model.history.size();
    model.write(1, tile_ratio);
    model.write(0, 1);
    const bool finished = model.run_until(
        [&](const CycleRecord& record) { return record.outputs.cal_fail || in_lock(record, tile_ratio); }, cycle_limit);
    Outcome outcome;
    if (!finished) {
        outcome.reason = "cold start to N " + ratio_text(tile_ratio) + ": no lock within " +
                         std::to_string(cycle_limit) + " reference cycles";
        return outcome;
    }
    if (model.outputs().cal_fail) {
        outcome.reason = "cold start to N " + ratio_text(tile_ratio) + " ended in cal_fail";
        return outcome;
    }
    model.run_cycles(sustain_cycles);
    outcome = settle_time(model, first, start, tile_ratio);
    if (!outcome.done) outcome.reason = "cold start to N " + ratio_text(tile_ratio) + ": " + outcome.reason;
    return outcome;
}

Outcome change_ratio(LoopModel& model, int tile_ratio, int cycle_limit) {
    const int from = model.outputs().ratio;
    const std::string name = ratio_text(from) + " -> " + ratio_text(tile_ratio);
    model.start_change(std::abs(tile_ratio - from) == 1);
    const double start = model.time();
    const std::size_t first = model.history.size();
    model.write(1, tile_ratio);

    // the logic takes a cycle or two to leave the old lock
    const std::size_t written = model.history.size();
    const bool finished = model.run_until(
        [&](const CycleRecord& record) {
            return record.outputs.cal_fail || (model.history.size() > written + 2 && in_lock(record, tile_ratio));
        },
        cycle_limit);
    Outcome outcome;
    if (!finished) {
        outcome.reason = name + ": no lock within " + std::to_string(cycle_limit) + " reference cycles";
        return outcome;
    }
    if (model.outputs().cal_fail) {
        outcome.reason = name + " ended in cal_fail";
        return outcome;
    }
    model.run_cycles(sustain_cycles);
    outcome = settle_time(model, first, start, tile_ratio);
    if (!outcome.done) outcome.reason = name + ": " + outcome.reason;
    return outcome;
}

}  // namespace lentick::model
