#include "check.hpp"
#include "synth.hpp"

#include "measure/figures.hpp"
#include "measure/offset.hpp"
#include "measure/signal.hpp"

#include <cmath>

using namespace sokmeas;

namespace {

const double period = 8e-9;

// REF every 8 ns from 4 ns, FB off by the given errors. The pump current is a 200 ps pulse after
// each REF edge carrying zero + gain * error.
struct Case {
    std::vector<double> ref;
    std::vector<double> fb;
    Signal current;
};

Case offset_case(const std::vector<double>& errors, double zero, double gain)
{
    Case made;
    for (std::size_t k = 0; k < errors.size(); ++k) {
        made.ref.push_back(4e-9 + double(k) * period);
        made.fb.push_back(made.ref.back() + errors[k]);
    }
    auto times = synth::sample_times(0, made.ref.back() + 6.5e-9, 5e-12, 8e-12);
    made.current = synth::sample(times, [&](double t) {
        for (std::size_t k = 0; k < errors.size(); ++k)
            if (t >= made.ref[k] + 0.1e-9 && t < made.ref[k] + 0.3e-9)
                return (zero + gain * errors[k]) / 0.2e-9;
        return 0.0;
    });
    return made;
}

}  // namespace

void test_offset()
{
    const std::vector<double> errors{0, 0, 20e-12, -20e-12, 0, 20e-12, -20e-12, 0};

    // 3 fC at zero error and 200 uA: the pump is balanced 15 ps early
    auto early = offset_case(errors, 3e-15, 200e-6);
    auto figures = measure_offset(early.ref, early.fb, early.current);
    check::near(figure(figures, "offset_ps"), -15, 0.3, "offset with net up charge");
    check::near(figure(figures, "pump_ua"), 200, 4, "pump current");
    check::near(figure(figures, "zero_error_fc"), 3, 0.06, "charge at zero error");

    // Net down charge and a weaker pump: balanced 10 ps late
    auto late = offset_case(errors, -1e-15, 100e-6);
    check::near(figure(measure_offset(late.ref, late.fb, late.current), "offset_ps"), 10, 0.3, "offset with net down charge");

    // Failures
    auto flat = offset_case(std::vector<double>(8, 0.0), 3e-15, 200e-6);
    check::fails([&] { measure_offset(flat.ref, flat.fb, flat.current); }, "one error only");
    auto reversed = offset_case(errors, 3e-15, -200e-6);
    check::fails([&] { measure_offset(reversed.ref, reversed.fb, reversed.current); }, "current against the error");
    auto short_run = offset_case({0, 20e-12, -20e-12}, 3e-15, 200e-6);
    check::fails([&] { measure_offset(short_run.ref, short_run.fb, short_run.current); }, "three REF edges");
}

void test_pulses()
{
    // Three quiet periods, then seven of a 100 ps error. 2 fC flows at no error, and each pulse
    // carries 2 fC plus 130 uA times its error, so the source on alone gives 130 uA.
    std::vector<double> down{0, 0, 0, 0};
    for (int k = 0; k < 7; ++k)
        down.push_back(-100e-12);
    auto train = offset_case(down, 2e-15, 130e-6);
    auto figures = measure_pulses(train.ref, train.fb, train.current);
    check::near(figure(figures, "alone_ua"), 130, 2, "down source alone");
    check::near(figure(figures, "pulses"), 7, 0, "pulses counted");

    // The same train the other way with a stronger source
    std::vector<double> up = down;
    for (auto& error : up)
        error = -error;
    auto rising = offset_case(up, 2e-15, 180e-6);
    check::near(figure(measure_pulses(rising.ref, rising.fb, rising.current), "alone_ua"), 180, 3, "up source alone");

    // Failures
    auto mixed = offset_case({0, 0, 0, 100e-12, -100e-12, 100e-12, -100e-12}, 0, 130e-6);
    check::fails([&] { measure_pulses(mixed.ref, mixed.fb, mixed.current); }, "errors of both signs");
    auto no_quiet = offset_case(std::vector<double>(8, -100e-12), 0, 130e-6);
    check::fails([&] { measure_pulses(no_quiet.ref, no_quiet.fb, no_quiet.current); }, "no period of no error");
    auto against = offset_case(down, 0, -130e-6);
    check::fails([&] { measure_pulses(against.ref, against.fb, against.current); }, "charge against the error");
}
