#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace sokmodel {

struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int codes = 16;

struct Point {
    double volts;
    double value;
};

// Piecewise-linear curve, held at its end values outside the table
class Curve {
public:
    Curve() = default;
    explicit Curve(std::vector<Point> points);

    double at(double volts) const;
    double slope(double volts) const;
    int segment(double volts) const;     // -1 below the table, size()-1 above it
    const std::vector<Point>& points() const { return points_; }
    double low() const { return points_.front().volts; }
    double high() const { return points_.back().volts; }
    double lowest() const { return points_.front().value; }
    double highest() const { return points_.back().value; }

    // value = offset + gain * volts within segment
    double offset(int segment) const;
    double gain(int segment) const;

private:
    std::vector<Point> points_;
};

struct Tuning {
    std::array<Curve, codes> code;
};

struct Pump {
    Curve up;
    Curve down;
    double up_at(double vcp, double vdd) const;
    double down_at(double vcp) const;
};

struct LoopValues {
    double fref_hz = 0;
    double n = 0;
    double vdd_v = 0;
    double r2_ohm = 0;
    double c1_f = 0;
    double c2_f = 0;
    double r3_ohm = 0;
    double c3_f = 0;
    double reset_s = 0;
    double skew_s = 0;
    double hold_ohm = 0;
};

struct Corner {
    std::string folder;
    Tuning tuning;
    Pump pump;
    LoopValues loop;
};

Tuning read_tuning(const std::string& path);
Pump read_pump(const std::string& path);
LoopValues read_loop(const std::string& path);
Corner read_corner(const std::string& folder);

double to_number(const std::string& text, const std::string& where);

}  // namespace sokmodel
