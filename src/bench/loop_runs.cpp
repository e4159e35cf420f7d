#include "bench/loop_runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace lentick {

namespace {

// calibration
constexpr int gain_cycles = 64;
constexpr int start_refinements = 2;

// table runs: a count step is 0.8 % of the ring at N = 12, and 14 cycles measure the frequency far finer. Band b
// runs at about band 0's frequency over 1 + 2/7 b, and no band's gain exceeds the ring_gain row's limit.
constexpr std::size_t table_run_cycles = 14;
constexpr double band_step = 0.2857;
constexpr double band_margin = 0.15;
constexpr double gain_limit_per_v = 2.0;

// preset ladder taps, as fractions of vdd
constexpr double low_fraction = 0.70 / 1.80;
constexpr double mid_fraction = 1.00 / 1.80;
constexpr double high_fraction = 1.30 / 1.80;

constexpr double fit_step_v = 0.03;

// the start steps and the fit runs lie within a few percent of the frequency expected there, so their runs are
// bounded by this margin instead of the full range of the band, which takes about half the processor time
constexpr double near_margin = 0.15;

// block decks
constexpr double pfd_reference_s = 2e-9;
constexpr double hold_ohm = 10e6;
constexpr double impedance_low_hz = 1e5;
constexpr double impedance_mid_hz = 1e7;
constexpr double impedance_high_hz = 1e8;
constexpr double probe_reference_s = 1e-9;
constexpr double source_ramp_s = 60e-12;
constexpr double operating_point_stop_s = 20e-12;
constexpr double switch_after_fall_s = 200e-12;  // from the feedback's fall to the reference's switch to placed edges

Parabola parabola(const double (&x)[3], const double (&y)[3]) {
    const double d0 = x[0] - x[1], d2 = x[2] - x[1];
    if (!(d0 < 0 && d2 > 0)) throw MeasureError("oscillator fit: vreg does not rise with vctrl across the fit points");
    const double e0 = (y[0] - y[1]) / d0, e2 = (y[2] - y[1]) / d2;
    const double curvature = (e2 - e0) / (d2 - d0);
    return {x[1], y[1], e0 - curvature * d0, curvature};
}

// The divider's loaded ratio and both of its samples are set to the word, as after a load, so that the first full
// count comes one feedback cycle after the first edge instead of after a cycle of the word that the register woke
// up with. The flip-flops' inner nodes are left to the operating point of each run.
std::map<std::string, double> ratio_preset(double vdd) {
    std::map<std::string, double> nodes;
    for (int bit = 0; bit < 4; ++bit) {
        const double high = ((tile_ratio >> bit) & 1) ? vdd : 0.0;
        for (const std::string sample : {"r", "s", "e"}) {
            nodes["xdut.xtspc." + sample + std::to_string(bit)] = high;
            nodes["xdut.xtspc." + sample + "b" + std::to_string(bit)] = vdd - high;
        }
    }
    return nodes;
}

bool inside_ratio_flop(const std::string& node) {
    for (const char* flop : {"xdut.xtspc.xratio", "xdut.xtspc.xstart", "xdut.xtspc.xend"})
        if (node.rfind(flop, 0) == 0) return true;
    return false;
}

// the whole loop's operating point from the two-step run, held as .ic in every run of the bench except for the
// pump, whose nodes follow its enable, the nodes that each run presets itself, and the bench's own top-level nets
// other than the loop's outputs: those are driven by sources (enables, codes, the reference) that differ between runs, and an
// .ic on them would fight the source. This keeps every bistable part (ring, CML latches, TSPC and PFD flip-flops) in
// the same state, so a pre-run and the run that it places start alike
void write_operating_point(const Bench& bench, const std::string& run_folder) {
    std::ifstream log(run_folder + "/run.log");
    std::string line;
    while (std::getline(log, line) && line.rfind("Initial Transient Solution", 0) != 0) {}
    while (std::getline(log, line) && line.rfind("Node", 0) != 0) {}
    std::getline(log, line);

    std::ofstream out(bench.folder + "/operating_point.sp");
    out << "* operating point of " << run_folder << ", with the divider's ratio register preset\n";
    const auto preset = ratio_preset(bench.vdd);
    std::size_t preset_written = 0;
    const std::vector<std::string> held = {"vctrl", "xdut.xfilter.c1top", "xdut.vreg", "xdut.xpfd.rstb", "xdut.b0", "xdut.b1"};
    std::size_t nodes = 0;
    while (std::getline(log, line)) {
        std::istringstream fields(line);
        std::string name, value, extra;
        if (!(fields >> name >> value) || (fields >> extra)) break;
        const bool loop_output = name == "fb" || name == "clkout";
        if (name.find('#') != std::string::npos || name.rfind("xdut.xpump.", 0) == 0 ||
            (name.rfind("xdut.", 0) != 0 && !loop_output) || std::find(held.begin(), held.end(), name) != held.end() ||
            inside_ratio_flop(name))
            continue;
        const auto preset_value = preset.find(name);
        preset_written += preset_value != preset.end();
        out << ".ic v(" << name << ")=" << (preset_value == preset.end() ? value : std::to_string(preset_value->second))
            << "\n";
        ++nodes;
    }
    if (nodes == 0) throw MeasureError(run_folder + "/run.log holds no operating point");
    if (preset_written != preset.size())
        throw MeasureError(run_folder + "/run.log holds " + std::to_string(preset_written) + " of the " +
                           std::to_string(preset.size()) + " nodes of the divider's ratio register");
}

}  // namespace

BandTrim search_band(double vdd, double target_hz,
                     const std::function<double(int, double, const std::map<int, double>&)>& at_vmid,
                     const std::function<double(int, double, double)>& at_gain) {
    const int tile = int(std::lround(target_hz / (2 * reference_hz)));
    if (std::abs(target_hz - 2 * tile * reference_hz) > 1.0 || tile < 6 || tile > 12)
        throw MeasureError("the band search needs a ring target of 2 N x 50 MHz with N from 6 to 12");

    // start-up table, band by band as the logic counts it
    BandTrim result;
    result.vmid = mid_fraction * vdd;
    std::map<int, double> mid_hz, gain_hz;
    std::map<int, double> gain_v;
    BandTable table;
    for (int band = 0; band < band_codes; ++band) {
        const double hz = at_vmid(band, result.vmid, mid_hz);
        mid_hz[band] = hz;
        table[band].mid = count_at(mid_hz[band], gain_cycles);
        gain_v[band] = (table[band].mid > gain_split_count ? low_fraction : high_fraction) * vdd;
        gain_hz[band] = at_gain(band, gain_v[band], mid_hz[band]);
        table[band].gain = count_at(gain_hz[band], gain_cycles);
    }

    // a search's fresh counts read the same ring as the table, so the table stands as the logic leaves it
    const BandChoice choice = choose_band(table, tile);
    if (choice.band < 0)
        throw MeasureError("no band holds N = " + std::to_string(tile) + " inside the guard, so the logic would set "
                           "cal_fail");
    result.band = choice.band;
    result.f_mid = mid_hz[choice.band];
    result.v_gain = gain_v[choice.band];
    result.f_gain = gain_hz[choice.band];
    const BandCounts& counts = table[choice.band];
    result.kvco_hz_per_v = local_gain(counts.mid, result.vmid, counts.gain, result.v_gain);
    result.icp_code = choice.code;
    std::printf("band search: probes end in band %d, band %d taken (counts %d and %d), icp code %d\n",
                choice.searched, choice.band, counts.mid, counts.gain, choice.code);
    return result;
}

Calibration calibrate(const Bench& bench, double target_hz) {
    // short table runs, each bounded from the band above it or from the band's own Vmid frequency
    auto at_vmid = [&](int band, double vmid, const std::map<int, double>& measured) {
        const std::string run = "table_band" + std::to_string(band) + "_mid";
        if (measured.empty()) return ring_point_short(bench, band, vmid, run, table_run_cycles).frequency_hz;
        auto nearest = measured.begin();
        for (auto item = measured.begin(); item != measured.end(); ++item)
            if (std::abs(item->first - band) < std::abs(nearest->first - band)) nearest = item;
        const double expected = nearest->second * (1 + band_step * nearest->first) / (1 + band_step * band);
        return ring_point_short(bench, band, vmid, run, (1 - band_margin) * expected, (1 + band_margin) * expected,
                                table_run_cycles)
            .frequency_hz;
    };
    auto at_gain = [&](int band, double v_gain, double f_mid) {
        const double reach = std::exp(gain_limit_per_v * std::abs(v_gain - mid_fraction * bench.vdd));
        const bool below = v_gain < mid_fraction * bench.vdd;
        return ring_point_short(bench, band, v_gain, "table_band" + std::to_string(band) + "_gain",
                                below ? f_mid / reach : f_mid, below ? f_mid : f_mid * reach, table_run_cycles)
            .frequency_hz;
    };
    const BandTrim trim = search_band(bench.vdd, target_hz, at_vmid, at_gain);
    Calibration result;
    result.target_hz = target_hz;
    result.band = trim.band;
    result.kvco_hz_per_v = trim.kvco_hz_per_v;
    result.icp_code = trim.icp_code;
    const double vmid = trim.vmid, f_mid = trim.f_mid, v_gain = trim.v_gain, f_gain = trim.f_gain;

    // the start voltage is the bench's own: secant steps on ln f from the two counted points, so that the run
    // starts near lock even where the ring's curve bends between them
    double v_a = vmid, f_a = f_mid, v_b = v_gain, f_b = f_gain;
    for (int step = 0; step < start_refinements; ++step) {
        const double v_next = v_a + std::log(target_hz / f_a) / std::log(f_b / f_a) * (v_b - v_a);
        const double f_next = ring_point(bench, result.band, v_next, "start_step" + std::to_string(step),
                                         (1 - near_margin) * target_hz, (1 + near_margin) * target_hz)
                                  .frequency_hz;
        std::printf("start search: %.1f MHz at %.4f V\n", f_next / 1e6, v_next);
        if (std::abs(f_next - target_hz) < std::abs(f_b - target_hz)) { v_a = v_b; f_a = f_b; }
        v_b = v_next;
        f_b = f_next;
    }
    result.vctrl_start = v_b + std::log(target_hz / f_b) / std::log(f_a / f_b) * (v_a - v_b);

    std::printf("calibration: band %d, %.1f MHz at %.3f V, %.1f MHz at %.3f V\n", result.band, f_mid / 1e6, vmid,
                f_gain / 1e6, v_gain);
    std::printf("trim: K %.3g Hz/V, icp code %d (%.1f uA), vctrl start %.4f V\n", result.kvco_hz_per_v,
                result.icp_code, result.icp_code * pump_unit_a * 1e6, result.vctrl_start);
    return result;
}

std::vector<PumpRow> pump_sweep(const Bench& bench, int code, double vmid, double vfrom, double vto, int intervals,
                                const std::string& run) {
    const std::string folder = bench.simulate(
        "model_pump", run, {{"icp", code}, {"vmid", vmid}, {"vfrom", vfrom}, {"vto", vto}, {"vstep", (vto - vfrom) / intervals}});
    const Table table = bench.waveforms(folder, "pump.dat");
    const auto& up = table.column("iup");
    const auto& down = table.column("idown");
    if (table.time.size() != std::size_t(intervals) + 1 || std::abs(table.time.front() - vfrom) > 1e-4 ||
        std::abs(table.time.back() - vto) > 1e-4)
        throw MeasureError(run + ": the sweep holds " + std::to_string(table.time.size()) + " points, not " +
                           std::to_string(intervals + 1) + " from " + std::to_string(vfrom) + " to " +
                           std::to_string(vto) + " V");
    std::vector<PumpRow> rows;
    for (std::size_t k = 0; k < table.time.size(); ++k) {
        if (!(up[k] > 0) || !(down[k] > 0))
            throw MeasureError(run + ": up " + std::to_string(up[k]) + " A and down " + std::to_string(down[k]) +
                               " A at " + std::to_string(table.time[k]) + " V, both must flow the right way");
        rows.push_back({code, table.time[k], up[k], down[k]});
    }
    std::printf("pump code %d: up %.3f to %.3f uA, down %.3f to %.3f uA over %.3f to %.3f V\n", code,
                *std::min_element(up.begin(), up.end()) * 1e6, *std::max_element(up.begin(), up.end()) * 1e6,
                *std::min_element(down.begin(), down.end()) * 1e6, *std::max_element(down.begin(), down.end()) * 1e6,
                vfrom, vto);
    return rows;
}

std::string read_log(const std::string& folder) {
    std::ifstream in(fs::path(folder) / "run.log");
    if (!in) throw MeasureError("cannot read the log in " + folder);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string noise_log(const std::string& folder, int solves) {
    const std::string log = read_log(folder);
    int sparse = 0;
    for (std::size_t at = 0; (at = log.find("Using SPARSE", at)) != std::string::npos; ++at) ++sparse;
    if (sparse < solves || log.find("Using KLU") != std::string::npos)
        throw MeasureError("the noise run did not solve on the sparse solver alone, see " + folder + "/run.log");
    return log;
}

double printed(const std::string& log, const std::string& name, const std::string& folder) {
    std::smatch found;
    if (!std::regex_search(log, found, std::regex("(^|\\n)" + name + " = ([-+0-9.eE]+)")))
        throw MeasureError(folder + ": the noise run printed no " + name);
    return std::stod(found[2]);
}

PfdPulses pfd_pulses(const Bench& bench, int code, double vctrl, const std::string& run) {
    const Table table = bench.waveforms(bench.simulate("model_pfd", run, {{"icp", code}, {"vmid", vctrl}}), "pfd.dat");
    const double second_edge = pfd_reference_s + period_s / 2;
    const double half = 0.5 * bench.vdd;
    return {pulse_width(table.time, table.column("v(up)"), half, second_edge),
            pulse_width(table.time, table.column("v(dn)"), half, second_edge)};
}

RegulatorResponse regulator_response(const Bench& bench, int band, double vctrl, double ring_a, const std::string& run) {
    const Table table = bench.waveforms(
        bench.simulate("model_regulator", run, {{"band", band}, {"vmid", vctrl}, {"iring", ring_a}}), "regulator.dat");
    const auto& re = table.column("re");
    const auto& im = table.column("im");
    return {std::hypot(re.front(), im.front()), falloff_hz(table.time, re, im)};
}

FilterFit vctrl_filter(const Bench& bench, int band, int code, double vctrl) {
    const Table table = bench.waveforms(
        bench.simulate("model_vctrl", "vctrl", {{"band", band}, {"icp", code}, {"vmid", vctrl}, {"rhold", hold_ohm}}),
        "vctrl.dat");
    return fit_filter(table.time, table.column("re"), table.column("im"), hold_ohm, impedance_low_hz, impedance_mid_hz,
                      impedance_high_hz);
}

double value_at(const Table& table, const std::string& column, double t) {
    const auto& value = table.column(column);
    const auto at = std::lower_bound(table.time.begin(), table.time.end(), t);
    if (at == table.time.end()) throw MeasureError(table.path + " ends before " + std::to_string(t) + " s");
    return value[static_cast<std::size_t>(at - table.time.begin())];
}

double OscillatorFit::frequency(double vreg) const {
    const double d = vreg - log_frequency.at;
    return std::exp(log_frequency.value + log_frequency.slope * d + log_frequency.curvature * d * d);
}

Parameters loop_parameters(const Calibration& calibration, const LoopStart& start, bool pump_on, double stop_s) {
    return {{"band", calibration.band}, {"icp", calibration.icp_code}, {"ratio", tile_ratio},
            {"vstart", start.vctrl},    {"vinner", start.inner},       {"vreg0", start.vreg},
            {"pumpon", pump_on ? 1 : 0}, {"tstop", stop_s}};
}

void write_reference(const std::string& folder, const std::vector<double>& edges, double inverter_s, double vdd,
                     double follow_until_s) {
    std::ofstream out(folder + "/reference.sp");
    const bool follow = follow_until_s > 0;
    out << "vreference " << (follow ? "refpwl" : "refsource") << " 0 pwl(0 " << vdd;
    char point[160];
    for (std::size_t k = 0; k < edges.size(); ++k) {
        const double fall = edges[k] - inverter_s;
        const double gap = k + 1 < edges.size() ? edges[k + 1] - edges[k] : period_s;
        const double rise = fall + std::min(9.94e-9, 0.5 * gap);
        if (fall < 0 || (k > 0 && fall <= edges[k - 1] - inverter_s + source_ramp_s) ||
            (follow && fall < follow_until_s + source_ramp_s))
            throw MeasureError("reference edge at " + std::to_string(edges[k] * 1e9) + " ns cannot be placed");
        std::snprintf(point, sizeof point, "\n+ %.6e %g %.6e 0 %.6e 0 %.6e %g", fall, vdd, fall + source_ramp_s, rise,
                      rise + source_ramp_s, vdd);
        out << point;
    }
    out << ")\n";
    if (follow) {
        std::snprintf(point, sizeof point, "vfollow follow 0 pwl(0 1 %.6e 1 %.6e 0)\n", follow_until_s,
                      follow_until_s + source_ramp_s);
        out << point << "breference refsource 0 v = v(follow) * (" << vdd
            << " - v(fb)) + (1 - v(follow)) * v(refpwl)\n";
    }
    if (!out) throw MeasureError("cannot write " + folder + "/reference.sp");
}

Table run_loop(const Bench& bench, const std::string& run, const Parameters& parameters, double vctrl,
               const std::vector<double>& reference_edges, double inverter_s, double follow_until_s) {
    // KLU's operating point of the whole loop failed at tt after gmin and source stepping, where the default sparse
    // solver converges, so a run of two time steps solves it on the sparse solver first and every run of the bench
    // starts from its .ic lines on KLU, which is faster than the sparse solver over a transient. Under the fitted
    // wire loads the sparse solver's stepping failed too at fast, and its transient operating point ran for over 30
    // minutes; 1 Tohm from every node to ground (at most 1.9 pA a node) lets it converge in 7 s. Only this solve
    // carries it (doc/notes/loop-operating-point-fast.rst).
    const std::string operating_point = bench.folder + "/operating_point.sp";
    if (!fs::exists(operating_point)) {
        std::ofstream(operating_point) << "* no operating point yet\n.options sparse rshunt=1e12\n";
        Parameters solve = parameters;
        for (auto& [name, value] : solve)
            if (name == "tstop") value = operating_point_stop_s;
        const std::string folder = bench.prepare("lock", "operating_point", solve);
        write_reference(folder, reference_edges, inverter_s, bench.vdd, follow_until_s);
        bench.execute(folder);
        write_operating_point(bench, folder);
    }

    const std::string folder = bench.prepare("lock", run, parameters);
    write_reference(folder, reference_edges, inverter_s, bench.vdd, follow_until_s);
    bench.execute(folder);
    Table table = bench.waveforms(folder, "lock.dat");
    if (std::abs(table.column("v(vctrl)").front() - vctrl) > 1e-3)
        throw MeasureError(run + ": the operating point left vctrl at " + std::to_string(table.column("v(vctrl)").front()) +
                           " V against a preset of " + std::to_string(vctrl) + " V");
    return table;
}

std::vector<double> rising(const Table& table, const std::string& column, double level) {
    return crossings(table.time, table.column(column), level, Edge::rising);
}

double ring_frequency_after(const Table& table, double skip_s) {
    return ring_frequency_between(table, skip_s, table.time.back());
}

double ring_frequency_between(const Table& table, double from_s, double to_s) {
    if (!(to_s <= table.time.back())) throw MeasureError("the run ends before the ring's measured span does");
    const double level = 0.5 * time_average(table.time, table.column("v(xdut.vreg)"), from_s, to_s);
    auto edges = rising(table, "v(xdut.clk)", level);
    edges.erase(std::upper_bound(edges.begin(), edges.end(), to_s), edges.end());
    const auto first = std::upper_bound(edges.begin(), edges.end(), from_s);
    return mean_frequency(edges, static_cast<std::size_t>(first - edges.begin()));
}

OscillatorFit fit_oscillator(const Bench& bench, const Calibration& calibration) {
    double vreg[3], log_frequency[3], current[3], fit_vctrl[3];
    RingPoint fit_points[3];
    for (int k = 0; k < 3; ++k) {
        const double vctrl = calibration.vctrl_start + (k - 1) * fit_step_v;
        const double expected_hz = calibration.target_hz + calibration.kvco_hz_per_v * (k - 1) * fit_step_v;
        const RingPoint point = ring_point(bench, calibration.band, vctrl, "fit" + std::to_string(k),
                                           (1 - near_margin) * expected_hz, (1 + near_margin) * expected_hz);
        vreg[k] = point.vreg_v;
        log_frequency[k] = std::log(point.frequency_hz);
        current[k] = point.current_a;
        fit_vctrl[k] = vctrl;
        fit_points[k] = point;
        std::printf("fit point: %.1f MHz, vreg %.4f V, %.3f mA at vctrl %.4f V\n", point.frequency_hz / 1e6,
                    point.vreg_v, point.current_a * 1e3, vctrl);
    }

    OscillatorFit fit;
    fit.log_frequency = parabola(vreg, log_frequency);
    fit.current = parabola(vreg, current);
    fit.vreg_start = vreg[1];
    fit.vctrl.assign(fit_vctrl, fit_vctrl + 3);
    fit.points.assign(fit_points, fit_points + 3);
    fit.capacitance_f = current[1] / (vreg[1] * std::exp(log_frequency[1]));
    if (!(fit.log_frequency.slope > 0) || !(fit.current.value > 0))
        throw MeasureError("oscillator fit: the ring's frequency or current does not rise with vreg");
    return fit;
}

StartRun measure_divider(const Bench& bench, const Calibration& calibration, OscillatorFit& fit) {
    const LoopStart start{calibration.vctrl_start, calibration.vctrl_start, fit.vreg_start};
    const Table table = run_loop(bench, "latency", loop_parameters(calibration, start, false, start_stop_s), start.vctrl,
                                 {probe_reference_s}, 0.0);
    const double half = 0.5 * bench.vdd;
    const auto reference = rising(table, "v(ref)", half);
    if (reference.empty()) throw MeasureError("latency run: no reference edge");
    const auto feedback = rising(table, "v(fb)", half);
    const double edge = feedback[full_count(feedback, "latency run")];

    const double level = 0.5 * time_average(table.time, table.column("v(xdut.vreg)"), edge - period_s / 2, edge);
    const double tile = preceding_edge(rising(table, "v(xdut.tile)", half), edge);
    const double clock = preceding_edge(rising(table, "v(xdut.clk)", level), tile);
    fit.latency_s = edge - clock;
    fit.rise_s = rise_time(table.time, table.column("v(fb)"), 0.1 * bench.vdd, 0.9 * bench.vdd, edge - period_s / 4);
    std::printf("divider chain: latency %.1f ps (tile %.1f ps after the ring, feedback %.1f ps after the tile), "
                "feedback rise %.1f ps\n", fit.latency_s * 1e12, (tile - clock) * 1e12, (edge - tile) * 1e12,
                fit.rise_s * 1e12);
    const double rest_hz = ring_frequency_between(table, ring_skip_s, rest_end_s);
    const double rest_vreg = time_average(table.time, table.column("v(xdut.vreg)"), ring_skip_s, rest_end_s);
    return {edge, reference.front() - probe_reference_s, rest_hz, rest_vreg};
}

Placement place_reference(const Table& pre, double vdd, double lead_s, double inverter_s, std::size_t cycles) {
    const double half = 0.5 * vdd;
    const auto feedback = rising(pre, "v(fb)", half);
    const double end_of_count = feedback[full_count(feedback, "pre-run")];
    const auto falls = crossings(pre.time, pre.column("v(fb)"), half, Edge::falling);
    const auto after = std::lower_bound(falls.begin(), falls.end(), end_of_count);
    if (after == falls.begin()) throw MeasureError("pre-run: the feedback does not fall before its first full count");
    Placement placement;
    placement.follow_until_s = *(after - 1) + switch_after_fall_s;
    for (std::size_t k = 0; k <= cycles; ++k) placement.edges.push_back(end_of_count - lead_s + k * period_s);
    if (placement.follow_until_s + 2 * source_ramp_s > placement.edges.front() - inverter_s)
        throw MeasureError("pre-run: the feedback falls at " + std::to_string(*(after - 1) * 1e9) +
                           " ns, too late to switch the reference before its first placed edge at " +
                           std::to_string(placement.edges.front() * 1e9) + " ns");
    return placement;
}

}  // namespace lentick
