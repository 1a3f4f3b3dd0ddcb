#pragma once

#include "measure/table.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <functional>
#include <random>
#include <string>
#include <vector>

namespace synth {

constexpr double pi = 3.14159265358979323846;

// The raw std::mt19937 sequence is fixed by the standard, unlike its distributions, so every
// platform gets the same grid.
inline std::vector<double> sample_times(double start, double stop, double shortest, double longest,
                                        unsigned seed = 1)
{
    std::mt19937 random(seed);
    std::vector<double> times{start};
    while (times.back() < stop)
        times.push_back(times.back() + shortest + (longest - shortest) * (random() / 4294967296.0));
    return times;
}

inline sokmeas::Signal sample(const std::vector<double>& times, const std::function<double(double)>& shape)
{
    sokmeas::Signal signal{times, {}};
    for (double time : times)
        signal.value.push_back(shape(time));
    return signal;
}

// Clock from 0 to 1, linear edges of the given rise time centred on each rising edge and on
// that edge plus the width
inline double clock(double time, const std::vector<double>& rising, double width, double rise)
{
    auto ramp = [&](double centre) { return std::clamp((time - centre) / rise + 0.5, 0.0, 1.0); };
    auto next = std::upper_bound(rising.begin(), rising.end(), time + rise / 2);
    auto first = next - std::min<std::ptrdiff_t>(2, next - rising.begin());
    double level = 0;
    for (auto edge = first; edge != next; ++edge)
        level += ramp(*edge) - ramp(*edge + width);
    return level;
}

// Columns share the time grid of the first one.
inline void write_table(const std::string& path, const std::vector<std::string>& names,
                        const std::vector<sokmeas::Signal>& columns)
{
    std::ofstream out(path);
    out << "time";
    for (const auto& name : names)
        out << ' ' << name;
    out << '\n';

    char number[32];
    for (std::size_t i = 0; i < columns.front().time.size(); ++i) {
        std::snprintf(number, sizeof number, "%.10e", columns.front().time[i]);
        out << number;
        for (const auto& column : columns) {
            std::snprintf(number, sizeof number, " %.10e", column.value[i]);
            out << number;
        }
        out << '\n';
    }
}

}  // namespace synth
