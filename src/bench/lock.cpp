#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>

#include "bench/driver.hpp"
#include "loop/loop.hpp"

namespace lentick {

namespace {

constexpr int tile_ratio = 12;
constexpr int loop_ratio = 2 * tile_ratio;
constexpr double phase_error_s = 1e-9;
constexpr int run_reference_cycles = 30;
constexpr int probe_cycles = 32;
constexpr int gain_cycles = 64;
constexpr double gain_point_split_hz = 900e6;
constexpr int start_refinements = 2;

// preset ladder taps, as fractions of vdd
constexpr double low_fraction = 0.70 / 1.80;
constexpr double mid_fraction = 1.00 / 1.80;
constexpr double high_fraction = 1.30 / 1.80;

struct Calibration {
    int band = 0;
    int icp_code = 0;
    double kvco_hz_per_v = 0.0;
    double vctrl_start = 0.0;
};

// the band search and gain trim as the control logic performs them, on ring runs at the preset voltages
Calibration calibrate(const Bench& bench, double target_hz) {
    const double vmid = mid_fraction * bench.vdd;
    std::map<int, double> at_mid;
    auto mid_frequency = [&](int band) {
        if (!at_mid.count(band)) at_mid[band] = ring_frequency(bench, band, vmid, "probe_band" + std::to_string(band));
        return at_mid[band];
    };

    // binary search: the slowest band that still reaches the target at vmid
    Calibration result;
    const int target_count = count_at(target_hz, probe_cycles);
    for (int bit = 2; bit >= 0; --bit) {
        const int trial = result.band | (1 << bit);
        if (count_at(mid_frequency(trial), probe_cycles) >= target_count) result.band = trial;
    }

    // gain point below vmid for fast bands, above it for slow ones
    const double f_mid = mid_frequency(result.band);
    const double v_gain = (f_mid > gain_point_split_hz ? low_fraction : high_fraction) * bench.vdd;
    const double f_gain = ring_frequency(bench, result.band, v_gain, "gain_band" + std::to_string(result.band));

    result.kvco_hz_per_v = local_gain(target_hz, count_at(f_mid, gain_cycles), vmid, count_at(f_gain, gain_cycles), v_gain);
    result.icp_code = trim_code(result.kvco_hz_per_v, loop_ratio);

    // the start voltage is the bench's own: secant steps on ln f from the two counted points, so that the run
    // starts near lock even where the ring's curve bends between them
    double v_a = vmid, f_a = f_mid, v_b = v_gain, f_b = f_gain;
    for (int step = 0; step < start_refinements; ++step) {
        const double v_next = v_a + std::log(target_hz / f_a) / std::log(f_b / f_a) * (v_b - v_a);
        const double f_next = ring_frequency(bench, result.band, v_next, "start_step" + std::to_string(step));
        std::printf("start search: %.1f MHz at %.4f V\n", f_next / 1e6, v_next);
        if (std::abs(f_next - target_hz) < std::abs(f_b - target_hz)) { v_a = v_b; f_a = f_b; }
        v_b = v_next;
        f_b = f_next;
    }
    result.vctrl_start = v_b + std::log(target_hz / f_b) / std::log(f_a / f_b) * (v_a - v_b);

    std::printf("calibration: band %d, %.1f MHz at %.3f V, %.1f MHz at %.3f V\n", result.band, f_mid / 1e6, vmid,
                f_gain / 1e6, v_gain);
    std::printf("trim: K %.3g Hz/V, icp code %d (%.1f uA), vctrl start %.3f V\n", result.kvco_hz_per_v, result.icp_code,
                result.icp_code * pump_unit_a * 1e6, result.vctrl_start);
    return result;
}

Parameters deck_parameters(const Calibration& calibration, double reference_start_s, double stop_s) {
    return {{"band", calibration.band}, {"icp", calibration.icp_code}, {"ratio", tile_ratio},
            {"vstart", calibration.vctrl_start}, {"tref", reference_start_s}, {"tstop", stop_s}};
}

}  // namespace

int lock_bench(const Bench& bench) {
    const double target_hz = loop_ratio * reference_hz;
    const Calibration calibration = calibrate(bench, target_hz);

    LoopParameters loop{calibration.icp_code * pump_unit_a, calibration.kvco_hz_per_v, loop_ratio};
    const LoopFigures predicted = loop_figures(loop);
    std::printf("loop equations: crossover %.2f MHz, phase margin %.1f deg\n", predicted.crossover_hz / 1e6,
                predicted.phase_margin_deg);

    // where the first feedback edge falls with no reference, so that the reference can lead it by 1 ns
    const double period = 1.0 / reference_hz;
    const std::string start = bench.simulate("lock", "start", deck_parameters(calibration, 1.0, 1.5 * period));
    const Table first = bench.waveforms(start, "lock.dat");
    const auto first_feedback = crossings(first.time, first.column("v(fb)"), 0.5 * bench.vdd, Edge::rising);
    if (first_feedback.empty()) throw MeasureError("no feedback edge within 1.5 reference periods of start-up");
    const double reference_start = first_feedback.front() - phase_error_s;
    std::printf("first feedback edge at %.3f ns, reference from %.3f ns\n", first_feedback.front() * 1e9,
                reference_start * 1e9);

    const double stop = reference_start + run_reference_cycles * period + 0.25 * period;
    const std::string run = bench.simulate("lock", "lock", deck_parameters(calibration, reference_start, stop));
    const Table table = bench.waveforms(run, "lock.dat");
    const auto reference = crossings(table.time, table.column("v(ref)"), 0.5 * bench.vdd, Edge::rising);
    const auto feedback = crossings(table.time, table.column("v(fb)"), 0.5 * bench.vdd, Edge::rising);
    const auto output = crossings(table.time, table.column("v(clkout)"), 0.5 * bench.vdd, Edge::rising);

    // phase error by cycle, for the lock transient plot
    std::ofstream phase(run + "/phase.dat");
    phase << "time_s offset_s\n";
    const auto offsets = phase_offsets(reference, feedback);
    for (std::size_t k = 0; k < feedback.size(); ++k) phase << feedback[k] << " " << offsets[k] << "\n";

    const LockVerdict verdict = judge_lock(reference, feedback, output, target_hz / 2.0);
    const double end = reference.back(), begin = end - 10 * period;
    const double power = mean_power(table.time, table.column("isupply"), bench.vdd, begin, end);

    std::printf("last 10 cycles: worst offset %.1f ps, tile clock error %.1f ppm\n", verdict.worst_offset_s * 1e12,
                verdict.frequency_error_ppm);
    print_figure("locked", verdict.locked ? 1 : 0);
    print_figure("spe_ps", verdict.static_phase_error_s * 1e12);
    print_figure("power_mw", power * 1e3);
    print_figure("cpu_s", bench.cpu_seconds());
    return 0;
}

}  // namespace lentick
