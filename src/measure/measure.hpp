#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace lentick {

// any unreadable, missing or inconsistent input
class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// waveforms written by ngspice's wrdata with wr_singlescale and wr_vecnames
// names[0] is the scale (held in time) and names[i + 1] labels columns[i]
struct Table {
    std::vector<std::string> names;
    std::vector<double> time;
    std::vector<std::vector<double>> columns;
    std::string path = {};  // source file, named in error messages

    const std::vector<double>& column(const std::string& name) const;
};

Table read_wrdata(const std::string& path);

enum class Edge { rising, falling };

// threshold crossings, linearly interpolated between samples
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge);

// mean frequency over the edges after the first `skip`, from first to last edge
double mean_frequency(const std::vector<double>& edges, std::size_t skip = 0);

struct BandRange {
    double low_hz;
    double high_hz;
};

// bands ordered from code 0 (fastest) upwards
double lowest_frequency(const std::vector<BandRange>& bands);
double highest_frequency(const std::vector<BandRange>& bands);
double smallest_overlap_pct(const std::vector<BandRange>& bands);

// offset of each feedback edge after its nearest reference edge (positive: feedback late)
std::vector<double> phase_offsets(const std::vector<double>& reference, const std::vector<double>& feedback);

// over the last `cycles` output cycles, each output period spans exactly two input periods and the output
// edges hold a steady phase to the input edges (within `tolerance` of an input period), so the divider is
// locked and not beating
bool divides_by_two(const std::vector<double>& input_edges, const std::vector<double>& output_edges,
                    std::size_t cycles = 20, double tolerance = 0.05);

struct LockVerdict {
    bool locked;
    double static_phase_error_s;  // mean offset, positive when feedback is late
    double worst_offset_s;        // largest |offset|, never negative
    double frequency_error_ppm;   // signed, positive when the output is fast
};

// over the last `cycles` reference cycles: every feedback edge within `window_s` of its reference edge,
// and the output's mean frequency within `ppm` of the target
LockVerdict judge_lock(const std::vector<double>& reference, const std::vector<double>& feedback,
                       const std::vector<double>& output_edges, double target_hz,
                       std::size_t cycles = 10, double window_s = 150e-12, double ppm = 100.0);

// time average of a sampled value between t0 and t1, by the trapezoid rule
double time_average(const std::vector<double>& time, const std::vector<double>& value, double t0, double t1);

// mean power drawn from a supply at `volts` between t0 and t1, from its current (positive into the circuit)
double mean_power(const std::vector<double>& time, const std::vector<double>& current, double volts,
                  double t0, double t1);

}  // namespace lentick
