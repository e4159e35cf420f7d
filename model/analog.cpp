#include "model/analog.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <tuple>

namespace lentick::model {

namespace {

constexpr double pi = 3.14159265358979323846;

// the ring's control is linearised in time over sub-intervals this long, which puts the phase error of one
// reference cycle far below a picosecond
constexpr double substep_s = 100e-12;

// the detector raises late a little after the rising reference edge and clears it a little after the falling one
constexpr double late_raise_delay_s = 100e-12;
constexpr double late_clear_delay_s = 200e-12;

// the preset bench times a 0.3 V step to within 5 mV
const double preset_time_constants = std::log(0.3 / 0.005);

std::size_t segment(const std::vector<double>& x, double value) {
    const auto upper = std::upper_bound(x.begin(), x.end(), value);
    const std::size_t index = upper == x.begin() ? 0 : std::size_t(upper - x.begin()) - 1;
    return std::min(index, x.size() - 2);
}

}  // namespace

BandCurve::BandCurve(const std::vector<BandPoint>& rows) {
    for (const auto& row : rows) {
        volts_.push_back(row.vctrl_v);
        hz_.push_back(row.frequency_hz);
    }
    const std::size_t n = volts_.size();
    std::vector<double> width(n - 1), secant(n - 1);
    for (std::size_t k = 0; k + 1 < n; ++k) {
        width[k] = volts_[k + 1] - volts_[k];
        secant[k] = (hz_[k + 1] - hz_[k]) / width[k];
    }

    // end slopes are the end secants; inner slopes a weighted harmonic mean, which keeps every piece monotone
    slope_.assign(n, 0.0);
    slope_.front() = secant.front();
    slope_.back() = secant.back();
    for (std::size_t k = 1; k + 1 < n; ++k) {
        const double w1 = 2.0 * width[k] + width[k - 1], w2 = width[k] + 2.0 * width[k - 1];
        slope_[k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k]);
    }
}

double BandCurve::frequency(double vctrl) const {
    if (vctrl <= volts_.front()) return std::max(0.0, hz_.front() + slope_.front() * (vctrl - volts_.front()));
    if (vctrl >= volts_.back()) return hz_.back() + slope_.back() * (vctrl - volts_.back());
    const std::size_t k = segment(volts_, vctrl);
    const double h = volts_[k + 1] - volts_[k], t = (vctrl - volts_[k]) / h;
    const double t2 = t * t, t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * hz_[k] + (t3 - 2 * t2 + t) * h * slope_[k] + (-2 * t3 + 3 * t2) * hz_[k + 1] +
           (t3 - t2) * h * slope_[k + 1];
}

double BandCurve::gain(double vctrl) const {
    if (vctrl <= volts_.front()) return frequency(vctrl) > 0.0 ? slope_.front() : 0.0;
    if (vctrl >= volts_.back()) return slope_.back();
    const std::size_t k = segment(volts_, vctrl);
    const double h = volts_[k + 1] - volts_[k], t = (vctrl - volts_[k]) / h;
    const double t2 = t * t;
    return ((6 * t2 - 6 * t) * hz_[k] + (-6 * t2 + 6 * t) * hz_[k + 1]) / h + (3 * t2 - 4 * t + 1) * slope_[k] +
           (3 * t2 - 2 * t) * slope_[k + 1];
}

double BandCurve::vctrl_for(double frequency_hz) const {
    if (frequency_hz <= hz_.front()) return volts_.front() + (frequency_hz - hz_.front()) / slope_.front();
    if (frequency_hz >= hz_.back()) return volts_.back() + (frequency_hz - hz_.back()) / slope_.back();
    const std::size_t k = segment(hz_, frequency_hz);
    double low = volts_[k], high = volts_[k + 1];
    for (int step = 0; step < 60; ++step) {
        const double middle = 0.5 * (low + high);
        (frequency(middle) < frequency_hz ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

PumpTable::PumpTable(const std::vector<PumpPoint>& rows) {
    for (const auto& row : rows) {
        if (codes_.empty() || codes_.back().code != row.code) codes_.push_back({row.code, {}, {}, {}});
        codes_.back().volts.push_back(row.vctrl_v);
        codes_.back().up.push_back(row.up_a);
        codes_.back().down.push_back(row.down_a);
    }
}

std::pair<double, double> PumpTable::at(const Code& code, double vctrl) const {
    if (code.volts.size() == 1) return {code.up.front(), code.down.front()};
    const double v = std::clamp(vctrl, code.volts.front(), code.volts.back());
    const std::size_t k = segment(code.volts, v);
    const double t = (v - code.volts[k]) / (code.volts[k + 1] - code.volts[k]);
    return {code.up[k] + t * (code.up[k + 1] - code.up[k]), code.down[k] + t * (code.down[k + 1] - code.down[k])};
}

std::pair<double, double> PumpTable::currents(int code, double vctrl) const {
    if (code <= 0) return {0.0, 0.0};
    const auto above = std::lower_bound(codes_.begin(), codes_.end(), code,
                                        [](const Code& entry, int value) { return entry.code < value; });
    if (above != codes_.end() && above->code == code) return at(*above, vctrl);

    // codes outside the table scale from the nearest one
    if (above == codes_.begin() || above == codes_.end()) {
        const Code& nearest = above == codes_.end() ? codes_.back() : codes_.front();
        const auto [up, down] = at(nearest, vctrl);
        const double scale = nearest.code > 0 ? double(code) / nearest.code : 0.0;
        return {up * scale, down * scale};
    }
    const Code& below = *(above - 1);
    const auto [up_low, down_low] = at(below, vctrl);
    const auto [up_high, down_high] = at(*above, vctrl);
    const double t = double(code - below.code) / double(above->code - below.code);
    return {up_low + t * (up_high - up_low), down_low + t * (down_high - down_low)};
}

double Waveform::at(double t) const { return a + b * t + e * std::exp(-t / tau); }

// the total charge rises with the current, and the difference across R relaxes with tau = R C1 C2 / (C1 + C2)
Waveform charging(const Filter& filter, const FilterState& state, double current_a) {
    const double total = filter.c1_f + filter.c2_f;
    const double charge = filter.c2_f * state.vctrl + filter.c1_f * state.inner;
    const double across = state.vctrl - state.inner;
    const double across_final = current_a * filter.r_ohm * filter.c1_f / total;
    return {(charge + filter.c1_f * across_final) / total, current_a / total,
            filter.c1_f * (across - across_final) / total, filter.r_ohm * filter.c1_f * filter.c2_f / total};
}

FilterState charge(const Filter& filter, const FilterState& state, double current_a, double t) {
    const double vctrl = charging(filter, state, current_a).at(t);
    const double charge = filter.c2_f * state.vctrl + filter.c1_f * state.inner + current_a * t;
    return {vctrl, (charge - filter.c2_f * vctrl) / filter.c1_f};
}

Waveform presetting(const FilterState& state, double target_v, double tau_s) {
    return {target_v, 0.0, state.vctrl - target_v, tau_s};
}

double follow(const Waveform& input, double start, double tau_s, double t) {
    const double decay = std::exp(-t / tau_s);
    const double ramp = input.a + input.b * (t - tau_s);
    if (std::abs(input.tau - tau_s) > 1e-9 * tau_s) {
        const double forced = input.e * input.tau / (input.tau - tau_s);
        return ramp + forced * std::exp(-t / input.tau) + (start - (input.a - input.b * tau_s + forced)) * decay;
    }
    return ramp + input.e * t / tau_s * decay + (start - (input.a - input.b * tau_s)) * decay;
}

void PhaseDetector::reference_edge(double t) {
    if (reset_at_ != never || up_) return;
    up_ = true;
    down_ ? arm(t) : void(lone_since_ = t);
}

void PhaseDetector::feedback_edge(double t) {
    if (reset_at_ != never || down_) return;
    down_ = true;
    up_ ? arm(t) : void(lone_since_ = t);
}

void PhaseDetector::arm(double t) { reset_at_ = t + reset_s_; }

void PhaseDetector::clear() {
    up_ = down_ = false;
    reset_at_ = lone_since_ = never;
}

double pump_current(const PumpTable& pump, int code, double vctrl, bool up, bool down) {
    if (!up && !down) return 0.0;
    const auto [up_a, down_a] = pump.currents(code, vctrl);
    return (up ? up_a : 0.0) - (down ? down_a : 0.0);
}

AnalogLoop::AnalogLoop(const Parameters& parameters)
    : parameters_(parameters),
      pump_(parameters.pump),
      filter_{parameters.filter_r_ohm, parameters.filter_c1_f, parameters.vctrl_c_f},
      regulator_tau_s_(1.0 / (2.0 * pi * parameters.regulator_pole_hz)),
      preset_tau_s_(parameters.preset_settle_s / preset_time_constants),
      detector_(parameters.pfd_reset_s) {
    for (const auto& rows : parameters.bands) curves_.emplace_back(rows);
}

void AnalogLoop::set_state(const FilterState& state) {
    state_ = state;
    ring_control_ = state.vctrl;
}

void AnalogLoop::set_feedback_lead(double ring_cycles) {
    next_rise_phase_ = phase_ + ring_cycles;
    falling_next_ = false;
}

// the shifted edges must stay in order and lie ahead
void AnalogLoop::shift_reference(double from_s, double shift_s) {
    if (!(std::abs(shift_s) < 0.5 * reference_period_s) || !(from_s + std::min(shift_s, 0.0) > time_))
        throw std::invalid_argument("a reference shift of " + std::to_string(shift_s * 1e12) + " ps from " +
                                    std::to_string(from_s * 1e9) + " ns at " + std::to_string(time_ * 1e9) +
                                    " ns would reorder the reference edges or move one into the past");
    shift_from_s_ = from_s;
    shift_s_ = shift_s;
}

void AnalogLoop::morph_bands(const Parameters& other, double start_s, double span_s) {
    if (!(span_s > 0.0) || !std::isfinite(start_s))
        throw std::invalid_argument("a band morph needs a start and a positive span");
    morph_curves_.clear();
    for (const auto& rows : other.bands) morph_curves_.emplace_back(rows);
    morph_start_s_ = start_s;
    morph_span_s_ = span_s;
}

double AnalogLoop::band_frequency(int band, double control) const {
    const double own = curves_.at(band).frequency(control);
    if (morph_curves_.empty() || time_ <= morph_start_s_) return own;
    const double share = std::min(1.0, (time_ - morph_start_s_) / morph_span_s_);
    return (1.0 - share) * own + share * morph_curves_.at(band).frequency(control);
}

double AnalogLoop::frequency_at(double control) const {
    if (!controls.bias) return 0.0;
    return band_frequency(std::clamp(controls.band, 0, band_count - 1), control);
}

double AnalogLoop::ring_hz() const { return frequency_at(ring_control_); }

void AnalogLoop::check_range(double frequency) {
    if (!controls.bias) {
        ring_started_ = outside_ = false;
        return;
    }
    const bool out = frequency < parameters_.cml_low_hz || frequency > parameters_.cml_high_hz;

    // a ring that starts from rest passes through low frequencies before any count, so the divider's range
    // applies from the ring's first entry into it
    if (!ring_started_) {
        ring_started_ = !out;
        return;
    }
    if (out && !outside_) excursions_.push_back({time_, frequency, cause});
    if (out && outside_) {
        double& worst = excursions_.back().frequency_hz;
        worst = frequency < parameters_.cml_low_hz ? std::min(worst, frequency) : std::max(worst, frequency);
    }
    outside_ = out;
}

// The pump current is taken at the sub-interval's starting vctrl and held across it. A preset overrides the pump,
// because the ladder's buffers drive both filter nodes far harder than any pump code.
void AnalogLoop::substep(double h, double* crossing) {
    const bool presetting_now = controls.preset != 0;
    const double current =
        presetting_now || !controls.pump
            ? 0.0
            : pump_current(pump_, controls.icp, state_.vctrl, detector_.up(), detector_.down());
    const Waveform vctrl = presetting_now
                               ? presetting(state_, parameters_.ladder_v[std::clamp(controls.preset, 1, 3) - 1],
                                            preset_tau_s_)
                               : charging(filter_, state_, current);

    // ring phase, with the frequency taken as linear in time across the sub-interval
    auto advance = [&](double t) {
        FilterState next;
        if (presetting_now) {
            next.vctrl = vctrl.at(t);
            next.inner = vctrl.a + (state_.inner - vctrl.a) * std::exp(-t / preset_tau_s_);
        } else {
            next = charge(filter_, state_, current, t);
        }
        return std::make_pair(next, follow(vctrl, ring_control_, regulator_tau_s_, t));
    };
    const double f0 = frequency_at(ring_control_);
    auto [next, control] = advance(h);
    const double f1 = frequency_at(control);
    const double target = falling_next_ ? next_fall_phase_ : next_rise_phase_;
    const double to_go = target - phase_;
    double taken = h;
    if (0.5 * (f0 + f1) * h >= to_go) {
        const double alpha = (f1 - f0) / (2.0 * h);
        const double root = std::sqrt(std::max(0.0, f0 * f0 + 4.0 * alpha * to_go));
        taken = std::clamp(2.0 * to_go / (f0 + root), 0.0, h);
        std::tie(next, control) = advance(taken);
        phase_ = target;
        *crossing = taken;
    } else {
        phase_ += 0.5 * (f0 + f1) * h;
    }

    state_ = next;
    ring_control_ = control;
    charge_ += current * taken;
    time_ += taken;
    check_range(frequency_at(control));
}

bool AnalogLoop::integrate(double end) {
    while (time_ < end) {
        double crossing = -1.0;
        substep(std::min(substep_s, end - time_), &crossing);
        if (crossing < 0.0) continue;

        // the divider loads its ratio at the end of its cycle, and its output follows after the latency
        const double edge = time_ + parameters_.divider_latency_s;
        if (falling_next_) {
            feedback_queue_.push_back({edge, false});
            falling_next_ = false;
        } else {
            int divide = controls.ratio;
            if (divide < 6 || divide > 12) {
                ++ratio_faults_;
                divide = std::clamp(divide, 6, 12);
            }
            feedback_queue_.push_back({edge, true});
            next_fall_phase_ = phase_ + divide;
            next_rise_phase_ = phase_ + 2.0 * divide;
            falling_next_ = true;
        }
        return false;
    }
    time_ = end;
    return true;
}

Edge AnalogLoop::next_edge() {
    while (true) {
        double reference_at = double(reference_edges_ + 1) * 0.5 * reference_period_s;
        if (reference_at >= shift_from_s_) reference_at += shift_s_;
        const double reset_at = detector_.reset_time();
        const double lone_at = lone_flagged_ ? never : detector_.lone_since() + parameters_.detector_threshold_s;
        const double feedback_at = feedback_queue_.empty() ? never : feedback_queue_.front().first;
        const double next = std::min({reference_at, reset_at, lone_at, feedback_at, late_raise_at_, late_clear_at_});
        if (!integrate(next)) continue;

        if (next == reference_at) {
            ++reference_edges_;
            reference_high_ = !reference_high_;
            if (reference_high_) {
                cycle_hz_ = (phase_ - phase_at_rise_) / reference_period_s;
                phase_at_rise_ = phase_;
                detector_.reference_edge(time_);
                if (late_pending_) {
                    late_raise_at_ = time_ + late_raise_delay_s;
                    late_pending_ = false;
                }
                return Edge::reference_rise;
            }
            if (late_high_) late_clear_at_ = time_ + late_clear_delay_s;
            return Edge::reference_fall;
        }
        if (next == reset_at) {
            detector_.clear();
            lone_flagged_ = false;
            continue;
        }
        if (next == feedback_at) {
            feedback_high_ = feedback_queue_.front().second;
            feedback_queue_.pop_front();
            if (feedback_high_) detector_.feedback_edge(time_);
            return feedback_high_ ? Edge::feedback_rise : Edge::feedback_fall;
        }
        if (next == lone_at) {
            lone_flagged_ = true;
            if (reference_high_)
                late_raise_at_ = std::min(late_raise_at_, time_);
            else
                late_pending_ = true;
            continue;
        }
        if (next == late_raise_at_) {
            late_raise_at_ = never;
            if (!late_high_) {
                late_high_ = true;
                return Edge::late_rise;
            }
            continue;
        }
        late_clear_at_ = never;
        if (late_high_) {
            late_high_ = false;
            return Edge::late_fall;
        }
    }
}

}  // namespace lentick::model
