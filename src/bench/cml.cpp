#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "bench/driver.hpp"

namespace lentick {

namespace {

constexpr double centre_hz = 900e6;
constexpr double lowest_hz = 250e6;
constexpr double highest_hz = 2500e6;
constexpr double sweep_factor = 1.3;
constexpr int bisections = 2;
constexpr std::size_t judged_cycles = 20;
constexpr double buffer_duty_hz = 1320e6;
constexpr double tile_duty_hz = 1200e6;

// the span that the ladder reaches at the corner's supply, from the lower of 0.70 V and Vlo to the higher of 1.30 V
// and Vhi, with the inner points fixed
constexpr double inner_points_v[] = {0.85, 1.00, 1.15};

std::vector<double> reach_points(double vdd) {
    std::vector<double> points = {std::min(0.70, 0.70 / 1.80 * vdd)};
    points.insert(points.end(), std::begin(inner_points_v), std::end(inner_points_v));
    points.push_back(std::max(1.30, 1.30 / 1.80 * vdd));
    return points;
}

// the ring's frequency and its own vreg at points across the span, for one band at this corner
struct Reach {
    std::vector<double> vreg, hz;

    // the vreg on which this band runs at f, held to the band's vreg at the ends of the span
    double vreg_at(double f) const {
        if (f <= hz.front()) return vreg.front();
        if (f >= hz.back()) return vreg.back();
        std::size_t k = 1;
        while (hz[k] < f) ++k;
        const double share = std::log(f / hz[k - 1]) / std::log(hz[k] / hz[k - 1]);
        return vreg[k - 1] + share * (vreg[k] - vreg[k - 1]);
    }
};

// the interpolation in vreg_at needs both to rise with vctrl
void require_rising(const Reach& reach, const std::string& source) {
    for (std::size_t k = 1; k < reach.hz.size(); ++k)
        if (!(reach.hz[k] > reach.hz[k - 1]) || !(reach.vreg[k] > reach.vreg[k - 1]))
            throw MeasureError(source + ": the ring frequency or its vreg does not rise with vctrl");
}

Reach reach_of(const Bench& bench, int band) {
    Reach reach;
    double last_v = 0.0;
    for (double v : reach_points(bench.vdd)) {
        char run[32];
        std::snprintf(run, sizeof run, "reach_band%d_%03.0f", band, v * 100);

        // after the first point, each run is bounded by the point below it at up to 1.6 /V
        const RingPoint point = reach.hz.empty()
                                    ? ring_point(bench, band, v, run)
                                    : ring_point(bench, band, v, run, 0.9 * reach.hz.back(),
                                                 1.05 * reach.hz.back() * std::exp(1.6 * (v - last_v)));
        last_v = v;
        reach.vreg.push_back(point.vreg_v);
        reach.hz.push_back(point.frequency_hz);
        std::printf("band %d at vctrl %.2f V: %.1f MHz on vreg %.3f V\n", band, v, point.frequency_hz / 1e6,
                    point.vreg_v);
    }
    require_rising(reach, "the ring runs of band " + std::to_string(band));
    return reach;
}

// The same reach from a committed table of the loop configuration's vco bench at this corner: the lines of one band,
// "band vctrl_v frequency_hz vreg_v", in rising vctrl. The line "reference A" is read by reference_from_table.
Reach reach_from_table(const std::string& folder, const std::string& corner, int band) {
    const std::string path = folder + "/" + corner + ".txt";
    std::ifstream in(path);
    if (!in) throw MeasureError("no ring reach table for corner " + corner + " at " + path);
    Reach reach;
    std::string line;
    int lines = 0;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#' || line.rfind("reference ", 0) == 0) continue;
        std::istringstream fields(line);
        int row_band = -1;
        double vctrl = 0.0, hz = 0.0, vreg = 0.0;
        std::string extra;
        if (!(fields >> row_band >> vctrl >> hz >> vreg) || (fields >> extra))
            throw MeasureError(path + ": cannot read the line '" + line + "'");
        ++lines;
        if (row_band != band) continue;
        reach.vreg.push_back(vreg);
        reach.hz.push_back(hz);
        std::printf("band %d at vctrl %.3f V: %.1f MHz on vreg %.3f V (table)\n", band, vctrl, hz / 1e6, vreg);
    }
    if (lines == 0 || reach.hz.size() < 2)
        throw MeasureError(path + " holds " + std::to_string(reach.hz.size()) + " points of band " + std::to_string(band));
    require_rising(reach, path + ", band " + std::to_string(band));
    return reach;
}

// the bias block's nbias reference current at this corner, from the line "reference A" of the same table
double reference_from_table(const std::string& folder, const std::string& corner) {
    const std::string path = folder + "/" + corner + ".txt";
    std::ifstream in(path);
    if (!in) throw MeasureError("no ring reach table for corner " + corner + " at " + path);
    std::string line;
    double reference = 0.0;
    int found = 0;
    while (std::getline(in, line)) {
        if (line.rfind("reference ", 0) != 0) continue;
        std::istringstream fields(line.substr(10));
        std::string extra;
        if (!(fields >> reference) || (fields >> extra) || !(reference > 0 && reference < 1e-3))
            throw MeasureError(path + ": cannot read the line '" + line + "'");
        ++found;
    }
    if (found != 1) throw MeasureError(path + " holds " + std::to_string(found) + " reference lines, not one");
    std::printf("tails' reference current %.3f uA (table)\n", reference * 1e6);
    return reference;
}

// Each input frequency is tried with the ring buffer on the lowest and on the highest vreg at which the ring
// reaches it: the fastest band gives the lowest, the slowest band the highest.
struct Sweep {
    const Bench& bench;
    double reference_a;  // the tails' reference from the table, 0 for the bias block
    const Reach& reach;
    const char* side;
    std::map<std::pair<double, double>, bool>& tried;
    int count = 0;

    // outside the ring's reach both sides clip to the same window end, so a point is run once
    bool divides(double fin_hz) {
        const double vbuf = reach.vreg_at(fin_hz);
        if (const auto known = tried.find({fin_hz, vbuf}); known != tried.end()) return known->second;
        char run[48];
        std::snprintf(run, sizeof run, "%s_%02d_f%.0f", side, count++, fin_hz / 1e6);
        const std::string folder = simulate_cml(bench, run, {{"fin", fin_hz}, {"vbuf", vbuf}}, reference_a);
        const bool ok = cml_divides(bench, bench.waveforms(folder, "cml.dat"), vbuf, judged_cycles);
        std::printf("%s vreg, fin %.1f MHz, buffer on %.3f V: %s\n", side, fin_hz / 1e6, vbuf, ok ? "divides" : "fails");
        tried[{fin_hz, vbuf}] = ok;
        return ok;
    }

    // edge of the passing range from the centre outwards, by a geometric walk and then bisection
    double edge(double factor, double limit_hz) {
        std::vector<double> steps;
        for (double f = centre_hz * factor; (f - limit_hz) * (factor - 1.0) < 0.0; f *= factor) steps.push_back(f);
        steps.push_back(limit_hz);

        double good = centre_hz, bad = 0.0;
        for (double f : steps) {
            if (!divides(f)) { bad = f; break; }
            good = f;
        }
        if (bad == 0.0) {
            std::printf("%s vreg: divides out to the end of the sweep at %.1f MHz\n", side, good / 1e6);
            return good;
        }
        for (int step = 0; step < bisections; ++step) {
            const double middle = std::sqrt(good * bad);
            (divides(middle) ? good : bad) = middle;
        }
        return good;
    }
};

// Duty cycles at one input frequency on one buffer supply: the buffer's outputs over the last input cycles and, where
// the divider divides, the converters' outputs over the last output cycles. The worst of each is the one farthest
// from 50 %.
struct Duty {
    double buffer_pct = 50.0;
    double tile_pct = 50.0;
    bool divides = false;
};

double farther(double a, double b) { return std::abs(a - 50.0) > std::abs(b - 50.0) ? a : b; }

Duty duty_at(const Bench& bench, double reference_a, double fin_hz, double vbuf, const char* side) {
    char run[48];
    std::snprintf(run, sizeof run, "duty_%s_f%.0f", side, fin_hz / 1e6);
    const std::string folder = simulate_cml(bench, run, {{"fin", fin_hz}, {"vbuf", vbuf}}, reference_a);
    const Table table = bench.waveforms(folder, "cml.dat");
    Duty duty;
    duty.buffer_pct = farther(duty_cycle_pct(table.time, table.column("v(clk)"), 0.5 * vbuf, 2 * judged_cycles),
                              duty_cycle_pct(table.time, table.column("v(clkb)"), 0.5 * vbuf, 2 * judged_cycles));

    duty.divides = cml_divides(bench, table, vbuf, judged_cycles);
    if (duty.divides)
        duty.tile_pct = farther(duty_cycle_pct(table.time, table.column("v(ci)"), 0.5 * bench.vdd, judged_cycles),
                                duty_cycle_pct(table.time, table.column("v(cq)"), 0.5 * bench.vdd, judged_cycles));
    std::printf("%s vreg, fin %.1f MHz, buffer on %.3f V: buffer duty %.2f %%, %s\n", side, fin_hz / 1e6, vbuf,
                duty.buffer_pct, duty.divides ? ("tile clock duty " + std::to_string(duty.tile_pct) + " %").c_str()
                                               : "the divider fails, no tile clock duty");
    return duty;
}

}  // namespace

// bias.sp in the run folder holds the bias block, or a copy of its nbias diode and decoupling fed the reference current
// a divider that stops or runs slow gives too few edges, which is a failure to divide
bool cml_divides(const Bench& bench, const Table& table, double vbuf, std::size_t cycles) {
    const auto input = crossings(table.time, table.column("v(clkin)"), 0.5 * vbuf, Edge::rising);
    const auto output = crossings(table.time, table.column("v(ci)"), 0.5 * bench.vdd, Edge::rising);
    return output.size() > cycles + 1 && input.size() > 2 * cycles + 4 && divides_by_two(input, output, cycles, 0.05);
}

std::string simulate_cml(const Bench& bench, const std::string& run, const Parameters& parameters, double reference_a) {
    const std::string folder = bench.prepare("cml", run, parameters);
    std::ofstream out(folder + "/bias.sp");
    if (reference_a > 0)
        out << "iref vdd nbias dc " << reference_a << "\n"
            << "xmref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
            << "xcref nbias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16\n"
            << "cwref nbias vss 11.1f\n";
    else
        out << "venable ens 0 {vdd}\nrenable ens en 1k\nxbias vdd vss en nbias pbias bias\n";
    if (!out) throw MeasureError("cannot write " + folder + "/bias.sp");
    out.close();
    bench.execute(folder);
    return folder;
}

int cml_bench(const Bench& bench, const std::string& reach_table) {
    const Reach fastest = reach_table.empty() ? reach_of(bench, 0) : reach_from_table(reach_table, bench.corner, 0);
    const Reach slowest = reach_table.empty() ? reach_of(bench, 7) : reach_from_table(reach_table, bench.corner, 7);
    const double reference_a = reach_table.empty() ? 0.0 : reference_from_table(reach_table, bench.corner);
    std::map<std::pair<double, double>, bool> tried;
    double fin_lo = 0.0, fin_hi = 1e30;
    for (const auto& [reach, side] : {std::pair{&fastest, "lowest"}, std::pair{&slowest, "highest"}}) {
        Sweep sweep{bench, reference_a, *reach, side, tried};
        if (!sweep.divides(centre_hz)) {
            // no passing range: report the centre on both sides, which misses both rows
            std::printf("%s vreg: the divider fails at the centre of the sweep\n", side);
            fin_lo = std::max(fin_lo, centre_hz);
            fin_hi = std::min(fin_hi, centre_hz);
            continue;
        }
        const double low = sweep.edge(1.0 / sweep_factor, lowest_hz);
        const double high = sweep.edge(sweep_factor, highest_hz);
        std::printf("%s vreg: divides from %.1f to %.1f MHz\n", side, low / 1e6, high / 1e6);
        fin_lo = std::max(fin_lo, low);
        fin_hi = std::min(fin_hi, high);
    }
    print_figure("fin_lo_mhz", fin_lo / 1e6);
    print_figure("fin_hi_mhz", fin_hi / 1e6);

    // the buffer at the divider's top edge, and the tile clock at the top of its range (600 MHz)
    double buffer_duty = 50.0, tile_duty = 50.0;
    bool tile_measured = true;
    for (const auto& [reach, side] : {std::pair{&fastest, "lowest"}, std::pair{&slowest, "highest"}}) {
        buffer_duty =
            farther(buffer_duty, duty_at(bench, reference_a, buffer_duty_hz, reach->vreg_at(buffer_duty_hz), side).buffer_pct);
        const Duty tile = duty_at(bench, reference_a, tile_duty_hz, reach->vreg_at(tile_duty_hz), side);
        tile_measured = tile_measured && tile.divides;
        tile_duty = farther(tile_duty, tile.tile_pct);
    }
    print_figure("buffer_duty_pct", buffer_duty);
    if (tile_measured)
        print_figure("tile_duty_pct", tile_duty);
    else
        std::printf("tile_duty_pct is not printed: the divider fails at %.0f MHz on one buffer supply\n", tile_duty_hz / 1e6);
    print_figure("cpu_s", bench.cpu_seconds());
    return 0;
}

}  // namespace lentick
