#include "check.hpp"

#include "measure/loopnoise.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>

using namespace sokmeas;

namespace {

std::string path(const std::string& name)
{
    auto folder = std::filesystem::temp_directory_path() / "sokmeas_loopnoise";
    std::filesystem::create_directories(folder);
    return (folder / name).string();
}

// Log-spaced spectrum, a given number of points a decade from 10^first to 10^last
Curve spectrum(double first, double last, int per_decade, const std::function<double(double)>& shape)
{
    Curve curve;
    int points = int(std::lround((last - first) * per_decade));
    for (int k = 0; k <= points; ++k) {
        double frequency = std::pow(10.0, first + double(k) / per_decade);
        curve.x.push_back(frequency);
        curve.y.push_back(shape(frequency));
    }
    return curve;
}

// A noise file as ngspice writes it, density in units per root hertz
void write_noise(const std::string& file, const Curve& psd, const std::string& column = "onoise_spectrum")
{
    std::ofstream out(file);
    out << " frequency " << column << "\n";
    char row[64];
    for (std::size_t i = 0; i < psd.x.size(); ++i) {
        std::snprintf(row, sizeof row, " %.12e %.12e\n", psd.x[i], std::sqrt(psd.y[i]));
        out << row;
    }
}

// PUMP

void test_pump()
{
    auto psd = spectrum(3, 9, 20, [](double f) { return 4e-21 * (1 + 1e6 / f); });
    auto figures = measure_pump_noise(psd, 1e4, 1e7);
    check::near(figure(figures, "pump_noise_a2_hz"), 4e-21, 4e-27, "white level");
    check::near(figure(figures, "pump_flicker_corner_hz"), 1e6, 1, "flicker corner");
    check::that(figure(figures, "fit_error_pct") < 1e-6, "exact fit");

    auto white = measure_pump_noise(spectrum(3, 9, 20, [](double) { return 3e-22; }), 1e4, 1e8);
    check::near(figure(white, "pump_noise_a2_hz"), 3e-22, 3e-28, "white only");
    check::near(figure(white, "pump_flicker_corner_hz"), 0, 1e-3, "no flicker");

    // A rising spectrum has no flicker part, so the corner is zero and not negative.
    auto rising = measure_pump_noise(spectrum(3, 9, 20, [](double f) { return 1e-22 * (1 + f / 1e7); }), 1e4, 1e8);
    check::near(figure(rising, "pump_flicker_corner_hz"), 0, 0, "rising spectrum");
    check::that(figure(rising, "pump_noise_a2_hz") > 1e-22, "rising spectrum white level");

    // Only the band is fitted: a step outside it changes nothing.
    auto stepped = spectrum(3, 9, 20, [](double f) { return f > 2e7 ? 1e-25 : 4e-21 * (1 + 1e6 / f); });
    check::near(figure(measure_pump_noise(stepped, 1e4, 1e7), "pump_noise_a2_hz"), 4e-21, 4e-27, "band only");

    check::fails([&] { measure_pump_noise(psd, 1e2, 1e7); }, "band below the spectrum");
    check::fails([&] { measure_pump_noise(psd, 1e4, 1.05e4); }, "too few points");
    auto hole = psd;
    hole.y[40] = 0;
    check::fails([&] { measure_pump_noise(hole, 1e4, 1e7); }, "a point with no noise");
}

void test_sampled()
{
    // White noise far beyond 1/on comes out at d times its level, with the flicker at d^2.
    double on = 2e-10, fref = 125e6, duty = on * fref;
    auto white = spectrum(3, 12, 20, [](double f) { return 4e-21 * (1 + 1e6 / f); });
    auto figures = measure_pump_noise(white, 1e4, 1e7, on, fref);
    check::near(figure(figures, "sampled_a2_hz"), 4e-21, 4e-23, "white to 1 THz");
    check::near(figure(figures, "sampled_corner_hz"), duty * 1e6, duty * 1e4, "flicker at d^2");

    // Noise that ends well below fref comes out at d^2 times its level.
    auto low = spectrum(3, 12, 20, [](double f) { return 4e-21 / (1 + std::pow(f / 3e6, 4)); });
    auto narrow = sampled_pump_noise(low, 4e-21, 0, on, fref);
    check::near(figure(narrow, "sampled_a2_hz"), duty * 4e-21, duty * 4e-23, "noise below fref");
    check::near(figure(narrow, "sampled_corner_hz"), 0, 0, "no flicker");

    // A longer pulse of white noise: the level stays, since d W is the right form for white noise.
    check::near(figure(sampled_pump_noise(white, 4e-21, 0, 4e-10, fref), "sampled_a2_hz"), 4e-21, 4e-23,
                "longer pulse");

    check::fails([&] { sampled_pump_noise(spectrum(3, 9, 20, [](double) { return 1e-21; }), 1e-21, 0, on, fref); },
                 "spectrum ending at 1 GHz");
    check::fails([&] { sampled_pump_noise(white, 4e-21, 0, 1e-8, fref); }, "on time longer than the period");
}

// FILTER TABLE

void test_density()
{
    auto psd = spectrum(3, 9, 20, [](double f) { return 1e-16 / (1 + f / 1e6); });
    auto rows = density_rows(psd, 1e3, 1e9, 20);
    check::that(std::count(rows.begin(), rows.end(), '\n') == 121, "121 rows from 1 kHz to 1 GHz");
    check::that(rows.rfind("1.000000e+03 9.990010e-17\n", 0) == 0, "first row");

    auto file = path("density.txt");
    write_noise(file, psd);
    auto read = squared(read_sweep_column(file, "onoise_spectrum"));
    check::near(read.y[60], psd.y[60], psd.y[60] * 1e-9, "density squared into a PSD");

    check::fails([&] { density_rows(spectrum(3, 9, 10, [](double) { return 1e-16; }), 1e3, 1e9, 20); },
                 "10 points a decade");
    check::fails([&] { density_rows(spectrum(4, 9, 20, [](double) { return 1e-16; }), 1e3, 1e9, 20); },
                 "spectrum from 10 kHz");
    check::fails([&] { density_rows(spectrum(3, 8, 20, [](double) { return 1e-16; }), 1e3, 1e9, 20); },
                 "spectrum to 100 MHz");
}

// EDGE NOISE

// Rising edges of 40 ps and falling edges of 20 ps from 0 to 1.8 V, a 500 ps period
double ramp(double t)
{
    double phase = std::fmod(t, 500e-12);
    if (phase < 100e-12)
        return 0;
    if (phase < 140e-12)
        return 1.8 * (phase - 100e-12) / 40e-12;
    if (phase < 350e-12)
        return 1.8;
    if (phase < 370e-12)
        return 1.8 * (1 - (phase - 350e-12) / 20e-12);
    return 0;
}

Signal ramp_signal()
{
    Signal signal;
    for (int k = 0; k <= 1000; ++k) {
        signal.time.push_back(k * 1e-12);
        signal.value.push_back(ramp(k * 1e-12));
    }
    return signal;
}

void test_slope()
{
    auto signal = ramp_signal();
    check::near(edge_slope(signal, 0.9, 0.36, Slope::rising, 0, 1e-9), 4.5e10, 4.5e4, "rising slope");
    check::near(edge_slope(signal, 0.9, 0.36, Slope::falling, 0, 1e-9), 9e10, 9e4, "falling slope");
    check::fails([&] { edge_slope(signal, 0.9, 0.36, Slope::rising, 0.7e-9, 0.9e-9); }, "no edge in the window");

    // A dip from 1.8 V to 0.8 V and back, 100 ps wide, at 200 ps is not a falling edge.
    auto dipped = signal;
    for (std::size_t k = 0; k < dipped.time.size(); ++k) {
        double t = dipped.time[k];
        if (t > 180e-12 && t < 280e-12)
            dipped.value[k] = 1.8 - 1.0 * (1 - std::abs(t - 230e-12) / 50e-12);
    }
    check::near(edge_slope(dipped, 0.9, 0.36, Slope::falling, 0, 1e-9), 9e10, 9e4, "dip left out");
    check::near(edge_slope(dipped, 0.9, 0.36, Slope::rising, 0, 1e-9), 4.5e10, 4.5e4, "rise after the dip left out");
    check::fails([&] { edge_slope(signal, 2.0, 0.36, Slope::rising, 0, 1e-9); }, "a level never crossed");
}

void test_band()
{
    auto flat = spectrum(3, 11, 20, [](double) { return 2e-18; });
    check::near(band_power(flat, 1e4, 1e8), 2e-18 * (1e8 - 1e4), 2e-10 * 1e-6, "flat spectrum");
    auto falling = spectrum(3, 11, 20, [](double f) { return 1e-3 / (f * f); });
    check::near(band_power(falling, 1e6, 1e9), 1e-3 * (1e-6 - 1e-9), 1e-9 * 1e-6, "1/f^2 spectrum");
    auto flicker = spectrum(3, 11, 20, [](double f) { return 1e-12 / f; });
    check::near(band_power(flicker, 1e4, 1e8), 1e-12 * std::log(1e4), 1e-12 * 1e-6, "1/f spectrum");
    check::near(band_power(flat, 1.5e4, 1.5e8), 2e-18 * (1.5e8 - 1.5e4), 3e-10 * 1e-6, "band between points");
    auto knee = spectrum(3, 11, 20, [](double f) { return 1e-20 / (1 + f * f / 1e14); });
    check::near(band_power(knee, 1e3, 1e11), 1e-20 * 1e7 * std::atan(1e4), 1.57e-13 * 2e-3, "one pole");
    check::fails([&] { band_power(flat, 1e2, 1e8); }, "band below the spectrum");
    check::fails([&] { band_power(flat, 1e8, 1e4); }, "band upside down");
}

// A stage run: white current noise S into the output node, whose admittance is G + j w C
std::string stage_folder(const std::string& name, double noise, double conductance, double capacitance)
{
    auto folder = path(name);
    std::filesystem::create_directories(folder);
    std::ofstream out(folder + "/noise.txt");
    out << " frequency inoise_spectrum onoise_spectrum\n";
    char row[96];
    for (auto frequency : spectrum(6, 11, 10, [](double) { return 0.0; }).x) {
        double impedance = 1 / std::abs(std::complex<double>(conductance, 2 * 3.14159265358979323846 * frequency * capacitance));
        std::snprintf(row, sizeof row, " %.12e %.12e %.12e\n", frequency, std::sqrt(noise), std::sqrt(noise) * impedance);
        out << row;
    }
    return folder + "/noise.txt";
}

void test_capacitance()
{
    check::near(node_capacitance(stage_folder("pure", 1e-23, 0, 20e-15)), 20e-15, 20e-21,
                "pure capacitor");
    // At 100 GHz, 10 fF is 160 ohm against 2 kohm of output resistance, which reads 0.3 % high.
    check::near(node_capacitance(stage_folder("lossy", 1e-23, 5e-4, 10e-15)), 10e-15, 5e-17,
                "capacitor with a conductance");
    check::near(node_capacitance(stage_folder("larger", 1e-23, 5e-4, 20e-15)), 20e-15, 5e-17,
                "twice the capacitance");
    auto silent = stage_folder("silent", 0, 0, 10e-15);
    check::fails([&] { node_capacitance(silent); }, "no noise");
    check::fails([&] { node_capacitance(path("absent.txt")); }, "missing noise run");
}

void test_edge_noise()
{
    auto wave = path("edges.txt");
    {
        std::ofstream out(wave);
        out << "time v(a) v(b)\n";
        char row[96];
        for (int k = 0; k <= 1000; ++k) {
            double t = k * 1e-12;
            std::snprintf(row, sizeof row, "%.12e %.12e %.12e\n", t, ramp(t), 1.8 - ramp(t));
            out << row;
        }
    }
    auto quiet = stage_folder("quiet", 1e-23, 0, 10e-15);
    auto loud = stage_folder("loud", 4e-23, 2e-4, 20e-15);

    EdgeSetup setup{1.8, 0, 1e-9, 1e8, 1e10};
    // v(a) rises at 4.5e10 V/s, v(b) falls with it; v(b) rises at 9e10 V/s.
    auto figures = measure_edge_noise(wave,
                                      {{"first", quiet, "v(a)", Slope::rising}, {"second", loud, "v(b)", Slope::rising}},
                                      setup);
    double first = std::sqrt(1e-23 * 1.8 / 4) / (10e-15 * std::pow(4.5e10, 1.5));
    double second = std::sqrt(4e-23 * 1.8 / 4) / (20e-15 * std::pow(9e10, 1.5));
    check::near(figure(figures, "first_s"), first, first * 1e-3, "first stage");
    check::near(figure(figures, "second_s"), second, second * 2e-3, "second stage, its own edge");
    check::near(figure(figures, "second_slope_v_s"), 9e10, 9e5, "second stage slope");
    check::near(figure(figures, "second_cap_f"), 20e-15, 20e-18, "second stage capacitance");
    check::near(figure(figures, "second_noise_a2_hz"), 4e-23, 4e-26, "second stage noise");
    check::near(figure(figures, "edge_jitter_s"), std::hypot(first, second), first * 1e-3, "root sum of squares");

    auto swapped = measure_edge_noise(wave, {{"first", quiet, "v(a)", Slope::falling}}, setup);
    check::near(figure(swapped, "first_s"), first / std::pow(2.0, 1.5), first * 1e-3, "falling edge of the same output");

    check::fails([&] { measure_edge_noise(wave, {}, setup); }, "no stage");
    check::fails([&] {
        measure_edge_noise(wave, {{"first", quiet, "v(a)", Slope::rising}, {"first", loud, "v(b)", Slope::rising}},
                           setup);
    }, "a stage given twice");
    check::fails([&] { measure_edge_noise(wave, {{"first", path("absent"), "v(a)", Slope::rising}}, setup); },
                 "missing stage run");
    check::fails([&] { measure_edge_noise(wave, {{"first", quiet, "v(c)", Slope::rising}}, setup); },
                 "missing column");
    check::fails([&] { measure_edge_noise(wave, {{"first", quiet, "v(a)", Slope::rising}}, {1.8, 0, 1e-9, 1e5, 1e10}); },
                 "band below the noise run");
    check::fails([&] { parse_stage("first,quiet,v(a)"); }, "stage without a direction");
    check::fails([&] { parse_stage("first,quiet,v(a),up"); }, "stage with a bad direction");
    check::that(parse_stage("first,quiet,v(a),falling").slope == Slope::falling, "stage parsed");
}

}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, void (*)()> cases{
        {"pump", test_pump},   {"sampled", test_sampled}, {"density", test_density}, {"capacitance", test_capacitance},
        {"slope", test_slope}, {"band", test_band},       {"edges", test_edge_noise},
    };
    return check::run(argc, argv, cases, "loopnoise_tests pump|sampled|density|capacitance|slope|band|edges");
}
