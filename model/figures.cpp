#include "model/figures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <set>
#include <stdexcept>

#include "model/logic.hpp"
#include "model/scenario.hpp"
#include "model/small_signal.hpp"

namespace lentick::model {

namespace {

constexpr int count_window_cycles = 64;
constexpr int preset_cycles = 10;
constexpr int count_phases = 8;
constexpr double window_low_v = 0.75, window_high_v = 1.25;

void figure(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

}  // namespace

int simulated_count(const Parameters& parameters, int band, int preset, int window_cycles, double lead) {
    AnalogLoop loop(parameters);
    loop.controls = {true, false, preset, band, 0, 6};
    loop.set_state({parameters.ladder_v[preset - 1], parameters.ladder_v[preset - 1]});
    loop.set_feedback_lead(lead);
    int rises = 0, count = 0;
    while (rises <= preset_cycles + window_cycles) {
        const Edge edge = loop.next_edge();
        if (edge == Edge::reference_rise) ++rises;
        if (edge == Edge::feedback_rise && rises > preset_cycles) ++count;
    }
    return count;
}

std::vector<BandTrim> band_trims(const Parameters& parameters) {
    std::vector<BandTrim> trims;
    auto counts = [&](int band, int preset) {
        std::set<int> seen;
        for (int phase = 0; phase < count_phases; ++phase)
            seen.insert(
                simulated_count(parameters, band, preset, count_window_cycles, 12.0 * (phase + 0.5) / count_phases));
        return std::vector<int>(seen.begin(), seen.end());
    };
    for (int band = 0; band < band_count; ++band) {
        BandTrim trim{band, counts(band, 2), {}, false};
        trim.gain_at_low = trim.counts_mid.front() > gain_split_count;
        trim.counts_gain = counts(band, trim.gain_at_low ? 1 : 3);
        trims.push_back(trim);
    }
    return trims;
}

// A ratio counts for a band when its lock point or the logic's prediction from any pair of counts is in the
// window. The window scales with the supply, as the ladder does, so the lock point is compared at 1.8 V.
std::vector<OperatingPoint> operating_points(const Parameters& parameters) {
    std::vector<OperatingPoint> points;
    const AnalogLoop loop(parameters);
    auto inside = [](double vctrl) { return vctrl >= window_low_v && vctrl <= window_high_v; };
    for (const BandTrim& trim : band_trims(parameters)) {
        const BandCurve& curve = loop.band_curve(trim.band);
        for (int ratio = 6; ratio <= 12; ++ratio) {
            const double vctrl = curve.vctrl_for(2.0 * ratio / reference_period_s);
            bool reached = inside(vctrl * 1.8 / parameters.vdd_v);
            std::set<int> codes;
            for (int mid : trim.counts_mid)
                for (int gain : trim.counts_gain) {
                    reached = reached || (gain != mid && guard_accepts(mid, gain, ratio));
                    codes.insert(trim_code(ratio, mid, gain));
                }
            if (!reached) continue;
            const double gain = curve.gain(vctrl);
            for (int code : codes) {
                const auto [up, down] = loop.pump_table().currents(code, vctrl);
                const double icp = 0.5 * (up + down);
                points.push_back({trim.band, ratio, vctrl, gain, code, icp,
                                  loop_figures(small_signal(parameters, gain, ratio, icp))});
            }
        }
    }
    return points;
}

// the lock point of a 600 MHz tile clock as the logic reaches it from a cold start: its band, pump code and the
// vctrl at which that band runs at 1200 MHz
int lock_point(const std::string& parameter_path) {
    const Parameters parameters = read_parameters(parameter_path);
    constexpr int ratio = 12;
    LoopModel model(parameters);
    const Outcome outcome = cold_start(model, ratio);
    if (!outcome.done) {
        std::fprintf(stderr, "error: %s\n", outcome.reason.c_str());
        return 1;
    }
    const double ring_hz = 2.0 * ratio / reference_period_s;
    const BandCurve& curve = model.analog.band_curve(model.outputs().band);
    const double vctrl = curve.vctrl_for(ring_hz);
    const auto [up, down] = model.analog.pump_table().currents(model.outputs().icp, vctrl);
    figure("lock_ratio", ratio);
    figure("lock_band", model.outputs().band);
    figure("lock_code", model.outputs().icp);
    figure("lock_vctrl_v", vctrl);
    figure("lock_ring_mhz", ring_hz / 1e6);
    figure("lock_gain_ghz_per_v", curve.gain(vctrl) / 1e9);
    figure("lock_icp_ua", 0.5 * (up + down) * 1e6);
    figure("lock_model_vctrl_v", model.history.back().vctrl_v);
    return 0;
}

int figures(const std::string& parameter_path) {
    const Parameters parameters = read_parameters(parameter_path);
    const std::clock_t started = std::clock();
    std::vector<std::string> missing;

    // bandwidth and phase margin at every ratio in every band that reaches it
    const auto points = operating_points(parameters);
    for (const auto& point : points)
        std::printf("band %d, N %d: vctrl %.3f V, K %.3f GHz/V, code %d (%.1f uA), crossover %.3f MHz, margin %.2f deg, "
                    "-3 dB %.3f MHz\n",
                    point.band, point.ratio, point.vctrl_v, point.gain_hz_per_v / 1e9, point.code, point.icp_a * 1e6,
                    point.figures.crossover_hz / 1e6, point.figures.phase_margin_deg,
                    point.figures.closed_loop_3db_hz / 1e6);
    std::vector<int> unreached;
    for (int ratio = 6; ratio <= 12; ++ratio)
        if (std::none_of(points.begin(), points.end(), [&](const auto& point) { return point.ratio == ratio; }))
            unreached.push_back(ratio);
    if (unreached.empty()) {
        auto by = [&](auto field) {
            return std::minmax_element(points.begin(), points.end(),
                                       [&](const auto& a, const auto& b) { return field(a) < field(b); });
        };
        const auto crossover = by([](const OperatingPoint& p) { return p.figures.crossover_hz; });
        const auto margin = by([](const OperatingPoint& p) { return p.figures.phase_margin_deg; });
        const auto closed = by([](const OperatingPoint& p) { return p.figures.closed_loop_3db_hz; });
        figure("bw_min_mhz", crossover.first->figures.crossover_hz / 1e6);
        figure("bw_max_mhz", crossover.second->figures.crossover_hz / 1e6);
        figure("pm_min_deg", margin.first->figures.phase_margin_deg);
        figure("closed_loop_3db_max_mhz", closed.second->figures.closed_loop_3db_hz / 1e6);
        const auto code = by([](const OperatingPoint& p) { return p.code; });
        figure("trim_code_min", code.first->code);
    } else {
        for (int ratio : unreached)
            missing.push_back("bandwidth: no band reaches N " + std::to_string(ratio) + " with vctrl in 0.75 to 1.25 V");
    }

    // cold start to 12, single steps down, full range both ways, single steps up
    LoopModel model(parameters);
    std::vector<std::string> failures;
    double step_worst = 0.0, range_worst = 0.0;
    Outcome outcome = cold_start(model, 12);
    if (outcome.done) std::printf("cold start to N 12: settled %.3f us after enable\n", outcome.settle_s * 1e6);
    else failures.push_back(outcome.reason);
    auto run = [&](int to, double& worst, const char* kind) {
        if (!failures.empty()) return;
        const int from = model.outputs().ratio;
        const Outcome change = change_ratio(model, to);
        if (!change.done) {
            failures.push_back(change.reason);
            return;
        }
        std::printf("%s %d -> %d: settled %.3f us after the write, band %d, code %d\n", kind, from, to,
                    change.settle_s * 1e6, model.outputs().band, model.outputs().icp);
        worst = std::max(worst, change.settle_s);
    };
    for (int ratio = 11; ratio >= 6; --ratio) run(ratio, step_worst, "step");
    run(12, range_worst, "range");
    run(6, range_worst, "range");
    for (int ratio = 7; ratio <= 12; ++ratio) run(ratio, step_worst, "step");

    std::fflush(stdout);
    for (const auto& excursion : model.analog.excursions())
        std::printf("excursion at %.3f us: ring %.1f MHz, %s\n", excursion.time_s * 1e6, excursion.frequency_hz / 1e6,
                    excursion.cause.c_str());
    if (failures.empty()) {
        figure("step_settle_us", step_worst * 1e6);
        figure("range_settle_us", range_worst * 1e6);
        figure("cml_excursions", double(model.analog.excursions().size() + (model.analog.ring_started() ? 0 : 1)));
    }
    if (model.analog.ratio_faults())
        failures.push_back(std::to_string(model.analog.ratio_faults()) + " ratio loads outside 6 to 12");
    figure("model_cpu_s", double(std::clock() - started) / CLOCKS_PER_SEC);

    std::fflush(stdout);
    missing.insert(missing.end(), failures.begin(), failures.end());
    for (const auto& reason : missing) std::fprintf(stderr, "error: %s\n", reason.c_str());
    return missing.empty() ? 0 : 1;
}

}  // namespace lentick::model
