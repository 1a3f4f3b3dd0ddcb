#include "check.hpp"
#include "synth.hpp"

#include "measure/clock.hpp"
#include "measure/signal.hpp"

#include <algorithm>
#include <iostream>
#include <map>
#include <string>
#include <vector>

using namespace sokmeas;

namespace {

struct Cycle {
    double low;
    double high;
};

// Clock of linear edges, one Cycle a period: the rise of each period starts at its start, the fall
// starts at its start plus the width.
Signal trapezoid(const std::vector<Cycle>& cycles, double period, double width, double rise, double fall)
{
    auto times = synth::sample_times(0, period * cycles.size(), 0.3e-12, 1.1e-12);
    return synth::sample(times, [&](double t) {
        std::size_t k = std::min<std::size_t>(t / period, cycles.size() - 1);
        double from = k > 0 ? cycles[k - 1].low : cycles[k].low;
        double into = t - k * period;
        auto [low, high] = cycles[k];
        if (into < rise)
            return from + (high - from) * into / rise;
        if (into < width)
            return high;
        if (into < width + fall)
            return high + (low - high) * (into - width) / fall;
        return low;
    });
}

void test_clock()
{
    const double period = 250e-12;
    std::vector<Cycle> even(8, {0.1, 1.7});

    // Slow rise, 40 ps full, so 24 ps from 20 to 80 %; fall 20 ps full, 12 ps
    auto slow_rise = measure_clock(trapezoid(even, period, 150e-12, 40e-12, 20e-12), 0.9, 0, 1);
    check::near(figure(slow_rise, "swing_v"), 1.6, 1e-3, "swing");
    check::near(figure(slow_rise, "low_v"), 0.1, 1e-3, "low");
    check::near(figure(slow_rise, "high_v"), 1.7, 1e-3, "high");
    check::near(figure(slow_rise, "rise_ps"), 24, 0.1, "rise");
    check::near(figure(slow_rise, "fall_ps"), 12, 0.1, "fall");
    check::near(figure(slow_rise, "edge_ps"), 24, 0.1, "slower edge is the rise");
    // Mid-level crossings at 20 ps and at 160 ps: 140 of 250 ps high
    check::near(figure(slow_rise, "duty_pct"), 56, 0.05, "duty");
    check::near(figure(slow_rise, "freq_hz"), 4e9, 4e5, "frequency");

    // Swapped edges
    auto slow_fall = measure_clock(trapezoid(even, period, 150e-12, 20e-12, 40e-12), 0.9, 0, 1);
    check::near(figure(slow_fall, "rise_ps"), 12, 0.1, "swapped rise");
    check::near(figure(slow_fall, "fall_ps"), 24, 0.1, "swapped fall");
    check::near(figure(slow_fall, "edge_ps"), 24, 0.1, "slower edge is the fall");
    check::near(figure(slow_fall, "duty_pct"), 64, 0.05, "swapped duty");

    // The weakest cycle sets the swing, early or late in the run
    auto early = even;
    early[2] = {0.3, 1.6};
    auto late = even;
    late[6] = {0.3, 1.6};
    for (const auto& [cycles, what] : {std::pair{early, "early"}, std::pair{late, "late"}}) {
        auto weak = measure_clock(trapezoid(cycles, period, 125e-12, 30e-12, 30e-12), 0.9, 0, 1);
        check::near(figure(weak, "swing_v"), 1.3, 1e-3, std::string("weak cycle ") + what);
        check::near(figure(weak, "low_v"), 0.3, 1e-3, std::string("highest low ") + what);
        check::near(figure(weak, "high_v"), 1.6, 1e-3, std::string("lowest high ") + what);
    }

    // Window limits
    auto window = measure_clock(trapezoid(even, period, 150e-12, 40e-12, 20e-12), 0.9, 3 * period, 6 * period);
    check::near(figure(window, "freq_hz"), 4e9, 4e5, "windowed frequency");

    // A dip to 0.5 V in the high phase is an extra cycle of 1.2 V
    auto glitch = trapezoid(even, period, 150e-12, 40e-12, 20e-12);
    for (std::size_t i = 0; i < glitch.time.size(); ++i)
        if (glitch.time[i] > 3 * period + 80e-12 && glitch.time[i] < 3 * period + 90e-12)
            glitch.value[i] = 0.5;
    auto glitched = measure_clock(glitch, 0.9, 0, 1);
    check::near(figure(glitched, "swing_v"), 1.2, 1e-3, "glitch swing");
    check::near(figure(glitched, "low_v"), 0.5, 1e-3, "glitch low");

    // A clock that barely crosses the level still gets its edges timed
    std::vector<Cycle> shallow(8, {0.8, 1.7});
    auto barely = measure_clock(trapezoid(shallow, period, 150e-12, 40e-12, 20e-12), 0.9, 0, 1);
    check::near(figure(barely, "swing_v"), 0.9, 1e-3, "shallow swing");
    check::near(figure(barely, "rise_ps"), 24, 0.1, "shallow rise");
    check::near(figure(barely, "fall_ps"), 12, 0.1, "shallow fall");

    // Garbled or missing input
    check::fails([&] { measure_clock(trapezoid(even, period, 150e-12, 40e-12, 20e-12), 0.9, 6 * period, 1); },
                 "two rising edges");
    check::fails([&] { measure_clock(trapezoid(even, period, 150e-12, 40e-12, 20e-12), 1.8, 0, 1); }, "level above the clock");
}

void test_rails()
{
    const double period = 250e-12, vdd = 1.8;
    auto swing = [&](const std::vector<Cycle>& cycles, const std::string& name) {
        return figure(measure_clock(trapezoid(cycles, period, 125e-12, 30e-12, 30e-12), 0.9, 0, 1, vdd), name);
    };

    // Rail to rail, and past both rails by 0.13 V, read the supply
    check::near(swing(std::vector<Cycle>(8, {0, 1.8}), "rail_swing_v"), 1.8, 1e-3, "rail to rail");
    check::near(swing(std::vector<Cycle>(8, {-0.13, 1.93}), "rail_swing_v"), 1.8, 1e-3, "overshoot on both rails");
    check::near(swing(std::vector<Cycle>(8, {-0.13, 1.93}), "swing_v"), 2.06, 1e-3, "peak to peak with overshoot");

    // 0.2 V short of one rail with 0.13 V of overshoot beyond the other
    check::near(swing(std::vector<Cycle>(8, {-0.13, 1.6}), "rail_swing_v"), 1.6, 1e-3, "short of VDD");
    check::near(swing(std::vector<Cycle>(8, {-0.13, 1.6}), "swing_v"), 1.73, 1e-3, "short of VDD peak to peak");
    check::near(swing(std::vector<Cycle>(8, {0.2, 1.93}), "rail_swing_v"), 1.6, 1e-3, "short of ground");

    // The weakest cycle counts, early or late in the run, and whichever rail it misses
    std::vector<Cycle> short_high(8, {-0.1, 1.9}), short_low(8, {-0.1, 1.9});
    short_high[2] = {-0.1, 1.65};
    short_low[2] = {0.1, 1.9};
    short_low[6] = {0.15, 1.9};
    short_high[6] = {-0.1, 1.7};
    check::near(swing(short_high, "rail_swing_v"), 1.65, 1e-3, "low high level early");
    check::near(swing(short_low, "rail_swing_v"), 1.65, 1e-3, "high low level late");
    std::reverse(short_high.begin(), short_high.end());
    std::reverse(short_low.begin(), short_low.end());
    check::near(swing(short_high, "rail_swing_v"), 1.65, 1e-3, "low high level late");
    check::near(swing(short_low, "rail_swing_v"), 1.65, 1e-3, "high low level early");

    // Without the supply the figure is not printed; a supply below the level is refused
    auto plain = measure_clock(trapezoid(std::vector<Cycle>(8, {0, 1.8}), period, 125e-12, 30e-12, 30e-12), 0.9, 0, 1);
    check::fails([&] { figure(plain, "rail_swing_v"); }, "rail swing without the supply");
    check::fails([&] { measure_clock(trapezoid(std::vector<Cycle>(8, {0, 1.8}), period, 125e-12, 30e-12, 30e-12), 0.9, 0, 1, 0.5); },
                 "supply below the level");
}

void test_divide()
{
    std::vector<double> clock;
    for (int k = 0; k < 200; ++k)
        clock.push_back(1e-9 + k * 250e-12);
    auto output = [&](const std::vector<int>& counts) {
        std::vector<double> edges{clock[3] + 80e-12};
        int at = 3;
        for (int count : counts) {
            at += count;
            edges.push_back(clock[at] + 80e-12);
        }
        return edges;
    };

    auto right = measure_divide(clock, output({32, 32, 32, 32}), 32);
    check::near(figure(right, "periods"), 4, 0, "periods");
    check::near(figure(right, "errors"), 0, 0, "no errors");
    check::near(figure(right, "count_min"), 32, 0, "count");
    check::near(figure(right, "count_max"), 32, 0, "count");
    // Half the ratio: 4 wrong periods and 6 of the 10 expected missing
    check::near(figure(measure_divide(clock, output({32, 32, 32, 32}), 16), "errors"), 10, 0, "half the ratio");
    // Twice the ratio: 2 wrong periods and 2 of the 4 expected missing
    check::near(figure(measure_divide(clock, output({64, 64}), 32), "errors"), 4, 0, "twice the ratio");

    // A long and a short period in both orders
    for (const auto& counts : {std::vector<int>{32, 33, 32, 31}, std::vector<int>{31, 32, 33, 32}}) {
        auto wrong = measure_divide(clock, output(counts), 32);
        check::near(figure(wrong, "errors"), 2, 0, "two wrong periods");
        check::near(figure(wrong, "count_min"), 31, 0, "short period");
        check::near(figure(wrong, "count_max"), 33, 0, "long period");
    }

    // An output edge 1 ps either side of a clock edge
    std::vector<double> early, late;
    for (int k = 10; k < 200; k += 32) {
        early.push_back(clock[k] - 1e-12);
        late.push_back(clock[k] + 1e-12);
    }
    check::near(figure(measure_divide(clock, early, 32), "errors"), 0, 0, "output just before a clock edge");
    check::near(figure(measure_divide(clock, late, 32), "errors"), 0, 0, "output just after a clock edge");

    // A divider that stops: 200 clock edges hold at least 4 periods of 32
    auto stopped = measure_divide(clock, {clock[20] + 80e-12}, 32);
    check::near(figure(stopped, "periods"), 0, 0, "one output edge");
    check::near(figure(stopped, "errors"), 4, 0, "periods missing after one edge");
    check::near(figure(measure_divide(clock, {}, 32), "errors"), 4, 0, "periods missing with no output");
    check::near(figure(measure_divide(clock, output({32, 32}), 32), "errors"), 2, 0, "two periods of four");
    check::fails([&] { figure(stopped, "count_min"); }, "no count without a period");

    // Garbled or missing input
    check::fails([&] { measure_divide(clock, output({32, 32}), 0); }, "zero ratio");
    check::fails([&] { measure_divide({clock.begin(), clock.begin() + 95}, output({32, 32}), 32); }, "95 clock edges");
    check::fails([&] { measure_divide({}, output({32, 32}), 32); }, "no clock edges");
}

void test_lag()
{
    const double period = 500e-12;
    std::vector<double> first, second;
    for (int k = 0; k < 21; ++k)
        first.push_back(1e-9 + k * period);
    for (int k = 0; k < 20; ++k)
        second.push_back(1e-9 + k * period + 136.1e-12);

    // Q 8 degrees late on a quarter period
    auto late = measure_lag(first, second);
    check::near(figure(late, "lag_deg"), 97.992, 1e-6, "lag of 136.1 ps");
    check::near(figure(late, "freq_hz"), 2e9, 1, "period of the first clock");

    // Swapped clocks: the first now lags by the rest of the period
    check::near(figure(measure_lag(second, first), "lag_deg"), 262.008, 1e-6, "swapped clocks");

    // Twice the rate of the first clock halves the period it is measured in
    std::vector<double> doubled;
    for (int k = 0; k < 42; ++k)
        doubled.push_back(1e-9 + k * period / 2);
    check::near(figure(measure_lag(doubled, second), "lag_deg"), 195.984, 1e-6, "first clock at twice the rate");

    // Lags that alternate around 90 degrees average to it, in either order
    std::vector<double> jittered = second, reversed = second;
    for (std::size_t k = 0; k < second.size(); ++k) {
        jittered[k] = first[k] + (k % 2 ? 130e-12 : 120e-12);
        reversed[k] = first[k] + (k % 2 ? 120e-12 : 130e-12);
    }
    check::near(figure(measure_lag(first, jittered), "lag_deg"), 90, 1e-6, "alternating lags");
    check::near(figure(measure_lag(first, reversed), "lag_deg"), 90, 1e-6, "alternating lags reversed");

    // Edges of the second clock outside the first are left out
    auto outside = second;
    outside.insert(outside.begin(), 0.5e-9);
    outside.push_back(20e-9);
    check::near(figure(measure_lag(first, outside), "lag_deg"), 97.992, 1e-6, "edges outside the first clock");

    // Garbled or missing input
    check::fails([&] { measure_lag({first.begin(), first.begin() + 2}, second); }, "two edges of the first clock");
    check::fails([&] { measure_lag(first, {}); }, "no edge of the second clock");
    check::fails([&] { measure_lag(first, {second.back() + 1e-9}); }, "second clock after the first");
}

void test_skew()
{
    const double period = 250e-12;
    std::vector<double> ckp, ckn;
    for (int k = 0; k < 9; ++k)
        ckp.push_back(1e-9 + k * period);
    for (int k = -1; k < 9; ++k)
        ckn.push_back(1e-9 + k * period + period / 2 + 3e-12);

    // CKN 3 ps late is 4.32 degrees of the 4 GHz clock, and CKP is as early against CKN
    auto late = measure_skew(ckp, ckn);
    check::near(figure(late, "skew_ps"), 3, 1e-6, "CKN 3 ps late");
    check::near(figure(late, "skew_deg"), 4.32, 1e-6, "CKN 3 ps late in degrees");
    auto early = measure_skew(ckn, ckp);
    check::near(figure(early, "skew_ps"), -3, 1e-6, "CKP against CKN");
    check::near(figure(early, "skew_deg"), -4.32, 1e-6, "CKP against CKN in degrees");

    // Skews that alternate average, in either order
    auto alternating = ckn, reversed = ckn;
    for (std::size_t k = 0; k < ckn.size(); ++k) {
        alternating[k] += k % 2 ? 2e-12 : -2e-12;
        reversed[k] += k % 2 ? -2e-12 : 2e-12;
    }
    check::near(figure(measure_skew(ckp, alternating), "skew_ps"), 3, 0.3, "alternating skews");
    check::near(figure(measure_skew(ckp, reversed), "skew_ps"), 3, 0.3, "alternating skews reversed");

    // Garbled or missing input
    check::fails([&] { measure_skew({ckp.begin(), ckp.begin() + 2}, ckn); }, "two edges of the first clock");
    check::fails([&] { measure_skew(ckp, {}); }, "no edge of the second clock");
    check::fails([&] { measure_skew(ckp, ckp); }, "second clock in phase with the first");
    check::fails([&] { measure_skew(ckp, {ckn.begin(), ckn.begin() + 4}); }, "second clock stops");
}

}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, void (*)()> cases{
        {"clock", test_clock}, {"rails", test_rails}, {"divide", test_divide}, {"lag", test_lag}, {"skew", test_skew}};
    return check::run(argc, argv, cases, "clock_tests clock|rails|divide|lag|skew");
}
