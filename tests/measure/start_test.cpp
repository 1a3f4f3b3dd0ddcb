#include "check.hpp"
#include "synth.hpp"

#include "measure/cli.hpp"
#include "measure/start.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <utility>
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

// Servo in one span: held size volts off its final value until let go, then settling with time
// constant tau
struct Settle {
    double begin;  // span start
    double release;
    double size;
    double tau;
    double final;
};

Signal servo(const std::vector<Settle>& settles)
{
    return synth::sample(grid(), [&](double t) {
        auto settle = settles.front();
        for (const auto& each : settles)
            if (t >= each.begin)
                settle = each;
        double decay = t < settle.release ? 1 : std::exp(-(t - settle.release) / settle.tau);
        return settle.final + settle.size * decay;
    });
}

// Time at which an exponential settling enters the band
double settled_at(const Settle& settle, double band)
{
    return settle.release + settle.tau * std::log(settle.size / band);
}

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

void test_servo()
{
    // One start from 1 ns with a span to 110 ns, and a servo let go 0.3 V off at 15 ns with a time
    // constant of 10 ns. A band of 20 mV is reached 10 ln(15) = 27.1 ns later, at 42.1 ns.
    auto single = tank({{1e-9, 1e-9, 10e-9}}, INFINITY);
    Settle slow_servo{0, 15e-9, 0.3, 10e-9, 0.2};
    auto alone = measure_start(single, {lane()}, vdd, {{0, 110e-9}}, Servo{servo({slow_servo}), 0.02});
    double ninety = figure(alone, "start1_ns");
    check::near(settled_at(slow_servo, 0.02), 42.08e-9, 0.01e-9, "exponential reaches the band");
    check::near(figure(alone, "servo_settle_ns1"), settled_at(slow_servo, 0.02) * 1e9 - ninety, 0.5,
                "exponential settling from the 90 % time");
    check::near(figure(alone, "servo_settle_ns"), figure(alone, "servo_settle_ns1"), 0, "one start is the worst");
    check::near(figure(alone, "servo_final_v1"), 0.2, 1e-3, "final value");

    // Settled before the tank reaches 90 %
    Settle early{0, 5e-9, 0.3, 0.5e-9, 0.2};
    auto before = measure_start(single, {lane()}, vdd, {{0, 110e-9}}, Servo{servo({early}), 0.02});
    check::near(figure(before, "servo_settle_ns1"), 0, 0, "servo settled at the 90 % time");

    // Two starts, 90 % at 11 and 75 ns, and servos let go at 15 and 78 ns that reach the band 3.2 or
    // 6.4 ns later, in both orders
    auto starts = tank(quick_then_slow, stop_first);
    Settle quick1{0, 15e-9, 0.1, 2e-9, 0.45}, slow1{0, 15e-9, 0.1, 4e-9, 0.45};
    Settle quick2{55e-9, 78e-9, 0.1, 2e-9, 0.4}, slow2{55e-9, 78e-9, 0.1, 4e-9, 0.4};
    for (const auto& [first, second] : {std::pair{quick1, slow2}, std::pair{slow1, quick2}}) {
        auto both = measure_start(starts, {lane()}, vdd, spans, Servo{servo({first, second}), 0.02});
        double one = settled_at(first, 0.02) * 1e9 - figure(both, "start1_ns");
        double two = settled_at(second, 0.02) * 1e9 - 55 - figure(both, "start2_ns");
        check::near(figure(both, "servo_settle_ns1"), one, 0.5, "first servo");
        check::near(figure(both, "servo_settle_ns2"), two, 0.5, "second servo");
        check::near(figure(both, "servo_settle_ns"), std::max(one, two), 0.5, "slower servo");
        check::that(std::abs(one - two) > 2, "servos settle far apart");
        check::near(figure(both, "servo_final_v1"), 0.45, 1e-3, "first final value");
        check::near(figure(both, "servo_final_v2"), 0.4, 1e-3, "second final value");
    }

    // Still ramping at the end of the second span, 10 mV/ns through a band of 20 mV
    auto ramp = servo({quick1, quick2});
    for (std::size_t i = 0; i < ramp.time.size(); ++i)
        if (ramp.time[i] > 80e-9)
            ramp.value[i] += 0.01e9 * (ramp.time[i] - 80e-9);
    std::string message;
    try {
        measure_start(starts, {lane()}, vdd, spans, Servo{ramp, 0.02});
    } catch (const MeasureError& error) {
        message = error.what();
    }
    check::that(message.find("start2: the servo is still moving") != std::string::npos,
                "a servo still moving fails, naming its start: " + message);
    check::near(figure(measure_start(starts, {lane()}, vdd, {spans[0]}, Servo{ramp, 0.02}), "servo_settle_ns"),
                settled_at(quick1, 0.02) * 1e9 - 11, 0.5, "the first span alone has settled");

    Signal rising = ramp;
    for (std::size_t i = 0; i < rising.time.size(); ++i)
        rising.value[i] = 0.01e9 * rising.time[i];
    check::fails([&] { measure_start(starts, {lane()}, vdd, {spans[0]}, Servo{rising, 0.02}); },
                 "servo ramping throughout");
    check::fails([&] { measure_start(starts, {lane()}, vdd, spans, Servo{servo({quick1, quick2}), 0}); }, "zero band");
    check::fails([&] { measure_start(starts, {lane()}, vdd, spans, Servo{servo({quick1, quick2}), NAN}); },
                 "band not a number");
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
    auto level = servo({{0, 15e-9, 0.1, 2e-9, 0.45}, {55e-9, 78e-9, 0.1, 4e-9, 0.4}});
    Signal reference{level.time, std::vector<double>(level.time.size(), 0.3)};
    for (auto& value : level.value)
        value += 0.3;
    std::string path = "start_command.txt";
    synth::write_table(path, {"v(outp)", "v(outn)", "v(i)", "v(q)", "v(ib)", "v(qb)", "v(servo)", "v(vref)"},
                       {plus, minus, phases[0], phases[1], phases[2], phases[3], level, reference});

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

    check::that(text.find("servo") == std::string::npos, "no servo figures without --servo: " + text);

    // Servo settling, the second start at 78 + 4 ln(5) ns against 90 % at 75 ns
    std::vector<std::string> span_options{"--span", "0:52e-9", "--span", "55e-9:110e-9"};
    auto with_servo = [&](std::vector<std::string> extra) {
        extra.insert(extra.begin(), span_options.begin(), span_options.end());
        return with(extra);
    };
    auto [servo_status, servo_text] =
        with_servo({"--servo", "v(servo)", "--servo-minus", "v(vref)", "--servo-band", "0.02"});
    check::that(servo_status == 0, "servo: " + servo_text);
    auto worst = servo_text.find("servo_settle_ns = ");
    check::that(worst != std::string::npos, "servo settling printed: " + servo_text);
    if (worst != std::string::npos)
        check::near(std::stod(servo_text.substr(worst + 18)), 78 + 4 * std::log(5.0) - 75, 0.5, "slower servo read");
    check::that(servo_text.find("\nservo_settle_ns1 = ") != std::string::npos, "first servo printed");
    check::that(servo_text.find("\nservo_final_v1 = 0.45") != std::string::npos, "reference taken off: " + servo_text);
    check::that(servo_text.find("\nservo_final_v2 = 0.4") != std::string::npos, "second final value");
    check::that(with_servo({"--servo", "v(servox)", "--servo-minus", "v(vref)", "--servo-band", "0.02"}).first == 2,
                "missing servo column");
    check::that(with_servo({"--servo", "v(servo)", "--servo-minus", "v(vrefx)", "--servo-band", "0.02"}).first == 2,
                "missing servo reference column");
    check::that(with_servo({"--servo", "v(servo)", "--servo-minus", "v(vref)"}).first == 2, "servo without a band");
    check::that(with_servo({"--servo", "v(servo)", "--servo-band", "0.02"}).first == 2, "servo without a reference");
    check::that(with_servo({"--servo-minus", "v(vref)", "--servo-band", "0.02"}).first == 2, "band without a servo");
    check::that(with_servo({"--servo", "v(servo)", "--servo-minus", "v(vref)", "--servo-band", "20mV"}).first == 2,
                "band with a unit");
    check::that(with_servo({"--servo", "v(servo)", "--servo-minus", "v(vref)", "--servo-band", "-0.02"}).first == 2,
                "negative band");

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
        {"start", test_start},       {"errors", test_errors},   {"servo", test_servo},
        {"failures", test_failures}, {"command", test_command}};
    return check::run(argc, argv, cases, "start_tests start|errors|servo|failures|command");
}
