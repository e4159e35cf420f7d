#include <algorithm>
#include <cstdio>
#include <fstream>
#include <iterator>

#include "bench/driver.hpp"
#include "loop/loop.hpp"

namespace lentick {

namespace {

constexpr double cold_c = -40.0;
constexpr double hot_c = 125.0;

// sweep points, control window and ladder taps as fractions of vdd
constexpr double sweep_fractions[] = {0.70 / 1.80, 0.85 / 1.80, 1.00 / 1.80, 1.15 / 1.80, 1.30 / 1.80};
constexpr double window_low_fraction = 0.70 / 1.80;
constexpr double window_high_fraction = 1.30 / 1.80;
constexpr int vlo_point = 0, vmid_point = 2, vhi_point = 4;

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

// the calibration ladder's span as a sweep of each band
std::vector<BandSweep> sweep(const Bench& bench, const std::string& prefix) {
    std::vector<double> volts;
    for (double fraction : sweep_fractions) volts.push_back(fraction * bench.vdd);
    std::vector<BandSweep> sweeps;
    for (const RingCurve& curve : measure_ring(bench, volts, prefix)) sweeps.push_back({curve.vctrl, curve.hz});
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
    for (std::size_t band = 0; band < cold_curves.size(); ++band)
        std::printf("band %zu at Vmid: %.1f MHz cold, %.1f MHz hot (%+.1f %%)\n", band,
                    cold_curves[band].hz[vmid_point] / 1e6, hot_curves[band].hz[vmid_point] / 1e6,
                    (hot_curves[band].hz[vmid_point] / cold_curves[band].hz[vmid_point] - 1) * 100);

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
    print_figure("margin_min_mv", std::min(warming_worst, cooling_worst) * 1e3);
    print_figure("warming_margin_mv", warming_worst * 1e3);
    print_figure("cooling_margin_mv", cooling_worst * 1e3);
    print_figure("outside", double(outside(warming) + outside(cooling)));
    print_figure("cases", double(warming.size() + cooling.size()));
    print_figure("cpu_s", bench.cpu_seconds());
    return 0;
}

}  // namespace lentick
