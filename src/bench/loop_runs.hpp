#pragma once

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstddef>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "bench/driver.hpp"
#include "model/loop.hpp"

namespace lentick {

constexpr int tile_ratio = 12;
constexpr int loop_ratio = 2 * tile_ratio;
constexpr double period_s = 1.0 / reference_hz;
// with the ratio register preset, the first full count ends one feedback cycle after the first edge, which comes
// within a cycle of the start (31.3 ns at tt, schematic)
constexpr double start_stop_s = 2.4 * period_s;
constexpr double ring_skip_s = 14e-9;
// the transistor ring at rest in the loop, pump off, is measured from ring_skip_s to here
constexpr double rest_end_s = 30e-9;

struct Calibration {
    int band = 0;
    int icp_code = 0;
    double kvco_hz_per_v = 0.0;
    double vctrl_start = 0.0;
    double target_hz = 0.0;
};

// the start-up table, the band search and the gain trim as the control logic performs them (choose_band), on ring
// frequencies that the caller measures for every band in turn: at_vmid(band, vmid, bands measured so far) and
// at_gain(band, v_gain, f_mid); a target that no band holds fails, as cal_fail would
struct BandTrim {
    int band = 0;
    int icp_code = 0;
    double kvco_hz_per_v = 0.0;
    double vmid = 0.0, f_mid = 0.0;
    double v_gain = 0.0, f_gain = 0.0;
};

BandTrim search_band(double vdd, double target_hz,
                     const std::function<double(int, double, const std::map<int, double>&)>& at_vmid,
                     const std::function<double(int, double, double)>& at_gain);

// the same on short ring runs at the preset voltages, and a start voltage near lock
Calibration calibrate(const Bench& bench, double target_hz);

// y = y1 + b (x - x1) + c (x - x1)^2 through three points
struct Parabola {
    double at = 0.0;
    double value = 0.0;
    double slope = 0.0;
    double curvature = 0.0;
};

// the ring, bands, buffers and dividers as the settle run's stand-in sees them at one corner
struct OscillatorFit {
    Parabola log_frequency;  // ln f against vreg
    Parabola current;        // ring supply current against vreg
    double capacitance_f = 0.0;
    double latency_s = 0.0;
    double rise_s = 0.0;
    double vreg_start = 0.0;
    std::vector<double> vctrl;      // the fit's ring runs, rising
    std::vector<RingPoint> points;

    double frequency(double vreg) const;
};

// three ring runs around the calibration's start voltage
OscillatorFit fit_oscillator(const Bench& bench, const Calibration& calibration);

// the state that a transistor run of the whole loop starts from
struct LoopStart {
    double vctrl = 0.0;
    double inner = 0.0;  // the filter's inner node, xdut.xfilter.c1top
    double vreg = 0.0;
};

Parameters loop_parameters(const Calibration& calibration, const LoopStart& start, bool pump_on, double stop_s);

// the reference source of a run of the whole loop: a rising edge at the ref node at each given time, each a falling
// source edge through the inverter, held for half the gap to the next edge or 9.94 ns at most. Until
// `follow_until_s` the source is the inverse of the feedback instead, so the ref node repeats every feedback edge
// one inverter delay later: the PFD sees paired edges, however short, while the TSPC divider takes its ratio word,
// and a run that switches to the placed edges later is the same run as one that never switches, up to the switch.
void write_reference(const std::string& folder, const std::vector<double>& edges, double inverter_s, double vdd,
                     double follow_until_s);

// one transient run of the whole transistor loop (benches/lock.sp), checked to have started from its preset; the
// first run of a bench leaves its operating point for the later ones
Table run_loop(const Bench& bench, const std::string& run, const Parameters& parameters, double vctrl,
               const std::vector<double>& reference_edges, double inverter_s, double follow_until_s = 0.0);

std::vector<double> rising(const Table& table, const std::string& column, double level);

// a column's value at the first sample at or after t
double value_at(const Table& table, const std::string& column, double t);

// mean ring frequency of a transistor run after it has settled, at half the ring's own supply
double ring_frequency_after(const Table& table, double skip_s);
double ring_frequency_between(const Table& table, double from_s, double to_s);

struct StartRun {
    double full_count_s = 0.0;  // first rising feedback edge that ends a full count
    double inverter_s = 0.0;    // from the reference source to the ref node
    double rest_hz = 0.0;       // transistor ring from ring_skip_s to rest_end_s, at the calibration's vctrl
    double rest_vreg_v = 0.0;   // vreg over the same span
};

// divider chain latency and feedback rise time from the first feedback edge of a short transistor run; its
// reference edges only show the inverter's delay, because the pump stays off, so its first 30 ns also give the
// transistor ring at rest at the calibration's vctrl
StartRun measure_divider(const Bench& bench, const Calibration& calibration, OscillatorFit& fit);

// judged reference edges for a run that repeats a pre-run, whose reference followed the feedback throughout, up to
// the switch to placed edges: from `lead` ahead of the pre-run's first feedback edge that ends a full count, every
// reference period. The switch goes just after the feedback's last fall before that edge, where the feedback and the
// placed source are both low, so the ref node does not move at the switch.
struct Placement {
    std::vector<double> edges;
    double follow_until_s = 0.0;
};

Placement place_reference(const Table& pre, double vdd, double lead_s, double inverter_s, std::size_t cycles);

// step runs
// These are inline so that the model's unit tests can reach them without the bench driver.

// feedback edge minus reference edge for every reference edge, each owning exactly one feedback edge within half a
// period
inline std::vector<double> cycle_offsets(const std::vector<double>& reference, const std::vector<double>& feedback,
                                         const std::string& what) {
    std::vector<double> offsets;
    for (double edge : reference) {
        const auto first = std::lower_bound(feedback.begin(), feedback.end(), edge - period_s / 2);
        const auto last = std::lower_bound(feedback.begin(), feedback.end(), edge + period_s / 2);
        if (last - first != 1)
            throw MeasureError(what + ": " + std::to_string(last - first) + " feedback edges in the reference cycle at " +
                               std::to_string(edge * 1e9) + " ns");
        offsets.push_back(*first - edge);
    }
    return offsets;
}

// largest difference of two offset sequences over the `after` cycles from index `before`, each taken relative to
// its own value at index before - 1, as a share of the step in percent
struct StepError {
    double pct = 0.0;
    std::size_t cycle = 0;  // counted from the step
};

inline StepError step_error(const std::vector<double>& transistor, const std::vector<double>& model,
                            std::size_t before, std::size_t after, double step_s) {
    if (before == 0 || after == 0 || !(step_s > 0) || transistor.size() < before + after || model.size() < before + after)
        throw MeasureError("step comparison: " + std::to_string(transistor.size()) + " transistor and " +
                           std::to_string(model.size()) + " model cycles, " + std::to_string(before + after) +
                           " needed");
    StepError worst;
    for (std::size_t j = 0; j < after; ++j) {
        const std::size_t k = before + j;
        const double gap = (transistor[k] - transistor[before - 1]) - (model[k] - model[before - 1]);
        if (!std::isfinite(gap)) throw MeasureError("step comparison: cycle " + std::to_string(j) + " is not a number");
        if (std::abs(gap) / step_s * 100 > worst.pct) worst = {std::abs(gap) / step_s * 100, j};
    }
    return worst;
}

// width of the first pulse that rises after t
inline double pulse_width(const std::vector<double>& time, const std::vector<double>& value, double level, double after) {
    const auto rises = crossings(time, value, level, Edge::rising);
    const auto falls = crossings(time, value, level, Edge::falling);
    const auto rise = std::upper_bound(rises.begin(), rises.end(), after);
    if (rise == rises.end()) throw MeasureError("no pulse rises after " + std::to_string(after * 1e9) + " ns");
    const auto fall = std::upper_bound(falls.begin(), falls.end(), *rise);
    if (fall == falls.end()) throw MeasureError("the pulse at " + std::to_string(*rise * 1e9) + " ns does not fall");
    return *fall - *rise;
}

// frequency at which |H| has fallen 3 dB below its first point, interpolated on log scales
inline double falloff_hz(const std::vector<double>& hz, const std::vector<double>& re, const std::vector<double>& im) {
    if (hz.empty() || re.size() != hz.size() || im.size() != hz.size()) throw MeasureError("falloff: no response");
    const double level = std::hypot(re.front(), im.front()) / std::sqrt(2.0);
    for (std::size_t k = 1; k < hz.size(); ++k) {
        const double now = std::hypot(re[k], im[k]), before = std::hypot(re[k - 1], im[k - 1]);
        if (now < level) return hz[k - 1] * std::pow(hz[k] / hz[k - 1], std::log(before / level) / std::log(before / now));
    }
    throw MeasureError("falloff: the response never falls 3 dB");
}

// series R and C1 with a shunt C2, from the impedance of vctrl held by `hold_ohm`: C2 where both capacitors
// short, R where C1 shorts and C1 where R is small, each refined with the others until they settle
struct FilterFit {
    double r_ohm = 0.0, c1_f = 0.0, c2_f = 0.0;
};

inline FilterFit fit_filter(const std::vector<double>& hz, const std::vector<double>& re, const std::vector<double>& im,
                            double hold_ohm, double low_hz, double mid_hz, double high_hz) {
    const std::complex<double> j(0.0, 1.0);
    auto admittance = [&](double f) {
        for (std::size_t k = 0; k < hz.size() && k < re.size() && k < im.size(); ++k)
            if (std::abs(hz[k] / f - 1) < 1e-6) return 1.0 / std::complex<double>(re[k], im[k]) - 1.0 / hold_ohm;
        throw MeasureError("filter fit: no point at " + std::to_string(f) + " Hz");
    };
    const double turn = 2 * std::acos(-1.0);
    const double w_low = turn * low_hz, w_mid = turn * mid_hz, w_high = turn * high_hz;
    const auto y_low = admittance(low_hz), y_mid = admittance(mid_hz), y_high = admittance(high_hz);

    FilterFit fit;
    fit.c2_f = y_high.imag() / w_high;
    for (int pass = 0; pass < 50; ++pass) {
        const FilterFit last = fit;
        fit.r_ohm = (1.0 / (y_mid - j * w_mid * fit.c2_f)).real();
        fit.c1_f = -1.0 / (w_low * (1.0 / (y_low - j * w_low * fit.c2_f)).imag());
        fit.c2_f = (y_high - 1.0 / (fit.r_ohm + 1.0 / (j * w_high * fit.c1_f))).imag() / w_high;
        if (std::abs(fit.c2_f / last.c2_f - 1) + std::abs(fit.r_ohm / last.r_ohm - 1) < 1e-9 && fit.r_ohm > 0 &&
            fit.c1_f > 0 && fit.c2_f > 0)
            return fit;
    }
    throw MeasureError("filter fit: no series R and C1 with a shunt C2 fits the impedance");
}

// block decks of the model bench at one point, shared with the agree bench
struct PumpRow {
    int code;
    double vctrl, up_a, down_a;
};

// up and down currents of one code, swept from vfrom to vto in `intervals` steps by a source that sits at vmid
std::vector<PumpRow> pump_sweep(const Bench& bench, int code, double vmid, double vfrom, double vto, int intervals,
                                const std::string& run);

// pfd pulse widths at zero phase error, against the pump at `code` and vctrl
struct PfdPulses {
    double up_s = 0.0, down_s = 0.0;
    double reset_s() const { return 0.5 * (up_s + down_s); }
};
// the ngspice log of a run folder, whole
std::string read_log(const std::string& folder);

// the log of a noise run, which must have solved `solves` times on the sparse solver and never on KLU, which breaks
// .noise
std::string noise_log(const std::string& folder, int solves);

// a value that a deck prints as "name = value" in its log
double printed(const std::string& log, const std::string& name, const std::string& folder);

PfdPulses pfd_pulses(const Bench& bench, int code, double vctrl, const std::string& run = "pfd");

// regulator from vctrl to vreg, loaded by the band's ring current
struct RegulatorResponse {
    double gain = 0.0, pole_hz = 0.0;
};
RegulatorResponse regulator_response(const Bench& bench, int band, double vctrl, double ring_a, const std::string& run);

// the filter and every parasitic on vctrl from its impedance
FilterFit vctrl_filter(const Bench& bench, int band, int code, double vctrl);

// noise on vreg from the bias and regulator at the calibrated lock point, the ring as its fitted mean load and vctrl
// held through the filter's impedance (regnoise.cpp); run by the agree bench, which has all three inputs
void regulator_noise(const Bench& bench, const Calibration& calibration, const OscillatorFit& fit,
                     const FilterFit& filter);

}  // namespace lentick
