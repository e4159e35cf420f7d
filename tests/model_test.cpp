#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>

#include "model/analog.hpp"
#include "model/parameters.hpp"
#include "model/small_signal.hpp"

using namespace lentick;
using namespace lentick::model;

namespace {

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

}  // namespace

int main() {
    known_loop();
    filter_step();
    parameter_errors();
    pfd_pump();
    band_curve();
    divider_range();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
