#include <cstdio>
#include <fstream>

#include "bench/driver.hpp"

namespace lentick {

// every band across the control window in 0.1 V steps, for the tuning-curve plot
int tuning_bench(const Bench& bench) {
    std::ofstream table(bench.folder + "/tuning.dat");
    table << "band vctrl_v frequency_hz\n";
    for (int band = 0; band < 8; ++band) {
        for (int step = 0; step <= 6; ++step) {
            const double vctrl = 0.70 + 0.10 * step;
            const double f = ring_frequency(bench, band, vctrl, "band" + std::to_string(band) + "_step" + std::to_string(step));
            table << band << " " << vctrl << " " << f << "\n";
            std::printf("band %d at %.2f V: %.1f MHz\n", band, vctrl, f / 1e6);
        }
        table << "\n\n";
    }
    return 0;
}

}  // namespace lentick
