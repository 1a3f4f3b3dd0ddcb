#include "check.hpp"
#include "synth.hpp"

#include "measure/cli.hpp"
#include "measure/quad.hpp"

#include <array>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace sokmeas;

namespace {

constexpr double period = 500e-12;  // 2 GHz output
constexpr double vdd = 1.8;
constexpr double degree = period / 360;

struct Phase {
    double skew = 0;      // degrees, positive when late
    double duty = 50;     // %
    double start = 0;     // degrees of skew added at the edge of period 0, halving every period
    double duty_start = 0;  // % of duty added the same way
};

using Setup = std::array<Phase, 4>;

const std::vector<double>& grid()
{
    static const auto times = synth::sample_times(0, 10 * period, 0.3e-12, 1.1e-12);
    return times;
}

Lane lane(const Setup& setup)
{
    Lane signals;
    for (int phase = 0; phase < 4; ++phase) {
        const auto& spec = setup[phase];
        std::vector<double> rising, widths;
        for (int k = -1; k < 11; ++k) {
            double decay = std::pow(0.5, k);
            rising.push_back(100e-12 + k * period + (phase * 90 + spec.skew + spec.start * decay) * degree);
            widths.push_back(period * (spec.duty + spec.duty_start * decay) / 100);
        }
        signals[phase] = synth::sample(grid(), [&](double t) {
            double level = 0;
            for (std::size_t k = 0; k < rising.size(); ++k)
                level += synth::clock(t, {rising[k]}, widths[k], 25e-12);
            return vdd * level;
        });
    }
    return signals;
}

// Q, IB and QB late by the given degrees against I
Setup skewed(double q, double ib = 0, double qb = 0)
{
    Setup setup{};
    setup[1].skew = q;
    setup[2].skew = ib;
    setup[3].skew = qb;
    return setup;
}

Figures quad(const std::vector<Lane>& lanes, const Settling& settling = {})
{
    return measure_quad(lanes, vdd, 0.2e-9, 4.9e-9, settling);
}

double run(const std::vector<Lane>& lanes, const std::string& name)
{
    return figure(quad(lanes), name);
}

void test_quad()
{
    // Q late by 2 degrees and IB by 0.5: spacings +2, -1.5, -0.5, 0
    auto late = skewed(2, 0.5);
    auto lagging = quad({lane(late)});
    check::near(figure(lagging, "quad_error_deg"), 2, 0.02, "Q late");
    check::near(figure(lagging, "quad_spread_deg"), 3.5, 0.03, "Q late spread");
    check::near(figure(lagging, "duty_pct"), 50, 0.02, "even duty");
    check::near(figure(lagging, "quad_periods"), 8, 0, "periods in the window");

    check::near(run({lane(skewed(-2, -0.5))}, "quad_error_deg"), -2, 0.02, "Q early");

    // The last spacing, QB to the next I
    check::near(run({lane(skewed(0, 0, -1.2))}, "quad_error_deg"), 1.2, 0.02, "QB early widens QB to I");

    // Q and QB swapped: every spacing is 270 degrees
    check::near(run({lane(skewed(180, 0, -180))}, "quad_error_deg"), 180, 0.02, "Q and QB swapped");

    // Two lanes with unequal errors, in both orders (IB moves too, so no two spacings tie)
    auto small = lane(skewed(1, 0.5));
    auto large = lane(skewed(-2.5, -0.5));
    check::near(run({small, large}, "quad_error_deg"), -2.5, 0.02, "worst lane second");
    check::near(run({large, small}, "quad_error_deg"), -2.5, 0.02, "worst lane first");
    check::near(run({small, lane(skewed(2.5, 0.5))}, "quad_error_deg"), 2.5, 0.02, "worst lane positive");

    // A single skewed period in the middle of the window is not averaged away
    auto one_off = lane(Setup{});
    auto other = lane(skewed(3, 1));
    for (std::size_t i = 0; i < grid().size(); ++i)
        if (grid()[i] > 5 * period && grid()[i] < 6 * period) {
            one_off[1].value[i] = other[1].value[i];
            one_off[2].value[i] = other[2].value[i];
        }
    check::near(run({one_off}, "quad_error_deg"), 3, 0.02, "one skewed period");

    // A glitch is a short period, so a figure far from quadrature and not a failure
    auto glitch = lane(Setup{});
    for (std::size_t i = 0; i < grid().size(); ++i)
        if (grid()[i] > 3 * period + 150e-12 && grid()[i] < 3 * period + 160e-12)
            glitch[0].value[i] = 0;
    check::that(run({glitch}, "quad_error_deg") > 90, "glitch in the high phase of I");
}

void test_spacings()
{
    // Q late by 2 degrees and IB by 0.5
    auto late = skewed(2, 0.5);
    auto lagging = quad({lane(late)});
    check::near(figure(lagging, "i_q_error_deg"), 2, 0.02, "I to Q, Q late");
    check::near(figure(lagging, "q_ib_error_deg"), -1.5, 0.02, "Q to IB, Q late");
    check::near(figure(lagging, "ib_qb_error_deg"), -0.5, 0.02, "IB to QB, IB late");
    check::near(figure(lagging, "qb_i_error_deg"), 0, 0.02, "QB to I untouched");

    // QB early by 1.2 degrees
    auto leading = quad({lane(skewed(0, 0, -1.2))});
    check::near(figure(leading, "ib_qb_error_deg"), -1.2, 0.02, "IB to QB, QB early");
    check::near(figure(leading, "qb_i_error_deg"), 1.2, 0.02, "QB to I, QB early");
    check::near(figure(leading, "i_q_error_deg"), 0, 0.02, "I to Q untouched");

    // Each spacing keeps its own worst lane, in both orders
    auto first = lane(skewed(0, 1.5));      // Q to IB +1.5, IB to QB -1.5
    auto second = lane(skewed(-3, -0.7));  // I to Q -3, Q to IB +2.3, IB to QB +0.7
    for (const auto& lanes : {std::vector<Lane>{first, second}, std::vector<Lane>{second, first}}) {
        auto both = quad(lanes);
        check::near(figure(both, "i_q_error_deg"), -3, 0.02, "I to Q of the second setup");
        check::near(figure(both, "q_ib_error_deg"), 2.3, 0.02, "Q to IB of the second setup");
        check::near(figure(both, "ib_qb_error_deg"), -1.5, 0.02, "IB to QB of the first setup");
        check::near(figure(both, "qb_i_error_deg"), 0, 0.02, "QB to I of neither");
        check::near(figure(both, "quad_error_deg"), -3, 0.02, "worst of the four");
    }
}

void test_settling()
{
    // Q starts 8 degrees late and halves every period. The last whole period in the window starts at
    // 4.1 ns with Q 0.03 degrees late, so a band of 0.1 degrees is met from the period at 3.1 ns
    // (0.125 degrees) and a band of 0.05 from 3.6 ns.
    Setup start{};
    start[1].start = 8;
    auto settled = quad({lane(start)}, {0.1, 3});
    check::near(figure(settled, "settle_ns"), 3.1, 0.002, "settled within 0.1 degrees");
    check::near(figure(settled, "quad_periods"), 3, 0, "periods from 3.1 ns");
    check::near(figure(settled, "i_q_error_deg"), 0.125, 0.02, "I to Q at 3.1 ns");
    check::near(figure(settled, "q_ib_error_deg"), -0.125, 0.02, "Q to IB at 3.1 ns");
    check::near(figure(quad({lane(start)}, {0.05, 2}), "settle_ns"), 3.6, 0.002, "settled within 0.05 degrees");
    check::fails([&] { quad({lane(start)}, {0.1, 4}); }, "four settled periods asked for");

    // With no band every period counts, the start included
    auto unsettled = quad({lane(start)});
    check::near(figure(unsettled, "settle_ns"), 0.2, 1e-9, "window start");
    check::near(figure(unsettled, "i_q_error_deg"), 4, 0.02, "first period in the window");

    // The latest lane sets the time, in both orders
    Setup quick{};
    quick[2].start = 1;
    check::near(figure(quad({lane(quick)}, {0.1, 3}), "settle_ns"), 2.1, 0.002, "IB from 1 degree");
    for (const auto& lanes : {std::vector<Lane>{lane(start), lane(quick)}, std::vector<Lane>{lane(quick), lane(start)}})
        check::near(figure(quad(lanes, {0.1, 3}), "settle_ns"), 3.1, 0.002, "slower lane");

    // A duty transient of IB counts too: 36 degrees of high time halving from 1.35 ns is within 1 degree
    // of its last period from the period at 2.85 ns
    Setup duty{};
    duty[2].duty_start = 10;
    auto high = quad({lane(duty)}, {1, 2});
    check::near(figure(high, "settle_ns"), 2.85, 0.002, "IB duty settled");
    check::near(figure(high, "quad_error_deg"), 0, 0.02, "duty leaves the spacings");

    // A glitch late in the window leaves too few settled periods
    auto glitch = lane(Setup{});
    for (std::size_t i = 0; i < grid().size(); ++i)
        if (grid()[i] > 8 * period + 150e-12 && grid()[i] < 8 * period + 160e-12)
            glitch[0].value[i] = 0;
    check::fails([&] { quad({glitch}, {0.1, 2}); }, "glitch in the last periods");

    check::fails([&] { quad({lane(start)}, {0, 2}); }, "zero band");
    check::fails([&] { quad({lane(start)}, {NAN, 2}); }, "band not a number");
    check::fails([&] { quad({lane(start)}, {0.1, 1}); }, "one period asked for");
}

void test_balance()
{
    // Q late by 5 degrees: spacings +5, -5, 0, 0
    auto q_late = quad({lane(skewed(5))});
    check::near(figure(q_late, "iq_balance_deg"), 2.5, 0.001, "balance, Q late");
    check::near(figure(q_late, "pair_i_deg"), 0, 0.001, "IB pair, Q late");
    check::near(figure(q_late, "pair_q_deg"), -2.5, 0.001, "QB pair, Q late");

    // IB late by 3 degrees: spacings 0, +3, -3, 0
    auto ib_late = quad({lane(skewed(0, 3))});
    check::near(figure(ib_late, "iq_balance_deg"), -1.5, 0.001, "balance, IB late");
    check::near(figure(ib_late, "pair_i_deg"), 1.5, 0.001, "IB pair, IB late");
    check::near(figure(ib_late, "pair_q_deg"), 0, 0.001, "QB pair, IB late");

    // QB late by 2 degrees: spacings 0, 0, +2, -2
    auto qb_late = quad({lane(skewed(0, 0, 2))});
    check::near(figure(qb_late, "iq_balance_deg"), 1, 0.001, "balance, QB late");
    check::near(figure(qb_late, "pair_i_deg"), 0, 0.001, "IB pair, QB late");
    check::near(figure(qb_late, "pair_q_deg"), 1, 0.001, "QB pair, QB late");

    // Q and QB late together, as CKN late against CKP: balance alone
    auto both_late = quad({lane(skewed(2, 0, 2))});
    check::near(figure(both_late, "iq_balance_deg"), 2, 0.001, "balance, Q and QB late");
    check::near(figure(both_late, "pair_i_deg"), 0, 0.001, "IB pair, Q and QB late");
    check::near(figure(both_late, "pair_q_deg"), 0, 0.001, "QB pair, Q and QB late");

    // Two lanes in both orders. The first gives balance -3, IB pair +1 and QB pair +2, the second
    // +3.5, -2.5 and +1, so each worst is the larger magnitude with its sign.
    auto first = lane(skewed(-4, 2));
    auto second = lane(skewed(0, -5, 2));
    for (const auto& lanes : {std::vector<Lane>{first, second}, std::vector<Lane>{second, first}}) {
        auto both = quad(lanes);
        check::near(figure(both, "iq_balance_deg"), 3.5, 0.001, "balance of the second setup");
        check::near(figure(both, "pair_i_deg"), -2.5, 0.001, "IB pair of the second setup");
        check::near(figure(both, "pair_q_deg"), 2, 0.001, "QB pair of the first setup");
    }

    // Each lane's mean over the periods judged, not its worst period. Q is 4 degrees late in the first
    // period of the window, halving every period over 8 periods, so its mean lateness is 0.99609 degrees.
    // From 3.1 ns the three settled periods have 0.125, 0.0625 and 0.03125.
    Setup start{};
    start[1].start = 8;
    auto unsettled = quad({lane(start)});
    check::near(figure(unsettled, "iq_balance_deg"), 0.99609375 / 2, 0.001, "balance over every period");
    check::near(figure(unsettled, "pair_q_deg"), -0.99609375 / 2, 0.001, "QB pair over every period");
    auto settled = quad({lane(start)}, {0.1, 3});
    check::near(figure(settled, "iq_balance_deg"), 0.21875 / 3 / 2, 0.001, "balance over the settled periods");
}

void test_duty()
{
    // 47 % on one output and 52 % on another, in both orders and across lanes
    Setup low_first{};
    low_first[0].duty = 47;
    low_first[3].duty = 52;
    Setup high_first{};
    high_first[0].duty = 52;
    high_first[3].duty = 47;
    check::near(run({lane(low_first)}, "duty_pct"), 47, 0.02, "47 then 52");
    check::near(run({lane(high_first)}, "duty_pct"), 47, 0.02, "52 then 47");

    Setup high{};
    high[2].duty = 53;
    Setup low{};
    low[1].duty = 48;
    check::near(run({lane(low), lane(high)}, "duty_pct"), 53, 0.02, "53 in the second lane");
    check::near(run({lane(high), lane(low)}, "duty_pct"), 53, 0.02, "53 in the first lane");

    // Duty does not move the rising edges
    check::near(run({lane(high)}, "quad_error_deg"), 0, 0.02, "duty leaves quadrature alone");
}

void test_failures()
{
    auto good = lane(Setup{});
    check::fails([&] { quad({}); }, "no lane");
    check::fails([&] { measure_quad({good}, vdd, 0.2e-9, 0.2e-9 + 1.5 * period); }, "one and a half periods");
    check::fails([&] { measure_quad({good}, vdd, 4.9e-9, 0.2e-9); }, "window backwards");
    check::fails([&] { measure_quad({good}, 4, 0.2e-9, 4.9e-9); }, "level above the outputs");

    auto stopped = good;
    for (auto& value : stopped[2].value)
        value = 0;
    check::fails([&] { quad({good, stopped}); }, "IB stopped in the second lane");
}

std::pair<int, std::string> call(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int status = sokmeas::run(args, out, err);
    return {status, out.str() + err.str()};
}

void test_command()
{
    auto first = lane(Setup{});
    auto second = lane(skewed(2, 0.5));
    std::string path = "quad_command.txt";
    synth::write_table(path, {"v(i0)", "v(q0)", "v(ib0)", "v(qb0)", "v(i1)", "v(q1)", "v(ib1)", "v(qb1)"},
                       {first[0], first[1], first[2], first[3], second[0], second[1], second[2], second[3]});

    std::vector<std::string> base{"quad", path, "--vdd", "1.8", "--from", "0.2e-9", "--to", "4.9e-9", "--band", "0.1",
                                  "--periods", "4"};
    auto with = [&](std::vector<std::string> lanes) {
        auto args = base;
        for (auto& item : lanes) {
            args.push_back("--lane");
            args.push_back(item);
        }
        return call(args);
    };

    auto [status, text] = with({"v(i0),v(q0),v(ib0),v(qb0)", "v(i1),v(q1),v(ib1),v(qb1)"});
    check::that(status == 0, "two lanes: " + text);
    double error = NAN;
    std::sscanf(text.c_str(), "quad_error_deg = %lf", &error);
    check::near(error, 2, 0.02, "second lane read");
    auto balance = text.find("iq_balance_deg = ");
    check::that(balance != std::string::npos, "balance printed: " + text);
    if (balance != std::string::npos)
        check::near(std::stod(text.substr(balance + 17)), 0.75, 0.02, "balance of the second lane");
    check::that(text.find("\npair_i_deg = ") != std::string::npos, "IB pair printed: " + text);
    check::that(text.find("\npair_q_deg = ") != std::string::npos, "QB pair printed: " + text);

    // Phases given out of order are measured as given
    auto [reorder_status, reordered] = with({"v(i1),v(ib1),v(q1),v(qb1)"});
    std::sscanf(reordered.c_str(), "quad_error_deg = %lf", &error);
    check::that(reorder_status == 0, "reordered lane runs");
    check::that(std::abs(error) > 80, "IB and Q swapped is far from quadrature");

    check::that(with({}).first == 2, "no lane");
    check::that(with({"v(i0),v(q0),v(ib0)"}).first == 2, "three columns");
    check::that(with({"v(i0),v(q0),v(ib0),v(qb0),v(i1)"}).first == 2, "five columns");
    check::that(with({"v(i0),,v(ib0),v(qb0)"}).first == 2, "empty column");
    check::that(with({"v(i0),v(q0),v(ib0),v(qb9)"}).first == 2, "missing column");
    std::remove(path.c_str());
}

}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, void (*)()> cases{
        {"quad", test_quad},         {"spacings", test_spacings}, {"settling", test_settling},
        {"balance", test_balance},   {"duty", test_duty},         {"failures", test_failures},
        {"command", test_command}};
    return check::run(argc, argv, cases, "quad_tests quad|spacings|settling|balance|duty|failures|command");
}
