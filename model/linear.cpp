#include "model/linear.hpp"

#include <cmath>

namespace sokmodel {

namespace {

constexpr double pi = 3.14159265358979323846;

// Open-loop gain times s squared, without the delay. Its phase is the margin before the delay,
// and it stays well inside (-pi, pi] where the loop crosses, so atan2 needs no unwrapping.
std::complex<double> shaped(const LoopGain& loop, double omega)
{
    std::complex<double> s(0, omega);
    return loop.icp_a * transimpedance(loop, omega) * loop.kvco_hz_v * s / loop.n;
}

void check(const LoopGain& loop)
{
    if (!(loop.icp_a > 0 && loop.kvco_hz_v > 0 && loop.n > 0 && loop.r2_ohm > 0 && loop.c2_f > 0 && loop.fref_hz > 0))
        throw ModelError("icp, kvco, n, r2, c2 and fref must be positive");
    if (loop.c1_f < 0 || loop.r3_ohm < 0 || loop.c3_f < 0)
        throw ModelError("c1, r3 and c3 cannot be negative");
}

}  // namespace

std::complex<double> transimpedance(const LoopGain& loop, double omega)
{
    std::complex<double> s(0, omega);
    auto admittance = s * loop.c1_f + s * loop.c2_f / (1.0 + s * loop.r2_ohm * loop.c2_f)
                      + s * loop.c3_f / (1.0 + s * loop.r3_ohm * loop.c3_f);
    return 1.0 / admittance / (1.0 + s * loop.r3_ohm * loop.c3_f);
}

std::complex<double> open_loop(const LoopGain& loop, double omega)
{
    std::complex<double> s(0, omega);
    double delay = 0.5 / loop.fref_hz;
    return loop.icp_a * transimpedance(loop, omega) * loop.kvco_hz_v / (loop.n * s) * std::exp(-s * delay);
}

Margin margin(const LoopGain& loop)
{
    check(loop);

    // bracket the crossing on a log scan, then bisect
    double low = 2 * pi * 1e2, high = low;
    double previous = std::abs(open_loop(loop, low));
    if (previous < 1)
        throw ModelError("the loop gain is below one at 100 Hz");
    bool found = false;
    for (high = low * 1.1; high < 2 * pi * 1e11; low = high, high *= 1.1) {
        if (std::abs(open_loop(loop, high)) < 1) {
            found = true;
            break;
        }
    }
    if (!found)
        throw ModelError("the loop gain does not fall below one");
    for (int i = 0; i < 200 && high - low > 1e-12 * high; ++i) {
        double middle = 0.5 * (low + high);
        (std::abs(open_loop(loop, middle)) >= 1 ? low : high) = middle;
    }
    double omega = 0.5 * (low + high);

    double delay = omega * 0.5 / loop.fref_hz;
    double phase = std::arg(shaped(loop, omega)) - delay;
    return {omega / (2 * pi), phase * 180 / pi};
}

// OPERATING POINT

int calibrated_code(const Corner& corner)
{
    double target = corner.loop.fref_hz * corner.loop.n;
    double middle = corner.loop.vdd_v / 2;
    int best = 0;
    for (int code = 1; code < codes; ++code)
        if (std::abs(corner.tuning.curve(code).at(middle) - target)
            < std::abs(corner.tuning.curve(best).at(middle) - target))
            best = code;
    return best;
}

OperatingPoint operating_point(const Corner& corner)
{
    double target = corner.loop.fref_hz * corner.loop.n;
    int code = calibrated_code(corner);
    const auto& points = corner.tuning.curve(code).points();
    for (std::size_t i = 0; i + 1 < points.size(); ++i) {
        const auto& a = points[i];
        const auto& b = points[i + 1];
        if (target < a.value || target > b.value)
            continue;
        double kvco = (b.value - a.value) / (b.volts - a.volts);
        double vctrl = a.volts + (target - a.value) / kvco;
        double icp = 0.5 * (corner.pump.up_at(vctrl, corner.loop.vdd_v) + corner.pump.down_at(vctrl));
        return {code, vctrl, kvco, icp};
    }
    throw ModelError(corner.folder + ": code " + std::to_string(code) + " does not reach "
                     + std::to_string(target / 1e9) + " GHz");
}

LoopGain loop_gain(const Corner& corner, const OperatingPoint& point)
{
    const auto& loop = corner.loop;
    return {point.icp_a, point.kvco_hz_v, loop.n, loop.r2_ohm, loop.c1_f, loop.c2_f, loop.r3_ohm, loop.c3_f,
            loop.fref_hz};
}

}  // namespace sokmodel
