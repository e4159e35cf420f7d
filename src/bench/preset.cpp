#include <algorithm>
#include <cmath>
#include <cstdio>

#include "bench/driver.hpp"

namespace lentick {

namespace {

constexpr double step_times_s[] = {200e-9, 600e-9, 1000e-9};
constexpr double settled_v = 5e-3;

// time after the step at which the node last left the band around the level it ends the window at
double settling(const std::vector<double>& time, const std::vector<double>& value, double from, double to) {
    std::size_t last = 0, begin = 0;
    while (last + 1 < time.size() && time[last + 1] < to) ++last;
    while (begin < time.size() && time[begin] < from) ++begin;
    if (begin >= last) throw MeasureError("preset waveform has no samples inside a step window");
    const double final_value = value[last];
    double settled_at = from;
    for (std::size_t i = begin; i <= last; ++i)
        if (std::abs(value[i] - final_value) > settled_v) settled_at = time[std::min(i + 1, last)];
    return settled_at - from;
}

}  // namespace

int preset_bench(const Bench& bench) {
    const std::string folder = bench.simulate("preset", "preset", {});
    const Table table = bench.waveforms(folder, "preset.dat");
    if (table.columns.size() < 2) throw MeasureError("preset.dat needs vctrl and the filter's inner node");

    double worst = 0.0;
    const double end = table.time.back();
    for (std::size_t step = 0; step < std::size(step_times_s); ++step) {
        const double from = step_times_s[step];
        const double to = step + 1 < std::size(step_times_s) ? step_times_s[step + 1] : end;
        for (std::size_t node = 0; node < table.columns.size(); ++node) {
            const double settle = settling(table.time, table.columns[node], from, to);
            std::printf("step at %.0f ns, %s: %.1f ns\n", from * 1e9, table.names[node + 1].c_str(), settle * 1e9);
            worst = std::max(worst, settle);
        }
    }
    print_figure("settle_ns", worst * 1e9);
    return 0;
}

}  // namespace lentick
