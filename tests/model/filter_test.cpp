#include "check.hpp"

#include "model/filter.hpp"

#include <cmath>

using namespace sokmodel;
using namespace check;

namespace {

constexpr double r2 = 13.6e3, c1 = 0.73e-12, c2 = 47.6e-12, r3 = 8.8e3, c3 = 0.55e-12, hold_ohm = 27e3, vdd = 1.8;

// C dv/dt of the three nodes, written from the circuit
Vector derivative(const Vector& v, double current, bool hold)
{
    double i2 = (v[0] - v[1]) / r2, i3 = (v[0] - v[2]) / r3;
    double tie = hold ? (vdd / 2 - v[0]) / hold_ohm : 0;
    return {(current + tie - i2 - i3) / c1, i2 / c2, i3 / c3};
}

Vector runge_kutta(Vector v, double current, bool hold, double length, int steps)
{
    double h = length / steps;
    auto add = [](const Vector& x, const Vector& d, double k) { return Vector{x[0] + k * d[0], x[1] + k * d[1], x[2] + k * d[2]}; };
    for (int i = 0; i < steps; ++i) {
        auto k1 = derivative(v, current, hold);
        auto k2 = derivative(add(v, k1, h / 2), current, hold);
        auto k3 = derivative(add(v, k2, h / 2), current, hold);
        auto k4 = derivative(add(v, k3, h), current, hold);
        for (int n = 0; n < 3; ++n)
            v[n] += h / 6 * (k1[n] + 2 * k2[n] + 2 * k3[n] + k4[n]);
    }
    return v;
}

}  // namespace

void test_filter()
{
    Filter filter(r2, c1, c2, r3, c3, hold_ohm, vdd);

    // CHARGE
    // 200 uA for 10 ps is 2 fC. At first it sits on C1 alone (R2 C1 is 10 ns): 2.74 mV.
    // Long after, it spreads over C1 + C2 + C3 = 48.88 pF: 40.917 uV on every node.
    Vector zero{0, 0, 0};
    auto kicked = filter.advance(zero, false, 200e-6, 10e-12);
    near(kicked[Filter::vcp], 2e-15 / c1, 0.01 * 2e-15 / c1, "charge on C1 first");
    near(kicked[Filter::vctrl], 0, 1e-5, "VCTRL behind R3");
    auto spread = filter.advance(kicked, false, 0, 20e-6);
    for (int node = 0; node < 3; ++node)
        near(spread[node], 2e-15 / (c1 + c2 + c3), 1e-9, "charge shared, node " + std::to_string(node));

    // a current the other way gives the opposite voltage
    auto pulled = filter.advance(zero, false, -200e-6, 10e-12);
    near(pulled[Filter::vcp], -kicked[Filter::vcp], 1e-12, "sign of the current");

    // AGAINST THE CIRCUIT EQUATIONS
    Vector start{1.0, 0.8, 1.1};
    for (double length : {0.2e-9, 4e-9, 40e-9}) {
        for (bool hold : {false, true}) {
            auto exact = filter.advance(start, hold, 150e-6, length);
            auto stepped = runge_kutta(start, 150e-6, hold, length, 20000);
            for (int node = 0; node < 3; ++node)
                near(exact[node], stepped[node], 1e-7,
                     "node " + std::to_string(node) + " after " + std::to_string(length * 1e9) + " ns, hold "
                         + std::to_string(hold));
        }
    }

    // HOLD
    // Tied to VDD/2 through 27 k, every node settles there; (27k + 13.6k) 47.6p is 1.9 us.
    auto held = filter.advance(zero, true, 0, 40e-6);
    for (int node = 0; node < 3; ++node)
        near(held[node], vdd / 2, 1e-6, "hold settles at VDD/2, node " + std::to_string(node));
    auto early = filter.advance(zero, true, 0, 1.9e-6);
    near(early[Filter::damping], 0.9 * (1 - std::exp(-1.0)), 0.02, "hold time constant");

    // PATH OF VCTRL
    auto path = filter.path(start, false, 150e-6);
    near(path.vctrl(0), start[Filter::vctrl], 1e-12, "path starts at VCTRL");
    near(path.vctrl(4e-9), filter.advance(start, false, 150e-6, 4e-9)[Filter::vctrl], 1e-12, "path follows advance");
    double sum = 0;
    const int pieces = 4000;
    for (int i = 0; i < pieces; ++i)
        sum += path.vctrl((i + 0.5) * 4e-9 / pieces) * 4e-9 / pieces;
    near(path.vctrl_integral(4e-9), sum, 1e-15, "integral of VCTRL");

    // BAD VALUES
    fails([] { Filter(r2, 0, c2, r3, c3, hold_ohm, vdd); }, "zero C1", {"must be positive"});

    // SMALL RATES
    near(relax(0, 1e-9), 1e-9, 1e-24, "relax at zero rate");
    near(relax(1e9, 1e-9), (1 - std::exp(-1.0)) / 1e9, 1e-22, "relax at one time constant");
    near(relax_integral(0, 2e-9), 2e-18, 1e-30, "relax integral at zero rate");
    near(relax_integral(1e9, 1e-9), (1e-9 - (1 - std::exp(-1.0)) / 1e9) / 1e9, 1e-30, "relax integral at one time constant");
}
