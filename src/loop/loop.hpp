#pragma once

#include <complex>
#include <vector>

namespace lentick {

constexpr double reference_hz = 50e6;
constexpr double pump_unit_a = 2.5e-6;
constexpr int pump_code_max = 31;

struct LoopParameters {
    double icp_a;            // pump current
    double kvco_hz_per_v;    // ring gain at the operating point
    int ratio;               // ring to reference, 2N
    double r_ohm = 8e3;
    double c1_f = 45e-12;
    double c2_f = 0.95e-12;  // every capacitance on vctrl
    double regulator_hz = 50e6;
    double divider_delay_s = 1e-9;
};

std::complex<double> filter_impedance(const LoopParameters& loop, double f_hz);
std::complex<double> open_loop_gain(const LoopParameters& loop, double f_hz);

struct LoopFigures {
    double crossover_hz;
    double phase_margin_deg;
    double closed_loop_3db_hz;
};

LoopFigures loop_figures(const LoopParameters& loop);

// calibration counts: feedback edges at divide-by-6 over a window of reference cycles
int count_at(double ring_hz, int window_cycles);

// gain of a band as the straight line through two counts, the same at every target in the band
double local_gain(int count_a, double volts_a, int count_b, double volts_b);

// pump code of the gain trim, Icp = G 2N / K(f), rounded and limited to the code range
int trim_code(double kvco_hz_per_v, int ratio);

// the trim constant G, chosen so that the nominal loop crosses over at the design centre
double trim_constant();

// the logic's guard on a band's two 64-cycle counts: the straight line through them puts the target within
// 0.25 V x vdd / 1.8 of Vmid, that is 2 |32 N - 3 Cmid| <= 5 |Cgain - Cmid| for a tile ratio N
bool guard_accepts(int count_mid, int count_gain, int tile_ratio);

// the logic takes a band's gain point at Vlo when its Vmid count is above this, at Vhi otherwise
constexpr int gain_split_count = 99;

// a band swept over vctrl, frequencies rising
struct BandSweep {
    std::vector<double> volts, hz;
};

// vctrl at which a swept band runs at f, on straight segments extended past the swept ends
double vctrl_at(const BandSweep& band, double f_hz);

// Every band and tile ratio that the guard accepts on the counts of one sweep (either integer next to each exact
// count, as the window's phase decides), locked on the other sweep of the same band. The margin is the distance of
// that lock point inside [window_low_v, window_high_v], negative outside; the worst case is kept.
struct DriftCase {
    int band, tile_ratio;
    double calibrated_v, running_v, margin_v;
};
std::vector<DriftCase> drift_cases(const std::vector<BandSweep>& calibrated, const std::vector<BandSweep>& running,
                                   double vlo, double vmid, double vhi, double window_low_v, double window_high_v);
double worst_margin(const std::vector<DriftCase>& cases);

constexpr double design_crossover_hz = 2.9e6;

}  // namespace lentick
