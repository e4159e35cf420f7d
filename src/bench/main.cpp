#include <cstdio>
#include <exception>
#include <map>
#include <string>

#include "bench/driver.hpp"
#include "bench/jitter.hpp"

namespace {

// every mode reports a failure of its measurement on stdout, where signoff reads the bench's log
template <typename Run>
int guarded(Run run) {
    try {
        return run();
    } catch (const std::exception& failure) {
        std::printf("error: %s\n", failure.what());
        return 1;
    }
}

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, int (*)(const lentick::Bench&)> benches = {
        {"vco", lentick::vco_bench},       {"cml", [](const lentick::Bench& bench) { return lentick::cml_bench(bench); }},
        {"lock", lentick::lock_bench},     {"preset", lentick::preset_bench},
        {"divider", lentick::divider_bench}, {"ripple", lentick::ripple_bench},
        {"model", lentick::model_bench},   {"drift", lentick::drift_bench},
        {"pump", lentick::pump_bench},     {"agree", lentick::agree_bench},
        {"ratio", lentick::ratio_bench},
    };
    const std::string name = argc >= 2 ? argv[1] : "";
    const std::string mode = argc == 3 ? argv[2] : "";
    // the lock bench's two other modes: the environment for a run outside signoff, and that run itself
    if (argc == 3 && name == "lock" && mode == "prepare")
        return guarded([] { return lentick::lock_prepare(lentick::Bench::from_environment()); });
    if ((argc == 2 || argc == 3) && name == "lock-full")
        return guarded([&] { return lentick::lock_full(lentick::Bench::from_environment(), argc == 3 ? std::stoi(mode) : 200); });
    // the jitter runs' checks outside CI, through the model bench's configuration
    if (argc == 3 && name == "model" && mode == "isf-check")
        return guarded([] { return lentick::isf_check(lentick::Bench::from_environment()); });
    if (argc == 3 && name == "model" && mode == "noise-check")
        return guarded([] { return lentick::noise_check(lentick::Bench::from_environment()); });
    // the cml bench on a committed table of the ring's reach instead of live ring runs
    if (argc == 3 && name == "cml")
        return guarded([&] { return lentick::cml_bench(lentick::Bench::from_environment(), mode); });

    if (argc != 2 || !benches.count(name)) {
        std::fprintf(stderr, "usage: lentick-bench vco|cml|ripple|lock|preset|divider|model|drift|pump|agree|ratio (run by signoff, which sets SIGNOFF_*),\n"
                             "       lentick-bench cml TABLE_FOLDER, lentick-bench lock prepare, lentick-bench lock-full [cycles] (see make lock-full),\n"
                             "       or lentick-bench model isf-check|noise-check (see make isf-check and make noise-check)\n");
        return 2;
    }
    return guarded([&] { return benches.at(name)(lentick::Bench::from_environment()); });
}
