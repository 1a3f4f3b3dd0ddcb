#include "model/bench.hpp"

#include "model/linear.hpp"
#include "model/logic.hpp"
#include "model/loop.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <ostream>
#include <sstream>

namespace sokmodel {

namespace {

constexpr int window_cycles = 2048;    // CLK62 cycles
constexpr int target = 512;            // FB8 edges in a window
constexpr double lock_limit = 1e-3;    // reset release to lock, longest wait

enum Address { ctrl_address = 0, bank_address = 1, div_address = 2, status_address = 3, count_low = 4, count_high = 5 };
enum Status { locked_bit = 1, lost_bit = 2, ref_lost_bit = 4, cal_done_bit = 8, cal_fail_bit = 16, refused_bit = 32 };

using Failures = std::vector<std::string>;

std::string show(double value)
{
    std::ostringstream text;
    text.precision(4);
    text << value;
    return text.str();
}

// HARNESS
// The Verilated logic closed around the loop, with every change of its flags recorded
class Harness {
public:
    explicit Harness(const Corner& corner) : loop(corner, control)
    {
        // the bank search may visit any code
        corner.tuning.require_every_code();
        loop.set_voltages(0);
        loop.on_outputs = [this](double time, const ControlOutputs& levels) { record(time, levels); };
    }

    double period() const { return 1 / loop.corner().loop.fref_hz; }
    double window() const { return 2.0 * window_cycles * period(); }

    void power_up()
    {
        control.reset(true);
        loop.refresh();
        loop.run_until(4.5 * period());
        control.reset(false);
        loop.refresh();
        released = loop.time();
    }

    void run_for(double span) { loop.run_until(loop.time() + span); }

    bool run_until(const std::function<bool()>& done, double limit)
    {
        while (!done() && loop.time() < limit)
            loop.run_until(std::min(limit, loop.time() + 1e-6));
        return done();
    }

    int read(int address) { return control.read(address); }
    int count() { return read(count_low) | (read(count_high) & 7) << 8; }

    void write(int address, int data)
    {
        control.write(address, data);
        for (int cycles = 0; control.writing() && cycles < 8; ++cycles)
            run_for(period());
        loop.refresh();
    }

    const ControlOutputs& levels() const { return loop.outputs(); }

    LogicControl control;
    Loop loop;
    double released = 0;
    std::vector<double> locked_rises, locked_falls, lost_rises, ref_lost_rises, hold_falls, cal_done_rises;

private:
    void record(double time, const ControlOutputs& levels)
    {
        auto rise = [&](bool now, bool before, std::vector<double>& times) {
            if (now && !before)
                times.push_back(time);
        };
        rise(levels.locked, last_.locked, locked_rises);
        rise(!levels.locked, !last_.locked, locked_falls);
        rise(levels.lost, last_.lost, lost_rises);
        rise(levels.ref_lost, last_.ref_lost, ref_lost_rises);
        rise(!levels.hold, !last_.hold, hold_falls);
        rise(levels.cal_done, last_.cal_done, cal_done_rises);
        last_ = levels;
    }

    ControlOutputs last_;
};

std::size_t count_after(const std::vector<double>& times, double from)
{
    return static_cast<std::size_t>(std::count_if(times.begin(), times.end(), [&](double t) { return t > from; }));
}

// CODES THE CALIBRATION MAY TAKE
// The nearest code at VDD/2, or a neighbour whose distance to the target differs from it by less
// than one count of the two-window sum that decides between them.
std::vector<int> fair_codes(const Corner& corner)
{
    double goal = corner.loop.fref_hz * corner.loop.n;
    double middle = corner.loop.vdd_v / 2;
    double resolution = goal / (2 * window_cycles);
    int best = calibrated_code(corner);
    auto distance = [&](int code) { return std::abs(corner.tuning.curve(code).at(middle) - goal); };
    std::vector<int> fair{best};
    for (int code : {best - 1, best + 1})
        if (code >= 0 && code < codes && distance(code) - distance(best) < resolution)
            fair.push_back(code);
    return fair;
}

// WINDOW COUNTS
// The window restarts at the HOLD release, so window j ends (j + 1) windows later. Its count is
// read through the register bus half a window after that.
struct Windows {
    double start = 0;
    double length = 0;
    std::vector<int> counts;
};

void follow(Harness& harness, Windows& windows, double until)
{
    for (;;) {
        double at = windows.start + (windows.counts.size() + 1.5) * windows.length;
        if (at > until)
            break;
        harness.loop.run_until(at);
        windows.counts.push_back(harness.count());
    }
    harness.loop.run_until(until);
}

// The lock rule applied to the counts that the logic reported, against the times at which it
// raised and dropped locked. Returns the sum of (count - TARGET) in lock before any loss.
int judge(const Harness& harness, const Windows& windows, Failures& failures)
{
    bool locked = false, first_good = false;
    int sum = 0, drift = 0;
    bool lost = false;
    std::vector<double> rises, falls;
    for (std::size_t j = 0; j < windows.counts.size(); ++j) {
        int error = windows.counts[j] - target;
        double end = windows.start + (j + 1) * windows.length;
        if (!locked) {
            bool good = std::abs(error) <= 1;
            if (good && first_good) {
                locked = true;
                sum = 0;
                rises.push_back(end);
            }
            first_good = good;
        } else if (std::abs(error) >= 3 || std::abs(sum + error) >= 2) {
            locked = first_good = false;
            sum = 0;
            falls.push_back(end);
            lost = true;
        } else {
            sum += error;
            if (!lost)
                drift += error;
        }
    }

    double last = windows.start + (windows.counts.size() + 0.5) * windows.length;
    auto compare = [&](const std::vector<double>& expected, const std::vector<double>& seen, const char* what) {
        std::vector<double> judged;
        for (double t : seen)
            if (t > windows.start && t <= last)
                judged.push_back(t);
        if (judged.size() != expected.size()) {
            failures.push_back(std::string(what) + " changed " + std::to_string(judged.size())
                               + " times where the counts call for " + std::to_string(expected.size()));
            return;
        }
        for (std::size_t i = 0; i < expected.size(); ++i)
            if (std::abs(judged[i] - expected[i]) > 1e-6)
                failures.push_back(std::string(what) + " changed at " + show(judged[i] * 1e6) + " us, the window ended at "
                                   + show(expected[i] * 1e6) + " us");
    };
    compare(rises, harness.locked_rises, "locked (rising)");
    compare(falls, harness.locked_falls, "locked (falling)");
    bool lost_seen = count_after(harness.lost_rises, windows.start) > 0;
    if (lost_seen != !falls.empty())
        failures.push_back(lost_seen ? "lost was set with no loss of lock in the counts" : "lost was not set after a loss of lock");
    return drift;
}

// lock from reset, following the windows from the HOLD release
bool lock_first(Harness& harness, Windows& windows, Failures& failures)
{
    harness.power_up();
    if (!harness.run_until([&] { return !harness.hold_falls.empty(); }, harness.released + lock_limit)) {
        failures.push_back("HOLD never released");
        if (!harness.ref_lost_rises.empty())
            failures.push_back("ref_lost set " + std::to_string(harness.ref_lost_rises.size()) + " times with REF running");
        return false;
    }
    windows.start = harness.hold_falls.front();
    windows.length = harness.window();
    while (!harness.levels().locked && harness.loop.time() < harness.released + lock_limit)
        follow(harness, windows, harness.loop.time() + 0.5 * windows.length);
    if (!harness.levels().locked) {
        failures.push_back("no lock within " + show(lock_limit * 1e6) + " us of reset");
        return false;
    }
    follow(harness, windows, harness.loop.time() + windows.length);
    return true;
}

void expect(Failures& failures, bool condition, const std::string& what)
{
    if (!condition)
        failures.push_back(what);
}

std::string hex(int value)
{
    std::ostringstream text;
    text << "0x" << std::hex << value;
    return text.str();
}

void expect_status(Harness& harness, Failures& failures, int mask, int value, const std::string& when)
{
    int status = harness.read(status_address);
    if ((status & mask) != value)
        failures.push_back("STATUS reads " + hex(status) + " " + when);
}

// CASES

Failures cold_case(const Corner& corner)
{
    Failures failures;
    Harness harness(corner);
    Windows windows;
    if (!lock_first(harness, windows, failures))
        return failures;
    follow(harness, windows, harness.loop.time() + 4 * windows.length);
    judge(harness, windows, failures);

    const auto& levels = harness.levels();
    expect(failures, levels.locked && count_after(harness.locked_falls, windows.start) == 0, "lock not held for four windows");
    expect(failures, harness.lost_rises.empty() && harness.ref_lost_rises.empty(), "lost or ref_lost set in a clean start");
    expect(failures, levels.cal_done && !levels.cal_fail, "calibration did not end cleanly");
    expect(failures, !levels.hold && levels.en_cp && levels.en_vco && levels.en_bias, "pump, oscillator or bias not running");
    auto fair = fair_codes(corner);
    expect(failures, std::find(fair.begin(), fair.end(), levels.bank) != fair.end(),
           "code " + std::to_string(levels.bank) + " is not the one nearest the target (" + std::to_string(fair.front()) + ")");
    expect_status(harness, failures, 0xff, 0xc9, "in lock, 0xc9 expected");
    expect(failures, harness.read(bank_address) == levels.bank, "BANK does not read the applied code");
    expect(failures, harness.read(div_address) == 0x08, "DIV does not read its reset value");
    expect(failures, std::abs(harness.count() - target) <= 1, "COUNT is not within one of 512 in lock");
    return failures;
}

Failures unreachable_case(const Corner& original, double scale, int nearest)
{
    Corner corner = original;
    for (int code = 0; code < codes; ++code) {
        auto points = corner.tuning.curve(code).points();
        for (auto& point : points)
            point.value *= scale;
        corner.tuning.set(code, Curve(points));
    }
    Failures failures;
    Harness harness(corner);
    harness.power_up();
    harness.run_until([&] { return harness.levels().cal_done; }, harness.released + lock_limit);
    if (!harness.levels().cal_done) {
        failures.push_back("the search never ended");
        if (!harness.ref_lost_rises.empty())
            failures.push_back("ref_lost set " + std::to_string(harness.ref_lost_rises.size()) + " times with REF running");
        return failures;
    }
    harness.run_for(6 * harness.window());
    const auto& levels = harness.levels();
    expect(failures, levels.cal_fail, "cal_fail not set");
    expect(failures, levels.bank == nearest, "code " + std::to_string(levels.bank) + " kept, " + std::to_string(nearest) + " is nearest");
    expect(failures, harness.locked_rises.empty(), "locked rose with no code reaching the target");
    expect_status(harness, failures, locked_bit | cal_done_bit | cal_fail_bit, cal_done_bit | cal_fail_bit,
                  "after a failed search, cal_done and cal_fail expected");
    return failures;
}

// The applied code's curve is moved so that the target lies beyond_hz past its end, below the
// curve (positive) or above it (negative).
Failures drift_case(const Corner& corner, double beyond_hz)
{
    Failures failures;
    Harness harness(corner);
    Windows windows;
    if (!lock_first(harness, windows, failures))
        return failures;
    double goal = corner.loop.fref_hz * corner.loop.n;
    int code = harness.levels().bank;
    const auto& curve = corner.tuning.curve(code);
    harness.loop.offset_hz[code] = beyond_hz > 0 ? goal - beyond_hz - curve.highest() : goal - beyond_hz - curve.lowest();
    double moved = harness.loop.time();

    // one window count is 4 N fref / WINDOW in frequency, and the running sum trips at 2
    double count_hz = 4 * corner.loop.n * corner.loop.fref_hz / window_cycles;
    int allowed = static_cast<int>(std::ceil(2 / (std::abs(beyond_hz) / count_hz))) + 2;
    follow(harness, windows, moved + allowed * windows.length);
    judge(harness, windows, failures);
    expect(failures, count_after(harness.lost_rises, moved) == 1 && count_after(harness.locked_falls, moved) >= 1,
           "lock not lost within " + std::to_string(allowed) + " windows of the move");
    return failures;
}

Failures slip_case(const Corner& corner)
{
    Failures failures;
    Harness harness(corner);
    Windows windows;
    if (!lock_first(harness, windows, failures))
        return failures;
    for (int slip = 0; slip < 10; ++slip) {
        harness.loop.slip();
        follow(harness, windows, harness.loop.time() + 1e-6);
    }
    follow(harness, windows, harness.loop.time() + 6 * windows.length);
    int drift = judge(harness, windows, failures);
    // ten feedback periods are 1.25 FB8 periods, so the counts must fall short by one or two
    expect(failures, drift <= -1 || !harness.lost_rises.empty(), "the counts do not show the slips");
    return failures;
}

Failures reference_stop_case(const Corner& corner)
{
    Failures failures;
    Harness harness(corner);
    Windows windows;
    if (!lock_first(harness, windows, failures))
        return failures;
    double stop = harness.loop.time() + 0.1e-6;
    double back = stop + 20e-6;
    harness.loop.reference.stop(stop, back);

    for (double at : {stop + 2e-6, stop + 10e-6, stop + 19e-6}) {
        harness.loop.run_until(at);
        const auto& levels = harness.levels();
        std::string when = "at " + show((at - stop) * 1e6) + " us into the stop";
        expect(failures, !levels.locked && levels.lost && levels.ref_lost, "locked, lost and ref_lost outputs wrong " + when);
        expect_status(harness, failures, locked_bit | lost_bit | ref_lost_bit, lost_bit | ref_lost_bit,
                      when + ", lost and ref_lost expected");
    }
    expect(failures, count_after(harness.ref_lost_rises, stop) == 1 && harness.ref_lost_rises.back() < stop + 1e-6,
           "ref_lost not set within 1 us of the stop");

    harness.run_until([&] { return harness.levels().locked; }, back + 8 * harness.window());
    if (!harness.levels().locked) {
        failures.push_back("no lock within eight windows of the reference coming back");
        return failures;
    }
    double again = harness.locked_rises.back();
    expect(failures, again >= back + 2 * harness.window(),
           "locked again " + show((again - back) * 1e6) + " us after the reference came back, before two windows");

    harness.write(status_address, lost_bit | ref_lost_bit);
    expect(failures, !harness.levels().lost && !harness.levels().ref_lost, "lost and ref_lost outputs not cleared by a write");
    expect_status(harness, failures, locked_bit | lost_bit | ref_lost_bit, locked_bit, "after the flags were cleared");
    double cleared = harness.loop.time();
    harness.run_for(2 * harness.window());
    expect(failures, count_after(harness.lost_rises, cleared) == 0 && count_after(harness.locked_falls, cleared) == 0,
           "lock not held after the reference came back");
    return failures;
}

Failures register_case(const Corner& corner)
{
    Failures failures;
    Harness harness(corner);
    Windows windows;
    if (!lock_first(harness, windows, failures))
        return failures;
    int code = harness.levels().bank;
    double start = harness.loop.time();

    harness.write(ctrl_address, 0x11);     // enable, MSEL 2
    expect(failures, harness.control.msel() == 2 && harness.read(ctrl_address) == 0x11, "CTRL write of MSEL not taken");
    harness.write(bank_address, 0x03);     // manual code, manual bank off
    expect(failures, harness.levels().bank == code && harness.read(bank_address) == code,
           "a manual code changed the bank with manual mode off");
    harness.write(div_address, 0x08);
    expect(failures, harness.read(div_address) == 0x08 && harness.levels().divide() == 32, "DIV of M 8 and A 0 not kept");
    expect_status(harness, failures, 0xff, 0xc9, "after the writes, 0xc9 expected");

    follow(harness, windows, harness.loop.time() + 3 * windows.length);
    judge(harness, windows, failures);
    expect(failures, count_after(harness.locked_falls, start) == 0 && harness.lost_rises.empty(),
           "lock lost after register writes");
    return failures;
}

Failures restart_case(const Corner& corner)
{
    Failures failures;
    Harness harness(corner);
    Windows windows;
    if (!lock_first(harness, windows, failures))
        return failures;
    double start = harness.loop.time();

    harness.write(ctrl_address, 0x03);     // enable, restart
    harness.run_for(4 * harness.period());
    const auto& levels = harness.levels();
    expect(failures, !levels.locked && levels.hold && !levels.en_cp && !levels.cal_done, "restart did not go back to the search");
    expect(failures, (harness.read(ctrl_address) & 0x02) == 0, "restart bit does not clear itself");

    harness.run_until([&] { return harness.levels().locked; }, start + 14 * harness.window());
    expect(failures, harness.levels().locked, "no lock within fourteen windows of the restart");
    expect(failures, harness.levels().cal_done && !harness.levels().cal_fail, "calibration did not end cleanly");
    auto fair = fair_codes(corner);
    expect(failures, std::find(fair.begin(), fair.end(), harness.levels().bank) != fair.end(),
           "code " + std::to_string(harness.levels().bank) + " after the restart");
    expect(failures, harness.lost_rises.empty(), "a restart set lost");
    return failures;
}

Failures refused_case(const Corner& corner)
{
    Failures failures;
    Harness harness(corner);
    Windows windows;
    if (!lock_first(harness, windows, failures))
        return failures;
    double start = harness.loop.time();

    for (int data : {0x03, 0x55}) {     // M below 4, then A equal to M
        harness.write(div_address, data);
        std::string name = "DIV write " + hex(data);
        expect(failures, harness.read(div_address) == 0x08, name + " changed DIV");
        expect(failures, harness.levels().m == 8 && harness.levels().a == 0, name + " changed M or A");
        expect_status(harness, failures, refused_bit, refused_bit, "after " + name + ", div_refused expected");
        harness.write(status_address, refused_bit);
        expect_status(harness, failures, refused_bit, 0, "after div_refused was cleared");
    }
    harness.write(div_address, 0x08);
    expect_status(harness, failures, refused_bit, 0, "after a valid DIV write");

    follow(harness, windows, harness.loop.time() + 2 * windows.length);
    judge(harness, windows, failures);
    expect(failures, count_after(harness.locked_falls, start) == 0 && harness.lost_rises.empty(),
           "lock lost after refused writes");
    return failures;
}

}  // namespace

ColdStart cold_start(const Corner& corner, const std::string& trace)
{
    Harness harness(corner);
    std::ofstream out;
    if (!trace.empty()) {
        out.open(trace);
        if (!out)
            throw ModelError("cannot write " + trace);
        out << "# time_s vctrl_v vcp_v freq_hz bank hold en_cp locked\n";
        harness.loop.sample_period = 50e-9;
        harness.loop.on_sample = [&](double time) {
            const auto& levels = harness.levels();
            out << time << ' ' << harness.loop.vctrl() << ' ' << harness.loop.vcp() << ' ' << harness.loop.frequency() << ' '
                << levels.bank << ' ' << levels.hold << ' ' << levels.en_cp << ' ' << levels.locked << '\n';
        };
    }
    harness.power_up();
    harness.run_until([&] { return harness.levels().locked; }, harness.released + lock_limit);
    ColdStart result{harness.levels().locked, 0, harness.levels().bank, lock_limit};
    if (result.locked)
        result.lock_s = harness.locked_rises.front() - harness.released;
    return result;
}

int logic_bench(const std::string& folder, std::ostream& out, std::ostream& err)
{
    auto tt = read_corner(folder + "/tt");
    auto ss = read_corner(folder + "/ss");
    auto ff = read_corner(folder + "/ff");

    std::vector<std::pair<std::string, std::function<Failures()>>> cases{
        {"cold_tt", [&] { return cold_case(tt); }},
        {"cold_ss", [&] { return cold_case(ss); }},
        {"cold_ff", [&] { return cold_case(ff); }},
        {"unreachable_low", [&] { return unreachable_case(tt, 0.85, 0); }},
        {"unreachable_high", [&] { return unreachable_case(tt, 1.15, 15); }},
        {"drift_4mhz_low_tt", [&] { return drift_case(tt, 4e6); }},
        {"drift_12mhz_high_tt", [&] { return drift_case(tt, -12e6); }},
        {"drift_4mhz_low_ss", [&] { return drift_case(ss, 4e6); }},
        {"drift_4mhz_high_ff", [&] { return drift_case(ff, -4e6); }},
        {"ten_slips", [&] { return slip_case(tt); }},
        {"reference_stop_tt", [&] { return reference_stop_case(tt); }},
        {"reference_stop_ss", [&] { return reference_stop_case(ss); }},
        {"reference_stop_ff", [&] { return reference_stop_case(ff); }},
        {"registers_in_lock", [&] { return register_case(tt); }},
        {"restart", [&] { return restart_case(tt); }},
        {"refused_divider", [&] { return refused_case(tt); }},
    };

    int failed = 0;
    for (const auto& [name, run] : cases) {
        auto failures = run();
        if (!failures.empty())
            ++failed;
        for (const auto& failure : failures)
            err << "logic case " << name << ": " << failure << '\n';
    }
    out << "cases = " << cases.size() << '\n' << "failures = " << failed << '\n';
    return 0;
}

}  // namespace sokmodel
