#pragma once

#include "model/linear.hpp"
#include "model/tables.hpp"

#include <vector>

namespace sokmodel {

struct StepRow {
    double time_s;     // start of the reference period
    double base_v;     // VCTRL averaged over the period, no step
    double step_v;     // the same with the step
};

// Event-driven loop started in lock at one code, every REF edge from at_s on delayed by step_s
std::vector<StepRow> phase_step(const Corner& corner, int code, double vstart, double step_s, double at_s,
                                double length_s);

// Per-period averages of VCTRL in a run at one code whose REF period changes at at_s
std::vector<double> frequency_step(const Corner& corner, int code, double vstart, double period_s, double at_s,
                                   double length_s);

// The continuous loop of open_loop(): change of VCTRL averaged over each reference period after a
// REF delay of step_s at at_s, or after a REF period of period_s from at_s (zero keeps it)
std::vector<double> linear_response(const LoopGain& loop, double step_s, double period_s, double at_s,
                                    double length_s);

}  // namespace sokmodel
