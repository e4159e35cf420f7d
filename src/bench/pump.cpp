#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <map>
#include <string>
#include <vector>

#include "bench/driver.hpp"
#include "bench/loop_runs.hpp"
#include "loop/loop.hpp"

namespace lentick {

namespace {

// preset ladder taps, as fractions of vdd
constexpr double tap_fractions[] = {0.70 / 1.80, 1.00 / 1.80, 1.30 / 1.80};
const char* const tap_names[] = {"low", "mid", "high"};

// ring run bounds. band b runs at about band 0's frequency over 1 + 2/7 b, and no band's gain exceeds the ring_gain
// row's limit
constexpr double band_step = 0.2857;
constexpr double band_margin = 0.15;
constexpr double gain_limit_per_v = 2.0;

// a warm-up cycle at zero offset, then one cycle at each offset
constexpr double first_edge_s = 2e-9;
constexpr double source_ramp_s = 60e-12;
constexpr double feedback_high_s = 1.0 / (tile_ratio * reference_hz);
constexpr double offsets_s[] = {-40e-12, 40e-12, 0.0};
constexpr std::size_t cycles = 1 + std::size(offsets_s);
constexpr double window_lead_s = 5e-9;
constexpr double step_limit_s = 1e-9;

// the up and down currents differ by up to about 20 % in the mismatch samples, so the charge bends near zero offset
// and the middle point sits up to about 3 ps off the line
constexpr double residual_limit_s = 5e-12;
constexpr double start_tolerance_v = 1e-3;

// a count step is 0.8 % of the ring at N = 12, and 14 cycles measure the frequency far finer
constexpr std::size_t probe_run_cycles = 14;

// the logic's band search at Vmid and its gain trim for N = 12, on short ring runs of this sample, each bounded from
// the nearest band measured so far or from the band's Vmid frequency
BandTrim trim(const Bench& bench) {
    auto at_vmid = [&](int band, double vmid, const std::map<int, double>& measured) {
        const std::string run = "probe_band" + std::to_string(band);
        double hz = 0.0;
        if (measured.empty()) {
            hz = ring_point_short(bench, band, vmid, run, probe_run_cycles).frequency_hz;
        } else {
            auto nearest = measured.begin();
            for (auto item = measured.begin(); item != measured.end(); ++item)
                if (std::abs(item->first - band) < std::abs(nearest->first - band)) nearest = item;
            const double expected = nearest->second * (1 + band_step * nearest->first) / (1 + band_step * band);
            hz = ring_point_short(bench, band, vmid, run, (1 - band_margin) * expected, (1 + band_margin) * expected,
                                  probe_run_cycles)
                     .frequency_hz;
        }
        std::printf("probe: band %d at %.4f V, %.1f MHz (%.1f CPU s so far)\n", band, vmid, hz / 1e6,
                    bench.cpu_seconds());
        return hz;
    };
    auto at_gain = [&](int band, double v_gain, double f_mid) {
        const double vmid = tap_fractions[1] * bench.vdd;
        const double reach = std::exp(gain_limit_per_v * std::abs(v_gain - vmid));
        const bool below = v_gain < vmid;
        return ring_point_short(bench, band, v_gain, "gain_band" + std::to_string(band), below ? f_mid / reach : f_mid,
                                below ? f_mid : f_mid * reach, probe_run_cycles)
            .frequency_hz;
    };

    const BandTrim result = search_band(bench.vdd, loop_ratio * reference_hz, at_vmid, at_gain);
    std::printf("trim: band %d, %.1f MHz at %.4f V and %.1f MHz at %.4f V, K %.4g Hz/V, icp code %d\n", result.band,
                result.f_mid / 1e6, result.vmid, result.f_gain / 1e6, result.v_gain, result.kvco_hz_per_v,
                result.icp_code);
    return result;
}

// a source that falls at each edge, so that its inverter's output rises there, and rises again `high_s` later
std::string falling_source(const std::string& name, const std::string& node, const std::vector<double>& edges,
                           double high_s, double vdd) {
    std::string text = name + " " + node + " 0 pwl(0 " + std::to_string(vdd);
    char point[160];
    for (double edge : edges) {
        std::snprintf(point, sizeof point, "\n+ %.6e %g %.6e 0 %.6e 0 %.6e %g", edge, vdd, edge + source_ramp_s,
                      edge + high_s, edge + high_s + source_ramp_s, vdd);
        text += point;
    }
    return text + ")\n";
}

std::vector<double> reference_edges() {
    std::vector<double> edges;
    for (std::size_t k = 0; k < cycles; ++k) edges.push_back(first_edge_s + k * period_s);
    return edges;
}

struct TapResult {
    double vctrl = 0.0;
    std::vector<double> offsets, charges;
    ChargeLine line{};
};

TapResult measure_tap(const Bench& bench, const std::string& folder, int tap, double vctrl) {
    const std::string file = "pump_" + std::to_string(tap) + ".dat";
    const Table table = bench.waveforms(folder, file);
    if (std::abs(table.column("v(vctrl)").front() - vctrl) > start_tolerance_v)
        throw MeasureError(file + ": vctrl starts at " + std::to_string(table.column("v(vctrl)").front()) +
                           " V against a preset of " + std::to_string(vctrl) + " V");

    const double half = 0.5 * bench.vdd;
    const auto reference = crossings(table.time, table.column("v(ref)"), half, Edge::rising);
    const auto feedback = crossings(table.time, table.column("v(fb)"), half, Edge::rising);
    if (reference.size() != cycles || feedback.size() != cycles)
        throw MeasureError(file + ": " + std::to_string(reference.size()) + " reference and " +
                           std::to_string(feedback.size()) + " feedback edges, " + std::to_string(cycles) +
                           " of each expected");
    const auto offsets = phase_offsets(reference, feedback);

    TapResult result;
    result.vctrl = vctrl;
    const auto sources = reference_edges();
    const auto& current = table.column("ifilter");
    for (std::size_t k = 1; k < cycles; ++k) {
        const double from = sources[k] - window_lead_s;
        result.offsets.push_back(offsets[k]);
        result.charges.push_back(time_average(table.time, current, from, from + period_s) * period_s);
    }
    result.line = fit_charge_line(result.offsets, result.charges);
    return result;
}

}  // namespace

int pump_bench(const Bench& bench) {
    Lap lap(bench);

    const BandTrim trimmed = trim(bench);
    const double trim_cpu = lap();

    // feedback source edges, the warm-up one level with the reference's
    const auto reference = reference_edges();
    std::vector<double> feedback = {reference[0]};
    for (std::size_t k = 1; k < cycles; ++k) feedback.push_back(reference[k] + offsets_s[k - 1]);

    Parameters parameters = {{"icp", trimmed.icp_code},
                             {"tstop", reference.back() + period_s - window_lead_s + 1e-9},
                             {"tmax", step_limit_s}};
    for (int tap = 0; tap < 3; ++tap)
        parameters.push_back({"vtap" + std::to_string(tap), tap_fractions[tap] * bench.vdd});
    const std::string folder = bench.prepare("pump", "pump", parameters);
    std::ofstream edges(folder + "/edges.sp");
    edges << falling_source("vrefsource", "refsource", reference, period_s / 2, bench.vdd)
          << falling_source("vfbsource", "fbsource", feedback, feedback_high_s, bench.vdd);
    edges.close();
    if (!edges) throw MeasureError("cannot write " + folder + "/edges.sp");
    bench.execute(folder);

    std::vector<double> zeros;
    double worst_residual = 0.0;
    for (int tap = 0; tap < 3; ++tap) {
        const TapResult result = measure_tap(bench, folder, tap, tap_fractions[tap] * bench.vdd);
        std::printf("vctrl %.4f V:", result.vctrl);
        for (std::size_t k = 0; k < result.offsets.size(); ++k)
            std::printf(" %.3f fC at %.2f ps%s", result.charges[k] * 1e15, result.offsets[k] * 1e12,
                        k + 1 < result.offsets.size() ? "," : "");
        std::printf("; slope %.2f uA, no net charge at %.2f ps, worst residual %.2f ps\n", result.line.slope_a * 1e6,
                    result.line.zero_offset_s * 1e12, result.line.worst_residual_s * 1e12);
        const auto [lowest, highest] = std::minmax_element(result.offsets.begin(), result.offsets.end());
        if (result.line.zero_offset_s < *lowest || result.line.zero_offset_s > *highest)
            std::printf("vctrl %.4f V: the zero lies outside the measured offsets and is extrapolated\n",
                        result.vctrl);
        zeros.push_back(result.line.zero_offset_s);
        worst_residual = std::max(worst_residual, result.line.worst_residual_s);
    }
    if (worst_residual > residual_limit_s)
        throw MeasureError("the net charge is not linear in the offset: a point lies " +
                           std::to_string(worst_residual * 1e12) + " ps off its line");
    const double pump_cpu = lap();

    print_figure("spe_ps", worst_signed(zeros) * 1e12);
    for (int tap = 0; tap < 3; ++tap) print_figure(std::string("spe_") + tap_names[tap] + "_ps", zeros[tap] * 1e12);
    print_figure("icp_code", trimmed.icp_code);
    print_figure("band", trimmed.band);
    print_figure("fit_residual_ps", worst_residual * 1e12);
    print_figure("trim_cpu_s", trim_cpu);
    print_figure("pump_cpu_s", pump_cpu);
    print_figure("cpu_s", bench.cpu_seconds());
    return 0;
}

}  // namespace lentick
