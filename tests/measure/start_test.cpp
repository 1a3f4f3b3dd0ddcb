#include "check.hpp"
#include "synth.hpp"

#include "measure/cli.hpp"
#include "measure/start.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace sokmeas;

namespace {

constexpr double period = 250e-12;  // 4 GHz tank
constexpr double vdd = 1.8;
constexpr double swing = 1.0;       // differential peak

// One start: EN rises at from, the swing grows linearly over grow and then holds.
struct Start {
    double from;
    double delay;  // to the first cycle
    double grow;
};

const std::vector<double>& grid()
{
    static const auto times = synth::sample_times(0, 110e-9, 1e-12, 4e-12);
    return times;
}

double envelope(double t, const std::vector<Start>& starts, double stop_first)
{
    for (auto start = starts.rbegin(); start != starts.rend(); ++start) {
        if (t < start->from)
            continue;
        if (start == starts.rend() - 1 && starts.size() > 1 && t > stop_first)
            return 0;
        return swing * std::clamp((t - start->from - start->delay) / start->grow, 0.0, 1.0);
    }
    return 0;
}

Signal tank(const std::vector<Start>& starts, double stop_first)
{
    return synth::sample(grid(), [&](double t) {
        return envelope(t, starts, stop_first) * std::sin(2 * synth::pi * t / period);
    });
}

// A lane phase divides the tank by two from its first running cycle, 90 degrees of the output a phase.
// ratio 4 makes it divide by four, and a stop time makes it stick low.
Signal phase(int index, double ratio = 2, double stop = INFINITY)
{
    std::vector<double> rising;
    for (double edge = 60e-12 + index * ratio * period / 4; edge < 120e-9; edge += ratio * period)
        rising.push_back(edge);
    return synth::sample(grid(), [&](double t) {
        return t > stop ? 0.0 : vdd * synth::clock(t, rising, ratio * period / 2, 20e-12);
    });
}

Lane lane(double ratio = 2, int stopped_phase = -1, double stop = INFINITY)
{
    Lane signals;
    for (int index = 0; index < 4; ++index)
        signals[index] = phase(index, ratio, index == stopped_phase ? stop : INFINITY);
    return signals;
}

// EN rises at 1 ns and the tank stops at 52 ns, then EN rises again at 55 ns. Spans 0 to 52 ns and 55 to
// 110 ns. The quick start reaches 90 % 10 ns after its EN (11 ns into its span), the slow one 20 ns.
const std::vector<Start> quick_then_slow{{1e-9, 1e-9, 10e-9}, {55e-9, 2e-9, 20e-9}};
const std::vector<Start> slow_then_quick{{1e-9, 1e-9, 20e-9}, {55e-9, 2e-9, 10e-9}};
constexpr double stop_first = 52e-9;
const std::vector<Span> spans{{0, 52e-9}, {55e-9, 110e-9}};

void test_start()
{
    // 90 % of a linear growth: EN, delay and 0.9 of the growth, within one tank period
    auto good = measure_start(tank(quick_then_slow, stop_first), {lane()}, vdd, spans);
    check::near(figure(good, "start1_ns"), 1 + 1 + 0.9 * 10, 0.26, "first start at 90 %");
    check::near(figure(good, "start2_ns"), 2 + 0.9 * 20, 0.26, "second start at 90 %");
    check::near(figure(good, "start1_swing_v"), swing, 0.01, "settled swing");
    check::near(figure(good, "phase_errors"), 0, 0, "a lane that divides by two");
    check::near(figure(good, "start1_quad_error_deg"), 0, 0.5, "lane in quadrature");

    // The same starts in the other order
    auto other = measure_start(tank(slow_then_quick, stop_first), {lane()}, vdd, spans);
    check::near(figure(other, "start1_ns"), 1 + 1 + 0.9 * 20, 0.26, "slow first start");
    check::near(figure(other, "start2_ns"), 2 + 0.9 * 10, 0.26, "quick second start");
}

void test_errors()
{
    auto starts = tank(quick_then_slow, stop_first);

    // Windows: 31 to 41 ns and 95 to 105 ns. A phase stuck low from 25 ns loses every one of its
    // 40 / 2 - 2 = 18 expected periods in both windows.
    auto stuck = measure_start(starts, {lane(), lane(2, 1, 25e-9)}, vdd, spans);
    check::near(figure(stuck, "start1_errors"), 18, 0, "Q of the second lane stuck in the first window");
    check::near(figure(stuck, "start2_errors"), 18, 0, "and in the second");
    check::near(figure(stuck, "phase_errors"), 36, 0, "total of both starts");

    // Stuck only after the first window: the second start alone fails, in either lane order
    auto late = measure_start(starts, {lane(2, 3, 60e-9), lane()}, vdd, spans);
    check::near(figure(late, "start1_errors"), 0, 0, "first window clean");
    check::near(figure(late, "start2_errors"), 18, 0, "QB stuck in the second window");

    // Division by four: about 9 periods of 4 tank periods a phase where 18 of 2 are expected, so every
    // period is wrong and about 9 are missing
    auto four = measure_start(starts, {lane(4)}, vdd, {spans[0]});
    check::near(figure(four, "start1_errors"), 4 * 18, 4, "a lane that divides by four");
}

void test_failures()
{
    auto starts = tank(quick_then_slow, stop_first);
    check::fails([&] { measure_start(starts, {lane()}, vdd, {}); }, "no span");
    check::fails([&] { measure_start(starts, {}, vdd, {spans[0]}); }, "no lane");
    check::fails([&] { measure_start(starts, {lane()}, vdd, {{50e-9, 0}}); }, "span backwards");
    // 90 % at 11 ns, window to 41 ns, past a span that ends at 35 ns
    check::fails([&] { measure_start(starts, {lane()}, vdd, {{0, 35e-9}}); }, "span shorter than its window");
    // The tank is off from 52 to 55 ns
    check::fails([&] { measure_start(starts, {lane()}, vdd, {{0, 54e-9}}); }, "tank stopped at the end of the span");
    Signal flat{grid(), std::vector<double>(grid().size(), 0.0)};
    check::fails([&] { measure_start(flat, {lane()}, vdd, {spans[0]}); }, "tank never starts");
}

std::pair<int, std::string> call(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int status = sokmeas::run(args, out, err);
    return {status, out.str() + err.str()};
}

void test_command()
{
    auto plus = tank(quick_then_slow, stop_first);
    Signal minus{plus.time, std::vector<double>(plus.time.size(), 0.0)};
    auto phases = lane();
    std::string path = "start_command.txt";
    synth::write_table(path, {"v(outp)", "v(outn)", "v(i)", "v(q)", "v(ib)", "v(qb)"},
                       {plus, minus, phases[0], phases[1], phases[2], phases[3]});

    auto with = [&](std::vector<std::string> extra) {
        std::vector<std::string> args{"start", path, "--plus", "v(outp)", "--minus", "v(outn)", "--vdd", "1.8",
                                      "--lane", "v(i),v(q),v(ib),v(qb)"};
        args.insert(args.end(), extra.begin(), extra.end());
        return call(args);
    };

    auto [status, text] = with({"--span", "0:52e-9", "--span", "55e-9:110e-9"});
    check::that(status == 0, "two spans: " + text);
    check::that(text.find("phase_errors = 0\n") != std::string::npos, "no errors printed: " + text);
    auto second = text.find("start2_ns = ");
    check::that(second != std::string::npos, "second start printed: " + text);
    if (second != std::string::npos)
        check::near(std::stod(text.substr(second + 12)), 20, 0.26, "second start read");

    check::that(with({}).first == 2, "no span");
    check::that(with({"--span", "0-52e-9"}).first == 2, "span without a colon");
    check::that(with({"--span", "0:fifty"}).first == 2, "span with a bad number");
    check::that(call({"start", path, "--plus", "v(outp)", "--minus", "v(outx)", "--vdd", "1.8", "--lane",
                      "v(i),v(q),v(ib),v(qb)", "--span", "0:52e-9"}).first == 2,
                "missing column");
    check::that(call({"start", "absent.txt", "--plus", "v(outp)", "--minus", "v(outn)", "--vdd", "1.8", "--lane",
                      "v(i),v(q),v(ib),v(qb)", "--span", "0:52e-9"}).first == 2,
                "missing file");
    std::remove(path.c_str());
}

}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, void (*)()> cases{
        {"start", test_start}, {"errors", test_errors}, {"failures", test_failures}, {"command", test_command}};
    return check::run(argc, argv, cases, "start_tests start|errors|failures|command");
}
