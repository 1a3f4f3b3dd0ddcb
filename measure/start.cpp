#include "measure/start.hpp"

#include "measure/clock.hpp"
#include "measure/signal.hpp"

#include <algorithm>
#include <cctype>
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
constexpr double idle_part = 0.1;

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

// Mean of each sample with those of the width before it, the start of the run taken as it comes
Signal running_mean(const Signal& signal, double width)
{
    if (!(width > 0))
        return signal;
    const auto& t = signal.time;
    std::vector<double> area(t.size(), 0.0);
    for (std::size_t i = 1; i < t.size(); ++i)
        area[i] = area[i - 1] + (t[i] - t[i - 1]) * (signal.value[i] + signal.value[i - 1]) / 2;
    auto area_at = [&](double time) {
        std::size_t i = std::upper_bound(t.begin(), t.end(), time) - t.begin();
        if (i == 0)
            return 0.0;
        if (i == t.size())
            return area.back();
        double share = (time - t[i - 1]) / (t[i] - t[i - 1]);
        double value = signal.value[i - 1] + share * (signal.value[i] - signal.value[i - 1]);
        return area[i - 1] + (time - t[i - 1]) * (signal.value[i - 1] + value) / 2;
    };
    Signal mean{t, signal.value};
    for (std::size_t i = 1; i < t.size(); ++i) {
        double start = std::max(t.front(), t[i] - width);
        mean.value[i] = (area[i] - area_at(start)) / (t[i] - start);
    }
    return mean;
}

// A servo that still moves in the last 5 ns of the span fails rather than settling to a value it
// has not reached.
ServoSettling settle_servo(const Signal& level, double band, double from, double to, const std::string& name)
{
    auto stretch = slice(level, to - servo_stretch, to);
    double final = integral(stretch) / servo_stretch;
    auto outside = [&](double value) { return !(std::abs(value - final) <= band); };
    for (std::size_t i = 0; i < stretch.time.size(); ++i)
        if (outside(stretch.value[i]))
            throw MeasureError(name + ": the servo is still moving at " + show(stretch.time[i]) + " s, more than "
                               + show(band) + " V from its mean of " + show(final)
                               + " V over the last 5 ns of the span");

    auto part = slice(level, from, to);
    std::size_t inside = part.time.size() - 1;
    while (inside > 0 && !outside(part.value[inside - 1]))
        --inside;
    if (inside == 0)
        return {from, final};
    double before = part.value[inside - 1] - final;
    double after = part.value[inside] - final;
    double edge = before > 0 ? band : -band;
    double share = (before - edge) / (before - after);
    return {part.time[inside - 1] + share * (part.time[inside] - part.time[inside - 1]), final};
}

// Crossings of every lane output in either direction from begin up to, not including, end
double transitions(const std::vector<Lane>& lanes, double vdd, double begin, double end)
{
    double count = 0;
    if (!(end > begin))
        return count;
    for (const auto& lane : lanes) {
        for (const auto& phase : lane) {
            for (auto slope : {Slope::rising, Slope::falling}) {
                auto edges = crossings_between(phase, vdd / 2, slope, begin, end);
                count += double(edges.size() - std::count(edges.begin(), edges.end(), end));
            }
        }
    }
    return count;
}

// The tank is at rest after EN falls from the first cycle below 10 % of the span's swing, or from its
// last zero crossing when it stops without one.
double tank_rest(const Signal& tank, double swing, double from, double to)
{
    auto cycles = tank_cycles(tank, from, to);
    auto quiet = std::find_if(cycles.begin(), cycles.end(),
                              [&](const Cycle& cycle) { return cycle.amplitude < idle_part * swing; });
    if (quiet != cycles.end())
        return quiet->start;
    auto edges = crossings_between(tank, 0, Slope::rising, from, to);
    return edges.empty() ? from : edges.back();
}

}  // namespace

// START FROM REST
// The tank's swing is settled when it holds over the last 2 ns of its span. From the first cycle that
// reaches 90 % of it, the lanes get 20 ns, and every lane period of the 10 ns after that must hold
// exactly two tank periods. Lanes that stop or fall short of periods count as errors, as in the
// divider bench.
// The lanes must rest while the tank does not swing. Their crossings are counted while EN is low
// before each start (from the beginning of the run, or from the tank's rest after the span before)
// and from each EN rise until the tank first reaches 10 % of the span's swing. The crossings between
// an EN fall and the tank's rest are printed apart and not counted, because half the lane outputs
// must fall to their rest level there.
// Each servo's settling time runs from the same 90 % cycle to the first time after which it stays
// within the band of its final value, the mean over the last 5 ns of the span. A control that
// carries ripple at the clock rate is judged on its running mean instead, and its ripple over the
// last 5 ns is printed.
Figures measure_start(const Signal& tank, const std::vector<Lane>& lanes, double vdd, const std::vector<Span>& spans,
                      const std::optional<Servos>& servos)
{
    if (spans.empty())
        throw MeasureError("no start span given");
    if (lanes.empty())
        throw MeasureError("no lane given");
    if (servos && servos->levels.empty())
        throw MeasureError("no servo given");
    if (servos && !(servos->band > 0))
        throw MeasureError("the servo band must be positive");
    if (servos && !(servos->average >= 0 && servos->average < servo_stretch))
        throw MeasureError("the servo average must lie from 0 to 5 ns");
    if (tank.time.empty())
        throw MeasureError("the run is empty");
    for (std::size_t index = 1; index < spans.size(); ++index)
        if (spans[index].from < spans[index - 1].to)
            throw MeasureError("start spans overlap at " + show(spans[index].from) + " s");

    Figures figures;
    double errors = 0, idle = 0, rest = tank.time.front();
    std::vector<double> slowest(servos ? servos->levels.size() : 0, -INFINITY);
    std::vector<Signal> averaged;
    if (servos)
        for (const auto& level : servos->levels)
            averaged.push_back(running_mean(level.level, servos->average));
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
        auto awake = std::find_if(cycles.begin(), cycles.end(),
                                  [&](const Cycle& cycle) { return cycle.amplitude >= idle_part * swing; });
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

        // Idle lanes
        double off = transitions(lanes, vdd, rest, from);
        double wake = transitions(lanes, vdd, from, awake->start);
        idle += off + wake;
        figures.push_back({name + "_off_transitions", off});
        figures.push_back({name + "_wake_transitions", wake});
        figures.push_back({name + "_wake_ns", (awake->start - from) * 1e9});
        if (index + 1 < spans.size()) {
            rest = tank_rest(tank, swing, to, spans[index + 1].from);
            figures.push_back({name + "_stop_transitions", transitions(lanes, vdd, to, rest)});
            figures.push_back({name + "_stop_ns", (rest - to) * 1e9});
        }

        if (servos) {
            double latest = -INFINITY;
            for (std::size_t servo = 0; servo < servos->levels.size(); ++servo) {
                const auto& level = servos->levels[servo];
                auto settling = settle_servo(averaged[servo], servos->band, settled->start, to,
                                             name + " " + level.name);
                double time = (settling.time - settled->start) * 1e9;
                slowest[servo] = std::max(slowest[servo], time);
                latest = std::max(latest, time);
                auto label = "servo_" + level.name;
                auto last = slice(level.level, to - servo_stretch, to);
                auto [low, high] = std::minmax_element(last.value.begin(), last.value.end());
                figures.push_back({label + "_settle_ns" + std::to_string(index + 1), time});
                figures.push_back({label + "_final_v" + std::to_string(index + 1), settling.final});
                figures.push_back({label + "_ripple_v" + std::to_string(index + 1), *high - *low});
            }
            figures.push_back({"servo_settle_ns" + std::to_string(index + 1), latest});
        }
    }
    figures.push_back({"phase_errors", errors});
    figures.push_back({"idle_transitions", idle});
    if (servos) {
        for (std::size_t servo = 0; servo < servos->levels.size(); ++servo)
            figures.push_back({"servo_" + servos->levels[servo].name + "_settle_ns", slowest[servo]});
        figures.push_back({"servo_settle_ns", *std::max_element(slowest.begin(), slowest.end())});
    }
    return figures;
}

std::string start_text(const std::string& file, const std::string& plus, const std::string& minus,
                       const std::vector<std::string>& lanes, double vdd, const std::vector<std::string>& spans,
                       const std::optional<ServoColumns>& servos)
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

    // Servo columns
    struct Columns {
        std::string name, plus, minus;
    };
    std::vector<Columns> columns;
    if (servos) {
        for (const auto& servo : servos->servos) {
            auto equals = servo.find('=');
            auto comma = servo.find(',', equals == std::string::npos ? 0 : equals);
            Columns named;
            if (equals != std::string::npos) {
                named.name = servo.substr(0, equals);
                named.plus = servo.substr(equals + 1, comma == std::string::npos ? std::string::npos : comma - equals - 1);
                if (comma != std::string::npos)
                    named.minus = servo.substr(comma + 1);
            }
            bool word = !named.name.empty() && std::all_of(named.name.begin(), named.name.end(), [](unsigned char c) {
                return std::isalnum(c) || c == '_';
            });
            if (!word || named.plus.empty() || (comma != std::string::npos && named.minus.empty()))
                throw MeasureError("bad servo " + servo + ", NAME=COLUMN or NAME=COLUMN,REFERENCE expected");
            for (const auto& other : columns)
                if (other.name == named.name)
                    throw MeasureError("servo name " + named.name + " is given twice");
            columns.push_back(named);
        }
    }

    WaveTable table(file);
    auto signals = read_lanes(table, lanes);
    std::optional<Servos> levels;
    if (servos) {
        levels = Servos{{}, servos->band, servos->average};
        for (const auto& named : columns)
            levels->levels.push_back({named.name, named.minus.empty() ? table.signal(named.plus)
                                                                      : table.difference(named.plus, named.minus)});
    }

    std::string text;
    for (const auto& item : measure_start(table.difference(plus, minus), signals, vdd, times, levels)) {
        char value[32];
        std::snprintf(value, sizeof value, "%.10g", item.value);
        text += item.name + " = " + value + "\n";
    }
    return text;
}

}  // namespace sokmeas
