#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <numeric>

#include "bench/driver.hpp"
#include "model/loop.hpp"

namespace lentick {

namespace {

constexpr double window_low_v = 0.70;
constexpr double window_high_v = 1.30;
// the guard lies at least lambda / K inside the window, with K at most the ring_gain row's 2.0 /V
constexpr double guard_low_v = window_low_v + drift_allowance / 2.0;
constexpr double guard_high_v = window_high_v - drift_allowance / 2.0;
constexpr std::size_t run_cycles = 32;
constexpr std::size_t measured_cycles = 25;

// clk must come within this share of vreg of both rails in every measured cycle
constexpr double swing_margin = 0.10;

struct RingRun {
    RingPoint point;
    double clk_low_v;
    double clk_high_v;
    double reference_a;
};

// Below every corner's ring, slow and cold included, with the bands' period steps of about 2/7 of band 0's. The
// floor is 186 MHz for band 7 at 0.665 V, where the ring at ss, 1.71 V and -40 C runs at 228 MHz.
double frequency_floor_hz(int band, double vctrl) {
    return 0.65 * (860e6 + 700e6 * (vctrl - 0.665)) / (1 + 0.2857 * band);
}

// The run length follows the lower bound and the time step the upper bound of the ring frequency.
// A short run measures its last cycles - 7.
RingRun run_ring(const Bench& bench, int band, double vctrl, double low_hz, double high_hz, const std::string& run,
                 std::size_t cycles = run_cycles) {
    const std::size_t measured = cycles - (run_cycles - measured_cycles);
    const std::string folder = bench.simulate(
        "vco", run, {{"band", band}, {"vctrl", vctrl}, {"flow", low_hz}, {"fhigh", high_hz}, {"cycles", double(cycles)}});
    const Table table = bench.waveforms(folder, "vco.dat");
    const auto& clk = table.column("v(clk)");
    const auto& vreg = table.column("v(vreg)");
    const auto& current = table.column("iring");
    const auto& reference = table.column("iref");

    // threshold at half the settled supply of the ring
    const std::size_t half = vreg.size() / 2;
    const double level = 0.5 * std::accumulate(vreg.begin() + half, vreg.end(), 0.0) / double(vreg.size() - half);

    const auto edges = crossings(table.time, clk, level, Edge::rising);
    if (edges.size() < measured + 5)
        throw MeasureError(run + ": the ring gave " + std::to_string(edges.size()) + " edges, too few to measure");
    const std::size_t first = edges.size() - measured - 1;
    const double begin = edges[first], end = edges.back();

    // the shallowest swing of any measured cycle
    double worst_low = -std::numeric_limits<double>::infinity();
    double worst_high = std::numeric_limits<double>::infinity();
    std::size_t i = 0;
    for (std::size_t cycle = first; cycle + 1 < edges.size(); ++cycle) {
        double low = std::numeric_limits<double>::infinity(), high = -low;
        for (; i < table.time.size() && table.time[i] <= edges[cycle + 1]; ++i) {
            if (table.time[i] < edges[cycle]) continue;
            low = std::min(low, clk[i]);
            high = std::max(high, clk[i]);
        }
        worst_low = std::max(worst_low, low);
        worst_high = std::min(worst_high, high);
    }
    return {{mean_frequency(edges, first), time_average(table.time, vreg, begin, end),
             time_average(table.time, current, begin, end)},
            worst_low, worst_high, time_average(table.time, reference, begin, end)};
}

// the corner's sweep: the window, the ladder's taps at this supply and, where no tap is near, points between them
// for the local gain
std::vector<double> sweep_points(double vlo, double vmid, double vhi) {
    std::vector<double> points = {window_low_v, window_high_v, vlo, vmid, vhi};
    for (double inner : {0.80, 1.00, 1.20})
        if (std::abs(inner - vlo) > 0.06 && std::abs(inner - vmid) > 0.06 && std::abs(inner - vhi) > 0.06)
            points.push_back(inner);
    std::sort(points.begin(), points.end());
    std::vector<double> unique;
    for (double v : points)
        if (unique.empty() || v - unique.back() > 1e-3) unique.push_back(v);
    return unique;
}

std::size_t index_of(const std::vector<double>& volts, double v) {
    for (std::size_t i = 0; i < volts.size(); ++i)
        if (std::abs(volts[i] - v) < 1e-6) return i;
    throw MeasureError("no sweep point at " + std::to_string(v) + " V");
}

// the bias block's nbias reference in the first run, which make cml-table copies into the divider configuration's table
void write_reference(const Bench& bench, double reference_a) {
    if (!(reference_a > 0)) throw MeasureError("the bias block's reference current reads " + std::to_string(reference_a) + " A");
    std::ofstream out(bench.folder + "/reference.txt");
    out << "reference " << reference_a << "\n";
    if (!out) throw MeasureError("cannot write " + bench.folder + "/reference.txt");
    std::printf("tails' reference current %.3f uA\n", reference_a * 1e6);
}

}  // namespace

RingPoint ring_point(const Bench& bench, int band, double vctrl, const std::string& run) {
    const double floor_hz = frequency_floor_hz(band, vctrl);
    return run_ring(bench, band, vctrl, floor_hz, 3.5 * floor_hz, run).point;
}

RingPoint ring_point(const Bench& bench, int band, double vctrl, const std::string& run, double low_hz,
                     double high_hz) {
    return run_ring(bench, band, vctrl, low_hz, high_hz, run).point;
}

RingPoint ring_point_short(const Bench& bench, int band, double vctrl, const std::string& run, double low_hz,
                           double high_hz, std::size_t cycles) {
    if (cycles < 12 || cycles > run_cycles)
        throw MeasureError(run + ": a short ring run holds 12 to " + std::to_string(run_cycles) + " cycles");
    return run_ring(bench, band, vctrl, low_hz, high_hz, run, cycles).point;
}

RingPoint ring_point_short(const Bench& bench, int band, double vctrl, const std::string& run, std::size_t cycles) {
    const double floor_hz = frequency_floor_hz(band, vctrl);
    return ring_point_short(bench, band, vctrl, run, floor_hz, 3.5 * floor_hz, cycles);
}

double ring_frequency(const Bench& bench, int band, double vctrl, const std::string& run) {
    return ring_point(bench, band, vctrl, run).frequency_hz;
}

int vco_bench(const Bench& bench) {
    const double vlo = 0.70 / 1.80 * bench.vdd;
    const double vmid = 1.00 / 1.80 * bench.vdd;
    const double vhi = 1.30 / 1.80 * bench.vdd;
    const std::vector<double> volts = sweep_points(vlo, vmid, vhi);

    std::ofstream curves(bench.folder + "/tuning.dat");
    if (!curves) throw MeasureError("cannot write " + bench.folder + "/tuning.dat");
    curves << "# band vctrl_v frequency_hz vreg_v current_a\n";

    std::vector<BandRange> bands;
    std::vector<BandSweep> sweeps;
    double gain_max = 0, gain_min = std::numeric_limits<double>::infinity(), chord_error = 0;
    double probe_min = 0, probe_max = 0, first_hz = 0;
    for (int band = 0; band < 8; ++band) {
        std::vector<double> hz;
        for (std::size_t k = 0; k < volts.size(); ++k) {
            char run[40];
            std::snprintf(run, sizeof run, "band%d_%04.0f", band, volts[k] * 1000);

            // Band 0 starts from the floor. Every other band starts from the band above it, which runs faster by
            // at most the ratio of their period steps, and every later point from the point below it at up to 1.6 /V.
            double low_hz = frequency_floor_hz(band, volts[k]), high_hz = 3.5 * low_hz;
            if (k > 0) {
                low_hz = 0.9 * hz.back();
                high_hz = 1.05 * hz.back() * std::exp(1.6 * (volts[k] - volts[k - 1]));
            } else if (band > 0) {
                low_hz = 0.8 * first_hz * (1 + 0.2857 * (band - 1)) / (1 + 0.2857 * band);
                high_hz = 1.05 * first_hz;
            }
            const RingRun result = run_ring(bench, band, volts[k], low_hz, high_hz, run);
            const double vreg = result.point.vreg_v;
            if (result.clk_low_v > swing_margin * vreg || result.clk_high_v < (1 - swing_margin) * vreg)
                throw MeasureError(std::string(run) + ": clk swings " + std::to_string(result.clk_low_v) + " to " +
                                   std::to_string(result.clk_high_v) + " V on vreg " + std::to_string(vreg) +
                                   " V, short of rail to rail");
            hz.push_back(result.point.frequency_hz);
            if (k == 0) first_hz = result.point.frequency_hz;
            if (band == 0 && k == 0) write_reference(bench, result.reference_a);
            curves << band << " " << volts[k] << " " << result.point.frequency_hz << " " << vreg << " "
                   << result.point.current_a << "\n";
            std::printf("band %d at %.3f V: %.1f MHz, vreg %.3f V, %.3f mA, clk %.3f to %.3f V\n", band, volts[k],
                        result.point.frequency_hz / 1e6, vreg, result.point.current_a * 1e3, result.clk_low_v,
                        result.clk_high_v);
        }
        curves << "\n\n";
        sweeps.push_back({volts, hz});

        bands.push_back({hz[index_of(volts, window_low_v)], hz[index_of(volts, window_high_v)]});

        const auto gain = log_gain_per_v(volts, hz);
        const double band_gain = *std::max_element(gain.begin(), gain.end());
        for (std::size_t k = 0; k < volts.size(); ++k)
            if (volts[k] > window_low_v - 1e-9 && volts[k] < window_high_v + 1e-9)
                gain_min = std::min(gain_min, gain[k]);

        const double f_mid = hz[index_of(volts, vmid)];
        const double v_gain = count_at(f_mid, 64) > gain_split_count ? vlo : vhi;
        const double f_gain = hz[index_of(volts, v_gain)];
        const double band_chord = chord_error_pct(volts, hz, vmid, v_gain, guard_low_v, guard_high_v);

        const double low = std::min(f_mid, f_gain), high = std::max(f_mid, f_gain);
        probe_min = band == 0 ? low : std::min(probe_min, low);
        probe_max = band == 0 ? high : std::max(probe_max, high);
        gain_max = band == 0 ? band_gain : std::max(gain_max, band_gain);
        chord_error = band == 0 ? band_chord : std::max(chord_error, band_chord);
        std::printf("band %d: gain up to %.2f /V, probes %.1f MHz at Vmid and %.1f MHz at %.3f V, chord error %.1f%%\n",
                    band, band_gain, f_mid / 1e6, f_gain / 1e6, v_gain, band_chord);
    }

    print_figure("fmin_mhz", lowest_frequency(bands) / 1e6);
    print_figure("fmax_mhz", highest_frequency(bands) / 1e6);
    print_figure("overlap_pct", smallest_overlap_pct(bands));
    print_figure("gain_max_per_v", gain_max);
    print_figure("gain_min_per_v", gain_min);
    print_figure("probe_min_mhz", probe_min / 1e6);
    print_figure("probe_max_mhz", probe_max / 1e6);
    print_figure("trim_chord_error_pct", chord_error);

    // every ring target of the range, each N and 1 MHz steps between, inside the guard of its best band
    const GuardCoverage coverage = guard_coverage(sweeps, vlo, vmid, vhi, 600e6, 1200e6, 600);
    std::printf("guard coverage: the least margin is at %.0f MHz in band %d\n", coverage.target_hz / 1e6, coverage.band);
    print_figure("guard_margin_mv", coverage.margin_v * 1e3);
    print_figure("cpu_s", bench.cpu_seconds());
    return 0;
}

}  // namespace lentick
