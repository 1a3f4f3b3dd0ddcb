#include "measure/clock.hpp"

#include "measure/signal.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <utility>

namespace sokmeas {

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();

double first_crossing(const Signal& clock, double level, Slope slope, double start, double stop)
{
    auto found = crossings(slice(clock, start, stop), level, slope);
    if (found.empty())
        throw MeasureError("no edge through " + show(level) + " V between " + show(start) + " and " + show(stop) + " s");
    return found.front();
}

double last_crossing(const Signal& clock, double level, Slope slope, double start, double stop)
{
    auto found = crossings(slice(clock, start, stop), level, slope);
    if (found.empty())
        throw MeasureError("no edge through " + show(level) + " V between " + show(start) + " and " + show(stop) + " s");
    return found.back();
}

std::string print_figures(const Figures& figures)
{
    std::string text;
    for (const auto& item : figures) {
        char value[32];
        std::snprintf(value, sizeof value, "%.10g", item.value);
        text += item.name + " = " + value + "\n";
    }
    return text;
}

// Rising edges of two columns from one file within one window
std::pair<std::vector<double>, std::vector<double>> rising_pair(const std::string& file, const std::string& first,
                                                                const std::string& second, double level, double from,
                                                                double to)
{
    WaveTable table(file);
    return {crossings_between(table.signal(first), level, Slope::rising, from, to),
            crossings_between(table.signal(second), level, Slope::rising, from, to)};
}

}  // namespace

// SINGLE-ENDED CLOCK
// Cycles run from one rising crossing of the level to the next. Each edge is timed between 20 and
// 80 % of its own excursion, from the extreme before it to the extreme after it, so that a clock
// that barely crosses the level still gets its edges timed. The first rising edge is not timed,
// because the low phase before it may lie outside the window.
// With the supply given, each cycle's highest and lowest values are also taken no further than the
// rails, and the smallest difference over the cycles is rail_swing_v. Overshoot beyond a rail then
// cannot make up for a clock that stops short of the other one.
Figures measure_clock(const Signal& clock, double level, double from, double to, std::optional<double> vdd)
{
    if (vdd && !(*vdd > level))
        throw MeasureError("the supply " + show(*vdd) + " V must lie above the level " + show(level) + " V");
    auto rising = crossings_between(clock, level, Slope::rising, from, to);
    if (rising.size() < 3)
        throw MeasureError("3 rising edges needed, found " + std::to_string(rising.size()));
    auto falling = crossings(clock, level, Slope::falling, rising.front());

    auto extreme = [&](double start, double stop, bool highest) {
        auto part = slice(clock, start, stop);
        auto found = highest ? std::max_element(part.value.begin(), part.value.end())
                             : std::min_element(part.value.begin(), part.value.end());
        return std::pair{part.time[found - part.value.begin()], *found};
    };
    auto edge = [&](std::pair<double, double> before, std::pair<double, double> after, Slope slope) {
        double lower = before.second + 0.2 * (after.second - before.second);
        double upper = before.second + 0.8 * (after.second - before.second);
        double begin = last_crossing(clock, lower, slope, before.first, after.first);
        return first_crossing(clock, upper, slope, begin, after.first) - begin;
    };

    double swing = infinity, rail_swing = infinity, low = -infinity, high = infinity;
    double high_time = 0, rise_sum = 0, fall_sum = 0;
    std::pair<double, double> previous_low;
    for (std::size_t k = 0; k + 1 < rising.size(); ++k) {
        double start = rising[k], stop = rising[k + 1];
        auto first = std::lower_bound(falling.begin(), falling.end(), start);
        auto last = std::lower_bound(falling.begin(), falling.end(), stop);
        if (last - first != 1)
            throw MeasureError("the cycle at " + show(start) + " s has " + std::to_string(last - first)
                               + " falling edges");
        double fall = *first;

        auto top = extreme(start, fall, true);
        auto bottom = extreme(fall, stop, false);
        swing = std::min(swing, top.second - bottom.second);
        if (vdd)
            rail_swing = std::min(rail_swing, std::min(top.second, *vdd) - std::max(bottom.second, 0.0));
        low = std::max(low, bottom.second);
        high = std::min(high, top.second);
        high_time += fall - start;

        fall_sum += edge(top, bottom, Slope::falling);
        if (k > 0)
            rise_sum += edge(previous_low, top, Slope::rising);
        previous_low = bottom;
    }

    double cycles = rising.size() - 1;
    double span = rising.back() - rising.front();
    double rise = rise_sum / (cycles - 1);
    double fall = fall_sum / cycles;
    Figures figures{{"swing_v", swing},
                    {"low_v", low},
                    {"high_v", high},
                    {"rise_ps", rise * 1e12},
                    {"fall_ps", fall * 1e12},
                    {"edge_ps", std::max(rise, fall) * 1e12},
                    {"duty_pct", 100 * high_time / span},
                    {"freq_hz", cycles / span}};
    if (vdd)
        figures.push_back({"rail_swing_v", rail_swing});
    return figures;
}

// DIVISION
// A window of C clock edges holds at least C / ratio - 2 whole output periods of a working divider,
// wherever its edges fall. Periods short of that count as errors too, so a divider that stops or
// skips is caught even when it leaves too few output edges to time.
Figures measure_divide(const std::vector<double>& clock, const std::vector<double>& out, int ratio)
{
    if (ratio < 1)
        throw MeasureError("the ratio must be a positive whole number");
    auto expected = int(clock.size()) / ratio - 2;
    if (expected < 1)
        throw MeasureError(std::to_string(3 * ratio) + " clock edges needed, found " + std::to_string(clock.size()));

    double errors = 0, fewest = infinity, most = 0;
    for (std::size_t k = 1; k < out.size(); ++k) {
        auto first = std::upper_bound(clock.begin(), clock.end(), out[k - 1]);
        auto last = std::upper_bound(clock.begin(), clock.end(), out[k]);
        double count = last - first;
        errors += count != ratio;
        fewest = std::min(fewest, count);
        most = std::max(most, count);
    }
    double periods = out.size() > 1 ? out.size() - 1 : 0;
    errors += std::max(0.0, expected - periods);

    Figures figures{{"periods", periods}, {"errors", errors}};
    if (periods > 0) {
        figures.push_back({"count_min", fewest});
        figures.push_back({"count_max", most});
    }
    return figures;
}

// LAG OF ONE CLOCK BEHIND ANOTHER
// Each rising edge of the second clock is taken against the last rising edge of the first before it,
// in degrees of the first clock's mean period, and the lags are averaged.
Figures measure_lag(const std::vector<double>& first, const std::vector<double>& second)
{
    if (first.size() < 3)
        throw MeasureError("3 rising edges of the first clock needed, found " + std::to_string(first.size()));
    double period = (first.back() - first.front()) / double(first.size() - 1);

    double sum = 0;
    int count = 0;
    for (double edge : second) {
        auto after = std::upper_bound(first.begin(), first.end(), edge);
        if (after == first.begin() || after == first.end())
            continue;
        sum += (edge - *(after - 1)) / period * 360;
        ++count;
    }
    if (count < 2)
        throw MeasureError("2 rising edges of the second clock within the first needed, found " + std::to_string(count));
    return {{"lag_deg", sum / count}, {"freq_hz", 1 / period}};
}

// SKEW OF A COMPLEMENTARY CLOCK
// Each whole period of the first clock, from one rising edge to the next, takes the rising edge of the
// second clock nearest its middle, and the skew is that edge less the middle, positive when the second
// clock is late. The skews are averaged, and given in degrees of the first clock's mean period too.
Figures measure_skew(const std::vector<double>& first, const std::vector<double>& second)
{
    if (first.size() < 3)
        throw MeasureError("3 rising edges of the first clock needed, found " + std::to_string(first.size()));
    double sum = 0;
    for (std::size_t k = 0; k + 1 < first.size(); ++k) {
        double period = first[k + 1] - first[k];
        double middle = first[k] + period / 2;
        double nearest = nearest_edge(second, middle);
        if (!(std::abs(nearest) < period / 4))
            throw MeasureError("no rising edge of the second clock within a quarter period of " + show(middle) + " s");
        sum += nearest;
    }
    double periods = first.size() - 1;
    double skew = sum / periods;
    double period = (first.back() - first.front()) / periods;
    return {{"skew_ps", skew * 1e12}, {"skew_deg", skew / period * 360}};
}

// COMMANDS
std::string clock_text(const std::string& file, const std::string& signal, double level, double from, double to,
                       std::optional<double> vdd)
{
    WaveTable table(file);
    return print_figures(measure_clock(table.signal(signal), level, from, to, vdd));
}

std::string divide_text(const std::string& file, const std::string& clock, const std::string& minus,
                        const std::string& out, double level, double ratio, double from)
{
    if (ratio != std::floor(ratio))
        throw MeasureError("the ratio must be a positive whole number");
    WaveTable table(file);
    auto clock_edges = minus.empty() ? crossings(table.signal(clock), level, Slope::rising, from)
                                     : crossings(table.difference(clock, minus), 0, Slope::rising, from);
    auto out_edges = crossings(table.signal(out), level, Slope::rising, from);
    return print_figures(measure_divide(clock_edges, out_edges, int(ratio)));
}

std::string lag_text(const std::string& file, const std::string& first, const std::string& second, double level,
                     double from, double to)
{
    auto [first_edges, second_edges] = rising_pair(file, first, second, level, from, to);
    return print_figures(measure_lag(first_edges, second_edges));
}

std::string skew_text(const std::string& file, const std::string& first, const std::string& second, double level,
                      double from, double to)
{
    if (!(to > from))
        throw MeasureError("time window " + show(from) + " to " + show(to) + " s is empty");
    auto [first_edges, second_edges] = rising_pair(file, first, second, level, from, to);
    return print_figures(measure_skew(first_edges, second_edges));
}

}  // namespace sokmeas
