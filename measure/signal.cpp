#include "measure/signal.hpp"

#include <algorithm>
#include <cmath>

namespace sokmeas {

namespace {

constexpr double pi = 3.14159265358979323846;

}  // namespace

std::vector<double> crossings(const Signal& signal, double level, Slope slope, double from)
{
    const auto& t = signal.time;
    const auto& v = signal.value;
    std::vector<double> edges;
    for (std::size_t i = 1; i < t.size(); ++i) {
        double before = v[i - 1] - level;
        double after = v[i] - level;
        bool crossed = slope == Slope::rising ? before < 0 && after >= 0 : before >= 0 && after < 0;
        if (!crossed)
            continue;
        double edge = t[i - 1] + (t[i] - t[i - 1]) * before / (before - after);
        if (edge >= from)
            edges.push_back(edge);
    }
    return edges;
}

std::vector<double> crossings_between(const Signal& signal, double level, Slope slope, double from, double to)
{
    auto edges = crossings(signal, level, slope, from);
    edges.erase(std::upper_bound(edges.begin(), edges.end(), to), edges.end());
    return edges;
}

double nearest_edge(const std::vector<double>& edges, double time)
{
    auto after = std::lower_bound(edges.begin(), edges.end(), time);
    double nearest = INFINITY;
    if (after != edges.end())
        nearest = *after - time;
    if (after != edges.begin() && time - *(after - 1) < std::abs(nearest))
        nearest = *(after - 1) - time;
    return nearest;
}

double value_at(const Signal& signal, double time)
{
    const auto& t = signal.time;
    if (t.empty() || time < t.front() || time > t.back())
        throw MeasureError("time " + show(time) + " s is outside the run");

    std::size_t i = std::upper_bound(t.begin(), t.end(), time) - t.begin();
    if (i == t.size())
        return signal.value.back();
    double share = (time - t[i - 1]) / (t[i] - t[i - 1]);
    return signal.value[i - 1] + share * (signal.value[i] - signal.value[i - 1]);
}

Signal slice(const Signal& signal, double start, double stop)
{
    if (!(stop > start))
        throw MeasureError("time window " + show(start) + " to " + show(stop) + " s is empty");

    Signal part{{start}, {value_at(signal, start)}};
    const auto& t = signal.time;
    std::size_t first = std::upper_bound(t.begin(), t.end(), start) - t.begin();
    std::size_t last = std::lower_bound(t.begin(), t.end(), stop) - t.begin();
    for (std::size_t i = first; i < last; ++i) {
        part.time.push_back(t[i]);
        part.value.push_back(signal.value[i]);
    }
    part.time.push_back(stop);
    part.value.push_back(value_at(signal, stop));
    return part;
}

double integral(const Signal& signal)
{
    double sum = 0;
    for (std::size_t i = 1; i < signal.time.size(); ++i)
        sum += (signal.time[i] - signal.time[i - 1]) * (signal.value[i] + signal.value[i - 1]) / 2;
    return sum;
}

Tone tone(const Signal& signal, double start, double stop, double frequency)
{
    auto part = slice(signal, start, stop);
    double span = stop - start;
    double mean = integral(part) / span;

    // The mean is taken out first because on an uneven grid the trapezoid error of a large
    // bias times the cosine is comparable to a millivolt ripple.
    Signal in_phase = part;
    Signal quadrature = part;
    for (std::size_t i = 0; i < part.time.size(); ++i) {
        double phase = 2 * pi * frequency * part.time[i];
        double ripple = part.value[i] - mean;
        in_phase.value[i] = ripple * std::cos(phase);
        quadrature.value[i] = ripple * std::sin(phase);
    }
    return {mean, 2 / span * std::hypot(integral(in_phase), integral(quadrature))};
}

}  // namespace sokmeas
