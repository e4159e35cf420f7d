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

// checks outside CI on the lock point of the committed tt parameter case (make isf-check, make noise-check)
int isf_check(const Bench& bench);
int noise_check(const Bench& bench);

}  // namespace lentick
