#include "check.hpp"

#include "model/linear.hpp"

#include <cmath>

using namespace sokmodel;
using namespace check;

namespace {

constexpr double pi = 3.14159265358979323846;

}  // namespace

void test_linear()
{
    // SECOND-ORDER LOOP WITH THE SAMPLING DELAY
    // C1 = R3 = C3 = 0 leaves Z = (1 + s R2 C2) / (s C2), so G = K (1 + s/wz) / s^2 e^(-s Ts/2)
    // with wz = 1/(R2 C2) = 1/(10k 100p) = 1e6 rad/s and K = Icp Kvco / (N C2)
    // = 100u 48M / (32 100p) = 1.5e12 s^-2. At w = sqrt(3) wz, |G| = 1.5e12 sqrt(1 + 3) / 3e12 = 1,
    // so bw = sqrt(3)e6 / 2 pi = 275.664 kHz. The zero leads by atan(sqrt 3) = 60 deg and the delay at
    // fref = 10 MHz lags by w Ts/2 = sqrt(3)e6 50n = 0.0866025 rad = 4.96199 deg: pm = 55.0380 deg.
    LoopGain second{100e-6, 48e6, 32, 10e3, 0, 100e-12, 0, 0, 10e6};
    auto result = margin(second);
    near(result.bw_hz, std::sqrt(3.0) * 1e6 / (2 * pi), 1.0, "second-order bandwidth");
    near(result.bw_hz, 275664.4, 1.0, "second-order bandwidth by hand");
    near(result.pm_deg, 55.0380, 0.01, "second-order margin with the delay");

    // the delay moves the margin, not the crossing
    second.fref_hz = 20e6;
    near(margin(second).bw_hz, 275664.4, 1.0, "bandwidth at twice the reference");
    near(margin(second).pm_deg, 60 - 4.96199 / 2, 0.01, "half the delay");

    // WITH C1
    // C1 = C2/9 adds a pole at wp = (C1 + C2) / (R2 C1 C2) = 111.1p / (10k 11.11p 100p) = 1e7 rad/s.
    // At w = sqrt(wz wp) = 3.16228e6 the zero gives sqrt(1 + 10) and the pole sqrt(1 + 0.1), a ratio
    // of sqrt(10), so |G| = 1 needs Icp Kvco = N (C1 + C2) w^2 / sqrt(10) = 32 111.1p 1e13 / 3.16228
    // = 11243.7, that is Kvco = 112.437 MHz/V at 100 uA. Phase atan(sqrt 10) - atan(1/sqrt 10)
    // = 72.4516 - 17.5484 = 54.9032 deg, delay at 10 MHz w 50n = 0.158114 rad = 9.0592 deg: pm = 45.8440.
    double c2 = 100e-12, c1 = c2 / 9;
    double omega = std::sqrt(1e13);
    double kvco = 32 * (c1 + c2) * 1e13 / std::sqrt(10.0) / 100e-6;
    near(kvco, 112.437e6, 0.01e6, "hand Kvco");
    LoopGain third{100e-6, kvco, 32, 10e3, c1, c2, 0, 0, 10e6};
    result = margin(third);
    near(result.bw_hz, omega / (2 * pi), 1.0, "bandwidth with C1");
    near(result.bw_hz, 503292, 1.0, "bandwidth with C1 by hand");
    near(result.pm_deg, 45.8440, 0.01, "margin with C1");

    // the transimpedance at the zero-pole midpoint, by hand: |Z| = sqrt(10) / (w (C1 + C2))
    near(std::abs(transimpedance(third, omega)), std::sqrt(10.0) / (omega * (c1 + c2)),
         1e-6 * std::sqrt(10.0) / (omega * (c1 + c2)), "|Z| with C1");

    // ARCHITECTURE VALUES
    // 200 uA, 150 MHz/V, N 32 and the filter of the plan give 1.95 MHz and 66 deg.
    LoopGain nominal{200e-6, 150e6, 32, 13.6e3, 0.73e-12, 47.6e-12, 8.8e3, 0.45e-12, 125e6};
    result = margin(nominal);
    near(result.bw_hz, 1.95e6, 0.02e6, "nominal bandwidth");
    near(result.pm_deg, 66, 1, "nominal margin");
    // bandwidth follows Icp Kvco R2: twice the pump current moves it by well over 1.5 times
    nominal.icp_a *= 2;
    that(margin(nominal).bw_hz > 1.5 * result.bw_hz, "bandwidth rises with the pump current");

    // BAD VALUES
    fails([] { margin({0, 150e6, 32, 13.6e3, 0.73e-12, 47.6e-12, 8.8e3, 0.45e-12, 125e6}); }, "zero pump current",
          {"must be positive"});
    fails([] { margin({200e-6, 150e6, 32, 13.6e3, -1e-12, 47.6e-12, 8.8e3, 0.45e-12, 125e6}); }, "negative C1",
          {"cannot be negative"});

    // OPERATING POINT
    // Straight curves of 150 MHz/V, code 8 at 4.0 GHz at 0.9 V, matched 200 uA pump
    auto corner = read_corner(cases("linear"));
    auto point = operating_point(corner);
    that(point.code == 8, "code nearest 4.0 GHz");
    near(point.vctrl_v, 0.9, 1e-9, "lock voltage");
    near(point.kvco_hz_v, 150e6, 1, "Kvco of the code");
    near(point.icp_a, 200e-6, 1e-12, "pump current");

    // the nearest code wins from either side: 10 MHz above against 5 MHz below, then the reverse
    for (double above : {10e6, 5e6}) {
        double below = above == 10e6 ? 5e6 : 10e6;
        Corner near_target = corner;
        for (int code = 0; code < codes; ++code) {
            double middle = code <= 5 ? 4.0e9 + above + (5 - code) * 50e6 : 4.0e9 - below - (code - 6) * 50e6;
            near_target.tuning.set(code, Curve({{0.4, middle - 75e6}, {1.4, middle + 75e6}}));
        }
        that(calibrated_code(near_target) == (above < below ? 5 : 6),
             "nearest code with " + std::to_string(above / 1e6) + " MHz above and " + std::to_string(below / 1e6) + " below");
    }

    // a corner whose code ends short of the target cannot give a margin
    for (int code = 0; code < codes; ++code) {
        auto points = corner.tuning.curve(code).points();
        for (auto& p : points)
            p.value = 3.0e9 + p.volts * 1e6;
        corner.tuning.set(code, Curve(points));
    }
    fails([&] { operating_point(corner); }, "no code reaches the target", {"does not reach"});
}
