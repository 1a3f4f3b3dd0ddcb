#include "check.hpp"

#include "model/loop.hpp"

#include <cmath>

using namespace sokmodel;
using namespace check;

namespace {

constexpr double period = 8e-9;

// Static levels, counting the edges that reach the logic
class Counting : public Control {
public:
    explicit Counting(ControlOutputs levels) : levels_(levels) {}
    void clock(bool) override { ++clocks; }
    void feedback(bool) override { ++feedbacks; }
    ControlOutputs outputs() const override { return levels_; }
    long clocks = 0, feedbacks = 0;

private:
    ControlOutputs levels_;
};

ControlOutputs running(int code, bool pump)
{
    ControlOutputs levels;
    levels.bank = code;
    levels.en_bias = levels.en_vco = levels.div_rstn = true;
    levels.en_cp = pump;
    return levels;
}

// REF minus FB edge time once the loop has settled at code 8
double offset(Corner corner)
{
    Counting control(running(8, true));
    Loop loop(corner, control);
    loop.set_voltages(0.9);
    loop.align();
    loop.run_until(20e-6 + 0.5 * period);
    return loop.last_reference() - loop.last_feedback();
}

Corner with_pump(double up, double down, double skew)
{
    auto corner = read_corner(cases("linear"));
    corner.pump.up = Curve({{0, up}, {1.8, up}});
    corner.pump.down = Curve({{0, down}, {1.8, down}});
    corner.loop.skew_s = skew;
    return corner;
}

}  // namespace

void test_loop()
{
    // OSCILLATOR AND DIVIDER, LOOP OPEN
    // Code 8 at 0.9 V is 4.0 GHz, so FB comes every 32 cycles, 8 ns; code 7 is 4.05 GHz, 7.9012 ns.
    auto corner = read_corner(cases("linear"));
    for (int code : {8, 7}) {
        Counting control(running(code, false));
        Loop loop(corner, control);
        loop.set_voltages(0.9);
        loop.align();
        loop.run_until(10.0005e-6);
        double fb_period = 32 / (4.0e9 + (8 - code) * 50e6);
        long edges = static_cast<long>(std::floor(10.0005e-6 / fb_period)) + 1;
        that(loop.feedback_edges() == edges, "code " + std::to_string(code) + ": FB edges in 10 us");
        near(loop.last_feedback(), (edges - 1) * fb_period, 1e-15, "code " + std::to_string(code) + ": last FB edge");
        near(loop.vctrl(), 0.9, 1e-12, "VCTRL still with the pump off");
        that(control.feedbacks == (edges - 1) / 4, "FB8 toggles every fourth FB edge");
        that(control.clocks == loop.reference_edges(), "CLK62 toggles on every REF edge");
    }

    // a slip puts the next FB edge one period late
    {
        Counting control(running(8, false));
        Loop loop(corner, control);
        loop.set_voltages(0.9);
        loop.align();
        loop.run_until(1e-6 + 1e-9);
        loop.slip();
        loop.run_until(1e-6 + 10e-9);
        near(loop.last_feedback(), 1e-6, 1e-15, "no FB edge one period after a slip");
        loop.run_until(1e-6 + 17e-9);
        near(loop.last_feedback(), 1e-6 + 16e-9, 1e-15, "FB edge two periods after a slip");
    }

    // no oscillator, no FB; with REF stopped, FB8 still reaches the logic
    {
        auto levels = running(8, false);
        levels.en_vco = false;
        Counting control(levels);
        Loop loop(corner, control);
        loop.set_voltages(0.9);
        loop.run_until(1e-6);
        that(loop.feedback_edges() == 0 && loop.frequency() == 0, "no FB edge with the oscillator off");

        Counting stopped(running(8, false));
        Loop quiet(corner, stopped);
        quiet.set_voltages(0.9);
        quiet.reference.stop(0.5e-6, 2e-6);
        quiet.run_until(2e-6 - 1e-12);
        that(quiet.last_reference() < 0.5e-6, "no REF edge while stopped");
        that(stopped.feedbacks >= 2e-6 / (4 * period) - 1, "FB8 toggles while REF is stopped");
    }

    // STATIC PHASE OFFSET
    // In lock the charges balance. With 190 uA up and 200 uA down, UP must stay on longer:
    // 190 (200p + d) = 200 200p gives REF d = 10.526 ps ahead of FB. The other way round FB leads
    // by the same. With matched currents and DN turning on 5 ps after UP, UP is on 5 ps longer
    // unless FB leads REF by 5 ps.
    near(offset(with_pump(190e-6, 200e-6, 0)), -200e-12 * (200.0 / 190 - 1), 0.2e-12, "REF leads with a weak up current");
    near(offset(with_pump(200e-6, 190e-6, 0)), 200e-12 * (200.0 / 190 - 1), 0.2e-12, "FB leads with a weak down current");
    near(offset(with_pump(200e-6, 200e-6, 5e-12)), 5e-12, 0.2e-12, "FB leads by the DN skew");

    // A source on alone gives its pulsed current. The -2 fC of the overlap is then made up by the
    // up source alone at half its DC current, over twice the time.
    auto weak_alone = with_pump(190e-6, 200e-6, 0);
    weak_alone.loop.alone_vcp_v = 0.9;
    weak_alone.loop.up_alone_a = 95e-6;
    weak_alone.loop.down_alone_a = 200e-6;
    near(offset(weak_alone), -400e-12 * (200.0 / 190 - 1), 0.4e-12, "REF leads further with a weak up source alone");
    auto strong_alone = with_pump(200e-6, 190e-6, 0);
    strong_alone.loop.alone_vcp_v = 0.9;
    strong_alone.loop.up_alone_a = 200e-6;
    strong_alone.loop.down_alone_a = 380e-6;
    near(offset(strong_alone), 100e-12 * (200.0 / 190 - 1), 0.2e-12, "FB leads less with a strong down source alone");
    near(offset(with_pump(200e-6, 200e-6, -5e-12)), -5e-12, 0.2e-12, "REF leads by a negative skew");
}
