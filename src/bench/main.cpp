#include <cstdio>
#include <exception>
#include <map>
#include <string>

#include "bench/driver.hpp"

int main(int argc, char** argv) {
    const std::map<std::string, int (*)(const lentick::Bench&)> benches = {
        {"vco", lentick::vco_bench},       {"cml", [](const lentick::Bench& bench) { return lentick::cml_bench(bench); }},
        {"lock", lentick::lock_bench},     {"preset", lentick::preset_bench},
        {"divider", lentick::divider_bench}, {"ripple", lentick::ripple_bench},
        {"model", lentick::model_bench},   {"drift", lentick::drift_bench},
        {"pump", lentick::pump_bench},     {"agree", lentick::agree_bench},
        {"ratio", lentick::ratio_bench},
    };
    // the lock bench's two other modes: the environment for a run outside signoff, and that run itself
    const std::string mode = argc == 3 ? argv[2] : "";
    if (argc == 3 && std::string(argv[1]) == "lock" && mode == "prepare") {
        try {
            return lentick::lock_prepare(lentick::Bench::from_environment());
        } catch (const std::exception& failure) {
            std::printf("error: %s\n", failure.what());
            return 1;
        }
    }
    if ((argc == 2 || argc == 3) && std::string(argv[1]) == "lock-full") {
        try {
            return lentick::lock_full(lentick::Bench::from_environment(), argc == 3 ? std::stoi(mode) : 200);
        } catch (const std::exception& failure) {
            std::printf("error: %s\n", failure.what());
            return 1;
        }
    }

    if (argc == 3 && std::string(argv[1]) == "cml") {
        try {
            return lentick::cml_bench(lentick::Bench::from_environment(), mode);
        } catch (const std::exception& failure) {
            std::printf("error: %s\n", failure.what());
            return 1;
        }
    }

    if (argc != 2 || !benches.count(argv[1])) {
        std::fprintf(stderr, "usage: lentick-bench vco|cml|ripple|lock|preset|divider|model|drift|pump|agree|ratio (run by signoff, which sets SIGNOFF_*),\n"
                             "       lentick-bench cml TABLE_FOLDER, lentick-bench lock prepare, or lentick-bench lock-full [cycles] (see make lock-full)\n");
        return 2;
    }
    try {
        return benches.at(argv[1])(lentick::Bench::from_environment());
    } catch (const std::exception& failure) {
        std::printf("error: %s\n", failure.what());
        return 1;
    }
}
