#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iterator>
#include <stdexcept>
#include <string>

#include "model/loop.hpp"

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

    // N = 10: the upper edge holds while S + Cmid >= 11.52 N, the lower one while Cmid - S <= 9.8133 N
    check("guard's upper edge, one count in", guard_accepts(100, 116, 10));
    check("guard's upper edge, one count out", !guard_accepts(100, 115, 10));
    check("guard's lower edge, one count in", guard_accepts(110, 98, 10));
    check("guard's lower edge, one count out", !guard_accepts(110, 99, 10));
    check("guard's lower edge on a Vhi band, one count in", guard_accepts(95, 112, 8));
    check("guard's lower edge on a Vhi band, one count out", !guard_accepts(95, 111, 8));
    check("guard's upper edge on a Vlo band, one count in", guard_accepts(110, 81, 12));
    check("guard's upper edge on a Vlo band, one count out", !guard_accepts(110, 82, 12));
    near("lambda is 8 %", drift_allowance, 0.08, 1e-12);

    // the guard's margin on the same line: 0 at each edge, half the window's step less lambda T / S at T = Cmid
    near("margin at the upper edge", guard_margin(100, 115.2, 320.0 / 3.0) * 15.2, 0.0, 1e-9);
    near("margin at the lower edge", guard_margin(110, 110 - (110 - 9.8133333333 * 10), 320.0 / 3.0), 0.0, 1e-9);
    near("margin of a centred target", guard_margin(100, 120, 100), (20 - 8.0) / 20, 1e-12);
    near("margin, gain point swapped to Vlo", guard_margin(100, 80, 100), (20 - 8.0) / 20, 1e-12);
    bool agree = true;
    for (int mid = 40; mid <= 200; mid += 3)
        for (int gain = 30; gain <= 260; gain += 7)
            for (int ratio = 6; ratio <= 12; ++ratio)
                if (gain != mid) agree = agree && guard_accepts(mid, gain, ratio) == (guard_margin(mid, gain, 32.0 * ratio / 3) >= 0);
    check("guard and its margin agree on every count pair", agree);
    throws("margin with equal counts", [] { guard_margin(100, 100, 100); });
    throws("margin with no count", [] { guard_margin(0, 20, 100); });

    // the rtl holds the same lambda
    {
        std::ifstream rtl("rtl/band_table.sv");
        const std::string text((std::istreambuf_iterator<char>(rtl)), std::istreambuf_iterator<char>());
        auto constant = [&](const std::string& name) {
            const auto at = text.find("localparam int " + name);
            if (at == std::string::npos) return -1;
            return std::atoi(text.c_str() + text.find('=', at) + 1);
        };
        check("rtl lambda numerator", constant("DRIFT_NUMERATOR") == drift_numerator);
        check("rtl lambda denominator", constant("DRIFT_DENOMINATOR") == drift_denominator);
    }

    // centred choice: |32 N - 3 Cmid| / S, so at N = 10 a band at 101 and 125 (17 / 24) beats one at 124 and 95 (52 / 29)
    const BandCounts near_centre{101, 125}, off_centre{124, 95};
    check("nearer centre, first argument nearer", nearer_centre(near_centre, off_centre, 10));
    check("nearer centre, second argument nearer", !nearer_centre(off_centre, near_centre, 10));
    check("nearer centre is strict", !nearer_centre(near_centre, near_centre, 10));
    BandTable table{};
    table[1] = off_centre;
    table[2] = near_centre;
    check("centred band, the nearer one slower", centred_band(table, 10) == 2);
    std::swap(table[1], table[2]);
    check("centred band, the nearer one faster", centred_band(table, 10) == 1);
    check("centred band, faster than band 2 only", centred_band(table, 10, Direction::faster, 2) == 1);
    check("centred band, slower than band 1 only", centred_band(table, 10, Direction::slower, 1) == 2);
    check("centred band, nothing slower than band 2 accepted", centred_band(table, 10, Direction::slower, 2) == -1);

    // a tie, 20 / 20 against 40 / 40, keeps the lower code in either order
    BandTable tied{};
    tied[3] = {100, 120};
    tied[5] = {120, 80};
    check("tie between two bands keeps the lower code", centred_band(tied, 10) == 3);
    std::swap(tied[3], tied[5]);
    check("tie, bands swapped, keeps the lower code", centred_band(tied, 10) == 3);
    tied[4] = tied[3];
    check("tie of equal counts keeps the lower code", centred_band(tied, 10) == 3);

    // a band with a zero count never counts, and garbled tables and ratios fail
    BandTable dead{};
    dead[2] = {101, 0};
    check("a band with a zero count is never taken", centred_band(dead, 10) == -1);
    throws("centred band at ratio 13", [&] { centred_band(table, 13); });
    throws("centred band with a count above 511", [] {
        BandTable wide{};
        wide[0] = {600, 100};
        centred_band(wide, 10);
    });
    throws("centred band with a negative count", [] {
        BandTable negative{};
        negative[7] = {-1, 100};
        centred_band(negative, 10);
    });

    // trim code: the largest c with 5 D (2 c - 1) <= 594 N, that is round(59.4 N / D)
    check("trim of counts, N 12 and 29 apart", trim_code_of_counts(12, 29) == 25);
    check("trim of counts, N 10 and 24 apart", trim_code_of_counts(10, 24) == 25);
    check("trim of counts, no difference", trim_code_of_counts(6, 0) == 31);
    check("trim of counts, a large difference", trim_code_of_counts(6, 400) == 1);
    bool rounds = true;
    for (int ratio = 6; ratio <= 12; ++ratio)
        for (int difference = 1; difference <= 300; ++difference) {
            const int exact = std::clamp((594 * ratio + 5 * difference) / (10 * difference), 1, 31);
            rounds = rounds && trim_code_of_counts(ratio, difference) == exact;
        }
    check("trim of counts rounds 59.4 N / D at every ratio and difference", rounds);
    throws("trim of counts, a negative difference", [] { trim_code_of_counts(8, -3); });
    throws("trim of counts, ratio 5", [] { trim_code_of_counts(5, 20); });

    // the search on the tt case's counts (rounded down): at N 12 the probes end in 000, which the guard refuses,
    // and band 1 is taken; at N 10 they end in 001 and band 2, nearer Vmid, is taken
    const BandTable typical{{{157, 122}, {124, 95}, {101, 77}, {85, 106}, {74, 92}, {65, 81}, {58, 72}, {53, 65}}};
    const BandChoice at_12 = choose_band(typical, 12), at_10 = choose_band(typical, 10);
    check("search at N 12 ends in 000", at_12.searched == 0);
    check("band 1 taken at N 12", at_12.band == 1 && at_12.code == 25);
    check("search at N 10 ends in 001", at_10.searched == 1);
    check("band 2 taken at N 10", at_10.band == 2 && at_10.code == 25);
    BandTable slow = typical;
    for (auto& entry : slow) entry = {entry.mid / 2, entry.gain / 2};
    check("no band holds N 12 on bands at half speed", choose_band(slow, 12).band == -1);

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
    check("N = 9 and 10 accepted cold, the others not", warming.size() == 2);
    near("worst margin of the warming cases, N = 10", worst_margin(warming) * 1e3, -173.7, 0.5);
    const std::vector<DriftCase> pair_a = {{0, 6, 1.0, 1.0, 0.05}, {0, 7, 1.0, 1.0, -0.02}};
    const std::vector<DriftCase> pair_b = {{0, 7, 1.0, 1.0, -0.02}, {0, 6, 1.0, 1.0, 0.05}};
    near("worst margin, worse case last", worst_margin(pair_a), -0.02, 1e-12);
    near("worst margin, worse case first", worst_margin(pair_b), -0.02, 1e-12);
    throws("worst margin of no cases", [] { worst_margin({}); });
    throws("drift with bands missing at one temperature", [&] { drift_cases({cold, cold}, {hot}, 0.7, 1.0, 1.3, 0.7, 1.3); });
    throws("drift with the ladder off the sweep", [&] { drift_cases({cold}, {hot}, 0.75, 1.0, 1.3, 0.7, 1.3); });

    // coverage: a straight band of counts 80, 100 and 120 holds T = 100 at 0.6 and T = 101.33 at 0.528 of the
    // 0.3 V step inside the guard, so 950 MHz is the worse target at 158.4 mV
    auto line = [](double low, double mid, double high) {
        return BandSweep{{0.7, 1.0, 1.3}, {low * 9.375e6, mid * 9.375e6, high * 9.375e6}};
    };
    const GuardCoverage one = guard_coverage({line(80, 100, 120)}, 0.7, 1.0, 1.3, 937.5e6, 950e6, 1);
    near("coverage of one band", one.margin_v * 1e3, 158.4, 0.05);
    near("coverage, worst target", one.target_hz / 1e6, 950.0, 1e-9);
    check("coverage, band", one.band == 0);

    // two bands, each the better one for one of two targets: the worse of the two bests, in either band order, with
    // the worse target first or last
    const BandSweep upper = line(80, 100, 120);
    for (double high : {97.0, 95.0}) {
        const BandSweep lower = line(64, 80, high);
        const bool last = high == 97.0;
        const double expected = last ? 0.3 * 12 / 20 : 0.3 * (high - 80 - 6.4) / (high - 80);
        const std::string label = last ? "coverage, the worse target last" : "coverage, the worse target first";
        const GuardCoverage ab = guard_coverage({upper, lower}, 0.7, 1.0, 1.3, 750e6, 937.5e6, 1);
        const GuardCoverage ba = guard_coverage({lower, upper}, 0.7, 1.0, 1.3, 750e6, 937.5e6, 1);
        near(label, ab.margin_v * 1e3, expected * 1e3, 0.05);
        near(label + ", bands swapped", ba.margin_v * 1e3, expected * 1e3, 0.05);
        near(label + ", target", ab.target_hz / 1e6, last ? 937.5 : 750.0, 1e-9);
        check(label + ", band", ab.band == (last ? 0 : 1) && ba.band == (last ? 1 : 0));
    }
    check("coverage: a target that no band holds is negative",
          guard_coverage({upper}, 0.7, 1.0, 1.3, 750e6, 937.5e6, 1).margin_v < 0);
    throws("coverage with no band", [] { guard_coverage({}, 0.7, 1.0, 1.3, 600e6, 1200e6, 10); });
    throws("coverage with the ladder off the sweep", [&] { guard_coverage({upper}, 0.75, 1.0, 1.3, 600e6, 1200e6, 10); });
    throws("coverage of a falling span", [&] { guard_coverage({upper}, 0.7, 1.0, 1.3, 1200e6, 600e6, 10); });

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
