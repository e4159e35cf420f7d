#include <cmath>
#include <complex>
#include <cstdio>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "bench/loop_runs.hpp"
#include "model/analog.hpp"
#include "model/parameters.hpp"
#include "model/phase_noise.hpp"
#include "model/small_signal.hpp"
#include "model/spur.hpp"

using namespace lentick;
using namespace lentick::model;

namespace {

// the bench's measurement names sit beside the model's
using lentick::model::Edge;
using lentick::model::Parameters;

int passed = 0, failed = 0;

void check(const std::string& name, bool ok, const std::string& detail = "") {
    (ok ? passed : failed)++;
    if (!ok) std::printf("FAIL %s%s%s\n", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
}

void near(const std::string& name, double value, double expected, double tolerance) {
    char detail[160];
    std::snprintf(detail, sizeof detail, "%.6g, expected %.6g +- %.3g", value, expected, tolerance);
    check(name, std::abs(value - expected) <= tolerance, detail);
}

void fails_with(const std::string& name, const std::string& needle, const std::function<void()>& body) {
    try {
        body();
        check(name, false, "no error");
    } catch (const ParameterError& error) {
        const std::string message = error.what();
        check(name, message.find(needle) != std::string::npos, "'" + message + "' lacks '" + needle + "'");
    }
}

// a nominal loop: every band a straight line of 1.1 GHz/V, band 0 at 1.2 GHz at 0.75 V, 2.5 uA a code, up 10 % strong
std::string nominal_text(const std::string& replace_key = "", const std::string& replacement = "") {
    std::ostringstream text;
    const std::pair<std::string, std::string> scalars[] = {
        {"corner", "nominal"},
        {"vdd_v", "1.8"},
        {"ladder_v", "0.7 1.0 1.3"},
        {"filter_r_ohm", "8000"},
        {"filter_c1_f", "55e-12"},
        {"vctrl_c_f", "0.95e-12"},
        {"regulator_pole_hz", "5e7"},
        {"pfd_reset_s", "3e-10"},
        {"divider_latency_s", "1e-9"},
        {"cml_range_hz", "2.5e8 1.98e9"},
        {"preset_settle_s", "7.6e-8"},
        {"detector_threshold_s", "5e-10"},
    };
    for (const auto& [key, value] : scalars) {
        if (key == replace_key)
            text << replacement << "\n";
        else
            text << key << " " << value << "   # nominal\n";
    }
    for (int band = 0; band < band_count; ++band)
        for (double vctrl : {0.7, 1.0, 1.3})
            text << "band " << band << " " << vctrl << " " << (1.2e9 + 1.1e9 * (vctrl - 0.75)) * std::pow(0.85, band)
                 << " 1e-3\n";
    for (int code : {1, 31})
        for (double vctrl : {0.7, 1.3})
            text << "pump " << code << " " << vctrl << " " << code * 2.75e-6 << " " << code * 2.5e-6 << "\n";
    return text.str();
}

Parameters nominal(const std::string& replace_key = "", const std::string& replacement = "") {
    std::istringstream text(nominal_text(replace_key, replacement));
    return parse_parameters(text, "nominal.params");
}

void known_loop() {
    // K and Icp for the design centre at 2N = 24
    const Parameters parameters = nominal();
    const double kvco = 1.56e9;
    const LoopFigures figures =
        loop_figures(small_signal(parameters, kvco, 12, trim_constant() * 24.0 / kvco));
    near("known loop: crossover 2.9 MHz", figures.crossover_hz / 1e6, 2.9, 0.1);
    near("known loop: closed-loop -3 dB near 5.5 MHz", figures.closed_loop_3db_hz / 1e6, 5.5, 0.4);
    near("known loop: phase margin near 60 deg", figures.phase_margin_deg, 60.0, 2.0);

    // the tile ratio doubles into the loop ratio: N = 6 with the same Icp crosses over about twice as high
    const LoopFigures six = loop_figures(small_signal(parameters, kvco, 6, trim_constant() * 24.0 / kvco));
    near("known loop: half the ratio, twice the crossover", six.crossover_hz / figures.crossover_hz, 1.9, 0.2);
}

void filter_step() {
    // 40 uA into the filter from rest, against v(t) = I t / Ct + I R (C1 / Ct)^2 (1 - exp(-t / tau))
    const Filter filter{8e3, 55e-12, 0.95e-12};
    const double current = 40e-6, total = filter.c1_f + filter.c2_f;
    const double tau = filter.r_ohm * filter.c1_f * filter.c2_f / total;
    for (double t : {2e-9, 7.5e-9, 30e-9, 400e-9}) {
        FilterState state;
        for (int step = 0; step < 10; ++step) state = charge(filter, state, current, t / 10.0);
        const double expected = current * t / total +
                                current * filter.r_ohm * std::pow(filter.c1_f / total, 2) * (1.0 - std::exp(-t / tau));
        char at[32];
        std::snprintf(at, sizeof at, "%.1f ns", t * 1e9);
        near(std::string("filter step: vctrl at ") + at + " (mV)", state.vctrl * 1e3, expected * 1e3,
             1e-3 * expected * 1e3);
        near(std::string("filter step: charge kept at ") + at + " (fC)",
             (filter.c2_f * state.vctrl + filter.c1_f * state.inner) * 1e15, current * t * 1e15, 1e-6);
    }

    // a negative current discharges by the same amount
    const FilterState down = charge(filter, {1.0, 1.0}, -current, 30e-9);
    const FilterState up = charge(filter, {1.0, 1.0}, current, 30e-9);
    near("filter step: sign of the current", down.vctrl - 1.0, -(up.vctrl - 1.0), 1e-9);

    // the regulator pole against 1 - exp(-t / tau_r) for a step, and a lag of tau_r behind a ramp
    const double tau_r = 1.0 / (2.0 * 3.14159265358979 * 5e7);
    near("regulator: step at one time constant", follow({1.0, 0.0, 0.0, 1e-9}, 0.0, tau_r, tau_r), 1.0 - std::exp(-1.0),
         1e-9);
    near("regulator: ramp lags by tau_r (ns)", (1e6 * 100e-9 - follow({0.0, 1e6, 0.0, 1e-9}, 0.0, tau_r, 100e-9)) / 1e6 * 1e9,
         tau_r * 1e9, 1e-3);
}

void parameter_errors() {
    check("nominal case reads", nominal().bands[7].size() == 3);
    fails_with("missing key is named", "missing key 'pfd_reset_s'", [] { nominal("pfd_reset_s", ""); });
    fails_with("garbled number names its line", "nominal.params:9: 'divider_latency_s' field 1 is not a number",
               [] { nominal("divider_latency_s", "divider_latency_s 7.3e-1O"); });
    fails_with("wrong field count names its line", "nominal.params:3: 'ladder_v' needs 3 fields, found 2",
               [] { nominal("ladder_v", "ladder_v 0.7 1.0"); });
    fails_with("unknown key names its line", "nominal.params:2: unknown key 'vdd'", [] { nominal("vdd_v", "vdd 1.8"); });
    fails_with("repeated key names its line", "nominal.params:6: 'filter_r_ohm' appears twice",
               [] { nominal("vctrl_c_f", "filter_r_ohm 9000"); });
    fails_with("missing file", "cannot open", [] { read_parameters("tests/cases/model/nokit.params"); });
}

// a feedback edge offset from the reference edge by a known time, through the loop's own events
struct Cycle {
    double offset_s, charge_c;
    bool late;
};

Cycle one_cycle(double offset_s) {
    const Parameters parameters = nominal();
    AnalogLoop loop(parameters);
    loop.controls = {true, true, 0, 0, 20, 12};
    loop.set_state({0.75, 0.75});
    const double reference_s = 0.5 * reference_period_s;
    loop.set_feedback_lead((reference_s + offset_s - parameters.divider_latency_s) * loop.ring_hz());

    double reference_at = -1.0, feedback_at = -1.0;
    bool late = false;
    while (loop.time() < 1.5 * reference_period_s) {
        const Edge edge = loop.next_edge();
        if (edge == Edge::reference_rise && reference_at < 0.0) reference_at = loop.time();
        if (edge == Edge::feedback_rise && feedback_at < 0.0) feedback_at = loop.time();
        if (edge == Edge::late_rise) late = true;
        if (edge == Edge::reference_fall && reference_at > 0.0) break;
    }
    return {feedback_at - reference_at, loop.pump_charge(), late};
}

void pfd_pump() {
    // up is 10 % stronger than down; both run for the reset width after the second edge
    const Parameters parameters = nominal();
    const double up = 20 * 2.75e-6, down = 20 * 2.5e-6, reset = parameters.pfd_reset_s;
    for (double offset : {1e-9, -1e-9, 0.2e-9}) {
        const Cycle cycle = one_cycle(offset);
        const std::string name = "pfd and pump, feedback " + std::to_string(int(std::lround(offset * 1e12))) + " ps";
        near(name + ": edge offset (ps)", cycle.offset_s * 1e12, offset * 1e12, 5.0);
        const double lead = std::max(cycle.offset_s, 0.0), lag = std::max(-cycle.offset_s, 0.0);
        const double expected = up * (lead + reset) - down * (lag + reset);
        near(name + ": net charge (fC)", cycle.charge_c * 1e15, expected * 1e15, 0.01 * std::abs(expected) * 1e15);
        check(name + ": late only beyond the threshold", cycle.late == (std::abs(offset) > parameters.detector_threshold_s));
    }
    check("pfd and pump: a late feedback edge charges up", one_cycle(1e-9).charge_c > 40e-15);
    check("pfd and pump: an early feedback edge charges down", one_cycle(-1e-9).charge_c < -30e-15);
}

// band 0 preset from Vlo (1145 MHz) to Vhi (1805 MHz) against a divider that stops at 1.5 GHz, then back
void divider_range() {
    const Parameters parameters = nominal("cml_range_hz", "cml_range_hz 2.5e8 1.5e9");
    AnalogLoop loop(parameters);
    loop.controls = {true, false, 1, 0, 0, 6};
    loop.set_state({0.7, 0.7});
    auto run_to = [&](double t) {
        while (loop.time() < t) loop.next_edge();
    };
    run_to(1e-6);
    check("divider range: none at Vlo", loop.excursions().empty() && loop.ring_started());
    loop.cause = "table";
    loop.controls.preset = 3;
    run_to(2e-6);
    loop.controls.preset = 1;
    run_to(3e-6);
    check("divider range: one excursion to Vhi and back", loop.excursions().size() == 1);
    if (loop.excursions().size() == 1) {
        const Excursion& excursion = loop.excursions().front();
        near("divider range: excursion starts within the preset (ns)", excursion.time_s * 1e9, 1020.0, 20.0);
        near("divider range: worst frequency (MHz)", excursion.frequency_hz / 1e6, 1805.0, 1.0);
        check("divider range: cause", excursion.cause == "table");
    }
}

void band_curve() {
    // the curve passes through its rows, keeps rising, and inverts
    const Parameters parameters = nominal();
    const BandCurve curve(parameters.bands[0]);
    near("band curve at a row (MHz)", curve.frequency(1.0) / 1e6, 1475.0, 1e-6);
    near("band curve gain of a straight band (GHz/V)", curve.gain(0.9) / 1e9, 1.1, 1e-6);
    near("band curve inverse (V)", curve.vctrl_for(1.2e9), 0.75, 1e-6);
    near("band curve beyond its rows (MHz)", curve.frequency(1.4) / 1e6, 1915.0, 1e-6);
}

// every band moved to a case 10 % slower, linearly from 100 ns to 300 ns, with vctrl held at Vmid
void band_morph() {
    const Parameters parameters = nominal();
    Parameters slower = parameters;
    for (auto& rows : slower.bands)
        for (auto& row : rows) row.frequency_hz *= 0.9;
    AnalogLoop loop(parameters);
    loop.controls = {true, false, 2, 3, 0, 6};
    loop.set_state({1.0, 1.0});
    loop.morph_bands(slower, 100e-9, 200e-9);
    auto run_to = [&](double t) {
        while (loop.time() < t) loop.next_edge();
    };
    const double band3 = BandCurve(parameters.bands[3]).frequency(1.0);
    const double band0 = BandCurve(parameters.bands[0]).frequency(0.8);
    run_to(60e-9);
    near("band morph: before its start (MHz)", loop.band_frequency(3, 1.0) / 1e6, band3 / 1e6, 1e-6);
    run_to(200e-9);
    const double share = (loop.time() - 100e-9) / 200e-9;
    near("band morph: halfway, band 3 (MHz)", loop.band_frequency(3, 1.0) / 1e6, band3 * (1 - 0.1 * share) / 1e6, 1e-6);
    near("band morph: halfway, band 0 off Vmid (MHz)", loop.band_frequency(0, 0.8) / 1e6, band0 * (1 - 0.1 * share) / 1e6,
         1e-6);
    run_to(400e-9);
    near("band morph: after its end (MHz)", loop.band_frequency(3, 1.0) / 1e6, 0.9 * band3 / 1e6, 1e-6);
    near("band morph: the ring runs on the moved band (MHz)", loop.cycle_hz() / 1e6, 0.9 * band3 / 1e6, 0.5);

    bool refused = false;
    try {
        loop.morph_bands(slower, 500e-9, 0.0);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    check("band morph: a span of zero is refused", refused);
}

// started in lock on the reference edge at 10 ns, with every reference edge from 45 ns on shifted
std::vector<std::pair<double, double>> shifted_cycles(double shift_s) {
    const Parameters parameters = nominal();
    AnalogLoop loop(parameters);
    loop.controls = {true, true, 0, 0, 20, 12};
    loop.set_state({0.75, 0.75});
    loop.set_feedback_lead((0.5 * reference_period_s - parameters.divider_latency_s) * loop.ring_hz());
    loop.shift_reference(45e-9, shift_s);

    std::vector<double> reference, feedback;
    while (reference.size() < 4 || loop.time() < reference.back() + 0.5 * reference_period_s) {
        const Edge edge = loop.next_edge();
        if (edge == Edge::reference_rise) reference.push_back(loop.time());
        if (edge == Edge::feedback_rise) feedback.push_back(loop.time());
    }
    std::vector<std::pair<double, double>> cycles;
    for (double at : reference) {
        double nearest = never;
        for (double edge : feedback)
            if (std::abs(edge - at) < std::abs(nearest - at)) nearest = edge;
        cycles.push_back({at, nearest - at});
    }
    return cycles;
}

void reference_shift() {
    // the nominal pump's 10 % stronger up current moves the offset by itself, so each run is held to an unshifted one
    const auto unshifted = shifted_cycles(0.0);
    check("reference shift: four unshifted cycles", unshifted.size() >= 4);
    for (double shift : {-500e-12, 300e-12}) {
        const auto cycles = shifted_cycles(shift);
        const std::string name = "reference shift " + std::to_string(int(std::lround(shift * 1e12))) + " ps";
        check(name + ": four cycles", cycles.size() >= 4);
        if (cycles.size() < 4 || unshifted.size() < 4) continue;
        near(name + ": edge before the shift (ns)", cycles[1].first * 1e9, 30.0, 1e-6);
        near(name + ": first shifted edge (ns)", cycles[2].first * 1e9, 50.0 + shift * 1e9, 1e-6);
        near(name + ": period after the shift (ns)", (cycles[3].first - cycles[2].first) * 1e9, 20.0, 1e-6);
        near(name + ": offset before the shift (ps)", cycles[1].second * 1e12, unshifted[1].second * 1e12, 1e-3);
        near(name + ": offset moved by the shift (ps)", (cycles[2].second - unshifted[2].second) * 1e12,
             -shift * 1e12, 5.0);
        const double moved = cycles[2].second - unshifted[2].second, next = cycles[3].second - unshifted[3].second;
        check(name + ": the loop pulls the offset back", next * moved > 0 && std::abs(next) < std::abs(moved));
    }

    AnalogLoop loop(nominal());
    loop.controls = {true, true, 0, 0, 20, 12};
    loop.set_state({0.75, 0.75});
    while (loop.time() < 25e-9) loop.next_edge();
    auto refused = [&](double from_s, double shift_s) {
        try {
            loop.shift_reference(from_s, shift_s);
        } catch (const std::invalid_argument&) {
            return true;
        }
        return false;
    };
    check("reference shift: an edge moved into the past is refused", refused(25.2e-9, -500e-12));
    check("reference shift: half a period is refused", refused(45e-9, 10e-9));
    check("reference shift: an edge ahead is taken", !refused(45e-9, -500e-12));
}

bool measure_fails(const std::function<void()>& body) {
    try {
        body();
    } catch (const MeasureError&) {
        return true;
    }
    return false;
}

void step_measures() {
    // one feedback edge a cycle, 30 ps late, then 470 ps late
    const std::vector<double> reference = {10e-9, 30e-9, 50e-9};
    const auto offsets = cycle_offsets(reference, {10.03e-9, 30.03e-9, 50.47e-9}, "known");
    check("cycle offsets: three", offsets.size() == 3);
    if (offsets.size() == 3) near("cycle offsets: last (ps)", offsets[2] * 1e12, 470.0, 1e-6);
    near("cycle offsets: an early edge is negative (ps)", cycle_offsets({10e-9}, {9.98e-9}, "early").front() * 1e12,
         -20.0, 1e-6);
    check("cycle offsets: a missing feedback edge fails",
          measure_fails([&] { cycle_offsets(reference, {10.03e-9, 50.47e-9}, "missing"); }));
    check("cycle offsets: two feedback edges in a cycle fail",
          measure_fails([&] { cycle_offsets(reference, {10.03e-9, 25e-9, 30.03e-9, 50.47e-9}, "doubled"); }));

    // each sequence from its own base: differences of 50 ps one cycle after the step and -75 ps two after
    const std::vector<double> transistor = {0.0, -10e-12, 490e-12, 290e-12, 90e-12};
    const std::vector<double> model = {0.0, 20e-12, 520e-12, 270e-12, 195e-12};
    const StepError error = step_error(transistor, model, 2, 3, 500e-12);
    near("step error: worst of the cycles (%)", error.pct, 15.0, 1e-6);
    check("step error: worst cycle", error.cycle == 2);
    const StepError swapped = step_error(model, transistor, 2, 3, 500e-12);
    near("step error: either order (%)", swapped.pct, 15.0, 1e-6);
    const std::vector<double> early = {0.0, -10e-12, 490e-12, 155e-12, 90e-12};
    const StepError first = step_error(early, model, 2, 3, 500e-12);
    near("step error: a worse earlier cycle (%)", first.pct, 17.0, 1e-6);
    check("step error: a worse earlier cycle is the one", first.cycle == 1);
    near("step error: a step twice as large halves it (%)", step_error(transistor, model, 2, 3, 1e-9).pct, 7.5, 1e-6);
    check("step error: too few cycles fail", measure_fails([&] { step_error(transistor, {0.0, 1e-12}, 2, 3, 500e-12); }));
    check("step error: a non-number fails",
          measure_fails([&] { step_error(transistor, {0.0, 0.0, NAN, 0.0, 0.0}, 2, 3, 500e-12); }));

    // a pulse from 12.2 to 12.5 ns on 5 ps samples, after a first one at 2 ns
    std::vector<double> time, value;
    for (int i = 0; i <= 3000; ++i) {
        const double t = i * 5e-12;
        time.push_back(t);
        value.push_back((t > 2e-9 && t < 2.4e-9) || (t > 12.2e-9 && t < 12.5e-9) ? 1.8 : 0.0);
    }
    near("pulse width: the pulse after 10 ns (ps)", pulse_width(time, value, 0.9, 10e-9) * 1e12, 300.0, 5.0);
    check("pulse width: no pulse fails", measure_fails([&] { pulse_width(time, value, 0.9, 13e-9); }));

    // a first-order pole at 80 MHz, gain 0.49
    std::vector<double> hz, re, im;
    for (int i = 0; i <= 120; ++i) {
        const double f = 1e4 * std::pow(10.0, i / 20.0);
        const std::complex<double> h = 0.49 / std::complex<double>(1.0, f / 80e6);
        hz.push_back(f);
        re.push_back(h.real());
        im.push_back(h.imag());
    }
    near("falloff: first-order pole (MHz)", falloff_hz(hz, re, im) / 1e6, 80.0, 0.8);
    check("falloff: a flat response fails",
          measure_fails([&] { falloff_hz(hz, std::vector<double>(hz.size(), 1.0), std::vector<double>(hz.size(), 0.0)); }));

    // the loop filter behind 10 Mohm, sampled on the deck's decades
    const double r = 8e3, c1 = 45e-12, c2 = 0.95e-12, hold = 10e6;
    std::vector<double> fz, zre, zim;
    for (int i = 0; i <= 60; ++i) {
        const double f = 1e4 * std::pow(10.0, i / 10.0), w = 2 * std::acos(-1.0) * f;
        const std::complex<double> j(0.0, 1.0);
        const std::complex<double> z = 1.0 / (1.0 / hold + j * w * c2 + 1.0 / (r + 1.0 / (j * w * c1)));
        fz.push_back(i % 10 == 0 ? std::pow(10.0, 4 + i / 10) : f);
        zre.push_back(z.real());
        zim.push_back(z.imag());
    }
    const FilterFit fit = fit_filter(fz, zre, zim, hold, 1e5, 1e7, 1e8);
    near("filter fit: R (kohm)", fit.r_ohm / 1e3, 8.0, 0.008);
    near("filter fit: C1 (pF)", fit.c1_f * 1e12, 45.0, 0.045);
    near("filter fit: C2 (fF)", fit.c2_f * 1e15, 950.0, 1.0);
    check("filter fit: a missing decade fails", measure_fails([&] { fit_filter(fz, zre, zim, hold, 1e5, 1e7, 3e8); }));
    check("filter fit: a plain resistor fails", measure_fails([&] {
              fit_filter(fz, std::vector<double>(fz.size(), 5e3), std::vector<double>(fz.size(), 0.0), hold, 1e5, 1e7, 1e8);
          }));
}

// 1 mV at 50 MHz on a 1 GHz/V ring deviates it by 1 MHz, the tile clock by 0.5 MHz: beta 0.01, sidebands at
// 0.005 (-46.02 dBc); a regulator pole at the reference takes 3.01 dB more
void reference_spur() {
    near("spur: no regulator pole", reference_spur_dbc(1e-3, 1e9, 1e15), -46.021, 0.01);
    near("spur: regulator pole at the reference", reference_spur_dbc(1e-3, 1e9, 50e6), -49.031, 0.01);
    near("spur: ten times the ripple", reference_spur_dbc(10e-3, 1e9, 1e15), -26.021, 0.01);
    bool refused = false;
    try {
        reference_spur_dbc(0.0, 1e9, 1e15);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    check("spur: no ripple is refused", refused);
}


bool noise_fails(const std::function<void()>& body) {
    try {
        body();
    } catch (const NoiseError&) {
        return true;
    }
    return false;
}

void phase_noise_integration() {
    constexpr double pi = 3.14159265358979323846;
    const auto grid = model::log_grid(jitter_low_hz, jitter_high_hz, integration_points_per_decade);

    // a white voltage on a tuning input is A / f^2 in excess time, and through the loop's 1 / (1 + G) with
    // G = fc / jf a first-order high-pass, A / (fc^2 + f^2), whose integral is (A / fc) (atan(f2 / fc) - atan(f1 / fc))
    const double volts = 1e-16, gain = 1e9, ring = 1.2e9, fc = 2e6;
    const double a = gain * gain * volts / (4 * pi * pi * ring * ring);
    const model::Spectrum white{{1e3, 1e8}, {volts, volts}};
    const model::Spectrum open = tuning_excess(white, gain, ring, no_pole, grid, "white");
    const model::Spectrum closed = closed_loop(open, [&](double f) { return std::complex<double>(0.0, -fc / f); });
    const double exact = a / fc * (std::atan(jitter_high_hz / fc) - std::atan(jitter_low_hz / fc));
    near("phase noise: 1/f^2 through a high-pass, against its closed form", std::pow(jitter_s(closed), 2) / exact, 1.0,
         1e-4);
    near("phase noise: open loop at 1 MHz is A / f^2", model::density_at(open, 1e6, "open") / (a / 1e12), 1.0, 1e-9);
    near("phase noise: a pole on the path at 1 MHz halves the power there",
         model::density_at(tuning_excess(white, gain, ring, 1e6, grid, "pole"), 1e6, "pole") / (a / 1e12), 0.5, 1e-9);
    near("phase noise: L(f) of 1e-30 s^2/Hz at 600 MHz (dBc/Hz)", phase_noise_dbc(1e-30, 600e6),
         10 * std::log10(std::pow(2 * pi * 600e6, 2) * 1e-30 / 2), 1e-9);
    model::Spectrum flicker{model::log_grid(1e4, 1e5, 20), {}};
    for (double f : flicker.hz) flicker.density.push_back(1e-10 * 1e4 / f);
    near("phase noise: a 1/f density over one decade", integrated(flicker, 1e4, 1e5, "1/f") / (1e-6 * std::log(10.0)),
         1.0, 1e-9);

    // the ring's own noise at twelve bias points: nodes n, ISF s0, thermal S_w and flicker K / f at every point
    const int nodes = 6, count = 12;
    const double s0 = 400.0, thermal = 4e-22, corner = 1e6;
    auto points_with = [&](const std::function<double(double)>& flicker_share) {
        std::vector<BiasPoint> points;
        for (int k = 0; k < count; ++k) {
            const double phase = double(k) / count;
            InstanceNoise device{"xring.xm1", {{1e3, 1e8}, {thermal, thermal}},
                                 {{1e3, 1e8}, {thermal * corner / 1e3 * flicker_share(phase),
                                               thermal * corner / 1e8 * flicker_share(phase)}}};
            points.push_back({phase, {device}});
        }
        return points;
    };
    const auto steady = points_with([](double) { return 1.0; });
    const Isf constant{{0.0, 0.5}, {s0, s0}};
    const RingExcess flat = ring_excess(constant, steady, nodes, grid);
    for (double f : {1e4, 1e6, 2e7}) {
        char at[32];
        std::snprintf(at, sizeof at, "%.0e Hz", f);
        near(std::string("ring: constant ISF, thermal is n s0^2 S_w / (4 pi^2 f^2) at ") + at,
             model::density_at(flat.thermal, f, "thermal") / (nodes * s0 * s0 * thermal / (4 * pi * pi * f * f)), 1.0,
             1e-9);
        near(std::string("ring: constant ISF, flicker is n s0^2 K / (f (2 pi f)^2) at ") + at,
             model::density_at(flat.flicker, f, "flicker") /
                 (nodes * s0 * s0 * thermal * corner / f / (4 * pi * pi * f * f)),
             1.0, 1e-6);
    }

    // a sine ISF has no mean, so no flicker is converted, and the mean of its square is half its peak's
    Isf sine;
    for (int k = 0; k < 48; ++k) {
        sine.phase.push_back(k / 48.0);
        sine.shift_s_per_c.push_back(s0 * std::sin(2 * pi * k / 48.0));
    }
    const RingExcess swung = ring_excess(sine, steady, nodes, grid);
    near("ring: sine ISF, thermal is half the constant ISF's",
         model::density_at(swung.thermal, 1e6, "thermal") / model::density_at(flat.thermal, 1e6, "thermal"), 0.5, 1e-9);
    check("ring: sine ISF converts no flicker",
          model::density_at(swung.flicker, 1e6, "flicker") < 1e-12 * model::density_at(flat.flicker, 1e6, "flicker"));

    // flicker present over half the cycle: its mean modulation is half, a quarter of the power
    const auto half = points_with([](double phase) { return phase < 0.5 ? 1.0 : 0.0; });
    near("ring: flicker over half the cycle gives a quarter of the power",
         model::density_at(ring_excess(constant, half, nodes, grid).flicker, 1e6, "half") /
             model::density_at(flat.flicker, 1e6, "flicker"),
         0.25, 1e-9);

    // gating by the pump's duty: thermal by the duty, flicker by its square
    const InstanceNoise pump{"xpump", {{1e3, 1e8}, {2.0, 2.0}}, {{1e3, 1e8}, {3.0, 3.0}}};
    near("gated: thermal by the duty, flicker by its square", gated(pump, 0.1, "pump").density[0], 0.2 + 0.03, 1e-12);

    // a noise plot: a kit transistor and a kit resistor with their sources, and the output
    const std::vector<double> hz = {1e3, 1e4, 1e5};
    std::vector<std::string> names = {"frequency",
                                      "inoise_spectrum",
                                      "onoise.m.xring.xm2.msky130_fd_pr__pfet_01v8_lvt",
                                      "onoise.m.xring.xm2.msky130_fd_pr__pfet_01v8_lvt.1overf",
                                      "onoise.m.xring.xm2.msky130_fd_pr__pfet_01v8_lvt.id",
                                      "onoise_r.xfilter.xr.rbody",
                                      "onoise_r.xfilter.xr.rbody_1overf",
                                      "onoise_r.xfilter.xr.rbody_thermal",
                                      "onoise_spectrum"};
    std::vector<std::vector<double>> columns = {{1, 1, 1}, {5, 5, 5}, {4, 4, 4}, {3, 3, 3},
                                                {2, 2, 2}, {0, 0, 0}, {2, 2, 2}, {std::sqrt(29.0), std::sqrt(29.0), std::sqrt(29.0)}};
    const auto instances = instance_noise(names, hz, columns, "plot");
    check("noise plot: two instances", instances.size() == 2);
    if (instances.size() == 2) {
        check("noise plot: instance names", instances[0].instance == "xfilter.xr" && instances[1].instance == "xring.xm2");
        near("noise plot: transistor flicker power", instances[1].flicker.density[1], 16.0, 1e-12);
        near("noise plot: transistor thermal power, the rest", instances[1].thermal.density[1], 9.0, 1e-12);
        near("noise plot: resistor thermal power", instances[0].thermal.density[1], 4.0, 1e-12);
    }

    // a missing or garbled plot fails
    auto without = [&](std::size_t column) {
        auto fewer_names = names;
        auto fewer = columns;
        fewer_names.erase(fewer_names.begin() + column + 1);
        fewer.erase(fewer.begin() + column);
        return std::make_pair(fewer_names, fewer);
    };
    check("noise plot: a missing flicker column fails", noise_fails([&] {
              const auto [n, c] = without(2);
              instance_noise(n, hz, c, "plot");
          }));
    check("noise plot: a missing output column fails", noise_fails([&] {
              const auto [n, c] = without(7);
              instance_noise(n, hz, c, "plot");
          }));
    check("noise plot: a missing device fails on the output's total", noise_fails([&] {
              auto short_names = names;
              auto short_columns = columns;
              short_names.erase(short_names.begin() + 5, short_names.begin() + 8);
              short_columns.erase(short_columns.begin() + 4, short_columns.begin() + 7);
              instance_noise(short_names, hz, short_columns, "plot");
          }));
    check("noise plot: a nan fails", noise_fails([&] {
              auto garbled = columns;
              garbled[2][1] = NAN;
              instance_noise(names, hz, garbled, "plot");
          }));
    check("noise plot: frequencies that do not rise fail",
          noise_fails([&] { instance_noise(names, {1e3, 1e5, 1e4}, columns, "plot"); }));
    check("noise plot: a column short of the frequencies fails", noise_fails([&] {
              auto garbled = columns;
              garbled[3].pop_back();
              instance_noise(names, hz, garbled, "plot");
          }));

    // spectra that do not cover the band fail
    check("phase noise: a spectrum from 20 kHz does not cover the band", noise_fails([&] {
              tuning_excess({{2e4, 1e8}, {volts, volts}}, gain, ring, no_pole, grid, "short");
          }));
    check("phase noise: a spectrum to 20 MHz does not cover the band",
          noise_fails([&] { jitter_s(model::Spectrum{{1e4, 2e7}, {1e-30, 1e-31}}); }));
    check("phase noise: a step wider than 1/20 decade fails",
          noise_fails([&] { jitter_s(model::Spectrum{{1e4, 3e7}, {1e-30, 1e-31}}); }));
    check("phase noise: a nan in a spectrum fails",
          noise_fails([&] { tuning_excess({{1e3, 1e5, 1e8}, {volts, NAN, volts}}, gain, ring, no_pole, grid, "nan"); }));
    check("ring: a device spectrum short of the band fails", noise_fails([&] {
              auto short_points = steady;
              short_points[3].devices[0].thermal = {{1e5, 1e8}, {thermal, thermal}};
              ring_excess(constant, short_points, nodes, grid);
          }));
    check("ring: bias points with other devices fail", noise_fails([&] {
              auto other = steady;
              other[5].devices[0].instance = "xring.xm3";
              ring_excess(constant, other, nodes, grid);
          }));
    check("ring: an ISF with a phase past the cycle fails",
          noise_fails([&] { ring_excess({{0.0, 1.2}, {s0, s0}}, steady, nodes, grid); }));
    check("gated: a duty above one fails", noise_fails([&] { gated(pump, 1.5, "pump"); }));
}
}  // namespace

int main() {
    known_loop();
    filter_step();
    parameter_errors();
    pfd_pump();
    reference_spur();
    band_curve();
    band_morph();
    divider_range();
    reference_shift();
    step_measures();
    phase_noise_integration();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
