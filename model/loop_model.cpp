#include "model/loop_model.hpp"

#include <stdexcept>

namespace lentick::model {

namespace {

// the logic waits this long after bias_en before its first count
constexpr long startup_wait_cycles = 800;

}  // namespace

LoopModel::LoopModel(const Parameters& parameters) : analog(parameters) {
    logic_.set_reset(true);
    apply();
    run_cycles(4);
    while (analog.reference()) step();
    logic_.set_reset(false);
    apply();
}

void LoopModel::apply() {
    const Outputs before = outputs_;
    outputs_ = logic_.outputs();
    analog.controls = {outputs_.bias_en, outputs_.pump_en, outputs_.preset, outputs_.band, outputs_.icp, outputs_.ratio};
    if (outputs_.out_en && outputs_.preset != 0 && !(before.out_en && before.preset != 0))
        gate_violations.push_back({analog.time(), outputs_.preset});
    label(before);
}

void LoopModel::label(const Outputs& before) {
    if (context_ == Context::cold) {
        if (analog.cause == "table") {
            if (outputs_.band != before.band && bands_seen_ == 0xff) analog.cause = "search";
            if (outputs_.preset != 0) bands_seen_ |= 1 << outputs_.band;
        }
    } else if (context_ == Context::step && analog.cause == "step" && outputs_.band != before.band) {
        analog.cause = "hop";
    }
}

void LoopModel::start_cold() {
    context_ = Context::cold;
    analog.cause = "start-up";
    bias_cycles_ = 0;
    bands_seen_ = 0;
}

void LoopModel::start_change(bool single_step) {
    context_ = single_step ? Context::step : Context::other;
    analog.cause = single_step ? "step" : "search";
}

void LoopModel::step() {
    switch (analog.next_edge()) {
        case Edge::reference_rise: {
            logic_.set_reference(true);
            apply();
            if (context_ == Context::cold && outputs_.bias_en && ++bias_cycles_ == startup_wait_cycles &&
                analog.cause == "start-up")
                analog.cause = "table";
            history.push_back({analog.time(), analog.cycle_hz(), analog.filter_state().vctrl, outputs_,
                               analog.filter_state().inner});
            break;
        }
        case Edge::reference_fall:
            logic_.set_reference(false);
            if (strobe_) {
                logic_.set_write(false, writes_.front().first, 0);
                writes_.pop_front();
                strobe_ = false;
            } else if (!writes_.empty()) {
                logic_.set_write(true, writes_.front().first, writes_.front().second);
                strobe_ = true;
            }
            apply();
            break;
        case Edge::feedback_rise:
        case Edge::feedback_fall:
            logic_.set_feedback(analog.feedback());
            apply();
            break;
        case Edge::late_rise:
        case Edge::late_fall:
            logic_.set_late(analog.late());
            apply();
            break;
    }
}

void LoopModel::write(int address, int data) {
    writes_.push_back({address, data});
    while (!writes_.empty()) step();
}

int LoopModel::read(int address) { return logic_.read(address); }

void LoopModel::run_cycles(int cycles) {
    for (int cycle = 0; cycle < cycles;) {
        const std::size_t recorded = history.size();
        step();
        if (history.size() != recorded) ++cycle;
    }
}

bool LoopModel::run_until(const std::function<bool(const CycleRecord&)>& done, int cycle_limit) {
    for (int cycle = 0; cycle < cycle_limit;) {
        const std::size_t recorded = history.size();
        step();
        if (history.size() == recorded) continue;
        ++cycle;
        if (done(history.back())) return true;
    }
    return false;
}

}  // namespace lentick::model
