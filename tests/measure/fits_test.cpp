#include "check.hpp"
#include "synth.hpp"

#include "measure/fits.hpp"

#include <complex>
#include <filesystem>
#include <fstream>
#include <map>

using namespace sokmeas;
using synth::pi;

namespace {

std::string folder(const std::string& name)
{
    auto path = std::filesystem::temp_directory_path() / ("sokmeas_fits_" + name);
    std::filesystem::remove_all(path);
    std::filesystem::create_directories(path);
    return path.string();
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream(path) << text;
}

// FILTER

struct Values {
    double r2, c1, c2, r3, c3;
};

std::vector<Response> response(const Values& v)
{
    std::vector<Response> sweep;
    for (double decade = 3; decade <= 9.0001; decade += 0.05) {
        double frequency = std::pow(10.0, decade);
        std::complex<double> s(0, 2 * pi * frequency);
        auto branch2 = 1.0 / (v.r2 + 1.0 / (s * v.c2));
        auto branch3 = 1.0 / (v.r3 + 1.0 / (s * v.c3));
        auto z = 1.0 / (s * v.c1 + branch2 + branch3);
        sweep.push_back({frequency, z, z / (1.0 + s * v.r3 * v.c3)});
    }
    return sweep;
}

void check_filter(const Values& v, const std::string& what)
{
    auto figures = measure_filter(response(v));
    check::near(figure(figures, "r2_ohm"), v.r2, v.r2 * 1e-4, what + " r2_ohm");
    check::near(figure(figures, "c1_f"), v.c1, v.c1 * 1e-4, what + " c1_f");
    check::near(figure(figures, "c2_f"), v.c2, v.c2 * 1e-4, what + " c2_f");
    check::near(figure(figures, "r3_ohm"), v.r3, v.r3 * 1e-4, what + " r3_ohm");
    check::near(figure(figures, "c3_f"), v.c3, v.c3 * 1e-4, what + " c3_f");
    check::that(figure(figures, "fit_error_pct") < 0.01, what + " fit error");
}

// PFD

sokmeas::Signal pulses(const std::vector<double>& times, double first, double width, bool low = false)
{
    std::vector<double> rising;
    for (int k = 0; k < 4; ++k)
        rising.push_back(first + 8e-9 * k);
    return synth::sample(times, [&](double time) {
        double level = 1.8 * synth::clock(time, rising, width, 30e-12);
        return low ? 1.8 - level : level;
    });
}

// PORT

struct Port {
    sokmeas::Signal voltage;
    sokmeas::Signal current;
};

// VCTRL steps from 0.85 to 0.95 V in 100 ps at 9 ns, the source charges the port and carries a
// large ripple at 8 GHz as the varactor wells do.
Port port(double capacitance, double ripple)
{
    auto times = synth::sample_times(0, 14e-9, 0.5e-12, 1.5e-12);
    auto ramp = [](double time) { return std::clamp((time - 9e-9) / 100e-12, 0.0, 1.0); };
    auto voltage = synth::sample(times, [&](double time) { return 0.85 + 0.1 * ramp(time); });
    auto current = synth::sample(times, [&](double time) {
        double charging = time > 9e-9 && time < 9.1e-9 ? capacitance * 0.1 / 100e-12 : 0;
        return -charging + ripple * std::sin(2 * pi * 8e9 * time);
    });
    return {voltage, current};
}

}  // namespace

void test_pump()
{
    Sweep up{{0.4, 0.9, 1.4}, {201e-6, 200e-6, 195e-6}};
    Sweep down{{0.4, 0.9, 1.4}, {-190e-6, -200e-6, -202e-6}};
    check::that(pump_table(up, down)
                    == "# vcp_v up_a down_a\n0.4 0.000201 0.00019\n0.9 0.0002 0.0002\n1.4 0.000195 0.000202\n",
                "pump table");

    // Swapped runs, unequal grids, a falling sweep, a single point
    check::fails([&] { pump_table(down, up); }, "up and down runs swapped");
    Sweep shifted{{0.4, 0.95, 1.4}, down.current};
    check::fails([&] { pump_table(up, shifted); }, "unequal VCP points");
    Sweep falling_up{{1.4, 0.9, 0.4}, up.current};
    Sweep falling_down{{1.4, 0.9, 0.4}, down.current};
    check::fails([&] { pump_table(falling_up, falling_down); }, "falling VCP");
    check::fails([&] { pump_table({{0.9}, {200e-6}}, {{0.9}, {-200e-6}}); }, "one point");
}

void test_hold()
{
    // 35 kohm to a hold voltage of 0.9 V, with a small offset current, in both sweep directions
    Sweep rising{{0.85, 0.9, 0.95}, {}};
    for (double v : rising.vcp)
        rising.current.push_back((0.9 - v) / 35e3 + 1e-8);
    check::near(figure(measure_hold(rising), "hold_ohm"), 35e3, 1e-6, "rising sweep");
    Sweep falling{{rising.vcp.rbegin(), rising.vcp.rend()}, {rising.current.rbegin(), rising.current.rend()}};
    check::near(figure(measure_hold(falling), "hold_ohm"), 35e3, 1e-6, "falling sweep");

    Sweep wrong{rising.vcp, {rising.current.rbegin(), rising.current.rend()}};
    check::fails([&] { measure_hold(wrong); }, "current rising with VCP");
    check::fails([&] { measure_hold({{0.9}, {0}}); }, "one point");
    check::fails([&] { measure_hold({{0.9, 0.9}, {1e-6, -1e-6}}); }, "no VCP move");
}

void test_port()
{
    auto half = port(0.5e-12, 0.8e-3);
    check::near(figure(measure_port(half.voltage, half.current, 6e-9, 9e-9, 1e-9), "cport_f"), 0.5e-12, 0.005e-12,
                "0.5 pF under ripple");
    auto full = port(1.0e-12, 0.8e-3);
    check::near(figure(measure_port(full.voltage, full.current, 6e-9, 9e-9, 1e-9), "cport_f"), 1.0e-12, 0.01e-12,
                "1.0 pF under ripple");

    auto reversed = half;
    for (auto& value : reversed.current.value)
        value = -value;
    check::fails([&] { measure_port(reversed.voltage, reversed.current, 6e-9, 9e-9, 1e-9); }, "sign of the current");
    check::fails([&] { measure_port(half.voltage, half.current, 6e-9, 9e-9, 6e-9); }, "settling past the end");
    check::fails([&] { measure_port(half.voltage, half.current, 10e-9, 9e-9, 1e-9); }, "window after the step");
    auto flat = half;
    for (auto& value : flat.voltage.value)
        value = 0.9;
    check::fails([&] { measure_port(flat.voltage, half.current, 6e-9, 9e-9, 1e-9); }, "no step");
}

void test_pfd()
{
    auto times = synth::sample_times(0, 34e-9, 1e-12, 3e-12);

    // UP on at 2 ns, off 300 ps later; DN on 20 ps later, off 10 ps earlier
    auto up = pulses(times, 2e-9, 300e-12);
    auto down_late = pulses(times, 2.02e-9, 270e-12);
    auto late = measure_pfd(up, down_late, 0.9, 1e-9, false);
    check::near(figure(late, "reset_s"), 270e-12, 0.05e-12, "overlap with DN late");
    check::near(figure(late, "skew_s"), 20e-12, 0.05e-12, "skew with DN late");
    check::near(figure(late, "cycles"), 4, 0, "cycles");

    // DN first: the overlap starts at UP and the skew turns negative
    auto down_early = pulses(times, 1.98e-9, 330e-12);
    auto early = measure_pfd(up, down_early, 0.9, 1e-9, false);
    check::near(figure(early, "reset_s"), 300e-12, 0.05e-12, "overlap with DN early");
    check::near(figure(early, "skew_s"), -20e-12, 0.05e-12, "skew with DN early");

    // Active-low up gate gives the same figures
    auto upb = pulses(times, 2e-9, 300e-12, true);
    check::near(figure(measure_pfd(upb, down_late, 0.9, 1e-9, true), "skew_s"), 20e-12, 0.05e-12, "UPB gate");

    // From leaves out the first cycle
    check::near(figure(measure_pfd(up, down_late, 0.9, 9e-9, false), "cycles"), 3, 0, "cycles after from");

    // DN that never rises, DN after UP has fallen, too few cycles
    auto still = synth::sample(times, [](double) { return 0.0; });
    check::fails([&] { measure_pfd(up, still, 0.9, 1e-9, false); }, "DN never on");
    auto apart = pulses(times, 2.4e-9, 270e-12);
    check::fails([&] { measure_pfd(up, apart, 0.9, 1e-9, false); }, "no overlap");
    check::fails([&] { measure_pfd(up, down_late, 0.9, 20e-9, false); }, "one cycle");
}

void test_filter()
{
    check_filter({13.6e3, 0.73e-12, 47.6e-12, 8.8e3, 0.58e-12}, "nominal");
    check_filter({6.8e3, 1.46e-12, 30e-12, 17.6e3, 0.29e-12}, "rescaled");

    // A fourth pole is not the filter's topology.
    auto extra = response({13.6e3, 0.73e-12, 47.6e-12, 8.8e3, 0.58e-12});
    for (auto& point : extra)
        point.vctrl /= 1.0 + std::complex<double>(0, point.frequency / 50e6);
    check::fails([&] { measure_filter(extra); }, "a fourth pole");

    auto empty = response({13.6e3, 0.73e-12, 47.6e-12, 8.8e3, 0.58e-12});
    empty[5].vctrl = 0;
    check::fails([&] { measure_filter(empty); }, "an empty point");
    empty.resize(5);
    check::fails([&] { measure_filter(empty); }, "five points");
}

void test_corner()
{
    std::string tuning = "# code vctrl_v freq_hz\n";
    for (int code = 0; code < 16; ++code)
        for (double vctrl : {0.4, 0.9})
            tuning += std::to_string(code) + " " + std::to_string(vctrl) + " "
                      + std::to_string(4.4e9 - 50e6 * code + 100e6 * vctrl) + "\n";
    std::string pump = "# vcp_v up_a down_a\n0.4 2e-4 1.9e-4\n1.4 1.9e-4 2e-4\n";
    std::string loop = "fref_hz = 125e6\nn = 32\nvdd_v = 1.8\nr2_ohm = 13600\nc1_f = 7.3e-13\nc2_f = 4.76e-11\n"
                       "r3_ohm = 8800\nc3_f = 5.8e-13\nreset_s = 1.8e-10\nskew_s = -1.5e-11\nhold_ohm = 35000\n";

    auto make = [&](const std::string& name, const std::string& t, const std::string& p, const std::string& l) {
        auto path = folder(name);
        write_text(path + "/tuning.txt", t);
        write_text(path + "/pump.txt", p);
        write_text(path + "/loop.txt", l);
        return path;
    };

    auto good = check_corner(make("good", tuning, pump, loop));
    check::near(figure(good, "codes"), 16, 0, "codes");
    check::near(figure(good, "tuning_rows"), 32, 0, "tuning rows");
    check::near(figure(good, "pump_rows"), 2, 0, "pump rows");

    auto replace = [](std::string text, const std::string& from, const std::string& to) {
        return text.replace(text.find(from), from.size(), to);
    };
    auto message = [&](const std::string& path, const std::string& expected, const std::string& what) {
        try {
            check_corner(path);
        } catch (const MeasureError& error) {
            check::that(std::string(error.what()).find(expected) != std::string::npos,
                        what + ": message " + error.what());
            return;
        }
        check::that(false, what + " did not fail");
    };

    message(make("falling", replace(tuning, "3 0.900000", "3 0.300000"), pump, loop), "tuning.txt line 8",
            "a code out of order");
    auto last_row = tuning.rfind("15 0.9");
    auto one_row = check_corner(make("one_row", tuning.substr(0, last_row), pump, loop));
    check::near(figure(one_row, "codes"), 16, 0, "codes with code 15 on one row");
    check::near(figure(one_row, "tuning_rows"), 31, 0, "tuning rows with code 15 on one row");
    message(make("code", replace(tuning, "15 0.900000", "16 0.900000"), pump, loop), "line 33: code 16",
            "code 16");
    message(make("pump_order", tuning, replace(pump, "1.4 1.9e-4", "0.3 1.9e-4"), loop), "pump.txt line 3",
            "falling VCP");
    message(make("pump_sign", tuning, replace(pump, "1.9e-4\n1.4", "-1.9e-4\n1.4"), loop), "pump.txt line 2",
            "negative magnitude");
    message(make("missing", tuning, pump, replace(loop, "hold_ohm = 35000\n", "")), "hold_ohm is missing",
            "missing name");
    message(make("unknown", tuning, pump, loop + "icp_a = 2e-4\n"), "unknown name icp_a", "unknown name");
    const std::string pulsed = "alone_vcp_v = 0.9\nup_alone_a = 1.8e-4\ndown_alone_a = 1.3e-4\n";
    auto with_pulsed = check_corner(make("pulsed", tuning, pump, loop + pulsed));
    check::near(figure(with_pulsed, "pump_rows"), 2, 0, "pump rows with pulsed currents");
    message(make("pulsed_partial", tuning, pump, loop + "alone_vcp_v = 0.9\ndown_alone_a = 1.3e-4\n"), "go together",
            "pulsed currents without the up one");
    message(make("twice", tuning, pump, loop + "n = 32\n"), "n is given twice", "name given twice");
    message(make("garbled", tuning, pump, replace(loop, "c2_f = 4.76e-11", "c2_f = 47.6p")), "bad number 47.6p",
            "garbled value");
    message(make("short", replace(tuning, "0 0.400000 ", "0 "), pump, loop), "2 fields where 3",
            "short row");
    message(folder("empty"), "cannot open", "empty folder");

    // PARTIAL TABLES
    // The codes that a search visited, the one it took with a curve and the others at VDD/2 only
    std::string partial = "# code vctrl_v freq_hz\n7 0.4 3.9e9\n7 1.4 4.1e9\n8 0.9 3.96e9\n6 0.9 4.02e9\n";
    auto visited = check_corner(make("partial", partial, pump, loop));
    check::near(figure(visited, "codes"), 3, 0, "codes of a partial table");
    check::near(figure(visited, "tuning_rows"), 4, 0, "tuning rows of a partial table");
    message(make("partial_falling", replace(partial, "7 1.4 4.1e9", "7 1.4 3.8e9"), pump, loop),
            "tuning.txt line 3: code 7 does not rise", "a falling code in a partial table");
    message(make("partial_repeated", replace(partial, "7 1.4 4.1e9", "7 0.4 4.1e9"), pump, loop),
            "tuning.txt line 3: code 7 does not rise", "a repeated vctrl_v in a partial table");
    message(make("partial_garbled", replace(partial, "8 0.9 3.96e9", "8 0.9 3.96e+O9"), pump, loop),
            "tuning.txt line 4: bad number 3.96e+O9", "a garbled row in a partial table");
    message(make("partial_short", replace(partial, "8 0.9 3.96e9", "8 3.96e9"), pump, loop),
            "tuning.txt line 4: 2 fields where 3", "a short row in a partial table");
    message(make("single_rows", replace(partial, "7 1.4 4.1e9\n", ""), pump, loop), "no code has two rows or more",
            "one row for every code");
    message(make("no_rows", "# code vctrl_v freq_hz\n", pump, loop), "no code has two rows or more", "no tuning rows");
}

int main(int argc, char** argv)
{
    const std::map<std::string, void (*)()> cases{
        {"pump", test_pump}, {"hold", test_hold},     {"port", test_port},
        {"pfd", test_pfd},   {"filter", test_filter}, {"corner", test_corner},
    };
    return check::run(argc, argv, cases, "fits_tests pump|hold|port|pfd|filter|corner");
}
