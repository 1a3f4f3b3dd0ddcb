#pragma once

#include <array>

namespace sokmodel {

using Vector = std::array<double, 3>;

// Third-order loop filter: VCP on C1, R2 in series with C2, R3 to VCTRL on C3.
// Solved exactly for a current held over each interval, in the modes of the RC network.
class Filter {
public:
    enum Node { vcp = 0, damping = 1, vctrl = 2 };

    Filter(double r2, double c1, double c2, double r3, double c3, double hold_ohm, double vdd);

    // VCTRL and its integral over [0, tau] while a current is held into VCP
    class Path {
    public:
        double vctrl(double tau) const;
        double vctrl_integral(double tau) const;

    private:
        friend class Filter;
        Vector start{};     // modal state
        Vector rate{};      // lambda of each mode
        Vector drive{};     // modal input times the held current
        Vector output{};    // VCTRL from the modal state
    };

    Path path(const Vector& state, bool hold, double current) const;
    Vector advance(const Vector& state, bool hold, double current, double tau) const;

private:
    struct Modes {
        Vector rate;
        Vector input;                      // modal weight of a current into VCP
        std::array<Vector, 3> to_nodes;    // node voltage = sum of to_nodes[node][k] y[k]
        std::array<Vector, 3> to_modes;    // y[k] = sum of to_modes[k][node] x[node]
        double source = 0;                 // current into VCP from the VDD/2 tie at zero volts
    };

    static Modes decompose(const std::array<Vector, 3>& conductance, const Vector& capacitance, double source);

    std::array<Modes, 2> modes_;   // hold low, hold high
};

// (1 - exp(-rate tau)) / rate and its integral over tau, both finite as rate goes to zero
double relax(double rate, double tau);
double relax_integral(double rate, double tau);

}  // namespace sokmodel
