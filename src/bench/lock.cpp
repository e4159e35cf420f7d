#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <csignal>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <thread>

#include "bench/driver.hpp"
#include "bench/loop_runs.hpp"
#include "model/loop.hpp"

namespace fs = std::filesystem;

namespace lentick {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double phase_error_s = 1e-9;

// settle run
// 250-cycle settle runs on the quiet regulator came within 2 ps of their final offset by cycle 70 (tt), 102 (slow)
// and 56 (fast) from the 1 ns start (schematic), so 170 cycles leave 68 or more settled cycles before the twenty
// whose drift is judged; a run that has not settled by then fails the lock definition
constexpr int settle_cycles = 170;
constexpr std::size_t judged_cycles = 10;
constexpr std::size_t drift_cycles = 20;
constexpr double drift_limit_s = 2e-12;
constexpr double trim_step_v = 0.02;
constexpr double first_feedback_s = 5e-9;
constexpr double settle_step_s = 250e-12;

// transistor runs
constexpr double epsilon_stop_s = 30e-9;
constexpr std::size_t hold_cycles = 10;
constexpr double hold_move_s = 200e-12;
constexpr double charge_tolerance = 0.3;
constexpr double hold_pump_span_v = 0.01;
constexpr double charge_lead_s = 3e-9;
constexpr double pre_margin_s = 5e-9;  // pre-run past the latency run's first full count

// whole loop outside CI
constexpr std::size_t full_chunk_cycles = 5;

struct SettleResult {
    LockVerdict verdict{};
    double drift_s = 0.0;
    bool settled = false;
    LoopStart end;
    double frequency_hz = 0.0;    // stand-in ring frequency over the judged cycles
    double end_time_s = 0.0;
};

SettleResult settle(const Bench& bench, const Calibration& calibration, const OscillatorFit& fit, double inverter_s,
                    double target_hz) {
    // first feedback edge at first_feedback_s, with the reference 1 ns ahead of it
    const double f0 = fit.frequency(fit.vreg_start);
    const double slip = loop_ratio + f0 * fit.latency_s - target_hz * first_feedback_s;
    const double sharpness = 2.0 * std::atanh(0.8) / (2.0 * pi * reference_hz * fit.rise_s);
    const double reference_start = first_feedback_s - phase_error_s - inverter_s;
    const double stop = reference_start + (settle_cycles + 0.25) * period_s;

    const Parameters parameters = {
        {"icp", calibration.icp_code}, {"vstart", calibration.vctrl_start}, {"vreg0", fit.vreg_start},
        {"slip0", slip}, {"tref", reference_start}, {"tstop", stop}, {"tmax", settle_step_s},
        {"vfit", fit.log_frequency.at}, {"lf0", fit.log_frequency.value}, {"lf1", fit.log_frequency.slope},
        {"lf2", fit.log_frequency.curvature}, {"i0", fit.current.value}, {"i1", fit.current.slope},
        {"i2", fit.current.curvature}, {"cring", fit.capacitance_f}, {"fnominal", target_hz},
        {"ratio2", loop_ratio}, {"lag", fit.latency_s}, {"sharpness", sharpness}};
    const std::string run = bench.simulate("settle", "settle", parameters);
    const Table table = bench.waveforms(run, "settle.dat");

    const double half = 0.5 * bench.vdd;
    const auto reference = rising(table, "v(ref)", half);
    const auto feedback = rising(table, "v(fb)", half);
    if (reference.size() != settle_cycles + 1)
        throw MeasureError("settle run: " + std::to_string(reference.size()) + " reference edges, " +
                           std::to_string(settle_cycles + 1) + " expected");

    // tile clock edges from the ring phase, two ring cycles each
    // rows whose printed times are equal are dropped, because the rounding of the slip could make the phase fall
    std::vector<double> time, phase;
    const auto& slip_cycles = table.column("v(slip)");
    for (std::size_t i = 0; i < table.time.size(); ++i) {
        if (!time.empty() && table.time[i] <= time.back()) continue;
        time.push_back(table.time[i]);
        phase.push_back(target_hz * table.time[i] + slip_cycles[i]);
    }
    const auto tile = phase_crossings(time, phase, 2.0);

    SettleResult result;
    result.verdict = judge_lock(reference, feedback, tile, target_hz / 2.0, judged_cycles);
    result.frequency_hz = target_hz * (1.0 + 1e-6 * result.verdict.frequency_error_ppm);
    result.end_time_s = reference.back();

    // one offset for each of the last cycles, each owned by its opening reference edge
    const std::size_t span = judged_cycles + drift_cycles;
    std::vector<double> offsets;
    for (std::size_t k = reference.size() - span - 1; k + 1 < reference.size(); ++k) {
        const auto first = std::lower_bound(feedback.begin(), feedback.end(), reference[k] - period_s / 2);
        const auto last = std::lower_bound(feedback.begin(), feedback.end(), reference[k] + period_s / 2);
        if (last - first != 1)
            throw MeasureError("settle run: " + std::to_string(last - first) + " feedback edges in the reference cycle at " +
                               std::to_string(reference[k] * 1e9) + " ns, so its drift cannot be measured");
        offsets.push_back(*first - reference[k]);
    }
    result.drift_s = running_mean_drift(offsets, judged_cycles, drift_cycles);
    result.settled = result.drift_s < drift_limit_s;

    // end state, halfway through the last cycle where the pump is idle
    const double middle = reference.back() - period_s / 2;
    auto around = [&](const std::string& column) {
        return time_average(table.time, table.column(column), middle - 1e-9, middle + 1e-9);
    };
    result.end = {around("v(vctrl)"), around("v(xfilter.c1top)"),
                  time_average(table.time, table.column("v(vreg)"), reference[reference.size() - judged_cycles - 1], reference.back())};

    // phase error by cycle for the lock transient plot
    std::ofstream plot(bench.folder + "/settle_phase.dat");
    plot << "time_s offset_s\n";
    const auto all_offsets = phase_offsets(reference, feedback);
    for (std::size_t k = 0; k < feedback.size(); ++k) plot << feedback[k] << " " << all_offsets[k] << "\n";

    std::printf("settle run: first offset %.1f ps, last %zu cycles: mean %.2f ps, worst %.1f ps, tile clock %.2f ppm, "
                "drift %.2f ps over %zu cycles\n", all_offsets.front() * 1e12, judged_cycles,
                result.verdict.static_phase_error_s * 1e12, result.verdict.worst_offset_s * 1e12,
                result.verdict.frequency_error_ppm, result.drift_s * 1e12, drift_cycles);
    std::printf("settle end: vctrl %.5f V, inner node %.5f V, vreg %.5f V\n", result.end.vctrl, result.end.inner,
                result.end.vreg);
    return result;
}

struct HoldResult {
    std::size_t count_errors = 0;
    double charge_c = 0.0;
    double filter_c = 0.0;
    double expected_c = 0.0;
    double nominal_c = 0.0;
    double up_a = 0.0;
    double power_w = 0.0;
    bool sign_ok = false;
    std::size_t late_cycles = 0;
};

HoldResult hold(const Bench& bench, const Calibration& calibration, const LoopStart& start, const Placement& placement,
                double inverter_s, double settled_offset_s, double settle_end_s) {
    const double judged = placement.edges.front();
    const double stop = judged + (hold_cycles + 0.25) * period_s;
    const Table table = run_loop(bench, "hold", loop_parameters(calibration, start, true, stop), start.vctrl,
                                 placement.edges, inverter_s, placement.follow_until_s);

    const double half = 0.5 * bench.vdd;
    const auto all_reference = rising(table, "v(ref)", half);
    const auto feedback = rising(table, "v(fb)", half);
    const auto output = rising(table, "v(clkout)", half);
    const std::vector<double> reference(
        std::lower_bound(all_reference.begin(), all_reference.end(), judged - period_s / 4), all_reference.end());
    if (reference.size() < hold_cycles + 1)
        throw MeasureError("hold run: " + std::to_string(reference.size()) + " judged reference edges, " +
                           std::to_string(hold_cycles + 1) + " needed");

    HoldResult result;
    result.count_errors = count_errors(reference, feedback, output, tile_ratio, hold_cycles);

    // net charge out of the pump's switches over the first reference cycle after the move; the filter's branches
    // see less of it by the cycle's end, because the regulator's input on vctrl still holds a part
    const double from = reference[0] - charge_lead_s, to = reference[1] - charge_lead_s;
    result.charge_c = time_average(table.time, table.column("ipump"), from, to) * (to - from);
    result.filter_c = time_average(table.time, table.column("ifilter"), from, to) * (to - from);
    result.nominal_c = calibration.icp_code * pump_unit_a * hold_move_s;

    // the move widens the up pulse, so the expected charge is the up current of the pump at its code and the
    // settled vctrl. the unit follows vdd over the filter's resistance by design, which puts it 23 % above its
    // nominal 2.5 uA at fast, so the nominal unit is printed beside it but not judged
    const auto pump = pump_sweep(bench, calibration.icp_code, start.vctrl, start.vctrl - hold_pump_span_v,
                                 start.vctrl + hold_pump_span_v, 2, "hold_pump");
    result.up_a = pump[1].up_a;
    result.expected_c = result.up_a * hold_move_s;
    result.sign_ok = result.charge_c > 0 && std::abs(result.charge_c / result.expected_c - 1) <= charge_tolerance;
    result.power_w = mean_power(table.time, table.column("isupply"), bench.vdd, reference[0], reference[hold_cycles]);

    // the detector's flag as the logic takes it, on the falling reference edge of each judged cycle
    const auto falls = crossings(table.time, table.column("v(ref)"), half, Edge::falling);
    const auto& late = table.column("v(late)");
    for (std::size_t k = 0; k < hold_cycles; ++k) {
        const auto fall = std::lower_bound(falls.begin(), falls.end(), reference[k]);
        if (fall == falls.end() || *fall > reference[k + 1])
            throw MeasureError("hold run: no falling reference edge in judged cycle " + std::to_string(k));
        const std::size_t at = static_cast<std::size_t>(
            std::lower_bound(table.time.begin(), table.time.end(), *fall) - table.time.begin());
        if (late[std::min(at, late.size() - 1)] > half) ++result.late_cycles;
    }

    const auto offsets = phase_offsets(reference, feedback);
    const auto first = std::lower_bound(feedback.begin(), feedback.end(), reference[0] - period_s / 2);
    if (first != feedback.end())
        std::printf("hold run: first judged offset %.1f ps (settled %.1f ps, moved %.1f ps)\n",
                    (*first - reference[0]) * 1e12, settled_offset_s * 1e12,
                    (*first - reference[0] - settled_offset_s) * 1e12);
    std::printf("hold run: pump charge %.2f fC against %.2f fC (up current %.2f uA for %.0f ps, %.2f fC at the nominal "
                "unit; %.2f fC through the filter's branches), %zu count errors, detector late in %zu of %zu cycles\n",
                result.charge_c * 1e15, result.expected_c * 1e15, result.up_a * 1e6, hold_move_s * 1e12,
                result.nominal_c * 1e15, result.filter_c * 1e15, result.count_errors, result.late_cycles, hold_cycles);

    // the hold run's cycles for the lock transient plot, placed after the settle run's end
    std::ofstream plot(bench.folder + "/hold_phase.dat");
    plot << "time_s offset_s vctrl_v\n";
    const auto& vctrl = table.column("v(vctrl)");
    for (std::size_t k = 0; k < feedback.size(); ++k) {
        if (feedback[k] < reference[0] - period_s / 2) continue;
        const std::size_t at = static_cast<std::size_t>(std::lower_bound(table.time.begin(), table.time.end(), feedback[k]) - table.time.begin());
        plot << settle_end_s + feedback[k] - reference[0] << " " << offsets[k] << " " << vctrl[std::min(at, vctrl.size() - 1)] << "\n";
    }
    return result;
}

}  // namespace

int lock_bench(const Bench& bench) {
    const double target_hz = loop_ratio * reference_hz;
    // CPU seconds of the bench's runs since the last call
    double cpu_mark = 0.0;
    const auto lap = [&] {
        const double now = bench.cpu_seconds(), spent = now - cpu_mark;
        cpu_mark = now;
        return spent;
    };

    const Calibration calibration = calibrate(bench, target_hz);
    const double calibration_cpu = lap();

    const LoopFigures predicted = loop_figures({calibration.icp_code * pump_unit_a, calibration.kvco_hz_per_v, loop_ratio});
    std::printf("loop equations: crossover %.2f MHz, phase margin %.1f deg\n", predicted.crossover_hz / 1e6,
                predicted.phase_margin_deg);

    // settle run on the fitted stand-in
    OscillatorFit fit = fit_oscillator(bench, calibration);
    const StartRun start_run = measure_divider(bench, calibration, fit);
    const SettleResult settled = settle(bench, calibration, fit, start_run.inverter_s, target_hz);
    const double settle_cpu = lap();

    // trim against the ring's local gain at the settled point
    const double v_settled = settled.end.vctrl;
    const double f_low = ring_frequency(bench, calibration.band, v_settled - trim_step_v, "trim_low");
    const double f_high = ring_frequency(bench, calibration.band, v_settled + trim_step_v, "trim_high");
    const double local_per_v = std::log(f_high / f_low) / (2 * trim_step_v);
    const double trim_per_v = calibration.kvco_hz_per_v / target_hz;
    const double trim_error_pct = (trim_per_v / local_per_v - 1) * 100;
    std::printf("trim: K %.4f /V against a local gain of %.4f /V at %.4f V\n", trim_per_v, local_per_v, v_settled);
    const double trim_cpu = lap();

    // stand-in against the transistor ring at the settled vctrl, pump off
    const Table epsilon_table = run_loop(bench, "epsilon", loop_parameters(calibration, settled.end, false, epsilon_stop_s),
                                         settled.end.vctrl, {}, 0.0);
    const double f_transistor = ring_frequency_after(epsilon_table, ring_skip_s);
    const double epsilon = f_transistor / settled.frequency_hz - 1;
    const double shift_v = std::log(1 + epsilon) / local_per_v;
    const double vreg_transistor =
        time_average(epsilon_table.time, epsilon_table.column("v(xdut.vreg)"), ring_skip_s, epsilon_table.time.back());
    std::printf("epsilon run: transistor ring %.3f MHz against the stand-in's %.3f MHz, vreg %.5f V against %.5f V\n",
                f_transistor / 1e6, settled.frequency_hz / 1e6, vreg_transistor, settled.end.vreg);
    const double epsilon_cpu = lap();

    // hold run from the settled state, corrected by epsilon, with the reference 200 ps early
    const LoopStart start{settled.end.vctrl - shift_v, settled.end.inner - shift_v, vreg_transistor};
    const double pre_stop = start_run.full_count_s + pre_margin_s;
    const Table pre_table = run_loop(bench, "pre", loop_parameters(calibration, start, true, pre_stop), start.vctrl, {},
                                     0.0, pre_stop + period_s);
    const double residual = ring_frequency_after(pre_table, ring_skip_s) / settled.frequency_hz - 1;
    const double settled_offset = settled.verdict.static_phase_error_s;
    const Placement placement =
        place_reference(pre_table, bench.vdd, settled_offset + hold_move_s, start_run.inverter_s, hold_cycles + 1);
    std::printf("hold start: vctrl %.5f V (corrected by %.3f mV), the reference follows the feedback until %.3f ns, "
                "judged reference from %.3f ns\n", start.vctrl, -shift_v * 1e3, placement.follow_until_s * 1e9,
                placement.edges.front() * 1e9);
    const HoldResult held =
        hold(bench, calibration, start, placement, start_run.inverter_s, settled_offset, settled.end_time_s);
    const double hold_cpu = lap();

    const bool locked = settled.verdict.locked && settled.settled && held.count_errors == 0 && held.sign_ok;
    std::printf("lock: settle run %s and %s, hold run %zu count errors and a charge %s\n",
                settled.verdict.locked ? "locked" : "not locked", settled.settled ? "settled" : "not settled",
                held.count_errors, held.sign_ok ? "of the right sign and size" : "of the wrong sign or size");
    print_figure("locked", locked ? 1 : 0);
    print_figure("spe_ps", settled.verdict.static_phase_error_s * 1e12);
    print_figure("power_mw", held.power_w * 1e3);
    print_figure("settle_drift_ps", settled.drift_s * 1e12);
    print_figure("settle_worst_ps", settled.verdict.worst_offset_s * 1e12);
    print_figure("settle_ppm", settled.verdict.frequency_error_ppm);
    print_figure("trim_error_pct", trim_error_pct);
    print_figure("hold_epsilon_pct", epsilon * 100);
    print_figure("hold_residual_pct", residual * 100);
    print_figure("hold_count_errors", static_cast<double>(held.count_errors));
    print_figure("hold_charge_fc", held.charge_c * 1e15);
    print_figure("hold_expected_fc", held.expected_c * 1e15);
    print_figure("hold_nominal_fc", held.nominal_c * 1e15);
    print_figure("hold_filter_fc", held.filter_c * 1e15);
    print_figure("hold_late_cycles", static_cast<double>(held.late_cycles));
    print_figure("calibration_cpu_s", calibration_cpu);
    print_figure("settle_cpu_s", settle_cpu);
    print_figure("trim_cpu_s", trim_cpu);
    print_figure("epsilon_cpu_s", epsilon_cpu);
    print_figure("hold_cpu_s", hold_cpu);
    print_figure("cpu_s", bench.cpu_seconds());
    return 0;
}

int lock_prepare(const Bench& bench) {
    std::ifstream netlist(bench.netlist);
    const std::string cells((std::istreambuf_iterator<char>(netlist)), std::istreambuf_iterator<char>());
    if (cells.find(".subckt tspc_div ") == std::string::npos)
        throw MeasureError(bench.netlist + " does not hold the loop's cells");

    const char* init = std::getenv("SPICE_USERINIT_DIR");
    const std::string path = bench.folder + "/environment.sh";
    std::ofstream out(path);
    out << "export SIGNOFF_HEADER='" << bench.header << "'\n"
        << "export SIGNOFF_NETLIST='" << bench.netlist << "'\n"
        << "export SIGNOFF_CORNER='" << bench.corner << "'\n"
        << "export SIGNOFF_VDD='" << bench.vdd << "'\n";
    if (init) out << "export SPICE_USERINIT_DIR='" << init << "'\n";
    if (!out) throw MeasureError("cannot write " + path);
    std::printf("whole-loop environment written to %s\n", path.c_str());
    return 0;
}

namespace {

// ngspice in pipe mode, driven one command at a time; a chunk ends with a flag file that the run writes itself
class PipedSpice {
public:
    explicit PipedSpice(const std::string& folder) : folder_(folder) {
        std::signal(SIGPIPE, SIG_IGN);
        int ends[2];
        if (pipe(ends) != 0) throw MeasureError("cannot open a pipe to ngspice");
        pid_ = fork();
        if (pid_ < 0) throw MeasureError("cannot start ngspice");
        if (pid_ == 0) {
            dup2(ends[0], 0);
            close(ends[1]);
            if (chdir(folder.c_str()) != 0) _exit(126);
            if (!std::freopen("run.log", "w", stdout)) _exit(126);
            dup2(1, 2);
            execlp("ngspice", "ngspice", "-p", "run.sp", static_cast<char*>(nullptr));
            _exit(127);
        }
        close(ends[0]);
        input_ = fdopen(ends[1], "w");
    }

    ~PipedSpice() {
        if (input_) std::fclose(input_);
        if (pid_ > 0 && !finished_) {
            kill(pid_, SIGTERM);
            waitpid(pid_, nullptr, 0);
        }
    }

    void send(const std::string& command) {
        if (std::fprintf(input_, "%s\n", command.c_str()) < 0 || std::fflush(input_) != 0)
            throw MeasureError("ngspice in " + folder_ + " stopped reading commands");
    }

    // blocks until the flag file of the commands sent so far appears, or ngspice ends
    void wait_for(const std::string& flag) {
        const fs::path path = fs::path(folder_) / flag;
        send("shell touch " + flag);
        while (!fs::exists(path)) {
            int status = 0;
            if (waitpid(pid_, &status, WNOHANG) == pid_) {
                finished_ = true;
                throw MeasureError("ngspice in " + folder_ + " ended before " + flag);
            }
            std::this_thread::sleep_for(std::chrono::milliseconds(200));
        }
    }

    void quit() {
        send("quit");
        std::fclose(input_);
        input_ = nullptr;
        int status = 0;
        waitpid(pid_, &status, 0);
        finished_ = true;
    }

private:
    std::string folder_;
    pid_t pid_ = -1;
    FILE* input_ = nullptr;
    bool finished_ = false;
};

}  // namespace

int lock_full(const Bench& bench, int cycle_limit) {
    if (cycle_limit < static_cast<int>(judged_cycles))
        throw MeasureError("the whole-loop run needs a limit of at least " + std::to_string(judged_cycles) + " cycles");
    const double target_hz = loop_ratio * reference_hz;
    const Calibration calibration = calibrate(bench, target_hz);
    const RingPoint point = ring_point(bench, calibration.band, calibration.vctrl_start, "start");
    const LoopStart start{calibration.vctrl_start, calibration.vctrl_start, point.vreg_v};

    // pre-run with the pump on and the reference following the feedback; the inverter's delay is taken as the
    // ref node's lag behind the feedback, which differs from its delay behind a placed source edge by a few ps at
    // most, against the start's 1 ns error
    const Table pre_table = run_loop(bench, "pre", loop_parameters(calibration, start, true, start_stop_s), start.vctrl,
                                     {}, 0.0, start_stop_s + period_s);
    const double half = 0.5 * bench.vdd;
    const auto pre_feedback = rising(pre_table, "v(fb)", half);
    const auto pre_reference = rising(pre_table, "v(ref)", half);
    if (pre_feedback.empty() || pre_reference.empty()) throw MeasureError("pre-run: no feedback or reference edge");
    const double inverter = *std::lower_bound(pre_reference.begin(), pre_reference.end(), pre_feedback.front()) -
                            pre_feedback.front();
    const Placement placement = place_reference(pre_table, bench.vdd, phase_error_s, inverter, cycle_limit + 1);
    const double judged = placement.edges.front();
    std::printf("whole loop: the reference follows the feedback until %.3f ns, then from %.3f ns, 1 ns ahead of the "
                "end of the first full count\n", placement.follow_until_s * 1e9, judged * 1e9);

    // the deck runs under the driver's control, so its own control section goes
    const double stop = judged + (cycle_limit + 0.25) * period_s;
    const std::string folder = bench.prepare("lock", "full", loop_parameters(calibration, start, true, stop));
    write_reference(folder, placement.edges, inverter, bench.vdd, placement.follow_until_s);
    const fs::path deck = fs::path(folder) / "run.sp";
    std::ifstream in(deck);
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    in.close();
    const auto begin = text.find("\n.control\n"), end = text.find("\n.endc\n");
    if (begin == std::string::npos || end == std::string::npos) throw MeasureError(deck.string() + " has no control section");
    text.erase(begin + 1, end + 6 - begin);
    std::ofstream(deck) << text;

    PipedSpice spice(folder);
    spice.send("set wr_singlescale");
    spice.send("set wr_vecnames");
    LockVerdict verdict{};
    int cycles = 0;
    for (int chunk = 1; cycles < cycle_limit; ++chunk) {
        cycles = std::min(cycle_limit, chunk * static_cast<int>(full_chunk_cycles));
        spice.send("delete all");
        char condition[96];
        std::snprintf(condition, sizeof condition, "stop when time > %.6e", judged + cycles * period_s + 1e-9);
        spice.send(condition);
        spice.send(chunk == 1 ? "run" : "resume");
        spice.send("wrdata full.dat v(ref) v(fb) v(clkout) v(vctrl)");
        spice.wait_for("chunk" + std::to_string(chunk) + ".done");
        bench.check_log(folder);

        const Table table = bench.waveforms(folder, "full.dat");
        const auto all_reference = rising(table, "v(ref)", half);
        const std::vector<double> reference(
            std::lower_bound(all_reference.begin(), all_reference.end(), judged - period_s / 4),
            all_reference.end());
        if (reference.size() != static_cast<std::size_t>(cycles) + 1)
            throw MeasureError("whole loop: " + std::to_string(reference.size()) + " reference edges after " +
                               std::to_string(cycles) + " cycles");
        const auto feedback = rising(table, "v(fb)", half);
        std::ofstream plot(folder + "/phase.dat");
        plot << "time_s offset_s\n";
        const auto offsets = phase_offsets(reference, feedback);
        for (std::size_t k = 0; k < feedback.size(); ++k)
            if (feedback[k] > reference.front() - period_s / 2) plot << feedback[k] << " " << offsets[k] << "\n";

        if (cycles < static_cast<int>(judged_cycles)) continue;
        verdict = judge_lock(reference, feedback, rising(table, "v(clkout)", half), target_hz / 2.0, judged_cycles);
        std::printf("after %d cycles: mean %.1f ps, worst %.1f ps, tile clock %.1f ppm, %s\n", cycles,
                    verdict.static_phase_error_s * 1e12, verdict.worst_offset_s * 1e12, verdict.frequency_error_ppm,
                    verdict.locked ? "locked" : "not locked");
        std::fflush(stdout);
        if (verdict.locked) break;
    }
    spice.quit();

    print_figure("full_locked", verdict.locked ? 1 : 0);
    print_figure("full_cycles", cycles);
    print_figure("full_spe_ps", verdict.static_phase_error_s * 1e12);
    print_figure("full_worst_ps", verdict.worst_offset_s * 1e12);
    print_figure("full_ppm", verdict.frequency_error_ppm);
    print_figure("full_cpu_s", bench.cpu_seconds());
    return 0;
}

}  // namespace lentick
