#include "measure/start.hpp"

#include "measure/clock.hpp"
#include "measure/signal.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace sokmeas {

namespace {

constexpr double settled_part = 0.9;
constexpr double wait = 20e-9;
constexpr double window = 10e-9;
constexpr double final_stretch = 2e-9;
constexpr int fewest_final_cycles = 4;
constexpr double servo_stretch = 5e-9;

struct Cycle {
    double start;
    double amplitude;  // half the peak to peak of the differential swing
};

std::vector<Cycle> tank_cycles(const Signal& tank, double from, double to)
{
    auto edges = crossings_between(tank, 0, Slope::rising, from, to);
    std::vector<Cycle> cycles;
    for (std::size_t k = 1; k < edges.size(); ++k) {
        auto first = std::lower_bound(tank.time.begin(), tank.time.end(), edges[k - 1]);
        auto last = std::upper_bound(tank.time.begin(), tank.time.end(), edges[k]);
        auto begin = tank.value.begin() + (first - tank.time.begin());
        auto end = tank.value.begin() + (last - tank.time.begin());
        if (begin == end)
            continue;
        auto [low, high] = std::minmax_element(begin, end);
        cycles.push_back({edges[k - 1], (*high - *low) / 2});
    }
    return cycles;
}

struct ServoSettling {
    double time;
    double final;
};

// A servo that still moves in the last 5 ns of the span fails rather than settling to a value it
// has not reached.
ServoSettling settle_servo(const Servo& servo, double from, double to, const std::string& name)
{
    auto stretch = slice(servo.difference, to - servo_stretch, to);
    double final = integral(stretch) / servo_stretch;
    auto outside = [&](double value) { return !(std::abs(value - final) <= servo.band); };
    for (std::size_t i = 0; i < stretch.time.size(); ++i)
        if (outside(stretch.value[i]))
            throw MeasureError(name + ": the servo is still moving at " + show(stretch.time[i]) + " s, more than "
                               + show(servo.band) + " V from its mean of " + show(final)
                               + " V over the last 5 ns of the span");

    auto part = slice(servo.difference, from, to);
    std::size_t inside = part.time.size() - 1;
    while (inside > 0 && !outside(part.value[inside - 1]))
        --inside;
    if (inside == 0)
        return {from, final};
    double before = part.value[inside - 1] - final;
    double after = part.value[inside] - final;
    double edge = before > 0 ? servo.band : -servo.band;
    double share = (before - edge) / (before - after);
    return {part.time[inside - 1] + share * (part.time[inside] - part.time[inside - 1]), final};
}

}  // namespace

// START FROM REST
// The tank's swing is settled when it holds over the last 2 ns of its span. From the first cycle that
// reaches 90 % of it, the lanes get 20 ns, and every lane period of the 10 ns after that must hold
// exactly two tank periods. Lanes that stop or fall short of periods count as errors, as in the
// divider bench.
// With a servo, its settling time runs from the same 90 % cycle to the first time after which the
// servo stays within the band of its final value, the mean over the last 5 ns of the span.
Figures measure_start(const Signal& tank, const std::vector<Lane>& lanes, double vdd, const std::vector<Span>& spans,
                      const std::optional<Servo>& servo)
{
    if (spans.empty())
        throw MeasureError("no start span given");
    if (lanes.empty())
        throw MeasureError("no lane given");
    if (servo && !(servo->band > 0))
        throw MeasureError("the servo band must be positive");

    Figures figures;
    double errors = 0, slowest_servo = -INFINITY;
    for (std::size_t index = 0; index < spans.size(); ++index) {
        auto [from, to] = spans[index];
        std::string name = "start" + std::to_string(index + 1);
        if (!(to > from))
            throw MeasureError(name + ": span " + show(from) + " to " + show(to) + " s is empty");

        auto cycles = tank_cycles(tank, from, to);
        double sum = 0;
        int count = 0;
        for (const auto& cycle : cycles) {
            if (cycle.start >= to - final_stretch) {
                sum += cycle.amplitude;
                ++count;
            }
        }
        if (count < fewest_final_cycles)
            throw MeasureError(name + ": the tank does not run in the last 2 ns of its span (" +
                               std::to_string(count) + " cycles)");
        double swing = sum / count;
        auto settled = std::find_if(cycles.begin(), cycles.end(),
                                    [&](const Cycle& cycle) { return cycle.amplitude >= settled_part * swing; });
        double begin = settled->start + wait, end = begin + window;
        if (end > to)
            throw MeasureError(name + ": the span ends at " + show(to) + " s, before its window closes at " +
                               show(end) + " s");

        auto clock = crossings_between(tank, 0, Slope::rising, begin, end);
        double start_errors = 0;
        for (const auto& lane : lanes) {
            for (const auto& phase : lane) {
                auto out = crossings_between(phase, vdd / 2, Slope::rising, begin, end);
                start_errors += figure(measure_divide(clock, out, 2), "errors");
            }
        }
        errors += start_errors;

        figures.push_back({name + "_ns", (settled->start - from) * 1e9});
        figures.push_back({name + "_swing_v", swing});
        figures.push_back({name + "_errors", start_errors});
        // The lanes' quadrature in the window tells a divider that runs with equal outputs from one that
        // runs in order. It has no periods to time when a lane stops.
        if (start_errors == 0)
            figures.push_back(
                {name + "_quad_error_deg", figure(measure_quad(lanes, vdd, begin, end), "quad_error_deg")});

        if (servo) {
            auto settling = settle_servo(*servo, settled->start, to, name);
            double time = (settling.time - settled->start) * 1e9;
            slowest_servo = std::max(slowest_servo, time);
            figures.push_back({"servo_settle_ns" + std::to_string(index + 1), time});
            figures.push_back({"servo_final_v" + std::to_string(index + 1), settling.final});
        }
    }
    figures.push_back({"phase_errors", errors});
    if (servo)
        figures.push_back({"servo_settle_ns", slowest_servo});
    return figures;
}

std::string start_text(const std::string& file, const std::string& plus, const std::string& minus,
                       const std::vector<std::string>& lanes, double vdd, const std::vector<std::string>& spans,
                       const std::optional<ServoColumns>& servo)
{
    std::vector<Span> times;
    for (const auto& span : spans) {
        auto colon = span.find(':');
        auto from = to_number(span.substr(0, colon));
        auto to = colon == std::string::npos ? std::nullopt : to_number(span.substr(colon + 1));
        if (!from || !to)
            throw MeasureError("bad span " + span + ", FROM:TO in seconds expected");
        times.push_back({*from, *to});
    }

    WaveTable table(file);
    auto signals = read_lanes(table, lanes);
    std::optional<Servo> servo_level;
    if (servo)
        servo_level = Servo{table.difference(servo->plus, servo->minus), servo->band};

    std::string text;
    for (const auto& item : measure_start(table.difference(plus, minus), signals, vdd, times, servo_level)) {
        char value[32];
        std::snprintf(value, sizeof value, "%.10g", item.value);
        text += item.name + " = " + value + "\n";
    }
    return text;
}

}  // namespace sokmeas
