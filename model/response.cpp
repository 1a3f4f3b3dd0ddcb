#include "model/response.hpp"

#include "model/loop.hpp"

#include <cmath>

namespace sokmodel {

namespace {

constexpr double pi = 3.14159265358979323846;

ControlOutputs fixed_levels(const Corner& corner, int code)
{
    if (code < 0 || code >= codes)
        throw ModelError("code " + std::to_string(code) + " is not 0 to 15");
    int n = static_cast<int>(corner.loop.n);
    ControlOutputs levels;
    levels.bank = code;
    levels.en_bias = levels.en_vco = levels.en_cp = levels.div_rstn = true;
    levels.m = n / 4;
    levels.a = n % 4;
    return levels;
}

// VCTRL averaged over each reference period from time zero
std::vector<double> averages(Loop& loop, double length_s)
{
    double period = 1 / loop.corner().loop.fref_hz;
    std::vector<double> areas{0};
    loop.sample_period = period;
    loop.on_sample = [&](double) { areas.push_back(loop.vctrl_area()); };
    loop.align();
    loop.run_until(period * std::floor(length_s / period + 1e-9));
    std::vector<double> mean;
    for (std::size_t k = 1; k < areas.size(); ++k)
        mean.push_back((areas[k] - areas[k - 1]) / period);
    return mean;
}

std::vector<double> run_at_code(const Corner& corner, int code, double vstart, double length_s,
                                const std::function<void(Reference&)>& disturb)
{
    FixedControl control(fixed_levels(corner, code));
    Loop loop(corner, control);
    loop.set_voltages(vstart);
    disturb(loop.reference);
    return averages(loop, length_s);
}

}  // namespace

std::vector<StepRow> phase_step(const Corner& corner, int code, double vstart, double step_s, double at_s,
                                double length_s)
{
    if (!(length_s > 0) || at_s < 0)
        throw ModelError("the run needs a positive length and a step time of zero or more");
    auto base = run_at_code(corner, code, vstart, length_s, [](Reference&) {});
    auto step = run_at_code(corner, code, vstart, length_s,
                            [&](Reference& reference) { reference.delay_from(at_s, step_s); });
    std::vector<StepRow> rows;
    double period = 1 / corner.loop.fref_hz;
    for (std::size_t k = 0; k < base.size() && k < step.size(); ++k)
        rows.push_back({k * period, base[k], step[k]});
    return rows;
}

std::vector<double> frequency_step(const Corner& corner, int code, double vstart, double period_s, double at_s,
                                   double length_s)
{
    return run_at_code(corner, code, vstart, length_s,
                       [&](Reference& reference) { reference.period_from(at_s, period_s); });
}

// LINEAR REFERENCE
// Fourth-order Runge-Kutta on the filter nodes and the feedback phase, with the pump's average
// current Icp (phase error) / 2 pi taken Ts/2 late. Written from the circuit, apart from the Filter class.
std::vector<double> linear_response(const LoopGain& loop, double step_s, double period_s, double at_s,
                                    double length_s)
{
    double reference_period = 1 / loop.fref_hz;
    const int per_period = 80;
    double dt = reference_period / per_period;
    const int delay_steps = per_period / 2;
    long steps = static_cast<long>(std::floor(length_s / reference_period + 1e-9)) * per_period;

    // reference phase in radians against the undisturbed reference
    auto reference_phase = [&](double t) {
        double phase = 0;
        if (t >= at_s && step_s != 0)
            phase -= 2 * pi * loop.fref_hz * step_s;
        if (t >= at_s && period_s > 0)
            phase += 2 * pi * (t - at_s) * (1 / period_s - loop.fref_hz);
        return phase;
    };

    struct State {
        double v1, v2, v3, theta;
    };
    auto slope = [&](const State& x, double current) {
        double i2 = (x.v1 - x.v2) / loop.r2_ohm;
        double i3 = (x.v1 - x.v3) / loop.r3_ohm;
        return State{(current - i2 - i3) / loop.c1_f, i2 / loop.c2_f, i3 / loop.c3_f,
                     2 * pi * loop.kvco_hz_v * x.v3 / loop.n};
    };
    auto add = [](const State& x, const State& d, double h) {
        return State{x.v1 + h * d.v1, x.v2 + h * d.v2, x.v3 + h * d.v3, x.theta + h * d.theta};
    };

    State x{0, 0, 0, 0};
    std::vector<double> error(static_cast<std::size_t>(steps) + 1, 0.0);
    auto delayed = [&](long index, double fraction) {
        long at = index - delay_steps;
        if (at < 0)
            return 0.0;
        double next = at + 1 <= index ? error[static_cast<std::size_t>(at + 1)] : error[static_cast<std::size_t>(at)];
        return error[static_cast<std::size_t>(at)] * (1 - fraction) + next * fraction;
    };

    std::vector<double> mean;
    double area = 0;
    error[0] = reference_phase(0) - x.theta;
    for (long k = 0; k < steps; ++k) {
        double t = k * dt;
        double gain = loop.icp_a / (2 * pi);
        // the delayed error at k+1/2 and k+1 lies at or before k, since the delay is many steps
        double i0 = gain * delayed(k, 0), i1 = gain * delayed(k, 0.5), i2 = gain * delayed(k, 1.0);
        auto d1 = slope(x, i0);
        auto d2 = slope(add(x, d1, dt / 2), i1);
        auto d3 = slope(add(x, d2, dt / 2), i1);
        auto d4 = slope(add(x, d3, dt), i2);
        State next{x.v1 + dt / 6 * (d1.v1 + 2 * d2.v1 + 2 * d3.v1 + d4.v1),
                   x.v2 + dt / 6 * (d1.v2 + 2 * d2.v2 + 2 * d3.v2 + d4.v2),
                   x.v3 + dt / 6 * (d1.v3 + 2 * d2.v3 + 2 * d3.v3 + d4.v3),
                   x.theta + dt / 6 * (d1.theta + 2 * d2.theta + 2 * d3.theta + d4.theta)};
        area += 0.5 * dt * (x.v3 + next.v3);
        x = next;
        error[static_cast<std::size_t>(k + 1)] = reference_phase(t + dt) - x.theta;
        if ((k + 1) % per_period == 0) {
            mean.push_back(area / reference_period);
            area = 0;
        }
    }
    return mean;
}

}  // namespace sokmodel
