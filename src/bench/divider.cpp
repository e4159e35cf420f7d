#include <cstdio>
#include <string>
#include <utility>
#include <vector>

#include "bench/driver.hpp"

namespace lentick {

namespace {

constexpr double ramp_s = 1e-9;

// the ratio register wakes up anywhere (a first cycle of 4 to 15) and loads the word at the end of the first or
// second feedback cycle after power-up, so checking starts at the third feedback edge
constexpr int unchecked_cycles = 2;
constexpr int checked_cycles = 8;
constexpr int longest_ratio = 15;

std::vector<double> after(const std::vector<double>& edges, double start) {
    std::vector<double> kept;
    for (double edge : edges)
        if (edge > start) kept.push_back(edge);
    return kept;
}

}  // namespace

int divider_bench(const Bench& bench) {
    // every ratio at the fastest tile clock, and the two ends of the range at the slowest
    std::vector<std::pair<int, double>> cases;
    for (int ratio = 6; ratio <= 12; ++ratio) cases.emplace_back(ratio, 660e6);
    cases.emplace_back(6, 270e6);
    cases.emplace_back(12, 270e6);

    int errors = 0;
    for (const auto& [ratio, fclk] : cases) {
        // a short run for a wake-up whose first feedback cycle ends within 8 clock cycles (7 at every corner), then
        // one long enough for any wake-up state if the short run ends early
        const std::size_t needed = unchecked_cycles + checked_cycles + 1;
        const double tail = (unchecked_cycles - 1 + checked_cycles + 0.5) * ratio;
        std::vector<double> clk, fb, out;
        for (const double cycles : {8 + tail, 2 * (longest_ratio + 1) + tail}) {
            char run[48];
            std::snprintf(run, sizeof run, "n%02d_f%.0f_c%.0f", ratio, fclk / 1e6, cycles);
            const std::string folder = bench.simulate(
                "divider", run, {{"ratio", ratio}, {"fclk", fclk}, {"tramp", ramp_s}, {"cycles", cycles}});
            const Table table = bench.waveforms(folder, "divider.dat");
            const double level = 0.5 * bench.vdd;
            clk = after(crossings(table.time, table.column("v(clk)"), level, Edge::rising), ramp_s);
            fb = after(crossings(table.time, table.column("v(fb)"), level, Edge::rising), ramp_s);
            out = after(crossings(table.time, table.column("v(out)"), level, Edge::rising), ramp_s);
            if (fb.size() >= needed) break;
        }
        if (fb.size() < needed)
            throw MeasureError("ratio " + std::to_string(ratio) + " at " + std::to_string(int(fclk / 1e6)) + " MHz: " +
                               std::to_string(fb.size()) + " feedback edges after power-up, " +
                               std::to_string(needed) + " needed");

        // every checked feedback cycle holds exactly `ratio` clock edges
        int wrong = 0;
        for (int k = unchecked_cycles; k < unchecked_cycles + checked_cycles; ++k)
            wrong += count_between(clk, fb[k], fb[k + 1]) != ratio;

        // the output buffer follows the clock edge for edge over the same span
        const double first = fb[unchecked_cycles];
        const double last = fb[unchecked_cycles + checked_cycles];
        const int clocks = count_between(clk, first, last);
        if (clocks < checked_cycles)
            throw MeasureError("ratio " + std::to_string(ratio) + ": " + std::to_string(clocks) +
                               " clock edges over the checked span");
        wrong += count_between(out, first, last) != clocks;

        std::printf("ratio %d at %.0f MHz: %zu feedback edges after power-up, %d wrong\n", ratio, fclk / 1e6, fb.size(),
                    wrong);
        errors += wrong;
    }
    print_figure("ratio_errors", errors);
    print_figure("cpu_s", bench.cpu_seconds());
    return 0;
}

}  // namespace lentick
