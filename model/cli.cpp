#include "model/cli.hpp"

#include "model/bench.hpp"
#include "model/jitter.hpp"
#include "model/linear.hpp"
#include "model/response.hpp"
#include "model/tables.hpp"

#include <cstdio>
#include <functional>
#include <map>
#include <ostream>
#include <set>

namespace sokmodel {

namespace {

class Options {
public:
    Options(const std::vector<std::string>& words, const std::set<std::string>& valued)
    {
        for (std::size_t i = 0; i < words.size(); ++i) {
            const auto& word = words[i];
            if (word.rfind("--", 0) != 0)
                throw ModelError("unexpected argument " + word);
            auto name = word.substr(2);
            if (values_.count(name))
                throw ModelError(word + " is given twice");
            if (!valued.count(name))
                throw ModelError("unknown option " + word);
            if (i + 1 == words.size())
                throw ModelError(word + " needs a value");
            values_[name] = words[++i];
        }
    }

    bool has(const std::string& name) const { return values_.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw ModelError("--" + name + " is required");
        return found->second;
    }

    double number(const std::string& name) const { return to_number(text(name), "--" + name); }

private:
    std::map<std::string, std::string> values_;
};

std::string line(const std::string& name, double value)
{
    char text[80];
    std::snprintf(text, sizeof text, "%s = %.6g\n", name.c_str(), value);
    return text;
}

std::string print_margin(const Margin& result)
{
    return line("bw_mhz", result.bw_hz / 1e6) + line("pm_deg", result.pm_deg);
}

std::string linear(const Options& options)
{
    if (options.has("corner")) {
        for (const char* name : {"icp", "kvco", "n", "r2", "c1", "c2", "r3", "c3", "fref"})
            if (options.has(name))
                throw ModelError(std::string("--") + name + " cannot be given with --corner");
        auto corner = read_corner(options.text("corner"));
        auto point = operating_point(corner);
        auto result = margin(loop_gain(corner, point));
        return print_margin(result) + line("code", point.code) + line("vctrl_v", point.vctrl_v)
               + line("kvco_mhz_v", point.kvco_hz_v / 1e6) + line("icp_ua", point.icp_a * 1e6);
    }
    LoopGain loop{options.number("icp"), options.number("kvco"), options.number("n"),  options.number("r2"),
                  options.number("c1"),  options.number("c2"),   options.number("r3"), options.number("c3"),
                  options.number("fref")};
    return print_margin(margin(loop));
}

std::string step(const Options& options)
{
    auto corner = read_corner(options.text("corner"));
    double code = options.number("code");
    if (code != static_cast<int>(code))
        throw ModelError("--code must be a whole number");
    auto rows = phase_step(corner, static_cast<int>(code), options.number("vstart"), options.number("step-s"),
                           options.number("at-s"), options.number("length-s"));
    std::string text = "# time_s base_v step_v\n";
    char row[120];
    for (const auto& entry : rows) {
        std::snprintf(row, sizeof row, "%.6e %.9f %.9f\n", entry.time_s, entry.base_v, entry.step_v);
        text += row;
    }
    return text;
}

std::string cold(const Options& options)
{
    auto corner = read_corner(options.text("corner"));
    auto result = cold_start(corner, options.has("trace") ? options.text("trace") : "");
    if (!result.locked)
        throw ModelError("no lock within " + std::to_string(result.limit_s * 1e6) + " us of reset");
    return line("cold_lock_us", result.lock_s * 1e6) + line("code", result.code);
}

// The figures are estimates from simulated device noise, so the output says so above them.
std::string estimate(const Options& options)
{
    auto folder = options.text("corner");
    auto spectrum = options.text("spectrum");
    auto corner = read_corner(folder);
    auto noise = read_noise(folder + "/noise.txt");
    auto filter = read_filter_noise(folder + "/filter_noise.txt");
    PhaseNoise spectra(loop_gain(corner, operating_point(corner)), noise, filter);
    auto result = jitter(spectra);
    write_spectrum(spectrum, spectra, "sokmodel jitter on " + folder);

    std::string text = "# estimated rms jitter of the lane outputs, 10 kHz to 62.5 MHz, reference taken as noiseless\n";
    text += line("jitter_ps", result.total_s * 1e12);
    for (int source = 0; source < sources; ++source)
        text += line(std::string("jitter_") + source_names[source] + "_ps", result.source_s[source] * 1e12);
    return text;
}

struct Subcommand {
    std::set<std::string> valued;
    std::function<std::string(const Options&)> action;
};

const std::map<std::string, Subcommand>& subcommands()
{
    static const std::map<std::string, Subcommand> table{
        {"linear", {{"icp", "kvco", "n", "r2", "c1", "c2", "r3", "c3", "fref", "corner"}, linear}},
        {"step", {{"corner", "code", "vstart", "step-s", "at-s", "length-s"}, step}},
        {"cold", {{"corner", "trace"}, cold}},
        {"jitter", {{"corner", "spectrum"}, estimate}},
    };
    return table;
}

}  // namespace

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    std::string context;
    try {
        if (args.empty())
            throw ModelError("usage: sokmodel linear|step|cold|jitter|logic OPTIONS");
        context = args.front() + ": ";
        if (args.front() == "logic") {
            Options options({args.begin() + 1, args.end()}, {"cases"});
            return logic_bench(options.text("cases"), out, err);
        }
        auto found = subcommands().find(args.front());
        if (found == subcommands().end())
            throw ModelError("unknown subcommand " + args.front());
        Options options({args.begin() + 1, args.end()}, found->second.valued);
        out << found->second.action(options);
        return 0;
    } catch (const std::exception& error) {
        err << "sokmodel: " << context << error.what() << '\n';
        return 2;
    }
}

}  // namespace sokmodel
