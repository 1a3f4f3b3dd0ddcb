#pragma once

#include "measure/figures.hpp"

namespace sokmeas {

struct StepRuns {
    Signal base_ref;    // REF of the run with no step; its rising edges bound the periods of both runs
    Signal base_vctrl;
    Signal step_vctrl;
};

// REF rising edges of the run with no step, the first edge_count of them where edge_count is above 0
std::vector<double> step_edges(const StepRuns& runs, double level, int edge_count = 0);

// VCTRL of the step run less that of the run with no step, averaged over each reference period, from
// the period that starts on REF edge first_index (counted from 0 among the rising edges) to the last
// of those edges
std::vector<double> step_response(const StepRuns& runs, double level, int first_index, int edge_count = 0);

// The response of the transistors from the step edge, its peak, and where a model response is given
// (one value for each period from the same edge) the largest difference as a share of that peak
Figures measure_response(const std::vector<double>& transistors, const std::vector<double>& model, double period);

}  // namespace sokmeas
