#pragma once

#include <array>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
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

// Tuning curve of each code. A code may be absent, and asking for its curve then fails.
class Tuning {
public:
    Tuning() = default;
    explicit Tuning(std::string source) : source_(std::move(source)) {}

    bool has(int code) const;
    const Curve& curve(int code) const;
    void set(int code, Curve curve);
    void require_every_code() const;

private:
    std::array<std::optional<Curve>, codes> curves_;
    std::string source_;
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

    // Pump current while one source is on alone, from pulses at alone_vcp_v. All zero when absent,
    // and the DC tables hold then.
    double alone_vcp_v = 0;
    double up_alone_a = 0;
    double down_alone_a = 0;
};

struct Corner {
    std::string folder;
    Tuning tuning;
    Pump pump;
    LoopValues loop;
};

// Noise of the loop's blocks at a corner, spectra one-sided
struct NoiseValues {
    double vco_pn_1mhz_dbc = 0;          // white (1/f^2) part, free-running, at 4 GHz
    double vco_flicker_corner_hz = 0;
    double pump_noise_a2_hz = 0;         // white level that, times the duty, gives the pulsed output near DC
    double pump_flicker_corner_hz = 0;
    double pump_on_s = 0;                // both currents on, each reference cycle
    double divider_jitter_s = 0;         // rms, each FB edge at the pump switches
    double clockpath_jitter_s = 0;       // rms, each rising edge of a 2 GHz lane output
};

struct NoiseRow {
    double hz;
    double v2_hz;
};

// VCTRL noise of the filter's resistors, straight in log-log between rows
class FilterNoise {
public:
    FilterNoise(std::vector<NoiseRow> rows, std::string source);

    double at(double hz) const;
    double lowest_hz() const { return rows_.front().hz; }
    double highest_hz() const { return rows_.back().hz; }

private:
    std::vector<NoiseRow> rows_;
    std::string source_;
};

// A filter noise table needs this many rows a decade or more
constexpr double filter_rows_per_decade = 20;

Tuning read_tuning(const std::string& path);
Pump read_pump(const std::string& path);
LoopValues read_loop(const std::string& path);
Corner read_corner(const std::string& folder);
NoiseValues read_noise(const std::string& path);
FilterNoise read_filter_noise(const std::string& path);

double to_number(const std::string& text, const std::string& where);

}  // namespace sokmodel
