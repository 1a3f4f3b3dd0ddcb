#include "check.hpp"
#include "synth.hpp"

#include "measure/figures.hpp"
#include "measure/tank.hpp"

#include <cmath>

using namespace sokmeas;
using synth::pi;

void test_tank()
{
    const double period = 0.25e-9;
    auto times = synth::sample_times(0, 40 * period, period / 80, period / 50);
    auto side = [&](double centre, double peak, double sign) {
        return synth::sample(times, [=](double t) {
            double phase = 2 * pi * 4e9 * t + 0.3;
            return centre + sign * peak * std::sin(phase) + 0.05 * std::cos(2 * phase);
        });
    };

    // Unequal sides: 0.6 V and 0.4 V peaks, centres 1.2 V and 0.9 V
    auto plus = side(1.2, 0.6, 1);
    auto minus = side(0.9, 0.4, -1);
    auto figures = measure_tank(plus, minus, 2 * period, 38 * period);
    check::near(figure(figures, "freq_hz"), 4e9, 4e5, "tank frequency");
    check::near(figure(figures, "common_mode_v"), 1.05, 1e-3, "common mode with its second harmonic");
    check::near(figure(figures, "swing_v"), 1.0, 2e-3, "differential swing");

    // Sides swapped: same swing, the common mode of the other centres
    auto swapped = measure_tank(side(0.9, 0.3, -1), side(1.2, 0.2, 1), 2 * period, 38 * period);
    check::near(figure(swapped, "swing_v"), 0.5, 2e-3, "half the swing, sides swapped");
    check::near(figure(swapped, "common_mode_v"), 1.05, 1e-3, "common mode, sides swapped");

    // A signal at the falling crossings of a balanced tank: 0.1 V of cos at its phase reads -0.1 V there, +0.1 V at the
    // rising ones
    auto follower = synth::sample(times, [=](double t) { return 0.5 + 0.1 * std::cos(2 * pi * 4e9 * t + 0.3); });
    auto balanced_plus = side(1.0, 0.5, 1);
    auto balanced_minus = side(1.0, 0.5, -1);
    auto sampled = measure_phase(balanced_plus, balanced_minus, follower, 2 * period, 38 * period);
    check::near(figure(sampled, "phase_v"), 0.4, 1e-3, "value at the falling crossings");
    check::near(figure(sampled, "mean_v"), 0.5, 1e-3, "mean over whole cycles");

    // Failures
    check::fails([&] { measure_phase(plus, minus, follower, 2 * period, 3 * period); }, "phase over one cycle");
    check::fails([&] { measure_tank(plus, minus, 2 * period, 3 * period); }, "window of one cycle");
    check::fails([&] { measure_tank(plus, minus, 3 * period, 2 * period); }, "window backwards");
    auto other = plus;
    other.time.pop_back();
    other.value.pop_back();
    check::fails([&] { measure_tank(other, minus, 2 * period, 38 * period); }, "sides on different grids");
}
