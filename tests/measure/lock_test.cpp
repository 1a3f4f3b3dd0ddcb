#include "check.hpp"
#include "synth.hpp"

#include "measure/cli.hpp"
#include "measure/lock.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

using namespace sokmeas;
using synth::pi;

namespace {

const double ref_period = 8e-9;
const double pump = 200e-6;

struct Case {
    double offset;  // FB minus REF
    double skew;    // UP fall minus DN fall
    double ripple = 1e-3;
    int cycles = 48;
    int missing_dn = -1;  // cycle without a DN pulse
};

struct Pulse {
    double rise;
    double fall;
};

// Linear edges of 20 ps centred on the given times
double level(double time, const std::vector<Pulse>& pulses)
{
    auto ramp = [&](double centre) { return std::clamp((time - centre) / 20e-12 + 0.5, 0.0, 1.0); };
    double sum = 0;
    for (const auto& pulse : pulses)
        if (time > pulse.rise - 1e-9 && time < pulse.fall + 1e-9)
            sum += ramp(pulse.rise) - ramp(pulse.fall);
    return sum;
}

// REF every 8 ns from 6 ns. UP and DN rise 50 ps after REF and FB and fall 250 ps after the later
// of the two, UP later by the skew. The pump gives +-200 uA where one of them is high. UPB trails
// UP by 10 ps and DNB leads DN by 6 ps, so the pairs cross 5 ps later and 3 ps earlier.
LockRun lock_run(const Case& spec)
{
    std::vector<double> ref_rising, fb_rising;
    std::vector<Pulse> up, dn;
    for (int k = 0; k < spec.cycles; ++k) {
        double ref = 6e-9 + k * ref_period;
        double reset = ref + std::max(0.0, spec.offset) + 250e-12;
        ref_rising.push_back(ref);
        fb_rising.push_back(ref + spec.offset);
        up.push_back({ref + 50e-12, reset + spec.skew});
        if (k != spec.missing_dn)
            dn.push_back({ref + spec.offset + 50e-12, reset});
    }

    auto shifted = [](const std::vector<Pulse>& pulses, double shift) {
        auto result = pulses;
        for (auto& pulse : result) {
            pulse.rise += shift;
            pulse.fall += shift;
        }
        return result;
    };
    auto upb = shifted(up, 10e-12);
    auto dnb = shifted(dn, -6e-12);

    auto times = synth::sample_times(0, 6e-9 + spec.cycles * ref_period, 1e-12, 3e-12);
    return {
        synth::sample(times, [&](double t) { return 1.8 * synth::clock(t, ref_rising, 4e-9, 30e-12); }),
        synth::sample(times, [&](double t) { return 1.8 * synth::clock(t, fb_rising, 4e-9, 30e-12); }),
        synth::sample(times, [&](double t) { return 1.8 * level(t, up); }),
        synth::sample(times, [&](double t) { return 1.8 * (1 - level(t, upb)); }),
        synth::sample(times, [&](double t) { return 1.8 * level(t, dn); }),
        synth::sample(times, [&](double t) { return 1.8 * (1 - level(t, dnb)); }),
        synth::sample(times, [&](double t) { return pump * (level(t, up) - level(t, dn)); }),
        synth::sample(times, [&](double t) { return 0.85 + spec.ripple * std::sin(2 * pi * 125e6 * t + 0.3); }),
    };
}

Figures lock_case(const Case& spec)
{
    return measure_lock(lock_run(spec), {0.9, 4e-9, 125e6, 150e6});
}

void check_case(const Case& spec, const std::string& what)
{
    auto figures = lock_case(spec);
    double late = std::max(0.0, spec.offset);
    check::near(figure(figures, "offset_ps"), spec.offset * 1e12, 0.01, what + ": offset_ps");
    check::near(figure(figures, "skew_ps"), (spec.skew + 8e-12) * 1e12, 0.01, what + ": skew_ps");
    check::near(figure(figures, "set_skew_ps"), 8, 0.01, what + ": set_skew_ps");
    check::near(figure(figures, "up_width_ps"), (late + 200e-12 + spec.skew) * 1e12, 0.01, what + ": up_width_ps");
    check::near(figure(figures, "down_width_ps"), (late - spec.offset + 200e-12) * 1e12, 0.01,
                what + ": down_width_ps");

    // UP leads where FB is late and trails by the skew, DN the reverse
    double into = pump * (std::max(0.0, spec.offset) + std::max(0.0, spec.skew));
    double out_of = -pump * (std::max(0.0, -spec.offset) + std::max(0.0, -spec.skew));
    check::near(figure(figures, "up_charge_fc"), into * 1e15, 0.02, what + ": up_charge_fc");
    check::near(figure(figures, "down_charge_fc"), out_of * 1e15, 0.02, what + ": down_charge_fc");
    check::near(figure(figures, "net_charge_fc"), (into + out_of) * 1e15, 0.02, what + ": net_charge_fc");

    check::near(figure(figures, "spur_dbc"), 20 * std::log10(150e6 * spec.ripple / 250e6), 0.05, what + ": spur_dbc");
    check::near(figure(figures, "lock_vctrl_v"), 0.85, 1e-5, what + ": lock_vctrl_v");
    check::near(figure(figures, "lock_cycles"), spec.cycles, 0, what + ": lock_cycles");
}

}  // namespace

void test_lock()
{
    check_case({-14e-12, 5e-12}, "FB early, UP falls late");
    check_case({9e-12, -3e-12}, "FB late, DN falls late");
    check::near(figure(lock_case({-14e-12, 5e-12, 2e-3}), "spur_dbc"), 20 * std::log10(150e6 * 2e-3 / 250e6), 0.05,
                "2 mV ripple");

    // Failures
    check::fails([] { lock_case({-14e-12, 5e-12, 1e-3, 39}); }, "39 cycles");
    check::fails([] { lock_case({-14e-12, 5e-12, 1e-3, 48, 20}); }, "a cycle without DN");
    check::fails([] { lock_case({4.1e-9, 0}); }, "FB half a period away");
    check::fails([] { measure_lock(lock_run({0, 0}), {0.9, 4e-9, 125e6, 0}); }, "zero Kvco");

    // Through the command line
    auto run = lock_run({-14e-12, 5e-12});
    synth::write_table("lock_wave.txt", {"v(ref)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "i(vpump)", "v(vctrl)"},
                       {run.ref, run.fb, run.up, run.upb, run.dn, run.dnb, run.current, run.vctrl});
    std::vector<std::string> args{"lock",    "lock_wave.txt", "--ref",   "v(ref)",   "--fb",      "v(fb)",
                                  "--up",    "v(up)",         "--upb",   "v(upb)",   "--dn",      "v(dn)",
                                  "--dnb",   "v(dnb)",        "--current", "i(vpump)", "--vctrl", "v(vctrl)",
                                  "--level", "0.9",           "--from",  "4e-9",     "--fref",    "125e6",
                                  "--kvco",  "150e6"};
    std::ostringstream out, err;
    check::that(sokmeas::run(args, out, err) == 0, "lock command: status 0, message " + err.str());
    check::that(out.str().find("offset_ps = -14") != std::string::npos, "lock command prints offset_ps = -14");

    auto without = args;
    without.erase(without.begin() + 6, without.begin() + 8);
    std::ostringstream none, message;
    check::that(sokmeas::run(without, none, message) == 2, "lock command without --up fails");
    check::that(message.str().find("--up is required") != std::string::npos, "lock command names --up");
}
