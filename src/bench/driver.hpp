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

    // the same deck filled and written to run.sp in its own folder, without running it
    std::string prepare(const std::string& deck, const std::string& run, const Parameters& parameters) const;

    // runs ngspice on a prepared folder and checks its log
    void execute(const std::string& run_folder) const;

    // the ngspice log of a run folder, checked for the errors that ngspice reports and still exits 0
    void check_log(const std::string& run_folder) const;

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

// processor time of a bench's runs since the last call
class Lap {
public:
    explicit Lap(const Bench& bench) : bench_(bench) {}
    double operator()() {
        const double now = bench_.cpu_seconds(), spent = now - mark_;
        mark_ = now;
        return spent;
    }

private:
    const Bench& bench_;
    double mark_ = 0.0;
};

int vco_bench(const Bench& bench);
// with a folder of reach tables, the buffer supply for each input frequency comes from its CORNER.txt instead of
// ring runs
int cml_bench(const Bench& bench, const std::string& reach_table = "");
// the cml deck at one input frequency, its tails biased by the bias block, or with a reference current by a copy of
// the block's nbias diode fed that current
std::string simulate_cml(const Bench& bench, const std::string& run, const Parameters& parameters,
                         double reference_a = 0.0);
// whether that deck's tile clock divides its input by two over the last `cycles` output cycles
bool cml_divides(const Bench& bench, const Table& table, double vbuf, std::size_t cycles);
int ripple_bench(const Bench& bench);
int lock_bench(const Bench& bench);
int lock_prepare(const Bench& bench);
int lock_full(const Bench& bench, int cycle_limit);
int preset_bench(const Bench& bench);
int divider_bench(const Bench& bench);
int model_bench(const Bench& bench);
int drift_bench(const Bench& bench);
int pump_bench(const Bench& bench);
int agree_bench(const Bench& bench);
int ratio_bench(const Bench& bench);

// one settled point of the oscillator (regulator, ring, band bank and divider load) from the vco deck
struct RingPoint {
    double frequency_hz;
    double vreg_v;     // mean regulator output over the measured cycles
    double current_a;  // mean supply current of the ring and its bands over the same cycles
};

RingPoint ring_point(const Bench& bench, int band, double vctrl, const std::string& run);
// the same with the ring frequency bounded by the caller, which shortens the run
RingPoint ring_point(const Bench& bench, int band, double vctrl, const std::string& run, double low_hz,
                     double high_hz);
// a shorter run for calibration probes, whose counts are far coarser than its frequency
RingPoint ring_point_short(const Bench& bench, int band, double vctrl, const std::string& run, double low_hz,
                           double high_hz, std::size_t cycles);
RingPoint ring_point_short(const Bench& bench, int band, double vctrl, const std::string& run, std::size_t cycles);
double ring_frequency(const Bench& bench, int band, double vctrl, const std::string& run);

// one band swept over vctrl: ring frequency, regulator output and ring supply current at each point
struct RingCurve {
    int band = 0;
    std::vector<double> vctrl, hz, vreg, current;
};

// every band at the given points, each run bounded by the run before it as the vco bench bounds its own; the runs
// are named PREFIX_bandB_MILLIVOLTS
std::vector<RingCurve> measure_ring(const Bench& bench, const std::vector<double>& volts, const std::string& prefix);

// the first rising feedback edge a reference period (within 5 %) after the one before it; the TSPC divider leaves
// an operating point in the middle of a count and takes its ratio word at the second or third edge, so the first
// cycles are short. `what` names the run in the error when there is none
std::size_t full_count(const std::vector<double>& feedback, const std::string& what);

}  // namespace lentick
