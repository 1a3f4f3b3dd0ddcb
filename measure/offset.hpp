#pragma once

#include "measure/figures.hpp"

namespace sokmeas {

// Pump charge in each reference period against the FB minus REF error of that period, fitted by a line
// over every period but the first: the error at which no charge flows, and the slope (the pump current).
Figures measure_offset(const std::vector<double>& ref, const std::vector<double>& fb, const Signal& current);

// A train of FB minus REF errors of one sign between periods of no error: the pump current of the source
// that is on alone, as the charge of the train less that of as many periods of no error, over the
// summed error.
Figures measure_pulses(const std::vector<double>& ref, const std::vector<double>& fb, const Signal& current);

}  // namespace sokmeas
