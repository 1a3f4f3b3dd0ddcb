#pragma once

#include "model/control.hpp"

#include <memory>
#include <optional>

class Vctrl;
class VerilatedContext;

namespace sokmodel {

// The Verilated ctrl, with its register bus
class LogicControl : public Control {
public:
    LogicControl();
    ~LogicControl() override;

    void reset(bool asserted);
    void clock(bool level) override;
    void feedback(bool level) override;
    ControlOutputs outputs() const override;

    // A write is driven from the next falling CLK62 edge and taken on the rising edge after it
    void write(int address, int data);
    bool writing() const { return pending_.has_value() || driving_; }
    int read(int address);      // combinational, works with CLK62 stopped
    int msel() const;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vctrl> top_;
    std::optional<std::pair<int, int>> pending_;
    bool driving_ = false;
};

}  // namespace sokmodel
