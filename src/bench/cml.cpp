#include <algorithm>
#include <cmath>
#include <cstdio>
#include <vector>

#include "bench/driver.hpp"

namespace lentick {

namespace {

constexpr double centre_hz = 900e6;
constexpr double lowest_hz = 150e6;
constexpr double highest_hz = 3000e6;
constexpr double sweep_factor = 1.15;
constexpr int bisections = 5;
constexpr std::size_t judged_cycles = 20;

struct Sweep {
    const Bench& bench;
    double vbuf;
    int count = 0;

    bool divides(double fin_hz) {
        char run[48];
        std::snprintf(run, sizeof run, "v%03.0f_%02d_f%.0f", vbuf * 100, count++, fin_hz / 1e6);
        const std::string folder = bench.simulate("cml", run, {{"fin", fin_hz}, {"vbuf", vbuf}});
        const Table table = bench.waveforms(folder, "cml.dat");
        const auto input = crossings(table.time, table.column("v(clkin)"), 0.5 * vbuf, Edge::rising);
        const auto output = crossings(table.time, table.column("v(ci)"), 0.5 * bench.vdd, Edge::rising);

        // a divider that stops or runs slow gives too few edges, which is a failure to divide
        const bool ok = output.size() > judged_cycles + 1 && input.size() > 2 * judged_cycles + 4 &&
                        divides_by_two(input, output, judged_cycles, 0.05);
        std::printf("vbuf %.2f V, fin %.1f MHz: %s\n", vbuf, fin_hz / 1e6, ok ? "divides" : "fails");
        return ok;
    }

    // edge of the passing range from the centre outwards, by a geometric walk and then bisection
    double edge(double factor, double limit_hz) {
        std::vector<double> steps;
        for (double f = centre_hz * factor; (f - limit_hz) * (factor - 1.0) < 0.0; f *= factor) steps.push_back(f);
        steps.push_back(limit_hz);

        double good = centre_hz, bad = 0.0;
        for (double f : steps) {
            if (!divides(f)) { bad = f; break; }
            good = f;
        }
        if (bad == 0.0) {
            std::printf("vbuf %.2f V: divides out to the end of the sweep at %.1f MHz\n", vbuf, good / 1e6);
            return good;
        }
        for (int step = 0; step < bisections; ++step) {
            const double middle = std::sqrt(good * bad);
            (divides(middle) ? good : bad) = middle;
        }
        return good;
    }
};

}  // namespace

int cml_bench(const Bench& bench) {
    double fin_lo = 0.0, fin_hi = 1e30;
    for (double vbuf : {0.70, 1.30}) {
        Sweep sweep{bench, vbuf};
        if (!sweep.divides(centre_hz)) {
            // no passing range: report the centre on both sides, which misses both rows
            std::printf("vbuf %.2f V: the divider fails at the centre of the sweep\n", vbuf);
            fin_lo = std::max(fin_lo, centre_hz);
            fin_hi = std::min(fin_hi, centre_hz);
            continue;
        }
        const double low = sweep.edge(1.0 / sweep_factor, lowest_hz);
        const double high = sweep.edge(sweep_factor, highest_hz);
        std::printf("vbuf %.2f V: divides from %.1f to %.1f MHz\n", vbuf, low / 1e6, high / 1e6);
        fin_lo = std::max(fin_lo, low);
        fin_hi = std::min(fin_hi, high);
    }
    print_figure("fin_lo_mhz", fin_lo / 1e6);
    print_figure("fin_hi_mhz", fin_hi / 1e6);
    return 0;
}

}  // namespace lentick
