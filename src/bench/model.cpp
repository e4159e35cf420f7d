#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "bench/driver.hpp"
#include "bench/jitter.hpp"
#include "bench/loop_runs.hpp"
#include "model/loop.hpp"
#include "model/parameters.hpp"
#include "model/spur.hpp"

namespace fs = std::filesystem;

namespace lentick {

namespace {

constexpr double pi = 3.14159265358979323846;

// ladder taps as fractions of vdd, and the nominal control window
constexpr double low_fraction = 0.70 / 1.80;
constexpr double mid_fraction = 1.00 / 1.80;
constexpr double high_fraction = 1.30 / 1.80;
constexpr double window_low_v = 0.70;
constexpr double window_high_v = 1.30;

// ring sweep
constexpr int band_count = 8;
constexpr double largest_gap_v = 0.2;

// pump
constexpr int pump_codes[] = {1, 4, 8, 12, 16, 22, 31};
constexpr int pump_intervals = 8;
constexpr int load_code = 22;

// regulator and vctrl
constexpr int regulator_bands[] = {0, 7};

// divider chain
constexpr int latency_ratios[] = {6, 12};
constexpr double latency_stop_s = 90e-9;
constexpr double latency_retry_s = 40e-9;

// cml divider
constexpr double cml_lowest_hz = 250e6;
constexpr double cml_highest_hz = 2500e6;
constexpr double cml_centre_hz = 900e6;
constexpr int cml_bisections = 4;
constexpr std::size_t cml_judged_cycles = 20;

// pfd and preset
constexpr double preset_step_s = 100e-9;
constexpr double preset_stop_s = 400e-9;
constexpr double preset_band_v = 5e-3;

// spur runs: the largest static phase offset that phase_error_pump allows, each way, and three reference cycles of
// which the last two are read
constexpr double spur_bound_offset_s = 100e-12;
constexpr int spur_cycles = 3;
constexpr double spur_first_edge_s = 2e-9;

using Curve = RingCurve;

// the record of the run: every scalar goes to stdout as a figure and, where the model reads it, to params.txt
class Record {
public:
    void figure(const std::string& name, double value) {
        if (!names_.insert(name).second) throw MeasureError("the figure " + name + " is printed twice");
        print_figure(name, value);
    }
    bool has(const std::string& name) const { return names_.count(name) > 0; }

private:
    std::set<std::string> names_;
};

std::string run_name(const char* format, int a, double b = 0.0) {
    char name[48];
    std::snprintf(name, sizeof name, format, a, b);
    return name;
}

// span ends, ladder taps and, halving every gap wider than largest_gap_v, points between them
std::vector<double> sweep_points(double vlo, double vmid, double vhi) {
    std::vector<double> points = {std::min(window_low_v, vlo), vlo, vmid, vhi, std::max(window_high_v, vhi)};
    std::sort(points.begin(), points.end());
    std::vector<double> unique;
    for (double v : points)
        if (unique.empty() || v - unique.back() > 1e-3) unique.push_back(v);
    std::vector<double> filled = {unique.front()};
    for (std::size_t k = 1; k < unique.size(); ++k) {
        const double gap = unique[k] - unique[k - 1];
        const int pieces = static_cast<int>(std::ceil(gap / largest_gap_v - 1e-9));
        for (int piece = 1; piece < pieces; ++piece) filled.push_back(unique[k - 1] + gap * piece / pieces);
        filled.push_back(unique[k]);
    }
    return filled;
}

}  // namespace

// 16-cycle runs measured over their last 9 cycles, at about 60 % of the processor time of full runs; at tt they moved
// the lowest bandwidth from 2.61 to 2.72 MHz
constexpr std::size_t table_cycles = 16;

std::vector<RingCurve> measure_ring(const Bench& bench, const std::vector<double>& volts, const std::string& prefix) {
    std::vector<Curve> curves;
    for (int band = 0; band < band_count; ++band) {
        Curve curve;
        curve.band = band;
        for (std::size_t k = 0; k < volts.size(); ++k) {
            const std::string run = prefix + run_name("_band%d_%04.0f", band, volts[k] * 1000);
            RingPoint point{};
            if (k > 0) {
                const double last = curve.hz.back();
                point = ring_point_short(bench, band, volts[k], run, 0.9 * last,
                                         1.05 * last * std::exp(1.6 * (volts[k] - volts[k - 1])), table_cycles);
            } else if (band > 0) {
                const double above = curves.back().hz.front();
                point = ring_point_short(bench, band, volts[k], run,
                                         0.8 * above * (1 + 0.2857 * (band - 1)) / (1 + 0.2857 * band), 1.05 * above,
                                         table_cycles);
            } else {
                point = ring_point_short(bench, band, volts[k], run, table_cycles);
            }
            if (k > 0 && !(point.frequency_hz > curve.hz.back()))
                throw MeasureError(run + ": the ring frequency does not rise with vctrl");
            curve.vctrl.push_back(volts[k]);
            curve.hz.push_back(point.frequency_hz);
            curve.vreg.push_back(point.vreg_v);
            curve.current.push_back(point.current_a);
            std::printf("%s band %d at %.4f V: %.1f MHz, vreg %.4f V, %.3f mA\n", prefix.c_str(), band, volts[k],
                        point.frequency_hz / 1e6, point.vreg_v, point.current_a * 1e3);
        }
        curves.push_back(curve);
    }
    return curves;
}

namespace {

std::size_t point_at(const Curve& curve, double v) {
    for (std::size_t k = 0; k < curve.vctrl.size(); ++k)
        if (std::abs(curve.vctrl[k] - v) < 1e-6) return k;
    throw MeasureError("band " + std::to_string(curve.band) + " has no point at " + std::to_string(v) + " V");
}

// vreg on which a band runs at f, interpolated on ln f and held to the band's ends outside its reach
double vreg_at(const Curve& curve, double f) {
    if (f <= curve.hz.front()) return curve.vreg.front();
    if (f >= curve.hz.back()) return curve.vreg.back();
    std::size_t k = 1;
    while (curve.hz[k] < f) ++k;
    const double share = std::log(f / curve.hz[k - 1]) / std::log(curve.hz[k] / curve.hz[k - 1]);
    return curve.vreg[k - 1] + share * (curve.vreg[k] - curve.vreg[k - 1]);
}

// the band that reaches f closest to the middle of its curve, and its vreg there
double running_vreg(const std::vector<Curve>& curves, double f, double vmid) {
    double best = -1.0, distance = 1e9;
    for (const Curve& curve : curves) {
        if (f < curve.hz.front() || f > curve.hz.back()) continue;
        std::size_t k = 1;
        while (curve.hz[k] < f) ++k;
        const double share = std::log(f / curve.hz[k - 1]) / std::log(curve.hz[k] / curve.hz[k - 1]);
        const double v = curve.vctrl[k - 1] + share * (curve.vctrl[k] - curve.vctrl[k - 1]);
        if (std::abs(v - vmid) < distance) {
            distance = std::abs(v - vmid);
            best = vreg_at(curve, f);
        }
    }
    if (best < 0) throw MeasureError("no band reaches " + std::to_string(f / 1e6) + " MHz");
    return best;
}

std::vector<PumpRow> measure_pump(const Bench& bench, double vfrom, double vto, double vmid) {
    std::vector<PumpRow> rows;
    for (int code : pump_codes) {
        const auto sweep = pump_sweep(bench, code, vmid, vfrom, vto, pump_intervals, run_name("pump_code%02d", code));
        rows.insert(rows.end(), sweep.begin(), sweep.end());
    }
    return rows;
}

// the first rising feedback edge a reference period after the one before it, and the tile and ring clock edges
// that launched it
// The cml divider starts about 20 ns later at -40 C than at 25 C, so a run that ends before a full count is
// repeated once, longer.
double divider_latency(const Bench& bench, int ratio, double vbuf, double& tile_s) {
    const double fin = 2.0 * ratio * reference_hz;
    const double half = 0.5 * bench.vdd;
    std::string run = run_name("divider_n%02d", ratio);
    Table table;
    std::vector<double> feedback;
    std::size_t full = 0;
    for (double stop : {latency_stop_s, latency_stop_s + latency_retry_s}) {
        const std::string folder =
            bench.simulate("model_divider", run, {{"fin", fin}, {"vbuf", vbuf}, {"ratio", ratio}, {"tstop", stop}});
        table = bench.waveforms(folder, "divider.dat");
        feedback = crossings(table.time, table.column("v(fb)"), half, Edge::rising);
        try {
            full = full_count(feedback, run);
            break;
        } catch (const MeasureError&) {
            if (stop > latency_stop_s) throw;
            std::printf("%s: no full count within %.0f ns, repeated %.0f ns longer\n", run.c_str(), stop * 1e9,
                        latency_retry_s * 1e9);
            run += "_long";
        }
    }
    const double edge = feedback[full];
    const double tile = preceding_edge(crossings(table.time, table.column("v(tile)"), half, Edge::rising), edge);
    const double clock = preceding_edge(crossings(table.time, table.column("v(clk)"), 0.5 * vbuf, Edge::rising), tile);
    tile_s = tile - clock;
    return edge - clock;
}

// each input frequency on the lowest and the highest vreg at which a band reaches it, as the cml bench tries it;
// outside every band's reach both clip to the same end of the span, so the point runs once
class CmlSearch {
public:
    CmlSearch(const Bench& bench, const Curve& fastest, const Curve& slowest)
        : bench_(bench), fastest_(fastest), slowest_(slowest) {}

    bool divides(double fin) {
        std::vector<double> supplies = {vreg_at(fastest_, fin)};
        const double other = vreg_at(slowest_, fin);
        if (std::abs(other - supplies.front()) > 5e-3) supplies.push_back(other);
        for (double vbuf : supplies) {
            const std::string run = run_name("cml_%02d_f%.0f", runs_++, fin / 1e6);
            const std::string folder = simulate_cml(bench_, run, {{"fin", fin}, {"vbuf", vbuf}});
            const bool ok = cml_divides(bench_, bench_.waveforms(folder, "cml.dat"), vbuf, cml_judged_cycles);
            std::printf("cml divider at %.1f MHz, buffer on %.3f V: %s\n", fin / 1e6, vbuf, ok ? "divides" : "fails");
            if (!ok) return false;
        }
        return true;
    }

    // the sweep's end if it divides there, else a geometric bisection from the nearest frequency that divides
    double edge(double limit_hz, double ring_end_hz) {
        if (divides(limit_hz)) {
            std::printf("cml divider: divides out to the end of the sweep at %.1f MHz\n", limit_hz / 1e6);
            return limit_hz;
        }
        double good = ring_end_hz;
        if (!divides(good)) {
            good = cml_centre_hz;
            if (!divides(good)) throw MeasureError("the cml divider fails at the centre of its sweep");
        }
        double bad = limit_hz;
        for (int step = 0; step < cml_bisections; ++step) {
            const double middle = std::sqrt(good * bad);
            (divides(middle) ? good : bad) = middle;
        }
        return good;
    }

private:
    const Bench& bench_;
    const Curve& fastest_;
    const Curve& slowest_;
    int runs_ = 0;
};

// time after the step at which the node last left the band around its final value
double settling(const Table& table, const std::string& column, double from) {
    const auto& value = table.column(column);
    const double final_value = value.back();
    double settled = from;
    for (std::size_t i = 0; i < table.time.size(); ++i)
        if (table.time[i] >= from && std::abs(value[i] - final_value) > preset_band_v)
            settled = table.time[std::min(i + 1, table.time.size() - 1)];
    if (settled >= table.time.back()) throw MeasureError(table.path + ": " + column + " has not settled by the end of the run");
    return settled - from;
}

// The detector's deck is a plain deck of signoff's, so the corner's header and cells go in under its title line,
// where signoff puts them.
struct Thresholds {
    double min_s = 0.0, max_s = 0.0;
};

Thresholds measure_detector(const Bench& bench, const fs::path& deck) {
    std::ifstream netlist(bench.netlist);
    const std::string cells((std::istreambuf_iterator<char>(netlist)), std::istreambuf_iterator<char>());
    if (cells.find(".subckt pulse_detector ") == std::string::npos)
        throw MeasureError(bench.netlist + " holds no pulse_detector, so the model bench's cell list in "
                           "signoff/lentick.toml must name it");

    std::ifstream in(deck);
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    const auto title_end = text.find('\n');
    if (!in || title_end == std::string::npos) throw MeasureError("cannot read " + deck.string());
    text.insert(title_end + 1, ".include \"" + bench.header + "\"\n.include \"" + bench.netlist + "\"\n");
    for (std::size_t place; (place = text.find("$ROOT")) != std::string::npos;) text.replace(place, 5, bench.root);

    const fs::path folder = fs::path(bench.folder) / "detector";
    fs::create_directories(folder);
    std::ofstream(folder / "run.sp") << text;
    bench.execute(folder.string());

    std::ifstream log(folder / "run.log");
    const std::regex figure(R"(^\s*(threshold_min_ps|threshold_max_ps)\s*=\s*([-+0-9.eE]+)\s*$)");
    std::map<std::string, std::vector<double>> found;
    for (std::string line; std::getline(log, line);) {
        std::smatch match;
        if (std::regex_match(line, match, figure)) found[match[1]].push_back(std::stod(match[2]));
    }
    for (const char* name : {"threshold_min_ps", "threshold_max_ps"})
        if (found[name].size() != 1)
            throw MeasureError(folder.string() + "/run.log prints " + name + " " + std::to_string(found[name].size()) +
                               " times, not once");
    const Thresholds result{found["threshold_min_ps"].front() * 1e-12, found["threshold_max_ps"].front() * 1e-12};
    if (!(result.min_s > 0) || !(result.max_s >= result.min_s))
        throw MeasureError(folder.string() + ": thresholds of " + std::to_string(result.min_s * 1e12) + " and " +
                           std::to_string(result.max_s * 1e12) + " ps are not a range");
    return result;
}

// a column of a band's curve at v, on straight lines between its points
double along(const Curve& curve, const std::vector<double>& column, double v) {
    if (v < curve.vctrl.front() || v > curve.vctrl.back())
        throw MeasureError("band " + std::to_string(curve.band) + " was not swept at " + std::to_string(v) + " V");
    std::size_t k = 1;
    while (k + 1 < curve.vctrl.size() && curve.vctrl[k] < v) ++k;
    const double share = (v - curve.vctrl[k - 1]) / (curve.vctrl[k] - curve.vctrl[k - 1]);
    return column[k - 1] + share * (column[k] - column[k - 1]);
}

// first harmonic of the ripple on vctrl that a static phase offset leaves each reference cycle at the lock code,
// with the ramp of the offset's net charge taken out; a positive offset is a feedback edge behind the reference
double spur_ripple(const Bench& bench, const LockPoint& lock, const Curve& band, double offset_s, const std::string& run) {
    const double vreg = along(band, band.vreg, lock.vctrl_v), current = along(band, band.current, lock.vctrl_v);
    const std::string folder = bench.simulate("model_spur", run,
                                              {{"icp", lock.code},
                                               {"vlock", lock.vctrl_v},
                                               {"offset", offset_s},
                                               {"rring", vreg / current},
                                               {"cring", current / (vreg * lock.ring_hz)},
                                               {"cycles", spur_cycles}});
    const Table table = bench.waveforms(folder, "spur.dat");
    const double ripple = first_harmonic(table.time, table.column("v(vctrl)"), spur_first_edge_s + period_s - 1e-9,
                                         period_s, spur_cycles - 1);
    std::printf("%s: offset %.1f ps, ripple %.1f uV at 50 MHz\n", run.c_str(), offset_s * 1e12, ripple * 1e6);
    return ripple;
}

// the model's "name = number" lines go out as figures, and the whole of its output to model.log
void run_model(const Bench& bench, Record& record, const std::string& params) {
    const fs::path program = fs::path(bench.root) / "build" / "bin" / "lentick-model";
    if (!fs::exists(program))
        throw MeasureError(program.string() + " does not exist yet, so the model did not run on " + params);
    const std::string log = bench.folder + "/model.log";
    const std::string command = "cd '" + bench.root + "' && '" + program.string() + "' figures '" + params + "' > '" + log + "' 2>&1";
    const int status = std::system(command.c_str());

    std::ifstream in(log);
    const std::regex figure(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$)");
    std::string tail;
    for (std::string line; std::getline(in, line);) {
        std::smatch match;
        if (std::regex_match(line, match, figure)) {
            if (record.has(match[1])) throw MeasureError("the model prints " + match[1].str() + ", which the bench printed already");
            record.figure(match[1], std::stod(match[2]));
        } else {
            tail = line;
        }
    }
    if (status != 0 || !WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        const std::string how = WIFEXITED(status) ? "exit status " + std::to_string(WEXITSTATUS(status)) : "killed";
        throw MeasureError("the model failed (" + how + ", last line '" + tail + "'), see " + log);
    }
}

}  // namespace

int model_bench(const Bench& bench) {
    Record record;
    Lap lap(bench);
    const double vlo = low_fraction * bench.vdd, vmid = mid_fraction * bench.vdd, vhi = high_fraction * bench.vdd;
    const std::vector<double> volts = sweep_points(vlo, vmid, vhi);
    const double vfrom = volts.front(), vto = volts.back();

    // ring
    const std::vector<Curve> curves = measure_ring(bench, volts, "ring");
    double ring_low = 1e30, ring_high = 0.0;
    for (const Curve& curve : curves) {
        ring_low = std::min(ring_low, curve.hz.front());
        ring_high = std::max(ring_high, curve.hz.back());
    }
    record.figure("ring_points", static_cast<double>(volts.size() * curves.size()));
    record.figure("ring_low_mhz", ring_low / 1e6);
    record.figure("ring_high_mhz", ring_high / 1e6);
    record.figure("ring_cpu_s", lap());

    // pump
    const std::vector<PumpRow> pump = measure_pump(bench, vfrom, vto, vmid);
    double mismatch = 0.0;
    for (const PumpRow& row : pump) mismatch = std::max(mismatch, std::abs(row.up_a / row.down_a - 1) * 100);
    record.figure("pump_mismatch_pct", mismatch);
    record.figure("pump_cpu_s", lap());

    // pfd
    const PfdPulses pfd = pfd_pulses(bench, load_code, vmid);
    record.figure("pfd_up_ps", pfd.up_s * 1e12);
    record.figure("pfd_down_ps", pfd.down_s * 1e12);
    record.figure("pfd_reset_ps", pfd.reset_s() * 1e12);
    record.figure("pfd_cpu_s", lap());

    // regulator, the lower pole of the fastest and the slowest band
    double regulator_pole = 1e30;
    for (int band : regulator_bands) {
        const Curve& curve = curves[band];
        const double current = curve.current[point_at(curve, vmid)];
        const RegulatorResponse response =
            regulator_response(bench, band, vmid, current, run_name("regulator_band%d", band));
        regulator_pole = std::min(regulator_pole, response.pole_hz);
        record.figure("regulator_gain_band" + std::to_string(band), response.gain);
        record.figure("regulator_pole_band" + std::to_string(band) + "_mhz", response.pole_hz / 1e6);
    }
    record.figure("regulator_pole_mhz", regulator_pole / 1e6);

    // vctrl and the filter
    const FilterFit filter = vctrl_filter(bench, 0, load_code, vmid);
    record.figure("filter_r_kohm", filter.r_ohm / 1e3);
    record.figure("filter_c1_pf", filter.c1_f * 1e12);
    record.figure("vctrl_c_ff", filter.c2_f * 1e15);

    // the pump unit follows vdd over the filter's resistance, so Icp R holds 20 mV x vdd / 1.8 V at every corner
    double product_error = 0.0;
    const double unit_v = pump_unit_a * 8e3 * bench.vdd / 1.8;
    for (const PumpRow& row : pump)
        product_error = std::max({product_error, std::abs(row.up_a * filter.r_ohm / (row.code * unit_v) - 1) * 100,
                                  std::abs(row.down_a * filter.r_ohm / (row.code * unit_v) - 1) * 100});
    record.figure("pump_icp_r_error_pct", product_error);
    record.figure("small_signal_cpu_s", lap());

    // divider chain
    // the model takes one latency for every ratio, so the longer of the two goes to it
    double latency = 0.0;
    for (int ratio : latency_ratios) {
        const double fin = 2.0 * ratio * reference_hz;
        double tile_s = 0.0;
        const double vbuf = running_vreg(curves, fin, vmid);
        const double chain = divider_latency(bench, ratio, vbuf, tile_s);
        std::printf("divider chain at N = %d: ring buffer on %.3f V, tile %.1f ps and feedback %.1f ps after the ring clock\n",
                    ratio, vbuf, tile_s * 1e12, chain * 1e12);
        record.figure("divider_latency_n" + std::to_string(ratio) + "_ps", chain * 1e12);
        latency = std::max(latency, chain);
    }
    record.figure("divider_latency_ps", latency * 1e12);
    record.figure("divider_cpu_s", lap());

    // cml divider
    CmlSearch search(bench, curves.front(), curves.back());
    const double cml_low = search.edge(cml_lowest_hz, ring_low);
    const double cml_high = search.edge(cml_highest_hz, ring_high);
    record.figure("cml_low_mhz", cml_low / 1e6);
    record.figure("cml_high_mhz", cml_high / 1e6);
    record.figure("cml_cpu_s", lap());

    // preset
    const Table preset = bench.waveforms(
        bench.simulate("model_preset", "preset", {{"tstep", preset_step_s}, {"tstop", preset_stop_s}}), "preset.dat");
    const double preset_settle = std::max(settling(preset, "v(vctrl)", preset_step_s), settling(preset, "v(xfilt.c1top)", preset_step_s));
    record.figure("preset_settle_ns", preset_settle * 1e9);
    record.figure("preset_mid_error_mv", (value_at(preset, "v(vctrl)", preset_step_s) - vmid) * 1e3);
    record.figure("preset_high_error_mv", (preset.column("v(vctrl)").back() - vhi) * 1e3);
    record.figure("preset_cpu_s", lap());

    // detector
    const fs::path detector_deck = fs::path(bench.root) / "benches" / "detector.sp";
    const bool detector = fs::exists(detector_deck);
    Thresholds thresholds;
    if (detector) {
        thresholds = measure_detector(bench, detector_deck);
        record.figure("detector_min_ps", thresholds.min_s * 1e12);
        record.figure("detector_max_ps", thresholds.max_s * 1e12);
        record.figure("detector_cpu_s", lap());
    }

    // parameter file
    const std::string params = bench.folder + "/params.txt";
    std::ofstream out(params);
    char line[160];
    out << "# lentick loop model parameters, corner " << bench.corner << ", run "
        << fs::path(bench.folder).lexically_proximate(bench.root).string() << ", written by lentick-bench model\n";
    out << "corner " << bench.corner << "\n";
    std::snprintf(line, sizeof line, "vdd_v %.6g\nladder_v %.6g %.6g %.6g\n", bench.vdd, vlo, vmid, vhi);
    out << line;
    std::snprintf(line, sizeof line, "filter_r_ohm %.6g\nfilter_c1_f %.6g\nvctrl_c_f %.6g\n", filter.r_ohm, filter.c1_f, filter.c2_f);
    out << line;
    std::snprintf(line, sizeof line, "regulator_pole_hz %.6g\npfd_reset_s %.6g\ndivider_latency_s %.6g\n", regulator_pole,
                  pfd.reset_s(), latency);
    out << line;
    std::snprintf(line, sizeof line, "cml_range_hz %.6g %.6g\npreset_settle_s %.6g\n", cml_low, cml_high, preset_settle);
    out << line;
    // the lower threshold raises late sooner, which is the harder case for the quiet phase and for loss of lock
    if (detector) {
        std::snprintf(line, sizeof line, "detector_threshold_s %.6g\n", thresholds.min_s);
        out << line;
    } else {
        out << "# detector_threshold_s is missing because benches/detector.sp does not exist\n";
    }
    for (const Curve& curve : curves)
        for (std::size_t k = 0; k < curve.vctrl.size(); ++k) {
            std::snprintf(line, sizeof line, "band %d %.6g %.7g %.6g\n", curve.band, curve.vctrl[k], curve.hz[k], curve.current[k]);
            out << line;
        }
    for (const PumpRow& row : pump) {
        std::snprintf(line, sizeof line, "pump %d %.6g %.6g %.6g\n", row.code, row.vctrl, row.up_a, row.down_a);
        out << line;
    }
    out.close();
    if (!out) throw MeasureError("cannot write " + params);
    record.figure("measure_cpu_s", bench.cpu_seconds());

    if (!detector) {
        record.figure("cpu_s", bench.cpu_seconds());
        throw MeasureError(detector_deck.string() + " does not exist yet, so the detector threshold is not measured; " +
                           params + " holds every other block measurement and the model did not run");
    }

    // model
    try {
        run_model(bench, record, params);
    } catch (const MeasureError&) {
        record.figure("cpu_s", bench.cpu_seconds());
        throw;
    }
    record.figure("model_run_cpu_s", lap());

    // lock point of a 600 MHz tile clock
    const LockPoint lock = lock_point(bench, params);
    const Curve& band = curves.at(lock.band);
    record.figure("lock_band", lock.band);
    record.figure("lock_code", lock.code);
    record.figure("lock_vctrl_v", lock.vctrl_v);

    // pfd and pump at the lock code
    const PfdPulses on = pfd_pulses(bench, lock.code, lock.vctrl_v, "pfd_lock");
    const auto rows = pump_sweep(bench, lock.code, lock.vctrl_v, lock.vctrl_v - 0.02, lock.vctrl_v + 0.02, 2, "pump_lock");
    if (rows.size() != 3 || std::abs(rows[1].vctrl - lock.vctrl_v) > 1e-6)
        throw MeasureError("the pump run at the lock code gives no row at the lock vctrl");
    const double up = rows[1].up_a, down = rows[1].down_a;
    const double nominal_s = on.reset_s() * (down - up) / (down > up ? up : down);
    record.figure("lock_on_time_ps", on.reset_s() * 1e12);
    record.figure("lock_pump_mismatch_pct", (up / down - 1) * 100);
    record.figure("lock_cpu_s", lap());

    // reference spur, bounded at the largest offset that phase_error_pump allows, and at the pump's own offset
    const double ripple_bound = std::max(spur_ripple(bench, lock, band, spur_bound_offset_s, "spur_late"),
                                         spur_ripple(bench, lock, band, -spur_bound_offset_s, "spur_early"));
    const double ripple_nominal = spur_ripple(bench, lock, band, nominal_s, "spur_nominal");
    record.figure("spur_dbc", model::reference_spur_dbc(ripple_bound, lock.gain_hz_per_v, regulator_pole));
    record.figure("spur_ripple_uv", ripple_bound * 1e6);
    record.figure("spur_nominal_dbc", model::reference_spur_dbc(ripple_nominal, lock.gain_hz_per_v, regulator_pole));
    record.figure("spur_nominal_offset_ps", nominal_s * 1e12);
    record.figure("spur_nominal_ripple_uv", ripple_nominal * 1e6);
    record.figure("spur_cpu_s", lap());

    // jitter of a 600 MHz tile clock, an estimate from the ring's impulse sensitivity and the noise runs
    const ImpulseSensitivity isf = impulse_sensitivity(bench, lock, "isf");
    record.figure("isf_kicks", isf.kicks);
    record.figure("isf_cycles_per_kick", isf.cycles_per_kick);
    record.figure("isf_steps_per_cycle", isf.steps_per_cycle);
    record.figure("isf_simulated_ns", isf.simulated_s * 1e9);
    record.figure("isf_rms_ps_per_fc", isf.rms_s_per_c * 1e-3);
    record.figure("isf_mean_ps_per_fc", isf.mean_s_per_c * 1e-3);
    record.figure("isf_cpu_s", lap());

    const JitterEstimate jitter =
        jitter_estimate(bench, model::read_parameters(params), lock, band, isf, on.reset_s());
    record.figure("jitter_ps", jitter.jitter_ps);
    record.figure("jitter_ring_ps", jitter.ring_ps);
    record.figure("jitter_regulator_ps", jitter.regulator_ps);
    record.figure("jitter_pump_ps", jitter.pump_ps);
    record.figure("jitter_filter_ps", jitter.filter_ps);
    record.figure("jitter_bias_ps", jitter.bias_ps);
    record.figure("jitter_ring_pct", jitter.ring_pct);
    record.figure("jitter_regulator_pct", jitter.regulator_pct);
    record.figure("jitter_pump_pct", jitter.pump_pct);
    record.figure("jitter_filter_pct", jitter.filter_pct);
    record.figure("jitter_bias_pct", jitter.bias_pct);
    record.figure("jitter_ring_flicker_pct", jitter.ring_flicker_pct);
    record.figure("jitter_supply_gain_ghz_per_v", jitter.supply_gain_hz_per_v / 1e9);
    record.figure("noise_cpu_s", lap());

    record.figure("cpu_s", bench.cpu_seconds());
    return 0;
}

}  // namespace lentick
