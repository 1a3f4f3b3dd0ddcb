#include "check.hpp"

#include "model/response.hpp"

#include <algorithm>
#include <cmath>

using namespace sokmodel;
using namespace check;

namespace {

constexpr double period = 8e-9;

// Straight curves of 150 MHz/V with 4.0 GHz at 0.9 V on code 8, matched pump, no skew
Corner straight() { return read_corner(cases("linear")); }

}  // namespace

void test_phase_step()
{
    auto corner = straight();
    auto gain = loop_gain(corner, operating_point(corner));
    const double at = 0.2e-6, length = 4e-6;

    for (double step : {100e-12, -60e-12}) {
        std::string name = "step of " + std::to_string(step * 1e12) + " ps: ";
        auto rows = phase_step(corner, 8, 0.9, step, at, length);
        auto linear = linear_response(gain, step, 0, at, length);
        that(rows.size() == 500 && linear.size() == 500, name + "one row per reference period");
        if (rows.size() != linear.size() || rows.empty())
            return;

        // started in lock, the run without the step stays at 0.9 V
        double wander = 0;
        for (const auto& row : rows)
            wander = std::max(wander, std::abs(row.base_v - 0.9));
        near(wander, 0, 1e-4, name + "base run stays in lock");

        // KNOWN ANSWER
        // The oscillator must end exactly the step behind, so Kvco / N times the integral of the
        // VCTRL change is -fref S: the integral is -fref S N / Kvco = -125M 100p 32 / 150M = -2.667 nV s.
        double integral = 0;
        std::vector<double> change;
        for (const auto& row : rows) {
            change.push_back(row.step_v - row.base_v);
            integral += change.back() * period;
        }
        double expected = -corner.loop.fref_hz * step * corner.loop.n / 150e6;
        near(integral, expected, 0.01 * std::abs(expected), name + "integral of the VCTRL change");

        // AGAINST THE LINEAR LOOP
        auto peak = std::max_element(change.begin(), change.end(), [](double a, double b) { return std::abs(a) < std::abs(b); });
        auto linear_peak = std::max_element(linear.begin(), linear.end(), [](double a, double b) { return std::abs(a) < std::abs(b); });
        near(*peak, *linear_peak, 0.05 * std::abs(*linear_peak), name + "peak against the linear loop");
        that((*peak < 0) == (step > 0), name + "a later reference lowers VCTRL");
        that(std::abs((peak - change.begin()) - (linear_peak - linear.begin())) <= 1, name + "peak in the same period");
        std::size_t first = static_cast<std::size_t>(at / period) + 5;
        double worst = 0;
        for (std::size_t k = first; k < change.size(); ++k)
            worst = std::max(worst, std::abs(change[k] - linear[k]));
        near(worst, 0, 0.15 * std::abs(*linear_peak), name + "response against the linear loop");
        for (std::size_t k = 0; k < static_cast<std::size_t>(at / period); ++k)
            that(change[k] == 0, name + "nothing before the step");
    }

    fails([&] { phase_step(corner, 16, 0.9, 1e-10, 0, 1e-6); }, "code 16", {"not 0 to 15"});
    fails([&] { phase_step(corner, 8, 0.9, 1e-10, 0, 0); }, "zero length", {"positive length"});
}

void test_frequency_step()
{
    // KNOWN ANSWER
    // A reference 0.1 % faster needs the oscillator 4 MHz higher: VCTRL rises 4M / 150M = 26.667 mV.
    auto corner = straight();
    auto gain = loop_gain(corner, operating_point(corner));
    const double at = 0.2e-6, length = 8e-6, faster = period / 1.001;
    auto averages = frequency_step(corner, 8, 0.9, faster, at, length);
    auto linear = linear_response(gain, 0, faster, at, length);
    that(averages.size() == linear.size() && averages.size() == 1000, "one average per reference period");
    if (averages.size() != linear.size() || averages.empty())
        return;

    double settled = 0;
    for (std::size_t k = averages.size() - 50; k < averages.size(); ++k)
        settled += (averages[k] - 0.9) / 50;
    near(settled, 4e6 / 150e6, 0.005 * 4e6 / 150e6, "VCTRL after a 0.1 % frequency step");

    double worst = 0;
    for (std::size_t k = 0; k < averages.size(); ++k)
        worst = std::max(worst, std::abs(averages[k] - 0.9 - linear[k]));
    near(worst, 0, 0.05 * 4e6 / 150e6, "frequency step against the linear loop");

    // a slower reference moves it the other way by the same amount
    auto slower = frequency_step(corner, 8, 0.9, period / 0.999, at, length);
    near(slower.back() - 0.9, -4e6 / 150e6, 0.01 * 4e6 / 150e6, "VCTRL after a -0.1 % frequency step");
}
