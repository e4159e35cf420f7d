#include "measure/measure.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>
#include <system_error>

namespace lentick {

namespace {

[[noreturn]] void fail(const std::string& message)
{
    throw MeasureError(message);
}

std::string text(double value)
{
    std::ostringstream out;
    out.precision(10);
    out << value;
    return out.str();
}

std::string text(std::size_t value)
{
    return std::to_string(value);
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> fields;
    std::string field;
    while (in >> field)
        fields.push_back(field);
    return fields;
}

// from_chars is used rather than strtod to stay independent of the locale
bool parse_number(const std::string& field, double& value)
{
    const char* first = field.data();
    const char* last = first + field.size();
    if (first != last && *first == '+') {
        ++first;
        if (first != last && (*first == '+' || *first == '-'))
            return false;
    }
    auto [end, error] = std::from_chars(first, last, value);
    return error == std::errc() && end == last && first != last && std::isfinite(value);
}

std::string unquote(const std::string& name)
{
    if (name.size() >= 2 && (name.front() == '"' || name.front() == '\'') && name.back() == name.front())
        return name.substr(1, name.size() - 2);
    return name;
}

void require_sorted(const std::vector<double>& edges, const std::string& what)
{
    if (!std::is_sorted(edges.begin(), edges.end()))
        fail(what + " are not in time order");
}

std::size_t nearest_index(const std::vector<double>& sorted, double t)
{
    auto after = std::lower_bound(sorted.begin(), sorted.end(), t);
    if (after == sorted.begin())
        return 0;
    if (after == sorted.end())
        return sorted.size() - 1;
    auto before = after - 1;
    return static_cast<std::size_t>((t - *before <= *after - t ? before : after) - sorted.begin());
}

void check_bands(const std::vector<BandRange>& bands, const std::string& caller, std::size_t needed)
{
    if (bands.size() < needed)
        fail(caller + ": " + text(bands.size()) + " bands given, at least " + text(needed) + " needed");
    for (std::size_t code = 0; code < bands.size(); ++code) {
        const BandRange& band = bands[code];
        if (!std::isfinite(band.low_hz) || !std::isfinite(band.high_hz) || !(band.low_hz < band.high_hz))
            fail(caller + ": band " + text(code) + " runs from " + text(band.low_hz) + " Hz to " +
                 text(band.high_hz) + " Hz, low must be below high");
    }
}

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const
{
    if (!names.empty() && names.front() == name)
        return time;
    for (std::size_t i = 1; i < names.size() && i <= columns.size(); ++i)
        if (names[i] == name)
            return columns[i - 1];

    std::string known;
    for (const std::string& candidate : names)
        known += " " + candidate;
    fail((path.empty() ? std::string("table") : path) + ": no column '" + name + "' (columns:" + known + ")");
}

namespace {

Table read_table(const std::string& path, bool scale_listed)
{
    std::error_code status;
    if (!std::filesystem::exists(path, status))
        fail(path + ": no such file");
    if (!std::filesystem::is_regular_file(path, status))
        fail(path + ": not a regular file");
    std::ifstream file(path);
    if (!file)
        fail(path + ": cannot be opened");

    Table table;
    table.path = path;
    std::string scale;
    std::size_t width = 0;
    std::string line;
    std::size_t line_number = 0;
    bool repeated = false;

    while (std::getline(file, line)) {
        ++line_number;
        std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;
        const std::string where = path + ":" + text(line_number) + ": ";

        // header
        if (width == 0) {
            double number = 0;
            if (parse_number(fields[0], number))
                fail(where + "no header line of vector names (wr_vecnames was not set)");
            if (fields.size() < 2)
                fail(where + "the header names no vector after the scale");
            scale = unquote(fields[0]);
            table.names.push_back(scale);
            if (scale_listed) {
                if (fields.size() < 3 || unquote(fields[1]) != scale)
                    fail(where + "the scale '" + scale + "' is not listed again after itself");
                fields.erase(fields.begin() + 1);
                repeated = true;
            }
            for (std::size_t i = 1; i < fields.size(); ++i) {
                std::string name = unquote(fields[i]);
                if (name.empty())
                    fail(where + "empty vector name in the header");
                if (name == scale)
                    fail(where + "the scale '" + scale + "' repeats in the header (wr_singlescale was not set)");
                if (std::find(table.names.begin(), table.names.end(), name) != table.names.end())
                    fail(where + "vector '" + name + "' appears twice in the header");
                table.names.push_back(name);
            }
            width = fields.size();
            table.columns.resize(width - 1);
            continue;
        }

        // data row
        if (repeated) {
            if (fields.size() < 2 || fields[1] != fields[0])
                fail(where + "the repeated " + scale + " column differs from the scale");
            fields.erase(fields.begin() + 1);
        }
        if (fields.size() != width)
            fail(where + text(fields.size()) + " fields where the header has " + text(width));
        std::vector<double> row(width);
        for (std::size_t i = 0; i < width; ++i)
            if (!parse_number(fields[i], row[i]))
                fail(where + "field " + text(i + 1) + " ('" + fields[i] + "') is not a finite number");
        // ngspice can print two time points closer than its printed digits, so an equal time is kept
        if (!table.time.empty() && row[0] < table.time.back())
            fail(where + scale + " " + text(row[0]) + " goes back from " + text(table.time.back()));

        table.time.push_back(row[0]);
        for (std::size_t i = 1; i < width; ++i)
            table.columns[i - 1].push_back(row[i]);
    }

    if (file.bad())
        fail(path + ":" + text(line_number) + ": read error");
    if (width == 0)
        fail(path + ": empty file");
    if (table.time.size() < 2)
        fail(path + ":" + text(line_number) + ": " + text(table.time.size()) +
             (table.time.size() == 1 ? " data row" : " data rows") + ", at least 2 are needed");
    return table;
}

}  // namespace

Table read_wrdata(const std::string& path)
{
    return read_table(path, false);
}

Table read_noise_wrdata(const std::string& path)
{
    return read_table(path, true);
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge)
{
    if (time.size() != value.size())
        fail("crossings: " + text(time.size()) + " time samples but " + text(value.size()) + " values");
    if (!std::isfinite(level))
        fail("crossings: level is not a finite number");

    // a sample exactly at the level counts as above it
    const bool want_above = edge == Edge::rising;
    std::vector<double> result;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const bool was_above = value[i - 1] >= level;
        const bool is_above = value[i] >= level;
        if (was_above == is_above || is_above != want_above)
            continue;
        const double fraction = (level - value[i - 1]) / (value[i] - value[i - 1]);
        result.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
    }
    return result;
}

double duty_cycle_pct(const std::vector<double>& time, const std::vector<double>& value, double level,
                      std::size_t cycles)
{
    const auto rising = crossings(time, value, level, Edge::rising);
    const auto falling = crossings(time, value, level, Edge::falling);
    if (cycles < 1 || rising.size() < cycles + 1)
        fail("duty_cycle_pct: " + text(rising.size()) + " rising edges, " + text(cycles + 1) + " are needed");

    const std::size_t first = rising.size() - cycles - 1;
    const double mean_period = (rising.back() - rising[first]) / double(cycles);
    double sum = 0;
    std::size_t fall = 0;
    for (std::size_t k = first; k + 1 < rising.size(); ++k) {
        if (std::abs(rising[k + 1] - rising[k] - mean_period) > 0.1 * mean_period)
            fail("duty_cycle_pct: the period from " + text(rising[k]) + " s is more than 10 % off the mean");
        while (fall < falling.size() && falling[fall] <= rising[k]) ++fall;
        if (fall >= falling.size() || falling[fall] >= rising[k + 1] ||
            (fall + 1 < falling.size() && falling[fall + 1] < rising[k + 1]))
            fail("duty_cycle_pct: the period from " + text(rising[k]) + " s holds no single falling edge");
        sum += (falling[fall] - rising[k]) / (rising[k + 1] - rising[k]);
    }
    return 100 * sum / double(cycles);
}

double mean_frequency(const std::vector<double>& edges, std::size_t skip)
{
    const std::size_t count = skip < edges.size() ? edges.size() - skip : 0;
    if (count < 2)
        fail("mean_frequency: " + text(count) + " edges left after skipping " + text(skip) +
             ", at least 2 are needed");
    const double span = edges.back() - edges[skip];
    if (!(span > 0))
        fail("mean_frequency: the last edge is not later than the first");
    return static_cast<double>(count - 1) / span;
}

double lowest_frequency(const std::vector<BandRange>& bands)
{
    check_bands(bands, "lowest_frequency", 1);
    double lowest = bands.front().low_hz;
    for (const BandRange& band : bands)
        lowest = std::min(lowest, band.low_hz);
    return lowest;
}

double highest_frequency(const std::vector<BandRange>& bands)
{
    check_bands(bands, "highest_frequency", 1);
    double highest = bands.front().high_hz;
    for (const BandRange& band : bands)
        highest = std::max(highest, band.high_hz);
    return highest;
}

double smallest_overlap_pct(const std::vector<BandRange>& bands)
{
    check_bands(bands, "smallest_overlap_pct", 2);
    double smallest = 0;
    for (std::size_t code = 0; code + 1 < bands.size(); ++code) {
        const BandRange& faster = bands[code];
        const BandRange& slower = bands[code + 1];
        const double shared = std::min(faster.high_hz, slower.high_hz) - std::max(faster.low_hz, slower.low_hz);
        const double narrower = std::min(faster.high_hz - faster.low_hz, slower.high_hz - slower.low_hz);
        const double overlap = shared / narrower * 100.0;
        if (code == 0 || overlap < smallest)
            smallest = overlap;
    }
    return smallest;
}

std::vector<double> phase_offsets(const std::vector<double>& reference, const std::vector<double>& feedback)
{
    if (reference.empty())
        fail("phase_offsets: no reference edges");
    require_sorted(reference, "phase_offsets: reference edges");

    std::vector<double> offsets;
    offsets.reserve(feedback.size());
    for (double edge : feedback)
        offsets.push_back(edge - reference[nearest_index(reference, edge)]);
    return offsets;
}

bool divides_by_two(const std::vector<double>& input_edges, const std::vector<double>& output_edges,
                    std::size_t cycles, double tolerance)
{
    if (cycles == 0)
        fail("divides_by_two: at least one cycle must be judged");
    if (!std::isfinite(tolerance) || tolerance < 0)
        fail("divides_by_two: tolerance must be a finite, non-negative fraction");
    if (output_edges.size() < cycles + 1)
        fail("divides_by_two: " + text(output_edges.size()) + " output edges, " + text(cycles + 1) +
             " needed for " + text(cycles) + " cycles");
    require_sorted(input_edges, "divides_by_two: input edges");
    require_sorted(output_edges, "divides_by_two: output edges");

    const std::size_t first = output_edges.size() - cycles - 1;
    auto following_input = [&](double t) {
        return static_cast<std::size_t>(std::lower_bound(input_edges.begin(), input_edges.end(), t) -
                                        input_edges.begin());
    };
    const std::size_t start = following_input(output_edges[first]);
    const std::size_t end = following_input(output_edges.back());
    if (start == 0)
        fail("divides_by_two: no input edge before the output edge at " + text(output_edges[first]) + " s");
    if (end <= start)
        fail("divides_by_two: no input edge within the judged output cycles");
    const double origin = input_edges[start - 1];
    const double input_period = (input_edges[end - 1] - origin) / static_cast<double>(end - start);

    // two input periods per output period
    for (std::size_t i = first + 1; i < output_edges.size(); ++i)
        if (std::abs(output_edges[i] - output_edges[i - 1] - 2 * input_period) > tolerance * input_period)
            return false;

    // Steady phase to the input, taken on the circle: an output edge that falls on an input edge then counts the same
    // on either side of it, where counting input edges between output edges would see one period too many or few.
    const double pi = 3.14159265358979323846;
    auto angle = [&](double t) { return 2 * pi * (t - origin) / input_period; };
    double sum_cos = 0, sum_sin = 0;
    for (std::size_t i = first; i < output_edges.size(); ++i) {
        sum_cos += std::cos(angle(output_edges[i]));
        sum_sin += std::sin(angle(output_edges[i]));
    }
    const double mean = std::atan2(sum_sin, sum_cos);
    for (std::size_t i = first; i < output_edges.size(); ++i) {
        const double deviation = std::remainder(angle(output_edges[i]) - mean, 2 * pi);
        if (std::abs(deviation) / (2 * pi) > tolerance)
            return false;
    }
    return true;
}

LockVerdict judge_lock(const std::vector<double>& reference, const std::vector<double>& feedback,
                       const std::vector<double>& output_edges, double target_hz,
                       std::size_t cycles, double window_s, double ppm)
{
    if (cycles == 0)
        fail("judge_lock: at least one reference cycle must be judged");
    if (!std::isfinite(target_hz) || target_hz <= 0)
        fail("judge_lock: target frequency must be positive");
    if (!std::isfinite(window_s) || window_s <= 0 || !std::isfinite(ppm) || ppm < 0)
        fail("judge_lock: window and ppm limit must be positive");
    if (reference.size() < cycles + 1)
        fail("judge_lock: " + text(reference.size()) + " reference edges, " + text(cycles + 1) +
             " needed for " + text(cycles) + " cycles");
    require_sorted(reference, "judge_lock: reference edges");
    require_sorted(feedback, "judge_lock: feedback edges");
    require_sorted(output_edges, "judge_lock: output edges");

    // span of the last cycles
    const std::vector<double> span_reference(reference.end() - static_cast<std::ptrdiff_t>(cycles + 1),
                                             reference.end());
    const double start = span_reference.front();
    const double end = span_reference.back();
    const std::string span = text(start) + " s and " + text(end) + " s";
    // Each cycle's opening reference edge owns the feedback edges within half a period of it, so a feedback
    // edge a little early at the start or a little late at the end is still its cycle's.
    const double half_period = 0.5 * (end - start) / static_cast<double>(cycles);
    const std::vector<double> span_feedback(std::lower_bound(feedback.begin(), feedback.end(), start - half_period),
                                            std::lower_bound(feedback.begin(), feedback.end(), end - half_period));
    const std::vector<double> span_output(std::lower_bound(output_edges.begin(), output_edges.end(), start),
                                          std::upper_bound(output_edges.begin(), output_edges.end(), end));
    if (span_feedback.empty())
        fail("judge_lock: no feedback edge between " + span);
    if (span_output.size() < 2)
        fail("judge_lock: " + text(span_output.size()) + " output edges between " + span + ", at least 2 needed");

    LockVerdict verdict{};
    verdict.frequency_error_ppm = (mean_frequency(span_output) - target_hz) / target_hz * 1e6;

    // offsets to the nearest reference edge
    const std::vector<double> openings(span_reference.begin(), span_reference.end() - 1);
    std::vector<int> partners(openings.size(), 0);
    double offset_sum = 0;
    for (double edge : span_feedback) {
        const std::size_t index = nearest_index(openings, edge);
        const double offset = edge - openings[index];
        ++partners[index];
        offset_sum += offset;
        verdict.worst_offset_s = std::max(verdict.worst_offset_s, std::abs(offset));
    }
    verdict.static_phase_error_s = offset_sum / static_cast<double>(span_feedback.size());

    bool every_edge_paired = true;
    for (int count : partners)
        every_edge_paired = every_edge_paired && count == 1;

    verdict.locked = every_edge_paired && verdict.worst_offset_s <= window_s &&
                     std::abs(verdict.frequency_error_ppm) <= ppm;
    return verdict;
}

namespace {

double average_over(const std::string& caller, const std::vector<double>& time, const std::vector<double>& current,
                    double t0, double t1)
{
    if (time.size() != current.size())
        fail(caller + ": " + text(time.size()) + " time samples but " + text(current.size()) + " currents");
    if (time.size() < 2)
        fail(caller + ": at least 2 samples are needed");
    if (!(t0 < t1))
        fail(caller + ": window from " + text(t0) + " s to " + text(t1) + " s is empty or reversed");
    if (t0 < time.front() || t1 > time.back())
        fail(caller + ": window from " + text(t0) + " s to " + text(t1) + " s lies outside the data (" +
             text(time.front()) + " s to " + text(time.back()) + " s)");
    for (std::size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1])
            fail(caller + ": time goes back at sample " + text(i));

    auto current_at = [&](double t) {
        const std::size_t after =
            static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), t) - time.begin());
        if (after == time.size())
            return current.back();
        const std::size_t before = after - 1;
        const double fraction = (t - time[before]) / (time[after] - time[before]);
        return current[before] + fraction * (current[after] - current[before]);
    };

    // trapezoid integration
    std::size_t i = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), t0) - time.begin());
    double last_time = t0;
    double last_current = current_at(t0);
    double charge = 0;
    for (; i < time.size() && time[i] < t1; ++i) {
        charge += 0.5 * (last_current + current[i]) * (time[i] - last_time);
        last_time = time[i];
        last_current = current[i];
    }
    charge += 0.5 * (last_current + current_at(t1)) * (t1 - last_time);

    return charge / (t1 - t0);
}

}  // namespace

double time_average(const std::vector<double>& time, const std::vector<double>& value, double t0, double t1)
{
    return average_over("time_average", time, value, t0, t1);
}

double first_harmonic(const std::vector<double>& time, const std::vector<double>& value, double t0, double period,
                      int periods)
{
    if (!(period > 0) || periods < 1)
        fail("first_harmonic: " + std::to_string(periods) + " periods of " + text(period) + " s is no window");
    const double t1 = t0 + periods * period;
    const double start = average_over("first_harmonic", time, value, t0, t0 + 1e-6 * period);
    const double end = average_over("first_harmonic", time, value, t1 - 1e-6 * period, t1);
    const double slope = (end - start) / (t1 - t0);

    const double pi = 3.14159265358979323846;
    std::vector<double> in_phase(time.size()), quadrature(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) {
        const double ripple = value[i] - (start + slope * (time[i] - t0));
        in_phase[i] = ripple * std::cos(2 * pi * (time[i] - t0) / period);
        quadrature[i] = ripple * std::sin(2 * pi * (time[i] - t0) / period);
    }
    return 2 * std::hypot(average_over("first_harmonic", time, in_phase, t0, t1),
                          average_over("first_harmonic", time, quadrature, t0, t1));
}

double mean_power(const std::vector<double>& time, const std::vector<double>& current, double volts,
                  double t0, double t1)
{
    return volts * average_over("mean_power", time, current, t0, t1);
}

namespace {

void check_curve(const std::vector<double>& volts, const std::vector<double>& hz, const char* what)
{
    if (volts.size() != hz.size())
        fail(std::string(what) + ": " + std::to_string(volts.size()) + " voltages against " +
             std::to_string(hz.size()) + " frequencies");
    if (volts.size() < 3)
        fail(std::string(what) + ": a curve needs at least three points");
    for (std::size_t i = 0; i < volts.size(); ++i) {
        if (!std::isfinite(volts[i]) || !std::isfinite(hz[i]) || !(hz[i] > 0))
            fail(std::string(what) + ": point " + std::to_string(i) + " is not a finite positive frequency");
        if (i > 0 && !(volts[i] > volts[i - 1]))
            fail(std::string(what) + ": voltages must rise strictly");
    }
}

std::size_t point_at(const std::vector<double>& volts, double v, const char* what)
{
    for (std::size_t i = 0; i < volts.size(); ++i)
        if (std::abs(volts[i] - v) < 1e-6)
            return i;
    fail(std::string(what) + ": no point of the curve at " + std::to_string(v) + " V");
    return 0;
}

}  // namespace

namespace {

// derivative of the Lagrange parabola through each point and its neighbours
std::vector<double> slope_per_v(const std::vector<double>& volts, const std::vector<double>& y)
{
    std::vector<double> gain;
    for (std::size_t i = 0; i < volts.size(); ++i) {
        const std::size_t middle = std::min(std::max<std::size_t>(i, 1), volts.size() - 2);
        const double x0 = volts[middle - 1], x1 = volts[middle], x2 = volts[middle + 1];
        const double y0 = y[middle - 1], y1 = y[middle], y2 = y[middle + 1];

        // derivative of the Lagrange parabola at volts[i]
        const double x = volts[i];
        gain.push_back(y0 * ((x - x1) + (x - x2)) / ((x0 - x1) * (x0 - x2)) +
                       y1 * ((x - x0) + (x - x2)) / ((x1 - x0) * (x1 - x2)) +
                       y2 * ((x - x0) + (x - x1)) / ((x2 - x0) * (x2 - x1)));
    }
    return gain;
}

}  // namespace

std::vector<double> log_gain_per_v(const std::vector<double>& volts, const std::vector<double>& hz)
{
    check_curve(volts, hz, "log_gain_per_v");
    std::vector<double> log_hz;
    for (double f : hz)
        log_hz.push_back(std::log(f));
    return slope_per_v(volts, log_hz);
}

double chord_error_pct(const std::vector<double>& volts, const std::vector<double>& hz, double v_mid, double v_gain,
                       double v_from, double v_to)
{
    check_curve(volts, hz, "chord_error_pct");
    const std::vector<double> local = slope_per_v(volts, hz);
    const std::size_t mid = point_at(volts, v_mid, "chord_error_pct");
    const std::size_t far = point_at(volts, v_gain, "chord_error_pct");
    if (mid == far)
        fail("chord_error_pct: the two points of the chord are the same");
    const double chord = (hz[mid] - hz[far]) / (volts[mid] - volts[far]);

    double worst = -1;
    for (std::size_t i = 0; i < volts.size(); ++i) {
        if (volts[i] < v_from - 1e-9 || volts[i] > v_to + 1e-9)
            continue;
        if (!(local[i] > 0))
            fail("chord_error_pct: the local gain at " + std::to_string(volts[i]) + " V is not positive");
        worst = std::max(worst, std::abs(chord / local[i] - 1) * 100);
    }
    if (worst < 0)
        fail("chord_error_pct: no point of the curve between " + std::to_string(v_from) + " and " +
             std::to_string(v_to) + " V");
    return worst;
}

}  // namespace lentick

namespace lentick {

std::vector<double> phase_crossings(const std::vector<double>& time, const std::vector<double>& phase, double step)
{
    if (time.size() != phase.size())
        fail("phase_crossings: " + text(time.size()) + " time samples but " + text(phase.size()) + " phases");
    if (time.size() < 2)
        fail("phase_crossings: at least 2 samples are needed");
    if (!std::isfinite(step) || !(step > 0))
        fail("phase_crossings: the step must be positive");

    std::vector<double> result;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (!std::isfinite(phase[i - 1]) || !std::isfinite(phase[i]))
            fail("phase_crossings: phase at sample " + text(i) + " is not a finite number");
        if (phase[i] < phase[i - 1])
            fail("phase_crossings: phase falls at sample " + text(i));
        if (time[i] < time[i - 1])
            fail("phase_crossings: time goes back at sample " + text(i));
        for (double level = (std::floor(phase[i - 1] / step) + 1) * step; level <= phase[i]; level += step) {
            const double fraction = (level - phase[i - 1]) / (phase[i] - phase[i - 1]);
            result.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
        }
    }
    return result;
}

double running_mean_drift(const std::vector<double>& values, std::size_t window, std::size_t span)
{
    if (window == 0)
        fail("running_mean_drift: the window must hold at least one value");
    if (values.size() < window + span)
        fail("running_mean_drift: " + text(values.size()) + " values, " + text(window + span) + " needed");
    for (double value : values)
        if (!std::isfinite(value))
            fail("running_mean_drift: a value is not a finite number");

    auto mean_ending = [&](std::size_t end) {
        double sum = 0;
        for (std::size_t i = end - window; i < end; ++i)
            sum += values[i];
        return sum / static_cast<double>(window);
    };
    const double final_mean = mean_ending(values.size());
    double drift = 0;
    for (std::size_t shift = 1; shift <= span; ++shift)
        drift = std::max(drift, std::abs(mean_ending(values.size() - shift) - final_mean));
    return drift;
}

double preceding_edge(const std::vector<double>& edges, double t)
{
    require_sorted(edges, "preceding_edge: edges");
    const auto after = std::upper_bound(edges.begin(), edges.end(), t);
    if (after == edges.begin())
        fail("preceding_edge: no edge at or before " + text(t) + " s");
    return *(after - 1);
}

double rise_time(const std::vector<double>& time, const std::vector<double>& value, double low, double high,
                 double after)
{
    if (!(low < high))
        fail("rise_time: the low level must lie below the high level");
    const std::vector<double> lows = crossings(time, value, low, Edge::rising);
    const std::vector<double> highs = crossings(time, value, high, Edge::rising);
    const auto start = std::upper_bound(lows.begin(), lows.end(), after);
    if (start == lows.end())
        fail("rise_time: no rising pass of " + text(low) + " after " + text(after) + " s");
    const auto finish = std::lower_bound(highs.begin(), highs.end(), *start);
    if (finish == highs.end() || (start + 1 != lows.end() && *(start + 1) < *finish))
        fail("rise_time: the edge from " + text(*start) + " s never reaches " + text(high));
    return *finish - *start;
}

std::size_t count_errors(const std::vector<double>& reference, const std::vector<double>& feedback,
                         const std::vector<double>& output, std::size_t ratio, std::size_t cycles)
{
    if (cycles == 0 || ratio == 0)
        fail("count_errors: at least one cycle and a ratio of at least one are needed");
    if (reference.size() < cycles + 1)
        fail("count_errors: " + text(reference.size()) + " reference edges, " + text(cycles + 1) + " needed for " +
             text(cycles) + " cycles");
    require_sorted(reference, "count_errors: reference edges");
    require_sorted(feedback, "count_errors: feedback edges");
    require_sorted(output, "count_errors: output edges");

    std::size_t errors = 0;
    for (std::size_t k = 0; k < cycles; ++k) {
        const double half_period = 0.5 * (reference[k + 1] - reference[k]);
        if (!(half_period > 0))
            fail("count_errors: two reference edges at " + text(reference[k]) + " s");
        const auto first = std::lower_bound(feedback.begin(), feedback.end(), reference[k] - half_period);
        const auto last = std::lower_bound(feedback.begin(), feedback.end(), reference[k] + half_period);
        if (last - first != 1 || last == feedback.end()) {
            ++errors;
            continue;
        }
        // the output buffer and the TSPC divider follow the same tile-clock edge with nearly equal delays, so an
        // output edge can sit within a picosecond of either side of a feedback edge; the window of one feedback
        // cycle therefore opens half a tile period before the output edge nearest the feedback edge
        const double span = *last - *first;
        const double tile_period = span / static_cast<double>(ratio);
        double open = *first;
        if (!output.empty()) {
            const double anchor = output[nearest_index(output, *first)];
            if (std::abs(anchor - *first) < 0.5 * tile_period)
                open = anchor - 0.5 * tile_period;
        }
        const auto from = std::lower_bound(output.begin(), output.end(), open);
        const auto to = std::lower_bound(output.begin(), output.end(), open + span);
        if (static_cast<std::size_t>(to - from) != ratio)
            ++errors;
    }
    return errors;
}

namespace {

struct SmoothedFrequency {
    std::vector<double> time, hz;
};

SmoothedFrequency smoothed_frequency(const std::vector<double>& edges, std::size_t cycles, const char* what)
{
    require_sorted(edges, std::string(what) + " edges");
    SmoothedFrequency result;
    for (std::size_t i = 0; i + cycles < edges.size(); ++i) {
        const double span = edges[i + cycles] - edges[i];
        if (!(span > 0))
            fail(std::string("peak_frequency_shift_pct: two ") + what + " edges at the same time");
        result.time.push_back(0.5 * (edges[i] + edges[i + cycles]));
        result.hz.push_back(static_cast<double>(cycles) / span);
    }
    return result;
}

}  // namespace

double peak_frequency_shift_pct(const std::vector<double>& edges, double reference_hz, double from,
                                std::size_t cycles)
{
    if (cycles == 0)
        fail("peak_frequency_shift_pct: at least one cycle must be averaged");
    if (!(reference_hz > 0) || !std::isfinite(reference_hz))
        fail("peak_frequency_shift_pct: the reference frequency " + text(reference_hz) + " is not positive");
    const SmoothedFrequency run = smoothed_frequency(edges, cycles, "run");

    double peak = -1;
    std::size_t compared = 0;
    for (std::size_t i = 0; i < run.time.size(); ++i) {
        if (run.time[i] < from)
            continue;
        peak = std::max(peak, std::abs(run.hz[i] / reference_hz - 1) * 100);
        ++compared;
    }
    if (compared < 2 * cycles)
        fail("peak_frequency_shift_pct: only " + text(compared) + " averaged periods after " + text(from) + " s");
    return peak;
}

std::string with_temperature(const std::string& header, double temp_c)
{
    std::istringstream in(header);
    std::ostringstream out;
    std::string line;
    int found = 0;
    while (std::getline(in, line)) {
        if (line.rfind(".temp", 0) == 0) {
            std::ostringstream value;
            value << ".temp " << temp_c;
            line = value.str();
            ++found;
        }
        out << line << "\n";
    }
    if (found != 1)
        fail("with_temperature: the header holds " + std::to_string(found) + " .temp lines, not one");
    return out.str();
}

ChargeLine fit_charge_line(const std::vector<double>& offsets_s, const std::vector<double>& charges_c)
{
    const std::size_t count = offsets_s.size();
    if (count != charges_c.size())
        fail("fit_charge_line: " + text(count) + " offsets but " + text(charges_c.size()) + " charges");
    if (count < 3)
        fail("fit_charge_line: " + text(count) + " points, at least 3 are needed for a residual");
    double mean_offset = 0, mean_charge = 0;
    for (std::size_t i = 0; i < count; ++i) {
        if (!std::isfinite(offsets_s[i]) || !std::isfinite(charges_c[i]))
            fail("fit_charge_line: point " + text(i) + " is not finite");
        mean_offset += offsets_s[i] / count;
        mean_charge += charges_c[i] / count;
    }
    double spread = 0, covariance = 0;
    for (std::size_t i = 0; i < count; ++i) {
        spread += (offsets_s[i] - mean_offset) * (offsets_s[i] - mean_offset);
        covariance += (offsets_s[i] - mean_offset) * (charges_c[i] - mean_charge);
    }
    if (!(spread > 0))
        fail("fit_charge_line: every point has the same offset");
    const double slope = covariance / spread;
    if (!(slope > 0))
        fail("fit_charge_line: the charge does not rise with the feedback offset (slope " + text(slope) + " A)");

    ChargeLine line{mean_offset - mean_charge / slope, slope, 0.0};
    for (std::size_t i = 0; i < count; ++i) {
        const double residual = charges_c[i] - mean_charge - slope * (offsets_s[i] - mean_offset);
        line.worst_residual_s = std::max(line.worst_residual_s, std::abs(residual) / slope);
    }
    return line;
}

double worst_signed(const std::vector<double>& values)
{
    if (values.empty())
        fail("worst_signed: no values");
    double worst = values.front();
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (!std::isfinite(values[i]))
            fail("worst_signed: value " + text(i) + " is not finite");
        if (std::abs(values[i]) > std::abs(worst))
            worst = values[i];
    }
    return worst;
}

int count_between(const std::vector<double>& edges, double from, double to)
{
    int count = 0;
    for (double edge : edges)
        count += edge > from && edge <= to;
    return count;
}

double offset_to_nearest(const std::vector<double>& edges, double t)
{
    double best = std::numeric_limits<double>::infinity();
    for (double edge : edges)
        if (std::abs(t - edge) < std::abs(best))
            best = t - edge;
    return best;
}

RatioSteps check_ratio_steps(const std::vector<double>& clk, const std::vector<double>& fb, double from,
                             const std::vector<double>& launches, const std::vector<int>& words)
{
    if (launches.size() != words.size())
        fail("check_ratio_steps: " + text(launches.size()) + " launches but " + text(words.size()) + " words");
    RatioSteps result;
    std::vector<int> lengths;
    std::vector<double> starts;
    for (std::size_t k = 0; k + 1 < fb.size(); ++k) {
        if (fb[k] < from)
            continue;
        const int count = count_between(clk, fb[k], fb[k + 1]);
        starts.push_back(fb[k]);
        lengths.push_back(count);
        result.wrong_cycles += count != 7 && count != 8;
    }
    for (std::size_t j = 0; j < launches.size(); ++j) {
        const double until = j + 1 < launches.size() ? launches[j + 1] : fb.back();
        bool seen = false;
        for (std::size_t k = 0; k < starts.size(); ++k)
            seen = seen || (starts[k] > launches[j] && starts[k] < until && lengths[k] == words[j]);
        result.missing_steps += !seen;
    }
    return result;
}

FrequencyDrift frequency_drift(const std::vector<std::vector<double>>& first_hz,
                               const std::vector<std::vector<double>>& second_hz)
{
    if (first_hz.empty() || first_hz.size() != second_hz.size())
        fail("frequency_drift: " + text(first_hz.size()) + " and " + text(second_hz.size()) + " bands");
    FrequencyDrift drift;
    for (std::size_t band = 0; band < first_hz.size(); ++band) {
        const auto& first = first_hz[band];
        const auto& second = second_hz[band];
        if (first.empty() || first.size() != second.size())
            fail("frequency_drift: band " + text(band) + " holds " + text(first.size()) + " and " +
                 text(second.size()) + " points");
        double band_worst = 0.0;
        for (std::size_t point = 0; point < first.size(); ++point) {
            if (!std::isfinite(first[point]) || !std::isfinite(second[point]) || first[point] <= 0 ||
                second[point] <= 0)
                fail("frequency_drift: band " + text(band) + " point " + text(point) + " is not a frequency");
            const double change =
                (std::max(first[point], second[point]) / std::min(first[point], second[point]) - 1) * 100;
            band_worst = std::max(band_worst, change);
            if (change > drift.worst_pct) {
                drift.worst_pct = change;
                drift.band = band;
                drift.point = point;
            }
        }
        drift.band_pct.push_back(band_worst);
    }
    return drift;
}

namespace {

constexpr double widest_step_decades = 1.0 / 20;

void check_spectrum(const std::vector<double>& hz, const std::vector<double>& density, const std::string& caller)
{
    if (hz.size() < 2 || density.size() != hz.size())
        fail(caller + ": " + text(hz.size()) + " frequencies and " + text(density.size()) + " densities");
    for (std::size_t k = 0; k < hz.size(); ++k) {
        if (!std::isfinite(hz[k]) || !(hz[k] > 0) || (k > 0 && !(hz[k] > hz[k - 1])))
            fail(caller + ": frequency " + text(hz[k]) + " Hz at point " + text(k) + " is not positive and rising");
        if (!std::isfinite(density[k]) || density[k] < 0)
            fail(caller + ": density " + text(density[k]) + " at " + text(hz[k]) + " Hz is negative or not a number");
    }
}

// integral of S from x to y inside the segment [fa, fb], S = sa (f / fa)^slope there; a segment with a zero end is
// taken as linear, since no power law passes through zero
double segment_power(double fa, double fb, double sa, double sb, double x, double y)
{
    if (sa <= 0 || sb <= 0) {
        auto at = [&](double f) { return sa + (sb - sa) * (f - fa) / (fb - fa); };
        return 0.5 * (at(x) + at(y)) * (y - x);
    }
    const double slope = std::log(sb / sa) / std::log(fb / fa);
    const double b = slope + 1;
    // the integral of sa fa u^(b - 1) du from x / fa to y / fa, written with expm1 so that b near 0 (1/f) stays exact
    auto from_fa = [&](double f) {
        const double span = std::log(f / fa);
        return std::abs(b * span) < 1e-12 ? span : std::expm1(b * span) / b;
    };
    return sa * fa * (from_fa(y) - from_fa(x));
}

}  // namespace

double integrated_power(const std::vector<double>& hz, const std::vector<double>& density, double low_hz,
                        double high_hz)
{
    check_spectrum(hz, density, "integrated_power");
    if (!(low_hz > 0) || !(high_hz > low_hz))
        fail("integrated_power: the band " + text(low_hz) + " to " + text(high_hz) + " Hz is empty");
    if (hz.front() > low_hz * (1 + 1e-9) || hz.back() < high_hz * (1 - 1e-9))
        fail("integrated_power: the sweep from " + text(hz.front()) + " to " + text(hz.back()) +
             " Hz does not cover the band " + text(low_hz) + " to " + text(high_hz) + " Hz");

    double power = 0;
    for (std::size_t k = 1; k < hz.size(); ++k) {
        const double x = std::max(hz[k - 1], low_hz), y = std::min(hz[k], high_hz);
        if (!(y > x))
            continue;
        // ngspice prints frequencies to a few digits, so the step may read a hair over its nominal size
        if (std::log10(hz[k] / hz[k - 1]) > widest_step_decades * (1 + 1e-4))
            fail("integrated_power: the step from " + text(hz[k - 1]) + " to " + text(hz[k]) +
                 " Hz is wider than 1/20 decade");
        power += segment_power(hz[k - 1], hz[k], density[k - 1] * density[k - 1], density[k] * density[k], x, y);
    }
    return power;
}

double integrated_rms(const std::vector<double>& hz, const std::vector<double>& density, double low_hz,
                      double high_hz)
{
    return std::sqrt(integrated_power(hz, density, low_hz, high_hz));
}

double density_at(const std::vector<double>& hz, const std::vector<double>& density, double f)
{
    check_spectrum(hz, density, "density_at");
    if (!(f >= hz.front() * (1 - 1e-9)) || !(f <= hz.back() * (1 + 1e-9)))
        fail("density_at: " + text(f) + " Hz is outside the sweep from " + text(hz.front()) + " to " +
             text(hz.back()) + " Hz");
    const std::size_t k = std::min<std::size_t>(
        std::max<std::size_t>(static_cast<std::size_t>(std::lower_bound(hz.begin(), hz.end(), f) - hz.begin()), 1),
        hz.size() - 1);
    const double fa = hz[k - 1], fb = hz[k], da = density[k - 1], db = density[k];
    if (da <= 0 || db <= 0)
        return da + (db - da) * (f - fa) / (fb - fa);
    return da * std::pow(db / da, std::log(f / fa) / std::log(fb / fa));
}

namespace {

// the device of an output noise column, less its "onoise." or "onoise_" prefix; empty for other columns
std::string noise_device(const std::string& column)
{
    const std::string prefix = "onoise";
    if (column.rfind(prefix, 0) != 0 || column.size() <= prefix.size() + 1)
        return "";
    const char separator = column[prefix.size()];
    if (separator != '.' && separator != '_')
        return "";
    return column.substr(prefix.size() + 1);
}

std::vector<std::string> dotted(const std::string& name)
{
    std::vector<std::string> parts;
    std::size_t start = 0;
    for (std::size_t at; (at = name.find('.', start)) != std::string::npos; start = at + 1)
        parts.push_back(name.substr(start, at - start));
    parts.push_back(name.substr(start));
    return parts;
}

// the instance that holds a device: ngspice names a device inside subcircuits as its letter, the instance path and
// its own name (m.xregulator.xn1.msky130_fd_pr__nfet_01v8), and every device of this project sits inside a kit
// subcircuit, whose path is the instance
std::string noise_instance(const std::string& device, const std::string& column)
{
    const std::vector<std::string> parts = dotted(device);
    for (const std::string& part : parts)
        if (part.empty())
            fail("noise_contributors: the column '" + column + "' has an empty part in its name");
    if (parts.size() == 1)
        return device;
    if (parts.front().size() != 1 || parts.size() < 3)
        fail("noise_contributors: the column '" + column + "' names no instance in the form letter.path.device");
    std::string instance = parts[1];
    for (std::size_t k = 2; k + 1 < parts.size(); ++k)
        instance += "." + parts[k];
    return instance;
}

}  // namespace

NoiseBudget noise_contributors(const Table& noise, double low_hz, double high_hz)
{
    NoiseBudget budget;
    budget.total_v2 = integrated_power(noise.time, noise.column("onoise_spectrum"), low_hz, high_hz);
    if (!(budget.total_v2 > 0))
        fail("noise_contributors: no output noise in the band");

    // a device's total, and its own sources beside it as the total's name and one more part after '.' or '_'
    std::vector<std::string> devices;
    for (std::size_t i = 1; i < noise.names.size(); ++i) {
        const std::string& name = noise.names[i];
        if (name == "onoise_spectrum" || name == "inoise_spectrum")
            continue;
        if (noise_device(name).empty())
            fail("noise_contributors: the column '" + name + "' is no output noise source");
        devices.push_back(name);
    }
    std::sort(devices.begin(), devices.end());
    auto is_source_of_another = [&](const std::string& name) {
        const std::size_t cut = name.find_last_of("._");
        return cut != std::string::npos && std::binary_search(devices.begin(), devices.end(), name.substr(0, cut));
    };

    std::vector<NoiseSource> sources;
    for (const std::string& name : devices) {
        if (is_source_of_another(name))
            continue;
        const std::string instance = noise_instance(noise_device(name), name);
        const double power = integrated_power(noise.time, noise.column(name), low_hz, high_hz);
        auto found = std::find_if(sources.begin(), sources.end(),
                                  [&](const NoiseSource& source) { return source.instance == instance; });
        if (found == sources.end())
            sources.push_back({instance, power, 0.0});
        else
            found->power_v2 += power;
    }

    double sum = 0;
    for (NoiseSource& source : sources) {
        source.share_pct = source.power_v2 / budget.total_v2 * 100;
        sum += source.power_v2;
    }
    budget.accounted_pct = sum / budget.total_v2 * 100;
    if (std::abs(budget.accounted_pct - 100) > 2)
        fail("noise_contributors: the instances add up to " + text(budget.accounted_pct) +
             " % of the output noise power, so a source is missed or counted twice");
    std::sort(sources.begin(), sources.end(), [](const NoiseSource& a, const NoiseSource& b) {
        return a.power_v2 != b.power_v2 ? a.power_v2 > b.power_v2 : a.instance < b.instance;
    });
    budget.sources = sources;
    return budget;
}

}  // namespace lentick
