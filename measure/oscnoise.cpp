#include "measure/oscnoise.hpp"

#include "measure/signal.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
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
        auto next = std::lower_bound(kicked.begin(), kicked.end(), edge);
        double best = std::numeric_limits<double>::infinity();
        if (next != kicked.end())
            best = *next - edge;
        if (next != kicked.begin() && edge - *(next - 1) < std::abs(best))
            best = *(next - 1) - edge;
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

    const std::string head = "onoise.", tail = ".1overf";
    for (std::size_t i = 1; i < names.size(); ++i) {
        const auto& name = names[i];
        if (name.size() > head.size() + tail.size() && name.compare(0, head.size(), head) == 0
            && name.compare(name.size() - tail.size(), tail.size(), tail) == 0)
            point.flicker.emplace_back(name.substr(head.size(), name.size() - head.size() - tail.size()),
                                       Signal{columns.front(), columns[i]});
    }
    if (point.flicker.empty())
        throw MeasureError(path + " holds no flicker noise of any device");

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
// densities S into the tank at each phase x of the cycle:
//   white:   L(df) = mean_x(Gamma(x)^2 S_white(x)) / (2 q_max^2 (2 pi df)^2)
//   flicker: L(df) = sum over devices of mean_x(Gamma(x) a(x))^2 / df / (2 q_max^2 (2 pi df)^2)
// where a(x)^2 / f is the device's 1/f density into the tank and a(x) takes the sign of the device's
// gain into the tank, so the 1/f^3 corner is sum(mean(Gamma a)^2) / mean(Gamma^2 S_white). The white
// density is taken at the oscillation frequency, a(x)^2 over 10 kHz to 1 MHz. The coil's loss adds
// its density at every phase.

namespace {

// Mean of S f over 10 kHz to 1 MHz, S in A^2/Hz
double flicker_coefficient(const Signal& spectrum, const std::string& name)
{
    double sum = 0;
    int used = 0;
    for (std::size_t i = 0; i < spectrum.time.size(); ++i) {
        double f = spectrum.time[i];
        if (f < 1e4 * (1 - 1e-9) || f > 1e6 * (1 + 1e-9))
            continue;
        if (!(spectrum.value[i] >= 0) || !std::isfinite(spectrum.value[i]))
            throw MeasureError(name + " has a bad noise density at " + show(f) + " Hz");
        sum += spectrum.value[i] * spectrum.value[i] * f;
        ++used;
    }
    if (used < 3)
        throw MeasureError(name + " has " + std::to_string(used) + " points from 10 kHz to 1 MHz, 3 needed");
    return sum / used;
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

    // White density and signed flicker amplitude of every device at every point
    std::vector<double> white;
    std::map<std::string, std::vector<double>> amplitudes;
    std::vector<double> flicker_total(points.size(), 0.0);
    for (std::size_t k = 0; k < points.size(); ++k) {
        auto name = "bias point " + std::to_string(k);
        check_spectrum(points[k].total, name);
        if (points[k].total.time != points.front().total.time)
            throw MeasureError(name + " has other frequencies than bias point 0");
        white.push_back(density_at(points[k].total, setup.frequency));
        if (k > 0 && points[k].flicker.size() != points.front().flicker.size())
            throw MeasureError(name + " has " + std::to_string(points[k].flicker.size()) + " devices, bias point 0 "
                               + std::to_string(points.front().flicker.size()));
        for (const auto& [device, spectrum] : points[k].flicker) {
            double sign = 1;
            for (const auto& path : paths) {
                if (device.compare(0, path.prefix.size(), path.prefix) != 0)
                    continue;
                auto gain = points[k].transfer.find(path.probe);
                if (gain == points[k].transfer.end())
                    throw MeasureError(name + " has no gain from probe " + path.probe);
                sign = gain->second < 0 ? -1 : 1;
                break;
            }
            double coefficient = flicker_coefficient(spectrum, name + " " + device);
            auto& amplitude = amplitudes[device];
            if (amplitude.size() != k)
                throw MeasureError(name + " lacks device " + device);
            amplitude.push_back(sign * std::sqrt(coefficient));
            flicker_total[k] += coefficient;
        }
    }
    double coil_white = density_at(coil, setup.frequency);

    // Averages over the cycle, on a grid much finer than the bias points
    const int grid = 1440;
    std::vector<double> gamma(grid), phase(grid);
    for (int i = 0; i < grid; ++i) {
        phase[i] = 2 * pi * (i + 0.5) / grid;
        gamma[i] = periodic_value(isf, phase[i]);
    }
    auto white_points = equally_spaced(white);
    double white_sum = 0, device_sum = 0;
    for (int i = 0; i < grid; ++i) {
        double device = periodic_value(white_points, phase[i]);
        white_sum += gamma[i] * gamma[i] * (device + coil_white) / grid;
        device_sum += gamma[i] * gamma[i] * device / grid;
    }
    double flicker_sum = 0, unsigned_sum = 0;
    for (const auto& [device, amplitude] : amplitudes) {
        auto signed_points = equally_spaced(amplitude);
        std::vector<double> magnitude;
        for (double value : amplitude)
            magnitude.push_back(std::abs(value));
        auto magnitude_points = equally_spaced(magnitude);
        double mean = 0, mean_unsigned = 0;
        for (int i = 0; i < grid; ++i) {
            mean += gamma[i] * periodic_value(signed_points, phase[i]) / grid;
            mean_unsigned += gamma[i] * periodic_value(magnitude_points, phase[i]) / grid;
        }
        flicker_sum += mean * mean;
        unsigned_sum += mean_unsigned * mean_unsigned;
    }
    double gamma_rms = periodic_rms(isf);
    double peak_white = *std::max_element(white.begin(), white.end());
    double peak_flicker = *std::max_element(flicker_total.begin(), flicker_total.end());

    double pn = 10 * std::log10(white_sum / (2 * setup.qmax * setup.qmax * std::pow(2 * pi * 1e6, 2)));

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
        {"vco_pn_1mhz_dbc", pn},
        {"vco_flicker_corner_hz", flicker_sum / white_sum},
        {"info_vco_gamma_rms", gamma_rms},
        {"info_vco_gamma_dc", periodic_mean(isf)},
        {"info_vco_gamma_eff_rms", std::sqrt(device_sum / peak_white)},
        {"info_vco_gamma_eff_dc", peak_flicker > 0 ? std::sqrt(flicker_sum / peak_flicker) : 0.0},
        {"info_vco_qmax_c", setup.qmax},
        {"info_vco_device_peak_a2_hz", peak_white},
        {"info_vco_device_mean_a2_hz", mean_white},
        {"info_vco_coil_a2_hz", coil_white},
        {"info_vco_coil_share_pct", 100 * gamma_rms * gamma_rms * coil_white / white_sum},
        {"info_vco_flicker_peak_a2", peak_flicker},
        {"info_vco_flicker_corner_unsigned_hz", unsigned_sum / white_sum},
        {"info_vco_tank_q", q},
        {"info_vco_noise_factor", factor},
        {"info_vco_leeson_1mhz_dbc", leeson},
        {"info_vco_leeson_gap_db", pn - leeson},
    };
}

}  // namespace sokmeas
