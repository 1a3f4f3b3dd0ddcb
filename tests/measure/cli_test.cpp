#include "check.hpp"
#include "synth.hpp"

#include "measure/cli.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

using synth::pi;

namespace {

struct Outcome {
    int status;
    std::string out;
    std::string err;
};

Outcome call(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    int status = sokmeas::run(args, out, err);
    return {status, out.str(), err.str()};
}

// Values of every line "name = value" on stdout
std::vector<double> printed(const Outcome& outcome, const std::string& name)
{
    std::vector<double> values;
    std::istringstream lines(outcome.out);
    std::string line;
    while (std::getline(lines, line)) {
        auto equals = line.find(" = ");
        if (line.substr(0, equals) == name)
            values.push_back(std::stod(line.substr(equals + 3)));
    }
    return values;
}

double single(const Outcome& outcome, const std::string& name)
{
    auto values = printed(outcome, name);
    check::that(outcome.status == 0, name + ": status 0, message " + outcome.err);
    check::that(values.size() == 1, name + " printed once");
    return values.empty() ? NAN : values.front();
}

void expect_failure(const std::vector<std::string>& args, const std::string& what)
{
    auto outcome = call(args);
    check::that(outcome.status == 2, what + ": status 2");
    check::that(outcome.out.empty(), what + ": nothing on stdout");
    check::that(outcome.err.rfind("sokmeas: ", 0) == 0, what + ": message starts with sokmeas:");
    check::that(outcome.err.find('\n') + 1 == outcome.err.size(), what + ": one-line message");
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream(path) << text;
}

std::vector<double> clock_edges(double first, double period, int count)
{
    std::vector<double> edges;
    for (int k = 0; k < count; ++k)
        edges.push_back(first + k * period);
    return edges;
}

// SUBCOMMANDS

void freq_and_edges()
{
    // 4 GHz until 20 ns, then 2 GHz with continuous phase
    auto times = synth::sample_times(0, 40e-9, 3e-12, 5e-12);
    auto phase = [](double t) { return 2 * pi * (t < 20e-9 ? 4e9 * t : 80 + 2e9 * (t - 20e-9)); };
    auto outp = synth::sample(times, [&](double t) { return 0.9 + 0.4 * std::sin(phase(t)); });
    auto outn = synth::sample(times, [&](double t) { return 0.9 - 0.4 * std::sin(phase(t)); });
    auto ref_rising = clock_edges(2e-9, 8e-9, 4);
    auto ref = synth::sample(times, [&](double t) { return 1.8 * synth::clock(t, ref_rising, 3e-9, 100e-12); });
    synth::write_table("cli_wave.txt", {"v(xvco.outp)", "v(xvco.outn)", "v(ref)"}, {outp, outn, ref});

    auto fast = call({"freq", "cli_wave.txt", "--signal", "v(xvco.outp)", "--minus", "v(xvco.outn)", "--from", "1e-9",
                      "--to", "19e-9"});
    check::near(single(fast, "freq_hz"), 4e9, 4e4, "freq to 19 ns");
    auto slow = call({"freq", "cli_wave.txt", "--signal", "v(xvco.outp)", "--level", "0.9", "--from", "21e-9"});
    check::near(single(slow, "freq_hz"), 2e9, 2e4, "freq from 21 ns");

    auto rising = call({"edges", "cli_wave.txt", "--signal", "v(ref)", "--level", "0.9", "--from", "5e-9"});
    auto times_up = printed(rising, "edge");
    check::that(times_up.size() == 3, "three rising edges after 5 ns");
    for (std::size_t k = 0; k < times_up.size(); ++k)
        check::near(times_up[k], ref_rising[k + 1], 0.1e-12, "rising edge " + std::to_string(k));
    auto first_line = rising.out.substr(0, rising.out.find('\n'));
    check::that(first_line.size() == 25 && first_line[8] == '.' && first_line.substr(21, 2) == "e-", "edge format");

    auto falling = call({"edges", "cli_wave.txt", "--signal", "v(ref)", "--level", "0.9", "--from", "0", "--falling"});
    auto times_down = printed(falling, "edge");
    check::that(times_down.size() == 4, "four falling edges");
    for (std::size_t k = 0; k < times_down.size(); ++k)
        check::near(times_down[k], ref_rising[k] + 3e-9, 0.1e-12, "falling edge " + std::to_string(k));

    expect_failure({"freq", "cli_wave.txt", "--signal", "v(xvco.outp)", "--level", "0.9", "--from", "39.2e-9"},
                   "freq with two edges");
    expect_failure({"freq", "cli_wave.txt", "--signal", "v(xvco.outp)", "--minus", "v(xvco.outn)", "--level", "0",
                    "--from", "0"},
                   "freq with --minus and --level");
    expect_failure({"freq", "cli_wave.txt", "--signal", "v(xvco.outp)", "--from", "0"}, "freq without a level");
    expect_failure({"edges", "cli_wave.txt", "--signal", "v(ref)", "--level", "0.9", "--from", "30e-9"},
                   "edges with none after from");
    expect_failure({"edges", "cli_wave.txt", "--signal", "v(ref)", "--level", "0.9", "--from", "0", "--falling", "1"},
                   "edges with an extra argument");
}

void count()
{
    const double period = 0.25e-9;
    auto times = synth::sample_times(0, 120 * period, period / 70, period / 50);
    auto outp = synth::sample(times, [&](double t) { return 0.9 + 0.3 * std::sin(2 * pi * t / period); });
    auto outn = synth::sample(times, [&](double t) { return 0.9 - 0.3 * std::sin(2 * pi * t / period); });
    auto fb_rising = clock_edges(10 * period + 1e-12, 32 * period, 4);
    auto fb = synth::sample(times, [&](double t) { return 1.8 * synth::clock(t, fb_rising, 4e-9, 50e-12); });
    synth::write_table("cli_count.txt", {"v(outp)", "v(outn)", "v(fb)"}, {outp, outn, fb});

    auto outcome = call({"count", "cli_count.txt", "--osc", "v(outp)", "--minus", "v(outn)", "--fb", "v(fb)", "--level",
                         "0.9", "--from", "0"});
    check::that(outcome.out == "count = 32\ncount = 32\ncount = 32\n", "count output: " + outcome.out);

    expect_failure({"count", "cli_count.txt", "--osc", "v(outp)", "--minus", "v(outn)", "--fb", "v(fb)", "--level",
                    "0.9", "--from", "20e-9"},
                   "count with one FB edge");
}

void settle()
{
    auto ref_rising = clock_edges(10e-9, 8e-9, 30);
    std::vector<double> fb_rising;
    for (int k = 0; k < 30; ++k)
        fb_rising.push_back(ref_rising[k] + (k < 10 ? 200e-12 * std::pow(0.5, k) : (k % 2 ? 3e-12 : -5e-12)));
    double end = ref_rising.back() + 4e-9;
    auto times = synth::sample_times(0, end, 30e-12, 50e-12);
    auto ref = synth::sample(times, [&](double t) { return 1.8 * synth::clock(t, ref_rising, 4e-9, 100e-12); });
    auto fb = synth::sample(times, [&](double t) { return 1.8 * synth::clock(t, fb_rising, 4e-9, 100e-12); });
    auto vctrl = synth::sample(times, [&](double t) { return 0.85 + 2e-3 * std::cos(2 * pi * 125e6 * t); });
    synth::write_table("cli_settle.txt", {"v(xpll.ref)", "v(xpll.fb)", "v(xpll.vctrl)"}, {ref, fb, vctrl});

    std::vector<std::string> args{"settle", "cli_settle.txt", "--ref", "v(xpll.ref)", "--fb", "v(xpll.fb)", "--level",
                                  "0.9", "--vctrl", "v(xpll.vctrl)", "--fref", "125e6", "--kvco", "150e6", "--window",
                                  "80e-9", "--band", "10e-12"};
    auto outcome = call(args);
    check::near(single(outcome, "hold_error_ps"), 5, 0.01, "cli hold_error_ps");
    check::near(single(outcome, "offset_ps"), -1, 0.01, "cli offset_ps");
    check::near(single(outcome, "lock_us"), ref_rising[5] * 1e6, 1e-9, "cli lock_us");
    check::near(single(outcome, "spur_dbc"), 20 * std::log10(150e6 * 2e-3 / 250e6), 0.1, "cli spur_dbc");
    check::near(single(outcome, "vctrl_v"), 0.85, 1e-5, "cli vctrl_v");

    args[args.size() - 1] = "2e-12";
    auto open = call(args);
    check::that(open.status == 0, "settle with the last error outside the band: status 0");
    check::near(single(open, "hold_error_ps"), 5, 0.01, "settle with the last error outside the band: hold_error_ps");
    check::that(open.out.find("lock_us") == std::string::npos, "settle with the last error outside the band: no lock_us");
    args[args.size() - 1] = "-1e-12";
    expect_failure(args, "settle with a negative band");
}

void tables()
{
    std::string text = "# code vctrl freq_hz\n";
    for (int c = 0; c < 16; ++c) {
        double low = 4.40e9 - 40e6 * c;
        for (double v : {0.4, 0.9, 1.4})
            text += std::to_string(c) + " " + std::to_string(v) + " " + std::to_string(low + 100e6 * (v - 0.4)) + "\n";
    }
    write_text("cli_tuning.txt", text);
    auto tuning = call({"tuning", "cli_tuning.txt", "--vdd", "1.8", "--target", "4.0e9", "--landing", "40e6"});
    check::near(single(tuning, "fmin_ghz"), 3.80, 1e-9, "cli fmin_ghz");
    check::near(single(tuning, "fmax_ghz"), 4.50, 1e-9, "cli fmax_ghz");
    check::near(single(tuning, "overlap_mhz"), 60, 1e-6, "cli overlap_mhz");
    check::near(single(tuning, "code"), 11, 0, "cli code");
    check::near(single(tuning, "vctrl_lock_v"), 0.8, 1e-9, "cli vctrl_lock_v");
    check::near(single(tuning, "kvco_low_mhz_v"), 100, 1e-6, "cli kvco_low_mhz_v");
    check::near(single(tuning, "kvco_high_mhz_v"), 100, 1e-6, "cli kvco_high_mhz_v");
    check::that(tuning.out.find("code = 11\n") != std::string::npos, "code printed as an integer");

    // Window ends only
    std::string ends;
    for (int c = 0; c < 16; ++c) {
        double low = 4.40e9 - 40e6 * c;
        for (double v : {0.4, 1.4})
            ends += std::to_string(c) + " " + std::to_string(v) + " " + std::to_string(low + 100e6 * (v - 0.4)) + "\n";
    }
    write_text("cli_bank.txt", ends);
    auto bank = call({"tuning", "cli_bank.txt", "--vdd", "1.8"});
    check::near(single(bank, "fmin_ghz"), 3.80, 1e-9, "cli bank fmin_ghz");
    check::near(single(bank, "fmax_ghz"), 4.50, 1e-9, "cli bank fmax_ghz");
    check::near(single(bank, "overlap_mhz"), 60, 1e-6, "cli bank overlap_mhz");
    check::that(bank.out.find("code") == std::string::npos, "cli bank prints no searched code");
    expect_failure({"tuning", "cli_bank.txt", "--vdd", "1.8", "--target", "4.0e9", "--landing", "40e6"},
                   "tuning search with no vdd/2 rows");
    expect_failure({"tuning", "cli_tuning.txt", "--vdd", "1.8", "--target", "4.0e9"}, "tuning target without landing");
    expect_failure({"tuning", "cli_tuning.txt", "--vdd", "1.8", "--landing", "40e6"}, "tuning landing without target");
    expect_failure({"tuning", "cli_bank.txt"}, "tuning without vdd");

    write_text("cli_solve.txt", "0.4 3.9e9\n\n# middle\n0.9 4.0e9\n1.4 4.2e9\n");
    check::near(single(call({"solve", "cli_solve.txt", "--target", "4.05e9"}), "vctrl_v"), 1.025, 1e-9, "cli solve");
    check::near(single(call({"solve", "cli_solve.txt", "--target", "4.05e9"}), "kvco_hz_v"), 4e8, 1e-9, "cli solve gain of the upper segment");
    check::near(single(call({"solve", "cli_solve.txt", "--target", "3.95e9"}), "kvco_hz_v"), 2e8, 1e-9, "cli solve gain of the lower segment");
    write_text("cli_solve_falling.txt", "0.4 4.2e9\n0.9 4.0e9\n1.4 3.9e9\n");
    check::near(single(call({"solve", "cli_solve_falling.txt", "--target", "4.05e9"}), "kvco_hz_v"), -4e8, 1e-9, "cli solve gain of a falling table");
    expect_failure({"solve", "cli_solve.txt", "--target", "4.05 GHz"}, "solve with a unit in the number");
    expect_failure({"solve", "cli_solve.txt", "--target", "nan"}, "solve with a NaN target");
}

void cycles()
{
    auto times = synth::sample_times(0, 100e-9, 5e-12, 10e-12);
    auto write_run = [&](const std::string& path, double shift, double ratio, double vctrl_end) {
        auto ref_rising = clock_edges(5e-9 + shift, 8e-9, 12);
        std::vector<double> fb_rising;
        for (int k = 0; k < 12; ++k)
            fb_rising.push_back(5e-9 + k * 8e-9 + shift * (1 - std::pow(ratio, k)));
        auto ref = synth::sample(times, [&](double t) { return 1.8 * synth::clock(t, ref_rising, 4e-9, 100e-12); });
        auto fb = synth::sample(times, [&](double t) { return 1.8 * synth::clock(t, fb_rising, 4e-9, 100e-12); });
        auto vctrl = synth::sample(times, [&](double t) { return 0.9 + vctrl_end * t / times.back(); });
        synth::write_table(path, {"v(ref)", "v(fb)", "v(vctrl)"}, {ref, fb, vctrl});
    };
    write_run("cli_base.txt", 0, 0, 0);
    write_run("cli_lead.txt", -30e-12, 0.7, 6e-3);
    write_run("cli_lag.txt", 30e-12, 0.7, -6e-3);

    std::vector<std::string> args{"cycles", "--base", "cli_base.txt", "--lead", "cli_lead.txt", "--lag", "cli_lag.txt",
                                  "--ref", "v(ref)", "--fb", "v(fb)", "--vctrl", "v(vctrl)", "--level", "0.9",
                                  "--from", "4e-9"};
    auto outcome = call(args);
    check::near(single(outcome, "drift_ps"), 0, 1e-3, "cli drift_ps");
    check::near(single(outcome, "lead_first_ps"), 30, 1e-3, "cli lead_first_ps");
    check::near(single(outcome, "lag_last_ps"), -30 * std::pow(0.7, 11), 1e-3, "cli lag_last_ps");
    // The 6 mV ramp averaged over the period before the last REF edge at 93 ns
    check::near(single(outcome, "lead_vctrl_mv"), 6 * (93e-9 - 4e-9) / times.back(), 1e-3, "cli lead_vctrl_mv");
    check::near(single(outcome, "correction"), 1, 0, "cli correction");

    std::swap(args[4], args[6]);
    check::near(single(call(args), "correction"), -1, 0, "cli correction with lead and lag swapped");
    args.push_back("cli_base.txt");
    expect_failure(args, "cycles with a positional file");
}

void power()
{
    auto times = synth::sample_times(0, 10e-9, 5e-12, 20e-12);
    auto core = synth::sample(times, [](double) { return -12e-3; });
    auto lanes = synth::sample(times, [](double t) { return -(8e-3 + 1e-3 * std::sin(2 * pi * 1e9 * t)); });
    synth::write_table("cli_power.txt", {"i(vdd)", "i(vddlane)"}, {core, lanes});

    auto outcome = call({"power", "cli_power.txt", "--vdd", "1.8", "--from", "1e-9", "--to", "9e-9", "i(vdd)=core",
                         "i(vddlane)=lanes"});
    check::near(single(outcome, "core_ma"), 12, 1e-9, "cli core_ma");
    check::near(single(outcome, "core_mw"), 21.6, 1e-9, "cli core_mw");
    check::near(single(outcome, "lanes_ma"), 8, 1e-4, "cli lanes_ma");
    check::near(single(outcome, "power_mw"), 1.8 * 20, 2e-4, "cli power_mw");
    check::that(outcome.out.rfind("core_ma = ", 0) == 0, "power figures in column order");

    expect_failure({"power", "cli_power.txt", "--vdd", "1.8", "--from", "1e-9", "--to", "9e-9"}, "power without columns");
    expect_failure({"power", "cli_power.txt", "--vdd", "1.8", "--from", "1e-9", "--to", "9e-9", "i(vdd)"},
                   "power column without a name");
    expect_failure({"power", "cli_power.txt", "--vdd", "1.8", "--from", "1e-9", "--to", "9e-9", "i(vdd)=core",
                    "i(vddlane)=core"},
                   "power name given twice");
    expect_failure({"power", "cli_power.txt", "--vdd", "1.8", "--from", "1e-9", "--to", "9e-9", "i(vdd)=power"},
                   "power name power");
    expect_failure({"power", "cli_power.txt", "--vdd", "1.8", "--from", "1e-9", "--to", "20e-9", "i(vdd)=core"},
                   "power window past the end");
}

void arguments()
{
    expect_failure({}, "no arguments");
    expect_failure({"frequency", "cli_solve.txt"}, "unknown subcommand");
    expect_failure({"solve", "cli_solve.txt", "--target", "4e9", "--vdd", "1.8"}, "unknown option");
    expect_failure({"solve", "cli_solve.txt", "--target"}, "option without a value");
    expect_failure({"solve", "cli_solve.txt"}, "missing option");
    expect_failure({"solve", "cli_solve.txt", "--target", "4e9", "--target", "4e9"}, "repeated option");
    expect_failure({"solve", "--target", "4e9"}, "no file");
    expect_failure({"solve", "cli_solve.txt", "cli_solve.txt", "--target", "4e9"}, "two files");
}

}  // namespace

void test_cli()
{
    freq_and_edges();
    count();
    settle();
    tables();
    cycles();
    power();
    arguments();
}
