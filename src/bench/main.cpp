#include <cstdio>
#include <exception>
#include <map>
#include <string>

#include "bench/driver.hpp"

int main(int argc, char** argv) {
    const std::map<std::string, int (*)(const lentick::Bench&)> benches = {
        {"vco", lentick::vco_bench},       {"cml", lentick::cml_bench},
        {"lock", lentick::lock_bench},     {"preset", lentick::preset_bench},
        {"divider", lentick::divider_bench}, {"tuning", lentick::tuning_bench},
    };
    if (argc != 2 || !benches.count(argv[1])) {
        std::fprintf(stderr, "usage: lentick-bench vco|cml|lock|preset|divider|tuning (run by signoff, which sets SIGNOFF_*)\n");
        return 2;
    }
    try {
        return benches.at(argv[1])(lentick::Bench::from_environment());
    } catch (const std::exception& failure) {
        std::printf("error: %s\n", failure.what());
        return 1;
    }
}
