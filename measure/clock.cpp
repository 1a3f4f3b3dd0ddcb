#include "measure/clock.hpp"

#include "measure/signal.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>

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

}  // namespace

// SINGLE-ENDED CLOCK
// Cycles run from one rising crossing of the level to the next. Each cycle sets its own 20 and 80 %
// points from its lowest and highest value. The rising edge of the first cycle is not timed, because
// the low phase before it may lie outside the window.
Figures measure_clock(const Signal& clock, double level, double from, double to)
{
    auto rising = crossings(clock, level, Slope::rising, from);
    rising.erase(std::upper_bound(rising.begin(), rising.end(), to), rising.end());
    if (rising.size() < 3)
        throw MeasureError("3 rising edges needed, found " + std::to_string(rising.size()));
    auto falling = crossings(clock, level, Slope::falling, rising.front());

    double swing = infinity, low = -infinity, high = infinity;
    double high_time = 0, rise_sum = 0, fall_sum = 0, previous_fall = 0;
    for (std::size_t k = 0; k + 1 < rising.size(); ++k) {
        double start = rising[k], stop = rising[k + 1];
        auto first = std::lower_bound(falling.begin(), falling.end(), start);
        auto last = std::lower_bound(falling.begin(), falling.end(), stop);
        if (last - first != 1)
            throw MeasureError("the cycle at " + show(start) + " s has " + std::to_string(last - first)
                               + " falling edges");
        double fall = *first;

        auto cycle = slice(clock, start, stop);
        auto [lowest, highest] = std::minmax_element(cycle.value.begin(), cycle.value.end());
        double lower = *lowest + 0.2 * (*highest - *lowest);
        double upper = *lowest + 0.8 * (*highest - *lowest);
        swing = std::min(swing, *highest - *lowest);
        low = std::max(low, *lowest);
        high = std::min(high, *highest);
        high_time += fall - start;

        fall_sum += first_crossing(clock, lower, Slope::falling, fall, stop)
                    - last_crossing(clock, upper, Slope::falling, start, fall);
        if (k > 0)
            rise_sum += first_crossing(clock, upper, Slope::rising, start, fall)
                        - last_crossing(clock, lower, Slope::rising, previous_fall, start);
        previous_fall = fall;
    }

    double cycles = rising.size() - 1;
    double span = rising.back() - rising.front();
    double rise = rise_sum / (cycles - 1);
    double fall = fall_sum / cycles;
    return {{"swing_v", swing},
            {"low_v", low},
            {"high_v", high},
            {"rise_ps", rise * 1e12},
            {"fall_ps", fall * 1e12},
            {"edge_ps", std::max(rise, fall) * 1e12},
            {"duty_pct", 100 * high_time / span},
            {"freq_hz", cycles / span}};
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

// COMMANDS
std::string clock_text(const std::string& file, const std::string& signal, double level, double from, double to)
{
    WaveTable table(file);
    return print_figures(measure_clock(table.signal(signal), level, from, to));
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

}  // namespace sokmeas
