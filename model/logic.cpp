#include "model/logic.hpp"

#include "Vctrl.h"
#include "verilated.h"

namespace sokmodel {

LogicControl::LogicControl() : context_(std::make_unique<VerilatedContext>())
{
    top_ = std::make_unique<Vctrl>(context_.get(), "ctrl");
    top_->clk62 = 0;
    top_->fb8 = 0;
    top_->addr = 0;
    top_->wdata = 0;
    top_->write = 0;
    top_->rst_n = 0;
    top_->eval();
}

LogicControl::~LogicControl()
{
    top_->final();
}

void LogicControl::reset(bool asserted)
{
    top_->rst_n = asserted ? 0 : 1;
    top_->eval();
}

void LogicControl::clock(bool level)
{
    if (!level && pending_) {
        top_->addr = pending_->first & 0xf;
        top_->wdata = pending_->second & 0xff;
        top_->write = 1;
        pending_.reset();
        driving_ = true;
    }
    top_->clk62 = level ? 1 : 0;
    top_->eval();
    if (level && driving_) {
        top_->write = 0;
        driving_ = false;
        top_->eval();
    }
}

void LogicControl::feedback(bool level)
{
    top_->fb8 = level ? 1 : 0;
    top_->eval();
}

void LogicControl::write(int address, int data)
{
    pending_ = {address, data};
}

int LogicControl::read(int address)
{
    auto held = top_->addr;
    top_->addr = address & 0xf;
    top_->eval();
    int data = top_->rdata;
    top_->addr = held;
    top_->eval();
    return data;
}

int LogicControl::msel() const
{
    return top_->msel;
}

ControlOutputs LogicControl::outputs() const
{
    ControlOutputs levels;
    levels.bank = top_->bank;
    levels.en_bias = top_->en_bias;
    levels.en_vco = top_->en_vco;
    levels.en_cp = top_->en_cp;
    levels.hold = top_->hold;
    levels.div_rstn = top_->div_rstn;
    levels.m = top_->m;
    levels.a = top_->a;
    levels.locked = top_->locked;
    levels.lost = top_->lost;
    levels.ref_lost = top_->ref_lost;
    levels.cal_done = top_->cal_done;
    levels.cal_fail = top_->cal_fail;
    return levels;
}

}  // namespace sokmodel
