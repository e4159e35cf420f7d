#pragma once

#include <string>
#include <utility>
#include <vector>

#include "measure/measure.hpp"

namespace lentick {

using Parameters = std::vector<std::pair<std::string, double>>;

// one bench run at one corner, as signoff starts it
class Bench {
public:
    static Bench from_environment();

    // fills a template from benches/, runs ngspice on it in a folder of its own, and returns that folder
    std::string simulate(const std::string& deck, const std::string& run, const Parameters& parameters) const;

    Table waveforms(const std::string& folder, const std::string& file) const;

    std::string root;
    std::string folder;
    std::string header;
    std::string netlist;
    std::string corner;
    double vdd = 0.0;

    // processor time of every ngspice run so far
    double cpu_seconds() const;
};

void print_figure(const std::string& name, double value);

int vco_bench(const Bench& bench);
int cml_bench(const Bench& bench);
int lock_bench(const Bench& bench);
int preset_bench(const Bench& bench);
int divider_bench(const Bench& bench);
int tuning_bench(const Bench& bench);

// one settled point of the oscillator (regulator, ring, band bank and divider load) from the vco deck
struct RingPoint {
    double frequency_hz;
    double vreg_v;     // mean regulator output over the measured cycles
    double current_a;  // mean supply current of the ring and its bands over the same cycles
};

RingPoint ring_point(const Bench& bench, int band, double vctrl, const std::string& run);
double ring_frequency(const Bench& bench, int band, double vctrl, const std::string& run);

}  // namespace lentick
