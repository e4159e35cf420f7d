#pragma once

#include <memory>

#include "model/loop.hpp"

namespace lentick::model {

struct Outputs {
    bool bias_en = false;
    bool pump_en = false;
    bool out_en = false;
    bool locked = false;
    bool cal_fail = false;
    bool refused = false;
    bool busy = false;
    int preset = 0;
    int band = 0;
    int icp = 0;
    int ratio = 0;
};

// the Verilated lentick_ctrl; every setter evaluates the design
class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void set_reset(bool active);
    void set_reference(bool high);
    void set_feedback(bool high);
    void set_late(bool high);
    void set_write(bool strobe, int address, int data);
    int read(int address);
    Outputs outputs() const;
    // the band table's counts as the logic holds them
    BandTable band_table() const;

private:
    struct Design;
    std::unique_ptr<Design> design_;
};

// pump code for a ratio from a band's two counts through the Verilated gain_trim
int trim_code(int ratio, int count_mid, int count_gain);

}  // namespace lentick::model
