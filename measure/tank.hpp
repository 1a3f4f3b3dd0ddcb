#pragma once

#include "measure/figures.hpp"

namespace sokmeas {

Figures measure_tank(const Signal& plus, const Signal& minus, double from, double to);

}  // namespace sokmeas
