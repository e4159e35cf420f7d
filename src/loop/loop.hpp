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

constexpr double design_crossover_hz = 2.9e6;

}  // namespace lentick
