#include "model/jitter.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>

namespace sokmodel {

namespace {

constexpr double pi = 3.14159265358979323846;

double square(double x)
{
    return x * x;
}

}  // namespace

PhaseNoise::PhaseNoise(const LoopGain& loop, const NoiseValues& noise, const FilterNoise& filter)
    : loop_(loop), noise_(noise), filter_(filter)
{
    if (margin(loop).pm_deg <= 0)
        throw ModelError("the loop has no phase margin, so its noise cannot be shaped");
    if (noise.pump_on_s * loop.fref_hz >= 1)
        throw ModelError("pump_on_s is not shorter than a reference period");
}

PerSource PhaseNoise::at(double f) const
{
    double omega = 2 * pi * f;
    auto gain = open_loop(loop_, omega);
    auto error = 1.0 / (1.0 + gain);
    auto follow = gain / (1.0 + gain);
    auto tuning = 2 * pi * loop_.kvco_hz_v / std::complex<double>(0, omega);    // VCTRL to oscillator phase

    // OSCILLATOR PHASE
    double free_running = 2 * std::pow(10.0, noise_.vco_pn_1mhz_dbc / 10) * square(1e6 / f)
                          * (1 + noise_.vco_flicker_corner_hz / f);
    double vco = free_running * std::norm(error);

    double duty = noise_.pump_on_s * loop_.fref_hz;
    double current = noise_.pump_noise_a2_hz * duty * (1 + noise_.pump_flicker_corner_hz / f);
    double pump = current * std::norm(transimpedance(loop_, omega) * tuning * error);

    double filter = filter_.at(f) * std::norm(tuning * error);

    // One FB edge a reference period, each independent, spreads the timing noise evenly up to fref/2.
    double timing = 2 * square(noise_.divider_jitter_s) / loop_.fref_hz;
    double divider = square(2 * pi * oscillator_hz()) * timing * std::norm(follow);

    // LANE OUTPUTS
    PerSource output;
    output[vco_source] = vco / square(output_division);
    output[pump_source] = pump / square(output_division);
    output[filter_source] = filter / square(output_division);
    output[divider_source] = divider / square(output_division);
    output[clockpath_source] = square(2 * pi * output_hz()) * 2 * square(noise_.clockpath_jitter_s) / output_hz();
    return output;
}

PerSource integrate(const PhaseNoise& noise, double from_hz, double to_hz, int points_per_decade)
{
    int intervals = 2 * static_cast<int>(std::ceil(points_per_decade * std::log10(to_hz / from_hz) / 2));
    double step = std::log(to_hz / from_hz) / intervals;
    PerSource sum{};
    for (int k = 0; k <= intervals; ++k) {
        double f = k == intervals ? to_hz : from_hz * std::exp(k * step);
        double weight = k == 0 || k == intervals ? 1 : k % 2 ? 4 : 2;
        auto density = noise.at(f);
        for (int source = 0; source < sources; ++source)
            sum[source] += weight * density[source] * f;    // df = f d(ln f)
    }
    for (auto& value : sum)
        value *= step / 3;
    return sum;
}

Jitter jitter(const PhaseNoise& noise, double from_hz, double to_hz)
{
    if (!(from_hz > 0 && to_hz > from_hz))
        throw ModelError("the band must rise from a positive frequency");
    if (to_hz > noise.loop().fref_hz / 2)
        throw ModelError("the band reaches past half the reference frequency");

    int density = 25;
    auto coarse = integrate(noise, from_hz, to_hz, density);
    while (density < 10000) {
        density *= 2;
        auto fine = integrate(noise, from_hz, to_hz, density);
        bool settled = true;
        for (int source = 0; source < sources; ++source)
            settled = settled && std::abs(fine[source] - coarse[source]) <= 1e-4 * fine[source];
        if (settled) {
            Jitter result{{}, 0, density};
            double radians_to_seconds = 1 / (2 * pi * noise.output_hz());
            double total = 0;
            for (int source = 0; source < sources; ++source) {
                result.source_s[source] = std::sqrt(fine[source]) * radians_to_seconds;
                total += fine[source];
            }
            result.total_s = std::sqrt(total) * radians_to_seconds;
            return result;
        }
        coarse = fine;
    }
    throw ModelError("the phase noise integral does not settle at " + std::to_string(density) + " points a decade");
}

void write_spectrum(const std::string& path, const PhaseNoise& noise, const std::string& title, int points_per_decade)
{
    std::ofstream out(path);
    if (!out)
        throw ModelError("cannot write " + path);
    char row[200];
    std::snprintf(row, sizeof row, "%.4g", noise.output_hz() / 1e9);
    out << "# " << title << '\n'
        << "# Estimated phase noise at the " << row << " GHz lane outputs, L(f) in dBc/Hz, from simulated device "
        << "noise with the reference taken as noiseless\n"
        << "# offset_hz";
    for (const char* name : source_names)
        out << ' ' << name;
    out << " total\n";

    int rows = static_cast<int>(std::ceil(points_per_decade * std::log10(band_high_hz / band_low_hz)));
    for (int k = 0; k <= rows; ++k) {
        double f = k == rows ? band_high_hz : band_low_hz * std::pow(10.0, double(k) / points_per_decade);
        auto density = noise.at(f);
        double total = 0;
        std::snprintf(row, sizeof row, "%.6e", f);
        out << row;
        for (double value : density) {
            total += value;
            std::snprintf(row, sizeof row, " %.3f", 10 * std::log10(value / 2));
            out << row;
        }
        std::snprintf(row, sizeof row, " %.3f\n", 10 * std::log10(total / 2));
        out << row;
    }
    if (!out)
        throw ModelError("cannot write " + path);
}

}  // namespace sokmodel
