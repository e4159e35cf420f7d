#include "measure/measure.hpp"

#include <cmath>
#include <exception>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace lentick;

namespace {

int passed = 0;
int failed = 0;
std::string cases;

void record(bool ok, const std::string& name, const std::string& detail = "")
{
    if (ok) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
}

void check(bool condition, const std::string& name)
{
    record(condition, name);
}

void check_near(double got, double want, double tolerance, const std::string& name)
{
    std::ostringstream detail;
    detail.precision(12);
    detail << "got " << got << ", want " << want << " +- " << tolerance;
    record(std::abs(got - want) <= tolerance, name, detail.str());
}

template <typename Action>
void check_throws(const std::string& name, const std::string& needle, Action action)
{
    try {
        action();
    } catch (const MeasureError& error) {
        const std::string message = error.what();
        record(message.find(needle) != std::string::npos, name,
               "message '" + message + "' lacks '" + needle + "'");
        return;
    } catch (const std::exception& error) {
        record(false, name, std::string("threw a non-MeasureError: ") + error.what());
        return;
    }
    record(false, name, "did not throw");
}

template <typename Group>
void run(const std::string& name, Group group)
{
    try {
        group();
    } catch (const std::exception& error) {
        record(false, name, std::string("unexpected exception: ") + error.what());
    }
}

std::string case_file(const std::string& name)
{
    return cases + "/" + name;
}

std::vector<double> evenly(double first, double step, std::size_t count)
{
    std::vector<double> result;
    for (std::size_t i = 0; i < count; ++i)
        result.push_back(first + step * static_cast<double>(i));
    return result;
}

std::vector<double> shifted(std::vector<double> edges, double offset)
{
    for (double& edge : edges)
        edge += offset;
    return edges;
}

constexpr double pi = 3.14159265358979323846;

// real ngspice output
// rc_pulse.dat is the output of `ngspice -b rc_pulse.sp` (ngspice 45 with numdgt=10 in .spiceinit), run in the
// cases folder.
// the source ramps 0 to 1 V over 100 ps at 1 ns, 11 ns and 21 ns and falls at 6 ns and 16 ns.
// the first rising crossing of v(b) at 0.5 V is 1.7435638 ns for R = 1k and C = 1 pF (ramp into an RC).
void test_real_wrdata()
{
    const Table table = read_wrdata(case_file("rc_pulse.dat"));
    check(table.names == std::vector<std::string>{"time", "v(a)", "v(b)"}, "rc_pulse names");
    check(table.time.size() == 261, "rc_pulse row count");
    check(table.columns.size() == 2 && table.columns[0].size() == 261, "rc_pulse column size");
    check_near(table.time.front(), 0.0, 0.0, "rc_pulse first time");
    check_near(table.time.back(), 22e-9, 1e-18, "rc_pulse last time");
    check_near(table.column("v(b)").back(), 0.61607234837, 1e-11, "rc_pulse last v(b)");
    check_near(table.column("v(a)")[table.time.size() - 2], 1.0, 0.0, "rc_pulse v(a) before the end");
    check(&table.column("time") == &table.time, "scale found by name");

    const std::vector<double> rising = crossings(table.time, table.column("v(a)"), 0.5, Edge::rising);
    const std::vector<double> falling = crossings(table.time, table.column("v(a)"), 0.5, Edge::falling);
    check(rising.size() == 3, "rc_pulse v(a) rising count");
    check(falling.size() == 2, "rc_pulse v(a) falling count");
    if (rising.size() == 3) {
        check_near(rising[0], 1.05e-9, 1e-15, "rc_pulse v(a) first rising");
        check_near(rising[2], 21.05e-9, 1e-15, "rc_pulse v(a) third rising");
    }
    if (!falling.empty())
        check_near(falling[0], 6.05e-9, 1e-15, "rc_pulse v(a) first falling");
    check_near(mean_frequency(rising), 100e6, 1e-3, "rc_pulse v(a) frequency");

    const std::vector<double> delayed = crossings(table.time, table.column("v(b)"), 0.5, Edge::rising);
    check(!delayed.empty(), "rc_pulse v(b) rising found");
    if (!delayed.empty())
        check_near(delayed[0], 1.7435638e-9, 2e-12, "rc_pulse v(b) first rising");
}

void test_wrdata_variants()
{
    const Table table = read_wrdata(case_file("quoted_crlf.dat"));
    check(table.names == std::vector<std::string>{"time", "v(clk)", "i(vdd)"}, "quoted names unquoted");
    check(table.time.size() == 3, "blank line skipped");
    check_near(table.column("i(vdd)")[1], -2.5e-3, 1e-18, "tab separated value");
    check_near(table.column("i(vdd)")[2], 1e-4, 1e-18, "leading plus accepted");
    check_near(table.time[2], 2e-10, 1e-22, "time after crlf");
}

void test_wrdata_errors()
{
    check_throws("missing file", "no_such_file.dat: no such file", [] { read_wrdata(case_file("no_such_file.dat")); });
    check_throws("empty file", "empty.dat: empty file", [] { read_wrdata(case_file("empty.dat")); });
    check_throws("no header", "no_header.dat:1: no header", [] { read_wrdata(case_file("no_header.dat")); });
    check_throws("bad number", "bad_number.dat:4: field 3", [] { read_wrdata(case_file("bad_number.dat")); });
    check_throws("nan field", "nan_field.dat:3: field 2", [] { read_wrdata(case_file("nan_field.dat")); });
    check_throws("inf field", "inf_field.dat:3: field 3", [] { read_wrdata(case_file("inf_field.dat")); });
    check_throws("short row", "short_row.dat:4: 2 fields", [] { read_wrdata(case_file("short_row.dat")); });
    check_throws("time goes back", "time_decreases.dat:4: time", [] { read_wrdata(case_file("time_decreases.dat")); });
    check(read_wrdata(case_file("time_repeats.dat")).time.size() == 3, "time printed twice is kept");
    check_throws("one row", "one_row.dat:2: 1 data row,", [] { read_wrdata(case_file("one_row.dat")); });
    check_throws("scale repeated", "no_singlescale.dat:1: the scale 'time' repeats",
                 [] { read_wrdata(case_file("no_singlescale.dat")); });
    check_throws("unknown column", "rc_pulse.dat: no column 'v(c)'",
                 [] { read_wrdata(case_file("rc_pulse.dat")).column("v(c)"); });
    check_throws("column is case sensitive", "no column 'V(a)'",
                 [] { read_wrdata(case_file("rc_pulse.dat")).column("V(a)"); });
}

void test_crossings()
{
    // 10 MHz sine, 200 samples a period
    const double frequency = 10e6;
    const std::vector<double> time = evenly(0, 1 / (200 * frequency), 1001);
    std::vector<double> value;
    for (double t : time)
        value.push_back(std::sin(2 * pi * frequency * t));

    const std::vector<double> rising = crossings(time, value, 0.5, Edge::rising);
    const std::vector<double> falling = crossings(time, value, 0.5, Edge::falling);
    check(rising.size() == 5, "sine rising count");
    check(falling.size() == 5, "sine falling count");
    if (rising.size() == 5 && falling.size() == 5) {
        check_near(rising[0], 1 / (12 * frequency), 1e-4 / frequency, "sine first rising");
        check_near(rising[4], (4 + 1.0 / 12) / frequency, 1e-4 / frequency, "sine last rising");
        check_near(falling[0], 5 / (12 * frequency), 1e-4 / frequency, "sine first falling");
    }

    const std::vector<double> below = crossings(time, value, -0.9, Edge::falling);
    if (below.size() == 5)
        check_near(below[1], (1 + 0.5 + std::asin(0.9) / (2 * pi)) / frequency, 1e-3 / frequency,
                   "negative level falling");
    else
        check(false, "negative level falling count");

    check(crossings(time, value, 1.5, Edge::rising).empty(), "level above the signal");

    // samples landing on the level
    const std::vector<double> steps = {0, 1, 2, 3, 4, 5};
    const std::vector<double> levels = {0, 1, 2, 1, 0, 1};
    const std::vector<double> up = crossings(steps, levels, 1, Edge::rising);
    const std::vector<double> down = crossings(steps, levels, 1, Edge::falling);
    check(up.size() == 2 && up[0] == 1 && up[1] == 5, "rising on a sample");
    check(down.size() == 1 && down[0] == 3, "falling from a sample on the level");

    check_throws("crossings size mismatch", "crossings", [&] { crossings(time, std::vector<double>(3), 0.5, Edge::rising); });
}

void test_mean_frequency()
{
    std::vector<double> edges = evenly(0, 2e-9, 11);
    check_near(mean_frequency(edges), 500e6, 1e-3, "500 MHz edges");
    edges[0] = -0.7e-9;
    check_near(mean_frequency(edges, 1), 500e6, 1e-3, "skip a stray first edge");
    check(std::abs(mean_frequency(edges) - 500e6) > 1e6, "stray edge counted without skip");
    check_throws("one edge left", "mean_frequency", [&] { mean_frequency(edges, 10); });
    check_throws("skip past the end", "mean_frequency", [&] { mean_frequency(edges, 20); });
    check_throws("no edges", "mean_frequency", [] { mean_frequency({}); });
}

void test_bands()
{
    const std::vector<BandRange> bank = {{700e6, 1200e6}, {650e6, 1000e6}, {600e6, 800e6}};
    check_near(lowest_frequency(bank), 600e6, 1e-3, "lowest frequency");
    check_near(highest_frequency(bank), 1200e6, 1e-3, "highest frequency");
    check_near(smallest_overlap_pct(bank), 75.0, 1e-9, "smallest overlap second pair");

    const std::vector<BandRange> reversed = {{600e6, 800e6}, {650e6, 1000e6}, {700e6, 1200e6}};
    check_near(lowest_frequency(reversed), 600e6, 1e-3, "lowest frequency reversed");
    check_near(highest_frequency(reversed), 1200e6, 1e-3, "highest frequency reversed");
    check_near(smallest_overlap_pct(reversed), 75.0, 1e-9, "smallest overlap first pair");

    // narrow band first, then second
    check_near(smallest_overlap_pct({{800e6, 1000e6}, {600e6, 900e6}}), 50.0, 1e-9, "narrow band first");
    check_near(smallest_overlap_pct({{800e6, 1100e6}, {700e6, 900e6}}), 50.0, 1e-9, "narrow band second");

    check_near(smallest_overlap_pct({{900e6, 1000e6}, {600e6, 800e6}}), -100.0, 1e-9, "gap is negative");
    // pairs overlap 33.3 %, 23.1 % and 50 %
    check_near(smallest_overlap_pct({{900e6, 1300e6}, {700e6, 1000e6}, {500e6, 760e6}, {400e6, 600e6}}),
               6000.0 / 260.0, 1e-9, "smallest of three pairs");
    check_near(smallest_overlap_pct({{400e6, 600e6}, {500e6, 760e6}, {700e6, 1000e6}, {900e6, 1300e6}}),
               6000.0 / 260.0, 1e-9, "smallest of three pairs reversed");

    check_throws("no bands", "lowest_frequency", [] { lowest_frequency({}); });
    check_throws("no bands high", "highest_frequency", [] { highest_frequency({}); });
    check_throws("one band overlap", "smallest_overlap_pct", [] { smallest_overlap_pct({{600e6, 800e6}}); });
    check_throws("band upside down", "band 1", [] { smallest_overlap_pct({{600e6, 800e6}, {900e6, 700e6}}); });
    check_throws("band of zero width", "band 0", [] { lowest_frequency({{700e6, 700e6}}); });
}

void test_phase_offsets()
{
    const std::vector<double> reference = evenly(0, 20e-9, 10);

    const std::vector<double> late = phase_offsets(reference, shifted(evenly(20e-9, 20e-9, 5), 30e-12));
    check(late.size() == 5, "late offset count");
    for (double offset : late)
        check_near(offset, 30e-12, 1e-18, "feedback late is positive");

    const std::vector<double> early = phase_offsets(reference, shifted(evenly(20e-9, 20e-9, 5), -40e-12));
    for (double offset : early)
        check_near(offset, -40e-12, 1e-18, "feedback early is negative");

    const std::vector<double> nearest = phase_offsets(reference, {32e-9, 47e-9, 500e-9});
    check_near(nearest[0], -8e-9, 1e-18, "nearest is the next edge");
    check_near(nearest[1], 7e-9, 1e-18, "nearest is the previous edge");
    check_near(nearest[2], 500e-9 - 180e-9, 1e-18, "after the last reference edge");

    check_throws("no reference edges", "reference", [] { phase_offsets({}, {1e-9}); });
}

void test_divides_by_two()
{
    // 1 GHz input, output edges 300 ps after every second input edge
    const std::vector<double> input = evenly(0, 1e-9, 100);
    const std::vector<double> output = evenly(10.3e-9, 2e-9, 40);
    check(divides_by_two(input, output), "clean divide by two");
    check(divides_by_two(input, output, 5, 0.01), "clean divide by two, 5 cycles");

    check(!divides_by_two(input, evenly(10.3e-9, 1e-9, 80)), "divide by one rejected");
    check(!divides_by_two(input, evenly(10.3e-9, 3e-9, 25)), "divide by three rejected");
    check(!divides_by_two(input, evenly(10.3e-9, 4e-9, 22)), "divide by four rejected");

    // 2.006 ns output period walks 120 ps over 20 cycles, so edges stray 60 ps from the mean phase
    check(!divides_by_two(input, evenly(10.3e-9, 2.006e-9, 40)), "beating output rejected");
    check(divides_by_two(input, evenly(10.3e-9, 2.006e-9, 40), 20, 0.07), "slow walk within a wide tolerance");

    std::vector<double> jittered = output;
    jittered[35] += 0.1e-9;
    check(!divides_by_two(input, jittered), "one late output edge rejected");
    jittered[35] = output[35] + 0.02e-9;
    check(divides_by_two(input, jittered), "small jitter accepted");

    check_throws("too few output edges", "output edges", [&] { divides_by_two(input, evenly(10.3e-9, 2e-9, 20)); });
    check_throws("no input before the span", "no input edge",
                 [&] { divides_by_two(evenly(50e-9, 1e-9, 50), output); });
    check_throws("zero cycles", "cycle", [&] { divides_by_two(input, output, 0); });
}

void test_judge_lock()
{
    // 50 MHz reference, 600 MHz output
    const std::vector<double> reference = evenly(0, 20e-9, 30);
    const std::vector<double> output = evenly(0.1e-9, 1 / 600e6, 360);
    const double target = 600e6;

    const LockVerdict late = judge_lock(reference, shifted(reference, 30e-12), output, target);
    check(late.locked, "late feedback locked");
    check_near(late.static_phase_error_s, 30e-12, 1e-17, "late static phase error");
    check_near(late.worst_offset_s, 30e-12, 1e-17, "late worst offset");
    check_near(late.frequency_error_ppm, 0, 1e-3, "exact output frequency");

    const LockVerdict early = judge_lock(reference, shifted(reference, -40e-12), output, target);
    check(early.locked, "early feedback locked");
    check_near(early.static_phase_error_s, -40e-12, 1e-17, "early static phase error");
    check_near(early.worst_offset_s, 40e-12, 1e-17, "early worst offset");

    // worst offset positive, then negative
    std::vector<double> mixed = reference;
    for (std::size_t i = 0; i < mixed.size(); ++i)
        mixed[i] += i % 2 == 0 ? 60e-12 : -20e-12;
    const LockVerdict positive_worst = judge_lock(reference, mixed, output, target);
    check_near(positive_worst.worst_offset_s, 60e-12, 1e-17, "worst offset positive");
    check_near(positive_worst.static_phase_error_s, 20e-12, 1e-17, "mixed static phase error");
    for (std::size_t i = 0; i < mixed.size(); ++i)
        mixed[i] = reference[i] + (i % 2 == 0 ? 20e-12 : -60e-12);
    const LockVerdict negative_worst = judge_lock(reference, mixed, output, target);
    check_near(negative_worst.worst_offset_s, 60e-12, 1e-17, "worst offset negative");
    check_near(negative_worst.static_phase_error_s, -20e-12, 1e-17, "mixed static phase error negative");
    check(positive_worst.locked && negative_worst.locked, "mixed offsets inside the window");

    const LockVerdict outside = judge_lock(reference, shifted(reference, 200e-12), output, target);
    check(!outside.locked, "offset outside the window");
    check_near(outside.worst_offset_s, 200e-12, 1e-17, "offset outside the window value");
    check(!judge_lock(reference, shifted(reference, -200e-12), output, target).locked, "early outside the window");
    check(judge_lock(reference, shifted(reference, 200e-12), output, target, 10, 250e-12).locked, "wider window");

    // only the last 10 cycles count
    std::vector<double> settling = shifted(reference, 10e-12);
    settling[5] += 5e-9;
    check(judge_lock(reference, settling, output, target).locked, "early disturbance ignored");
    settling[25] += 5e-9;
    check(!judge_lock(reference, settling, output, target).locked, "late disturbance caught");

    const LockVerdict fast = judge_lock(reference, reference, evenly(0.1e-9, 1 / (target * (1 + 200e-6)), 360), target);
    check(!fast.locked, "200 ppm fast rejected");
    check_near(fast.frequency_error_ppm, 200, 0.01, "200 ppm fast value");
    const LockVerdict slow = judge_lock(reference, reference, evenly(0.1e-9, 1 / (target * (1 - 50e-6)), 360), target);
    check(slow.locked, "50 ppm slow accepted");
    check_near(slow.frequency_error_ppm, -50, 0.01, "50 ppm slow value");
    check(!judge_lock(reference, reference, output, target * 2).locked, "output at half the target");

    // missing and extra feedback edges
    std::vector<double> missing = shifted(reference, 30e-12);
    missing.erase(missing.begin() + 25);
    check(!judge_lock(reference, missing, output, target).locked, "missing feedback edge");
    std::vector<double> extra = shifted(reference, 30e-12);
    extra.insert(extra.begin() + 26, extra[25] + 50e-12);
    check(!judge_lock(reference, extra, output, target).locked, "extra feedback edge");
    std::vector<double> truncated = shifted(reference, 30e-12);
    truncated.pop_back();
    check(judge_lock(reference, truncated, output, target).locked, "late edge after the span not needed");

    // early at the first edge of the span and late at the last, as a locked run ends
    std::vector<double> straddling = reference;
    for (std::size_t i = 0; i < straddling.size(); ++i)
        straddling[i] += i + 1 == straddling.size() ? 1e-12 : -17e-12;
    check(judge_lock(reference, straddling, output, target).locked, "feedback straddling both ends of the span");
    truncated.pop_back();
    check(!judge_lock(reference, truncated, output, target).locked, "feedback stops inside the span");

    check_throws("no feedback in the span", "no feedback edge",
                 [&] { judge_lock(reference, evenly(0, 20e-9, 15), output, target); });
    check_throws("too few reference edges", "reference edges",
                 [&] { judge_lock(evenly(0, 20e-9, 10), reference, output, target); });
    check_throws("too few output edges", "output edges",
                 [&] { judge_lock(reference, reference, evenly(0, 1 / target, 200), target); });
}

void test_mean_power()
{
    const std::vector<double> time = {0, 1, 2, 3, 4};
    const std::vector<double> current = {0, 2, 2, 0, 4};
    check_near(mean_power(time, current, 1.8, 0.5, 3.5), 1.8 * 4.25 / 3, 1e-12, "interpolated window ends");
    check_near(mean_power(time, current, 1.8, 0, 4), 1.8 * 6.0 / 4, 1e-12, "whole record");
    check_near(mean_power(time, current, 1.8, 1, 2), 3.6, 1e-12, "window on samples");
    check_near(mean_power(time, current, 1.8, 3.25, 3.75), 1.8 * 2.0, 1e-12, "window inside one interval");

    const std::vector<double> steady(5, 2e-3);
    check_near(mean_power(time, steady, 1.8, 0.2, 3.9), 3.6e-3, 1e-15, "steady 2 mA at 1.8 V");

    check_throws("empty window", "empty or reversed", [&] { mean_power(time, current, 1.8, 2, 2); });
    check_throws("reversed window", "empty or reversed", [&] { mean_power(time, current, 1.8, 3, 1); });
    check_throws("window before the data", "outside", [&] { mean_power(time, current, 1.8, -1, 2); });
    check_throws("window after the data", "outside", [&] { mean_power(time, current, 1.8, 1, 4.5); });
    check_near(time_average(time, current, 0.5, 3.5), 4.25 / 3, 1e-12, "time average, interpolated ends");
    check_throws("power size mismatch", "mean_power", [&] { mean_power(time, {1, 2}, 1.8, 1, 2); });
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cout << "usage: measure_test <cases folder>\n";
        std::cout << "0 passed, 1 failed\n";
        return 1;
    }
    cases = argv[1];

    run("real wrdata", test_real_wrdata);
    run("wrdata variants", test_wrdata_variants);
    run("wrdata errors", test_wrdata_errors);
    run("crossings", test_crossings);
    run("mean frequency", test_mean_frequency);
    run("bands", test_bands);
    run("phase offsets", test_phase_offsets);
    run("divides by two", test_divides_by_two);
    run("judge lock", test_judge_lock);
    run("mean power", test_mean_power);

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed > 0 ? 1 : 0;
}
