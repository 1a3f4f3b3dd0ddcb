#include "measure/oscnoise.hpp"

#include "measure/signal.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace sokmeas {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

// Phases of the ISF may leave no wider gap than this
constexpr double widest_gap = 2 * pi / 8;

// A kick is measured from the crossing before it to the last crossing before the next kick
constexpr int fewest_cycles = 4;

std::string at(double time)
{
    return "kick at " + show(time) + " s";
}

std::size_t last_before(const std::vector<double>& edges, double time)
{
    auto after = std::lower_bound(edges.begin(), edges.end(), time);
    if (after == edges.begin())
        throw MeasureError("no zero crossing of the tank before " + show(time) + " s");
    return std::size_t(after - edges.begin()) - 1;
}

// Kicked minus reference crossing time for every reference crossing
std::vector<double> lags(const std::vector<double>& reference, const std::vector<double>& kicked, double period)
{
    std::vector<double> lag;
    for (double edge : reference) {
        double best = nearest_edge(kicked, edge);
        if (!(std::abs(best) < period / 4))
            throw MeasureError("the kicked run is more than a quarter period off the reference at " + show(edge) + " s");
        lag.push_back(best);
    }
    return lag;
}

struct Pulse {
    double charge;
    double centre;
    double start;  // last sample before the current flows
    double end;    // first sample after the current has gone
};

Pulse pulse(const Signal& current, double start, double stop)
{
    auto part = slice(current, start, stop);
    double peak = 0;
    for (double value : part.value)
        peak = std::max(peak, std::abs(value));
    if (peak == 0)
        throw MeasureError("no kick current between " + show(start) + " and " + show(stop) + " s");

    Signal moment = part;
    for (std::size_t i = 0; i < part.time.size(); ++i)
        moment.value[i] = part.time[i] * part.value[i];
    double charge = integral(part);
    if (charge == 0)
        throw MeasureError("no net kick charge between " + show(start) + " and " + show(stop) + " s");

    std::size_t first = part.time.size(), last = 0;
    for (std::size_t i = 0; i < part.time.size(); ++i)
        if (std::abs(part.value[i]) > 1e-3 * peak) {
            first = std::min(first, i);
            last = i;
        }
    if (first == 0)
        throw MeasureError("the kick current flows already at " + show(start) + " s");
    if (last + 1 >= part.time.size())
        throw MeasureError("the kick current has not ended by " + show(stop) + " s");
    return {charge, integral(moment) / charge, part.time[first - 1], part.time[last + 1]};
}

// Piecewise-linear periodic function: segment integrals of f and of f squared
template <class Segment>
double over_cycle(const std::vector<IsfPoint>& points, Segment segment)
{
    if (points.size() < 2)
        throw MeasureError("2 phases needed for a periodic function, found " + std::to_string(points.size()));
    double sum = 0;
    for (std::size_t i = 0; i < points.size(); ++i) {
        const auto& a = points[i];
        const auto& b = points[(i + 1) % points.size()];
        double width = b.phase - a.phase + (i + 1 == points.size() ? 2 * pi : 0);
        sum += segment(a.gamma, b.gamma) * width;
    }
    return sum / (2 * pi);
}

std::vector<IsfPoint> equally_spaced(const std::vector<double>& values)
{
    std::vector<IsfPoint> points;
    for (std::size_t k = 0; k < values.size(); ++k)
        points.push_back({2 * pi * double(k) / double(values.size()), values[k]});
    return points;
}

// Power density (A^2/Hz) at a frequency, log-log between the points of a spectrum in A/sqrt(Hz)
double density_at(const Signal& spectrum, double frequency)
{
    const auto& f = spectrum.time;
    if (frequency < f.front() || frequency > f.back())
        throw MeasureError("the noise spectrum does not reach " + show(frequency) + " Hz");
    std::size_t i = std::upper_bound(f.begin(), f.end(), frequency) - f.begin();
    if (i == f.size())
        return spectrum.value.back() * spectrum.value.back();
    double share = std::log(frequency / f[i - 1]) / std::log(f[i] / f[i - 1]);
    double low = 2 * std::log(spectrum.value[i - 1]);
    double high = 2 * std::log(spectrum.value[i]);
    return std::exp(low + share * (high - low));
}

void check_spectrum(const Signal& spectrum, const std::string& name)
{
    if (spectrum.time.size() < 2)
        throw MeasureError(name + " has fewer than 2 frequencies");
    for (std::size_t i = 0; i < spectrum.time.size(); ++i)
        if (!(spectrum.value[i] > 0) || !std::isfinite(spectrum.value[i]) || !(spectrum.time[i] > 0))
            throw MeasureError(name + " has no positive noise density at " + show(spectrum.time[i]) + " Hz");
}

}  // namespace

std::vector<Kick> read_kicks(const std::string& path)
{
    std::vector<Kick> kicks;
    for (const auto& row : read_rows(path, 2))
        kicks.push_back({row[0], row[1]});
    return kicks;
}

// ISF FROM CHARGE KICKS

double periodic_mean(const std::vector<IsfPoint>& points)
{
    return over_cycle(points, [](double a, double b) { return (a + b) / 2; });
}

double periodic_rms(const std::vector<IsfPoint>& points)
{
    return std::sqrt(over_cycle(points, [](double a, double b) { return (a * a + a * b + b * b) / 3; }));
}

double periodic_value(const std::vector<IsfPoint>& points, double phase)
{
    phase -= 2 * pi * std::floor(phase / (2 * pi));
    auto after = std::upper_bound(points.begin(), points.end(), phase,
                                  [](double value, const IsfPoint& point) { return value < point.phase; });
    const auto& a = after == points.begin() ? points.back() : *(after - 1);
    const auto& b = after == points.end() ? points.front() : *after;
    double start = a.phase > phase ? a.phase - 2 * pi : a.phase;
    double stop = b.phase <= start ? b.phase + 2 * pi : b.phase;
    return a.gamma + (b.gamma - a.gamma) * (phase - start) / (stop - start);
}

Isf measure_isf(const KickRuns& runs, std::vector<Kick> kicks)
{
    if (kicks.size() < 8)
        throw MeasureError("8 kicks needed, found " + std::to_string(kicks.size()));
    std::sort(kicks.begin(), kicks.end(), [](const Kick& a, const Kick& b) { return a.time < b.time; });
    for (std::size_t k = 1; k < kicks.size(); ++k)
        if (kicks[k].time == kicks[k - 1].time)
            throw MeasureError("two kicks at " + show(kicks[k].time) + " s");

    auto reference = crossings(runs.reference, 0, Slope::rising);
    auto kicked = crossings(runs.kicked, 0, Slope::rising);
    if (reference.size() < 3)
        throw MeasureError("3 zero crossings of the reference run needed, found " + std::to_string(reference.size()));
    double rough = (reference.back() - reference.front()) / double(reference.size() - 1);
    auto lag = lags(reference, kicked, rough);

    std::vector<IsfPoint> points;
    std::vector<double> capacitances, periods, charges, shifts;
    double recovery = 0;
    std::size_t first = 0, last = 0;
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        double time = kicks[k].time;
        double charge = kicks[k].charge;
        if (charge == 0)
            throw MeasureError(at(time) + " has no charge");

        // Phase from the reference crossing before the kick
        std::size_t before = last_before(reference, time - rough / 8);
        std::size_t previous = last_before(reference, time);
        if (previous + 1 >= reference.size())
            throw MeasureError(at(time) + " lies after the last whole cycle");
        double period = reference[previous + 1] - reference[previous];
        double phase = 2 * pi * (time - reference[previous]) / period;

        // Recovered phase: the last crossing before the next kick or the end of the run
        double next = k + 1 < kicks.size() ? kicks[k + 1].time : reference.back() + rough;
        std::size_t after = last_before(reference, next - rough / 8);
        if (after < before + fewest_cycles)
            throw MeasureError(at(time) + " is followed by " + std::to_string(after - before) + " cycles, "
                               + std::to_string(fewest_cycles) + " needed");
        double shift = -(lag[after] - lag[before]);
        recovery = std::max(recovery, std::abs(lag[after] - lag[after - 1]));

        // The step of the tank voltage across the pulse gives the capacitance that takes the charge. The
        // difference of the runs before the pulse, left by the earlier kicks, is carried on at its slope.
        auto kick = pulse(runs.current, time - period / 4, time + period / 4);
        if (std::abs(kick.charge - charge) > 0.02 * std::abs(charge))
            throw MeasureError(at(time) + " carries " + show(kick.charge) + " C in the run and " + show(charge)
                               + " C in the list");
        if (std::abs(kick.centre - time) > 1e-12)
            throw MeasureError(at(time) + " has its current centred at " + show(kick.centre) + " s");
        auto difference = [&](double at) { return value_at(runs.kicked, at) - value_at(runs.reference, at); };
        double early = kick.start - period / 100;
        double slope = (difference(kick.start) - difference(early)) / (kick.start - early);
        double step = difference(kick.end) - difference(kick.start) - slope * (kick.end - kick.start);
        double capacitance = charge * std::cos(2 * pi * (kick.end - kick.centre) / period) / step;
        if (!(capacitance > 0))
            throw MeasureError(at(time) + " moves the tank against its charge");

        points.push_back({phase, shift});
        capacitances.push_back(capacitance);
        periods.push_back(period);
        charges.push_back(charge);
        shifts.push_back(shift);
        if (k == 0)
            first = before;
        last = after;
    }

    double start = reference[first];
    double stop = reference[last];
    double frequency = double(last - first) / (stop - start);
    double swing = tone(runs.reference, start, stop, frequency).amplitude;
    double capacitance = 0;
    for (double value : capacitances)
        capacitance += value / double(capacitances.size());
    auto [low, high] = std::minmax_element(capacitances.begin(), capacitances.end());
    double qmax = capacitance * swing;

    double largest = 0;
    for (std::size_t k = 0; k < points.size(); ++k) {
        points[k].gamma = 2 * pi * shifts[k] / periods[k] * qmax / charges[k];
        largest = std::max(largest, std::abs(shifts[k]));
    }
    std::sort(points.begin(), points.end(), [](const IsfPoint& a, const IsfPoint& b) { return a.phase < b.phase; });

    double gap = points.front().phase + 2 * pi - points.back().phase;
    for (std::size_t k = 1; k < points.size(); ++k)
        gap = std::max(gap, points[k].phase - points[k - 1].phase);
    if (gap > widest_gap)
        throw MeasureError("the kicks leave a gap of " + show(gap) + " rad in the cycle");

    auto [smallest, biggest] = std::minmax_element(points.begin(), points.end(),
                                                   [](const IsfPoint& a, const IsfPoint& b) { return a.gamma < b.gamma; });
    return {points,
            {
                {"kicks", double(points.size())},
                {"freq_hz", frequency},
                {"swing_v", swing},
                {"tank_c_f", capacitance},
                {"tank_c_spread_pct", 100 * (*high - *low) / capacitance},
                {"qmax_c", qmax},
                {"gamma_rms", periodic_rms(points)},
                {"gamma_dc", periodic_mean(points)},
                {"gamma_max", biggest->gamma},
                {"gamma_min", smallest->gamma},
                {"recovery_pct", 100 * recovery / largest},
            }};
}

// BIAS POINTS OF THE CYCLE

std::vector<std::vector<double>> bias_points(const Signal& difference, const std::vector<Signal>& signals, double from,
                                             int count)
{
    if (count < 2)
        throw MeasureError("2 bias points needed, asked for " + std::to_string(count));
    auto edges = crossings(difference, 0, Slope::rising, from);
    if (edges.size() < 2)
        throw MeasureError("a whole cycle of the tank needed after " + show(from) + " s");
    double period = edges[1] - edges[0];

    std::vector<std::vector<double>> rows;
    for (int k = 0; k < count; ++k) {
        double time = edges[0] + period * k / count;
        std::vector<double> row{2 * pi * k / count};
        for (const auto& signal : signals)
            row.push_back(value_at(signal, time));
        rows.push_back(row);
    }
    return rows;
}

// NOISE AT THE BIAS POINTS

BiasPoint read_bias_point(const std::string& prefix, const std::vector<std::string>& probes)
{
    BiasPoint point;
    point.total = WaveTable(prefix + ".txt", "frequency").signal("onoise_spectrum");

    // ngspice writes the frequency twice in a table of all vectors, so the devices' table is read here.
    auto path = prefix + "_devices.txt";
    std::ifstream in(path);
    if (!in)
        throw MeasureError("cannot open " + path);
    std::string line;
    std::vector<std::string> names;
    if (std::getline(in, line)) {
        std::istringstream words(line);
        for (std::string word; words >> word;)
            names.push_back(word);
    }
    if (names.size() < 2 || names.front() != "frequency")
        throw MeasureError(path + " does not begin with a frequency column");
    std::vector<std::vector<double>> columns(names.size());
    for (std::size_t number = 2; std::getline(in, line); ++number) {
        std::istringstream words(line);
        std::size_t count = 0;
        for (std::string word; words >> word; ++count) {
            auto value = to_number(word);
            if (!value)
                throw MeasureError(path + " line " + std::to_string(number) + ": bad number " + word);
            if (count < names.size())
                columns[count].push_back(*value);
        }
        if (count != 0 && count != names.size())
            throw MeasureError(path + " line " + std::to_string(number) + ": " + std::to_string(count)
                               + " fields where the header has " + std::to_string(names.size()));
    }
    if (columns.front().empty())
        throw MeasureError(path + " has no data rows");

    // A device's own column has no column of the table as its parent, while its parts do.
    std::set<std::string> columns_named(names.begin() + 1, names.end());
    const std::string head = "onoise.";
    for (std::size_t i = 1; i < names.size(); ++i) {
        const auto& name = names[i];
        if (name.compare(0, head.size(), head) != 0)
            continue;
        bool part = false;
        for (auto dot = name.find('.', head.size()); dot != std::string::npos && !part; dot = name.find('.', dot + 1))
            part = columns_named.count(name.substr(0, dot)) > 0;
        if (!part)
            point.devices.emplace_back(name.substr(head.size()), Signal{columns.front(), columns[i]});
    }
    if (point.devices.empty())
        throw MeasureError(path + " holds the noise of no device");

    for (const auto& probe : probes) {
        auto gain = WaveTable(prefix + "_" + probe + ".txt", "frequency").signal("h");
        if (gain.value.size() != 1)
            throw MeasureError(prefix + "_" + probe + ".txt must hold one frequency");
        point.transfer[probe] = gain.value.front();
    }
    return point;
}

// PHASE NOISE
// Hajimiri and Lee's linear time-variant form, with the charge swing q_max and one-sided current
// densities into the tank at each phase x of the cycle. Noise near the harmonics is taken as white,
// at its density S(x) at the oscillation frequency, and noise near DC at its own spectrum:
//   L(df) = [mean_x(Gamma(x)^2 S(x)) + E(df)] / (2 q_max^2 (2 pi df)^2)
//   E(f) = sum over devices of mean_x(Gamma(x) a(x, f))^2
// where a(x, f)^2 is the device's density into the tank at f and a takes the sign of the device's gain
// into the tank. E is fitted as W + K / f over 10 kHz to 1 MHz, so W adds to the 1/f^2 part and the
// 1/f^3 corner is K / (mean(Gamma^2 S) + W). The coil's loss adds its density at every phase.
// The tail current also moves the pair's bias and so the tank's capacitance, which no current into
// the tank shows. Where a transient gives the frequency's pull by the tail current, the part of E that
// comes through the tail is scaled by its square over that of mean(Gamma h_tail) / (2 pi q_max).

namespace {

struct LowFrequency {
    double white;    // A^2/Hz
    double flicker;  // A^2
};

// E(f) = white + flicker / f, none where a density is not positive
LowFrequency fit_low_frequency(const std::vector<double>& frequencies, const std::vector<double>& densities)
{
    for (double density : densities)
        if (!(density > 0))
            return {0, 0};
    auto fit = fit_white_flicker(frequencies, densities);
    return {fit.white, fit.flicker};
}

double sign_of(const BiasPoint& point, const std::string& device, const std::vector<NoisePath>& paths,
               const std::string& name)
{
    for (const auto& path : paths) {
        if (device.compare(0, path.prefix.size(), path.prefix) != 0)
            continue;
        auto gain = point.transfer.find(path.probe);
        if (gain == point.transfer.end())
            throw MeasureError(name + " has no gain from probe " + path.probe);
        return gain->second < 0 ? -1 : 1;
    }
    return 1;
}

}  // namespace

Figures phase_noise(const std::vector<IsfPoint>& isf, const std::vector<BiasPoint>& points, const Signal& coil,
                    const std::vector<NoisePath>& paths, const NoiseSetup& setup)
{
    if (isf.size() < 4)
        throw MeasureError("4 ISF points needed, found " + std::to_string(isf.size()));
    if (points.size() < 4)
        throw MeasureError("4 bias points needed, found " + std::to_string(points.size()));
    if (!(setup.frequency > 0) || !(setup.qmax > 0) || !(setup.swing > 0) || !(setup.temperature > -273.15))
        throw MeasureError("frequency, charge swing, swing and temperature must be positive");
    check_spectrum(coil, "the coil spectrum");
    if (points.front().devices.empty())
        throw MeasureError("bias point 0 has no devices");

    // White density at every point, and the signed amplitude of every device at every point and frequency
    const auto band = points.front().devices.front().second.time;
    std::vector<double> white;
    std::map<std::string, std::vector<std::vector<double>>> amplitudes;
    std::vector<double> low_total(points.size(), 0.0);
    for (std::size_t k = 0; k < points.size(); ++k) {
        auto name = "bias point " + std::to_string(k);
        check_spectrum(points[k].total, name);
        if (points[k].total.time != points.front().total.time)
            throw MeasureError(name + " has other frequencies than bias point 0");
        white.push_back(density_at(points[k].total, setup.frequency));
        if (points[k].devices.size() != points.front().devices.size())
            throw MeasureError(name + " has " + std::to_string(points[k].devices.size()) + " devices, bias point 0 "
                               + std::to_string(points.front().devices.size()));
        for (const auto& [device, spectrum] : points[k].devices) {
            if (spectrum.time != band)
                throw MeasureError(name + " " + device + " has other frequencies than the first device");
            double sign = sign_of(points[k], device, paths, name);
            auto& amplitude = amplitudes[device];
            if (amplitude.size() != k)
                throw MeasureError(name + " lacks device " + device);
            auto& row = amplitude.emplace_back();
            for (std::size_t i = 0; i < band.size(); ++i) {
                if (!(spectrum.value[i] >= 0) || !std::isfinite(spectrum.value[i]))
                    throw MeasureError(name + " " + device + " has a bad noise density at " + show(band[i]) + " Hz");
                row.push_back(sign * spectrum.value[i]);
            }
            low_total[k] += spectrum.value.front() * spectrum.value.front();
        }
    }
    std::vector<std::size_t> used;
    for (std::size_t i = 0; i < band.size(); ++i)
        if (band[i] >= 1e4 * (1 - 1e-9) && band[i] <= 1e6 * (1 + 1e-9))
            used.push_back(i);
    if (used.size() < 3)
        throw MeasureError("the devices' noise has " + std::to_string(used.size())
                           + " frequencies from 10 kHz to 1 MHz, 3 needed");
    double coil_white = density_at(coil, setup.frequency);

    // Averages over the cycle, on a grid much finer than the bias points
    const int grid = 1440;
    std::vector<double> gamma(grid), phase(grid);
    for (int i = 0; i < grid; ++i) {
        phase[i] = 2 * pi * (i + 0.5) / grid;
        gamma[i] = periodic_value(isf, phase[i]);
    }
    auto cycle_mean = [&](const std::vector<double>& values, bool squared) {
        auto points_of = equally_spaced(values);
        double sum = 0;
        for (int i = 0; i < grid; ++i)
            sum += (squared ? gamma[i] * gamma[i] : gamma[i]) * periodic_value(points_of, phase[i]) / grid;
        return sum;
    };
    double device_sum = cycle_mean(white, true);
    double harmonics = device_sum + periodic_rms(isf) * periodic_rms(isf) * coil_white;

    // Frequency pull of the tail current, from the probe's gain into the tank
    double tail_gain = 0;
    if (points.front().transfer.count("tail")) {
        std::vector<double> gains;
        for (const auto& point : points)
            gains.push_back(point.transfer.at("tail"));
        tail_gain = cycle_mean(gains, false) / (2 * pi * setup.qmax);
    }
    double tail_scale = 1;
    if (setup.pushing != 0) {
        if (tail_gain == 0)
            throw MeasureError("a measured pull needs the tail probe");
        tail_scale = std::pow(setup.pushing / tail_gain, 2);
    }
    auto through_tail = [&](const std::string& device) {
        for (const auto& path : paths)
            if (device.compare(0, path.prefix.size(), path.prefix) == 0)
                return path.probe == "tail";
        return false;
    };

    // Noise near DC, each device in its own phase, and with every sign taken as positive for comparison
    std::vector<double> frequencies, near_dc, near_dc_unsigned;
    for (std::size_t i : used) {
        double sum = 0, unsigned_sum = 0;
        for (const auto& [device, amplitude] : amplitudes) {
            std::vector<double> at, magnitude;
            for (const auto& row : amplitude) {
                at.push_back(row[i]);
                magnitude.push_back(std::abs(row[i]));
            }
            double scale = through_tail(device) ? tail_scale : 1;
            sum += scale * std::pow(cycle_mean(at, false), 2);
            unsigned_sum += std::pow(cycle_mean(magnitude, false), 2);
        }
        frequencies.push_back(band[i]);
        near_dc.push_back(sum);
        near_dc_unsigned.push_back(unsigned_sum);
    }
    auto upconverted = fit_low_frequency(frequencies, near_dc);
    auto upconverted_unsigned = fit_low_frequency(frequencies, near_dc_unsigned);
    double white_sum = harmonics + upconverted.white;

    double gamma_rms = periodic_rms(isf);
    double peak_white = *std::max_element(white.begin(), white.end());
    double peak_low = *std::max_element(low_total.begin(), low_total.end());
    auto dbc = [&](double sum) {
        return 10 * std::log10(sum / (2 * setup.qmax * setup.qmax * std::pow(2 * pi * 1e6, 2)));
    };

    // Leeson: the coil sets the tank's loss, the mean device noise its noise factor
    double kt = boltzmann * (setup.temperature + 273.15);
    double loss = 4 * kt / coil_white;
    double capacitance = setup.qmax / setup.swing;
    double q = 2 * pi * setup.frequency * capacitance * loss;
    double power = setup.swing * setup.swing / (2 * loss);
    double mean_white = 0;
    for (double value : white)
        mean_white += value / double(white.size());
    double factor = (mean_white + coil_white) / coil_white;
    double leeson = 10 * std::log10(2 * factor * kt / power * std::pow(setup.frequency / (2 * q * 1e6), 2));

    return {
        {"vco_pn_1mhz_dbc", dbc(white_sum)},
        {"vco_flicker_corner_hz", upconverted.flicker / white_sum},
        {"info_vco_gamma_rms", gamma_rms},
        {"info_vco_gamma_dc", periodic_mean(isf)},
        {"info_vco_gamma_eff_rms", std::sqrt(device_sum / peak_white)},
        {"info_vco_gamma_eff_dc", std::sqrt(near_dc.front() / peak_low)},
        {"info_vco_qmax_c", setup.qmax},
        {"info_vco_harmonics_1mhz_dbc", dbc(harmonics)},
        {"info_vco_upconverted_1mhz_dbc", dbc(upconverted.white + upconverted.flicker / 1e6)},
        {"info_vco_upconverted_unsigned_1mhz_dbc",
         dbc(upconverted_unsigned.white + upconverted_unsigned.flicker / 1e6)},
        {"info_vco_device_peak_a2_hz", peak_white},
        {"info_vco_device_mean_a2_hz", mean_white},
        {"info_vco_coil_a2_hz", coil_white},
        {"info_vco_coil_share_pct", 100 * gamma_rms * gamma_rms * coil_white / white_sum},
        {"info_vco_tail_hz_a", tail_gain},
        {"info_vco_pushing_hz_a", setup.pushing},
        {"info_vco_tail_scale", tail_scale},
        {"info_vco_tank_q", q},
        {"info_vco_noise_factor", factor},
        {"info_vco_leeson_1mhz_dbc", leeson},
        {"info_vco_leeson_gap_db", dbc(harmonics) - leeson},
    };
}

}  // namespace sokmeas
