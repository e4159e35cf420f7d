#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>

#include "loop/loop.hpp"

using namespace lentick;

namespace {

int passed = 0, failed = 0;

void check(const std::string& name, bool ok) {
    (ok ? passed : failed)++;
    if (!ok) std::printf("FAIL %s\n", name.c_str());
}

void near(const std::string& name, double value, double expected, double tolerance) {
    const bool ok = std::abs(value - expected) <= tolerance;
    if (!ok) std::printf("  %s: %.6g, expected %.6g +- %.3g\n", name.c_str(), value, expected, tolerance);
    check(name, ok);
}

void throws(const std::string& name, const std::function<void()>& body) {
    try {
        body();
        check(name, false);
    } catch (const std::runtime_error&) {
        check(name, true);
    }
}

// Icp such that the nominal loop at 2N = 24 and 1.56 GHz/V crosses over at the design centre
LoopParameters nominal_loop() {
    LoopParameters loop{0.0, 1.56e9, 24};
    loop.icp_a = trim_constant() * 24 / loop.kvco_hz_per_v;
    return loop;
}

}  // namespace

int main() {
    // design centre of the plan: 2.9 MHz crossover, about 1.9 times that at -3 dB, 60.3 deg
    const LoopFigures centre = loop_figures(nominal_loop());
    near("crossover at the design centre", centre.crossover_hz, 2.9e6, 0.1e6);
    near("closed-loop -3 dB near 5.5 MHz", centre.closed_loop_3db_hz, 5.5e6, 0.4e6);
    near("phase margin near 60.3 deg", centre.phase_margin_deg, 60.3, 1.5);
    check("-3 dB above crossover", centre.closed_loop_3db_hz > 1.5 * centre.crossover_hz);

    // twice the pump current moves the crossover up by about two, not down
    LoopParameters doubled = nominal_loop();
    doubled.icp_a *= 2.0;
    const double ratio = loop_figures(doubled).crossover_hz / centre.crossover_hz;
    check("crossover rises with pump current", ratio > 1.6 && ratio < 2.2);

    // a larger C2 costs phase margin
    LoopParameters heavy = nominal_loop();
    heavy.c2_f = 2e-12;
    check("more C2 lowers phase margin", loop_figures(heavy).phase_margin_deg < centre.phase_margin_deg - 1.0);

    // filter zero at 1 / (2 pi R C1): 45 deg of lead above the integrator there
    LoopParameters plain = nominal_loop();
    const double zero_hz = 1.0 / (2.0 * 3.14159265358979 * plain.r_ohm * plain.c1_f);
    near("filter phase at its zero", std::arg(filter_impedance(plain, zero_hz)) * 180.0 / 3.14159265358979, -45.0, 1.5);

    // counts at divide-by-6: 1.2 GHz over 64 cycles is 128, not 64 or 256
    check("count at 1.2 GHz", count_at(1.2e9, 64) == 128);
    check("count rounds down", count_at(1.2e9 - 1.0, 64) == 127);

    // a straight ring of 0.9 GHz/V: counts 106 and 77 are 29 apart, 0.906 GHz/V, from either order of points
    const double f_mid = 1.0e9, f_low = f_mid - 0.9e9 * 0.3;
    const double gain = local_gain(count_at(f_mid, 64), 1.0, count_at(f_low, 64), 0.7);
    near("local gain of a straight ring", gain / 1e9, 29 * 9.375e6 / 0.3 / 1e9, 1e-9);
    near("local gain, points swapped", local_gain(count_at(f_low, 64), 0.7, count_at(f_mid, 64), 1.0) / 1e9,
         gain / 1e9, 1e-9);
    check("local gain is positive for a rising curve", gain > 0.0);
    check("one count is 9.375 MHz over 0.3 V", std::abs(local_gain(101, 1.0, 100, 0.7) - 31.25e6) < 1.0);

    // trim: twice the ratio doubles the code, twice the gain halves it
    const int base = trim_code(1.56e9, 24);
    near("trim code at the design centre", base * pump_unit_a, nominal_loop().icp_a, pump_unit_a / 2);
    near("trim code doubles with ratio", trim_code(1.56e9 / 2.0, 24), 2 * base, 1.0);
    check("trim code is limited to 31", trim_code(1e8, 24) == 31);
    check("trim code is at least 1", trim_code(1e13, 12) == 1);

    throws("local gain with a zero count", [] { local_gain(0, 1.0, 100, 0.7); });
    throws("local gain at one voltage", [] { local_gain(120, 1.0, 100, 1.0); });
    throws("trim with no gain", [] { trim_code(0.0, 24); });
    throws("loop with no pump current", [] { LoopParameters dead{0.0, 1e9, 24}; loop_figures(dead); });

    // the guard: N = 9 against counts 101 and 77 predicts 0.917 V, inside; N = 12 predicts 0.583 V, outside
    check("guard accepts a target near Vmid", guard_accepts(101, 77, 9));
    check("guard refuses a target past Vlo", !guard_accepts(101, 77, 12));
    check("guard at exactly 0.25 V below", guard_accepts(100, 92, 10) && !guard_accepts(100, 93, 10));
    check("guard at exactly 0.25 V above", guard_accepts(100, 108, 10) && !guard_accepts(100, 107, 10));

    // straight segments, and their extension past the swept ends
    const BandSweep band{{0.7, 1.0, 1.3}, {600e6, 900e6, 1500e6}};
    near("vctrl inside the first segment", vctrl_at(band, 750e6), 0.85, 1e-12);
    near("vctrl inside the second segment", vctrl_at(band, 1200e6), 1.15, 1e-12);
    near("vctrl below the sweep", vctrl_at(band, 500e6), 0.6, 1e-12);
    near("vctrl above the sweep", vctrl_at(band, 1800e6), 1.45, 1e-12);
    throws("a sweep of one point", [] { vctrl_at(BandSweep{{1.0}, {900e6}}, 900e6); });
    throws("a sweep that falls", [] { vctrl_at(BandSweep{{0.7, 1.0}, {900e6, 600e6}}, 700e6); });

    // a band 20 % slower at the other temperature: N = 9 accepted at 0.921 V needs 1.276 V there
    const BandSweep cold{{0.7, 1.0, 1.3}, {760e6, 950e6, 1140e6}};
    const BandSweep hot{{0.7, 1.0, 1.3}, {608e6, 760e6, 912e6}};
    const auto warming = drift_cases({cold}, {hot}, 0.7, 1.0, 1.3, 0.7, 1.3);
    bool found = false;
    for (const DriftCase& item : warming)
        if (item.tile_ratio == 9) {
            found = true;
            near("calibrated lock point", item.calibrated_v, 0.9211, 1e-3);
            near("running lock point", item.running_v, 1.2763, 1e-3);
            near("margin inside the window", item.margin_v, 0.0237, 1e-3);
        }
    check("N = 9 is accepted cold", found);
    check("N = 8 to 11 accepted cold, 6, 7 and 12 not", warming.size() == 4);
    near("worst margin of the warming cases, N = 11", worst_margin(warming) * 1e3, -371.1, 0.5);
    const std::vector<DriftCase> pair_a = {{0, 6, 1.0, 1.0, 0.05}, {0, 7, 1.0, 1.0, -0.02}};
    const std::vector<DriftCase> pair_b = {{0, 7, 1.0, 1.0, -0.02}, {0, 6, 1.0, 1.0, 0.05}};
    near("worst margin, worse case last", worst_margin(pair_a), -0.02, 1e-12);
    near("worst margin, worse case first", worst_margin(pair_b), -0.02, 1e-12);
    throws("worst margin of no cases", [] { worst_margin({}); });
    throws("drift with bands missing at one temperature", [&] { drift_cases({cold, cold}, {hot}, 0.7, 1.0, 1.3, 0.7, 1.3); });
    throws("drift with the ladder off the sweep", [&] { drift_cases({cold}, {hot}, 0.75, 1.0, 1.3, 0.7, 1.3); });

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
