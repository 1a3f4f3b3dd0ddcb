#include "measure/lock.hpp"

#include "measure/signal.hpp"

#include <algorithm>
#include <cmath>

namespace sokmeas {

namespace {

struct Pulse {
    double rise;
    double fall;
};

// First pulse that rises inside [start, stop) and falls before stop
Pulse pulse_in(const std::vector<double>& rising, const std::vector<double>& falling, double start, double stop,
               const std::string& label)
{
    auto rise = std::lower_bound(rising.begin(), rising.end(), start);
    if (rise == rising.end() || *rise >= stop)
        throw MeasureError("no " + label + " pulse in the cycle from " + show(start) + " s");
    auto fall = std::upper_bound(falling.begin(), falling.end(), *rise);
    if (fall == falling.end() || *fall >= stop)
        throw MeasureError(label + " pulse from " + show(*rise) + " s does not end within its cycle");
    return {*rise, *fall};
}

// Integrals of the positive and of the negative part, split at each zero crossing
std::pair<double, double> split_integral(const Signal& signal)
{
    double positive = 0;
    double negative = 0;
    for (std::size_t i = 1; i < signal.time.size(); ++i) {
        double step = signal.time[i] - signal.time[i - 1];
        double a = signal.value[i - 1];
        double b = signal.value[i];
        if ((a >= 0) == (b >= 0)) {
            (a + b >= 0 ? positive : negative) += step * (a + b) / 2;
            continue;
        }
        double share = a / (a - b);
        (a > 0 ? positive : negative) += share * step * a / 2;
        (b > 0 ? positive : negative) += (1 - share) * step * b / 2;
    }
    return {positive, negative};
}

Signal difference(const Signal& plus, const Signal& minus)
{
    if (plus.time != minus.time)
        throw MeasureError("complementary signals on different time grids");
    Signal result = plus;
    for (std::size_t i = 0; i < result.value.size(); ++i)
        result.value[i] -= minus.value[i];
    return result;
}

double mean(const std::vector<double>& values)
{
    double sum = 0;
    for (double value : values)
        sum += value;
    return sum / double(values.size());
}

}  // namespace

Figures measure_lock(const LockRun& run, const LockSetup& setup)
{
    if (!(setup.fref > 0 && setup.kvco > 0))
        throw MeasureError("--fref and --kvco must be positive");
    double period = 1 / setup.fref;
    double begin = run.current.time.front();
    double end = run.current.time.back();

    auto ref = crossings(run.ref, setup.level, Slope::rising, setup.from);
    auto fb = crossings(run.fb, setup.level, Slope::rising);
    // The pump switches change over where each output meets its complement.
    auto up_pair = difference(run.up, run.upb);
    auto dn_pair = difference(run.dn, run.dnb);
    auto up_rising = crossings(up_pair, 0, Slope::rising);
    auto up_falling = crossings(up_pair, 0, Slope::falling);
    auto dn_rising = crossings(dn_pair, 0, Slope::rising);
    auto dn_falling = crossings(dn_pair, 0, Slope::falling);

    // Each cycle is the reference period centred on its REF edge.
    std::vector<double> offset, up_width, down_width, skew, set_skew, up_charge, down_charge;
    double first = 0;
    for (double edge : ref) {
        double start = edge - period / 2;
        double stop = edge + period / 2;
        if (start < begin || stop > end)
            continue;

        auto fb_edge = std::lower_bound(fb.begin(), fb.end(), start);
        if (fb_edge == fb.end() || *fb_edge >= stop)
            throw MeasureError("REF edge at " + show(edge) + " s has no FB edge within half a period");
        auto up = pulse_in(up_rising, up_falling, start, stop, "UP");
        auto dn = pulse_in(dn_rising, dn_falling, start, stop, "DN");
        auto [into, out_of] = split_integral(slice(run.current, start, stop));

        if (offset.empty())
            first = start;
        offset.push_back(*fb_edge - edge);
        up_width.push_back(up.fall - up.rise);
        down_width.push_back(dn.fall - dn.rise);
        skew.push_back(up.fall - dn.fall);
        set_skew.push_back((up.rise - edge) - (dn.rise - *fb_edge));
        up_charge.push_back(into);
        down_charge.push_back(out_of);
    }
    if (offset.size() < std::size_t(lock_cycles))
        throw MeasureError(std::to_string(lock_cycles) + " whole reference cycles needed, found "
                           + std::to_string(offset.size()));

    // The cycles are contiguous, so the ripple is taken over whole periods.
    auto ripple = tone(run.vctrl, first, first + double(offset.size()) * period, setup.fref);

    return {
        {"offset_ps", mean(offset) * 1e12},
        {"up_width_ps", mean(up_width) * 1e12},
        {"down_width_ps", mean(down_width) * 1e12},
        {"skew_ps", mean(skew) * 1e12},
        {"set_skew_ps", mean(set_skew) * 1e12},
        {"up_charge_fc", mean(up_charge) * 1e15},
        {"down_charge_fc", mean(down_charge) * 1e15},
        {"net_charge_fc", (mean(up_charge) + mean(down_charge)) * 1e15},
        {"spur_dbc", 20 * std::log10(setup.kvco * ripple.amplitude / (2 * setup.fref))},
        {"lock_vctrl_v", ripple.mean},
        {"lock_cycles", double(offset.size())},
    };
}

const std::set<std::string>& lock_options()
{
    static const std::set<std::string> names{"ref",  "fb",    "up",    "upb",  "dn",   "dnb",
                                             "current", "vctrl", "level", "from", "fref", "kvco"};
    return names;
}

Figures lock_command(const std::string& file, const std::function<std::string(const std::string&)>& option)
{
    auto number = [&](const std::string& name) {
        auto value = to_number(option(name));
        if (!value)
            throw MeasureError("--" + name + " needs a number, not " + option(name));
        return *value;
    };
    LockSetup setup{number("level"), number("from"), number("fref"), number("kvco")};

    WaveTable table(file);
    LockRun run{table.signal(option("ref")), table.signal(option("fb")),  table.signal(option("up")),
                table.signal(option("upb")), table.signal(option("dn")),  table.signal(option("dnb")),
                table.signal(option("current")), table.signal(option("vctrl"))};
    return measure_lock(run, setup);
}

}  // namespace sokmeas
