#pragma once

#include <array>
#include <string>
#include <vector>

#include "bench/driver.hpp"
#include "bench/loop_runs.hpp"
#include "model/parameters.hpp"

namespace lentick {

// the 600 MHz lock point as the model's cold start reaches it on the bench's own measurements
struct LockPoint {
    int ratio = 12;
    int band = 0;
    int code = 0;
    double vctrl_v = 0.0;
    double ring_hz = 0.0;
    double gain_hz_per_v = 0.0;  // d f_ring / d vctrl of the band at vctrl_v
    double icp_a = 0.0;          // mean of the pump's up and down currents at the code and vctrl_v
};

// the lock point that lentick-model lock-point prints for a parameter file
LockPoint lock_point(const Bench& bench, const std::string& parameter_path);

// ring nodes b0 to b5 and vreg
constexpr int ring_nodes = 6;
using NodeVoltages = std::array<double, ring_nodes + 1>;

struct IsfSettings {
    int node = 0;           // ring node kicked, b0 to b5
    double charge_c = 0.0;  // 0 takes the run's default
    int kicks = 0;          // 0 takes the run's default
    double offset_cycles = 0.0;  // every kick later by this share of a cycle, to follow another node's place
};

// The ring's impulse sensitivity at one node from one transient with small charge kicks. Phases are fractions of
// the cycle after the rising crossing of b0 at vreg / 2; a kick puts positive charge into the node, and its shift
// is the delay of the later edges (positive when they come later) per coulomb.
struct ImpulseSensitivity {
    int node = 0;
    double ring_hz = 0.0;  // over the quiet cycles before the first kick
    double vreg_v = 0.0;
    double charge_c = 0.0;
    std::vector<double> phase;
    std::vector<double> shift_s_per_c;
    double rms_s_per_c = 0.0, mean_s_per_c = 0.0;  // over the cycle, by the trapezoid rule

    // ring nodes and vreg at evenly spread phases of one quiet cycle, for the noise runs
    std::vector<double> bias_phase;
    std::vector<NodeVoltages> bias_volts;

    // each node's rising crossing after b0's over the last quiet cycle, as a share of the cycle
    std::array<double, ring_nodes> place{};

    // the run's length as kicks x cycles a kick x steps a cycle, and its price
    int kicks = 0;
    int cycles_per_kick = 0;
    int steps_per_cycle = 0;
    double simulated_s = 0.0;
    double cpu_s = 0.0;
};

ImpulseSensitivity impulse_sensitivity(const Bench& bench, const LockPoint& lock, const std::string& run,
                                       const IsfSettings& settings = {});

// The jitter of the tile clock at a lock point from 10 kHz to 25 MHz, an estimate from .noise runs at the ring's
// bias points, the regulator and the pump and from the ring's impulse sensitivity, each source seen through the
// loop model. Percentages are shares of the total jitter power.
struct JitterEstimate {
    double jitter_ps = 0.0;
    double ring_ps = 0.0, regulator_ps = 0.0, pump_ps = 0.0, filter_ps = 0.0, bias_ps = 0.0;
    double ring_pct = 0.0, regulator_pct = 0.0, pump_pct = 0.0, filter_pct = 0.0, bias_pct = 0.0;
    double ring_flicker_pct = 0.0;         // the flicker's share of the ring's own jitter power

    // the ring at the lock point from the band's curve, as the regulator run loads it and the supply path takes it
    double vreg_v = 0.0;
    double ring_current_a = 0.0;
    double supply_gain_hz_per_v = 0.0;     // d f_ring / d vreg
    double load_s = 0.0, load_rest_a = 0.0, load_f = 0.0;
    double duty = 0.0;                     // the pump's on-time a reference cycle

    double ring_cpu_s = 0.0, regulator_cpu_s = 0.0, pump_cpu_s = 0.0;
    std::string table;                     // phase_noise.dat
};

// the noise runs and their integration; writes phase_noise.dat (offset, then L(f) at the tile clock for the total
// and each source) in bench.folder
JitterEstimate jitter_estimate(const Bench& bench, const model::Parameters& parameters, const LockPoint& lock,
                               const RingCurve& band, const ImpulseSensitivity& isf, double on_time_s);

// checks outside CI on the lock point of the committed tt parameter case (make isf-check, make noise-check)
int isf_check(const Bench& bench);
int noise_check(const Bench& bench);

}  // namespace lentick
