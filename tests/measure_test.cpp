#include "measure/measure.hpp"
#include "unit_check.hpp"

#include <algorithm>
#include <cmath>
#include <exception>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace lentick;
using unit::check_throws;
using unit::record;
using unit::run;

namespace {

std::string cases;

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

    // output edges on input edges, each a picosecond to one side or the other
    std::vector<double> on_edges = evenly(10e-9, 2e-9, 40);
    for (std::size_t i = 0; i < on_edges.size(); ++i)
        on_edges[i] += i % 3 == 0 ? 1e-12 : -1e-12;
    check(divides_by_two(input, on_edges), "output edges that fall on input edges");
    std::vector<double> slipped = on_edges;
    for (std::size_t i = 30; i < slipped.size(); ++i)
        slipped[i] += 1e-9;
    check(!divides_by_two(input, slipped), "a slip of one input period rejected");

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

// a square wave high for 30 % of each period, and a sine, whose duty at its mean is half
void test_duty_cycle()
{
    const double period = 10e-9, pi = 3.14159265358979323846;
    std::vector<double> time, square, sine;
    for (int i = 0; i <= 10000; ++i) {
        const double t = i * 10e-12;
        const double phase = std::fmod(t + 0.5e-9, period) / period;
        time.push_back(t);
        square.push_back(phase > 0.1 && phase < 0.4 ? 1.0 : 0.0);
        sine.push_back(0.6 + 0.4 * std::sin(2 * pi * t / period));
    }
    check_near(duty_cycle_pct(time, square, 0.5, 5), 30.0, 0.3, "square wave of 30 %");
    check_near(duty_cycle_pct(time, sine, 0.6, 8), 50.0, 0.01, "sine at its mean");
    check_near(duty_cycle_pct(time, sine, 0.8, 8), 100.0 / 3, 0.01, "sine at half its amplitude");

    std::vector<double> glitch = square;
    glitch[8200] = 0.0;
    check_throws("a glitch that splits a period", "off the mean",
                 [&] { duty_cycle_pct(time, glitch, 0.5, 3); });
    check_throws("too few periods", "rising edges", [&] { duty_cycle_pct(time, square, 0.5, 200); });
    check_throws("no periods", "rising edges", [&] { duty_cycle_pct(time, square, 0.5, 0); });
}

// a 3 mV sine at the period on a ramp and an offset, with a harmonic that must not leak into the first
void test_first_harmonic()
{
    const double period = 20e-9, pi = 3.14159265358979323846;
    std::vector<double> time, value;
    for (int i = 0; i <= 4000; ++i) {
        const double t = i * 25e-12;
        time.push_back(t);
        value.push_back(1.05 + 2e3 * t + 3e-3 * std::sin(2 * pi * t / period + 0.7) +
                        2e-3 * std::cos(4 * pi * t / period));
    }
    check_near(first_harmonic(time, value, 10e-9, period, 3), 3e-3, 3e-6, "sine on a ramp");
    check_near(first_harmonic(time, value, 10e-9, period, 1), 3e-3, 3e-6, "one period");

    // a narrow pulse of area A each period has a first harmonic of 2 A / period
    std::vector<double> pulse_time, pulse;
    for (int k = 0; k < 4; ++k)
        for (double edge : {0.0, 1e-12, 101e-12, 102e-12}) {
            pulse_time.push_back(k * period + 5e-9 + edge);
            pulse.push_back(edge > 0.5e-12 && edge < 101.5e-12 ? 1e-3 : 0.0);
        }
    pulse_time.insert(pulse_time.begin(), 0.0);
    pulse.insert(pulse.begin(), 0.0);
    pulse_time.push_back(4 * period);
    pulse.push_back(0.0);
    check_near(first_harmonic(pulse_time, pulse, 0.0, period, 4), 2 * 1e-3 * 100.5e-12 / period, 2e-7,
               "narrow pulse");

    check_throws("harmonic past the data", "outside", [&] { first_harmonic(time, value, 80e-9, period, 2); });
    check_throws("harmonic of no period", "no window", [&] { first_harmonic(time, value, 0.0, period, 0); });
}

// ln f = a + b v + c v^2 gives d ln f / dV = b + 2 c v exactly on the three-point parabola
std::vector<double> quadratic_curve(const std::vector<double>& volts, double b, double c)
{
    std::vector<double> hz;
    for (double v : volts)
        hz.push_back(600e6 * std::exp(b * (v - 1.0) + c * (v * v - 1.0)));
    return hz;
}

void test_log_gain()
{
    const std::vector<double> volts = {0.665, 0.70, 0.80, 0.95, 1.00, 1.10, 1.235, 1.30};

    const auto flat = log_gain_per_v(volts, quadratic_curve(volts, 1.2, 0));
    for (std::size_t i = 0; i < volts.size(); ++i)
        check_near(flat[i], 1.2, 1e-9, "exponential curve, point " + std::to_string(i));

    const auto bent = log_gain_per_v(volts, quadratic_curve(volts, 3.0, -0.8));
    check_near(bent.front(), 3.0 - 1.6 * 0.665, 1e-9, "bent curve, first point");
    check_near(bent[3], 3.0 - 1.6 * 0.95, 1e-9, "bent curve, uneven spacing");
    check_near(bent.back(), 3.0 - 1.6 * 1.30, 1e-9, "bent curve, last point");

    const auto falling = log_gain_per_v(volts, quadratic_curve(volts, -0.5, 0));
    check_near(falling[2], -0.5, 1e-9, "falling curve keeps its sign");

    check_throws("two points", "three points", [] { log_gain_per_v({0.7, 1.3}, {5e8, 9e8}); });
    check_throws("size mismatch", "voltages against", [] { log_gain_per_v({0.7, 1.0, 1.3}, {5e8, 9e8}); });
    check_throws("voltages out of order", "rise", [] { log_gain_per_v({0.7, 1.3, 1.0}, {5e8, 6e8, 9e8}); });
    check_throws("zero frequency", "positive", [] { log_gain_per_v({0.7, 1.0, 1.3}, {5e8, 0, 9e8}); });
    check_throws("nan frequency", "positive", [] { log_gain_per_v({0.7, 1.0, 1.3}, {5e8, std::nan(""), 9e8}); });
}

std::vector<double> polynomial_curve(const std::vector<double>& volts, double b, double c)
{
    std::vector<double> hz;
    for (double v : volts)
        hz.push_back(1e9 * (1.0 + b * (v - 1.0) + c * (v * v - 1.0)));
    return hz;
}

void test_chord_error()
{
    const std::vector<double> volts = {0.70, 0.75, 0.80, 0.90, 1.00, 1.10, 1.20, 1.25, 1.30};

    // a straight line has no chord error from either side
    const auto straight = polynomial_curve(volts, 1.1, 0);
    check_near(chord_error_pct(volts, straight, 1.0, 0.7, 0.75, 1.25), 0, 1e-9, "straight, gain point below");
    check_near(chord_error_pct(volts, straight, 1.0, 1.3, 0.75, 1.25), 0, 1e-9, "straight, gain point above");

    // chord from 0.7 to 1.0 is b + 1.7 c; the local gain b + 2 c v is furthest from it at 1.25 V for c < 0
    const double b = 2.0, c = -0.5;
    const auto bent = polynomial_curve(volts, b, c);
    const double chord_low = b + 1.7 * c;
    check_near(chord_error_pct(volts, bent, 1.0, 0.7, 0.75, 1.25),
               std::abs(chord_low / (b + 2 * c * 1.25) - 1) * 100, 1e-6, "bent, gain point below");

    // chord from 1.0 to 1.3 is b + 2.3 c, furthest from the local gain at 0.75 V
    const double chord_high = b + 2.3 * c;
    check_near(chord_error_pct(volts, bent, 1.0, 1.3, 0.75, 1.25),
               std::abs(chord_high / (b + 2 * c * 0.75) - 1) * 100, 1e-6, "bent, gain point above");

    // the opposite bend, where the chord overstates the gain at 0.75 V and understates it at 1.25 V
    const auto upturned = polynomial_curve(volts, 0.5, 0.8);
    check_near(chord_error_pct(volts, upturned, 1.0, 0.7, 0.75, 1.25),
               std::abs((0.5 + 1.7 * 0.8) / (0.5 + 1.6 * 1.25) - 1) * 100, 1e-6, "upturned, worst at 1.25 V");

    // an exponential ring of 1.5 /V read through the straight chord from 0.7 to 1.0, worst at 1.25 V
    const auto exponential = quadratic_curve(volts, 1.5, 0);
    const double exponential_chord = (1.0 - std::exp(-0.45)) / 0.3;
    check_near(chord_error_pct(volts, exponential, 1.0, 0.7, 0.75, 1.25),
               std::abs(exponential_chord / (1.5 * std::exp(0.375)) - 1) * 100, 0.5, "exponential, worst at 1.25 V");

    check_throws("chord point missing", "no point", [&] { chord_error_pct(volts, bent, 1.05, 0.7, 0.75, 1.25); });
    check_throws("chord of one point", "same", [&] { chord_error_pct(volts, bent, 1.0, 1.0, 0.75, 1.25); });
    check_throws("empty range", "no point", [&] { chord_error_pct(volts, bent, 1.0, 0.7, 1.31, 1.4); });
    check_throws("garbled curve", "positive", [&] {
        auto broken = bent;
        broken[4] = -1;
        chord_error_pct(volts, broken, 1.0, 0.7, 0.75, 1.25);
    });
}

// rising edges of a clock whose frequency follows hz(t), from its integrated phase
template <typename Frequency>
std::vector<double> modulated_edges(Frequency hz, double stop, double step)
{
    std::vector<double> edges;
    double phase = 0.25;
    for (double t = 0; t < stop; t += step) {
        const double next = phase + hz(t + 0.5 * step) * step;
        if (std::floor(next) > std::floor(phase))
            edges.push_back(t + (std::floor(next) - phase) / (next - phase) * step);
        phase = next;
    }
    return edges;
}

void test_frequency_shift()
{
    const double f0 = 1e9, stop = 4e-6, step = 2e-12;

    // 0.2% peak at 1 MHz, averaged over 16 periods of 1 ns, which keeps 99.99% of it
    const auto rippled = modulated_edges([&](double t) { return f0 * (1 + 0.002 * std::sin(2 * pi * 1e6 * t)); },
                                         stop, step);
    check_near(peak_frequency_shift_pct(rippled, f0, 1e-6, 16), 0.2, 0.002, "0.2% ripple");

    // the same run against a reference 0.1% low reads 0.1% more on its high side
    check_near(peak_frequency_shift_pct(rippled, f0 / 1.001, 1e-6, 16), 0.3, 0.003, "reference 0.1% low");

    // a larger fall than rise, and the other way round, each gives its larger side
    // 1 MHz ripple whose positive and negative half-waves have their own depths
    const auto lopsided = [&](double rise, double fall) {
        return modulated_edges(
            [&](double t) {
                const double s = std::sin(2 * pi * 1e6 * t);
                return f0 * (1 + (s > 0 ? rise : fall) * s);
            },
            stop, step);
    };
    check_near(peak_frequency_shift_pct(lopsided(0.001, 0.003), f0, 1e-6, 16), 0.3, 0.003, "fall larger than rise");
    check_near(peak_frequency_shift_pct(lopsided(0.003, 0.001), f0, 1e-6, 16), 0.3, 0.003, "rise larger than fall");

    // a steady run at the reference frequency reads no shift
    const auto quiet = modulated_edges([&](double) { return f0; }, stop, step);
    check_near(peak_frequency_shift_pct(quiet, f0, 1e-6, 16), 0, 1e-6, "steady run");

    check_throws("empty run", "averaged periods", [&] { peak_frequency_shift_pct({}, f0, 1e-6, 16); });
    check_throws("zero reference", "not positive", [&] { peak_frequency_shift_pct(rippled, 0, 1e-6, 16); });
    check_throws("nan reference", "not positive", [&] { peak_frequency_shift_pct(rippled, std::nan(""), 1e-6, 16); });
    check_throws("window after the run", "averaged periods", [&] { peak_frequency_shift_pct(rippled, f0, 5e-6, 16); });
    check_throws("edges out of order", "order", [&] {
        auto broken = rippled;
        std::swap(broken[10], broken[11]);
        peak_frequency_shift_pct(broken, f0, 1e-6, 16);
    });
    check_throws("no averaging", "at least one", [&] { peak_frequency_shift_pct(rippled, f0, 1e-6, 0); });
}

void test_phase_crossings()
{
    const double f = 1.2e9;
    const std::vector<double> time = evenly(0, 0.1e-9, 101);
    std::vector<double> phase;
    for (double t : time)
        phase.push_back(0.5 + f * t);

    const auto tile = phase_crossings(time, phase, 2.0);
    check(tile.size() == 6, "tile edges over 10 ns: " + std::to_string(tile.size()));
    check_near(tile.front(), 1.5 / f, 1e-15, "first tile edge from a half-cycle start");
    check_near(tile[1] - tile[0], 2.0 / f, 1e-15, "tile period is two ring cycles");
    check_near(phase_crossings(time, phase, 1.0).front(), 0.5 / f, 1e-15, "ring edge");

    check_throws("falling phase", "falls", [&] {
        auto broken = phase;
        broken[50] = broken[49] - 0.1;
        phase_crossings(time, broken, 2.0);
    });
    check_throws("phase size mismatch", "phases", [&] { phase_crossings(time, {0, 1}, 2.0); });
    check_throws("zero step", "step", [&] { phase_crossings(time, phase, 0); });
    check_throws("nan phase", "finite", [&] {
        auto broken = phase;
        broken[3] = std::nan("");
        phase_crossings(time, broken, 2.0);
    });
}

void test_running_mean_drift()
{
    check_near(running_mean_drift(std::vector<double>(30, 5e-12), 10, 20), 0, 1e-18, "flat offsets");

    std::vector<double> ramp;
    for (int i = 0; i < 30; ++i)
        ramp.push_back(i * 1e-12);
    check_near(running_mean_drift(ramp, 10, 20), 20e-12, 1e-18, "1 ps a cycle over 20 cycles");
    check_near(running_mean_drift(ramp, 10, 5), 5e-12, 1e-18, "1 ps a cycle over 5 cycles");

    std::vector<double> low_first, high_first;
    for (int i = 0; i < 30; ++i) {
        const double block = i < 10 ? -3e-12 : i < 20 ? 5e-12 : 0;
        low_first.push_back(block);
        high_first.push_back(i < 10 ? 5e-12 : i < 20 ? -3e-12 : 0);
    }
    check_near(running_mean_drift(low_first, 10, 20), 5e-12, 1e-18, "larger excursion last");
    check_near(running_mean_drift(high_first, 10, 20), 5e-12, 1e-18, "larger excursion first");
    check_near(running_mean_drift(shifted(low_first, -2e-12), 10, 20), 5e-12, 1e-18, "shift cancels");

    check_throws("too few values", "needed", [] { running_mean_drift(std::vector<double>(29, 0), 10, 20); });
    check_throws("empty window", "window", [] { running_mean_drift(std::vector<double>(30, 0), 0, 20); });
    check_throws("nan value", "finite", [] {
        std::vector<double> broken(30, 0);
        broken[25] = std::nan("");
        running_mean_drift(broken, 10, 20);
    });
}

void test_preceding_edge()
{
    const std::vector<double> edges = {1e-9, 2e-9, 3e-9};
    check_near(preceding_edge(edges, 2.5e-9), 2e-9, 1e-21, "between edges");
    check_near(preceding_edge(edges, 2e-9), 2e-9, 1e-21, "on an edge");
    check_near(preceding_edge(edges, 9e-9), 3e-9, 1e-21, "after the last edge");
    check_throws("before every edge", "no edge", [&] { preceding_edge(edges, 0.5e-9); });
    check_throws("unsorted edges", "order", [] { preceding_edge({2e-9, 1e-9}, 3e-9); });
}

void test_rise_time()
{
    // 0 to 1.8 V over 100 ps from 1 ns, back to 0 at 3 ns, and again from 5 ns over 200 ps
    const std::vector<double> time = evenly(0, 1e-12, 7001);
    std::vector<double> value;
    for (double t : time) {
        double v = 0;
        if (t >= 1e-9 && t < 3e-9)
            v = std::min(1.0, (t - 1e-9) / 100e-12);
        if (t >= 5e-9)
            v = std::min(1.0, (t - 5e-9) / 200e-12);
        value.push_back(1.8 * v);
    }
    check_near(rise_time(time, value, 0.18, 1.62, 0), 80e-12, 1e-15, "first edge, 10 to 90%");
    check_near(rise_time(time, value, 0.18, 1.62, 2e-9), 160e-12, 1e-15, "second edge, 10 to 90%");
    check_near(rise_time(time, value, 0.9, 1.62, 0), 40e-12, 1e-15, "50 to 90%");
    check_throws("levels swapped", "below", [&] { rise_time(time, value, 1.62, 0.18, 0); });
    check_throws("no edge after", "no rising pass", [&] { rise_time(time, value, 0.18, 1.62, 6e-9); });

    auto runt = value;
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] < 3e-9)
            runt[i] = std::min(runt[i], 1.0);
    check_throws("runt edge", "never reaches", [&] { rise_time(time, runt, 0.18, 1.62, 0); });
}

void test_count_errors()
{
    const double period = 20e-9;
    const std::vector<double> reference = evenly(10e-9, period, 11);
    const std::vector<double> feedback = evenly(10.05e-9, period, 12);
    const std::vector<double> output = evenly(-9.8e-9, period / 12, 164);

    check(count_errors(reference, feedback, output, 12, 10) == 0, "clean count");
    check(count_errors(reference, feedback, output, 6, 10) == 10, "half the ratio");
    check(count_errors(reference, shifted(feedback, -period / 4), output, 12, 10) == 0, "feedback early");

    auto missing = feedback;
    missing.erase(missing.begin() + 4);
    check(count_errors(reference, missing, output, 12, 10) == 2, "missing feedback edge");

    auto doubled = feedback;
    doubled.insert(doubled.begin() + 5, feedback[5] - 2e-9);
    check(count_errors(reference, doubled, output, 12, 10) == 2, "extra feedback edge");

    auto short_output = output;
    short_output.erase(short_output.begin() + 42);
    check(count_errors(reference, feedback, short_output, 12, 10) == 1, "missing output edge");

    // output edges level with the feedback edges, alternately 0.3 ps before and after them, as the hold run at
    // slow gave (build/me/lock-slow, schematic): every cycle still holds exactly 12
    std::vector<double> level = evenly(10.05e-9 - period, period / 12, 12 * 13 + 1);
    for (std::size_t i = 0; i < level.size(); i += 12)
        level[i] += (i / 12) % 2 ? 0.3e-12 : -0.3e-12;
    check(count_errors(reference, feedback, level, 12, 10) == 0, "output edges level with the feedback edges");
    auto level_short = level;
    level_short.erase(level_short.begin() + 12 * 5 + 6);
    check(count_errors(reference, feedback, level_short, 12, 10) == 1, "missing output edge, level with feedback");

    auto last_missing = feedback;
    last_missing.resize(10);
    check(count_errors(reference, last_missing, output, 12, 10) == 1, "no feedback edge after the last cycle");

    check_throws("too few reference edges", "needed", [&] { count_errors(reference, feedback, output, 12, 11); });
    check_throws("unsorted feedback", "order", [&] {
        auto broken = feedback;
        std::swap(broken[2], broken[3]);
        count_errors(reference, broken, output, 12, 10);
    });
}

void test_with_temperature()
{
    const std::string header = "* tt\n.option seed=1\n.temp 25\n.param vdd=1.8\n";
    check(with_temperature(header, -40) == "* tt\n.option seed=1\n.temp -40\n.param vdd=1.8\n", "cold header");
    check(with_temperature(header, 125).find(".temp 125\n") != std::string::npos, "hot header");
    check(with_temperature(header, 125).find(".temp 25\\n") == std::string::npos, "old temperature gone");
    check_throws("no temperature line", "0 .temp lines", [] { with_temperature("* tt\n.param vdd=1.8\n", 125); });
    check_throws("two temperature lines", "2 .temp lines", [] { with_temperature(".temp 25\n.temp 27\n", 125); });
}

// 40 uA against the offset, no net charge at +6 ps
void test_fit_charge_line()
{
    const std::vector<double> offsets = {-40e-12, 0.0, 40e-12};
    std::vector<double> charges;
    for (double offset : offsets)
        charges.push_back(40e-6 * (offset - 6e-12));
    const ChargeLine line = fit_charge_line(offsets, charges);
    check_near(line.zero_offset_s, 6e-12, 1e-16, "zero offset of a straight line");
    check_near(line.slope_a, 40e-6, 1e-12, "slope of a straight line");
    check_near(line.worst_residual_s, 0.0, 1e-16, "no residual on a straight line");

    // the middle point 0.12 fC high: the line rises by a third of it, the point stays two thirds above
    auto bent = charges;
    bent[1] += 0.12e-15;
    const ChargeLine lifted = fit_charge_line(offsets, bent);
    check_near(lifted.zero_offset_s, 5e-12, 1e-16, "zero offset with a bent middle point");
    check_near(lifted.slope_a, 40e-6, 1e-12, "slope with a bent middle point");
    check_near(lifted.worst_residual_s, 2e-12, 1e-16, "residual of a bent middle point");

    const ChargeLine reversed = fit_charge_line({40e-12, 0.0, -40e-12}, {charges[2], charges[1], charges[0]});
    check_near(reversed.zero_offset_s, 6e-12, 1e-16, "zero offset with the points in reverse order");

    check_throws("charge falling with the offset", "does not rise", [&] {
        fit_charge_line(offsets, {charges[2], charges[1], charges[0]});
    });
    check_throws("two points", "at least 3", [] { fit_charge_line({-40e-12, 40e-12}, {-1e-15, 1e-15}); });
    check_throws("fewer charges than offsets", "3 offsets but 2 charges", [&] {
        fit_charge_line(offsets, {charges[0], charges[1]});
    });
    check_throws("one offset", "same offset", [] { fit_charge_line({1e-12, 1e-12, 1e-12}, {0.0, 1e-15, 2e-15}); });
    check_throws("charge not a number", "point 1 is not finite", [&] {
        fit_charge_line(offsets, {charges[0], std::nan(""), charges[2]});
    });
}

void test_worst_signed()
{
    check_near(worst_signed({-5.0, 4.0}), -5.0, 0.0, "negative worst first");
    check_near(worst_signed({4.0, -5.0}), -5.0, 0.0, "negative worst last");
    check_near(worst_signed({5.0, -4.0}), 5.0, 0.0, "positive worst first");
    check_near(worst_signed({-4.0, 5.0}), 5.0, 0.0, "positive worst last");
    check_near(worst_signed({1.0, -3.0, 2.0}), -3.0, 0.0, "negative worst in the middle");
    check_near(worst_signed({-2.0}), -2.0, 0.0, "single value");
    check_throws("no values", "no values", [] { worst_signed({}); });
    check_throws("value not a number", "value 1 is not finite", [] { worst_signed({1.0, std::nan(""), 2.0}); });
}

void test_frequency_drift()
{
    const std::vector<std::vector<double>> cold = {{100e6, 200e6}, {50e6, 60e6}, {30e6, 40e6}};
    const std::vector<std::vector<double>> hot = {{110e6, 180e6}, {50e6, 66e6}, {30e6, 40e6}};
    for (int order = 0; order < 2; ++order) {
        const FrequencyDrift drift = order == 0 ? frequency_drift(cold, hot) : frequency_drift(hot, cold);
        const std::string name = order == 0 ? "frequency drift, cold first" : "frequency drift, hot first";
        check_near(drift.worst_pct, 100.0 / 9.0, 1e-9, name + ": worst is faster / slower - 1");
        check(drift.band == 0 && drift.point == 1, name + ": worst band and point");
        check(drift.band_pct.size() == 3, name + ": one figure a band");
        if (drift.band_pct.size() == 3) {
            check_near(drift.band_pct[0], 100.0 / 9.0, 1e-9, name + ": band 0");
            check_near(drift.band_pct[1], 10.0, 1e-9, name + ": band 1");
            check_near(drift.band_pct[2], 0.0, 1e-12, name + ": band 2 unchanged");
        }
    }

    const FrequencyDrift later = frequency_drift({{100e6, 100e6}, {100e6, 100e6}}, {{101e6, 100e6}, {100e6, 80e6}});
    check_near(later.worst_pct, 25.0, 1e-9, "frequency drift, worst in the last band");
    check(later.band == 1 && later.point == 1, "frequency drift, last band's worst point");

    check_throws("drift without bands", "0 and 0 bands", [] { frequency_drift({}, {}); });
    check_throws("drift band count", "2 and 1 bands", [] { frequency_drift({{1e6}, {1e6}}, {{1e6}}); });
    check_throws("drift point count", "band 1 holds 2 and 1 points",
                 [] { frequency_drift({{1e6}, {1e6, 2e6}}, {{1e6}, {1e6}}); });
    check_throws("drift zero frequency", "band 0 point 1 is not a frequency",
                 [] { frequency_drift({{1e6, 0.0}}, {{1e6, 2e6}}); });
    check_throws("drift not a number", "band 0 point 0 is not a frequency",
                 [] { frequency_drift({{std::nan("")}}, {{1e6}}); });
}

}  // namespace

void test_ratio_steps()
{
    std::vector<double> clk;
    for (int k = 1; k <= 120; ++k)
        clk.push_back(k * 1e-9);
    auto feedback = [](const std::vector<int>& lengths) {
        std::vector<double> edges = {0.5e-9};
        for (int length : lengths)
            edges.push_back(edges.back() + length * 1e-9);
        return edges;
    };
    struct Case {
        std::vector<int> lengths;
        std::vector<double> launches;
        int wrong, missing;
    };
    const std::vector<Case> cases = {
        {{7, 7, 7, 8, 8, 8, 7, 7}, {10e-9, 33e-9}, 0, 0},
        {{7, 7, 7, 15, 8, 8, 7, 7}, {10e-9, 41e-9}, 1, 0},
        {{7, 7, 7, 7, 7, 7, 7, 7}, {10e-9, 33e-9}, 0, 1},
        {{7, 7, 7, 8, 8, 8, 8, 8}, {10e-9, 33e-9}, 0, 1},
        {{7, 6, 7, 8, 8, 9, 7, 7}, {10e-9, 36e-9}, 2, 0},
    };
    for (std::size_t k = 0; k < cases.size(); ++k) {
        const RatioSteps result = check_ratio_steps(clk, feedback(cases[k].lengths), 0.0, cases[k].launches, {8, 7});
        check(result.wrong_cycles == cases[k].wrong, "ratio steps case " + std::to_string(k) + " wrong cycles");
        check(result.missing_steps == cases[k].missing, "ratio steps case " + std::to_string(k) + " missing steps");
    }
    check(check_ratio_steps(clk, feedback({7, 7, 15}), 8e-9, {}, {}).wrong_cycles == 1,
          "ratio steps start at from");
    check(check_ratio_steps(clk, feedback({7, 15, 7}), 8e-9, {}, {}).wrong_cycles == 0,
          "ratio steps cycle before from not judged");
    bool refused = false;
    try {
        check_ratio_steps(clk, feedback({7, 8}), 0.0, {1e-9}, {8, 7});
    } catch (const std::exception&) {
        refused = true;
    }
    check(refused, "ratio steps refuse launches without words");

    check(count_between({1e-9, 2e-9, 3e-9}, 1e-9, 3e-9) == 2, "count between is open below and closed above");
    check_near(offset_to_nearest({1e-9, 3e-9}, 2.4e-9), -0.6e-9, 1e-15, "offset to nearest, edge after");
    check_near(offset_to_nearest({3e-9, 1e-9}, 2.4e-9), -0.6e-9, 1e-15, "offset to nearest, edges in either order");
    check_near(offset_to_nearest({1e-9, 3e-9}, 1.6e-9), 0.6e-9, 1e-15, "offset to nearest, edge before");
    check(std::isinf(offset_to_nearest({}, 1e-9)), "offset to nearest with no edges");
}

std::vector<double> log_grid(double from, double to, int per_decade)
{
    std::vector<double> hz;
    const int steps = static_cast<int>(std::lround(std::log10(to / from) * per_decade));
    for (int k = 0; k <= steps; ++k)
        hz.push_back(from * std::pow(10.0, static_cast<double>(k) / per_decade));
    return hz;
}

void test_noise_integral()
{
    const double amplitude = 40e-9, corner = 3e6;
    const std::vector<double> hz = log_grid(1e5, 1e8, 20);
    std::vector<double> pole, flicker;
    for (double f : hz) {
        pole.push_back(amplitude / std::sqrt(1 + (f / corner) * (f / corner)));
        flicker.push_back(std::sqrt(1e-9 / f));
    }
    const double pole_power = amplitude * amplitude * corner * (std::atan(25e6 / corner) - std::atan(1e6 / corner));
    check_near(integrated_power(hz, pole, 1e6, 25e6) / pole_power, 1.0, 2e-3, "one-pole spectrum power");
    check_near(integrated_rms(hz, pole, 1e6, 25e6), std::sqrt(pole_power), 1e-3 * std::sqrt(pole_power),
               "one-pole spectrum rms");
    check_near(integrated_power(hz, flicker, 1e6, 25e6), 1e-9 * std::log(25.0), 1e-9 * 1e-9,
               "1/f spectrum power");
    // band ends inside a segment: a white spectrum over 1.05 to 24 MHz
    const std::vector<double> white(hz.size(), 10e-9);
    check_near(integrated_power(hz, white, 1.05e6, 24e6), 1e-16 * 22.95e6, 1e-16 * 1e3, "white spectrum, ends inside segments");
    check_near(integrated_power(hz, flicker, 1.05e6, 24e6), 1e-9 * std::log(24 / 1.05), 1e-18, "1/f spectrum, ends inside segments");

    const std::vector<double> short_hz = log_grid(1e5, 15.8e6, 20);
    check_throws("sweep ending at 15.8 MHz", "does not cover", [&] {
        integrated_power(short_hz, std::vector<double>(short_hz.size(), 1e-8), 1e6, 25e6);
    });
    const std::vector<double> late_hz = log_grid(2e6, 1e8, 20);
    check_throws("sweep starting above the band", "does not cover", [&] {
        integrated_power(late_hz, std::vector<double>(late_hz.size(), 1e-8), 1e6, 25e6);
    });
    const std::vector<double> coarse = log_grid(1e5, 1e8, 5);
    check_throws("coarse sweep", "wider than 1/20 decade", [&] {
        integrated_power(coarse, std::vector<double>(coarse.size(), 1e-8), 1e6, 25e6);
    });
    std::vector<double> spoiled = pole;
    spoiled[30] = -1e-9;
    check_throws("negative density", "negative", [&] { integrated_power(hz, spoiled, 1e6, 25e6); });
    spoiled[30] = std::nan("");
    check_throws("density not a number", "not a number", [&] { integrated_power(hz, spoiled, 1e6, 25e6); });
    check_throws("densities short of the frequencies", "densities",
                 [&] { integrated_power(hz, std::vector<double>(3, 1e-8), 1e6, 25e6); });

    check_near(density_at(hz, flicker, 10e6), std::sqrt(1e-16), 1e-15, "density on a grid point");
    check_near(density_at(hz, flicker, 25e6), std::sqrt(1e-9 / 25e6), 1e-15, "density between grid points");
    check_throws("density outside the sweep", "outside", [&] { density_at(hz, flicker, 2e8); });

    const Table table = read_noise_wrdata(case_file("noise_all.dat"));
    check(table.names == std::vector<std::string>{"frequency", "inoise_spectrum", "onoise_spectrum"},
          "noise table drops the repeated frequency");
    check_near(table.column("onoise_spectrum").back(), 3e-8, 1e-20, "noise table values");
    check_throws("noise table whose repeated frequency differs", "differs",
                 [] { read_noise_wrdata(case_file("noise_scale_differs.dat")); });
    check_throws("noise table without the repeated frequency", "not listed again",
                 [] { read_noise_wrdata(case_file("rc_pulse.dat")); });
}

// a white noise1 table: three instances of power 4, 3 and 1 (units of 1e-18 V^2/Hz), one a MOSFET with its own
// sources, one a kit resistor with a body and a head, and one more MOSFET
Table noise_table(bool reversed, const std::vector<std::string>& dropped = {},
                  const std::vector<std::pair<std::string, double>>& extra = {})
{
    const double unit = 1e-9;
    std::vector<std::pair<std::string, double>> columns = {
        {"inoise_spectrum", 5e-6},
        {"onoise.m.xregulator.xn1.msky130_fd_pr__nfet_01v8", 2 * unit},
        {"onoise.m.xregulator.xn1.msky130_fd_pr__nfet_01v8.1overf", 1.2 * unit},
        {"onoise.m.xregulator.xn1.msky130_fd_pr__nfet_01v8.id", 1.6 * unit},
        {"onoise_r.xregulator.xra.rbody", unit},
        {"onoise_r.xregulator.xra.rbody_thermal", unit},
        {"onoise_r.xregulator.xra.rhead", std::sqrt(2.0) * unit},
        {"onoise_r.xregulator.xra.rhead_1overf", std::sqrt(2.0) * unit},
        {"onoise.m.xbias.xm1.msky130_fd_pr__pfet_01v8_lvt", unit},
        {"onoise.m.xbias.xm1.msky130_fd_pr__pfet_01v8_lvt.id", unit},
        {"onoise_spectrum", std::sqrt(8.0) * unit},
    };
    columns.insert(columns.end(), extra.begin(), extra.end());
    if (reversed)
        std::reverse(columns.begin(), columns.end());
    Table table;
    table.names.push_back("frequency");
    table.time = log_grid(1e5, 1e8, 20);
    for (const auto& [name, density] : columns) {
        if (std::find(dropped.begin(), dropped.end(), name) != dropped.end())
            continue;
        table.names.push_back(name);
        table.columns.emplace_back(table.time.size(), density);
    }
    return table;
}

void test_noise_contributors()
{
    for (bool reversed : {false, true}) {
        const std::string order = reversed ? " (reversed)" : "";
        const NoiseBudget budget = noise_contributors(noise_table(reversed), 1e6, 25e6);
        check_near(budget.total_v2, 8e-18 * 24e6, 1e-24, "noise total" + order);
        check(budget.sources.size() == 3, "noise instances" + order);
        if (budget.sources.size() != 3)
            continue;
        check(budget.sources[0].instance == "xregulator.xn1", "largest instance" + order);
        check(budget.sources[1].instance == "xregulator.xra", "second instance, body and head" + order);
        check(budget.sources[2].instance == "xbias.xm1", "third instance" + order);
        check_near(budget.sources[0].share_pct, 50, 1e-6, "largest share" + order);
        check_near(budget.sources[1].share_pct, 37.5, 1e-6, "second share" + order);
        check_near(budget.sources[2].share_pct, 12.5, 1e-6, "third share" + order);
        check_near(budget.accounted_pct, 100, 1e-6, "instances account for the total" + order);
    }

    check_throws("missed instance", "add up to", [] {
        noise_contributors(noise_table(false, {"onoise.m.xbias.xm1.msky130_fd_pr__pfet_01v8_lvt",
                                               "onoise.m.xbias.xm1.msky130_fd_pr__pfet_01v8_lvt.id"}),
                           1e6, 25e6);
    });
    check_throws("garbled source name", "empty part",
                 [] { noise_contributors(noise_table(false, {}, {{"onoise.m.xregulator..msky130", 0.0}}), 1e6, 25e6); });
    check_throws("source name without an instance path", "no instance",
                 [] { noise_contributors(noise_table(true, {}, {{"onoise.m.xn9", 0.0}}), 1e6, 25e6); });
    check_throws("column that is no noise source", "no output noise source",
                 [] { noise_contributors(noise_table(false, {}, {{"noise.m.xn9.m1", 0.0}}), 1e6, 25e6); });
    check_throws("no total column", "onoise_spectrum",
                 [] { noise_contributors(noise_table(false, {"onoise_spectrum"}), 1e6, 25e6); });
}

int main(int argc, char** argv)
{
    if (!unit::cases_folder(argc, argv, "measure_test", cases))
        return 1;

    run("real wrdata", test_real_wrdata);
    run("wrdata variants", test_wrdata_variants);
    run("wrdata errors", test_wrdata_errors);
    run("crossings", test_crossings);
    run("mean frequency", test_mean_frequency);
    run("first harmonic", test_first_harmonic);
    run("duty cycle", test_duty_cycle);
    run("bands", test_bands);
    run("phase offsets", test_phase_offsets);
    run("divides by two", test_divides_by_two);
    run("judge lock", test_judge_lock);
    run("mean power", test_mean_power);
    run("log gain", test_log_gain);
    run("chord error", test_chord_error);
    run("frequency shift", test_frequency_shift);
    run("phase crossings", test_phase_crossings);
    run("running mean drift", test_running_mean_drift);
    run("preceding edge", test_preceding_edge);
    run("rise time", test_rise_time);
    run("count errors", test_count_errors);
    run("with temperature", test_with_temperature);
    run("fit charge line", test_fit_charge_line);
    run("worst signed", test_worst_signed);
    run("ratio steps", test_ratio_steps);
    run("frequency drift", test_frequency_drift);
    run("noise integral", test_noise_integral);
    run("noise contributors", test_noise_contributors);

    return unit::summary();
}
