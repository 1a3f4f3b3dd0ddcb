// Quick self-check of ctrl against a behavioural oscillator that follows the applied bank code.
`timescale 1ns / 1ps

module ctrl_check #(
    parameter int WINDOW = 2048,
    parameter int TARGET = 512,
    parameter int BIAS_WAIT = 625
);

    localparam real CLK62_HALF_NS = 8.0;
    localparam real FB8_PHASE_NS  = 3.0;           // FB8 rising edge after CLK62 in lock
    localparam real WINDOW_NS     = 16.0 * WINDOW;
    localparam real TARGET_HZ     = 4.0e9;
    localparam real TUNING_HZ     = 60.0e6;        // reach of one code either side of mid-supply
    localparam real SETTLE_NS     = 5000.0;        // loop settling after the HOLD release

    // DUT
    logic       clk62 = 1'b0;
    logic       rst_n = 1'b0;
    logic       fb8 = 1'b0;
    logic [3:0] addr = '0;
    logic [7:0] wdata = '0;
    logic       write = 1'b0;
    logic [7:0] rdata;
    logic [3:0] bank;
    logic       en_bias;
    logic       en_vco;
    logic       en_cp;
    logic       hold;
    logic       div_rstn;
    logic [3:0] m;
    logic [2:0] a;
    logic [1:0] msel;
    logic       locked;
    logic       lost;
    logic       ref_lost;
    logic       cal_done;
    logic       cal_fail;

`ifdef GATES
    // The synthesised netlist has the default parameters built in.
    ctrl dut (.*);
`else
    ctrl #(
        .WINDOW    (WINDOW),
        .TARGET    (TARGET),
        .BIAS_WAIT (BIAS_WAIT)
    ) dut (.*);
`endif

    // RESULTS
    int checks = 0;
    int failures = 0;

    task automatic check(input bit pass, input string name);
        checks++;
        if (pass) begin
            $display("PASS %s", name);
        end else begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    // REFERENCE CLOCK
    bit clk62_run = 1'b1;

    initial begin
        forever begin
            #(CLK62_HALF_NS);
            if (clk62_run)
                clk62 = ~clk62;
        end
    end

    // OSCILLATOR STAND-IN
    // Frequency at mid-supply for each code falls by 55 MHz a step from 4.45 GHz at code 0.
    // Once the pump runs, a code that reaches 4.0 GHz locks there after SETTLE_NS, and one that
    // does not sits at the end of its reach.
    real  shift_hz = 0.0;        // moves the whole bank
    real  error_hz = 0.0;        // frequency error forced in lock
    real  outage_period_ns = 0.0; // FB8 period while the reference is stopped, 0 when running
    bit   fb8_stopped = 1'b0;
    real  pump_on_time = 0.0;
    bit   aligned = 1'b0;

    function automatic real code_hz(input logic [3:0] code);
        return 4.45e9 - 55.0e6 * real'(code) + shift_hz;
    endfunction

    function automatic bit can_lock(input logic [3:0] code);
        return (code_hz(code) - TUNING_HZ <= TARGET_HZ) && (code_hz(code) + TUNING_HZ >= TARGET_HZ);
    endfunction

    function automatic bit in_lock_mode();
        return en_cp && !hold && can_lock(bank) && ($realtime - pump_on_time >= SETTLE_NS)
               && outage_period_ns == 0.0;
    endfunction

    function automatic real fb8_period_ns();
        real frequency;
        frequency = code_hz(bank);
        if (outage_period_ns != 0.0)
            return outage_period_ns;
        if (en_cp && !hold && ($realtime - pump_on_time >= SETTLE_NS)) begin
            if (can_lock(bank))
                frequency = TARGET_HZ + error_hz;
            else if (frequency > TARGET_HZ)
                frequency = frequency - TUNING_HZ;
            else
                frequency = frequency + TUNING_HZ;
        end
        return 256.0e9 / frequency;
    endfunction

    always @(posedge en_cp)
        pump_on_time = $realtime;

    initial begin
        real period;
        forever begin
            wait (div_rstn && en_vco && !fb8_stopped);
            if (in_lock_mode() && error_hz == 0.0) begin
                if (!aligned && clk62_run) begin
                    @(posedge clk62);
                    #(FB8_PHASE_NS);
                    aligned = 1'b1;
                end
            end else begin
                aligned = 1'b0;
            end
            period = fb8_period_ns();
            fb8 = 1'b1;
            #(period / 2.0);
            fb8 = 1'b0;
            #(period / 2.0);
        end
    end

    // BUS ACCESS
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk62);
        addr  = address;
        wdata = data;
        write = 1'b1;
        @(negedge clk62);
        write = 1'b0;
        addr  = 4'd0;
    endtask

    // Read data is combinational, so a read works with CLK62 stopped.
    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        addr = address;
        #1;
        data = rdata;
        addr = 4'd0;
    endtask

    // WAITS WITH TIMEOUT
    task automatic wait_windows(input real windows);
        #(windows * WINDOW_NS);
    endtask

    task automatic wait_locked(input real timeout_ns, output bit seen);
        fork : wait_lock
            begin wait (locked === 1'b1); seen = 1'b1; disable wait_lock; end
            begin #(timeout_ns); seen = 1'b0; disable wait_lock; end
        join
    endtask

    task automatic wait_unlocked(input real timeout_ns, output bit seen);
        fork : wait_unlock
            begin wait (locked === 1'b0); seen = 1'b1; disable wait_unlock; end
            begin #(timeout_ns); seen = 1'b0; disable wait_unlock; end
        join
    endtask

    // On a gate netlist bank settles a few cell delays after cal_done, so it is read 1 ns later.
    task automatic wait_cal_done(input real timeout_ns, output bit seen);
        fork : wait_cal
            begin wait (cal_done === 1'b1); #1; seen = 1'b1; disable wait_cal; end
            begin #(timeout_ns); seen = 1'b0; disable wait_cal; end
        join
    endtask

    task automatic reset_dut();
        rst_n = 1'b0;
        #100;
        @(negedge clk62);
        rst_n = 1'b1;
    endtask

    // EXPECTED CODE
    // Largest code that reaches the target at mid-supply, then the nearer of it and the next.
    function automatic int expected_code();
        int best;
        best = 0;
        for (int code = 0; code < 16; code++)
            if (code_hz(4'(code)) >= TARGET_HZ)
                best = code;
        if (best < 15 && (TARGET_HZ - code_hz(4'(best + 1)) < code_hz(4'(best)) - TARGET_HZ))
            best = best + 1;
        return best;
    endfunction

    // Windows for a steady error to build a running sum of two counts
    function automatic real sum_windows(input real error);
        return 2.0 / (real'(TARGET) * error / TARGET_HZ);
    endfunction

    real sum_errors_hz[3] = '{12.0e6, 4.0e6, 1.0e6};

    // LOCK HOLD MONITOR
    bit hold_watch = 1'b0;
    int hold_breaks = 0;

    always @(negedge locked or posedge ref_lost or posedge lost)
        if (hold_watch)
            hold_breaks++;

    // SEQUENCE
    initial begin
        logic [7:0] value;
        bit         seen;
        real        start_time;
        real        lock_time;
        int         windows;

        $display("parameters WINDOW = %0d TARGET = %0d BIAS_WAIT = %0d", WINDOW, TARGET, BIAS_WAIT);

        // RESET VALUES
        reset_dut();
        start_time = $realtime;
        repeat (4) @(negedge clk62);
        read_register(4'd0, value);
        check(value == 8'h01, "CTRL reads 0x01 after reset");
        read_register(4'd2, value);
        check(value == 8'h08 && m == 4'd8 && a == 3'd0, "DIV reads M = 8, A = 0 after reset");
        check(en_bias && !en_vco && !div_rstn && !en_cp, "bias first, oscillator off");
        #(16.0 * BIAS_WAIT - 200.0);
        check(!en_vco, "oscillator still off before the bias wait ends");
        #400;
        check(en_vco && div_rstn && hold && !en_cp, "oscillator on with HOLD after the bias wait");
        read_register(4'd3, value);
        check(value[7:6] == 2'd1, "STATUS state is search");

        // BANK SEARCH AND COLD START
        wait_cal_done(12.0 * WINDOW_NS, seen);
        check(seen && !cal_fail, "search ends without failure");
        check(bank == 4'(expected_code()), $sformatf("search applies code %0d (expected %0d)", bank, expected_code()));
        read_register(4'd1, value);
        check(value == {4'd0, bank}, "BANK reads the applied code");
        @(negedge clk62);
        check(!hold && en_cp, "HOLD released and pump on after the search");
        wait_locked(6.0 * WINDOW_NS, seen);
        lock_time = $realtime - start_time;
        check(seen, "lock after the search");
        if (seen)
            $display("cold_start_us = %0.2f", lock_time / 1000.0);
        read_register(4'd3, value);
        check(value[7:6] == 2'd3 && value[0] && value[3] && !value[1] && !value[2],
              "STATUS reads locked, cal_done, no loss");
        begin
            logic [7:0] low;
            logic [7:0] high;
            read_register(4'd4, low);
            read_register(4'd5, high);
            check({high[2:0], low} >= 11'(TARGET - 1) && {high[2:0], low} <= 11'(TARGET + 1),
                  $sformatf("COUNT reads %0d in lock", {high[2:0], low}));
        end

        // LOCK HOLD
        hold_watch  = 1'b1;
        hold_breaks = 0;
        wait_windows(10.0);
        hold_watch = 1'b0;
        check(hold_breaks == 0 && locked && !lost && !ref_lost, "lock held for ten windows without a flag");
        check(!ref_lost, "ref_lost low in lock with REF running");

        // REGISTERS
        write_register(4'd2, 8'h03);
        read_register(4'd2, value);
        check(value == 8'h08 && m == 4'd8, "DIV write with M = 3 refused");
        read_register(4'd3, value);
        check(value[5], "STATUS flags the refused write");
        write_register(4'd3, 8'h20);
        read_register(4'd3, value);
        check(!value[5], "refused-write flag cleared by writing one");
        write_register(4'd2, 8'h66);
        read_register(4'd2, value);
        check(value == 8'h08 && m == 4'd8 && a == 3'd0, "DIV write with A = M refused");
        write_register(4'd2, 8'h29);
        read_register(4'd2, value);
        check(value == 8'h29 && m == 4'd9 && a == 3'd2, "DIV write with M = 9, A = 2 taken");
        read_register(4'd3, value);
        check(value[5], "refused flag stays set through a later good write");
        write_register(4'd2, 8'h34);
        read_register(4'd2, value);
        check(value == 8'h34 && m == 4'd4 && a == 3'd3, "DIV write with M = 4, A = 3 taken");
        write_register(4'd2, 8'h44);
        read_register(4'd2, value);
        check(value == 8'h34, "DIV write with M = 4, A = 4 refused");
        write_register(4'd2, 8'hFF);
        read_register(4'd2, value);
        check(value == 8'h7F && m == 4'd15 && a == 3'd7, "DIV write with M = 15, A = 7 taken, bit 7 ignored");
        write_register(4'd2, 8'h08);
        write_register(4'd3, 8'h20);
        write_register(4'd0, 8'h19);
        read_register(4'd0, value);
        check(value == 8'h19 && msel == 2'b11, "CTRL MSEL written and read back");
        write_register(4'd0, 8'h01);
        check(locked, "register traffic leaves lock alone");

        // LOSS OF LOCK BY ONE WINDOW
        // Four counts a window, so the first whole window with the error is enough.
        error_hz = 4.0 * TARGET_HZ / real'(TARGET);
        wait_unlocked(2.05 * WINDOW_NS, seen);
        check(seen && lost, $sformatf("%0.1f MHz error drops lock within two windows", error_hz / 1.0e6));
        error_hz = 0.0;
        wait_windows(1.2);
        check(!locked, "no lock one window after the error goes");
        wait_locked(4.0 * WINDOW_NS, seen);
        check(seen && lost, "lock again after two good windows, lost still set");
        write_register(4'd3, 8'h02);
        check(!lost, "lost cleared by writing one");

        // LOSS OF LOCK BY THE RUNNING SUM
        foreach (sum_errors_hz[index]) begin
            error_hz = sum_errors_hz[index];
            wait_locked(4.0 * WINDOW_NS, seen);
            start_time = $realtime;
            wait_unlocked((1.5 * sum_windows(error_hz) + 4.0) * WINDOW_NS, seen);
            windows = int'(($realtime - start_time) / WINDOW_NS + 0.5);
            check(seen && lost, $sformatf("%0.0f MHz error drops lock after %0d windows (%0.1f expected)",
                                          error_hz / 1.0e6, windows, sum_windows(error_hz)));
            write_register(4'd3, 8'h02);
        end
        error_hz = 0.0;
        wait_locked(4.0 * WINDOW_NS, seen);
        check(seen && locked && !lost, "lock again with the error gone");

        // REFERENCE LOSS
        // CLK62 stops with REF while FB8 runs on, slower as VCTRL falls.
        @(negedge clk62);
        clk62_run        = 1'b0;
        outage_period_ns = 70.0;
        #(10.0 * 70.0);
        read_register(4'd3, value);
        check(!locked && ref_lost && lost && value[2:0] == 3'b110,
              "watchdog flags the dead reference with CLK62 stopped");
        #20000;
        read_register(4'd3, value);
        check(!locked && value[2:0] == 3'b110, "flags read while CLK62 is still stopped");
        outage_period_ns = 0.0;
        clk62_run        = 1'b1;
        start_time       = $realtime;
        wait_windows(1.5);
        check(!locked && ref_lost && lost, "no lock within a window of the reference returning");
        wait_locked(4.0 * WINDOW_NS, seen);
        check(seen && ($realtime - start_time) >= 2.0 * WINDOW_NS,
              "lock again only after two good windows");
        write_register(4'd3, 8'h06);
        check(!ref_lost && !lost, "ref_lost and lost cleared by writing one");
        hold_watch  = 1'b1;
        hold_breaks = 0;
        wait_windows(4.0);
        hold_watch = 1'b0;
        check(hold_breaks == 0 && locked, "lock held after the outage");

        // RESTART
        reset_dut();
        wait_locked(16.0 * WINDOW_NS + 16.0 * BIAS_WAIT, seen);
        check(seen, "lock after a second reset");
        write_register(4'd0, 8'h03);
        repeat (2) @(negedge clk62);
        check(!cal_done && hold && !en_cp && !locked, "restart goes back to the search");
        wait_locked(12.0 * WINDOW_NS, seen);
        check(seen && cal_done && !lost, "lock again after the restart");

        // MANUAL BANK
        write_register(4'd1, 8'(expected_code()));
        write_register(4'd0, 8'h07);
        repeat (2) @(negedge clk62);
        check(bank == 4'(expected_code()) && en_cp && !hold && !cal_done, "manual bank applied without a search");
        wait_locked(4.0 * WINDOW_NS, seen);
        check(seen, "lock on the manual bank");
        hold_watch  = 1'b1;
        hold_breaks = 0;
        wait_windows(4.0);
        hold_watch = 1'b0;
        check(hold_breaks == 0 && locked && !ref_lost, "lock held on the manual bank, ref_lost low");
        write_register(4'd0, 8'h01);

        // CALIBRATION FAILURE, BANK TOO SLOW
        shift_hz = -550.0e6;
        reset_dut();
        wait_cal_done(12.0 * WINDOW_NS + 16.0 * BIAS_WAIT, seen);
        check(seen && cal_fail && bank == 4'd0, "bank too slow: cal_fail with code 0 kept");
        wait_windows(5.0);
        read_register(4'd3, value);
        check(!locked && value[4] && value[3] && value[7:6] == 2'd2, "bank too slow: never locked");

        // CALIBRATION FAILURE, BANK TOO FAST
        shift_hz = 450.0e6;
        reset_dut();
        wait_cal_done(12.0 * WINDOW_NS + 16.0 * BIAS_WAIT, seen);
        check(seen && cal_fail && bank == 4'd15, "bank too fast: cal_fail with code 15 kept");
        wait_windows(5.0);
        check(!locked, "bank too fast: never locked");

        // BANK EDGES THAT STILL BRACKET
        shift_hz = -430.0e6;
        reset_dut();
        wait_cal_done(12.0 * WINDOW_NS + 16.0 * BIAS_WAIT, seen);
        check(seen && !cal_fail && bank == 4'(expected_code()),
              $sformatf("bank shifted low: code %0d (expected %0d)", bank, expected_code()));
        wait_locked(6.0 * WINDOW_NS, seen);
        check(seen, "bank shifted low: lock");
        shift_hz = 370.0e6;
        reset_dut();
        wait_cal_done(12.0 * WINDOW_NS + 16.0 * BIAS_WAIT, seen);
        check(seen && !cal_fail && bank == 4'(expected_code()),
              $sformatf("bank shifted high: code %0d (expected %0d)", bank, expected_code()));
        wait_locked(6.0 * WINDOW_NS, seen);
        check(seen, "bank shifted high: lock");
        shift_hz = 0.0;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
