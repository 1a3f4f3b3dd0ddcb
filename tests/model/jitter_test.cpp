#include "check.hpp"

#include "model/jitter.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <vector>

using namespace sokmodel;
using namespace check;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double low = band_low_hz, high = band_high_hz;

// A first-order stand-in for the loop: C2 of 1 F leaves Z = R2 within 2e-9 over the band, and a
// reference of 1 THz leaves the sampling delay 2e-4 rad at 62.5 MHz. G = Icp R2 Kvco / (N s)
// crosses one at fk = Icp R2 Kvco / (2 pi N) = 100u 10k 2 pi 1M / (2 pi) = 1 MHz with N = 1.
constexpr double fk = 1e6, r2 = 10e3, kvco = 2 * pi * 1e6, fref = 1e12;
const LoopGain first_order{100e-6, kvco, 1, r2, 0, 1.0, 0, 0, fref};
constexpr double output = fref / 2;    // lane outputs of N fref

// integrals over the band of fk^2/(fk^2 + f^2) and of 1/(f (fk^2 + f^2))
double lowpass()
{
    return fk * (std::atan(high / fk) - std::atan(low / fk));
}

double flicker_lowpass()
{
    auto primitive = [](double f) { return (std::log(f) - 0.5 * std::log(fk * fk + f * f)) / (fk * fk); };
    return primitive(high) - primitive(low);
}

// rms seconds at the lane outputs from the integral of the oscillator's phase noise
double seconds(double oscillator_integral)
{
    return std::sqrt(oscillator_integral / 4) / (2 * pi * output);
}

NoiseValues quiet()
{
    NoiseValues noise;
    noise.vco_pn_1mhz_dbc = -300;
    noise.pump_noise_a2_hz = 1e-60;
    noise.pump_on_s = 1e-15;
    noise.divider_jitter_s = 1e-40;
    noise.clockpath_jitter_s = 1e-40;
    return noise;
}

FilterNoise table(double white, double slope)    // white (1 MHz / f)^slope from 1 kHz to 1 GHz
{
    std::vector<NoiseRow> rows;
    for (int k = 0; k <= 120; ++k) {
        double f = 1e3 * std::pow(10.0, k / 20.0);
        rows.push_back({f, white * std::pow(1e6 / f, slope)});
    }
    return {rows, "table"};
}

void near_relative(double actual, double expected, double tolerance, const std::string& what)
{
    near(actual, expected, tolerance * std::abs(expected), what);
}

}  // namespace

void test_jitter()
{
    // DIVIDER: WHITE TIMING THROUGH G/(1+G)
    // S_t = 2 sigma^2/fref, at the oscillator (2 pi N fref)^2 S_t fk^2/(fk^2 + f^2), so
    // J = sigma sqrt(2 fk (atan(b/fk) - atan(a/fk)) / fref) = 1 ps sqrt(2 1M 1.544800 / 1T) = 1.75771 fs.
    auto noise = quiet();
    noise.divider_jitter_s = 1e-12;
    auto result = jitter(PhaseNoise(first_order, noise, table(1e-40, 0)));
    double divider = 1e-12 * std::sqrt(2 * lowpass() / fref);
    near_relative(divider, 1.75771e-15, 1e-5, "divider answer by hand");
    near_relative(result.source_s[divider_source], divider, 1e-3, "divider through a first-order loop");
    noise.divider_jitter_s = 2e-12;
    near_relative(jitter(PhaseNoise(first_order, noise, table(1e-40, 0))).source_s[divider_source], 2 * divider, 1e-3,
                  "twice the divider jitter");

    // OSCILLATOR: 1/f^2 THROUGH THE HIGH-PASS 1/(1+G)
    // A/f^2 f^2/(fk^2 + f^2) with A = 2 10^(L/10) (1 MHz)^2 integrates to A/fk (atan(b/fk) - atan(a/fk)).
    noise = quiet();
    noise.vco_pn_1mhz_dbc = -100;
    double white = 2e-10 * 1e12;
    result = jitter(PhaseNoise(first_order, noise, table(1e-40, 0)));
    double vco = seconds(white * lowpass() / (fk * fk));
    near_relative(vco, std::sqrt(2e2 * 1.544800 / 1e6 / 4) / (2 * pi * output), 1e-5, "oscillator answer by hand");
    near_relative(result.source_s[vco_source], vco, 1e-3, "oscillator 1/f^2 through the high-pass");
    noise.vco_pn_1mhz_dbc = -100 + 10 * std::log10(2.0);
    near_relative(jitter(PhaseNoise(first_order, noise, table(1e-40, 0))).source_s[vco_source], std::sqrt(2.0) * vco,
                  1e-3, "3 dB more oscillator noise");

    // the 1/f^3 part equals the 1/f^2 part at the flicker corner, A fc/f^3 adding A fc/(f (fk^2 + f^2))
    noise.vco_pn_1mhz_dbc = -100;
    noise.vco_flicker_corner_hz = 300e3;
    result = jitter(PhaseNoise(first_order, noise, table(1e-40, 0)));
    near_relative(result.source_s[vco_source], seconds(white * (lowpass() / (fk * fk) + 300e3 * flicker_lowpass())), 1e-3,
                  "oscillator with a flicker corner");

    // PUMP
    // |R2 2 pi Kvco/(j 2 pi f)|^2 f^2/(fk^2 + f^2) = (R2 Kvco)^2/(fk^2 + f^2), the current weighted by
    // the on-time of 0.25 of a period, with flicker below 200 kHz.
    noise = quiet();
    noise.pump_noise_a2_hz = 1e-22;
    noise.pump_on_s = 0.25 / fref;
    noise.pump_flicker_corner_hz = 200e3;
    result = jitter(PhaseNoise(first_order, noise, table(1e-40, 0)));
    double pump = seconds(1e-22 * 0.25 * r2 * r2 * kvco * kvco * (lowpass() / (fk * fk) + 200e3 * flicker_lowpass()));
    near_relative(result.source_s[pump_source], pump, 1e-3, "pump through the transimpedance");
    noise.pump_noise_a2_hz = 2e-22;
    near_relative(jitter(PhaseNoise(first_order, noise, table(1e-40, 0))).source_s[pump_source], std::sqrt(2.0) * pump,
                  1e-3, "twice the pump noise");
    noise.pump_noise_a2_hz = 1e-22;
    noise.pump_on_s = 0.5 / fref;
    near_relative(jitter(PhaseNoise(first_order, noise, table(1e-40, 0))).source_s[pump_source], std::sqrt(2.0) * pump,
                  1e-3, "twice the on-time");

    // FILTER
    // White W: W Kvco^2/(fk^2 + f^2). W (1 MHz/f), exact between rows in log-log: W 1M Kvco^2/(f (fk^2 + f^2)).
    noise = quiet();
    result = jitter(PhaseNoise(first_order, noise, table(1e-15, 0)));
    double filter = seconds(1e-15 * kvco * kvco * lowpass() / (fk * fk));
    near_relative(result.source_s[filter_source], filter, 1e-3, "white filter noise");
    near_relative(jitter(PhaseNoise(first_order, noise, table(2e-15, 0))).source_s[filter_source], std::sqrt(2.0) * filter,
                  1e-3, "twice the filter noise");
    result = jitter(PhaseNoise(first_order, noise, table(1e-15, 1)));
    near_relative(result.source_s[filter_source], seconds(1e-15 * 1e6 * kvco * kvco * flicker_lowpass()), 1e-3,
                  "filter noise falling as 1/f");

    // CLOCK PATH
    // white at the lane outputs: (2 pi f2)^2 2 sigma^2/f2 (b - a), so J = sigma sqrt(2 (b - a)/f2)
    noise = quiet();
    noise.clockpath_jitter_s = 1e-12;
    result = jitter(PhaseNoise(first_order, noise, table(1e-40, 0)));
    double clockpath = 1e-12 * std::sqrt(2 * (high - low) / output);
    near_relative(result.source_s[clockpath_source], clockpath, 1e-6, "clock path outside the loop");
    noise.clockpath_jitter_s = 2e-12;
    near_relative(jitter(PhaseNoise(first_order, noise, table(1e-40, 0))).source_s[clockpath_source], 2 * clockpath, 1e-6,
                  "twice the clock path jitter");

    // SUM
    noise.vco_pn_1mhz_dbc = -100;
    noise.divider_jitter_s = 1e-12;
    result = jitter(PhaseNoise(first_order, noise, table(1e-40, 0)));
    near_relative(result.total_s, std::sqrt(vco * vco + divider * divider + 4 * clockpath * clockpath), 1e-3,
                  "root sum of squares");

    // THE LOOP OF THE TABLES
    // 200 uA, 150 MHz/V at 0.9 V and the nominal filter, sampling delay included
    auto corner = read_corner(cases("jitter"));
    auto loop = loop_gain(corner, operating_point(corner));
    auto values = read_noise(cases("jitter") + "/noise.txt");
    auto filter_table = read_filter_noise(cases("jitter") + "/filter_noise.txt");
    PhaseNoise tables(loop, values, filter_table);
    auto base = jitter(tables);

    // far inside the band the loop follows its input: the pump at 10 kHz gives
    // (2 pi N / Icp)^2 P duty (1 + fc/f) at the oscillator, the divider (2 pi 4 GHz)^2 2 sigma^2/fref
    auto at = tables.at(10e3);
    near_relative(at[pump_source] * 4, std::pow(2 * pi * 32 / 200e-6, 2) * 4e-22 * 300e-12 * 125e6 * (1 + 1e6 / 10e3), 1e-3,
                  "pump in band");
    near_relative(at[divider_source] * 4, std::pow(2 * pi * 4e9, 2) * 2 * 1.5e-12 * 1.5e-12 / 125e6, 1e-3, "divider in band");

    // doubling the grid moves no source by 0.1 %
    auto coarse = integrate(tables, low, high, base.points_per_decade);
    auto fine = integrate(tables, low, high, 2 * base.points_per_decade);
    for (int source = 0; source < sources; ++source)
        near_relative(fine[source], coarse[source], 1e-3, std::string("grid of ") + source_names[source]);

    // a factor of 2 in each source moves its own part as it must and leaves the others
    auto doubled = [&](int source, const NoiseValues& changed, const FilterNoise& filter, double factor) {
        auto moved = jitter(PhaseNoise(loop, changed, filter));
        double sum = 0;
        for (int other = 0; other < sources; ++other) {
            double expected = base.source_s[other] * (other == source ? factor : 1);
            near_relative(moved.source_s[other], expected, 1e-4,
                          std::string(source_names[source]) + " doubled, " + source_names[other]);
            sum += expected * expected;
        }
        near_relative(moved.total_s, std::sqrt(sum), 1e-4, std::string(source_names[source]) + " doubled, total");
        that(moved.total_s > base.total_s, std::string(source_names[source]) + " doubled raises the total");
    };
    auto changed = values;
    changed.vco_pn_1mhz_dbc += 10 * std::log10(2.0);
    doubled(vco_source, changed, filter_table, std::sqrt(2.0));
    changed = values;
    changed.pump_noise_a2_hz *= 2;
    doubled(pump_source, changed, filter_table, std::sqrt(2.0));
    std::vector<NoiseRow> rows;
    for (int k = 0; k <= 120; ++k) {
        double f = 1e3 * std::pow(10.0, k / 20.0);
        rows.push_back({f, 2 * filter_table.at(f)});
    }
    doubled(filter_source, values, FilterNoise(rows, "doubled"), std::sqrt(2.0));
    changed = values;
    changed.divider_jitter_s *= 2;
    doubled(divider_source, changed, filter_table, 2);
    changed = values;
    changed.clockpath_jitter_s *= 2;
    doubled(clockpath_source, changed, filter_table, 2);

    // SPECTRUM FILE
    // L = 10 log10(S/2) of each source at the lane outputs, and of their sum
    std::string path = "jitter_test_spectrum.txt";
    write_spectrum(path, tables, "test spectrum", 20);
    std::ifstream in(path);
    std::string text;
    std::vector<std::vector<double>> read;
    bool estimate = false;
    while (std::getline(in, text)) {
        if (text[0] == '#') {
            estimate = estimate || text.find("Estimated") != std::string::npos;
            continue;
        }
        std::istringstream words(text);
        std::vector<double> row;
        for (double value; words >> value;)
            row.push_back(value);
        read.push_back(row);
    }
    std::remove(path.c_str());
    that(estimate, "the spectrum says it is an estimate");
    that(read.size() == 77 && read.front().size() == 7, "spectrum of 77 rows of seven columns");
    if (read.size() == 77 && read.front().size() == 7) {
        near_relative(read.front()[0], low, 1e-6, "first offset");
        near_relative(read.back()[0], high, 1e-6, "last offset");
        const auto& row = read[40];
        auto density = tables.at(row[0]);
        double total = 0;
        for (int source = 0; source < sources; ++source) {
            near(row[1 + source], 10 * std::log10(density[source] / 2), 0.002, std::string("spectrum of ") + source_names[source]);
            total += std::pow(10.0, row[1 + source] / 10);
        }
        near(row[6], 10 * std::log10(total), 0.01, "spectrum total");
    }
    fails([&] { write_spectrum("absent/spectrum.txt", tables, "", 20); }, "unwritable spectrum", {"cannot write"});

    // REFUSED
    std::string broken = cases("broken") + "/";
    fails([&] { jitter(PhaseNoise(loop, values, read_filter_noise(broken + "filter_noise_short.txt"))); },
          "filter table short of the band", {"filter_noise_short.txt", "no noise at"});
    fails([&] { jitter(tables, low, 70e6); }, "band past fref/2", {"half the reference"});
    changed = values;
    changed.pump_on_s = 9e-9;
    fails([&] { PhaseNoise(loop, changed, filter_table); }, "pump on for a whole period", {"pump_on_s"});
    auto late = first_order;
    late.fref_hz = 1.5e6;    // the delay of Ts/2 lags 120 deg at 1 MHz
    fails([&] { PhaseNoise(late, values, filter_table); }, "loop with no margin", {"no phase margin"});
}

void test_noise_tables()
{
    // GOOD TABLES
    auto noise = read_noise(cases("jitter") + "/noise.txt");
    near(noise.vco_pn_1mhz_dbc, -105, 0, "vco_pn_1mhz_dbc");
    near(noise.vco_flicker_corner_hz, 200e3, 0, "vco_flicker_corner_hz");
    near(noise.pump_noise_a2_hz, 4e-22, 0, "pump_noise_a2_hz");
    near(noise.pump_flicker_corner_hz, 1e6, 0, "pump_flicker_corner_hz");
    near(noise.pump_on_s, 300e-12, 0, "pump_on_s");
    near(noise.divider_jitter_s, 1.5e-12, 0, "divider_jitter_s");
    near(noise.clockpath_jitter_s, 1.2e-12, 0, "clockpath_jitter_s");

    auto filter = read_filter_noise(cases("jitter") + "/filter_noise.txt");
    near(filter.lowest_hz(), 1e3, 0, "first filter row");
    near(filter.highest_hz(), 1e9, 1, "last filter row");
    near(filter.at(1e3), 5.9e-16, 1e-22, "filter noise at the first row");
    near(filter.at(1e9), 5.9e-16 / (1 + std::pow(1e9 / 12e6, 2)), 1e-24, "filter noise at the last row");

    // straight in log-log: halfway between rows of 1 and 4 in log f, 2
    FilterNoise line({{1e3, 1e-16}, {1e5, 4e-16}, {1e7, 4e-16}}, "line");
    near(line.at(1e4), 2e-16, 1e-22, "log-log between rows");
    near(line.at(1e6), 4e-16, 1e-22, "flat between rows");
    fails([&] { line.at(999); }, "below the table", {"line", "no noise at 999 Hz"});
    fails([&] { line.at(1.01e7); }, "above the table", {"no noise at"});

    // BROKEN TABLES
    std::string broken = cases("broken") + "/";
    fails([&] { read_noise(broken + "absent.txt"); }, "missing noise table", {"cannot open", "absent.txt"});
    fails([&] { read_noise(broken + "noise_missing.txt"); }, "missing key", {"noise_missing.txt", "clockpath_jitter_s is missing"});
    fails([&] { read_noise(broken + "noise_garbled.txt"); }, "garbled value", {"noise_garbled.txt line 4", "bad number 4e-22A"});
    fails([&] { read_noise(broken + "noise_unknown.txt"); }, "unknown key", {"noise_unknown.txt line 9", "unknown name vco_gamma_rms"});
    fails([&] { read_noise(broken + "noise_twice.txt"); }, "key given twice", {"noise_twice.txt line 7", "pump_on_s is given twice"});
    fails([&] { read_noise(broken + "noise_positive.txt"); }, "phase noise above the carrier",
          {"noise_positive.txt line 2", "must be negative"});
    fails([&] { read_noise(broken + "noise_zero.txt"); }, "zero divider jitter", {"noise_zero.txt line 7", "must be positive"});
    fails([&] { read_filter_noise(broken + "absent.txt"); }, "missing filter table", {"cannot open", "absent.txt"});
    fails([&] { read_filter_noise(broken + "filter_noise_falling.txt"); }, "non-monotonic filter table",
          {"filter_noise_falling.txt line 33", "does not rise"});
    fails([&] { read_filter_noise(broken + "filter_noise_garbled.txt"); }, "garbled filter table",
          {"filter_noise_garbled.txt line 40", "bad number 5.899795e-l6"});
    fails([&] { read_filter_noise(broken + "filter_noise_sparse.txt"); }, "sparse filter table",
          {"filter_noise_sparse.txt line 4", "fewer than 20 rows a decade"});
}
