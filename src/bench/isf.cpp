#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <numeric>

#include "bench/jitter.hpp"

namespace lentick {

namespace {

constexpr int default_kicks = 20;

// Each shift is read on `window_edges` edges of every node and direction before the kick and on as many after it,
// once `settle_edges` have passed. The ring's own phase settles within two cycles of a kick, but the regulator then
// rings at about 90 MHz and moves the phase for longer, whether the kick's charge returns through ground or vreg.
// Scratch runs with kicks 30 cycles apart put the shift read after 16 edges within 4 % rms of the one read after 24
// to 26 at tt (Impulse sensitivity of the ring, "Settling").
constexpr int settle_edges = 16;
constexpr int window_edges = 4;
constexpr int cycles_per_kick = settle_edges + window_edges;

// The regulator's start rings as well. On the same windows the kickless ring shows an apparent shift under 50 fs,
// a tenth of the shifts' rms, after 48 cycles at tt and slow.
constexpr int quiet_cycles = 48;
constexpr int settle_check_cycles = 16;
constexpr double settle_check_v = 1e-3;

// The ring draws 2.0 pC a cycle from vreg at the tt lock point, 335 fC a node with the buffers and crowbar current
// counted, and b0's own devices and wiring come to about 200 fF, a swing of about 250 fC at 1.22 V. 2 fC, under 1 %
// of it, keeps the shift linear within 2 % (isf-check doubles it) and still moves the edges by about 0.5 ps rms, a
// hundred times the scatter of an edge about its line at 200 steps a cycle (5 fs at tt).
constexpr double default_charge_c = 2e-15;
constexpr double kick_width_cycles = 0.01;

constexpr int bias_points = 12;

// a shift read one edge earlier may differ from the final one by this share of the run's rms shift
constexpr double settle_tolerance = 0.10;

// isf-check: a doubled charge must double the shift, and b2 must repeat b0's function at its own place
constexpr double linearity_tolerance = 0.03;
constexpr double node_tolerance = 0.05;

const char* const node_names[ring_nodes] = {"b0", "b1", "b2", "b3", "b4", "b5"};

std::string text(double value, const char* format = "%.4g") {
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, format, value);
    return buffer;
}

// least squares by the normal equations, for a handful of unknowns
std::vector<double> least_squares(const std::vector<std::vector<double>>& rows, const std::vector<double>& values,
                                  const std::string& what) {
    const std::size_t n = rows.front().size();
    std::vector<std::vector<double>> a(n, std::vector<double>(n + 1, 0.0));
    for (std::size_t r = 0; r < rows.size(); ++r)
        for (std::size_t i = 0; i < n; ++i) {
            for (std::size_t j = 0; j < n; ++j) a[i][j] += rows[r][i] * rows[r][j];
            a[i][n] += rows[r][i] * values[r];
        }
    for (std::size_t col = 0; col < n; ++col) {
        std::size_t pivot = col;
        for (std::size_t r = col + 1; r < n; ++r)
            if (std::abs(a[r][col]) > std::abs(a[pivot][col])) pivot = r;
        if (!(std::abs(a[pivot][col]) > 1e-12 * std::abs(a[col][col]) + 1e-300))
            throw MeasureError(what + ": the fit is singular");
        std::swap(a[col], a[pivot]);
        for (std::size_t r = 0; r < n; ++r) {
            if (r == col) continue;
            const double factor = a[r][col] / a[col][col];
            for (std::size_t j = col; j <= n; ++j) a[r][j] -= factor * a[col][j];
        }
    }
    std::vector<double> solution(n);
    for (std::size_t i = 0; i < n; ++i) {
        solution[i] = a[i][n] / a[i][i];
        if (!std::isfinite(solution[i])) throw MeasureError(what + ": the fit gives no finite value");
    }
    return solution;
}

struct WindowFit {
    double shift_s = 0.0;
    double period_s = 0.0;
};

// Edges at indices [before, before + count) and [after, after + count) of one series, fitted with an intercept for
// each window, a common period and an alternation of even and odd cycles, which the divide-by-2 load puts on every
// edge. With windows of equal length a period that drifts steadily cancels out of the shift.
WindowFit fit_windows(const std::vector<double>& edges, std::size_t before, std::size_t after, std::size_t count,
                      const std::string& what) {
    std::vector<std::vector<double>> rows;
    std::vector<double> values;
    for (int side = 0; side < 2; ++side)
        for (std::size_t k = 0; k < count; ++k) {
            const std::size_t index = (side == 0 ? before : after) + k;
            const double cycle = double(index) - double(before);
            rows.push_back({side == 0 ? 1.0 : 0.0, side == 1 ? 1.0 : 0.0, cycle, index % 2 ? -1.0 : 1.0});
            values.push_back(edges[index] - edges[before]);
        }
    const auto fit = least_squares(rows, values, what);
    return {fit[1] - fit[0], fit[2]};
}

double interpolate(const Table& table, const std::vector<double>& value, double t) {
    const auto at = std::upper_bound(table.time.begin(), table.time.end(), t);
    if (at == table.time.begin() || at == table.time.end())
        throw MeasureError(table.path + ": no sample around " + text(t * 1e9) + " ns");
    const std::size_t after = std::size_t(at - table.time.begin()), before = after - 1;
    const double span = table.time[after] - table.time[before];
    const double fraction = span > 0 ? (t - table.time[before]) / span : 0.0;
    return value[before] + fraction * (value[after] - value[before]);
}

double root_mean_square(const std::vector<double>& values) {
    double sum = 0;
    for (double v : values) sum += v * v;
    return std::sqrt(sum / double(values.size()));
}

double mean_of(const std::vector<double>& values) {
    return std::accumulate(values.begin(), values.end(), 0.0) / double(values.size());
}

// mean of f^p over the cycle, by the trapezoid rule on phases sorted within [0, 1) and joined across the wrap
double over_cycle(const std::vector<double>& phase, const std::vector<double>& f, int power) {
    double sum = 0;
    for (std::size_t k = 0; k < phase.size(); ++k) {
        const std::size_t next = (k + 1) % phase.size();
        const double span = phase[next] - phase[k] + (next == 0 ? 1.0 : 0.0);
        sum += 0.5 * span * (std::pow(f[k], power) + std::pow(f[next], power));
    }
    return sum;
}

struct QuietRing {
    double vreg_v = 0.0;
    double spread_v = 0.0;
    double period_s = 0.0;
    std::vector<double> b0;  // rising crossings of vreg / 2
    std::size_t last = 0;    // the latest of them before the end of the quiet cycles
};

// vreg over the ring cycles before `end_s`, which must stay within settle_check_v, and the ring's period there
QuietRing quiet_ring(const Table& table, double end_s, double nominal_period_s, const std::string& run) {
    QuietRing quiet;
    const auto& vreg = table.column("v(vreg)");
    quiet.vreg_v = time_average(table.time, vreg, end_s - settle_check_cycles * nominal_period_s, end_s);
    quiet.b0 = crossings(table.time, table.column("v(b0)"), 0.5 * quiet.vreg_v, Edge::rising);
    const std::size_t count = std::size_t(std::lower_bound(quiet.b0.begin(), quiet.b0.end(), end_s) - quiet.b0.begin());
    if (count < std::size_t(settle_check_cycles) + 2)
        throw MeasureError(run + ": b0 crosses vreg / 2 rising only " + std::to_string(count) + " times before " +
                           text(end_s * 1e9) + " ns, so the ring does not run near the lock point");
    quiet.last = count - 1;
    const std::size_t first = quiet.last - settle_check_cycles;
    double low = 0, high = 0;
    for (std::size_t i = first; i < quiet.last; ++i) {
        const double mean = time_average(table.time, vreg, quiet.b0[i], quiet.b0[i + 1]);
        low = i == first ? mean : std::min(low, mean);
        high = i == first ? mean : std::max(high, mean);
    }
    quiet.spread_v = high - low;
    if (quiet.spread_v > settle_check_v)
        throw MeasureError(run + ": vreg moved " + text(quiet.spread_v * 1e3) + " mV over the " +
                           std::to_string(settle_check_cycles) + " ring cycles before " + text(end_s * 1e9) +
                           " ns, more than " + text(settle_check_v * 1e3) + " mV, so the regulator has not settled");
    quiet.period_s = (quiet.b0[quiet.last] - quiet.b0[first]) / settle_check_cycles;
    return quiet;
}

void write_kicks(const std::string& folder, const std::string& node, const std::vector<double>& centres,
                 double charge_c, double width_s) {
    const double peak = 2 * charge_c / width_s;
    std::ofstream out(folder + "/kicks.sp");
    out << "* " << centres.size() << " triangles of " << charge_c << " C into " << node << ", " << width_s
        << " s wide\n";
    if (centres.empty()) out << "ikick 0 " << node << " 0\n";
    else {
        out << "ikick 0 " << node << " pwl(0 0";
        char point[160];
        for (double centre : centres) {
            std::snprintf(point, sizeof point, "\n+ %.9e 0 %.9e %.6e %.9e 0", centre - width_s / 2, centre, peak,
                          centre + width_s / 2);
            out << point;
        }
        out << ")\n";
    }
    if (!out) throw MeasureError("cannot write " + folder + "/kicks.sp");
}

// the kick of a run nearest a phase, which must lie within a fifth of the kicks' spacing
std::size_t nearest_phase(const ImpulseSensitivity& isf, double phase) {
    std::size_t nearest = 0;
    double distance = 1;
    for (std::size_t k = 0; k < isf.phase.size(); ++k) {
        const double gap = std::abs(std::remainder(isf.phase[k] - phase, 1.0));
        if (gap < distance) {
            distance = gap;
            nearest = k;
        }
    }
    if (distance > 0.2 / isf.kicks)
        throw MeasureError("the run on b" + std::to_string(isf.node) + " has no kick within " + text(0.2 / isf.kicks) +
                           " of a cycle of phase " + text(std::remainder(phase, 1.0)));
    return nearest;
}

}  // namespace

ImpulseSensitivity impulse_sensitivity(const Bench& bench, const LockPoint& lock, const std::string& run,
                                       const IsfSettings& settings) {
    if (settings.node < 0 || settings.node >= ring_nodes)
        throw MeasureError(run + ": no ring node b" + std::to_string(settings.node));
    if (!(lock.ring_hz > 0)) throw MeasureError(run + ": the lock point gives no ring frequency");
    ImpulseSensitivity result;
    result.node = settings.node;
    result.charge_c = settings.charge_c > 0 ? settings.charge_c : default_charge_c;
    result.kicks = settings.kicks > 0 ? settings.kicks : default_kicks;
    result.cycles_per_kick = cycles_per_kick;
    const int kicks = result.kicks;
    const Parameters point = {{"band", lock.band}, {"vctrl", lock.vctrl_v}, {"fring", lock.ring_hz}};
    const std::string node = node_names[settings.node];
    const double cpu_before = bench.cpu_seconds();

    // The quiet cycles are run on their own first, and the kicks are placed on the ring period that they show, so
    // that the phases stay evenly spread even where the ring runs 0.1 % off the lock point: over the run's 400
    // cycles that would add up to 0.4 of a cycle. The run with the kicks repeats the same cycles exactly.
    const double quiet_s = quiet_cycles / lock.ring_hz;
    Parameters quiet_point = point;
    quiet_point.push_back({"tstop", quiet_s});
    const std::string quiet_folder = bench.prepare("isf", run + "_quiet", quiet_point);
    write_kicks(quiet_folder, node, {}, result.charge_c, kick_width_cycles / lock.ring_hz);
    bench.execute(quiet_folder);
    const QuietRing start = quiet_ring(bench.waveforms(quiet_folder, "isf.dat"), quiet_s, 1.0 / lock.ring_hz,
                                       run + "_quiet");

    // run
    const double cycle_s = start.period_s, width_s = kick_width_cycles * cycle_s;
    std::vector<double> kick_s;
    for (int k = 0; k < kicks; ++k)
        kick_s.push_back(start.b0[start.last] +
                         (1 + k * cycles_per_kick + (k + 0.5) / kicks + settings.offset_cycles) * cycle_s);
    const double stop_s = kick_s.back() + (cycles_per_kick + 1) * cycle_s;
    Parameters kicked_point = point;
    kicked_point.push_back({"tstop", stop_s});
    const std::string folder = bench.prepare("isf", run, kicked_point);
    write_kicks(folder, node, kick_s, result.charge_c, width_s);
    bench.execute(folder);
    result.cpu_s = bench.cpu_seconds() - cpu_before;
    result.simulated_s = quiet_s + stop_s;
    const Table table = bench.waveforms(folder, "isf.dat");
    const auto& vreg = table.column("v(vreg)");

    // quiet cycles again, as the kicked run has them
    const double half_width = 0.5 * width_s;
    const QuietRing quiet = quiet_ring(table, kick_s.front() - half_width, cycle_s, run);
    if (quiet.b0.size() <= start.last)
        throw MeasureError(run + ": the kicked run has fewer quiet cycles than the quiet run");
    if (std::abs(quiet.b0[start.last] - start.b0[start.last]) > 1e-3 * cycle_s)
        throw MeasureError(run + ": b0's rising crossing at " + text(start.b0[start.last] * 1e9, "%.6f") +
                           " ns of the quiet run comes at " + text(quiet.b0[start.last] * 1e9, "%.6f") +
                           " ns in the kicked run, so the kicks are not where they were placed");
    result.vreg_v = quiet.vreg_v;
    result.ring_hz = 1.0 / quiet.period_s;
    const double level = 0.5 * result.vreg_v;
    const double cycle_start = quiet.b0[quiet.last - 1], cycle = quiet.b0[quiet.last] - cycle_start;
    const auto steps = std::upper_bound(table.time.begin(), table.time.end(), quiet.b0[quiet.last]) -
                       std::upper_bound(table.time.begin(), table.time.end(), quiet.b0[quiet.last - settle_check_cycles]);
    result.steps_per_cycle = int(std::lround(double(steps) / settle_check_cycles));
    std::printf("%s: %d kicks of %.3g fC into %s, %.1f ns simulated (%.1f ns quiet run), %.1f CPU s\n", run.c_str(),
                kicks, result.charge_c * 1e15, node.c_str(), result.simulated_s * 1e9, quiet_s * 1e9, result.cpu_s);
    std::printf("%s: ring %.2f MHz (lock point %.2f MHz) at %d steps a cycle, vreg %.4f V within %.3f mV over the %d "
                "cycles before the first kick\n", run.c_str(), result.ring_hz / 1e6, lock.ring_hz / 1e6,
                result.steps_per_cycle, result.vreg_v, quiet.spread_v * 1e3, settle_check_cycles);

    // bias points over the last quiet cycle
    std::vector<const std::vector<double>*> nodes;
    for (const char* name : node_names) nodes.push_back(&table.column(std::string("v(") + name + ")"));
    for (int index = 0; index < bias_points; ++index) {
        const double phase = double(index) / bias_points, t = cycle_start + phase * cycle;
        NodeVoltages volts{};
        for (int n = 0; n < ring_nodes; ++n) volts[n] = interpolate(table, *nodes[n], t);
        volts[ring_nodes] = interpolate(table, vreg, t);
        result.bias_phase.push_back(phase);
        result.bias_volts.push_back(volts);
    }

    // every node's crossings both ways, each a series of its own
    std::vector<std::vector<double>> series;
    for (int n = 0; n < ring_nodes; ++n) {
        for (Edge edge : {Edge::rising, Edge::falling}) series.push_back(crossings(table.time, *nodes[n], level, edge));
        const auto& rises = series[2 * n];
        const auto after = std::lower_bound(rises.begin(), rises.end(), cycle_start);
        if (after == rises.end()) throw MeasureError(run + ": " + node_names[n] + " never rises after the quiet cycles");
        result.place[n] = std::fmod((*after - cycle_start) / cycle, 1.0);
    }

    // shift of each kick on every series, the period from the same windows
    struct Reading {
        double phase, shift_s, early_s, spread_s;
    };
    std::vector<Reading> readings;
    for (int k = 0; k < kicks; ++k) {
        const double opening = kick_s[k] - half_width, closing = kick_s[k] + half_width;
        const double next = k + 1 < kicks ? kick_s[k + 1] - half_width : table.time.back();
        const std::string what = run + ", kick " + std::to_string(k) + " at " + text(kick_s[k] * 1e9) + " ns";
        std::vector<double> shifts, early;
        double b0_period = 0;
        for (std::size_t s = 0; s < series.size(); ++s) {
            const auto& edges = series[s];
            const std::size_t before_end = std::size_t(std::lower_bound(edges.begin(), edges.end(), opening) - edges.begin());
            const std::size_t after_begin = std::size_t(std::upper_bound(edges.begin(), edges.end(), closing) - edges.begin());
            const std::size_t window = after_begin + settle_edges;
            if (before_end < std::size_t(window_edges) || window + window_edges > edges.size() ||
                edges[window + window_edges - 1] >= next)
                throw MeasureError(what + ": " + node_names[s / 2] + (s % 2 ? " falling" : " rising") + " gives " +
                                   std::to_string(std::lower_bound(edges.begin(), edges.end(), next) - edges.begin() -
                                                  std::ptrdiff_t(after_begin)) +
                                   " edges before the next kick, where " + std::to_string(cycles_per_kick) +
                                   " are needed; the ring runs at " + text(result.ring_hz / 1e6) +
                                   " MHz against the lock point's " + text(lock.ring_hz / 1e6) + " MHz");
            const std::size_t before = before_end - window_edges;
            const WindowFit fit = fit_windows(edges, before, window, window_edges, what);
            shifts.push_back(fit.shift_s);
            early.push_back(fit_windows(edges, before, window - 1, window_edges, what).shift_s);
            if (s == 0) b0_period = fit.period_s;
        }
        const auto& rises = series[0];
        const auto latest = std::lower_bound(rises.begin(), rises.end(), kick_s[k]);
        if (latest == rises.begin()) throw MeasureError(what + ": no rising b0 crossing before it");
        const double phase = (kick_s[k] - *(latest - 1)) / b0_period;
        if (!(phase >= 0 && phase < 1.02))
            throw MeasureError(what + ": phase " + text(phase) + " lies outside the cycle");
        const double shift = mean_of(shifts);
        double spread = 0;
        for (double value : shifts) spread = std::max(spread, std::abs(value - shift));
        readings.push_back({std::fmod(phase, 1.0), shift, mean_of(early), spread});
    }

    // settling against the run's own rms shift
    std::vector<double> all;
    for (const auto& reading : readings) all.push_back(reading.shift_s);
    const double rms = root_mean_square(all);
    if (!(rms > 0)) throw MeasureError(run + ": the kicks moved no edge");
    double worst_drift = 0, worst_spread = 0;
    for (std::size_t k = 0; k < readings.size(); ++k) {
        const double drift = std::abs(readings[k].shift_s - readings[k].early_s);
        worst_drift = std::max(worst_drift, drift);
        worst_spread = std::max(worst_spread, readings[k].spread_s);
        if (drift > settle_tolerance * rms)
            throw MeasureError(run + ", kick " + std::to_string(k) + ": the shift read one edge earlier differs by " +
                               text(drift * 1e15) + " fs, more than " + text(100 * settle_tolerance) + " % of the " +
                               text(rms * 1e15) + " fs rms shift, so it has not settled after " +
                               std::to_string(settle_edges) + " edges");
    }
    std::printf("%s: shift rms %.1f fs; a window one edge earlier moves it by %.1f fs at most, and the 12 edge series "
                "differ from their mean by %.1f fs at most\n", run.c_str(), rms * 1e15, worst_drift * 1e15,
                worst_spread * 1e15);

    std::sort(readings.begin(), readings.end(), [](const Reading& a, const Reading& b) { return a.phase < b.phase; });
    for (const auto& reading : readings) {
        result.phase.push_back(reading.phase);
        result.shift_s_per_c.push_back(reading.shift_s / result.charge_c);
    }
    result.rms_s_per_c = std::sqrt(over_cycle(result.phase, result.shift_s_per_c, 2));
    result.mean_s_per_c = over_cycle(result.phase, result.shift_s_per_c, 1);
    return result;
}

int isf_check(const Bench& bench) {
    const LockPoint lock = lock_point(bench, bench.root + "/tests/cases/model/tt.params");

    // default run
    const ImpulseSensitivity base = impulse_sensitivity(bench, lock, "isf_b0");
    std::printf("isf_b0: %d kicks, %d cycles a kick, %d steps a cycle, %.1f ns simulated, %.1f CPU s\n", base.kicks,
                base.cycles_per_kick, base.steps_per_cycle, base.simulated_s * 1e9, base.cpu_s);
    std::printf("isf_b0: rms %.4g s/C, mean %.4g s/C over the cycle\n",
                std::sqrt(over_cycle(base.phase, base.shift_s_per_c, 2)), over_cycle(base.phase, base.shift_s_per_c, 1));
    for (std::size_t k = 0; k < base.phase.size(); ++k)
        std::printf("isf_b0: phase %.4f shift %.4g s/C\n", base.phase[k], base.shift_s_per_c[k]);
    if (bench.corner != "tt") {
        std::printf("corner %s: the lock point is the tt case's, so only the default run is made here, for its "
                    "price\n", bench.corner.c_str());
        return 0;
    }
    bool passed = true;

    // charge doubled, at the phases of the largest shift either way
    IsfSettings doubled;
    doubled.charge_c = 2 * base.charge_c;
    const ImpulseSensitivity twice = impulse_sensitivity(bench, lock, "isf_b0_double", doubled);
    const auto& shifts = base.shift_s_per_c;
    const std::size_t highest = std::size_t(std::max_element(shifts.begin(), shifts.end()) - shifts.begin());
    const std::size_t lowest = std::size_t(std::min_element(shifts.begin(), shifts.end()) - shifts.begin());
    for (std::size_t k : {highest, lowest}) {
        const std::size_t same = nearest_phase(twice, base.phase[k]);
        const double ratio = twice.shift_s_per_c[same] * twice.charge_c / (shifts[k] * base.charge_c);
        const bool met = std::abs(ratio / 2 - 1) <= linearity_tolerance;
        passed = passed && met;
        std::printf("charge doubled at phase %.4f: shift %.4g ps against %.4g ps, ratio %.4f (2 within %.0f %%): %s\n",
                    base.phase[k], twice.shift_s_per_c[same] * twice.charge_c * 1e12, shifts[k] * base.charge_c * 1e12,
                    ratio, 100 * linearity_tolerance, met ? "met" : "NOT MET");
    }
    std::printf("charge doubled: rms ratio of the shift per coulomb %.4f over every phase\n",
                root_mean_square(twice.shift_s_per_c) / root_mean_square(shifts));

    // b2, its kicks following its place in the ring
    IsfSettings other;
    other.node = 2;
    other.offset_cycles = base.place[2];
    const ImpulseSensitivity moved = impulse_sensitivity(bench, lock, "isf_b2", other);
    double difference = 0;
    for (std::size_t k = 0; k < base.phase.size(); ++k)
        difference += std::pow(moved.shift_s_per_c[nearest_phase(moved, base.phase[k] + base.place[2])] - shifts[k], 2);
    const double rms_ratio = root_mean_square(moved.shift_s_per_c) / root_mean_square(shifts);
    const double relative = std::sqrt(difference / double(shifts.size())) / root_mean_square(shifts);
    const bool node_met = std::abs(rms_ratio - 1) <= node_tolerance && relative <= node_tolerance;
    passed = passed && node_met;
    std::printf("b2 against b0 moved by b2's place (%.4f of a cycle): rms ratio %.4f, rms difference %.1f %% of b0's "
                "rms (each within %.0f %%): %s\n", base.place[2], rms_ratio, 100 * relative, 100 * node_tolerance,
                node_met ? "met" : "NOT MET");

    // make isf-check fails on an error line, not on the exit status
    if (!passed) throw MeasureError("the impulse sensitivity check failed, see the lines above");
    std::printf("isf check: passed\n");
    return 0;
}

}  // namespace lentick
