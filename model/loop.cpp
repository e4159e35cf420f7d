#include "model/loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace lentick {

namespace {

// ring frequency of one feedback edge in a 64-cycle count at divide-by-6
constexpr double hz_per_count = 12.0 * reference_hz / 64.0;

}  // namespace

namespace {

constexpr double pi = 3.14159265358979323846;

std::complex<double> jw(double f_hz) { return {0.0, 2.0 * pi * f_hz}; }

// |T| falls monotonically over the search span, so bisect on its logarithm
double unity_crossing(const LoopParameters& loop, double low_hz, double high_hz) {
    if (std::abs(open_loop_gain(loop, low_hz)) < 1.0 || std::abs(open_loop_gain(loop, high_hz)) > 1.0)
        throw std::runtime_error("loop gain does not cross unity between 10 kHz and 1 GHz");
    for (int step = 0; step < 200; ++step) {
        double middle = std::sqrt(low_hz * high_hz);
        (std::abs(open_loop_gain(loop, middle)) > 1.0 ? low_hz : high_hz) = middle;
    }
    return std::sqrt(low_hz * high_hz);
}

}  // namespace

// Z = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),  Cs = C1 C2 / (C1 + C2)
std::complex<double> filter_impedance(const LoopParameters& loop, double f_hz) {
    const auto s = jw(f_hz);
    const double series = loop.c1_f * loop.c2_f / (loop.c1_f + loop.c2_f);
    return (1.0 + s * loop.r_ohm * loop.c1_f) / (s * (loop.c1_f + loop.c2_f) * (1.0 + s * loop.r_ohm * series));
}

// T = Icp Z Kvco / (2N s), with the pfd's sampling as half a reference period of delay,
// the regulator as a pole and the divider chain as its latency
std::complex<double> open_loop_gain(const LoopParameters& loop, double f_hz) {
    const auto s = jw(f_hz);
    const double sampling_s = 0.5 / reference_hz;
    const auto delay = std::exp(-s * (sampling_s + loop.divider_delay_s));
    const auto regulator = 1.0 / (1.0 + s / (2.0 * pi * loop.regulator_hz));
    return loop.icp_a * filter_impedance(loop, f_hz) * loop.kvco_hz_per_v / (double(loop.ratio) * s) * delay * regulator;
}

LoopFigures loop_figures(const LoopParameters& loop) {
    LoopFigures figures{};
    figures.crossover_hz = unity_crossing(loop, 1e4, 1e9);
    figures.phase_margin_deg = 180.0 + std::arg(open_loop_gain(loop, figures.crossover_hz)) * 180.0 / pi;

    // closed loop H = T / (1 + T), -3 dB against its low-frequency value of 1
    double low = figures.crossover_hz, high = 1e9;
    auto closed = [&](double f) { auto t = open_loop_gain(loop, f); return std::abs(t / (1.0 + t)); };
    if (closed(low) < std::sqrt(0.5)) throw std::runtime_error("closed loop falls below -3 dB before crossover");
    for (int step = 0; step < 200; ++step) {
        double middle = std::sqrt(low * high);
        (closed(middle) > std::sqrt(0.5) ? low : high) = middle;
    }
    figures.closed_loop_3db_hz = std::sqrt(low * high);
    return figures;
}

int count_at(double ring_hz, int window_cycles) {
    const double feedback_hz = ring_hz / 12.0;
    return int(std::floor(feedback_hz * window_cycles / reference_hz));
}

// K = (Fa - Fb) / (Va - Vb), with F = 12 C x 50 MHz / 64 for a 64-cycle count C
double local_gain(int count_a, double volts_a, int count_b, double volts_b) {
    if (count_a <= 0 || count_b <= 0 || volts_a == volts_b)
        throw std::runtime_error("gain trim needs two positive counts at two voltages");
    return (count_a - count_b) * hz_per_count / (volts_a - volts_b);
}

// Both edges are multiplied by 3 for T and by the allowance's denominator, so they stay in integers.
bool guard_accepts(int count_mid, int count_gain, int tile_ratio) {
    const int span = 3 * drift_denominator * std::abs(count_gain - count_mid);
    const int target = 32 * tile_ratio, mid = 3 * drift_denominator * count_mid;
    return target * (drift_denominator + drift_numerator) - mid <= span &&
           mid - target * (drift_denominator - drift_numerator) <= span;
}

double guard_margin(double count_mid, double count_gain, double target_count) {
    const double span = std::abs(count_gain - count_mid);
    if (!(span > 0) || !(count_mid > 0) || !(target_count > 0))
        throw std::runtime_error("the guard needs two different positive counts and a positive target");
    const double upper = span - target_count * (1 + drift_allowance) + count_mid;
    const double lower = span - count_mid + target_count * (1 - drift_allowance);
    return std::min(upper, lower) / span;
}

namespace {

void check_ratio(int tile_ratio) {
    if (tile_ratio < 6 || tile_ratio > 12) throw std::runtime_error("the tile ratio must lie in 6 to 12");
}

bool usable(const BandCounts& entry) { return entry.mid > 0 && entry.gain > 0; }

}  // namespace

bool nearer_centre(const BandCounts& a, const BandCounts& b, int tile_ratio) {
    const long distance_a = std::abs(32 * tile_ratio - 3 * a.mid), distance_b = std::abs(32 * tile_ratio - 3 * b.mid);
    return distance_a * std::abs(b.gain - b.mid) < distance_b * std::abs(a.gain - a.mid);
}

int centred_band(const BandTable& table, int tile_ratio, Direction direction, int from) {
    check_ratio(tile_ratio);
    int best = -1;
    for (int band = 0; band < band_codes; ++band) {
        const BandCounts& entry = table[band];
        if (entry.mid < 0 || entry.gain < 0 || entry.mid > 511 || entry.gain > 511)
            throw std::runtime_error("band " + std::to_string(band) + ": a count outside 0 to 511");
        if ((direction == Direction::faster && band >= from) || (direction == Direction::slower && band <= from)) continue;
        if (!usable(entry) || !guard_accepts(entry.mid, entry.gain, tile_ratio)) continue;
        if (best < 0 || nearer_centre(entry, table[best], tile_ratio)) best = band;
    }
    return best;
}

int trim_code_of_counts(int tile_ratio, int count_difference) {
    check_ratio(tile_ratio);
    if (count_difference < 0) throw std::runtime_error("a count difference cannot be negative");
    if (count_difference == 0) return pump_code_max;
    int code = 1;
    while (code < pump_code_max && 5 * count_difference * (2 * (code + 1) - 1) <= 594 * tile_ratio) ++code;
    return code;
}

BandChoice choose_band(const BandTable& table, int tile_ratio) {
    check_ratio(tile_ratio);
    BandChoice choice;
    for (int bit = 2; bit >= 0; --bit) {
        const int trial = choice.searched | (1 << bit);
        if (3 * (table[trial].mid / 2) >= 16 * tile_ratio) choice.searched = trial;
    }
    choice.band = centred_band(table, tile_ratio);
    if (choice.band >= 0)
        choice.code = trim_code_of_counts(tile_ratio, std::abs(table[choice.band].mid - table[choice.band].gain));
    return choice;
}

double vctrl_at(const BandSweep& band, double f_hz) {
    if (band.volts.size() < 2 || band.hz.size() != band.volts.size())
        throw std::runtime_error("a band sweep needs two or more points, each with a frequency");
    for (std::size_t k = 1; k < band.hz.size(); ++k)
        if (!(band.hz[k] > band.hz[k - 1]) || !(band.volts[k] > band.volts[k - 1]))
            throw std::runtime_error("a band sweep must rise in vctrl and in frequency");
    std::size_t k = 1;
    while (k + 1 < band.hz.size() && band.hz[k] < f_hz) ++k;
    const double slope = (band.volts[k] - band.volts[k - 1]) / (band.hz[k] - band.hz[k - 1]);
    return band.volts[k - 1] + (f_hz - band.hz[k - 1]) * slope;
}

namespace {

// frequency of a swept band at one of its swept voltages
double frequency_at(const BandSweep& band, double volts) {
    for (std::size_t k = 0; k < band.volts.size() && k < band.hz.size(); ++k)
        if (std::abs(band.volts[k] - volts) < 1e-6) return band.hz[k];
    throw std::runtime_error("a band sweep has no point at " + std::to_string(volts) + " V");
}

}  // namespace

std::vector<DriftCase> drift_cases(const std::vector<BandSweep>& calibrated, const std::vector<BandSweep>& running,
                                   double vlo, double vmid, double vhi, double window_low_v, double window_high_v) {
    if (calibrated.size() != running.size() || calibrated.empty())
        throw std::runtime_error("drift needs the same bands at both temperatures");
    std::vector<DriftCase> cases;
    for (std::size_t band = 0; band < calibrated.size(); ++band) {
        const BandSweep& sweep = calibrated[band];
        const double mid_count = frequency_at(sweep, vmid) / hz_per_count;
        const double gain_count = frequency_at(sweep, mid_count > gain_split_count ? vlo : vhi) / hz_per_count;
        for (int tile_ratio = 6; tile_ratio <= 12; ++tile_ratio) {
            bool accepted = false;
            for (double m : {std::floor(mid_count), std::ceil(mid_count)})
                for (double g : {std::floor(gain_count), std::ceil(gain_count)})
                    accepted = accepted || guard_accepts(int(m), int(g), tile_ratio);
            if (!accepted) continue;
            const double target_hz = 2.0 * tile_ratio * reference_hz;
            const double after = vctrl_at(running[band], target_hz);
            cases.push_back({int(band), tile_ratio, vctrl_at(sweep, target_hz), after,
                             std::min(after - window_low_v, window_high_v - after)});
        }
    }
    return cases;
}

double worst_margin(const std::vector<DriftCase>& cases) {
    if (cases.empty()) throw std::runtime_error("no band accepts any ratio, so there is no drift case");
    double worst = cases.front().margin_v;
    for (const DriftCase& item : cases) worst = std::min(worst, item.margin_v);
    return worst;
}

GuardCoverage guard_coverage(const std::vector<BandSweep>& bands, double vlo, double vmid, double vhi, double low_hz,
                             double high_hz, int steps) {
    if (bands.empty() || steps < 1 || !(low_hz > 0) || !(high_hz > low_hz) || !(vlo < vmid && vmid < vhi))
        throw std::runtime_error("guard coverage needs bands, a rising span of targets and the ladder's three taps");
    struct Reading {
        double mid, gain;
    };
    std::vector<std::vector<Reading>> readings;
    for (const BandSweep& sweep : bands) {
        const double mid = frequency_at(sweep, vmid) / hz_per_count;
        const double gain = frequency_at(sweep, mid > gain_split_count ? vlo : vhi) / hz_per_count;
        std::vector<Reading> band;
        for (double m : {std::floor(mid), std::ceil(mid)})
            for (double g : {std::floor(gain), std::ceil(gain)}) band.push_back({m, g});
        readings.push_back(band);
    }

    const double step_v = 0.5 * (vhi - vlo);
    GuardCoverage worst;
    for (int k = 0; k <= steps; ++k) {
        const double target_hz = low_hz + (high_hz - low_hz) * k / steps;
        const double target = target_hz / hz_per_count;
        GuardCoverage best{-std::numeric_limits<double>::infinity(), target_hz, -1};
        for (std::size_t band = 0; band < readings.size(); ++band) {
            double margin = std::numeric_limits<double>::infinity();
            for (const Reading& reading : readings[band])
                margin = reading.mid > 0 && reading.gain != reading.mid
                             ? std::min(margin, guard_margin(reading.mid, reading.gain, target))
                             : -std::numeric_limits<double>::infinity();
            if (margin > best.margin_v) best = {margin, target_hz, int(band)};
        }
        best.margin_v *= step_v;
        if (k == 0 || best.margin_v < worst.margin_v) worst = best;
    }
    return worst;
}

double trim_constant() {
    LoopParameters nominal{1.0, 1.0, 1};
    return 2.0 * pi * design_crossover_hz / (std::abs(filter_impedance(nominal, design_crossover_hz)));
}

int trim_code(double kvco_hz_per_v, int ratio) {
    if (!(kvco_hz_per_v > 0.0)) throw std::runtime_error("gain trim needs a positive ring gain");
    const double icp = trim_constant() * ratio / kvco_hz_per_v;
    return std::clamp(int(std::lround(icp / pump_unit_a)), 1, pump_code_max);
}

}  // namespace lentick
