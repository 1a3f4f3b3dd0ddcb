#pragma once

#include "model/control.hpp"
#include "model/filter.hpp"
#include "model/tables.hpp"

#include <functional>
#include <limits>
#include <vector>

namespace sokmodel {

constexpr double never = std::numeric_limits<double>::infinity();

// Rising REF edges, with the disturbances that the benches apply
class Reference {
public:
    Reference(double period, double first) : period_(period), first_(first) {}

    void delay_from(double time, double delay) { step_at_ = time, step_s_ = delay; }
    void period_from(double time, double period) { period_at_ = time, later_period_ = period; }
    void stop(double from, double to) { stops_.push_back({from, to}); }

    double next();   // the next edge, never when there is none

private:
    double nominal(long index) const;

    double period_, first_;
    double step_at_ = never, step_s_ = 0;
    double period_at_ = never, later_period_ = 0;
    std::vector<std::pair<double, double>> stops_;
    long index_ = 0;
};

class Loop {
public:
    Loop(Corner corner, Control& control);

    // SETUP
    void set_voltages(double volts);      // every filter node
    void align();                         // REF and FB edges together now
    Reference reference;

    // DISTURBANCES
    std::array<double, codes> offset_hz{};    // added to each code's tuning curve
    void slip() { cycles_ -= divide_; }       // the divider loses one feedback period

    void run_until(double time);
    void refresh() { read_control(); }      // after the control changed outside an edge

    // STATE
    double time() const { return time_; }
    double vctrl() const { return state_[Filter::vctrl]; }
    double vcp() const { return state_[Filter::vcp]; }
    double vctrl_area() const { return area_; }           // integral of VCTRL since time zero
    double frequency() const;                              // oscillator now
    const ControlOutputs& outputs() const { return levels_; }
    long feedback_edges() const { return feedback_edges_; }
    long reference_edges() const { return reference_edges_; }
    double last_feedback() const { return last_feedback_; }
    double last_reference() const { return last_reference_; }
    const Corner& corner() const { return corner_; }

    // called after every control evaluation with the time and the new outputs
    std::function<void(double, const ControlOutputs&)> on_outputs;
    // called at every sample time with the time, at a fixed period from time zero
    std::function<void(double)> on_sample;
    double sample_period = 0;

private:
    void read_control();
    void reference_edge_now();
    void feedback_edge();
    double pump_current() const;
    bool pump_running() const;
    double oscillator_running() const;

    Corner corner_;
    Control& control_;
    Filter filter_;
    ControlOutputs levels_;

    double time_ = 0;
    Vector state_{};
    double area_ = 0;

    // divider
    int divide_ = 32;
    double cycles_ = 0;            // oscillator cycles since the last FB edge
    int feedback_count_ = 0;       // FB edges since the last FB8 toggle
    bool fb8_ = false;
    bool clk62_ = false;

    // Phase detector: the outputs turn on the skew apart and turn off together, reset_s after
    // the later one turned on, so reset_s is the time both are on.
    bool up_flop_ = false, down_flop_ = false;
    bool up_ = false, down_ = false;
    double up_on_at_ = never, down_on_at_ = never;
    double reset_at_ = never;
    double up_delay_ = 0, down_delay_ = 0;
    double up_alone_ = 1, down_alone_ = 1;    // pulsed current of a source on alone, over its DC table

    double next_reference_ = never;
    double next_sample_ = never;
    long samples_ = 0;
    long feedback_edges_ = 0, reference_edges_ = 0;
    double last_feedback_ = -never, last_reference_ = -never;
};

}  // namespace sokmodel
