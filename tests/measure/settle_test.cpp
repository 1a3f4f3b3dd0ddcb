#include "check.hpp"
#include "synth.hpp"

#include "measure/figures.hpp"
#include "measure/signal.hpp"

#include <cmath>
#include <functional>

using namespace sokmeas;
using synth::pi;

namespace {

const double ref_period = 8e-9;

double ref_edge(int k)
{
    return 10e-9 + k * ref_period;
}

// Steps of 2.5 ps around the rising edges and 100 ps elsewhere, repeating every reference period
// as a simulator's grid does
std::vector<double> edge_grid(double end)
{
    std::vector<double> times{0};
    while (times.back() < end)
        times.push_back(times.back() + (std::fmod(times.back(), ref_period) < 4.5e-9 ? 2.5e-12 : 100e-12));
    return times;
}

// REF edges every 8 ns from 10 ns; FB edges carry the given errors, NaN for a missing edge.
Figures settle_case(const std::vector<double>& errors, double ripple = 1e-3, double harmonic = 0.5e-3,
                    bool coarse = false)
{
    std::vector<double> ref_rising;
    std::vector<double> fb_rising;
    for (std::size_t k = 0; k < errors.size(); ++k) {
        ref_rising.push_back(ref_edge(int(k)));
        if (!std::isnan(errors[k]))
            fb_rising.push_back(ref_edge(int(k)) + errors[k]);
    }
    double end = ref_rising.back() + ref_period / 2;
    auto times = coarse ? edge_grid(end) : synth::sample_times(0, end, 15e-12, 25e-12);
    auto ref = synth::sample(times, [&](double t) { return 1.8 * synth::clock(t, ref_rising, 4e-9, 100e-12); });
    auto fb = synth::sample(times, [&](double t) { return 1.8 * synth::clock(t, fb_rising, 4e-9, 100e-12); });
    auto vctrl = synth::sample(times, [&](double t) {
        return 0.9 + ripple * std::sin(2 * pi * 125e6 * t + 0.3) + harmonic * std::sin(2 * pi * 250e6 * t);
    });

    SettleSetup setup{125e6, 150e6, 0.4e-6, 20e-12};
    return measure_settle(crossings(ref, 0.9, Slope::rising), crossings(fb, 0.9, Slope::rising), vctrl, setup);
}

// Decay from 1 ns, then sign * 7 ps with a 25 ps excursion at edge 100 and -sign * 12 ps at
// edge 170, inside the last 50 edges.
std::vector<double> error_sequence(double sign)
{
    std::vector<double> errors;
    for (int k = 0; k < 200; ++k) {
        double ps = k < 60 ? 1000 * std::pow(0.9, k) : sign * 7;
        if (k == 100)
            ps = sign * 25;
        if (k == 170)
            ps = -sign * 12;
        errors.push_back(ps * 1e-12);
    }
    return errors;
}

}  // namespace

void test_settle()
{
    const double spur = 20 * std::log10(150e6 * 1e-3 / 250e6);
    const double offset = (7.0 * 49 - 12) / 50;
    for (double sign : {1.0, -1.0}) {
        std::string what = sign > 0 ? "settle, -12 ps largest" : "settle, +12 ps largest";
        auto figures = settle_case(error_sequence(sign));
        check::near(figure(figures, "hold_error_ps"), 12, 0.01, what + ": hold_error_ps");
        check::near(figure(figures, "offset_ps"), sign * offset, 0.01, what + ": offset_ps");
        check::near(figure(figures, "lock_us"), ref_edge(101) * 1e6, ref_period * 1e6, what + ": lock_us");
        check::near(figure(figures, "spur_dbc"), spur, 0.1, what + ": spur_dbc");
        check::near(figure(figures, "vctrl_v"), 0.9, 1e-5, what + ": vctrl_v");
    }

    // Double ripple
    check::near(figure(settle_case(error_sequence(1), 2e-3), "spur_dbc"), spur + 20 * std::log10(2.0), 0.1,
                "2 mV ripple");

    // 10 uV ripple on a coarse grid, which must not leak the 0.9 V bias
    auto coarse = settle_case(error_sequence(1), 10e-6, 0, true);
    check::near(figure(coarse, "spur_dbc"), 20 * std::log10(150e6 * 10e-6 / 250e6), 0.1, "10 uV on a coarse grid");
    check::near(figure(coarse, "hold_error_ps"), 12, 0.01, "hold_error_ps on a coarse grid");

    // Late FB start
    auto late = error_sequence(1);
    late[0] = late[1] = late[2] = NAN;
    check::near(figure(settle_case(late), "hold_error_ps"), 12, 0.01, "FB from the fourth REF edge");

    // Failures
    // Never settled: no lock time, the hold error still given
    auto unsettled = error_sequence(1);
    unsettled.back() = 30e-12;
    auto open = settle_case(unsettled);
    check::near(figure(open, "hold_error_ps"), 30, 0.01, "last error outside the band: hold_error_ps");
    check::fails([&] { figure(open, "lock_us"); }, "last error outside the band: no lock_us");

    // A slipped cycle counts as half a period of error
    auto slip = error_sequence(1);
    slip[120] = NAN;
    check::near(figure(settle_case(slip), "lock_us"), ref_edge(121) * 1e6, ref_period * 1e6, "slip before the window");
    check::near(figure(settle_case(slip), "hold_error_ps"), 12, 0.01, "slip before the window: hold_error_ps");
    slip[180] = NAN;
    check::near(figure(settle_case(slip), "hold_error_ps"), 4000, 0.01, "slip inside the window");

    check::fails([] { settle_case(std::vector<double>(9, 1e-12)); }, "nine pairs");
}

namespace {

struct Shifts {
    std::function<double(int)> lead;  // d_lead_k in ps
    std::function<double(int)> lag;   // d_lag_k in ps
    double lead_vctrl_end;            // volts above the baseline at the end
    double lag_vctrl_end;
};

double shrink(double first, double ratio, int k)
{
    return first * std::pow(ratio, k);
}

// Base run: REF every 8 ns from 5 ns, FB drifting 0.5 ps per cycle. The shifted runs move REF by
// 30 ps and place FB so that FB - REF exceeds the baseline's by d_k.
std::vector<LoopRun> cycle_runs(const Shifts& shifts)
{
    const int cycles = 12;
    double end = 5e-9 + cycles * ref_period;
    auto times = synth::sample_times(0, end, 5e-12, 10e-12);

    auto make = [&](double ref_shift, const std::function<double(int)>& error, double vctrl_end) {
        std::vector<double> ref_rising;
        std::vector<double> fb_rising;
        for (int k = 0; k < cycles; ++k) {
            double ref = 5e-9 + k * ref_period;
            double drift = 0.5e-12 * k;
            ref_rising.push_back(ref + ref_shift);
            fb_rising.push_back(ref + drift + ref_shift + error(k) * 1e-12);
        }
        return LoopRun{
            synth::sample(times, [&](double t) { return 1.8 * synth::clock(t, ref_rising, 4e-9, 100e-12); }),
            synth::sample(times, [&](double t) { return 1.8 * synth::clock(t, fb_rising, 4e-9, 100e-12); }),
            synth::sample(times, [&](double t) { return 0.9 + vctrl_end * t / times.back(); }),
        };
    };
    return {make(0, [](int) { return 0.0; }, 0), make(-30e-12, shifts.lead, shifts.lead_vctrl_end),
            make(30e-12, shifts.lag, shifts.lag_vctrl_end)};
}

double correction(const Shifts& shifts, bool swap = false)
{
    auto runs = cycle_runs(shifts);
    if (swap)
        std::swap(runs[1], runs[2]);
    return figure(measure_cycles(runs[0], runs[1], runs[2], 0.9, 5e-9 + 3 * ref_period - 10e-12), "correction");
}

}  // namespace

void test_cycles()
{
    auto lead = [](int k) { return shrink(30, 0.8, k); };
    auto lag = [](int k) { return shrink(-30, 0.85, k); };
    auto grow = [](int k) { return shrink(30, 1.05, k); };
    const Shifts good{lead, lag, 5e-3, -4e-3};

    // From 10 ps before the fourth baseline REF edge, so the lead run's twin 30 ps earlier is before it
    auto runs = cycle_runs(good);
    auto figures = measure_cycles(runs[0], runs[1], runs[2], 0.9, 5e-9 + 3 * ref_period - 10e-12);
    check::near(figure(figures, "drift_ps"), 0.5 * 8, 1e-3, "drift_ps");
    check::near(figure(figures, "lead_first_ps"), shrink(30, 0.8, 3), 1e-3, "lead_first_ps");
    check::near(figure(figures, "lead_last_ps"), shrink(30, 0.8, 11), 1e-3, "lead_last_ps");
    check::near(figure(figures, "lag_first_ps"), shrink(-30, 0.85, 3), 1e-3, "lag_first_ps");
    check::near(figure(figures, "lag_last_ps"), shrink(-30, 0.85, 11), 1e-3, "lag_last_ps");
    // Ramps to 5 mV and -4 mV at the end, averaged over the period before the last REF edge
    const double end = runs[0].vctrl.time.back();
    const double last_ref = 5e-9 + 11 * ref_period;
    const double share = (last_ref - ref_period / 2) / end;
    check::near(figure(figures, "lead_vctrl_mv"), 5 * share, 1e-3, "lead_vctrl_mv");
    check::near(figure(figures, "lag_vctrl_mv"), -4 * share, 1e-3, "lag_vctrl_mv");
    check::near(figure(figures, "correction"), 1, 0, "correction of shrinking errors");

    check::near(correction({grow, lag, 5e-3, -4e-3}), -1, 0, "lead error grows");
    check::near(correction({lead, [](int k) { return shrink(-30, 1.05, k); }, 5e-3, -4e-3}), -1, 0, "lag error grows");
    check::near(correction({lead, lag, -5e-3, -4e-3}), -1, 0, "lead VCTRL falls");
    check::near(correction({lead, lag, 5e-3, 4e-3}), -1, 0, "lag VCTRL rises");
    check::near(correction(good, true), -1, 0, "lead and lag runs swapped");

    // Crosses zero between the fourth and the last cycle
    check::near(correction({[](int k) { return shrink(30, 0.8, k) - 3; }, lag, 5e-3, -4e-3}), -1, 0, "lead overshoots");

    check::fails([&] { measure_cycles(runs[0], runs[1], runs[2], 0.9, 5e-9 + 8 * ref_period); }, "four cycles");
}
