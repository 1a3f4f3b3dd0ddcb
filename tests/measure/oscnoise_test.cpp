#include "check.hpp"
#include "synth.hpp"

#include "measure/oscnoise.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>

using namespace sokmeas;
using synth::pi;

namespace {

const double frequency = 4e9;
const double period = 1 / frequency;
const double capacitance = 0.7e-12;
const double swing = 1.0;
const double charge = 12e-15;

double known_gamma(double phase)
{
    return 0.25 + std::cos(phase - 0.4) + 0.3 * std::sin(2 * phase);
}

// A tank kicked at the given times: the voltage steps by charge / C and rings down, and the phase moves
// by Gamma charge / q_max over the cycle after the kick. The current pulses are those of the bench.
KickRuns kicked_tank(const std::vector<double>& times, double stop)
{
    const double edge = 1e-12, flat = 2e-12, settle = 2.5e-10;
    auto grid = synth::sample_times(0, stop, 0.8e-12, 1.25e-12);
    for (double time : times)
        for (double corner : {-flat / 2 - edge, -flat / 2, flat / 2, flat / 2 + edge})
            grid.push_back(time + corner);
    std::sort(grid.begin(), grid.end());
    grid.erase(std::unique(grid.begin(), grid.end()), grid.end());

    const double omega = 2 * pi * frequency;
    auto phase_step = [&](double time, double kick) {
        double x = std::clamp((time - kick - period / 2) / period, 0.0, 1.0);
        double phase = omega * kick;
        phase -= 2 * pi * std::floor(phase / (2 * pi));
        return known_gamma(phase) * charge / (capacitance * swing) * (1 - std::cos(pi * x)) / 2;
    };
    auto kicked = synth::sample(grid, [&](double t) {
        double phase = omega * t, ring = 0;
        for (double kick : times) {
            phase += phase_step(t, kick);
            if (t >= kick)
                ring += charge / capacitance * std::cos(omega * (t - kick)) * std::exp(-(t - kick) / settle);
        }
        return swing * std::sin(phase) + ring;
    });
    auto reference = synth::sample(grid, [&](double t) { return swing * std::sin(omega * t); });
    auto current = synth::sample(grid, [&](double t) {
        double peak = charge / (edge + flat), sum = 0;
        for (double kick : times) {
            double away = std::abs(t - kick);
            if (away <= flat / 2)
                sum += peak;
            else if (away < flat / 2 + edge)
                sum += peak * (flat / 2 + edge - away) / edge;
        }
        return sum;
    });
    return {kicked, reference, current};
}

std::vector<Kick> spread_kicks(int count, double spacing, double first)
{
    std::vector<Kick> kicks;
    for (int k = 0; k < count; ++k)
        kicks.push_back({first + k * spacing, charge});
    return kicks;
}

std::vector<double> times_of(const std::vector<Kick>& kicks)
{
    std::vector<double> times;
    for (const auto& kick : kicks)
        times.push_back(kick.time);
    return times;
}

Signal flat_spectrum(double density, const std::vector<double>& frequencies)
{
    return synth::sample(frequencies, [=](double) { return std::sqrt(density); });
}

std::vector<double> decades(double start, double stop, int per_decade)
{
    std::vector<double> frequencies;
    int count = int(std::round(std::log10(stop / start) * per_decade));
    for (int i = 0; i <= count; ++i)
        frequencies.push_back(start * std::pow(10.0, double(i) / per_decade));
    return frequencies;
}

std::vector<IsfPoint> sampled(int count, const std::function<double(double)>& gamma)
{
    std::vector<IsfPoint> points;
    for (int k = 0; k < count; ++k)
        points.push_back({2 * pi * k / count, gamma(2 * pi * k / count)});
    return points;
}

// Bias points with white density white(x) and one device per entry of flicker, with 1/f noise of
// coefficient K near DC, and the tail probe's gain sign(k)
std::vector<BiasPoint> bias(int count, const std::function<double(double)>& white,
                            const std::vector<std::pair<std::string, double>>& flicker,
                            const std::function<double(int)>& sign)
{
    auto wide = decades(1e3, 1e10, 10);
    auto band = decades(1e4, 1e6, 5);
    std::vector<BiasPoint> points;
    for (int k = 0; k < count; ++k) {
        BiasPoint point;
        point.total = flat_spectrum(white(2 * pi * k / count), wide);
        for (const auto& [device, coefficient] : flicker)
            point.devices.emplace_back(device,
                                       synth::sample(band, [=](double f) { return std::sqrt(coefficient / f); }));
        point.transfer["tail"] = sign(k);
        points.push_back(point);
    }
    return points;
}

const NoiseSetup setup{frequency, capacitance * swing, swing, 27, 0};

double expected_dbc(double gamma_squared_density)
{
    return 10 * std::log10(gamma_squared_density
                           / (2 * std::pow(capacitance * swing, 2) * std::pow(2 * pi * 1e6, 2)));
}

}  // namespace

void test_isf()
{
    // 16 kicks, nine cycles apart and a sixteenth of a cycle on
    auto kicks = spread_kicks(16, 9.0625 * period, 5.3 * period);
    auto runs = kicked_tank(times_of(kicks), kicks.back().time + 9.5 * period);
    auto isf = measure_isf(runs, kicks);

    check::that(isf.points.size() == 16, "one point a kick");
    for (const auto& point : isf.points)
        check::near(point.gamma, known_gamma(point.phase), 0.03, "Gamma at " + std::to_string(point.phase) + " rad");
    check::near(isf.points.front().phase, 2 * pi * 0.05, 1e-3, "smallest kick phase");
    check::near(figure(isf.figures, "tank_c_f"), capacitance, 0.02 * capacitance, "capacitance from the steps");
    check::near(figure(isf.figures, "qmax_c"), capacitance * swing, 0.02 * capacitance * swing, "charge swing");
    check::near(figure(isf.figures, "swing_v"), swing, 1e-3, "swing");
    check::near(figure(isf.figures, "freq_hz"), frequency, 1e-4 * frequency, "frequency");
    check::near(figure(isf.figures, "gamma_dc"), 0.25, 0.02, "Gamma mean");
    check::near(figure(isf.figures, "gamma_rms"), std::sqrt(0.0625 + 0.5 + 0.045), 0.02, "Gamma rms");
    double largest = -1e9;
    for (const auto& point : isf.points)
        largest = std::max(largest, known_gamma(point.phase));
    check::near(figure(isf.figures, "gamma_max"), largest, 0.03, "Gamma largest");
    check::that(figure(isf.figures, "recovery_pct") < 1, "phase settled before the next kick");

    // The kicks in the other order give the same
    auto reversed = kicks;
    std::reverse(reversed.begin(), reversed.end());
    auto again = measure_isf(runs, reversed);
    for (std::size_t k = 0; k < isf.points.size(); ++k)
        check::near(again.points[k].gamma, isf.points[k].gamma, 1e-12, "reversed list, point " + std::to_string(k));
    check::near(figure(again.figures, "gamma_rms"), figure(isf.figures, "gamma_rms"), 1e-12, "reversed list, rms");

    // A list that does not match the run
    auto doubled = kicks;
    doubled[3].charge *= 2;
    check::fails([&] { measure_isf(runs, doubled); }, "list charge twice the run's");
    auto moved = kicks;
    moved[5].time += 30e-12;
    check::fails([&] { measure_isf(runs, moved); }, "kick off its pulse");
    check::fails([&] { measure_isf(runs, {kicks.begin(), kicks.begin() + 7}); }, "7 kicks");
    auto late = kicks;
    late.push_back({runs.reference.time.back() - period, charge});
    check::fails([&] { measure_isf(runs, late); }, "kick at the end of the run");
    auto swapped = runs;
    std::swap(swapped.kicked, swapped.reference);
    check::fails([&] { measure_isf(swapped, kicks); }, "kicked and reference swapped");

    // Kicks over half a cycle leave a gap
    auto half = spread_kicks(10, 9.05 * period, 5.3 * period);
    check::fails([&] { measure_isf(kicked_tank(times_of(half), half.back().time + 9.5 * period), half); },
                 "kicks over half a cycle");
}

void test_periodic()
{
    std::vector<IsfPoint> square{{0, 1}, {1, 1}, {3, -1}, {5, -1}};
    check::near(periodic_value(square, 2), 0, 1e-12, "middle of a falling segment");
    check::near(periodic_value(square, 2 * pi + 0.5), 1, 1e-12, "next cycle");
    check::near(periodic_value(square, 5.5), -1 + 2 * (0.5 / (2 * pi - 5)), 1e-12, "wrapped segment");
    check::near(periodic_mean(sampled(16, [](double x) { return 0.3 + std::cos(x); })), 0.3, 1e-12, "mean of 0.3 + cos");
    check::near(periodic_rms(sampled(64, [](double x) { return std::sin(x); })), std::sqrt(0.5), 1e-3, "rms of sin");
}

void test_points()
{
    auto times = synth::sample_times(0, 20 * period, 0.8e-12, 1.25e-12);
    auto difference = synth::sample(times, [](double t) { return std::sin(2 * pi * frequency * t - 0.5); });
    auto follower = synth::sample(times, [](double t) { return 0.5 + 0.2 * std::cos(2 * pi * frequency * t - 0.5); });
    auto rows = bias_points(difference, {follower, difference}, 3 * period, 8);
    check::that(rows.size() == 8, "8 rows");
    for (const auto& row : rows) {
        check::near(row[1], 0.5 + 0.2 * std::cos(row[0]), 1e-4, "follower at " + std::to_string(row[0]));
        check::near(row[2], std::sin(row[0]), 1e-4, "tank at " + std::to_string(row[0]));
    }
    check::fails([&] { bias_points(difference, {follower}, 19.5 * period, 8); }, "no whole cycle left");
    check::fails([&] { bias_points(difference, {follower}, 3 * period, 1); }, "one point");
}

void test_phasenoise()
{
    auto wide = decades(1e3, 1e10, 10);
    auto cosine = sampled(64, [](double x) { return std::cos(x); });
    auto coil = flat_spectrum(1e-22, wide);
    auto plus = [](int) { return 1.0; };

    // White, stationary: half of the density, and Leeson agrees for a sine
    auto figures = phase_noise(cosine, bias(16, [](double) { return 4e-22; }, {{"m.other", 0}}, plus), coil, {}, setup);
    check::near(figure(figures, "vco_pn_1mhz_dbc"), expected_dbc(0.5 * 5e-22), 0.02, "white, stationary");
    check::near(figure(figures, "vco_flicker_corner_hz"), 0, 1e-12, "no flicker");
    check::near(figure(figures, "info_vco_leeson_gap_db"), 0, 0.02, "Leeson for a sine");
    check::near(figure(figures, "info_vco_noise_factor"), 5, 1e-6, "noise factor");
    check::near(figure(figures, "info_vco_coil_share_pct"), 20, 0.1, "coil share");

    // Cyclostationary: S(x) = S0 (1 + 0.5 cos 2x) weighs the peaks of Gamma
    auto varying = bias(16, [](double x) { return 4e-22 * (1 + 0.5 * std::cos(2 * x)); }, {{"m.other", 0}}, plus);
    auto weighted = phase_noise(cosine, varying, coil, {}, setup);
    check::near(figure(weighted, "vco_pn_1mhz_dbc"), expected_dbc(4e-22 * 0.625 + 0.5e-22), 0.1, "white, weighted");

    // Flicker of a device through the tail: Gamma 0.5, its sign + on 12 points and - on 4
    auto constant = sampled(8, [](double) { return 0.5; });
    std::vector<NoisePath> paths{{"m.xvco.xtail.", "tail"}};
    auto mostly = bias(16, [](double) { return 4e-22; }, {{"m.xvco.xtail.m", 1e-14}}, [](int k) { return k < 12 ? 0.4 : -0.4; });
    auto flicker = phase_noise(constant, mostly, coil, paths, setup);
    double white = 0.25 * 5e-22;
    check::near(figure(flicker, "vco_flicker_corner_hz"), 0.0625 * 1e-14 / white, 1e-3 * 0.0625 * 1e-14 / white,
                "signed flicker corner");
    check::near(figure(flicker, "info_vco_upconverted_1mhz_dbc"), expected_dbc(0.0625 * 1e-14 / 1e6), 0.01,
                "signed flicker at 1 MHz");
    check::near(figure(flicker, "info_vco_upconverted_unsigned_1mhz_dbc"), expected_dbc(0.25 * 1e-14 / 1e6), 0.01,
                "unsigned flicker at 1 MHz");
    check::near(figure(flicker, "vco_pn_1mhz_dbc"), expected_dbc(white), 0.01, "flicker leaves the white part");
    check::near(figure(flicker, "info_vco_tail_hz_a"), 0.5 * 0.4 * 0.5 / (2 * pi * capacitance * swing),
                1e-3 * 0.1 / (2 * pi * capacitance * swing), "tail current to frequency");

    // A measured pull twice the ISF's raises the tail's part fourfold and leaves the rest
    auto pulled = setup;
    pulled.pushing = 2 * figure(flicker, "info_vco_tail_hz_a");
    auto pushed = phase_noise(constant, mostly, coil, paths, pulled);
    check::near(figure(pushed, "vco_flicker_corner_hz"), 4 * figure(flicker, "vco_flicker_corner_hz"),
                1e-6 * figure(flicker, "vco_flicker_corner_hz"), "tail part scaled by the pull");
    check::near(figure(pushed, "info_vco_tail_scale"), 4, 1e-9, "scale");
    auto beside = bias(16, [](double) { return 4e-22; }, {{"m.xvco.xtail.m", 1e-14}, {"m.xvco.xn1.m", 4e-14}},
                       [](int k) { return k < 12 ? 0.4 : -0.4; });
    check::near(figure(phase_noise(constant, beside, coil, paths, pulled), "vco_flicker_corner_hz"),
                1.25e-14 / white, 1e-3 * 1.25e-14 / white, "pull leaves other devices");
    auto unprobed = mostly;
    for (auto& point : unprobed)
        point.transfer.clear();
    check::fails([&] { phase_noise(constant, unprobed, coil, {}, pulled); }, "pull without the tail probe");

    // White noise near DC adds to the 1/f^2 part
    auto band = decades(1e4, 1e6, 5);
    auto flat = bias(16, [](double) { return 4e-22; }, {{"m.xvco.xtail.m", 0}}, plus);
    for (auto& point : flat)
        point.devices.front().second = flat_spectrum(1e-20, band);
    auto lifted = phase_noise(constant, flat, coil, paths, setup);
    check::near(figure(lifted, "vco_pn_1mhz_dbc"), expected_dbc(white + 0.25e-20), 0.01, "white near DC");
    check::near(figure(lifted, "vco_flicker_corner_hz"), 0, 1e-6, "no flicker near DC");

    // Two devices add in power; one off every path keeps its sign
    auto balanced = bias(16, [](double) { return 4e-22; }, {{"m.xvco.xtail.m", 1e-14}, {"m.xvco.xn1.m", 4e-14}},
                         [](int k) { return k < 8 ? 1.0 : -1.0; });
    auto two = phase_noise(constant, balanced, coil, paths, setup);
    check::near(figure(two, "vco_flicker_corner_hz"), 0.25 * 4e-14 / white, 1e-3 * 0.25 * 4e-14 / white,
                "tail device cancels, the other stays");

    // Failures
    check::fails([&] { phase_noise(constant, mostly, coil, {{"m.xvco.xtail.", "n1"}}, setup); }, "probe not run");
    check::fails([&] { phase_noise(constant, {mostly.begin(), mostly.begin() + 3}, coil, paths, setup); }, "3 points");
    auto holed = mostly;
    holed[5].total.value[40] = std::nan("");
    check::fails([&] { phase_noise(constant, holed, coil, paths, setup); }, "density not a number");
    auto negative = mostly;
    negative[2].devices[0].second.value[3] = -1e-9;
    check::fails([&] { phase_noise(constant, negative, coil, paths, setup); }, "negative flicker density");
    auto narrow = mostly;
    for (auto& point : narrow)
        point.total = flat_spectrum(4e-22, decades(1e3, 1e9, 10));
    check::fails([&] { phase_noise(constant, narrow, coil, paths, setup); }, "spectrum short of 4 GHz");
    auto uneven = mostly;
    uneven[7].total = flat_spectrum(4e-22, decades(1e3, 1e10, 5));
    check::fails([&] { phase_noise(constant, uneven, coil, paths, setup); }, "other frequencies");
}

void test_bias_files()
{
    auto folder = std::filesystem::temp_directory_path() / "sokmeas_oscnoise_test";
    std::filesystem::create_directories(folder);
    auto prefix = (folder / "point00").string();
    {
        std::ofstream total(prefix + ".txt");
        total << " frequency onoise_spectrum\n 1e3 2e-11\n 1e10 1e-11\n";
        std::ofstream devices(prefix + "_devices.txt");
        devices << " frequency frequency onoise_spectrum onoise.m.xvco.xtail.m onoise.m.xvco.xtail.m.1overf"
                   " onoise.m.xvco.xtail.m.id onoise.r.xr1\n";
        for (double f : decades(1e4, 1e6, 5))
            devices << f << ' ' << f << " 1e-11 " << std::sqrt(1e-14 / f) << ' ' << std::sqrt(1e-14 / f) << " 0 2e-12\n";
        std::ofstream probe(prefix + "_tail.txt");
        probe << " frequency h\n 1e5 -0.45\n";
    }
    auto point = read_bias_point(prefix, {"tail"});
    check::that(point.devices.size() == 2, "two devices, their parts left out");
    check::that(point.devices.front().first == "m.xvco.xtail.m", "device name without prefix");
    check::that(point.devices.back().first == "r.xr1", "second device");
    check::near(point.devices.front().second.value.back(), std::sqrt(1e-14 / 1e6), 1e-15, "device density");
    check::near(point.transfer.at("tail"), -0.45, 1e-12, "probe gain");
    check::near(point.total.value.front(), 2e-11, 1e-20, "total");

    check::fails([&] { read_bias_point(prefix, {"n1"}); }, "missing probe file");
    check::fails([&] { read_bias_point((folder / "absent").string(), {}); }, "missing point");
    {
        std::ofstream devices(prefix + "_devices.txt");
        devices << " frequency frequency onoise.m.a.1overf\n 1e4 1e4 3,5e-9\n";
    }
    check::fails([&] { read_bias_point(prefix, {"tail"}); }, "garbled device table");
    {
        std::ofstream devices(prefix + "_devices.txt");
        devices << " frequency frequency onoise_spectrum\n 1e4 1e4 1e-9\n";
    }
    check::fails([&] { read_bias_point(prefix, {"tail"}); }, "no device");
    std::filesystem::remove_all(folder);
}

int main(int argc, char** argv)
{
    const std::map<std::string, void (*)()> cases{
        {"isf", test_isf},
        {"periodic", test_periodic},
        {"points", test_points},
        {"phasenoise", test_phasenoise},
        {"bias_files", test_bias_files},
    };
    return check::run(argc, argv, cases, "oscnoise_tests isf|periodic|points|phasenoise|bias_files");
}
