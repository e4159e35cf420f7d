#include <cstdio>
#include <utility>
#include <vector>

#include "bench/driver.hpp"

namespace lentick {

int divider_bench(const Bench& bench) {
    // every ratio at the fastest tile clock, and the two ends of the range at the slowest
    std::vector<std::pair<int, double>> cases;
    for (int ratio = 6; ratio <= 12; ++ratio) cases.emplace_back(ratio, 660e6);
    cases.emplace_back(6, 270e6);
    cases.emplace_back(12, 270e6);

    int errors = 0;
    for (const auto& [ratio, fclk] : cases) {
        char run[32];
        std::snprintf(run, sizeof run, "n%02d_f%.0f", ratio, fclk / 1e6);
        const std::string folder = bench.simulate("divider", run, {{"ratio", ratio}, {"fclk", fclk}});
        const Table table = bench.waveforms(folder, "divider.dat");
        const double level = 0.5 * bench.vdd;
        const auto clk = crossings(table.time, table.column("v(clk)"), level, Edge::rising);
        const auto fb = crossings(table.time, table.column("v(fb)"), level, Edge::rising);
        const auto out = crossings(table.time, table.column("v(out)"), level, Edge::rising);

        // every feedback cycle after the first must hold exactly `ratio` clock edges
        int wrong = fb.size() < 4 ? 1 : 0;
        for (std::size_t k = 1; k + 1 < fb.size(); ++k) {
            int count = 0;
            for (double edge : clk) count += edge > fb[k] && edge <= fb[k + 1];
            wrong += count != ratio;
        }

        // the output buffer follows the clock edge for edge over the same span
        int clocks = 0, outputs = 0;
        if (fb.size() >= 2) {
            for (double edge : clk) clocks += edge > fb[1] && edge <= fb.back();
            for (double edge : out) outputs += edge > fb[1] && edge <= fb.back();
        }
        wrong += clocks != outputs;
        std::printf("ratio %d at %.0f MHz: %zu feedback edges, %d wrong\n", ratio, fclk / 1e6, fb.size(), wrong);
        errors += wrong;
    }
    print_figure("ratio_errors", errors);
    return 0;
}

}  // namespace lentick
