#include "measure/quad.hpp"

#include "measure/signal.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace sokmeas {

namespace {

constexpr int fewest_periods = 2;
const char* const phase_names[4] = {"I", "Q", "IB", "QB"};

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

// SETTLING
// Each record holds the figures of one period in degrees of that period. The records settle at the
// first one from which every later record stays within the band of the last, and records that never
// leave it are settled from the start of the window.
struct Record {
    double time;
    std::array<double, 4> value;
};

double settled_from(const std::vector<Record>& records, double band)
{
    const auto& last = records.back().value;
    auto within = [&](const Record& record) {
        for (std::size_t i = 0; i < last.size(); ++i)
            if (!(std::abs(record.value[i] - last[i]) <= band))
                return false;
        return true;
    };
    std::size_t first = records.size() - 1;
    while (first > 0 && within(records[first - 1]))
        --first;
    return first == 0 ? -INFINITY : records[first].time;
}

}  // namespace

// QUADRATURE
// Each output period runs from one rising I edge to the next. The chain I, Q, IB, QB and back to I
// follows the first rising edge of each phase after the one before it, so a lane with its phases
// out of order still gives four spacings (of 270 degrees, say) instead of a failed measurement.
// The lanes count as settled from the latest time at which any spacing or high time of any lane
// settles, and only the periods that start there or later are judged, each spacing of each period
// alone, not averaged.
// The balance and pair figures come from each lane's spacings s1 (I to Q) to s4 (QB to I) averaged over
// its settled periods. The I/Q balance (s1 + s3 - s2 - s4) / 4 is the part that moving CKN against CKP
// corrects, positive when I to Q is too wide. The pairs (s1 + s2 - 180) / 2 and (s2 + s3 - 180) / 2
// place IB against I and QB against Q, positive when IB or QB is late.
Figures measure_quad(const std::vector<Lane>& lanes, double vdd, double from, double to, const Settling& settling)
{
    if (lanes.empty())
        throw MeasureError("no lane given");
    if (!(vdd > 0))
        throw MeasureError("the supply must be positive");
    if (!(to > from))
        throw MeasureError("time window " + show(from) + " to " + show(to) + " s is empty");
    if (!(settling.band > 0))
        throw MeasureError("the settling band must be positive");
    if (settling.periods < fewest_periods)
        throw MeasureError("at least " + std::to_string(fewest_periods) + " settled periods must be asked for");
    double level = vdd / 2;

    struct Edges {
        std::array<std::vector<double>, 4> rising, falling;
        std::vector<Record> spacings;              // errors from 90 degrees
        std::array<std::vector<Record>, 4> highs;  // high time of each phase
    };
    std::vector<Edges> edges(lanes.size());
    double settled = -INFINITY;
    for (std::size_t lane = 0; lane < lanes.size(); ++lane) {
        auto& found = edges[lane];
        for (int phase = 0; phase < 4; ++phase) {
            found.rising[phase] = crossings_between(lanes[lane][phase], level, Slope::rising, from, to);
            found.falling[phase] = crossings_between(lanes[lane][phase], level, Slope::falling, from, to);
        }

        // Phase spacings
        const auto& start = found.rising[0];
        for (std::size_t k = 0; k + 1 < start.size(); ++k) {
            double period = start[k + 1] - start[k];
            double edge = start[k];
            Record record{start[k], {}};
            for (int phase = 1; phase <= 4; ++phase) {
                double next = next_edge(found.rising[phase % 4], edge);
                record.value[phase - 1] = (next - edge) / period * 360 - 90;
                edge = next;
            }
            if (std::isnan(edge))
                break;
            found.spacings.push_back(record);
        }
        if (found.spacings.size() < fewest_periods)
            throw MeasureError(std::to_string(fewest_periods) + " whole periods needed in lane " + std::to_string(lane)
                               + ", found " + std::to_string(found.spacings.size()));
        settled = std::max(settled, settled_from(found.spacings, settling.band));

        // High times
        for (int phase = 0; phase < 4; ++phase) {
            const auto& up = found.rising[phase];
            const auto& down = found.falling[phase];
            if (up.size() < fewest_periods + 1)
                throw MeasureError(std::to_string(fewest_periods + 1) + " rising edges needed in " + where(lane, phase)
                                   + ", found " + std::to_string(up.size()));
            // A period with a runt pulse has no high time and never counts as settled.
            for (std::size_t k = 0; k + 1 < up.size(); ++k) {
                auto first = std::lower_bound(down.begin(), down.end(), up[k]);
                auto last = std::lower_bound(down.begin(), down.end(), up[k + 1]);
                double high = last - first == 1 ? (*first - up[k]) / (up[k + 1] - up[k]) * 360 : NAN;
                found.highs[phase].push_back({up[k], {high, 0, 0, 0}});
            }
            settled = std::max(settled, settled_from(found.highs[phase], settling.band));
        }
    }

    // Settled periods
    std::array<double, 4> worst_spacing;
    worst_spacing.fill(NAN);
    double widest = -INFINITY, narrowest = INFINITY, worst_duty = NAN, periods = INFINITY;
    double balance = NAN, pair_i = NAN, pair_q = NAN;
    for (std::size_t lane = 0; lane < lanes.size(); ++lane) {
        const auto& found = edges[lane];
        int counted = 0;
        std::array<double, 4> sum{};  // errors from 90 degrees
        for (const auto& record : found.spacings) {
            if (record.time < settled)
                continue;
            for (int spacing = 0; spacing < 4; ++spacing) {
                keep_worst(worst_spacing[spacing], record.value[spacing], 0);
                widest = std::max(widest, record.value[spacing] + 90);
                narrowest = std::min(narrowest, record.value[spacing] + 90);
                sum[spacing] += record.value[spacing];
            }
            ++counted;
        }
        if (counted < settling.periods)
            throw MeasureError(std::to_string(settling.periods) + " settled periods needed in lane "
                               + std::to_string(lane) + " after " + show(settled) + " s, found "
                               + std::to_string(counted));
        periods = std::min(periods, double(counted));

        // Mean spacings
        std::array<double, 4> mean;
        for (int spacing = 0; spacing < 4; ++spacing)
            mean[spacing] = sum[spacing] / counted;
        keep_worst(balance, (mean[0] + mean[2] - mean[1] - mean[3]) / 4, 0);
        keep_worst(pair_i, (mean[0] + mean[1]) / 2, 0);
        keep_worst(pair_q, (mean[1] + mean[2]) / 2, 0);

        // Duty over the whole periods of each phase from the settling time. The other phases start
        // their periods after I, so they may hold one fewer.
        for (int phase = 0; phase < 4; ++phase) {
            const auto& up = found.rising[phase];
            auto first = std::lower_bound(up.begin(), up.end(), settled);
            if (up.end() - first < settling.periods)
                throw MeasureError(std::to_string(settling.periods - 1) + " settled periods needed in "
                                   + where(lane, phase) + ", found " + std::to_string(std::max<long>(0, up.end() - first - 1)));
            const auto& down = found.falling[phase];
            double high = 0;
            for (auto edge = first; edge + 1 != up.end(); ++edge)
                high += *std::lower_bound(down.begin(), down.end(), *edge) - *edge;
            keep_worst(worst_duty, 100 * high / (up.back() - *first), 50);
        }
    }

    double worst_error = NAN;
    for (double error : worst_spacing)
        keep_worst(worst_error, error, 0);
    return {{"quad_error_deg", worst_error},
            {"quad_spread_deg", widest - narrowest},
            {"duty_pct", worst_duty},
            {"quad_periods", periods},
            {"settle_ns", std::max(settled, from) * 1e9},
            {"i_q_error_deg", worst_spacing[0]},
            {"q_ib_error_deg", worst_spacing[1]},
            {"ib_qb_error_deg", worst_spacing[2]},
            {"qb_i_error_deg", worst_spacing[3]},
            {"iq_balance_deg", balance},
            {"pair_i_deg", pair_i},
            {"pair_q_deg", pair_q}};
}

// COMMAND
// Each lane is named by its four columns, I,Q,IB,QB, with commas between them.
std::vector<Lane> read_lanes(const WaveTable& table, const std::vector<std::string>& lanes)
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

    std::vector<Lane> signals;
    for (const auto& phases : names)
        signals.push_back({table.signal(phases[0]), table.signal(phases[1]), table.signal(phases[2]),
                           table.signal(phases[3])});
    return signals;
}

std::string quad_text(const std::string& file, const std::vector<std::string>& lanes, double vdd, double from,
                      double to, const Settling& settling)
{
    WaveTable table(file);
    auto signals = read_lanes(table, lanes);

    std::string text;
    for (const auto& item : measure_quad(signals, vdd, from, to, settling)) {
        char value[32];
        std::snprintf(value, sizeof value, "%.10g", item.value);
        text += item.name + " = " + value + "\n";
    }
    return text;
}

}  // namespace sokmeas
