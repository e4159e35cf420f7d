#pragma once

#include <deque>
#include <limits>
#include <string>
#include <utility>
#include <vector>

#include "model/parameters.hpp"

namespace lentick::model {

constexpr double reference_period_s = 20e-9;
constexpr double never = std::numeric_limits<double>::infinity();

// monotone cubic through a band's rows (Fritsch and Carlson), straight lines beyond the end rows
class BandCurve {
public:
    explicit BandCurve(const std::vector<BandPoint>& rows);
    double frequency(double vctrl) const;
    double gain(double vctrl) const;  // Hz/V
    double vctrl_for(double frequency_hz) const;
    double low_hz() const { return hz_.front(); }
    double high_hz() const { return hz_.back(); }

private:
    std::vector<double> volts_, hz_, slope_;
};

// up and down currents, linear in vctrl within a code and in code between the codes of the table
class PumpTable {
public:
    explicit PumpTable(const std::vector<PumpPoint>& rows);
    std::pair<double, double> currents(int code, double vctrl) const;

private:
    struct Code {
        int code;
        std::vector<double> volts, up, down;
    };
    std::pair<double, double> at(const Code& code, double vctrl) const;
    std::vector<Code> codes_;
};

// R in series with C1, and C2 from vctrl to ground
struct Filter {
    double r_ohm, c1_f, c2_f;
};

struct FilterState {
    double vctrl = 0.0;
    double inner = 0.0;  // C1's top plate
};

// vctrl over an interval as a + b t + e exp(-t / tau)
struct Waveform {
    double a, b, e, tau;
    double at(double t) const;
};

Waveform charging(const Filter& filter, const FilterState& state, double current_a);
FilterState charge(const Filter& filter, const FilterState& state, double current_a, double t);
Waveform presetting(const FilterState& state, double target_v, double tau_s);

// first-order pole driven by a waveform, exact
double follow(const Waveform& input, double start, double tau_s, double t);

// tri-state PFD: each edge sets its output, and both clear one reset width after the second
class PhaseDetector {
public:
    explicit PhaseDetector(double reset_s) : reset_s_(reset_s) {}
    void reference_edge(double t);
    void feedback_edge(double t);
    double reset_time() const { return reset_at_; }
    void clear();
    bool up() const { return up_; }
    bool down() const { return down_; }
    // start of the pulse that runs alone, or never
    double lone_since() const { return up_ != down_ ? lone_since_ : never; }

private:
    void arm(double t);
    double reset_s_;
    bool up_ = false, down_ = false;
    double reset_at_ = never;
    double lone_since_ = never;
};

double pump_current(const PumpTable& pump, int code, double vctrl, bool up, bool down);

// what the logic drives into the analog part
struct Controls {
    bool bias = false;
    bool pump = false;
    int preset = 0;  // 0 release, 1 Vlo, 2 Vmid, 3 Vhi
    int band = 0;
    int icp = 0;
    int ratio = 6;
};

enum class Edge { reference_rise, reference_fall, feedback_rise, feedback_fall, late_rise, late_fall };

struct Excursion {
    double time_s;
    double frequency_hz;
    std::string cause;
};

// pump, filter, regulator, ring, dividers, PFD and quiet-phase detector between the logic's edges
class AnalogLoop {
public:
    explicit AnalogLoop(const Parameters& parameters);

    // runs to the next edge that the logic sees, and returns it
    Edge next_edge();

    Controls controls;
    std::string cause = "start-up";  // label of excursions from here on

    double time() const { return time_; }
    bool reference() const { return reference_high_; }
    bool feedback() const { return feedback_high_; }
    bool late() const { return late_high_; }
    FilterState filter_state() const { return state_; }
    double ring_control() const { return ring_control_; }
    double ring_hz() const;
    double cycle_hz() const { return cycle_hz_; }  // mean ring frequency over the last reference cycle
    double ring_cycles() const { return phase_; }
    double pump_charge() const { return charge_; }
    bool ring_started() const { return ring_started_; }
    int ratio_faults() const { return ratio_faults_; }
    const std::vector<Excursion>& excursions() const { return excursions_; }
    const BandCurve& band_curve(int band) const { return curves_.at(band); }
    const PumpTable& pump_table() const { return pump_; }
    const Parameters& parameters() const { return parameters_; }

    // starting point of a run, and the ring phase still to go to the next feedback edge (in ring cycles)
    void set_state(const FilterState& state);
    void set_feedback_lead(double ring_cycles);
    // every reference edge due at or after from_s comes shift_s later, or earlier when shift_s is negative
    void shift_reference(double from_s, double shift_s);
    // from start_s on, every band's frequency at a given ring control moves linearly in time to the other case's,
    // which it reaches span_s later
    void morph_bands(const Parameters& other, double start_s, double span_s);
    // a band's frequency at a ring control, at the present time
    double band_frequency(int band, double control) const;

private:
    bool integrate(double end);  // false when it stopped at a divider edge
    void substep(double h, double* crossing);
    double frequency_at(double control) const;
    void check_range(double frequency);

    Parameters parameters_;
    std::vector<BandCurve> curves_;
    std::vector<BandCurve> morph_curves_;
    double morph_start_s_ = never;
    double morph_span_s_ = 0.0;
    PumpTable pump_;
    Filter filter_;
    double regulator_tau_s_;
    double preset_tau_s_;

    double time_ = 0.0;
    FilterState state_;
    double ring_control_ = 0.0;
    double phase_ = 0.0;
    double charge_ = 0.0;

    // reference
    long reference_edges_ = 0;
    bool reference_high_ = false;
    double phase_at_rise_ = 0.0;
    double cycle_hz_ = 0.0;
    double shift_from_s_ = never;
    double shift_s_ = 0.0;

    // dividers
    double next_rise_phase_ = 12.0;
    double next_fall_phase_ = 6.0;
    bool falling_next_ = true;
    int ratio_faults_ = 0;
    std::deque<std::pair<double, bool>> feedback_queue_;
    bool feedback_high_ = false;

    // pfd and detector
    PhaseDetector detector_;
    bool late_high_ = false;
    bool late_pending_ = false;
    bool lone_flagged_ = false;
    double late_raise_at_ = never;
    double late_clear_at_ = never;

    // divider range
    bool ring_started_ = false;
    bool outside_ = false;
    std::vector<Excursion> excursions_;
};

}  // namespace lentick::model
