#pragma once

#include <deque>
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "model/analog.hpp"
#include "model/logic.hpp"

namespace lentick::model {

// one reference cycle, recorded at its closing rising edge
struct CycleRecord {
    double time_s;
    double ring_hz;  // mean over the cycle
    double vctrl_v;
    Outputs outputs;
    double held_v;  // C1's top plate, the filter's inner node
};

// a moment at which the tile clock ran while a preset was applied
struct GateViolation {
    double time_s;
    int preset;
};

// the analog loop closed through the Verilated logic
class LoopModel {
public:
    explicit LoopModel(const Parameters& parameters);

    // a write strobe of one reference cycle, set and cleared on falling edges
    void write(int address, int data);
    int read(int address);

    void run_cycles(int cycles);
    // runs until done holds at a rising edge, and says whether it did within the limit
    bool run_until(const std::function<bool(const CycleRecord&)>& done, int cycle_limit);

    // labels excursions of the cold start by what the logic is doing: start-up, table, then search
    void start_cold();
    // labels excursions of a ratio change: a single step, or hop once the band changes; a larger one is a search
    void start_change(bool single_step);

    double time() const { return analog.time(); }
    const Outputs& outputs() const { return outputs_; }
    BandTable band_table() const { return logic_.band_table(); }

    AnalogLoop analog;
    std::vector<CycleRecord> history;
    std::vector<GateViolation> gate_violations;

private:
    void step();
    void apply();
    void label(const Outputs& before);

    Logic logic_;
    Outputs outputs_;
    std::deque<std::pair<int, int>> writes_;
    bool strobe_ = false;

    enum class Context { other, cold, step } context_ = Context::other;
    long bias_cycles_ = 0;
    int bands_seen_ = 0;
};

}  // namespace lentick::model
