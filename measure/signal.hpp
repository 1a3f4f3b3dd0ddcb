#pragma once

#include "measure/table.hpp"

#include <limits>
#include <vector>

namespace sokmeas {

enum class Slope { rising, falling };

constexpr double before_all = -std::numeric_limits<double>::infinity();

std::vector<double> crossings(const Signal& signal, double level, Slope slope, double from = before_all);
std::vector<double> crossings_between(const Signal& signal, double level, Slope slope, double from, double to);

// Signed time from time to the nearest of the sorted edges, the later one on a tie, and infinite
// when there are none
double nearest_edge(const std::vector<double>& edges, double time);

double value_at(const Signal& signal, double time);
Signal slice(const Signal& signal, double start, double stop);
double integral(const Signal& signal);

struct Tone {
    double mean;
    double amplitude;  // peak
};

Tone tone(const Signal& signal, double start, double stop, double frequency);

}  // namespace sokmeas
