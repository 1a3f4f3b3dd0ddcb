#pragma once

namespace sokmodel {

struct ControlOutputs {
    int bank = 0;
    bool en_bias = false;
    bool en_vco = false;
    bool en_cp = false;
    bool hold = false;
    bool div_rstn = false;
    int m = 8;
    int a = 0;
    bool locked = false;
    bool lost = false;
    bool ref_lost = false;
    bool cal_done = false;
    bool cal_fail = false;

    int divide() const { return 4 * m + a; }
};

// What the loop needs from the control logic. The loop calls clock() on every CLK62 edge and
// feedback() on every FB8 edge, then reads outputs().
class Control {
public:
    virtual ~Control() = default;
    virtual void clock(bool level) = 0;
    virtual void feedback(bool level) = 0;
    virtual ControlOutputs outputs() const = 0;
};

// Static levels, as the transistor decks hold them
class FixedControl : public Control {
public:
    explicit FixedControl(ControlOutputs levels) : levels_(levels) {}
    void clock(bool) override {}
    void feedback(bool) override {}
    ControlOutputs outputs() const override { return levels_; }

private:
    ControlOutputs levels_;
};

}  // namespace sokmodel
