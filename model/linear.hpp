#pragma once

#include "model/tables.hpp"

#include <complex>

namespace sokmodel {

struct LoopGain {
    double icp_a = 0;
    double kvco_hz_v = 0;
    double n = 0;
    double r2_ohm = 0;
    double c1_f = 0;
    double c2_f = 0;
    double r3_ohm = 0;
    double c3_f = 0;
    double fref_hz = 0;
};

struct Margin {
    double bw_hz;
    double pm_deg;
};

// Locked operating point at a corner, as the calibration leaves it
struct OperatingPoint {
    int code;
    double vctrl_v;
    double kvco_hz_v;
    double icp_a;
};

std::complex<double> transimpedance(const LoopGain& loop, double omega);   // pump current to VCTRL
std::complex<double> open_loop(const LoopGain& loop, double omega);        // sampling delay included
Margin margin(const LoopGain& loop);

int calibrated_code(const Corner& corner);
OperatingPoint operating_point(const Corner& corner);
LoopGain loop_gain(const Corner& corner, const OperatingPoint& point);

}  // namespace sokmodel
