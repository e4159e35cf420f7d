#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iterator>

#include "bench/driver.hpp"
#include "model/loop.hpp"

namespace lentick {

namespace {

constexpr double cold_c = -40.0;
constexpr double hot_c = 125.0;

// sweep points, control window and ladder taps as fractions of vdd
constexpr double sweep_fractions[] = {0.70 / 1.80, 0.85 / 1.80, 1.00 / 1.80, 1.15 / 1.80, 1.30 / 1.80};
constexpr double window_low_fraction = 0.70 / 1.80;
constexpr double window_high_fraction = 1.30 / 1.80;
constexpr int vlo_point = 0, vmid_point = 2, vhi_point = 4;

// run bounds: a band's period steps are about 2/7 of band 0's period, within 15 %, every gain lies between 0.2 and
// 1.6 /V, and a curve extended from two points lies at most 2 % below the next
constexpr int band_count = 8;
constexpr double band_step = 0.2857;
constexpr double band_margin = 0.15;
constexpr double gain_floor_per_v = 0.2;
constexpr double gain_bound_per_v = 1.6;
constexpr double step_margin = 0.02;

// the shortest ring run, whose last 5 cycles resolve the frequency far finer than the 0.1 % that a drift needs
constexpr std::size_t run_cycles = 12;

// the corner's header with its temperature set to another
std::string header_at(const Bench& bench, double temp_c, const std::string& name) {
    std::ifstream in(bench.header);
    if (!in) throw MeasureError("cannot read the corner header " + bench.header);
    const std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    const std::string path = bench.folder + "/" + name + ".spice";
    std::ofstream out(path);
    out << with_temperature(text, temp_c);
    if (!out) throw MeasureError("cannot write " + path);
    return path;
}

// The calibration ladder's span as a sweep of each band on short ring runs, each bounded by the runs before it.
// Band 0 starts from the floor and every other band from the band above. A band's second point is bounded by the
// band above over the same step, and every later point by its own curve extended from the two points below, which
// lies above the curve because the gain falls with vctrl.
std::vector<BandSweep> sweep(const Bench& bench, const std::string& prefix) {
    std::vector<double> volts;
    for (double fraction : sweep_fractions) volts.push_back(fraction * bench.vdd);

    std::vector<BandSweep> sweeps;
    for (int band = 0; band < band_count; ++band) {
        BandSweep curve;
        for (std::size_t k = 0; k < volts.size(); ++k) {
            char run[48];
            std::snprintf(run, sizeof run, "%s_band%d_%04.0f", prefix.c_str(), band, volts[k] * 1000);
            RingPoint point{};
            if (k == 0 && band == 0) {
                point = ring_point_short(bench, band, volts[k], run, run_cycles);
            } else if (k == 0) {
                const double expected =
                    sweeps.back().hz.front() * (1 + band_step * (band - 1)) / (1 + band_step * band);
                point = ring_point_short(bench, band, volts[k], run, (1 - band_margin) * expected,
                                         (1 + band_margin) * expected, run_cycles);
            } else {
                const double last = curve.hz.back();
                double rise = std::exp(gain_bound_per_v * (volts[k] - volts[k - 1]));
                if (k > 1)
                    rise = std::pow(last / curve.hz[k - 2], (volts[k] - volts[k - 1]) / (volts[k - 1] - volts[k - 2]));
                else if (band > 0)
                    rise = sweeps.back().hz[1] / sweeps.back().hz[0];
                point = ring_point_short(bench, band, volts[k], run,
                                         last * std::exp(gain_floor_per_v * (volts[k] - volts[k - 1])),
                                         (1 + step_margin) * last * rise, run_cycles);
            }
            if (k > 0 && !(point.frequency_hz > curve.hz.back()))
                throw MeasureError(std::string(run) + ": the ring frequency does not rise with vctrl");
            curve.volts.push_back(volts[k]);
            curve.hz.push_back(point.frequency_hz);
            std::printf("%s band %d at %.4f V: %.1f MHz, vreg %.4f V, %.3f mA\n", prefix.c_str(), band, volts[k],
                        point.frequency_hz / 1e6, point.vreg_v, point.current_a * 1e3);
        }
        sweeps.push_back(curve);
    }
    return sweeps;
}

void print_cases(const std::vector<DriftCase>& cases, const char* direction) {
    for (const DriftCase& item : cases)
        std::printf("%s: band %d, N %d: vctrl %.3f V calibrated, %.3f V running, %+.0f mV inside the window\n",
                    direction, item.band, item.tile_ratio, item.calibrated_v, item.running_v, item.margin_v * 1e3);
}

}  // namespace

int drift_bench(const Bench& bench) {
    Bench cold = bench, hot = bench;
    cold.header = header_at(bench, cold_c, "header_cold");
    hot.header = header_at(bench, hot_c, "header_hot");

    const auto cold_curves = sweep(cold, "cold");
    const auto hot_curves = sweep(hot, "hot");
    std::vector<std::vector<double>> cold_hz, hot_hz;
    for (std::size_t band = 0; band < cold_curves.size(); ++band) {
        cold_hz.push_back(cold_curves[band].hz);
        hot_hz.push_back(hot_curves[band].hz);
        for (std::size_t k = 0; k < cold_curves[band].hz.size(); ++k)
            std::printf("band %zu at %.4f V: %.1f MHz cold, %.1f MHz hot (%+.1f %%)\n", band,
                        cold_curves[band].volts[k], cold_curves[band].hz[k] / 1e6, hot_curves[band].hz[k] / 1e6,
                        (hot_curves[band].hz[k] / cold_curves[band].hz[k] - 1) * 100);
    }
    const FrequencyDrift drift = frequency_drift(cold_hz, hot_hz);
    std::printf("largest drift: band %zu at %.4f V\n", drift.band, cold_curves[drift.band].volts[drift.point]);

    const double vlo = sweep_fractions[vlo_point] * bench.vdd, vmid = sweep_fractions[vmid_point] * bench.vdd;
    const double vhi = sweep_fractions[vhi_point] * bench.vdd;
    const double low = window_low_fraction * bench.vdd, high = window_high_fraction * bench.vdd;
    const auto warming = drift_cases(cold_curves, hot_curves, vlo, vmid, vhi, low, high);
    const auto cooling = drift_cases(hot_curves, cold_curves, vlo, vmid, vhi, low, high);
    print_cases(warming, "calibrated at -40 C, running at 125 C");
    print_cases(cooling, "calibrated at 125 C, running at -40 C");

    auto outside = [](const std::vector<DriftCase>& cases) {
        return std::count_if(cases.begin(), cases.end(), [](const DriftCase& item) { return item.margin_v < 0; });
    };
    const double warming_worst = worst_margin(warming), cooling_worst = worst_margin(cooling);
    print_figure("ring_drift_pct", drift.worst_pct);
    for (std::size_t band = 0; band < drift.band_pct.size(); ++band)
        print_figure("band" + std::to_string(band) + "_drift_pct", drift.band_pct[band]);
    print_figure("margin_min_mv", std::min(warming_worst, cooling_worst) * 1e3);
    print_figure("warming_margin_mv", warming_worst * 1e3);
    print_figure("cooling_margin_mv", cooling_worst * 1e3);
    print_figure("outside", double(outside(warming) + outside(cooling)));
    print_figure("cases", double(warming.size() + cooling.size()));
    print_figure("cpu_s", bench.cpu_seconds());
    return 0;
}

}  // namespace lentick
