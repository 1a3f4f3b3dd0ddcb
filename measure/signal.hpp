#pragma once

#include "measure/table.hpp"

#include <limits>
#include <vector>

namespace sokmeas {

enum class Slope { rising, falling };

constexpr double before_all = -std::numeric_limits<double>::infinity();

std::vector<double> crossings(const Signal& signal, double level, Slope slope, double from = before_all);

double value_at(const Signal& signal, double time);
Signal slice(const Signal& signal, double start, double stop);
double integral(const Signal& signal);

struct Tone {
    double mean;
    double amplitude;  // peak
};

Tone tone(const Signal& signal, double start, double stop, double frequency);

}  // namespace sokmeas
