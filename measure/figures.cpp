#include "measure/figures.hpp"

#include "measure/signal.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace sokmeas {

namespace {

struct Point {
    double vctrl;
    double freq;
};

using Curve = std::vector<Point>;

std::size_t nearest(const std::vector<double>& times, double time)
{
    std::size_t next = std::lower_bound(times.begin(), times.end(), time) - times.begin();
    if (next == times.size() || (next > 0 && time - times[next - 1] < times[next] - time))
        return next - 1;
    return next;
}

const Pair* match(const std::vector<Pair>& pairs, double time, double period)
{
    const Pair* best = nullptr;
    for (const auto& pair : pairs)
        if (std::abs(pair.ref - time) < period / 2 && (!best || std::abs(pair.ref - time) < std::abs(best->ref - time)))
            best = &pair;
    return best;
}

Curve sorted_curve(Curve curve, const std::string& label)
{
    std::sort(curve.begin(), curve.end(), [](const Point& a, const Point& b) { return a.vctrl < b.vctrl; });
    for (std::size_t i = 1; i < curve.size(); ++i)
        if (curve[i].vctrl == curve[i - 1].vctrl)
            throw MeasureError(label + " has two rows at " + show(curve[i].vctrl) + " V");
    return curve;
}

double slope(const Curve& curve, std::size_t i)
{
    return (curve[i].freq - curve[i - 1].freq) / (curve[i].vctrl - curve[i - 1].vctrl);
}

// Segment (i - 1, i) holding freq on a rising curve, else the end segment nearest to it
std::size_t segment(const Curve& curve, double freq)
{
    std::size_t i = 1;
    while (i + 1 < curve.size() && curve[i].freq < freq)
        ++i;
    return i;
}

double vctrl_on(const Curve& curve, std::size_t i, double freq)
{
    return curve[i - 1].vctrl + (freq - curve[i - 1].freq) / slope(curve, i);
}

double row_freq(const Curve& curve, double vctrl, const std::string& label)
{
    auto distance = [&](const Point& point) { return std::abs(point.vctrl - vctrl); };
    auto row = std::min_element(curve.begin(), curve.end(),
                                [&](const Point& a, const Point& b) { return distance(a) < distance(b); });
    if (row == curve.end() || distance(*row) > 1e-3)
        throw MeasureError(label + " has no row at " + show(vctrl) + " V");
    return row->freq;
}

void check_reach(const Curve& curve, double freq, const std::string& label)
{
    if (freq < curve.front().freq || freq > curve.back().freq)
        throw MeasureError(label + " does not reach " + show(freq) + " Hz within its rows");
}

double slope_at(const Curve& curve, double freq)
{
    // A point within 1e-9 of a row counts as on it, so rounding of f(vdd/2) - DF cannot pick a side.
    auto row = std::find_if(curve.begin(), curve.end(),
                            [&](const Point& point) { return std::abs(point.freq - freq) <= 1e-9 * std::abs(freq); });
    if (row == curve.end())
        return slope(curve, segment(curve, freq));

    std::size_t i = row - curve.begin();
    if (i == 0)
        return slope(curve, 1);
    if (i + 1 == curve.size())
        return slope(curve, i);
    return (slope(curve, i) + slope(curve, i + 1)) / 2;
}

}  // namespace

double figure(const Figures& figures, const std::string& name)
{
    for (const auto& item : figures)
        if (item.name == name)
            return item.value;
    throw MeasureError("no figure " + name);
}

// EDGES

std::vector<Pair> pair_edges(const std::vector<double>& ref, const std::vector<double>& fb, double period, double end,
                             bool slips)
{
    std::vector<Pair> pairs;
    if (fb.empty())
        return pairs;

    // An unpaired REF edge in the last half period is skipped too, because its FB edge can
    // fall after the end of the run. Where slips are allowed, as in an acquisition, a REF edge
    // with no FB edge within half a period counts as an error of half a period.
    for (double time : ref) {
        double error = fb[nearest(fb, time)] - time;
        if (std::abs(error) < period / 2)
            pairs.push_back({time, error});
        else if (time > fb.front() && time + period / 2 <= end) {
            if (!slips)
                throw MeasureError("REF edge at " + show(time) + " s has no FB edge within half a period");
            pairs.push_back({time, std::copysign(period / 2, error)});
        }
    }
    return pairs;
}

Figures measure_freq(const std::vector<double>& rising)
{
    if (rising.size() < 3)
        throw MeasureError("3 rising edges needed, found " + std::to_string(rising.size()));
    return {{"freq_hz", double(rising.size() - 1) / (rising.back() - rising.front())}};
}

Figures measure_count(const std::vector<double>& osc, const std::vector<double>& fb)
{
    if (fb.size() < 2)
        throw MeasureError("2 FB edges needed, found " + std::to_string(fb.size()));

    Figures counts;
    for (std::size_t k = 1; k < fb.size(); ++k) {
        auto first = std::upper_bound(osc.begin(), osc.end(), fb[k - 1]);
        auto last = std::upper_bound(osc.begin(), osc.end(), fb[k]);
        counts.push_back({"count", double(last - first)});
    }
    return counts;
}

// LOOP

Figures measure_settle(const std::vector<double>& ref, const std::vector<double>& fb, const Signal& vctrl,
                       const SettleSetup& setup)
{
    if (!(setup.fref > 0 && setup.kvco > 0 && setup.window > 0 && setup.band > 0))
        throw MeasureError("--fref, --kvco, --window and --band must be positive");
    double period = 1 / setup.fref;
    double end = vctrl.time.back();
    double start = end - setup.window;

    auto pairs = pair_edges(ref, fb, period, end, true);
    if (pairs.size() < 10)
        throw MeasureError("10 paired REF edges needed, found " + std::to_string(pairs.size()));

    // Lock time, left out when the last error is outside the band
    auto settled = pairs.end();
    while (settled != pairs.begin() && std::abs(std::prev(settled)->error) <= setup.band)
        --settled;

    // Hold window
    double largest = 0;
    double sum = 0;
    int count = 0;
    for (const auto& pair : pairs) {
        if (pair.ref < start)
            continue;
        largest = std::max(largest, std::abs(pair.error));
        sum += pair.error;
        ++count;
    }
    if (count == 0)
        throw MeasureError("no paired REF edge in the window");

    // Reference ripple
    double periods = std::floor(setup.window * setup.fref + 1e-6);
    if (periods < 1)
        throw MeasureError("the window is shorter than a reference period");
    auto ripple = tone(vctrl, end - periods * period, end, setup.fref);

    Figures figures{
        {"hold_error_ps", largest * 1e12},
        {"offset_ps", sum / count * 1e12},
        {"spur_dbc", 20 * std::log10(setup.kvco * ripple.amplitude / (2 * setup.fref))},
        {"vctrl_v", ripple.mean},
    };
    if (settled != pairs.end())
        figures.push_back({"lock_us", settled->ref * 1e6});
    return figures;
}

Figures measure_cycles(const LoopRun& base, const LoopRun& lead, const LoopRun& lag, double level, double from)
{
    auto base_ref = crossings(base.ref, level, Slope::rising);
    if (base_ref.size() < 2)
        throw MeasureError("the baseline has fewer than 2 REF edges");
    double period = (base_ref.back() - base_ref.front()) / double(base_ref.size() - 1);

    auto errors = [&](const LoopRun& run) {
        return pair_edges(crossings(run.ref, level, Slope::rising), crossings(run.fb, level, Slope::rising), period,
                          run.ref.time.back());
    };
    auto base_pairs = errors(base);
    auto lead_pairs = errors(lead);
    auto lag_pairs = errors(lag);

    // Cycles follow the baseline's REF edges after from. The shifted runs are matched by time
    // rather than by count, because from can fall between a baseline edge and its twin 30 ps away.
    struct Cycle {
        double base;
        double lead;
        double lag;
    };
    std::vector<Cycle> cycles;
    for (const auto& pair : base_pairs) {
        if (pair.ref < from)
            continue;
        auto lead_pair = match(lead_pairs, pair.ref, period);
        auto lag_pair = match(lag_pairs, pair.ref, period);
        if (lead_pair && lag_pair)
            cycles.push_back({pair.error, lead_pair->error - pair.error, lag_pair->error - pair.error});
    }
    if (cycles.size() < 5)
        throw MeasureError("5 cycles common to the three runs needed, found " + std::to_string(cycles.size()));

    const auto& first = cycles.front();
    const auto& last = cycles.back();
    // VCTRL averaged over the last reference period, which holds one pump pulse and whole cycles of
    // the oscillator's ripple on the varactor wells
    double stop = base_ref.back();
    auto settled = [&](const LoopRun& run) { return integral(slice(run.vctrl, stop - period, stop)) / period; };
    double lead_vctrl = (settled(lead) - settled(base)) * 1e3;
    double lag_vctrl = (settled(lag) - settled(base)) * 1e3;

    // Once the first signs are fixed, no overshoot means the last errors keep them.
    bool corrected = first.lead > 0 && first.lag < 0
                     && std::abs(last.lead) < std::abs(first.lead) && std::abs(last.lag) < std::abs(first.lag)
                     && last.lead > 0 && last.lag < 0
                     && lead_vctrl > 0 && lag_vctrl < 0;

    return {
        {"drift_ps", (last.base - first.base) * 1e12},
        {"lead_first_ps", first.lead * 1e12},
        {"lead_last_ps", last.lead * 1e12},
        {"lag_first_ps", first.lag * 1e12},
        {"lag_last_ps", last.lag * 1e12},
        {"lead_vctrl_mv", lead_vctrl},
        {"lag_vctrl_mv", lag_vctrl},
        {"correction", corrected ? 1.0 : -1.0},
    };
}

// TUNING TABLES

namespace {

// Curves of the 16 codes, each sorted and rising with vctrl
std::vector<Curve> bank_curves(const Rows& rows)
{
    const int codes = 16;
    std::vector<Curve> curves(codes);
    for (const auto& row : rows) {
        if (row[0] != std::floor(row[0]) || row[0] < 0 || row[0] >= codes)
            throw MeasureError("code " + show(row[0]) + " is not 0 to 15");
        curves[int(row[0])].push_back({row[1], row[2]});
    }
    for (int code = 0; code < codes; ++code) {
        std::string label = "code " + std::to_string(code);
        auto& curve = curves[code];
        curve = sorted_curve(curve, label);
        if (curve.size() < 2)
            throw MeasureError(label + " needs rows at 0.4 V and vdd - 0.4 V");
        for (std::size_t i = 1; i < curve.size(); ++i)
            if (curve[i].freq <= curve[i - 1].freq)
                throw MeasureError(label + " does not rise with vctrl at " + show(curve[i].vctrl) + " V");
    }
    return curves;
}

Figures bank_figures(const std::vector<Curve>& curves, double vdd)
{
    std::vector<double> bottom, top;
    for (std::size_t code = 0; code < curves.size(); ++code) {
        std::string label = "code " + std::to_string(code);
        bottom.push_back(row_freq(curves[code], 0.4, label));
        top.push_back(row_freq(curves[code], vdd - 0.4, label));
    }

    // Bank range
    double overlap = std::numeric_limits<double>::infinity();
    for (std::size_t code = 0; code + 1 < curves.size(); ++code)
        overlap = std::min(overlap, top[code + 1] - bottom[code]);

    return {
        {"fmin_ghz", *std::min_element(bottom.begin(), bottom.end()) / 1e9},
        {"fmax_ghz", *std::max_element(top.begin(), top.end()) / 1e9},
        {"overlap_mhz", overlap / 1e6},
    };
}

}  // namespace

Figures measure_bank(const Rows& rows, double vdd)
{
    return bank_figures(bank_curves(rows), vdd);
}

Figures measure_tuning(const Rows& rows, double vdd, double target, double landing)
{
    if (!(landing > 0))
        throw MeasureError("--landing must be positive");

    auto curves = bank_curves(rows);
    auto figures = bank_figures(curves, vdd);
    std::vector<double> centre;
    for (std::size_t code = 0; code < curves.size(); ++code)
        centre.push_back(row_freq(curves[code], vdd / 2, "code " + std::to_string(code)));

    // Searched code
    int code = std::min_element(centre.begin(), centre.end(),
                                [&](double a, double b) { return std::abs(a - target) < std::abs(b - target); })
               - centre.begin();
    const auto& curve = curves[code];
    std::string label = "code " + std::to_string(code);
    double low = centre[code] - landing;
    double high = centre[code] + landing;
    check_reach(curve, target, label);
    check_reach(curve, low, label);
    check_reach(curve, high, label);

    figures.insert(figures.end(), {
        {"code", double(code)},
        {"vctrl_lock_v", vctrl_on(curve, segment(curve, target), target)},
        {"kvco_low_mhz_v", slope_at(curve, low) / 1e6},
        {"kvco_high_mhz_v", slope_at(curve, high) / 1e6},
    });
    return figures;
}

Figures measure_solve(const Rows& rows, double target)
{
    if (rows.size() < 2)
        throw MeasureError("2 rows needed, found " + std::to_string(rows.size()));
    Curve curve;
    for (const auto& row : rows)
        curve.push_back({row[0], row[1]});
    curve = sorted_curve(curve, "the table");

    // Falling table mirrored
    double sense = curve.back().freq > curve.front().freq ? 1 : -1;
    for (auto& point : curve)
        point.freq *= sense;
    for (std::size_t i = 1; i < curve.size(); ++i)
        if (curve[i].freq <= curve[i - 1].freq)
            throw MeasureError("frequencies are not monotonic at " + show(curve[i].vctrl) + " V");

    std::size_t at = segment(curve, sense * target);
    double vctrl = vctrl_on(curve, at, sense * target);
    if (vctrl < curve.front().vctrl - 0.2 || vctrl > curve.back().vctrl + 0.2)
        throw MeasureError("the target needs " + show(vctrl) + " V, more than 0.2 V beyond the table");

    // Gain of the segment that holds the target
    double kvco = sense * slope(curve, at);
    return {{"vctrl_v", vctrl}, {"kvco_hz_v", kvco}};
}

// SUPPLY

Figures measure_mean(const Signal& signal, double from, double to)
{
    return {{"mean_v", integral(slice(signal, from, to)) / (to - from)}};
}

Figures measure_power(const std::vector<Supply>& supplies, double vdd, double from, double to)
{
    if (supplies.empty())
        throw MeasureError("no supply column given");

    Figures figures;
    double total = 0;
    for (const auto& supply : supplies) {
        double delivered_ma = -integral(slice(supply.current, from, to)) / (to - from) * 1e3;
        figures.push_back({supply.name + "_ma", delivered_ma});
        figures.push_back({supply.name + "_mw", vdd * delivered_ma});
        total += vdd * delivered_ma;
    }
    figures.push_back({"power_mw", total});
    return figures;
}

}  // namespace sokmeas
