#include "model/logic.hpp"

#include <stdexcept>

#include "Vlentick_ctrl.h"
#include "Vlentick_ctrl___024root.h"
#include "Vtrim_probe.h"
#include "verilated.h"

namespace lentick::model {

struct Logic::Design {
    VerilatedContext context;
    Vlentick_ctrl top{&context};
};

Logic::Logic() : design_(std::make_unique<Design>()) {
    auto& top = design_->top;
    top.ref_clk = 0;
    top.rst_n = 0;
    top.fb = 0;
    top.late = 0;
    top.reg_write = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.eval();
}

// The public scopes of the band table leave through the thread's current context, which is the one made last and
// may be gone already, so this model's own context is made current first.
Logic::~Logic() {
    Verilated::threadContextp(&design_->context);
    design_->top.final();
}

void Logic::set_reset(bool active) {
    design_->top.rst_n = !active;
    design_->top.eval();
}

void Logic::set_reference(bool high) {
    design_->top.ref_clk = high;
    design_->top.eval();
}

void Logic::set_feedback(bool high) {
    design_->top.fb = high;
    design_->top.eval();
}

void Logic::set_late(bool high) {
    design_->top.late = high;
    design_->top.eval();
}

void Logic::set_write(bool strobe, int address, int data) {
    design_->top.reg_write = strobe;
    design_->top.reg_addr = address & 3;
    design_->top.reg_wdata = data & 0xff;
    design_->top.eval();
}

int Logic::read(int address) {
    design_->top.reg_addr = address & 3;
    design_->top.eval();
    return design_->top.reg_rdata;
}

Outputs Logic::outputs() const {
    const auto& top = design_->top;
    Outputs out;
    out.bias_en = top.bias_en;
    out.pump_en = top.pump_en;
    out.out_en = top.out_en;
    out.locked = top.locked;
    out.cal_fail = top.cal_fail;
    out.refused = top.refused;
    out.busy = top.busy;
    out.preset = top.preset;
    out.band = top.band;
    out.icp = top.icp;
    out.ratio = top.ratio;
    return out;
}

BandTable Logic::band_table() const {
    const auto& root = *design_->top.rootp;
    BandTable table;
    for (int band = 0; band < band_codes; ++band)
        table[band] = {root.lentick_ctrl__DOT__table_store__DOT__count_mid[band],
                       root.lentick_ctrl__DOT__table_store__DOT__count_gain[band]};
    return table;
}

int trim_code(int ratio, int count_mid, int count_gain) {
    if (count_mid < 0 || count_mid > 511 || count_gain < 0 || count_gain > 511)
        throw std::runtime_error("trim_code: counts must lie in 0 to 511");
    if (ratio < 6 || ratio > 12) throw std::runtime_error("trim_code: the ratio must lie in 6 to 12");
    VerilatedContext context;
    Vtrim_probe probe{&context};
    auto clock = [&probe] {
        probe.clk = 1;
        probe.eval();
        probe.clk = 0;
        probe.eval();
    };
    probe.clk = 0;
    probe.rst_n = 0;
    probe.start = 0;
    probe.eval();
    probe.rst_n = 1;
    probe.ratio = ratio;
    probe.count_mid = count_mid;
    probe.count_gain = count_gain;
    probe.start = 1;
    clock();
    probe.start = 0;
    for (int cycle = 0; cycle < 64; ++cycle) {
        if (probe.done) return probe.code;
        clock();
    }
    throw std::runtime_error("trim_code: gain_trim gave no result within 64 cycles");
}

}  // namespace lentick::model
