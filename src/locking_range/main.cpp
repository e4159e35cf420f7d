#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "locking_range/netlist.hpp"
#include "measure/measure.hpp"

namespace fs = std::filesystem;
using lentick::DividerProbes;
using lentick::MeasureError;

namespace {

constexpr double pi = 3.14159265358979323846;

// sweep plan
const std::vector<double> sweep_mhz = {500, 540, 600, 680, 760, 840, 920, 1000, 1100, 1200, 1320, 1450};
constexpr double largest_injection_v = 0.65;  // a 1.3 V buffer swing, peak at each clock pin
constexpr int bisections = 8;
constexpr double free_run_fin_hz = 840e6;
constexpr std::size_t judged_cycles = 20;
constexpr std::size_t ratio_input_cycles = 40;
constexpr double model_low_mhz = 400, model_high_mhz = 1600, model_step_mhz = 20;

struct Options {
    std::string header;
    std::string netlist;
    std::string work;
    std::string deck = "benches/locking_range.sp";
    std::string csv = "doc/locking_range.csv";
    std::string command;
    DividerProbes probes;
};

struct Point {
    double fin_hz;
    double eta_model;
    bool measured;
    bool divided;
    double injection_v;
    double eta_measured;
    double eta_largest;
};

[[noreturn]] void usage(const std::string& problem) {
    throw MeasureError(problem +
                       "\nusage: locking-range --header FILE --netlist FILE --work DIR [--deck FILE] [--csv FILE]");
}

Options parse_options(int argc, char** argv) {
    Options options;
    options.command = argv[0];
    for (int i = 1; i < argc; ++i) {
        const std::string name = argv[i];
        if (i + 1 >= argc) usage("missing value after " + name);
        const std::string value = argv[++i];
        options.command += " " + name + " " + value;
        if (name == "--header") options.header = value;
        else if (name == "--netlist") options.netlist = value;
        else if (name == "--work") options.work = value;
        else if (name == "--deck") options.deck = value;
        else if (name == "--csv") options.csv = value;
        else usage("unknown option " + name);
    }
    if (options.header.empty() || options.netlist.empty() || options.work.empty())
        usage("--header, --netlist and --work are required");
    for (const std::string& path : {options.header, options.netlist, options.deck})
        if (!fs::is_regular_file(path)) throw MeasureError(path + ": no such file");
    return options;
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError("cannot read " + path.string());
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string number(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

void replace_all(std::string& text, const std::string& key, const std::string& value) {
    for (std::size_t place = 0; (place = text.find(key, place)) != std::string::npos; place += value.size())
        text.replace(place, key.size(), value);
}

// the deck must name the probes through these keys, because the extracted divider renumbers its devices
void place_probes(std::string& text, const Options& options) {
    const std::vector<std::pair<std::string, std::string>> keys = {
        {"$INJECTION_DEVICE", options.probes.injection_device},
        {"$LOAD_RESISTOR", options.probes.load_resistor}};
    for (const auto& [key, value] : keys) {
        if (text.find(key) == std::string::npos) throw MeasureError(options.deck + " does not use " + key);
        replace_all(text, key, value);
    }
}

// cml_div2 from the schematic or from the extracted layout
DividerProbes find_probes(const std::string& netlist) {
    try {
        return lentick::divider_probes(lentick::flatten(read_text(netlist), "cml_div2"));
    } catch (const MeasureError& error) {
        throw MeasureError(netlist + ": " + error.what());
    }
}

// ngspice keeps going after several of these and still exits with 0
const std::regex ngspice_failure(R"((^|\n)\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|)"
                                 R"(Unable to open|Undefined parameter|no such vector|could not find a valid modelname)");

// one run of the template in a folder of its own, one ngspice thread
fs::path simulate(const Options& options, const std::string& run, double fin_hz, double injection_v) {
    std::string text = read_text(options.deck);
    const std::string marker = "\n*@setup\n";
    const auto at = text.find(marker);
    if (at == std::string::npos) throw MeasureError(options.deck + " has no *@setup line");
    const std::string setup = ".include \"" + fs::absolute(options.header).string() + "\"\n.include \"" +
                              fs::absolute(options.netlist).string() + "\"\n.param fin=" + number(fin_hz) +
                              "\n.param ainj=" + number(injection_v) + "\n";
    text.replace(at + 1, marker.size() - 1, setup);
    replace_all(text, "$ROOT", fs::current_path().string());
    place_probes(text, options);

    // a stale waveform from an earlier call must never be read as this run's
    const fs::path folder = fs::absolute(fs::path(options.work) / run);
    fs::remove_all(folder);
    fs::create_directories(folder);
    std::ofstream(folder / "run.sp") << text;

    // the caller's init file is kept and one thread is forced after it, because the kit models may rely on
    // its compatibility settings.
    std::string init;
    const char* user = std::getenv("SPICE_USERINIT_DIR");
    if (user && *user && fs::exists(fs::path(user) / ".spiceinit")) init = read_text(fs::path(user) / ".spiceinit");
    std::ofstream(folder / ".spiceinit") << init << "\nset num_threads=1\n";

    const std::string command =
        "cd '" + folder.string() + "' && SPICE_USERINIT_DIR='" + folder.string() + "' ngspice -b run.sp > run.log 2>&1";
    const int status = std::system(command.c_str());
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw MeasureError("ngspice failed in " + folder.string());
    std::smatch found;
    const std::string log = read_text(folder / "run.log");
    if (std::regex_search(log, found, ngspice_failure))
        throw MeasureError("ngspice reported '" + found.str() + "' in " + (folder / "run.log").string());
    return folder;
}

double load_ohms(const fs::path& folder) {
    const std::string text = read_text(folder / "load.txt");
    std::smatch found;
    if (!std::regex_search(text, found, std::regex(R"(rload\s*=\s*([-+0-9.eE]+))")))
        throw MeasureError((folder / "load.txt").string() + ": no rload value");
    const double ohms = std::stod(found[1].str());
    if (!(ohms > 0)) throw MeasureError("load resistance is not positive");
    return ohms;
}

std::vector<double> output_edges(const lentick::Table& table) {
    return lentick::crossings(table.time, table.column("output"), 0.0, lentick::Edge::rising);
}

bool divides(const lentick::Table& table) {
    const auto input = lentick::crossings(table.time, table.column("v(injp)"), 0.5, lentick::Edge::rising);
    const auto output = output_edges(table);
    // too few edges means the divider stopped or ran slow, which is a failure to divide
    if (output.size() < judged_cycles + 2 || input.size() < 2 * judged_cycles + 4) return false;
    return lentick::divides_by_two(input, output, judged_cycles, 0.05);
}

// equation (1) of "A Current-Mode-Logic-Based Frequency Divider with Ultra-Wideband and Octet Phases",
// section 2: eta >= 3/2 |w_out/w_osc - 1| / sqrt(1 + (w_out/w_osc)^2)
double minimum_injection_ratio(double w_out, double w_osc) {
    const double x = w_out / w_osc;
    return 1.5 * std::abs(x - 1.0) / std::sqrt(1.0 + x * x);
}

// I_inj / I_D of the injection device: fundamental amplitude over dc, on whole input periods at the end
double injection_ratio(const lentick::Table& table, double fin_hz) {
    const auto& t = table.time;
    const auto& current = table.column("itail");
    const double t_end = t.back();
    const double t_start = t_end - static_cast<double>(ratio_input_cycles) / fin_hz;
    if (t.front() > t_start) throw MeasureError("run too short for the injection ratio");
    const double w = 2 * pi * fin_hz;

    double dc = 0, in_phase = 0, quadrature = 0;
    for (std::size_t k = 1; k < t.size(); ++k) {
        double a = t[k - 1], b = t[k];
        if (b <= t_start) continue;
        double ia = current[k - 1];
        if (a < t_start) {
            ia += (current[k] - current[k - 1]) * (t_start - a) / (b - a);
            a = t_start;
        }
        const double ib = current[k];
        const double dt = b - a;
        dc += 0.5 * (ia + ib) * dt;
        in_phase += 0.5 * (ia * std::cos(w * a) + ib * std::cos(w * b)) * dt;
        quadrature += 0.5 * (ia * std::sin(w * a) + ib * std::sin(w * b)) * dt;
    }
    const double span = t_end - t_start;
    dc /= span;
    const double fundamental = 2.0 / span * std::hypot(in_phase, quadrature);
    if (!(dc > 0)) throw MeasureError("injection device carries no dc current");
    return fundamental / dc;
}

std::string run_name(double fin_hz, int step) {
    char text[48];
    std::snprintf(text, sizeof text, "f%04.0f_%d", fin_hz / 1e6, step);
    return text;
}

// smallest injection amplitude that still divides, by bisection on a fixed number of steps
Point sweep_point(const Options& options, double fin_hz, double w_osc) {
    Point point{fin_hz, minimum_injection_ratio(2 * pi * fin_hz / 2, w_osc), true, false, 0, 0, 0};

    fs::path folder = simulate(options, run_name(fin_hz, 0), fin_hz, largest_injection_v);
    lentick::Table best = lentick::read_wrdata((folder / "locking.dat").string());
    point.eta_largest = injection_ratio(best, fin_hz);
    if (!divides(best)) {
        std::printf("fin %6.0f MHz: fails even at %.3f V\n", fin_hz / 1e6, largest_injection_v);
        return point;
    }
    double good = largest_injection_v, bad = 0.0;
    for (int step = 1; step <= bisections; ++step) {
        const double middle = 0.5 * (good + bad);
        folder = simulate(options, run_name(fin_hz, step), fin_hz, middle);
        lentick::Table table = lentick::read_wrdata((folder / "locking.dat").string());
        if (divides(table)) {
            good = middle;
            best = std::move(table);
        } else {
            bad = middle;
        }
    }
    point.divided = true;
    point.injection_v = good;
    point.eta_measured = injection_ratio(best, fin_hz);
    std::printf("fin %6.0f MHz: %.3f V, eta %.3f measured, %.3f from equation (1)\n", fin_hz / 1e6, good,
                point.eta_measured, point.eta_model);
    return point;
}

void write_csv(const Options& options, const std::vector<Point>& points, double ohms, double farads,
               double free_run_hz, double self_modulation) {
    fs::path path(options.csv);
    if (path.has_parent_path()) fs::create_directories(path.parent_path());
    std::ofstream out(path);
    if (!out) throw MeasureError("cannot write " + options.csv);
    out << "# generated by: " << options.command << "\n";
    out << "# probes in cml_div2: injection device " << options.probes.injection_device << ", load resistor "
        << options.probes.load_resistor << "\n";
    char line[256];
    std::snprintf(line, sizeof line,
                  "# load %.0f ohm, output node %.1f fF, self-oscillation %.1f MHz at the output\n",
                  ohms, farads * 1e15, free_run_hz / 1e6);
    out << line;
    std::snprintf(line, sizeof line,
                  "# with no injection the injection device already carries %.3f of its dc at twice the "
                  "self-oscillation frequency\n",
                  self_modulation);
    out << line;
    out << "fin_mhz,eta_model,eta_measured,injection_v,sweep,eta_largest\n";
    for (const Point& point : points) {
        std::snprintf(line, sizeof line, "%.1f,%.4f,", point.fin_hz / 1e6, point.eta_model);
        out << line;
        if (!point.measured) {
            out << ",,,";
        } else if (!point.divided) {
            std::snprintf(line, sizeof line, ",,fails,%.4f", point.eta_largest);
            out << line;
        } else {
            std::snprintf(line, sizeof line, "%.4f,%.4f,divides,%.4f", point.eta_measured, point.injection_v,
                          point.eta_largest);
            out << line;
        }
        out << "\n";
    }
    if (!out) throw MeasureError("writing " + options.csv + " failed");
}

int run(int argc, char** argv) {
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    Options options = parse_options(argc, argv);
    options.probes = find_probes(options.netlist);
    std::printf("cml_div2: injection device %s, load resistor %s\n", options.probes.injection_device.c_str(),
                options.probes.load_resistor.c_str());

    // self-oscillation with the injection off
    const fs::path free_run = simulate(options, "free_run", free_run_fin_hz, 0.0);
    const lentick::Table table = lentick::read_wrdata((free_run / "locking.dat").string());
    const auto edges = output_edges(table);
    const double free_run_hz = lentick::mean_frequency(edges, edges.size() / 2);
    const double ohms = load_ohms(free_run);

    // output node capacitance from the free-running frequency, w_osc = 1 / (R C)
    const double farads = 1.0 / (2 * pi * free_run_hz * ohms);
    const double w_osc = 1.0 / (ohms * farads);
    std::printf("load %.0f ohm, output node %.1f fF, self-oscillation %.1f MHz\n", ohms, farads * 1e15,
                free_run_hz / 1e6);

    // the latch itself modulates the injection device at twice its output frequency, which sets a floor under
    // the measured ratio near the self-oscillation frequency.
    const double self_modulation = injection_ratio(table, 2 * free_run_hz);
    std::printf("injection ratio with no injection: %.3f\n", self_modulation);

    // model curve, w_out = w_in / 2
    std::vector<Point> points;
    for (double mhz = model_low_mhz; mhz <= model_high_mhz + 1e-9; mhz += model_step_mhz)
        points.push_back({mhz * 1e6, minimum_injection_ratio(2 * pi * mhz * 1e6 / 2, w_osc), false, false, 0, 0, 0});

    // transistor sweep
    for (double mhz : sweep_mhz) points.push_back(sweep_point(options, mhz * 1e6, w_osc));

    std::stable_sort(points.begin(), points.end(),
                     [](const Point& a, const Point& b) { return a.fin_hz < b.fin_hz; });
    write_csv(options, points, ohms, farads, free_run_hz, self_modulation);
    std::printf("wrote %s\n", options.csv.c_str());
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "locking-range: %s\n", error.what());
        return 1;
    }
}
