#include "model/filter.hpp"

#include "model/tables.hpp"

#include <algorithm>
#include <cmath>

namespace sokmodel {

namespace {

using Matrix = std::array<Vector, 3>;

// Cyclic Jacobi rotations of a symmetric 3 by 3 matrix: its eigenvalues and eigenvector columns
void eigen(Matrix a, Vector& values, Matrix& vectors)
{
    vectors = {{{1, 0, 0}, {0, 1, 0}, {0, 0, 1}}};
    for (int sweep = 0; sweep < 50; ++sweep) {
        double off = std::abs(a[0][1]) + std::abs(a[0][2]) + std::abs(a[1][2]);
        double scale = std::abs(a[0][0]) + std::abs(a[1][1]) + std::abs(a[2][2]);
        if (off <= 1e-17 * scale)
            break;
        for (int p = 0; p < 2; ++p) {
            for (int q = p + 1; q < 3; ++q) {
                if (a[p][q] == 0)
                    continue;
                double theta = (a[q][q] - a[p][p]) / (2 * a[p][q]);
                double t = (theta >= 0 ? 1 : -1) / (std::abs(theta) + std::sqrt(theta * theta + 1));
                double c = 1 / std::sqrt(t * t + 1), s = t * c;
                for (int k = 0; k < 3; ++k) {
                    double kp = a[k][p], kq = a[k][q];
                    a[k][p] = c * kp - s * kq;
                    a[k][q] = s * kp + c * kq;
                }
                for (int k = 0; k < 3; ++k) {
                    double pk = a[p][k], qk = a[q][k];
                    a[p][k] = c * pk - s * qk;
                    a[q][k] = s * pk + c * qk;
                }
                for (int k = 0; k < 3; ++k) {
                    double kp = vectors[k][p], kq = vectors[k][q];
                    vectors[k][p] = c * kp - s * kq;
                    vectors[k][q] = s * kp + c * kq;
                }
            }
        }
    }
    values = {a[0][0], a[1][1], a[2][2]};
}

}  // namespace

double relax(double rate, double tau)
{
    double x = rate * tau;
    if (std::abs(x) < 1e-12)
        return tau;
    return -std::expm1(-x) / rate;
}

double relax_integral(double rate, double tau)
{
    double x = rate * tau;
    if (std::abs(x) < 1e-3)
        return tau * tau * (0.5 - x / 6 + x * x / 24 - x * x * x / 120);
    return (tau - relax(rate, tau)) / rate;
}

// C dx/dt = -G x + e_vcp (i + source). With z = sqrt(C) x the matrix is symmetric, so the network's
// modes are real and their rates never negative.
Filter::Modes Filter::decompose(const Matrix& conductance, const Vector& capacitance, double source)
{
    Matrix symmetric{};
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            symmetric[i][j] = conductance[i][j] / std::sqrt(capacitance[i] * capacitance[j]);
    Vector values;
    Matrix vectors;
    eigen(symmetric, values, vectors);

    Modes modes;
    double largest = *std::max_element(values.begin(), values.end());
    for (int k = 0; k < 3; ++k) {
        // the floating network's charge mode comes out near zero, either sign
        modes.rate[k] = std::abs(values[k]) < 1e-12 * largest ? 0.0 : values[k];
        if (modes.rate[k] < 0)
            throw ModelError("the loop filter has a growing mode");
        modes.input[k] = vectors[Filter::vcp][k] / std::sqrt(capacitance[Filter::vcp]);
        for (int node = 0; node < 3; ++node) {
            modes.to_nodes[node][k] = vectors[node][k] / std::sqrt(capacitance[node]);
            modes.to_modes[k][node] = vectors[node][k] * std::sqrt(capacitance[node]);
        }
    }
    modes.source = source;
    return modes;
}

Filter::Filter(double r2, double c1, double c2, double r3, double c3, double hold_ohm, double vdd)
{
    if (!(r2 > 0 && c1 > 0 && c2 > 0 && r3 > 0 && c3 > 0 && hold_ohm > 0))
        throw ModelError("every filter element and the hold resistance must be positive");
    double g2 = 1 / r2, g3 = 1 / r3, gh = 1 / hold_ohm;
    Vector capacitance{c1, c2, c3};
    Matrix open{{{g2 + g3, -g2, -g3}, {-g2, g2, 0}, {-g3, 0, g3}}};
    Matrix tied = open;
    tied[vcp][vcp] += gh;
    modes_[0] = decompose(open, capacitance, 0);
    modes_[1] = decompose(tied, capacitance, gh * vdd / 2);
}

Filter::Path Filter::path(const Vector& state, bool hold, double current) const
{
    const auto& modes = modes_[hold ? 1 : 0];
    Path path;
    for (int k = 0; k < 3; ++k) {
        path.start[k] = 0;
        for (int node = 0; node < 3; ++node)
            path.start[k] += modes.to_modes[k][node] * state[node];
        path.rate[k] = modes.rate[k];
        path.drive[k] = modes.input[k] * (current + modes.source);
        path.output[k] = modes.to_nodes[vctrl][k];
    }
    return path;
}

double Filter::Path::vctrl(double tau) const
{
    double sum = 0;
    for (int k = 0; k < 3; ++k)
        sum += output[k] * (start[k] * std::exp(-rate[k] * tau) + drive[k] * relax(rate[k], tau));
    return sum;
}

double Filter::Path::vctrl_integral(double tau) const
{
    double sum = 0;
    for (int k = 0; k < 3; ++k)
        sum += output[k] * (start[k] * relax(rate[k], tau) + drive[k] * relax_integral(rate[k], tau));
    return sum;
}

Vector Filter::advance(const Vector& state, bool hold, double current, double tau) const
{
    const auto& modes = modes_[hold ? 1 : 0];
    Vector mode{};
    for (int k = 0; k < 3; ++k) {
        double y = 0;
        for (int node = 0; node < 3; ++node)
            y += modes.to_modes[k][node] * state[node];
        mode[k] = y * std::exp(-modes.rate[k] * tau) + modes.input[k] * (current + modes.source) * relax(modes.rate[k], tau);
    }
    Vector next{};
    for (int node = 0; node < 3; ++node)
        for (int k = 0; k < 3; ++k)
            next[node] += modes.to_nodes[node][k] * mode[k];
    return next;
}

}  // namespace sokmodel
