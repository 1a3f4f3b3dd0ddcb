#pragma once

#include "model/linear.hpp"
#include "model/tables.hpp"

#include <array>
#include <string>

namespace sokmodel {

enum Source { vco_source, pump_source, filter_source, divider_source, clockpath_source };
constexpr int sources = 5;
constexpr std::array<const char*, sources> source_names{"vco", "pump", "filter", "divider", "clockpath"};

using PerSource = std::array<double, sources>;

// band of the jitter row
constexpr double band_low_hz = 10e3;
constexpr double band_high_hz = 62.5e6;

constexpr double output_division = 2;    // qdiv, oscillator to lane outputs

// Phase noise of each source at the lane outputs (rad^2/Hz, one-sided). The loop's sources are
// shaped at the oscillator by the open-loop gain of the locked operating point.
class PhaseNoise {
public:
    PhaseNoise(const LoopGain& loop, const NoiseValues& noise, const FilterNoise& filter);

    PerSource at(double offset_hz) const;
    double oscillator_hz() const { return loop_.n * loop_.fref_hz; }
    double output_hz() const { return oscillator_hz() / output_division; }
    const LoopGain& loop() const { return loop_; }

private:
    LoopGain loop_;
    NoiseValues noise_;
    FilterNoise filter_;
};

struct Jitter {
    PerSource source_s;    // rms of each source
    double total_s;        // root sum of squares
    int points_per_decade;
};

// Integral of each source's phase noise over the band, Simpson's rule in log frequency
PerSource integrate(const PhaseNoise& noise, double from_hz, double to_hz, int points_per_decade);

// rms jitter of the lane outputs, on a grid made finer until doubling it moves no source by 0.01 %
Jitter jitter(const PhaseNoise& noise, double from_hz = band_low_hz, double to_hz = band_high_hz);

// offset_hz, then L(f) in dBc/Hz of each source and of their sum, points_per_decade rows a decade
void write_spectrum(const std::string& path, const PhaseNoise& noise, const std::string& title,
                    int points_per_decade = 50);

}  // namespace sokmodel
