#include "check.hpp"
#include "synth.hpp"

#include "measure/figures.hpp"
#include "measure/signal.hpp"

#include <cmath>

using namespace sokmeas;
using synth::pi;

void test_freq()
{
    const double period = 0.25e-9;
    auto times = synth::sample_times(0, 100 * period, period / 80, period / 50);
    auto sine = [&](double frequency, double offset, double sign) {
        return synth::sample(times, [=](double t) { return offset + sign * 0.4 * std::sin(2 * pi * frequency * t + 0.7); });
    };

    // Differential
    auto plus = sine(4e9, 1.0, 1);
    auto minus = sine(4e9, 0.8, -1);
    auto difference = plus;
    for (std::size_t i = 0; i < difference.value.size(); ++i)
        difference.value[i] -= minus.value[i];
    auto differential = measure_freq(crossings(difference, 0, Slope::rising, 2 * period));
    check::near(figure(differential, "freq_hz"), 4e9, 4e4, "differential 4 GHz");

    // Single-ended
    auto single = measure_freq(crossings(plus, 1.0, Slope::rising, 2 * period));
    check::near(figure(single, "freq_hz"), 4e9, 4e4, "single-ended 4 GHz");

    // Half rate
    auto slow = measure_freq(crossings(sine(2e9, 0.9, 1), 0.9, Slope::rising, 2 * period));
    check::near(figure(slow, "freq_hz"), 2e9, 2e4, "2 GHz");

    // Too few edges
    check::fails([&] { measure_freq(crossings(plus, 1.0, Slope::rising, 98 * period)); }, "two edges");
}

void test_edges()
{
    const std::vector<double> rising{1.0e-9, 3.2e-9, 5.05e-9};
    const std::vector<double> falling{2.1e-9, 4.4e-9, 6.3e-9};
    auto times = synth::sample_times(0, 7e-9, 1.5e-12, 3e-12);
    auto logistic = [](double x) { return 1 / (1 + std::exp(-x)); };
    auto wave = synth::sample(times, [&](double t) {
        double level = 0;
        for (std::size_t k = 0; k < rising.size(); ++k)
            level += logistic((t - rising[k]) / 15e-12) - logistic((t - falling[k]) / 15e-12);
        return 1.8 * level;
    });

    auto compare = [](const std::vector<double>& found, const std::vector<double>& expected, const std::string& what) {
        check::that(found.size() == expected.size(), what + " edge count");
        for (std::size_t k = 0; k < std::min(found.size(), expected.size()); ++k)
            check::near(found[k], expected[k], 0.1e-12, what + " edge " + std::to_string(k));
    };
    compare(crossings(wave, 0.9, Slope::rising, 0), rising, "rising");
    compare(crossings(wave, 0.9, Slope::falling, 0), falling, "falling");
    compare(crossings(wave, 0.9, Slope::rising, 1.5e-9), {3.2e-9, 5.05e-9}, "rising after 1.5 ns");
    compare(crossings(wave, 0.9, Slope::falling, 4.4e-9 - 1e-13), {4.4e-9, 6.3e-9}, "falling after 4.4 ns");
    compare(crossings_between(wave, 0.9, Slope::rising, 1.5e-9, 5.05e-9 + 1e-13), {3.2e-9, 5.05e-9},
            "rising in a window");
    compare(crossings_between(wave, 0.9, Slope::falling, 0, 4.4e-9 - 1e-13), {2.1e-9}, "falling before 4.4 ns");

    // Nearest edge, signed, the later one on a tie
    const std::vector<double> edges{1, 3, 7};
    check::near(nearest_edge(edges, 3.8), -0.8, 1e-12, "earlier edge nearer");
    check::near(nearest_edge(edges, 2.4), 0.6, 1e-12, "later edge nearer");
    check::near(nearest_edge(edges, 5), 2, 0, "tie goes to the later edge");
    check::near(nearest_edge(edges, 0), 1, 0, "before the first edge");
    check::near(nearest_edge(edges, 9), -2, 0, "after the last edge");
    check::near(nearest_edge(edges, 3), 0, 0, "on an edge");
    check::that(std::isinf(nearest_edge({}, 1)), "no edges");
}

namespace {

// Oscillator at 4 GHz with rising edges of P - N at whole periods; an optional stall at the
// bottom of the swing drops one edge.
Figures count_case(double fb_shift, double stall)
{
    const double period = 0.25e-9;
    auto times = synth::sample_times(0, 380 * period, period / 80, period / 50);
    auto phase = [&](double t) {
        double held = stall > 0 ? std::clamp(t - stall, 0.0, period) : 0.0;
        return 2 * pi * (t - held) / period;
    };
    auto outp = synth::sample(times, [&](double t) { return 0.9 + 0.3 * std::sin(phase(t)); });
    auto outn = synth::sample(times, [&](double t) { return 0.9 - 0.3 * std::sin(phase(t)); });

    std::vector<double> fb_rising;
    for (int m = 0; m <= 10; ++m)
        fb_rising.push_back((20 + 32 * m) * period + fb_shift);
    auto fb = synth::sample(times, [&](double t) { return 1.8 * synth::clock(t, fb_rising, 4e-9, 50e-12); });

    auto difference = outp;
    for (std::size_t i = 0; i < difference.value.size(); ++i)
        difference.value[i] -= outn.value[i];
    return measure_count(crossings(difference, 0, Slope::rising, 0), crossings(fb, 0.9, Slope::rising, 0));
}

void check_counts(const Figures& counts, int missing_interval, const std::string& what)
{
    check::that(counts.size() == 10, what + ": 10 intervals");
    for (std::size_t k = 0; k < counts.size(); ++k) {
        double expected = int(k) == missing_interval ? 31 : 32;
        check::that(counts[k].name == "count", what + ": figure name");
        check::near(counts[k].value, expected, 0, what + ": interval " + std::to_string(k));
    }
}

}  // namespace

void test_count()
{
    check_counts(count_case(-1e-12, 0), -1, "FB 1 ps before");
    check_counts(count_case(1e-12, 0), -1, "FB 1 ps after");

    // Stall from 100.75 periods, inside the interval that starts at 84 periods
    check_counts(count_case(-1e-12, 100.75 * 0.25e-9), 2, "missing cycle");

    check::fails([] { measure_count({1e-9, 2e-9}, {1.5e-9}); }, "one FB edge");
}
