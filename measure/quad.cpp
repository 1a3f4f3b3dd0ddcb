#include "measure/quad.hpp"

#include "measure/signal.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace sokmeas {

namespace {

constexpr int fewest_periods = 2;
const char* const phase_names[4] = {"I", "Q", "IB", "QB"};

std::vector<double> window_edges(const Signal& signal, double level, Slope slope, double from, double to)
{
    auto edges = crossings(signal, level, slope, from);
    edges.erase(std::upper_bound(edges.begin(), edges.end(), to), edges.end());
    return edges;
}

double next_edge(const std::vector<double>& edges, double after)
{
    auto found = std::upper_bound(edges.begin(), edges.end(), after);
    return found == edges.end() ? NAN : *found;
}

// Keeps the value further from the centre; the first one seen wins a tie.
void keep_worst(double& worst, double value, double centre)
{
    if (std::isnan(worst) || std::abs(value - centre) > std::abs(worst - centre))
        worst = value;
}

std::string where(std::size_t lane, int phase)
{
    return "lane " + std::to_string(lane) + " " + phase_names[phase];
}

}  // namespace

// QUADRATURE
// Each output period runs from one rising I edge to the next. The chain I, Q, IB, QB and back to I
// follows the first rising edge of each phase after the one before it, so a lane with its phases
// out of order still gives four spacings (of 270 degrees, say) instead of a failed measurement. Every
// spacing of every period is judged alone, not averaged over the window.
Figures measure_quad(const std::vector<Lane>& lanes, double vdd, double from, double to)
{
    if (lanes.empty())
        throw MeasureError("no lane given");
    if (!(vdd > 0))
        throw MeasureError("the supply must be positive");
    if (!(to > from))
        throw MeasureError("time window " + show(from) + " to " + show(to) + " s is empty");
    double level = vdd / 2;

    double worst_error = NAN, widest = -INFINITY, narrowest = INFINITY, worst_duty = NAN;
    double periods = INFINITY;
    for (std::size_t lane = 0; lane < lanes.size(); ++lane) {
        std::array<std::vector<double>, 4> rising;
        for (int phase = 0; phase < 4; ++phase)
            rising[phase] = window_edges(lanes[lane][phase], level, Slope::rising, from, to);

        // Phase spacings
        const auto& start = rising[0];
        int counted = 0;
        for (std::size_t k = 0; k + 1 < start.size(); ++k) {
            double period = start[k + 1] - start[k];
            double edge = start[k];
            std::array<double, 4> spacing;
            for (int phase = 1; phase <= 4; ++phase) {
                double next = next_edge(rising[phase % 4], edge);
                spacing[phase - 1] = next - edge;
                edge = next;
            }
            if (std::isnan(edge))
                break;
            for (double step : spacing) {
                double degrees = step / period * 360;
                keep_worst(worst_error, degrees - 90, 0);
                widest = std::max(widest, degrees);
                narrowest = std::min(narrowest, degrees);
            }
            ++counted;
        }
        if (counted < fewest_periods)
            throw MeasureError(std::to_string(fewest_periods) + " whole periods needed in lane " + std::to_string(lane)
                               + ", found " + std::to_string(counted));
        periods = std::min(periods, double(counted));

        // Duty cycle
        for (int phase = 0; phase < 4; ++phase) {
            const auto& up = rising[phase];
            auto down = window_edges(lanes[lane][phase], level, Slope::falling, from, to);
            if (up.size() < fewest_periods + 1)
                throw MeasureError(std::to_string(fewest_periods + 1) + " rising edges needed in " + where(lane, phase)
                                   + ", found " + std::to_string(up.size()));
            double high = 0;
            for (std::size_t k = 0; k + 1 < up.size(); ++k) {
                auto first = std::lower_bound(down.begin(), down.end(), up[k]);
                auto last = std::lower_bound(down.begin(), down.end(), up[k + 1]);
                if (last - first != 1)
                    throw MeasureError("the period at " + show(up[k]) + " s of " + where(lane, phase) + " has "
                                       + std::to_string(last - first) + " falling edges");
                high += *first - up[k];
            }
            keep_worst(worst_duty, 100 * high / (up.back() - up.front()), 50);
        }
    }

    return {{"quad_error_deg", worst_error},
            {"quad_spread_deg", widest - narrowest},
            {"duty_pct", worst_duty},
            {"quad_periods", periods}};
}

// COMMAND
std::string quad_text(const std::string& file, const std::vector<std::string>& lanes, double vdd, double from,
                      double to)
{
    std::vector<std::vector<std::string>> names;
    for (const auto& lane : lanes) {
        std::vector<std::string> phases;
        std::size_t start = 0, stop = 0;
        do {
            stop = lane.find(',', start);
            phases.push_back(lane.substr(start, stop == std::string::npos ? std::string::npos : stop - start));
            start = stop + 1;
        } while (stop != std::string::npos);
        if (phases.size() != 4 || std::count(phases.begin(), phases.end(), "") > 0)
            throw MeasureError("bad lane " + lane + ", four columns I,Q,IB,QB expected");
        names.push_back(phases);
    }

    WaveTable table(file);
    std::vector<Lane> signals;
    for (const auto& phases : names)
        signals.push_back({table.signal(phases[0]), table.signal(phases[1]), table.signal(phases[2]),
                           table.signal(phases[3])});

    std::string text;
    for (const auto& item : measure_quad(signals, vdd, from, to)) {
        char value[32];
        std::snprintf(value, sizeof value, "%.10g", item.value);
        text += item.name + " = " + value + "\n";
    }
    return text;
}

}  // namespace sokmeas
