#include "bench/driver.hpp"

#include "model/loop.hpp"

#include <sys/resource.h>
#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace lentick {

namespace {

std::string environment(const char* name) {
    const char* value = std::getenv(name);
    if (!value || !*value) throw MeasureError(std::string("the bench needs ") + name + ", which signoff sets");
    return value;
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

// ngspice goes on after some of these and still exits 0
const std::regex failure(R"((^|\n)\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|)"
                         R"(Unable to open|Undefined parameter|Too (few|many) parameters|could not find a valid modelname|)"
                         R"(is not a valid .* line|no such vector)");

}  // namespace

Bench Bench::from_environment() {
    Bench bench;
    bench.root = fs::current_path().string();
    bench.folder = environment("SIGNOFF_DIR");
    bench.header = environment("SIGNOFF_HEADER");
    bench.netlist = environment("SIGNOFF_NETLIST");
    bench.corner = environment("SIGNOFF_CORNER");
    bench.vdd = std::stod(environment("SIGNOFF_VDD"));
    return bench;
}

std::string Bench::prepare(const std::string& deck, const std::string& run, const Parameters& parameters) const {
    const fs::path source = fs::path(root) / "benches" / (deck + ".sp");
    std::string text = read_text(source);

    const std::string marker = "*@setup";
    const auto at = text.find("\n" + marker + "\n");
    if (at == std::string::npos) throw MeasureError(source.string() + " has no line " + marker);
    std::string setup = ".include \"" + header + "\"\n.include \"" + netlist + "\"\n";
    for (const auto& [name, value] : parameters) setup += ".param " + name + "=" + number(value) + "\n";
    text.replace(at + 1, marker.size() + 1, setup);
    for (std::size_t place; (place = text.find("$PDK_ROOT")) != std::string::npos;) text.replace(place, 9, environment("PDK_ROOT"));
    for (std::size_t place; (place = text.find("$ROOT")) != std::string::npos;) text.replace(place, 5, root);

    const fs::path work = fs::path(folder) / run;
    fs::create_directories(work);
    std::ofstream(work / "run.sp") << text;
    return work.string();
}

std::string Bench::simulate(const std::string& deck, const std::string& run, const Parameters& parameters) const {
    const std::string work = prepare(deck, run, parameters);
    execute(work);
    return work;
}

void Bench::execute(const std::string& run_folder) const {
    const std::string command = "cd '" + run_folder + "' && ngspice -b run.sp > run.log 2>&1";
    const int status = std::system(command.c_str());
    if (status != 0 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw MeasureError("ngspice failed in " + run_folder + " (exit status " + std::to_string(status) + ")");
    check_log(run_folder);
}

void Bench::check_log(const std::string& run_folder) const {
    const fs::path path = fs::path(run_folder) / "run.log";
    const std::string log = read_text(path);
    std::smatch found;
    if (std::regex_search(log, found, failure))
        throw MeasureError("ngspice reported '" + found.str() + "' in " + path.string());
}

Table Bench::waveforms(const std::string& run_folder, const std::string& file) const {
    return read_wrdata((fs::path(run_folder) / file).string());
}

double Bench::cpu_seconds() const {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

void print_figure(const std::string& name, double value) {
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

std::size_t full_count(const std::vector<double>& feedback, const std::string& what) {
    const double period_s = 1.0 / reference_hz;
    for (std::size_t k = 1; k < feedback.size(); ++k)
        if (std::abs(feedback[k] - feedback[k - 1] - period_s) < 0.05 * period_s) return k;
    std::string edges;
    for (double edge : feedback) edges += " " + std::to_string(edge * 1e9);
    throw MeasureError(what + ": no feedback cycle of a full count among the edges at" + edges + " ns");
}

}  // namespace lentick
