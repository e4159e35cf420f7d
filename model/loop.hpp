#pragma once

#include <array>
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

// the lowest code that the trim may set at any band and ratio, held by the model's trim_code_floor row, and the
// lowest at which the pump bench holds its static phase error
constexpr int trim_code_floor = 14;

// The guard's drift allowance lambda, the ratio of the faster to the slower ring at one vctrl less one, as the
// logic's DRIFT_NUMERATOR / DRIFT_DENOMINATOR in rtl/band_table.sv.
constexpr int drift_numerator = 2;
constexpr int drift_denominator = 25;
constexpr double drift_allowance = double(drift_numerator) / drift_denominator;

// the logic's guard on a band's two 64-cycle counts for a tile ratio N, with T = 32 N / 3 and S = |Cgain - Cmid|:
// T (1 + lambda) - Cmid <= S and Cmid - T (1 - lambda) <= S
bool guard_accepts(int count_mid, int count_gain, int tile_ratio);

// the smaller distance of the predicted vctrl inside the guard's two edges, as a share of the ladder step, for a
// target count that need not be a whole ratio; negative outside
double guard_margin(double count_mid, double count_gain, double target_count);

// the logic takes a band's gain point at Vlo when its Vmid count is above this, at Vhi otherwise
constexpr int gain_split_count = 99;

// the logic's band table: every band's 64-cycle counts at Vmid and at its gain point, band 0 the fastest
constexpr int band_codes = 8;
struct BandCounts {
    int mid = 0;
    int gain = 0;
};
using BandTable = std::array<BandCounts, band_codes>;

// whether band a's predicted lock vctrl lies strictly nearer Vmid than band b's, |32 N - 3 Cmid| / S compared
// crosswise
bool nearer_centre(const BandCounts& a, const BandCounts& b, int tile_ratio);

// the band that the guard accepts with its predicted vctrl nearest Vmid, the lower code on a tie, or -1; faster
// takes only codes below `from`, slower only codes above it
enum class Direction { any, faster, slower };
int centred_band(const BandTable& table, int tile_ratio, Direction direction = Direction::any, int from = 0);

// the logic's trim code from a band's count difference: the largest c with 5 D (2 c - 1) <= 594 N, limited to 1 to
// 31, and 31 for no difference
int trim_code_of_counts(int tile_ratio, int count_difference);

// the search as the logic runs it on a fresh table: 32-cycle probes of 100, x10 and xx1 at Vmid (half the 64-cycle
// count, rounded down) keep a bit while 3 C32 >= 16 N, and the band taken is the table's centred one, -1 when no
// band holds the ratio. The logic counts the band that the probes found once more and stores it, which on a ring
// that has not moved since the table leaves the table as it was.
struct BandChoice {
    int searched = 0;
    int band = -1;
    int code = 0;
};
BandChoice choose_band(const BandTable& table, int tile_ratio);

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

// Every ring target from low_hz to high_hz in `steps` equal steps, on the counts of the swept bands at the ladder
// taps (the worse of the integers next to each exact count): the band that holds the target furthest inside the
// guard, and the smallest of those margins in volts of predicted vctrl, negative where no band holds a target.
struct GuardCoverage {
    double margin_v = 0.0;
    double target_hz = 0.0;
    int band = -1;
};
GuardCoverage guard_coverage(const std::vector<BandSweep>& bands, double vlo, double vmid, double vhi, double low_hz,
                             double high_hz, int steps);

constexpr double design_crossover_hz = 2.9e6;

}  // namespace lentick
