#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <sstream>

#include "bench/driver.hpp"

namespace lentick {

namespace {

constexpr int band_count = 8;
constexpr double cold_c = -40.0;
constexpr double hot_c = 125.0;

// sweep points, control window and ladder taps as fractions of vdd
constexpr double sweep_fractions[] = {0.70 / 1.80, 0.85 / 1.80, 1.00 / 1.80, 1.15 / 1.80, 1.30 / 1.80};
constexpr double window_low_fraction = 0.70 / 1.80;
constexpr double window_high_fraction = 1.30 / 1.80;
constexpr int vlo_point = 0, vmid_point = 2, vhi_point = 4;

// calibration counts: 64 reference cycles with the TSPC divider at 6, gain point at Vlo above a count of 99
constexpr double count_hz = 12.0 * 50e6 / 64.0;
constexpr double split_count = 99.0;

struct BandCurve {
    std::vector<double> volts, hz;
};

struct Drift {
    double margin_min_v = std::numeric_limits<double>::infinity();
    int outside = 0;
    int cases = 0;
};

// the corner's header with its one .temp line set to another temperature
std::string header_at(const Bench& bench, double temp_c, const std::string& name) {
    std::ifstream in(bench.header);
    if (!in) throw MeasureError("cannot read the corner header " + bench.header);
    std::ostringstream text;
    std::string line;
    int found = 0;
    while (std::getline(in, line)) {
        if (line.rfind(".temp", 0) == 0) {
            line = ".temp " + std::to_string(temp_c);
            ++found;
        }
        text << line << "\n";
    }
    if (found != 1)
        throw MeasureError("the corner header " + bench.header + " holds " + std::to_string(found) +
                           " .temp lines, not one");
    const std::string path = bench.folder + "/" + name + ".spice";
    std::ofstream out(path);
    out << text.str();
    if (!out) throw MeasureError("cannot write " + path);
    return path;
}

// every band at the sweep points, each run bounded by the one before it as the vco bench bounds its own
std::vector<BandCurve> sweep(const Bench& bench, const std::string& prefix) {
    std::vector<BandCurve> curves;
    for (int band = 0; band < band_count; ++band) {
        BandCurve curve;
        for (double fraction : sweep_fractions) {
            const double volts = fraction * bench.vdd;
            char run[48];
            std::snprintf(run, sizeof run, "%s_band%d_%04.0f", prefix.c_str(), band, volts * 1000);
            RingPoint point{};
            if (!curve.hz.empty())
                point = ring_point(bench, band, volts, run, 0.9 * curve.hz.back(),
                                   1.05 * curve.hz.back() * std::exp(1.6 * (volts - curve.volts.back())));
            else if (band > 0)
                point = ring_point(bench, band, volts, run,
                                   0.8 * curves.back().hz.front() * (1 + 0.2857 * (band - 1)) / (1 + 0.2857 * band),
                                   1.05 * curves.back().hz.front());
            else
                point = ring_point(bench, band, volts, run);
            if (!curve.hz.empty() && !(point.frequency_hz > curve.hz.back()))
                throw MeasureError(run + std::string(": the ring frequency does not rise with vctrl"));
            curve.volts.push_back(volts);
            curve.hz.push_back(point.frequency_hz);
            std::printf("%s band %d at %.4f V: %.1f MHz\n", prefix.c_str(), band, volts, point.frequency_hz / 1e6);
        }
        curves.push_back(curve);
    }
    return curves;
}

// vctrl at which a band runs at f, on straight segments and their extension past the swept ends
double vctrl_for(const BandCurve& curve, double f) {
    std::size_t k = 1;
    while (k + 1 < curve.hz.size() && curve.hz[k] < f) ++k;
    const double slope = (curve.volts[k] - curve.volts[k - 1]) / (curve.hz[k] - curve.hz[k - 1]);
    return curve.volts[k - 1] + (f - curve.hz[k - 1]) * slope;
}

// The logic's guard, 2 |32 N - 3 Cmid| <= 5 |Cgain - Cmid|, on the counts of calibration. A count can read as either
// integer next to its exact value, depending on the phase of the window, so a ratio counts as accepted when any
// pair accepts it.
bool accepted(const BandCurve& curve, int tile_ratio) {
    const double mid = curve.hz[vmid_point] / count_hz;
    const double gain = curve.hz[mid > split_count ? vlo_point : vhi_point] / count_hz;
    for (double m : {std::floor(mid), std::ceil(mid)})
        for (double g : {std::floor(gain), std::ceil(gain)})
            if (std::abs(32.0 * tile_ratio - 3.0 * m) * 2.0 <= 5.0 * std::abs(g - m)) return true;
    return false;
}

// every band and ratio that calibration at one temperature accepts, locked at the other
Drift check(const Bench& bench, const std::vector<BandCurve>& calibrated, const std::vector<BandCurve>& running,
            const char* direction) {
    Drift drift;
    const double low = window_low_fraction * bench.vdd, high = window_high_fraction * bench.vdd;
    for (int band = 0; band < band_count; ++band)
        for (int tile_ratio = 6; tile_ratio <= 12; ++tile_ratio) {
            if (!accepted(calibrated[band], tile_ratio)) continue;
            const double target_hz = 2.0 * tile_ratio * 50e6;
            const double before = vctrl_for(calibrated[band], target_hz);
            const double after = vctrl_for(running[band], target_hz);
            const double margin = std::min(after - low, high - after);
            ++drift.cases;
            if (margin < 0) ++drift.outside;
            drift.margin_min_v = std::min(drift.margin_min_v, margin);
            std::printf("%s: band %d, N %d: vctrl %.3f V calibrated, %.3f V running, %+.0f mV inside the window\n",
                        direction, band, tile_ratio, before, after, margin * 1e3);
        }
    return drift;
}

}  // namespace

int drift_bench(const Bench& bench) {
    Bench cold = bench, hot = bench;
    cold.header = header_at(bench, cold_c, "header_cold");
    hot.header = header_at(bench, hot_c, "header_hot");

    const auto cold_curves = sweep(cold, "cold");
    const auto hot_curves = sweep(hot, "hot");
    for (int band = 0; band < band_count; ++band)
        std::printf("band %d at Vmid: %.1f MHz cold, %.1f MHz hot (%+.1f %%)\n", band,
                    cold_curves[band].hz[vmid_point] / 1e6, hot_curves[band].hz[vmid_point] / 1e6,
                    (hot_curves[band].hz[vmid_point] / cold_curves[band].hz[vmid_point] - 1) * 100);

    const Drift warming = check(bench, cold_curves, hot_curves, "calibrated at -40 C, running at 125 C");
    const Drift cooling = check(bench, hot_curves, cold_curves, "calibrated at 125 C, running at -40 C");
    if (warming.cases == 0 || cooling.cases == 0) throw MeasureError("no band accepts any ratio at one temperature");

    print_figure("margin_min_mv", std::min(warming.margin_min_v, cooling.margin_min_v) * 1e3);
    print_figure("warming_margin_mv", warming.margin_min_v * 1e3);
    print_figure("cooling_margin_mv", cooling.margin_min_v * 1e3);
    print_figure("outside", warming.outside + cooling.outside);
    print_figure("cases", warming.cases + cooling.cases);
    print_figure("cpu_s", bench.cpu_seconds());
    return 0;
}

}  // namespace lentick
