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

// mean share of the period above the level over the last `cycles` whole periods, rising edge to rising edge, in %;
// each period must lie within 10 % of their mean
double duty_cycle_pct(const std::vector<double>& time, const std::vector<double>& value, double level,
                      std::size_t cycles);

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

// over the last `cycles` output cycles, each output period lies within `tolerance` of two input periods and the
// output edges hold a steady phase to the input edges on the circle (within `tolerance` of an input period), so the
// divider is locked and not beating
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
// amplitude of the first harmonic of a waveform that repeats every period, over `periods` whole periods from t0,
// after the ramp through its values at the period boundaries is taken out
double first_harmonic(const std::vector<double>& time, const std::vector<double>& value, double t0, double period,
                      int periods);

double time_average(const std::vector<double>& time, const std::vector<double>& value, double t0, double t1);

// mean power drawn from a supply at `volts` between t0 and t1, from its current (positive into the circuit)
double mean_power(const std::vector<double>& time, const std::vector<double>& current, double volts,
                  double t0, double t1);

// gain over frequency d ln f / dV at every point of a tuning curve, from the parabola in ln f through each point
// and its neighbours (the first and last point use the nearest three); volts strictly rising, frequencies positive
std::vector<double> log_gain_per_v(const std::vector<double>& volts, const std::vector<double>& hz);

// worst |chord / local - 1| in percent over the curve's points from v_from to v_to, where the chord is
// (f(v_mid) - f(v_gain)) / (v_mid - v_gain), the local gain is df/dv and both voltages are points of the curve
double chord_error_pct(const std::vector<double>& volts, const std::vector<double>& hz, double v_mid, double v_gain,
                       double v_from, double v_to);

}  // namespace lentick

namespace lentick {

// times at which a rising phase, in cycles, passes each whole multiple of `step`, linearly interpolated
std::vector<double> phase_crossings(const std::vector<double>& time, const std::vector<double>& phase, double step);

// largest change of the running mean of `window` consecutive values over the last `span` shifts, taken from the
// mean of the final window and never negative; needs window + span values
double running_mean_drift(const std::vector<double>& values, std::size_t window, std::size_t span);

// the latest edge at or before t
double preceding_edge(const std::vector<double>& edges, double t);

// time from the first rising pass of `low` after `after` to the next rising pass of `high`
double rise_time(const std::vector<double>& time, const std::vector<double>& value, double low, double high,
                 double after);

// over `cycles` reference cycles from reference[0], the cycles that break the count: a cycle must own exactly one
// feedback edge within half a period of its opening edge, and exactly `ratio` output edges must fall in one
// feedback cycle, counted in a window as long as that cycle that opens half a tile period before the output edge
// nearest its feedback edge (so that output edges level with the feedback edges are not counted twice or missed);
// needs cycles + 1 reference edges
std::size_t count_errors(const std::vector<double>& reference, const std::vector<double>& feedback,
                         const std::vector<double>& output, std::size_t ratio, std::size_t cycles);

// peak |f / reference_hz - 1| in percent from `from` to the end of the run, where each frequency is the mean over
// `cycles` periods centred on its time
double peak_frequency_shift_pct(const std::vector<double>& edges, double reference_hz, double from,
                                std::size_t cycles);

// edges in (from, to]
int count_between(const std::vector<double>& edges, double from, double to);

// t less the nearest edge, negative when t comes first; infinite with no edges
double offset_to_nearest(const std::vector<double>& edges, double t);

// ratio steps: feedback cycles that start at or after `from` and hold other than 7 or 8 clock edges, and steps whose
// word never shows as a whole cycle that starts after its launch and before the next launch (or the last feedback
// edge)
struct RatioSteps {
    int wrong_cycles = 0;
    int missing_steps = 0;
};
RatioSteps check_ratio_steps(const std::vector<double>& clk, const std::vector<double>& fb, double from,
                             const std::vector<double>& launches, const std::vector<int>& words);

// a spice header with its one .temp line set to temp_c; a header with no .temp line or with several fails
std::string with_temperature(const std::string& header, double temp_c);

}  // namespace lentick

namespace lentick {

// least-squares line of the net charge per reference cycle against the feedback offset (positive: feedback late)
struct ChargeLine {
    double zero_offset_s;    // offset at which the line gives no net charge
    double slope_a;          // charge per second of offset, the pump current seen by the line
    double worst_residual_s; // largest distance of a point from the line, as an offset
};

// needs three or more points over a span of offsets, and a charge that rises with the offset
ChargeLine fit_charge_line(const std::vector<double>& offsets_s, const std::vector<double>& charges_c);

// the value of largest magnitude, with its sign; on a tie the first
double worst_signed(const std::vector<double>& values);

}  // namespace lentick

namespace lentick {

// the same bands swept at the same points twice, for instance cold and hot: the largest change of any band at any
// point, each taken as faster / slower - 1 in percent, and each band's own largest change
struct FrequencyDrift {
    double worst_pct = 0.0;
    std::size_t band = 0, point = 0;  // where the worst change is
    std::vector<double> band_pct;
};

FrequencyDrift frequency_drift(const std::vector<std::vector<double>>& first_hz,
                               const std::vector<std::vector<double>>& second_hz);

}  // namespace lentick

namespace lentick {

// a noise plot written by wrdata with wr_singlescale and wr_vecnames from `all`, which lists the frequency vector
// again after the scale; that copy is checked against the scale and dropped
Table read_noise_wrdata(const std::string& path);

// power (V^2) and rms of a noise density in V/rtHz over [low_hz, high_hz], exact where the power density is a power
// law between neighbouring points. The sweep must reach both ends of the band at no more than 1/20 decade a step.
double integrated_power(const std::vector<double>& hz, const std::vector<double>& density, double low_hz,
                        double high_hz);
double integrated_rms(const std::vector<double>& hz, const std::vector<double>& density, double low_hz,
                      double high_hz);

// the density at f, a power law between the neighbouring points
double density_at(const std::vector<double>& hz, const std::vector<double>& density, double f);

// every instance's share of the output noise power over a band, from the device columns of a noise1 plot
// (onoise.m.X.Y.msky130_fd_pr__nfet_01v8 for the device in kit instance X.Y, with its sources .id, .1overf and so
// on beside it, and onoise_r.X.Y.rbody for a kit resistor's body, with _thermal and _1overf); the instances' powers
// must add up to onoise_spectrum's within 2 %
struct NoiseSource {
    std::string instance;
    double power_v2 = 0.0;
    double share_pct = 0.0;
};

struct NoiseBudget {
    double total_v2 = 0.0;
    double accounted_pct = 0.0;        // the instances' sum against the total
    std::vector<NoiseSource> sources;  // largest first
};

NoiseBudget noise_contributors(const Table& noise, double low_hz, double high_hz);

}  // namespace lentick
