#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <string>
#include <vector>

#include "bench/driver.hpp"
#include "bench/loop_runs.hpp"
#include "model/loop.hpp"

namespace lentick {

namespace {

// preset ladder taps, as fractions of vdd
constexpr double tap_fractions[] = {0.70 / 1.80, 1.00 / 1.80, 1.30 / 1.80};
const char* const tap_names[] = {"low", "mid", "high"};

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

struct CodeResult {
    std::vector<double> zeros;  // Vlo, Vmid, Vhi
    double worst_residual = 0.0;
};

// One run over the three taps at one pump code. The pump's offset is close to a fixed charge per cycle, so the bench
// runs the lowest code that the trim sets, which the model's trim_code_floor row holds.
CodeResult run_code(const Bench& bench, int code) {
    const auto reference = reference_edges();
    std::vector<double> feedback = {reference[0]};
    for (std::size_t k = 1; k < cycles; ++k) feedback.push_back(reference[k] + offsets_s[k - 1]);

    Parameters parameters = {{"icp", code},
                             {"tstop", reference.back() + period_s - window_lead_s + 1e-9},
                             {"tmax", step_limit_s}};
    for (int tap = 0; tap < 3; ++tap)
        parameters.push_back({"vtap" + std::to_string(tap), tap_fractions[tap] * bench.vdd});
    const std::string folder = bench.prepare("pump", "pump_code" + std::to_string(code), parameters);
    std::ofstream edges(folder + "/edges.sp");
    edges << falling_source("vrefsource", "refsource", reference, period_s / 2, bench.vdd)
          << falling_source("vfbsource", "fbsource", feedback, feedback_high_s, bench.vdd);
    edges.close();
    if (!edges) throw MeasureError("cannot write " + folder + "/edges.sp");
    bench.execute(folder);

    CodeResult result;
    for (int tap = 0; tap < 3; ++tap) {
        const TapResult tap_result = measure_tap(bench, folder, tap, tap_fractions[tap] * bench.vdd);
        std::printf("code %d, vctrl %.4f V:", code, tap_result.vctrl);
        for (std::size_t k = 0; k < tap_result.offsets.size(); ++k)
            std::printf(" %.3f fC at %.2f ps%s", tap_result.charges[k] * 1e15, tap_result.offsets[k] * 1e12,
                        k + 1 < tap_result.offsets.size() ? "," : "");
        std::printf("; slope %.2f uA, no net charge at %.2f ps, worst residual %.2f ps\n",
                    tap_result.line.slope_a * 1e6, tap_result.line.zero_offset_s * 1e12,
                    tap_result.line.worst_residual_s * 1e12);
        const auto [lowest, highest] = std::minmax_element(tap_result.offsets.begin(), tap_result.offsets.end());
        if (tap_result.line.zero_offset_s < *lowest || tap_result.line.zero_offset_s > *highest)
            std::printf("code %d, vctrl %.4f V: the zero lies outside the measured offsets and is extrapolated\n", code,
                        tap_result.vctrl);
        result.zeros.push_back(tap_result.line.zero_offset_s);
        result.worst_residual = std::max(result.worst_residual, tap_result.line.worst_residual_s);
    }
    if (result.worst_residual > residual_limit_s)
        throw MeasureError("code " + std::to_string(code) + ": the net charge is not linear in the offset: a point " +
                           "lies " + std::to_string(result.worst_residual * 1e12) + " ps off its line");
    return result;
}

}  // namespace

int pump_bench(const Bench& bench) {
    const CodeResult result = run_code(bench, trim_code_floor);
    print_figure("spe_code" + std::to_string(trim_code_floor) + "_ps", worst_signed(result.zeros) * 1e12);
    print_figure("spe_ps", worst_signed(result.zeros) * 1e12);
    for (int tap = 0; tap < 3; ++tap) print_figure(std::string("spe_") + tap_names[tap] + "_ps", result.zeros[tap] * 1e12);
    print_figure("fit_residual_ps", result.worst_residual * 1e12);
    print_figure("cpu_s", bench.cpu_seconds());
    return 0;
}

}  // namespace lentick
