#pragma once

#include <array>
#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace lentick::model {

constexpr int band_count = 8;

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct BandPoint {
    double vctrl_v;
    double frequency_hz;
    double current_a;
};

struct PumpPoint {
    int code;
    double vctrl_v;
    double up_a;
    double down_a;
};

// one corner's loop, as the model bench measures it
struct Parameters {
    std::string corner;
    double vdd_v = 0.0;
    std::array<double, 3> ladder_v{};  // Vlo, Vmid, Vhi
    double filter_r_ohm = 0.0;
    double filter_c1_f = 0.0;
    double vctrl_c_f = 0.0;
    double regulator_pole_hz = 0.0;
    double pfd_reset_s = 0.0;
    double divider_latency_s = 0.0;
    double cml_low_hz = 0.0;
    double cml_high_hz = 0.0;
    double preset_settle_s = 0.0;
    double detector_threshold_s = 0.0;
    std::array<std::vector<BandPoint>, band_count> bands;  // sorted by vctrl
    std::vector<PumpPoint> pump;                           // sorted by code, then vctrl
};

Parameters read_parameters(const std::string& path);
Parameters parse_parameters(std::istream& input, const std::string& name);

// the same format back, with the comment lines given
void write_parameters(std::ostream& output, const Parameters& parameters, const std::vector<std::string>& comments);

}  // namespace lentick::model
