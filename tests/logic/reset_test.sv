// Reset test of ctrl: no output bit may be X or Z, with CLK62 and FB8 each running or stopped.
`timescale 1ns / 1ps

module reset_test;

    logic       clk62 = 1'b0;
    logic       rst_n;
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

    // Short windows so that the oscillator is on within the run
    ctrl #(
        .WINDOW    (256),
        .TARGET    (64),
        .BIAS_WAIT (20)
    ) dut (.*);

    // CLOCKS
    // FB8 runs at 64.2 ns, near lock but not locked to CLK62.
    bit clk62_run = 1'b0;
    bit fb8_run = 1'b0;

    initial forever begin
        #8.0;
        if (clk62_run)
            clk62 = ~clk62;
    end

    initial forever begin
        #32.1;
        if (fb8_run)
            fb8 = ~fb8;
    end

    // UNKNOWN BITS
    // Every register address is read at each point, because rdata is combinational in addr.
    int unknown_outputs = 0;
    int points = 0;

    task automatic check_outputs(input string name);
        logic [22:0] outputs;
        int          unknown;
        logic [7:0]  status;
        unknown = 0;
        for (int address = 0; address < 16; address++) begin
            addr = 4'(address);
            #0.1;
            for (int index = 0; index < 8; index++)
                if ($isunknown(rdata[index]))
                    unknown++;
        end
        addr = 4'd3;
        #0.1;
        status = rdata;
        addr = 4'd0;
        #0.1;
        outputs = {bank, en_bias, en_vco, en_cp, hold, div_rstn, m, a, msel,
                   locked, lost, ref_lost, cal_done, cal_fail};
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index]))
                unknown++;
        points++;
        unknown_outputs += unknown;
        $display("%-42s STATUS %b  unknown bits %0d", name, status, unknown);
    endtask

    // SEQUENCE
    initial begin
        // Reset pin falls from unknown at power-up with every clock stopped
        #0.5;
        rst_n = 1'b0;
        #1;
        check_outputs("reset, clk62 stopped, fb8 stopped");
        fb8_run = 1'b1;
        #500;
        check_outputs("reset, clk62 stopped, fb8 running");
        clk62_run = 1'b1;
        #500;
        check_outputs("reset, clk62 running, fb8 running");
        fb8_run = 1'b0;
        #500;
        check_outputs("reset, clk62 running, fb8 stopped");

        // Reset released with CLK62 stopped never reaches the logic
        clk62_run = 1'b0;
        #20;
        rst_n = 1'b1;
        #500;
        check_outputs("released, clk62 stopped, fb8 stopped");
        fb8_run = 1'b1;
        #500;
        check_outputs("released, clk62 stopped, fb8 running");

        // Normal start with both clocks, then each stopped
        clk62_run = 1'b1;
        #2000;
        check_outputs("released, clk62 running, fb8 running");
        #20000;
        check_outputs("search, clk62 running, fb8 running");
        clk62_run = 1'b0;
        #2000;
        check_outputs("search, clk62 stopped, fb8 running");
        fb8_run = 1'b0;
        #2000;
        check_outputs("search, clk62 stopped, fb8 stopped");
        clk62_run = 1'b1;
        #2000;
        check_outputs("search, clk62 running, fb8 stopped");
        fb8_run = 1'b1;
        #40000;
        check_outputs("loop closed, clk62 running, fb8 running");

        // Reset asserted again with CLK62 stopped
        clk62_run = 1'b0;
        #100;
        rst_n = 1'b0;
        #100;
        check_outputs("reset again, clk62 stopped, fb8 running");
        fb8_run = 1'b0;
        #100;
        check_outputs("reset again, clk62 stopped, fb8 stopped");

        $display("points = %0d", points);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
