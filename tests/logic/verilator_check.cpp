#include "Vctrl.h"
#include "verilated.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>

namespace {

constexpr int64_t kClockHalfPs = 8000;
constexpr int64_t kLockPeriodPs = 64000;
constexpr int64_t kLockPhasePs = 3000;
constexpr int64_t kWindowPs = 2048 * 2 * kClockHalfPs;
constexpr int64_t kSettlePs = 5000000;
constexpr double kTargetHz = 4.0e9;
constexpr double kTuningHz = 60.0e6;

struct Bench {
    std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    std::unique_ptr<Vctrl> dut{new Vctrl{context.get()}};
    int64_t now = 0;
    int64_t next_clock = kClockHalfPs;
    int64_t next_fb8 = -1;
    int64_t pump_on = -1;
    bool clock_running = true;
    int64_t outage_period = 0;
    int checks = 0;
    int failures = 0;

    static double code_hz(int code) { return 4.45e9 - 55.0e6 * code; }

    bool in_lock() const {
        double frequency = code_hz(dut->bank);
        return dut->en_cp && !dut->hold && pump_on >= 0 && now - pump_on >= kSettlePs &&
               std::fabs(frequency - kTargetHz) <= kTuningHz && outage_period == 0;
    }

    int64_t half_period() const {
        if (outage_period != 0) return outage_period / 2;
        double frequency = code_hz(dut->bank);
        if (dut->en_cp && !dut->hold && pump_on >= 0 && now - pump_on >= kSettlePs)
            frequency = frequency > kTargetHz ? std::fmax(kTargetHz, frequency - kTuningHz)
                                              : std::fmin(kTargetHz, frequency + kTuningHz);
        return static_cast<int64_t>(std::llround(128.0e12 / frequency));
    }

    // STEP TO THE NEXT EDGE
    void step() {
        bool fb8_on = dut->div_rstn && dut->en_vco;
        if (!fb8_on) {
            next_fb8 = -1;
            dut->fb8 = 0;
        } else if (next_fb8 < 0) {
            next_fb8 = now + half_period();
        }

        int64_t next = clock_running ? next_clock : INT64_MAX;
        if (next_fb8 >= 0 && next_fb8 < next) next = next_fb8;
        now = next;
        context->time(now);

        if (clock_running && now == next_clock) {
            dut->clk62 = !dut->clk62;
            next_clock += kClockHalfPs;
        }
        if (now == next_fb8) {
            dut->fb8 = !dut->fb8;
            if (in_lock() && !dut->fb8) {
                // Hold FB8 at a fixed phase to CLK62 in lock, as the loop would.
                int64_t cycle = 2 * kClockHalfPs;
                int64_t target = now + kLockPeriodPs / 2 - kLockPhasePs;
                next_fb8 = (target + cycle / 2) / cycle * cycle + kLockPhasePs;
            } else {
                next_fb8 = now + (in_lock() ? kLockPeriodPs / 2 : half_period());
            }
        }

        bool pump = dut->en_cp;
        dut->eval();
        if (!pump && dut->en_cp) pump_on = now;
    }

    void run_until(int64_t time) {
        while (now < time) step();
    }

    template <typename Condition>
    bool wait_for(Condition condition, int64_t timeout) {
        int64_t end = now + timeout;
        while (now < end) {
            step();
            if (condition()) return true;
        }
        return false;
    }

    uint8_t read(int address) {
        dut->addr = address;
        dut->eval();
        uint8_t value = dut->rdata;
        dut->addr = 0;
        dut->eval();
        return value;
    }

    void check(bool pass, const char* name) {
        ++checks;
        if (!pass) ++failures;
        std::printf("%s %s\n", pass ? "PASS" : "FAIL", name);
    }
};

}  // namespace

int main(int argc, char** argv) {
    Bench bench;
    bench.context->commandArgs(argc, argv);
    Vctrl& dut = *bench.dut;

    // RESET
    dut.rst_n = 0;
    dut.eval();
    bench.run_until(100000);
    dut.rst_n = 1;
    int64_t start = bench.now;

    // COLD START
    bool locked = bench.wait_for([&] { return dut.locked; }, 20 * kWindowPs);
    bench.check(locked && dut.cal_done && !dut.cal_fail && dut.bank == 8, "cold start locks on code 8");
    if (locked) std::printf("cold_start_us = %.2f\n", (bench.now - start) / 1.0e6);

    // LOCK HOLD
    bool broken = bench.wait_for([&] { return !dut.locked || dut.lost || dut.ref_lost; }, 10 * kWindowPs);
    bench.check(!broken, "lock held for ten windows without a flag");

    // REFERENCE OUTAGE
    bench.clock_running = false;
    bench.outage_period = 70000;
    bench.run_until(bench.now + 10 * 70000);
    uint8_t status = bench.read(3);
    bench.check(!dut.locked && dut.lost && dut.ref_lost && (status & 0x7) == 0x6,
                "watchdog flags the dead reference with CLK62 stopped");
    bench.run_until(bench.now + 20000000);
    status = bench.read(3);
    bench.check((status & 0x7) == 0x6, "flags read while CLK62 is still stopped");
    bench.outage_period = 0;
    bench.clock_running = true;
    bench.next_clock = bench.now + kClockHalfPs;
    int64_t back = bench.now;
    locked = bench.wait_for([&] { return dut.locked; }, 5 * kWindowPs);
    bench.check(locked && bench.now - back >= 2 * kWindowPs && dut.ref_lost,
                "lock again only after two good windows, ref_lost kept");

    std::printf("checks = %d\nfailures = %d\n", bench.checks, bench.failures);
    dut.final();
    return 0;
}
