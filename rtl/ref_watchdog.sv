// Reference watchdog clocked by FB8, which keeps running when REF and CLK62 stop.
module ref_watchdog (
    input  logic clk62,
    input  logic rst_n,     // clk62 domain
    input  logic fb8_on,    // counters out of reset, clk62 domain
    input  logic fb8,
    output logic ref_stop   // asserted asynchronously, released on clk62
);

    // CLEARING TOGGLE
    // In lock CLK62 is exactly four FB8 periods, so a toggle that flipped every CLK62 cycle
    // would be sampled at one level and look like a dead reference. It flips every eighth cycle.
    logic [2:0] phase;
    logic       toggle;

    always_ff @(posedge clk62 or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= '0;
            toggle <= 1'b0;
        end else begin
            phase <= phase + 1'b1;
            if (phase == 3'd7)
                toggle <= ~toggle;
        end
    end

    // FB8 DOMAIN RESET
    logic fb_arst_n;
    logic fb_rst_n;

    assign fb_arst_n = rst_n & fb8_on;

    reset_sync fb_reset (
        .clk    (fb8),
        .arst_n (fb_arst_n),
        .rst_n  (fb_rst_n)
    );

    // TOGGLE EDGE IN FB8 DOMAIN
    logic toggle_sync;
    logic toggle_last;
    logic toggle_edge;

    sync_bit toggle_synchroniser (
        .clk   (fb8),
        .rst_n (fb_rst_n),
        .d     (toggle),
        .q     (toggle_sync)
    );

    always_ff @(posedge fb8 or negedge fb_rst_n) begin
        if (!fb_rst_n)
            toggle_last <= 1'b0;
        else
            toggle_last <= toggle_sync;
    end

    assign toggle_edge = toggle_sync ^ toggle_last;

    // QUIET CYCLE COUNT
    // The alarm is held until the CLK62 side has taken it (stop_seen back in the FB8 domain),
    // so that its release always passes through the CLK62 stages.
    logic [2:0] quiet;
    logic [2:0] quiet_next;
    logic       alarm;
    logic       stop_seen;
    logic       stop_taken;

    sync_bit stop_synchroniser (
        .clk   (fb8),
        .rst_n (fb_rst_n),
        .d     (stop_seen),
        .q     (stop_taken)
    );

    always_comb begin
        if (toggle_edge)
            quiet_next = '0;
        else if (quiet == 3'd4)
            quiet_next = quiet;
        else
            quiet_next = quiet + 1'b1;
    end

    always_ff @(posedge fb8 or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            quiet <= '0;
            alarm <= 1'b0;
        end else begin
            quiet <= quiet_next;
            alarm <= (quiet_next == 3'd4) || (alarm && !stop_taken);
        end
    end

    // RELEASE INTO CLK62
    // The alarm reaches ref_stop directly because CLK62 is stopped when it fires. Only its
    // falling edge passes through the two stages.
    logic stop_stage;

    always_ff @(posedge clk62 or negedge rst_n) begin
        if (!rst_n) begin
            stop_stage <= 1'b0;
            stop_seen  <= 1'b0;
        end else begin
            stop_stage <= alarm;
            stop_seen  <= stop_stage;
        end
    end

    assign ref_stop = alarm | stop_seen;

endmodule
