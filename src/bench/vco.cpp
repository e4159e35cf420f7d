#include <cstdio>
#include <numeric>

#include "bench/driver.hpp"

namespace lentick {

namespace {

constexpr double window_low_v = 0.70;
constexpr double window_high_v = 1.30;
constexpr std::size_t measured_cycles = 25;

}  // namespace

RingPoint ring_point(const Bench& bench, int band, double vctrl, const std::string& run) {
    const std::string folder = bench.simulate("vco", run, {{"band", band}, {"vctrl", vctrl}});
    const Table table = bench.waveforms(folder, "vco.dat");
    const auto& clk = table.column("v(clk)");
    const auto& vreg = table.column("v(vreg)");
    const auto& current = table.column("iring");

    // threshold at half the settled supply of the ring
    const std::size_t half = vreg.size() / 2;
    const double level = 0.5 * std::accumulate(vreg.begin() + half, vreg.end(), 0.0) / double(vreg.size() - half);

    const auto edges = crossings(table.time, clk, level, Edge::rising);
    if (edges.size() < measured_cycles + 5)
        throw MeasureError(run + ": the ring gave " + std::to_string(edges.size()) + " edges, too few to measure");
    const std::size_t first = edges.size() - measured_cycles - 1;
    const double begin = edges[first], end = edges.back();
    return {mean_frequency(edges, first), time_average(table.time, vreg, begin, end),
            time_average(table.time, current, begin, end)};
}

double ring_frequency(const Bench& bench, int band, double vctrl, const std::string& run) {
    return ring_point(bench, band, vctrl, run).frequency_hz;
}

int vco_bench(const Bench& bench) {
    std::vector<BandRange> bands;
    for (int band = 0; band < 8; ++band) {
        char low_run[32], high_run[32];
        std::snprintf(low_run, sizeof low_run, "band%d_low", band);
        std::snprintf(high_run, sizeof high_run, "band%d_high", band);
        BandRange range{ring_frequency(bench, band, window_low_v, low_run),
                        ring_frequency(bench, band, window_high_v, high_run)};
        std::printf("band %d: %.1f MHz at %.2f V, %.1f MHz at %.2f V\n", band, range.low_hz / 1e6, window_low_v,
                    range.high_hz / 1e6, window_high_v);
        bands.push_back(range);
    }

    print_figure("fmin_mhz", lowest_frequency(bands) / 1e6);
    print_figure("fmax_mhz", highest_frequency(bands) / 1e6);
    print_figure("overlap_pct", smallest_overlap_pct(bands));
    return 0;
}

}  // namespace lentick
