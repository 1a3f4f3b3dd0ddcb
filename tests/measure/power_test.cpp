#include "check.hpp"
#include "synth.hpp"

#include "measure/figures.hpp"

#include <cmath>

using namespace sokmeas;
using synth::pi;

void test_power()
{
    const double omega = 2 * pi * 125e6;
    auto times = synth::sample_times(0, 100e-9, 5e-12, 40e-12);
    std::vector<Supply> supplies{
        {"core", synth::sample(times, [](double) { return -10e-3; })},
        {"analog", synth::sample(times, [&](double t) { return -(5e-3 + 2e-3 * std::sin(omega * t)); })},
        {"sink", synth::sample(times, [](double) { return 3e-3; })},
    };

    // Whole ripple periods
    auto whole = measure_power(supplies, 1.8, 10e-9, 50e-9);
    check::near(figure(whole, "core_ma"), 10, 1e-9, "core_ma, delivering 10 mA");
    check::near(figure(whole, "core_mw"), 18, 1e-9, "core_mw");
    check::near(figure(whole, "analog_ma"), 5, 1e-4, "analog_ma");
    check::near(figure(whole, "analog_mw"), 9, 2e-4, "analog_mw");
    check::near(figure(whole, "sink_ma"), -3, 1e-9, "sink_ma, absorbing 3 mA");
    check::near(figure(whole, "power_mw"), 18 + 9 - 5.4, 3e-4, "power_mw");
    check::that(whole.size() == 7 && whole.back().name == "power_mw", "figure list");

    // Part of a ripple period
    const double from = 10.3e-9;
    const double to = 47e-9;
    double ripple = 2e-3 * (std::cos(omega * from) - std::cos(omega * to)) / (omega * (to - from));
    check::near(figure(measure_power(supplies, 1.8, from, to), "analog_ma"), (5e-3 + ripple) * 1e3, 1e-4,
                "analog_ma over a partial period");

    check::fails([&] { measure_power(supplies, 1.8, 50e-9, 200e-9); }, "window past the end");
    check::fails([&] { measure_power(supplies, 1.8, 50e-9, 40e-9); }, "reversed window");
    check::fails([] { measure_power({}, 1.8, 10e-9, 50e-9); }, "no supply");
}

void test_mean()
{
    const double omega = 2 * pi * 4e9;
    auto times = synth::sample_times(0, 20e-9, 2e-12, 6e-12);
    auto tank = synth::sample(times, [&](double t) { return 1.01 + 0.6 * std::sin(omega * t); });
    check::near(figure(measure_mean(tank, 7e-9, 14e-9), "mean_v"), 1.01, 1e-4, "mean over whole cycles");

    auto rising = synth::sample(times, [](double t) { return 0.5 + 0.1 * t / 20e-9; });
    check::near(figure(measure_mean(rising, 0, 10e-9), "mean_v"), 0.525, 1e-9, "mean of a ramp, early half");
    check::near(figure(measure_mean(rising, 10e-9, 20e-9), "mean_v"), 0.575, 1e-9, "mean of a ramp, late half");

    check::fails([&] { measure_mean(tank, 15e-9, 25e-9); }, "mean past the end");
    check::fails([&] { measure_mean(tank, 14e-9, 7e-9); }, "mean over a reversed window");
}
