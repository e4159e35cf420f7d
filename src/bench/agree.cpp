#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>

#include "bench/driver.hpp"
#include "bench/loop_runs.hpp"
#include "model/analog.hpp"
#include "model/loop.hpp"
#include "model/parameters.hpp"

namespace lentick {

namespace {

constexpr double step_s = 500e-12;
constexpr std::size_t before_cycles = 2;
constexpr std::size_t after_cycles = 12;

constexpr double pre_margin_s = 5e-9;  // pre-run past the latency run's first full count

// pump sweep about the lock point
constexpr double pump_span_v = 0.06;
constexpr int pump_intervals = 4;

// the model's first reference edge
constexpr double model_first_edge_s = 0.5 * model::reference_period_s;

std::vector<model::PumpPoint> measure_pump(const Bench& bench, int code, double vctrl) {
    std::vector<model::PumpPoint> rows;
    for (const PumpRow& row : pump_sweep(bench, code, vctrl, vctrl - pump_span_v, vctrl + pump_span_v, pump_intervals, "pump"))
        rows.push_back({row.code, row.vctrl, row.up_a, row.down_a});
    return rows;
}

// the model from the transistor run's state half a period before its first placed edge: the same filter state,
// the same offset of the first feedback edge, and the same reference edges
std::vector<double> run_model(const model::Parameters& parameters, const model::Controls& controls,
                              const model::FilterState& state, double first_offset_s) {
    auto started = [&](double lead) {
        model::AnalogLoop loop(parameters);
        loop.controls = controls;
        loop.set_state(state);
        loop.set_feedback_lead(lead);
        return loop;
    };

    // the lead in ring cycles, refined because the ring's frequency still moves as vctrl relaxes towards C1
    const double feedback_s = model_first_edge_s + first_offset_s;
    double lead = (feedback_s - parameters.divider_latency_s) * started(0.0).ring_hz();
    for (int pass = 0; pass < 3; ++pass) {
        model::AnalogLoop trial = started(lead);
        while (trial.next_edge() != model::Edge::feedback_rise)
            if (trial.time() > model::reference_period_s) throw MeasureError("model run: no first feedback edge");
        lead += (feedback_s - trial.time()) * trial.ring_hz();
    }

    model::AnalogLoop loop = started(lead);
    loop.shift_reference(model_first_edge_s + (before_cycles - 0.25) * period_s, -step_s);
    std::vector<double> reference, feedback;
    const std::size_t cycles = before_cycles + after_cycles;
    while (reference.size() < cycles || loop.time() < reference[cycles - 1] + period_s / 2) {
        const model::Edge edge = loop.next_edge();
        if (edge == model::Edge::reference_rise) reference.push_back(loop.time());
        if (edge == model::Edge::feedback_rise) feedback.push_back(loop.time());
    }
    reference.resize(cycles);
    return cycle_offsets(reference, feedback, "model run");
}

}  // namespace

int agree_bench(const Bench& bench) {
    const double target_hz = loop_ratio * reference_hz;
    Lap lap(bench);

    // band, trim and start point as the lock bench finds them
    const Calibration calibration = calibrate(bench, target_hz);
    const double calibration_cpu = lap();
    const double v0 = calibration.vctrl_start;

    OscillatorFit fit = fit_oscillator(bench, calibration);
    const StartRun start_run = measure_divider(bench, calibration, fit);
    const double fit_cpu = lap();

    // blocks at the lock code and vctrl
    model::Parameters parameters;
    parameters.corner = bench.corner;
    parameters.vdd_v = bench.vdd;
    parameters.pump = measure_pump(bench, calibration.icp_code, v0);
    const PfdPulses pfd = pfd_pulses(bench, calibration.icp_code, v0);
    std::printf("pfd: up %.1f ps, down %.1f ps at zero phase error\n", pfd.up_s * 1e12, pfd.down_s * 1e12);
    parameters.pfd_reset_s = pfd.reset_s();
    parameters.regulator_pole_hz =
        regulator_response(bench, calibration.band, v0, fit.points[1].current_a, "regulator").pole_hz;
    const FilterFit filter = vctrl_filter(bench, calibration.band, calibration.icp_code, v0);
    parameters.filter_r_ohm = filter.r_ohm;
    parameters.filter_c1_f = filter.c1_f;
    parameters.vctrl_c_f = filter.c2_f;
    parameters.divider_latency_s = fit.latency_s;
    std::vector<model::BandPoint> rows;
    for (std::size_t k = 0; k < fit.points.size(); ++k)
        rows.push_back({fit.vctrl[k], fit.points[k].frequency_hz, fit.points[k].current_a});
    parameters.bands.fill(rows);

    // The model runs without its logic, presets and detector, so their records only need to be harmless: the
    // ladder is never selected, the detector never flags and the divider's range holds every frequency.
    parameters.ladder_v = {0.7 / 1.8 * bench.vdd, 1.0 / 1.8 * bench.vdd, 1.3 / 1.8 * bench.vdd};
    parameters.preset_settle_s = 1e-7;
    parameters.detector_threshold_s = model::never;
    parameters.cml_low_hz = 0.0;
    parameters.cml_high_hz = model::never;
    std::printf("model: R %.3f kohm, C1 %.2f pF, C2 %.1f fF, regulator pole %.1f MHz, pfd reset %.1f ps, divider "
                "latency %.1f ps\n", filter.r_ohm / 1e3, filter.c1_f * 1e12, filter.c2_f * 1e15,
                parameters.regulator_pole_hz / 1e6, parameters.pfd_reset_s * 1e12, fit.latency_s * 1e12);
    const double blocks_cpu = lap();

    // the regulator's noise at this lock point, with the fitted ring load and the filter just measured
    regulator_noise(bench, calibration, fit, filter);
    lap();

    // There is no settle run. The start is the calibration's vctrl, found by secant steps of ring runs towards
    // 1200 MHz, moved by epsilon (transistor ring in the loop against the fit, pump off) onto the target. The
    // latency run starts from that vctrl with the pump off, so its first 30 ns are the epsilon run that the bench
    // once made apart; the reference edge that it adds at 1 ns reaches only the pfd, whose pump is off.
    // The ring's frequency at rest when the step run is handed to the model is printed as the residual.
    const double f_transistor = start_run.rest_hz;
    const double epsilon = f_transistor / fit.points[1].frequency_hz - 1;
    const double log_gain_per_v =
        std::log(fit.points[2].frequency_hz / fit.points[0].frequency_hz) / (fit.vctrl[2] - fit.vctrl[0]);
    const double shift_v = std::log(f_transistor / target_hz) / log_gain_per_v;
    const double vreg_transistor = start_run.rest_vreg_v;
    const LoopStart start{v0 - shift_v, v0 - shift_v, vreg_transistor};
    std::printf("latency run at rest: transistor ring %.3f MHz against the fit's %.3f MHz at %.4f V, start moved by "
                "%.3f mV\n", f_transistor / 1e6, fit.points[1].frequency_hz / 1e6, v0, -shift_v * 1e3);

    // Pre-run with the reference following the feedback. The placed edges go on where the following edges were, so
    // the switch itself adds no phase step.
    const double pre_stop = start_run.full_count_s + pre_margin_s;
    const Table pre_table = run_loop(bench, "pre", loop_parameters(calibration, start, true, pre_stop), start.vctrl, {},
                                     0.0, pre_stop + period_s);
    const double half = 0.5 * bench.vdd;
    const auto pre_feedback = rising(pre_table, "v(fb)", half);
    const double end_of_count = pre_feedback[full_count(pre_feedback, "pre-run")];
    const auto pre_reference = rising(pre_table, "v(ref)", half);
    const auto following = std::lower_bound(pre_reference.begin(), pre_reference.end(), end_of_count);
    if (following == pre_reference.end() || *following > end_of_count + period_s / 4)
        throw MeasureError("pre-run: no reference edge follows the feedback edge at " + std::to_string(end_of_count * 1e9) + " ns");
    const double lag = *following - end_of_count;

    Placement placement =
        place_reference(pre_table, bench.vdd, -lag, start_run.inverter_s, before_cycles + after_cycles);
    for (std::size_t k = before_cycles; k < placement.edges.size(); ++k) placement.edges[k] -= step_s;
    std::printf("step start: reference %.1f ps behind the feedback, placed from %.3f ns, step at %.3f ns\n",
                lag * 1e12, placement.edges.front() * 1e9, placement.edges[before_cycles] * 1e9);

    // step run
    const std::size_t cycles = before_cycles + after_cycles;
    const double stop = placement.edges[cycles - 1] + 0.25 * period_s;
    const Table table = run_loop(bench, "step", loop_parameters(calibration, start, true, stop), start.vctrl,
                                 placement.edges, start_run.inverter_s, placement.follow_until_s);
    const auto all_reference = rising(table, "v(ref)", half);
    std::vector<double> reference(
        std::lower_bound(all_reference.begin(), all_reference.end(), placement.edges.front() - period_s / 4),
        all_reference.end());
    if (reference.size() < cycles)
        throw MeasureError("step run: " + std::to_string(reference.size()) + " placed reference edges, " +
                           std::to_string(cycles) + " needed");
    reference.resize(cycles);
    const std::vector<double> transistor = cycle_offsets(reference, rising(table, "v(fb)", half), "step run");
    const double loop_cpu = lap();

    // Model on the same start and step. Its filter state is the transistor's at the same time, with C1's voltage
    // moved to where the model's ring runs as fast as the transistor ring does in the loop, by the epsilon run.
    const std::clock_t model_clock = std::clock();
    const double start_s = reference.front() - model_first_edge_s;
    const double vctrl_t = value_at(table, "v(vctrl)", start_s);
    const double inner_t = value_at(table, "v(xdut.xfilter.c1top)", start_s);
    const model::BandCurve curve(rows);
    const double f_rest = (1 + epsilon) * curve.frequency(inner_t);
    const double residual = f_rest / target_hz - 1;
    const double inner_m = curve.vctrl_for(f_rest);
    const model::Controls controls = {true, true, 0, calibration.band, calibration.icp_code, tile_ratio};
    const std::vector<double> modelled =
        run_model(parameters, controls, {inner_m + vctrl_t - inner_t, inner_m}, transistor.front());
    const double model_cpu = double(std::clock() - model_clock) / CLOCKS_PER_SEC;
    std::printf("model start: transistor vctrl %.5f V and C1 %.5f V at %.3f ns, ring at rest %.3f MHz; model C1 "
                "%.5f V\n", vctrl_t, inner_t, start_s * 1e9, f_rest / 1e6, inner_m);

    const StepError error = step_error(transistor, modelled, before_cycles, after_cycles, step_s);

    // both sequences, each from its value before the step
    const std::string data = bench.folder + "/agree.dat";
    std::ofstream out(data);
    out << "# cycle from the step, feedback minus reference in ps (transistor, model), the same from the cycle "
           "before the step\n";
    std::printf("cycle  transistor ps  model ps  relative: transistor  model  difference\n");
    for (std::size_t k = 0; k < cycles; ++k) {
        const long cycle = long(k) - long(before_cycles);
        const double t = transistor[k] * 1e12, m = modelled[k] * 1e12;
        const double dt = t - transistor[before_cycles - 1] * 1e12, dm = m - modelled[before_cycles - 1] * 1e12;
        char line[160];
        std::snprintf(line, sizeof line, "%ld %.3f %.3f %.3f %.3f\n", cycle, t, m, dt, dm);
        out << line;
        std::printf("%5ld  %13.1f  %8.1f  %20.1f  %5.1f  %10.1f\n", cycle, t, m, dt, dm, dt - dm);
    }
    out.close();
    if (!out) throw MeasureError("cannot write " + data);

    print_figure("step_error_pct", error.pct);
    print_figure("step_error_cycle", double(error.cycle));
    print_figure("epsilon_pct", epsilon * 100);
    print_figure("residual_pct", residual * 100);
    print_figure("calibration_cpu_s", calibration_cpu);
    print_figure("fit_cpu_s", fit_cpu);
    print_figure("blocks_cpu_s", blocks_cpu);
    print_figure("loop_cpu_s", loop_cpu);
    print_figure("model_cpu_s", model_cpu);
    print_figure("cpu_s", bench.cpu_seconds());
    return 0;
}

}  // namespace lentick
