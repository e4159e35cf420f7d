#pragma once

#include <string>
#include <vector>

#include "model/loop.hpp"
#include "model/parameters.hpp"

namespace lentick::model {

// a band's calibration counts as the model simulates them with the feedback edges in eight phases against the
// window
struct BandTrim {
    int band;
    std::vector<int> counts_mid;
    std::vector<int> counts_gain;
    bool gain_at_low;
};

struct OperatingPoint {
    int band;
    int ratio;
    double vctrl_v;
    double gain_hz_per_v;  // local gain at the lock point
    int code;
    double icp_a;
    LoopFigures figures;
};

// feedback edges at divide-by-6 over a window, after the preset has held for ten cycles; the lead is the ring
// phase to the first feedback edge, in ring cycles
int simulated_count(const Parameters& parameters, int band, int preset, int window_cycles, double lead);

std::vector<BandTrim> band_trims(const Parameters& parameters);
std::vector<OperatingPoint> operating_points(const Parameters& parameters);

int figures(const std::string& parameter_path);
int lock_point(const std::string& parameter_path);

}  // namespace lentick::model
