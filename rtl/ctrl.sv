// Control logic of the PLL: start-up, bank search, lock detection, reference watchdog and registers.
module ctrl #(
    parameter int WINDOW = 2048,      // CLK62 cycles a counting window (32.768 us)
    parameter int TARGET = 512,       // FB8 edges in a window at exactly 4.0 GHz
    parameter int BIAS_WAIT = 625     // CLK62 cycles after enabling the bias (10 us)
) (
    input  logic       clk62,         // REF/2, 62.5 MHz
    input  logic       rst_n,         // asynchronous assert, released synchronously inside
    input  logic       fb8,           // FB/8 from the counters, asynchronous to clk62
    input  logic [3:0] addr,          // register bus, clk62 domain
    input  logic [7:0] wdata,
    input  logic       write,
    output logic [7:0] rdata,         // combinational in addr and register state
    output logic [3:0] bank,          // applied code, 0 is the highest frequency
    output logic       en_bias,
    output logic       en_vco,
    output logic       en_cp,
    output logic       hold,          // ties VCP to VDD/2 while the bank is searched
    output logic       div_rstn,      // counters held in reset until the oscillator runs
    output logic [3:0] m,
    output logic [2:0] a,
    output logic [1:0] msel,
    output logic       locked,
    output logic       lost,          // sticky
    output logic       ref_lost,      // sticky
    output logic       cal_done,
    output logic       cal_fail
);

    localparam logic [3:0] ADDR_CTRL         = 4'd0;
    localparam logic [3:0] ADDR_BANK         = 4'd1;
    localparam logic [3:0] ADDR_DIV          = 4'd2;
    localparam logic [3:0] ADDR_STATUS       = 4'd3;
    localparam logic [3:0] ADDR_COUNT_LOW    = 4'd4;
    localparam logic [3:0] ADDR_COUNT_HIGH   = 4'd5;

    // RESET
    logic rst_sync_n;

    reset_sync clk62_reset (
        .clk    (clk62),
        .arst_n (rst_n),
        .rst_n  (rst_sync_n)
    );

    // FB8 EDGES
    logic fb8_sync;
    logic fb8_last;
    logic fb8_rise;

    sync_bit fb8_synchroniser (
        .clk   (clk62),
        .rst_n (rst_sync_n),
        .d     (fb8),
        .q     (fb8_sync)
    );

    always_ff @(posedge clk62 or negedge rst_sync_n) begin
        if (!rst_sync_n)
            fb8_last <= 1'b0;
        else
            fb8_last <= fb8_sync;
    end

    assign fb8_rise = fb8_sync & ~fb8_last;

    // REFERENCE WATCHDOG
    logic ref_stop;

    ref_watchdog watchdog (
        .clk62    (clk62),
        .rst_n    (rst_sync_n),
        .fb8_on   (div_rstn),
        .fb8      (fb8),
        .ref_stop (ref_stop)
    );

    // The window and the lock state are reset while the reference is lost, so that both
    // start afresh on the synchronous release.
    logic loop_rst_n;

    assign loop_rst_n = rst_sync_n & ~ref_stop;

    // REGISTER STATE
    logic       enable;
    logic       restart;
    logic       manual;
    logic [3:0] manual_code;
    logic       lost_flag;
    logic       ref_lost_flag;
    logic       div_refused;

    // WINDOW COUNT
    logic        window_restart;
    logic        window_done;
    logic [10:0] count;

    window_counter #(
        .WINDOW (WINDOW)
    ) window (
        .clk       (clk62),
        .rst_n     (loop_rst_n),
        .restart   (window_restart),
        .edge_seen (fb8_rise),
        .done      (window_done),
        .count     (count)
    );

    // START-UP SEQUENCE
    logic       search_start;
    logic       search_done;
    logic       search_fail;
    logic [3:0] search_code;
    logic       running;
    logic [1:0] phase;

    sequencer #(
        .BIAS_WAIT (BIAS_WAIT)
    ) sequence_control (
        .clk            (clk62),
        .rst_n          (rst_sync_n),
        .enable         (enable),
        .restart        (restart),
        .manual         (manual),
        .search_done    (search_done),
        .search_fail    (search_fail),
        .search_start   (search_start),
        .window_restart (window_restart),
        .en_bias        (en_bias),
        .en_vco         (en_vco),
        .en_cp          (en_cp),
        .hold           (hold),
        .div_rstn       (div_rstn),
        .running        (running),
        .cal_done       (cal_done),
        .cal_fail       (cal_fail),
        .phase          (phase)
    );

    // BANK SEARCH
    bank_search #(
        .TARGET (TARGET)
    ) search (
        .clk         (clk62),
        .rst_n       (rst_sync_n),
        .start       (search_start),
        .window_done (window_done),
        .count       (count),
        .code        (search_code),
        .done        (search_done),
        .fail        (search_fail)
    );

    always_ff @(posedge clk62 or negedge rst_sync_n) begin
        if (!rst_sync_n)
            bank <= '0;
        else
            bank <= manual ? manual_code : search_code;
    end

    // LOCK DETECTION
    logic locked_state;
    logic lose;

    lock_detect #(
        .TARGET (TARGET)
    ) lock (
        .clk         (clk62),
        .rst_n       (loop_rst_n),
        .enable      (running),
        .window_done (window_done),
        .count       (count),
        .locked      (locked_state),
        .lose        (lose)
    );

    // Flags are combined with the watchdog outside the flops so that they change while
    // CLK62 is stopped.
    assign locked   = locked_state & ~ref_stop;
    assign lost     = lost_flag | ref_stop;
    assign ref_lost = ref_lost_flag | ref_stop;

    // REGISTER WRITES
    logic write_ctrl;
    logic write_bank;
    logic write_div;
    logic write_status;
    logic div_valid;

    assign write_ctrl   = write && (addr == ADDR_CTRL);
    assign write_bank   = write && (addr == ADDR_BANK);
    assign write_div    = write && (addr == ADDR_DIV);
    assign write_status = write && (addr == ADDR_STATUS);
    assign div_valid    = (wdata[3:0] >= 4'd4) && ({1'b0, wdata[6:4]} < wdata[3:0]);

    logic unused_wdata;                // bit 7 is reserved in every register

    assign unused_wdata = wdata[7];

    always_ff @(posedge clk62 or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            enable        <= 1'b1;
            restart       <= 1'b0;
            manual        <= 1'b0;
            msel          <= '0;
            manual_code   <= '0;
            m             <= 4'd8;
            a             <= 3'd0;
            div_refused   <= 1'b0;
            lost_flag     <= 1'b0;
            ref_lost_flag <= 1'b0;
        end else begin
            restart <= write_ctrl && wdata[1];

            if (write_ctrl) begin
                enable <= wdata[0];
                manual <= wdata[2];
                msel   <= wdata[4:3];
            end

            if (write_bank)
                manual_code <= wdata[3:0];

            if (write_div && div_valid) begin
                m <= wdata[3:0];
                a <= wdata[6:4];
            end

            // Sticky flags, set ahead of a write-one clear in the same cycle
            if (write_div && !div_valid)
                div_refused <= 1'b1;
            else if (write_status && wdata[5])
                div_refused <= 1'b0;

            if (lose || ref_stop)
                lost_flag <= 1'b1;
            else if (write_status && wdata[1])
                lost_flag <= 1'b0;

            if (ref_stop)
                ref_lost_flag <= 1'b1;
            else if (write_status && wdata[2])
                ref_lost_flag <= 1'b0;
        end
    end

    // REGISTER READS
    logic [1:0] state;
    logic [7:0] count_low;
    logic [7:0] count_high;

    assign state      = (phase == 2'd2 && locked) ? 2'd3 : phase;
    assign count_low  = count[7:0];
    assign count_high = {5'b00000, count[10:8]};

    always_comb begin
        case (addr)
            ADDR_CTRL:       rdata = {3'b000, msel, manual, 1'b0, enable};
            ADDR_BANK:       rdata = {4'b0000, bank};
            ADDR_DIV:        rdata = {1'b0, a, m};
            ADDR_STATUS:     rdata = {state, div_refused, cal_fail, cal_done, ref_lost, lost, locked};
            ADDR_COUNT_LOW:  rdata = count_low;
            ADDR_COUNT_HIGH: rdata = count_high;
            default:         rdata = 8'h00;
        endcase
    end

endmodule
