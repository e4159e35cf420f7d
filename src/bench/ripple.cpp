#include <algorithm>
#include <cmath>
#include <cstdio>

#include "bench/driver.hpp"

namespace lentick {

namespace {

constexpr double ripple_v = 0.020;
constexpr double ripple_hz = 1e6;
constexpr double settle_s = 0.3e-6;
// The peak of the 16-cycle mean frequency comes in the first ripple period after settling: over 1.0, 1.25, 1.5,
// 2.0 and 3.1 periods the CI run of 7f42313's rippled waveforms give the same peak shift to 0.0001 % at tt, slow
// and fast (0.1086, 0.1142 and 0.1135 %, schematic with the extracted divider), so the run holds one period and a
// quarter, which every 16-cycle mean of the period falls inside
constexpr double ripple_periods = 1.25;
// the quiet ring held within 0.001 % of its frequency from 0.1 to 3.4 us at tt (schematic), so its reference needs
// only a few hundred nanoseconds past the settling time
constexpr double quiet_periods = 0.3;
constexpr std::size_t averaged_cycles = 16;
constexpr double probe_step_v = 0.05;
constexpr int probed_bands[] = {0, 7};

struct Rippled {
    std::vector<double> edges;
    double vdd_amplitude_v;
    double vreg_amplitude_v;
};

// half the spread of a value's 100 ns means after settling, which keeps the 1 MHz part and drops the ring's own
double slow_amplitude(const Table& table, const std::vector<double>& value) {
    const double window = 0.1 / ripple_hz;
    double low = 0, high = 0;
    bool seen = false;
    for (double t = settle_s; t + window <= table.time.back(); t += window) {
        const double mean = time_average(table.time, value, t, t + window);
        low = seen ? std::min(low, mean) : mean;
        high = seen ? std::max(high, mean) : mean;
        seen = true;
    }
    if (!seen) throw MeasureError("the ripple run ends before its settling time");
    return 0.5 * (high - low);
}

Rippled run_ripple(const Bench& bench, int band, double vctrl, double fhigh, double ripple, double periods,
                   const std::string& run) {
    const std::string folder = bench.simulate("ripple", run,
                                              {{"band", band},
                                               {"vctrl", vctrl},
                                               {"fhigh", fhigh},
                                               {"ripple", ripple},
                                               {"settle", settle_s},
                                               {"periods", periods}});
    const Table table = bench.waveforms(folder, "ripple.dat");
    const auto& clk = table.column("v(clk)");
    const auto& vreg = table.column("v(vreg)");
    const double level = 0.5 * time_average(table.time, vreg, settle_s, table.time.back());
    return {crossings(table.time, clk, level, Edge::rising), slow_amplitude(table, table.column("v(vdd)")),
            slow_amplitude(table, vreg)};
}

}  // namespace

int ripple_bench(const Bench& bench) {
    // highest gain over frequency at the bottom of the span, from three short ring runs a band
    const double bottom = std::min(0.70, 0.70 / 1.80 * bench.vdd);
    int band = -1;
    double gain = 0, frequency = 0;
    for (int candidate : probed_bands) {
        std::vector<double> volts, hz;
        for (int step = 0; step < 3; ++step) {
            const double v = bottom + probe_step_v * step;
            volts.push_back(v);
            const std::string run = "probe_band" + std::to_string(candidate) + "_" + std::to_string(step);
            hz.push_back(hz.empty() ? ring_frequency(bench, candidate, v, run)
                                    : ring_point(bench, candidate, v, run, 0.9 * hz.back(),
                                                 1.05 * hz.back() * std::exp(1.6 * probe_step_v))
                                          .frequency_hz);
        }
        const double candidate_gain = log_gain_per_v(volts, hz).front();
        std::printf("band %d at %.3f V: %.1f MHz, gain %.2f /V\n", candidate, bottom, hz.front() / 1e6, candidate_gain);
        if (band < 0 || candidate_gain > gain) {
            band = candidate;
            gain = candidate_gain;
            frequency = hz.front();
        }
    }

    // the same band, control voltage and time step with and without the ripple, which moves the ring well under 1%
    const double fhigh = 1.05 * frequency;
    const Rippled quiet = run_ripple(bench, band, bottom, fhigh, 0.0, quiet_periods, "quiet");
    const Rippled rippled = run_ripple(bench, band, bottom, fhigh, ripple_v, ripple_periods, "rippled");
    std::printf("band %d at %.3f V: vdd ripple %.2f mV against %.2f mV quiet, vreg ripple %.3f mV against %.3f mV quiet\n",
                band, bottom, rippled.vdd_amplitude_v * 1e3, quiet.vdd_amplitude_v * 1e3,
                rippled.vreg_amplitude_v * 1e3, quiet.vreg_amplitude_v * 1e3);
    if (rippled.vdd_amplitude_v < 0.75 * ripple_v || quiet.vdd_amplitude_v > 0.1 * ripple_v)
        throw MeasureError("the supply ripple is not where the bench puts it");
    if (!(rippled.vreg_amplitude_v > quiet.vreg_amplitude_v))
        throw MeasureError("the rippled run shows no more ripple on vreg than the quiet one");

    const auto settled = std::upper_bound(quiet.edges.begin(), quiet.edges.end(), settle_s);
    const double quiet_hz = mean_frequency(quiet.edges, static_cast<std::size_t>(settled - quiet.edges.begin()));
    const double shift = peak_frequency_shift_pct(rippled.edges, quiet_hz, settle_s, averaged_cycles);
    if (rippled.edges.empty() || rippled.edges.back() - settle_s < 1 / ripple_hz)
        throw MeasureError("the rippled run holds less than one ripple period past its settling");
    std::printf("band %d at %.3f V: %.3f MHz quiet\n", band, bottom, quiet_hz / 1e6);

    print_figure("shift_pct", shift);
    print_figure("gain_per_v", gain);
    print_figure("vreg_ripple_mv", rippled.vreg_amplitude_v * 1e3);
    print_figure("rejection_db", 20 * std::log10(rippled.vdd_amplitude_v / rippled.vreg_amplitude_v));
    print_figure("cpu_s", bench.cpu_seconds());
    return 0;
}

}  // namespace lentick
