#include "measure/cli.hpp"

#include "measure/clock.hpp"
#include "measure/cpu.hpp"
#include "measure/figures.hpp"
#include "measure/fits.hpp"
#include "measure/lock.hpp"
#include "measure/loopnoise.hpp"
#include "measure/signal.hpp"
#include "measure/table.hpp"
#include "measure/offset.hpp"
#include "measure/oscnoise.hpp"
#include "measure/quad.hpp"
#include "measure/start.hpp"
#include "measure/response.hpp"
#include "measure/tank.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <set>

namespace sokmeas {

namespace {

class Options {
public:
    Options(const std::vector<std::string>& words, const std::set<std::string>& valued,
            const std::set<std::string>& flags)
    {
        for (std::size_t i = 0; i < words.size(); ++i) {
            const auto& word = words[i];
            if (word.rfind("--", 0) != 0) {
                positional.push_back(word);
                continue;
            }
            auto name = word.substr(2);
            if (has(name) && !repeatable.count(name))
                throw MeasureError(word + " is given twice");
            if (flags.count(name))
                flags_.insert(name);
            else if (!valued.count(name))
                throw MeasureError("unknown option " + word);
            else if (i + 1 == words.size())
                throw MeasureError(word + " needs a value");
            else
                values_[name].push_back(words[++i]);
        }
    }

    bool has(const std::string& name) const { return values_.count(name) || flags_.count(name); }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw MeasureError("--" + name + " is required");
        return found->second.front();
    }

    const std::vector<std::string>& texts(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw MeasureError("--" + name + " is required");
        return found->second;
    }

    double number(const std::string& name) const
    {
        auto value = to_number(text(name));
        if (!value)
            throw MeasureError("--" + name + " needs a number, not " + text(name));
        return *value;
    }

    const std::string& file() const
    {
        if (positional.size() != 1)
            throw MeasureError("one input file expected, found " + std::to_string(positional.size()));
        return positional.front();
    }

    std::vector<std::string> positional;

private:
    inline static const std::set<std::string> repeatable{"lane", "stage", "node", "point", "path", "span"};

    std::map<std::string, std::vector<std::string>> values_;
    std::set<std::string> flags_;
};

std::string print(const Figures& figures)
{
    std::string text;
    for (const auto& item : figures) {
        if (!std::isfinite(item.value))
            throw MeasureError(item.name + " is not finite");
        char value[32];
        std::snprintf(value, sizeof value, "%.10g", item.value);
        text += item.name + " = " + value + "\n";
    }
    return text;
}

bool is_word(const std::string& text)
{
    return !text.empty()
           && std::all_of(text.begin(), text.end(), [](unsigned char c) { return std::isalnum(c) || c == '_'; });
}

// SUBCOMMANDS

std::string freq_command(const Options& options)
{
    auto signal = options.text("signal");
    bool differential = options.has("minus");
    if (differential == options.has("level"))
        throw MeasureError("give either --minus or --level");
    double level = differential ? 0 : options.number("level");
    double from = options.number("from");
    double to = options.has("to") ? options.number("to") : std::numeric_limits<double>::infinity();

    WaveTable table(options.file());
    auto wave = differential ? table.difference(signal, options.text("minus")) : table.signal(signal);
    auto edges = crossings_between(wave, level, Slope::rising, from, to);
    return print(measure_freq(edges));
}

std::string edges_command(const Options& options)
{
    auto signal = options.text("signal");
    double level = options.number("level");
    double from = options.number("from");
    auto slope = options.has("falling") ? Slope::falling : Slope::rising;

    WaveTable table(options.file());
    auto edges = crossings(table.signal(signal), level, slope, from);
    if (edges.empty())
        throw MeasureError("no edge after " + show(from) + " s");

    std::string text;
    for (double edge : edges) {
        char line[48];
        std::snprintf(line, sizeof line, "edge = %.12e\n", edge);
        text += line;
    }
    return text;
}

std::string count_command(const Options& options)
{
    auto osc = options.text("osc");
    auto minus = options.text("minus");
    auto fb = options.text("fb");
    double level = options.number("level");
    double from = options.number("from");

    WaveTable table(options.file());
    auto osc_edges = crossings(table.difference(osc, minus), 0, Slope::rising, from);
    auto fb_edges = crossings(table.signal(fb), level, Slope::rising, from);
    return print(measure_count(osc_edges, fb_edges));
}

std::string settle_command(const Options& options)
{
    auto ref = options.text("ref");
    auto fb = options.text("fb");
    auto vctrl = options.text("vctrl");
    double level = options.number("level");
    SettleSetup setup{options.number("fref"), options.number("kvco"), options.number("window"), options.number("band")};

    WaveTable table(options.file());
    auto ref_edges = crossings(table.signal(ref), level, Slope::rising);
    auto fb_edges = crossings(table.signal(fb), level, Slope::rising);
    return print(measure_settle(ref_edges, fb_edges, table.signal(vctrl), setup));
}

// Without the search's target and landing, only the bank's range is measured, from the window ends.
std::string tuning_command(const Options& options)
{
    double vdd = options.number("vdd");
    if (!options.has("target") && !options.has("landing"))
        return print(measure_bank(read_rows(options.file(), 3), vdd));
    double target = options.number("target");
    double landing = options.number("landing");
    return print(measure_tuning(read_rows(options.file(), 3), vdd, target, landing));
}

std::string solve_command(const Options& options)
{
    double target = options.number("target");
    return print(measure_solve(read_rows(options.file(), 2), target));
}

std::string cycles_command(const Options& options)
{
    if (!options.positional.empty())
        throw MeasureError("unexpected argument " + options.positional.front());
    auto ref = options.text("ref");
    auto fb = options.text("fb");
    auto vctrl = options.text("vctrl");
    double level = options.number("level");
    double from = options.number("from");

    auto load = [&](const std::string& option) {
        WaveTable table(options.text(option));
        return LoopRun{table.signal(ref), table.signal(fb), table.signal(vctrl)};
    };
    auto base = load("base");
    auto lead = load("lead");
    auto lag = load("lag");
    return print(measure_cycles(base, lead, lag, level, from));
}

std::string mean_command(const Options& options)
{
    double from = options.number("from");
    double to = options.number("to");
    WaveTable table(options.file());
    return print(measure_mean(table.signal(options.text("signal")), from, to));
}

std::string power_command(const Options& options)
{
    double vdd = options.number("vdd");
    double from = options.number("from");
    double to = options.number("to");
    if (options.positional.size() < 2)
        throw MeasureError("a file and at least one COLUMN=NAME expected");

    std::vector<std::pair<std::string, std::string>> columns;
    for (auto word = options.positional.begin() + 1; word != options.positional.end(); ++word) {
        auto split = word->rfind('=');
        if (split == std::string::npos || split == 0 || !is_word(word->substr(split + 1)))
            throw MeasureError("bad supply " + *word + ", COLUMN=NAME expected");
        auto name = word->substr(split + 1);
        if (name == "power")
            throw MeasureError("the supply name power is taken by the total");
        for (const auto& column : columns)
            if (column.second == name)
                throw MeasureError("supply name " + name + " is given twice");
        columns.emplace_back(word->substr(0, split), name);
    }

    WaveTable table(options.positional.front());
    std::vector<Supply> supplies;
    for (const auto& [column, name] : columns)
        supplies.push_back({name, table.signal(column)});
    return print(measure_power(supplies, vdd, from, to));
}

std::string tank_command(const Options& options)
{
    WaveTable table(options.file());
    return print(measure_tank(table.signal(options.text("plus")), table.signal(options.text("minus")),
                              options.number("from"), options.number("to")));
}

std::string phase_command(const Options& options)
{
    WaveTable table(options.file());
    return print(measure_phase(table.signal(options.text("plus")), table.signal(options.text("minus")),
                               table.signal(options.text("signal")), options.number("from"), options.number("to")));
}

std::string response_command(const Options& options)
{
    if (!options.positional.empty())
        throw MeasureError("unexpected argument " + options.positional.front());
    double level = options.number("level");
    auto index = options.number("index");
    if (index != std::floor(index) || index < 0)
        throw MeasureError("--index must be a whole number from 0");
    double count = options.has("edges") ? options.number("edges") : 0;
    if (count != std::floor(count) || count < 0 || (options.has("edges") && count < 1))
        throw MeasureError("--edges must be a whole number from 1");

    // The model prints one row for each reference period from its time zero, where its REF edge 0 lies.
    std::vector<double> model;
    if (options.has("model")) {
        auto rows = read_rows(options.text("model"), 3);
        for (std::size_t k = std::size_t(index); k < rows.size(); ++k)
            model.push_back(rows[k][2] - rows[k][1]);
        if (model.empty())
            throw MeasureError("the model has no period after REF edge " + show(index));
    }

    WaveTable base(options.text("base"));
    WaveTable step(options.text("step"));
    StepRuns runs{base.signal(options.text("ref")), base.signal(options.text("vctrl")),
                  step.signal(options.text("vctrl"))};
    auto transistors = step_response(runs, level, int(index), int(count));
    auto edges = step_edges(runs, level, int(count));
    double period = (edges.back() - edges.front()) / double(edges.size() - 1);

    return print(measure_response(transistors, model, period));
}

// pump_edges_command: a pump measure on the REF and FB rising edges and the pump current of one run
template <typename Measure>
std::string pump_edges_command(const Options& options, Measure measure)
{
    double level = options.number("level");
    WaveTable table(options.file());
    return print(measure(crossings(table.signal(options.text("ref")), level, Slope::rising),
                         crossings(table.signal(options.text("fb")), level, Slope::rising),
                         table.signal(options.text("current"))));
}

std::string pulses_command(const Options& options)
{
    return pump_edges_command(options, measure_pulses);
}

std::string offset_command(const Options& options)
{
    return pump_edges_command(options, measure_offset);
}

std::string isf_command(const Options& options)
{
    if (!options.positional.empty())
        throw MeasureError("unexpected argument " + options.positional.front());
    auto plus = options.text("plus");
    auto minus = options.text("minus");
    auto kicks = read_kicks(options.text("kicks"));
    WaveTable kicked(options.text("kicked"));
    WaveTable reference(options.text("reference"));
    auto isf = measure_isf({kicked.difference(plus, minus), reference.difference(plus, minus),
                            kicked.signal(options.text("current"))},
                           kicks);

    auto text = print(isf.figures);
    std::ofstream table(options.text("table"));
    table << "# phase_rad gamma\n";
    for (const auto& point : isf.points) {
        char line[64];
        std::snprintf(line, sizeof line, "%.9g %.9g\n", point.phase, point.gamma);
        table << line;
    }
    if (!table.flush())
        throw MeasureError("cannot write " + options.text("table"));
    return text;
}

std::string points_command(const Options& options)
{
    auto count = options.number("count");
    if (count != std::floor(count))
        throw MeasureError("--count must be a whole number");
    WaveTable table(options.file());
    std::vector<Signal> signals;
    std::string text = "# phase_rad";
    for (const auto& name : options.texts("node")) {
        signals.push_back(table.signal(name));
        text += " " + name;
    }
    text += "\n";
    for (const auto& row : bias_points(table.difference(options.text("plus"), options.text("minus")), signals,
                                       options.number("from"), int(count))) {
        for (std::size_t i = 0; i < row.size(); ++i) {
            char value[32];
            std::snprintf(value, sizeof value, i ? " %.9g" : "%.9g", row[i]);
            text += value;
        }
        text += "\n";
    }
    return text;
}

std::string phasenoise_command(const Options& options)
{
    if (!options.positional.empty())
        throw MeasureError("unexpected argument " + options.positional.front());
    std::vector<std::string> probes;
    std::vector<NoisePath> paths;
    if (options.has("path"))
        for (const auto& word : options.texts("path")) {
            auto split = word.find('=');
            if (split == std::string::npos || split == 0 || split + 1 == word.size())
                throw MeasureError("bad path " + word + ", PREFIX=PROBE expected");
            paths.push_back({word.substr(0, split), word.substr(split + 1)});
            if (std::find(probes.begin(), probes.end(), paths.back().probe) == probes.end())
                probes.push_back(paths.back().probe);
        }
    std::vector<IsfPoint> isf;
    for (const auto& row : read_rows(options.text("isf"), 2))
        isf.push_back({row[0], row[1]});
    for (std::size_t k = 0; k < isf.size(); ++k)
        if (isf[k].phase < 0 || isf[k].phase >= 2 * 3.14159265358979323846 || (k && isf[k].phase < isf[k - 1].phase))
            throw MeasureError(options.text("isf") + ": phases must rise within one cycle");

    std::vector<BiasPoint> points;
    for (const auto& prefix : options.texts("point"))
        points.push_back(read_bias_point(prefix, probes));
    NoiseSetup setup{options.number("freq"), options.number("qmax"), options.number("swing"),
                     options.number("temperature"), options.has("pushing") ? options.number("pushing") : 0};
    auto coil = WaveTable(options.text("coil"), "frequency").signal("onoise_spectrum");
    return print(phase_noise(isf, points, coil, paths, setup));
}

// Without --band every period from --from counts.
std::string quad_command(const Options& options)
{
    Settling settling;
    if (options.has("band"))
        settling.band = options.number("band");
    if (options.has("periods")) {
        auto periods = options.number("periods");
        if (periods != std::floor(periods) || !(std::abs(periods) < 1e6))
            throw MeasureError("--periods must be a whole number");
        settling.periods = int(periods);
    }
    return quad_text(options.file(), options.texts("lane"), options.number("vdd"), options.number("from"),
                     options.number("to"), settling);
}

// The servo is optional, but its three options go together.
std::string start_command(const Options& options)
{
    std::optional<ServoColumns> servo;
    if (options.has("servo") || options.has("servo-minus") || options.has("servo-band"))
        servo = ServoColumns{options.text("servo"), options.text("servo-minus"), options.number("servo-band")};
    return start_text(options.file(), options.text("plus"), options.text("minus"), options.texts("lane"),
                      options.number("vdd"), options.texts("span"), servo);
}

struct Subcommand {
    std::set<std::string> valued;
    std::set<std::string> flags;
    std::function<std::string(const Options&)> action;
};

const std::map<std::string, Subcommand>& subcommands()
{
    static const std::map<std::string, Subcommand> table{
        {"freq", {{"signal", "minus", "level", "from", "to"}, {}, freq_command}},
        {"edges", {{"signal", "level", "from"}, {"falling"}, edges_command}},
        {"clock", {{"signal", "level", "from", "to", "vdd"}, {}, [](const Options& o) { return clock_text(o.file(), o.text("signal"), o.number("level"), o.number("from"), o.has("to") ? o.number("to") : std::numeric_limits<double>::infinity(), o.has("vdd") ? std::optional<double>(o.number("vdd")) : std::nullopt); }}},
        {"divide", {{"clock", "minus", "out", "level", "ratio", "from"}, {}, [](const Options& o) { return divide_text(o.file(), o.text("clock"), o.has("minus") ? o.text("minus") : "", o.text("out"), o.number("level"), o.number("ratio"), o.number("from")); }}},
        {"lag", {{"first", "second", "level", "from", "to"}, {}, [](const Options& o) { return lag_text(o.file(), o.text("first"), o.text("second"), o.number("level"), o.number("from"), o.has("to") ? o.number("to") : std::numeric_limits<double>::infinity()); }}},
        {"count", {{"osc", "minus", "fb", "level", "from"}, {}, count_command}},
        {"settle", {{"ref", "fb", "level", "vctrl", "fref", "kvco", "window", "band"}, {}, settle_command}},
        {"tuning", {{"vdd", "target", "landing"}, {}, tuning_command}},
        {"solve", {{"target"}, {}, solve_command}},
        {"cycles", {{"base", "lead", "lag", "ref", "fb", "vctrl", "level", "from"}, {}, cycles_command}},
        {"mean", {{"signal", "from", "to"}, {}, mean_command}},
        {"power", {{"vdd", "from", "to"}, {}, power_command}},
        {"tank", {{"plus", "minus", "from", "to"}, {}, tank_command}},
        {"phase", {{"plus", "minus", "signal", "from", "to"}, {}, phase_command}},
        {"response", {{"base", "step", "model", "ref", "vctrl", "level", "index", "edges"}, {}, response_command}},
        {"offset", {{"ref", "fb", "current", "level"}, {}, offset_command}},
        {"pulses", {{"ref", "fb", "current", "level"}, {}, pulses_command}},
        {"isf", {{"kicked", "reference", "plus", "minus", "current", "kicks", "table"}, {}, isf_command}},
        {"points", {{"plus", "minus", "from", "count", "node"}, {}, points_command}},
        {"phasenoise", {{"isf", "coil", "point", "path", "freq", "qmax", "swing", "temperature", "pushing"}, {}, phasenoise_command}},
        {"quad", {{"vdd", "from", "to", "lane", "band", "periods"}, {}, quad_command}},
        {"skew", {{"first", "second", "level", "from", "to"}, {}, [](const Options& o) { return skew_text(o.file(), o.text("first"), o.text("second"), o.number("level"), o.number("from"), o.number("to")); }}},
        {"start", {{"plus", "minus", "vdd", "lane", "span", "servo", "servo-minus", "servo-band"}, {}, start_command}},
        {"pump", {{"up", "down"}, {}, pump_command<Options>}},
        {"hold", {{}, {}, hold_command<Options>}},
        {"port", {{"voltage", "current", "from", "step", "settle"}, {}, port_command<Options>}},
        {"pfd", {{"up", "down", "level", "from"}, {"up-low"}, pfd_command<Options>}},
        {"filter", {{}, {}, filter_command<Options>}},
        {"corner", {{}, {}, corner_command<Options>}},
        {"pumpnoise", {{"column", "from", "to", "on", "fref"}, {}, pumpnoise_command<Options>}},
        {"density", {{"column", "from", "to", "per-decade"}, {}, density_command<Options>}},
        {"edgenoise", {{"vdd", "from", "to", "band-from", "band-to", "stage"}, {}, edgenoise_command<Options>}},
        {"cpu", {{}, {}, [](const Options& o) { return cpu_text(o.positional); }}},
        {"lock", {lock_options(), {}, [](const Options& o) { return print(lock_command(o.file(), [&](const std::string& name) { return o.text(name); })); }}},
    };
    return table;
}

}  // namespace

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    std::string context;
    try {
        if (args.empty())
            throw MeasureError("usage: sokmeas freq|edges|lag|count|settle|tuning|solve|cycles|mean|power|tank|phase|response|offset|pulses|quad|skew|isf|points|phasenoise|cpu ARGUMENTS");
        auto found = subcommands().find(args.front());
        if (found == subcommands().end())
            throw MeasureError("unknown subcommand " + args.front());

        context = args.front() + ": ";
        Options options({args.begin() + 1, args.end()}, found->second.valued, found->second.flags);
        out << found->second.action(options);
        return 0;
    } catch (const std::exception& error) {
        err << "sokmeas: " << context << error.what() << '\n';
        return 2;
    }
}

}  // namespace sokmeas
