#include "measure/loopnoise.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <complex>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

namespace sokmeas {

namespace {

constexpr double pi = 3.14159265358979323846;

bool is_name(const std::string& text)
{
    return !text.empty()
           && std::all_of(text.begin(), text.end(), [](unsigned char c) { return std::isalnum(c) || c == '_'; });
}

// Points with from <= f <= to, a part in a million of slack at either end
Curve within(const Curve& curve, double from, double to)
{
    Curve part;
    for (std::size_t i = 0; i < curve.x.size(); ++i)
        if (curve.x[i] >= from * (1 - 1e-6) && curve.x[i] <= to * (1 + 1e-6)) {
            part.x.push_back(curve.x[i]);
            part.y.push_back(curve.y[i]);
        }
    return part;
}

// Log-log interpolation inside the spectrum
double psd_at(const Curve& psd, double frequency)
{
    auto i = std::size_t(std::upper_bound(psd.x.begin(), psd.x.end(), frequency) - psd.x.begin());
    if (i == 0 || i == psd.x.size())
        return i == 0 ? psd.y.front() : psd.y.back();
    double share = std::log(frequency / psd.x[i - 1]) / std::log(psd.x[i] / psd.x[i - 1]);
    return psd.y[i - 1] * std::pow(psd.y[i] / psd.y[i - 1], share);
}

void check_band(const Curve& psd, double from, double to)
{
    if (!(from > 0) || !(to > from))
        throw MeasureError("band " + show(from) + " to " + show(to) + " Hz is empty");
    if (psd.x.front() > from * (1 + 1e-6) || psd.x.back() < to * (1 - 1e-6))
        throw MeasureError("the spectrum covers " + show(psd.x.front()) + " to " + show(psd.x.back())
                           + " Hz, not the band " + show(from) + " to " + show(to) + " Hz");
}

}  // namespace

// INPUT

Curve read_sweep_column(const std::string& path, const std::string& column)
{
    if (std::filesystem::is_directory(path))
        throw MeasureError("cannot open " + path);
    auto signal = WaveTable(path, "frequency").signal(column);
    return {signal.time, signal.value};
}

Curve squared(const Curve& density)
{
    Curve psd = density;
    for (auto& value : psd.y) {
        if (value < 0)
            throw MeasureError("negative noise density " + show(value));
        value *= value;
    }
    return psd;
}

// PUMP

// Least squares on the relative error, in which W + F/f is linear in W and F.
Figures measure_pump_noise(const Curve& psd, double from, double to, double on, double fref)
{
    check_band(psd, from, to);
    auto band = within(psd, from, to);
    if (band.x.size() < 5)
        throw MeasureError("5 points needed between " + show(from) + " and " + show(to) + " Hz, found "
                           + std::to_string(band.x.size()));

    auto fit = fit_white_flicker(band.x, band.y);
    double white = fit.white;
    double flicker = fit.flicker;
    if (!(white > 0))
        throw MeasureError("no white level between " + show(from) + " and " + show(to) + " Hz");

    double squares = 0;
    for (std::size_t i = 0; i < band.x.size(); ++i) {
        double error = (white + flicker / band.x[i]) / band.y[i] - 1;
        squares += error * error;
    }
    Figures figures{{"pump_noise_a2_hz", white},
                    {"pump_flicker_corner_hz", flicker / white},
                    {"fit_error_pct", 100 * std::sqrt(squares / double(band.x.size()))}};
    if (on > 0)
        for (const auto& item : sampled_pump_noise(psd, white, flicker / white, on, fref))
            figures.push_back(item);
    return figures;
}

// The pump puts its noise out only through a pulse train of duty d = on * fref, whose coefficients are
// d sinc(k d). Near DC the output PSD is d^2 (W + 2 sum S(k fref) sinc^2(k d)) plus d^2 times the flicker,
// where d W alone would hold only for noise that is white far beyond 1/on. The figures are the white
// level and corner that give that output through d times the on-state PSD. The spectrum is taken as
// flat beyond its last point.
Figures sampled_pump_noise(const Curve& psd, double white, double corner, double on, double fref)
{
    double duty = on * fref;
    if (!(duty > 0) || !(duty < 1))
        throw MeasureError("the on time " + show(on) + " s is no part of the period " + show(1 / fref) + " s");
    int last = int(psd.x.back() / fref);
    if (last < int(4 / duty))
        throw MeasureError("the spectrum ends at " + show(psd.x.back()) + " Hz, under 4 / " + show(on) + " s");
    auto sinc2 = [&](int k) {
        double x = 3.14159265358979323846 * k * duty;
        return std::pow(std::sin(x) / x, 2.0);
    };
    double sum = 0;
    for (int k = 1; k <= last; ++k)
        sum += psd_at(psd, k * fref) * sinc2(k);
    // tail of a flat spectrum, sin^2 taken at its mean of one half
    sum += psd.y.back() / (2 * std::pow(3.14159265358979323846 * duty, 2.0) * last);
    double output = duty * duty * (white + 2 * sum);
    double level = output / duty;
    return {{"sampled_a2_hz", level}, {"sampled_corner_hz", duty * duty * white * corner / output}};
}

// FILTER

std::string density_rows(const Curve& psd, double from, double to, double per_decade)
{
    check_band(psd, from, to);
    auto band = within(psd, from, to);
    double decades = std::log10(to / from);
    double found = double(band.x.size() - 1) / decades;
    if (band.x.size() < 2 || found < per_decade * (1 - 1e-6))
        throw MeasureError(show(per_decade) + " points a decade needed between " + show(from) + " and " + show(to)
                           + " Hz, found " + show(found));

    std::string text;
    for (std::size_t i = 0; i < band.x.size(); ++i) {
        if (!(band.y[i] > 0) || !std::isfinite(band.y[i]))
            throw MeasureError("no noise at " + show(band.x[i]) + " Hz");
        char row[64];
        std::snprintf(row, sizeof row, "%.6e %.6e\n", band.x[i], band.y[i]);
        text += row;
    }
    return text;
}

// EDGE NOISE

double band_power(const Curve& psd, double from, double to)
{
    check_band(psd, from, to);
    double sum = 0;
    for (std::size_t i = 1; i < psd.x.size(); ++i) {
        double start = std::max(psd.x[i - 1], from), stop = std::min(psd.x[i], to);
        if (stop <= start)
            continue;
        if (!(psd.y[i - 1] > 0) || !(psd.y[i] > 0))
            throw MeasureError("no noise between " + show(psd.x[i - 1]) + " and " + show(psd.x[i]) + " Hz");
        // A power law between the two points, exact for flat, 1/f and 1/f^2 parts
        double power = std::log(psd.y[i] / psd.y[i - 1]) / std::log(psd.x[i] / psd.x[i - 1]);
        double level = psd.y[i - 1] * std::pow(start / psd.x[i - 1], power);
        if (std::abs(power + 1) < 1e-9)
            sum += level * start * std::log(stop / start);
        else
            sum += level * start * (std::pow(stop / start, power + 1) - 1) / (power + 1);
    }
    return sum;
}

double edge_slope(const Signal& signal, double level, double swing, Slope slope, double start, double stop)
{
    double below = level - swing / 2, above = level + swing / 2;
    bool rising = slope == Slope::rising;
    auto other = rising ? Slope::falling : Slope::rising;
    auto first = crossings(signal, rising ? below : above, slope);
    auto second = crossings(signal, rising ? above : below, slope);
    auto back = crossings(signal, level, other);

    // A glitch through the level that turns back before it has crossed both bands is no edge.
    double sum = 0;
    int count = 0;
    for (double edge : crossings(signal, level, slope, start)) {
        if (edge > stop)
            break;
        auto before = std::upper_bound(first.begin(), first.end(), edge);
        auto after = std::lower_bound(second.begin(), second.end(), edge);
        if (before == first.begin() || after == second.end())
            continue;
        auto next = std::upper_bound(back.begin(), back.end(), edge);
        if (next != back.end() && *next < *after)
            continue;
        if (next != back.begin() && *(next - 1) > *(before - 1))
            continue;
        sum += swing / (*after - *(before - 1));
        ++count;
    }
    if (count == 0)
        throw MeasureError(std::string("no whole ") + (rising ? "rising" : "falling") + " edge between "
                           + show(start) + " and " + show(stop) + " s");
    return sum / count;
}

Stage parse_stage(const std::string& text)
{
    std::vector<std::string> parts;
    std::stringstream stream(text);
    for (std::string part; std::getline(stream, part, ',');)
        parts.push_back(part);
    if (parts.size() != 4 || !is_name(parts[0]) || parts[1].empty() || parts[2].empty()
        || (parts[3] != "rising" && parts[3] != "falling"))
        throw MeasureError("bad stage " + text + ", NAME,NOISEFILE,SIGNAL,rising|falling expected");
    return {parts[0], parts[1], parts[2], parts[3] == "rising" ? Slope::rising : Slope::falling};
}

double node_capacitance(const std::string& path)
{
    auto input = read_sweep_column(path, "inoise_spectrum");
    auto output = read_sweep_column(path, "onoise_spectrum");
    double frequency = input.x.back();
    if (!(input.y.back() > 0) || !(output.y.back() > 0))
        throw MeasureError(path + ": no noise at " + show(frequency) + " Hz");
    return input.y.back() / (output.y.back() * 2 * pi * frequency);
}

// Each stage is a white noise current S into its output capacitance C from the moment its input
// switches. At the crossing, t = VDD / (2 s) later for an edge of slope s, the output error has a
// variance S t / (2 C^2), so the timing error is sigma^2 = S VDD / (4 C^2 s^3). S is the mean over the
// white band of a noise run with the stage's inputs at their final levels and its output held at
// VDD/2, which holds only the driving devices. The stages are taken as independent.
Figures measure_edge_noise(const std::string& wave, const std::vector<Stage>& stages, const EdgeSetup& setup)
{
    if (stages.empty())
        throw MeasureError("no stage given");
    WaveTable table(wave);
    Figures figures;
    std::set<std::string> names;
    double total = 0;
    for (const auto& stage : stages) {
        if (!names.insert(stage.name).second)
            throw MeasureError("stage " + stage.name + " is given twice");
        double slope;
        try {
            slope = edge_slope(table.signal(stage.signal), setup.vdd / 2, 0.2 * setup.vdd, stage.slope, setup.start,
                               setup.stop);
        } catch (const MeasureError& error) {
            throw MeasureError(stage.signal + ": " + error.what());
        }
        auto psd = squared(read_sweep_column(stage.noise, "inoise_spectrum"));
        double white = band_power(psd, setup.band_from, setup.band_to) / (setup.band_to - setup.band_from);
        double capacitance = node_capacitance(stage.noise);
        double sigma = std::sqrt(white * setup.vdd / 4) / (capacitance * std::pow(slope, 1.5));
        figures.push_back({stage.name + "_noise_a2_hz", white});
        figures.push_back({stage.name + "_cap_f", capacitance});
        figures.push_back({stage.name + "_slope_v_s", slope});
        figures.push_back({stage.name + "_s", sigma});
        total += sigma * sigma;
    }
    figures.push_back({"edge_jitter_s", std::sqrt(total)});
    return figures;
}

}  // namespace sokmeas
