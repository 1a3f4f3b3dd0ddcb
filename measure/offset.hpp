#pragma once

#include "measure/figures.hpp"

namespace sokmeas {

// Pump charge in each reference period against the FB minus REF error of that period, fitted by a line
// over every period but the first: the error at which no charge flows, and the slope (the pump current).
Figures measure_offset(const std::vector<double>& ref, const std::vector<double>& fb, const Signal& current);

}  // namespace sokmeas
