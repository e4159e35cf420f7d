#include "bench/jitter.hpp"

#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>

namespace fs = std::filesystem;

namespace lentick {

LockPoint lock_point(const Bench& bench, const std::string& parameter_path) {
    const fs::path program = fs::path(bench.root) / "build" / "bin" / "lentick-model";
    if (!fs::exists(program)) throw MeasureError(program.string() + " does not exist yet, so no lock point");
    const std::string log = bench.folder + "/lock_point.log";
    const std::string command =
        "cd '" + bench.root + "' && '" + program.string() + "' lock-point '" + parameter_path + "' > '" + log + "' 2>&1";
    const int status = std::system(command.c_str());
    if (status != 0 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw MeasureError("the model found no lock point at N = 12 on " + parameter_path + ", see " + log);

    std::ifstream in(log);
    const std::regex line_form(R"(^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$)");
    std::map<std::string, double> printed;
    for (std::string line; std::getline(in, line);) {
        std::smatch match;
        if (!std::regex_match(line, match, line_form)) throw MeasureError(log + ": unparsed line '" + line + "'");
        printed[match[1]] = std::stod(match[2]);
    }
    auto value = [&](const std::string& name) {
        if (!printed.count(name)) throw MeasureError(log + " gives no " + name);
        return printed.at(name);
    };
    LockPoint lock;
    lock.ratio = static_cast<int>(value("lock_ratio"));
    lock.band = static_cast<int>(value("lock_band"));
    lock.code = static_cast<int>(value("lock_code"));
    lock.vctrl_v = value("lock_vctrl_v");
    lock.ring_hz = value("lock_ring_mhz") * 1e6;
    lock.gain_hz_per_v = value("lock_gain_ghz_per_v") * 1e9;
    lock.icp_a = value("lock_icp_ua") * 1e-6;
    std::printf("lock point at N = %d: band %d, code %d, vctrl %.4f V, ring %.1f MHz, %.3f GHz/V, %.1f uA\n", lock.ratio,
                lock.band, lock.code, lock.vctrl_v, lock.ring_hz / 1e6, lock.gain_hz_per_v / 1e9, lock.icp_a * 1e6);
    return lock;
}

}  // namespace lentick
