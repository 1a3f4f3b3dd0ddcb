#pragma once

#include "measure/figures.hpp"

namespace sokmeas {

Figures measure_tank(const Signal& plus, const Signal& minus, double from, double to);

// A signal at the falling zero crossings of plus - minus, where the decks start the tank, and its
// mean over the whole cycles between them
Figures measure_phase(const Signal& plus, const Signal& minus, const Signal& signal, double from, double to);

}  // namespace sokmeas
