// Start-up sequence of bias, oscillator, bank search and pump.
module sequencer #(
    parameter int BIAS_WAIT = 625
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,        // one cycle, back to the bank search
    input  logic       manual,         // skip the search, the bank comes from the register
    input  logic       search_done,
    input  logic       search_fail,
    output logic       search_start,
    output logic       window_restart,
    output logic       en_bias,
    output logic       en_vco,
    output logic       en_cp,
    output logic       hold,
    output logic       div_rstn,
    output logic       running,        // loop closed, lock detection allowed
    output logic       cal_done,
    output logic       cal_fail,
    output logic [1:0] phase           // 0 start, 1 search, 2 loop closed
);

    localparam int WAIT_BITS = $clog2(BIAS_WAIT + 1);

    typedef enum logic [1:0] {
        OFF,
        BIAS,
        SEARCH,
        RUN
    } state_t;

    state_t               state;
    logic [WAIT_BITS-1:0] wait_count;
    logic                 bias_ready;

    assign bias_ready = (wait_count == WAIT_BITS'(BIAS_WAIT));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= OFF;
            wait_count     <= '0;
            search_start   <= 1'b0;
            window_restart <= 1'b0;
            en_bias        <= 1'b0;
            en_vco         <= 1'b0;
            en_cp          <= 1'b0;
            hold           <= 1'b0;
            div_rstn       <= 1'b0;
            cal_done       <= 1'b0;
            cal_fail       <= 1'b0;
        end else begin
            search_start   <= 1'b0;
            window_restart <= 1'b0;

            if (!enable) begin
                state      <= OFF;
                wait_count <= '0;
                en_bias    <= 1'b0;
                en_vco     <= 1'b0;
                en_cp      <= 1'b0;
                hold       <= 1'b0;
                div_rstn   <= 1'b0;
                cal_done   <= 1'b0;
                cal_fail   <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        state   <= BIAS;
                        en_bias <= 1'b1;
                    end

                    BIAS: begin
                        if (bias_ready) begin
                            en_vco         <= 1'b1;
                            div_rstn       <= 1'b1;
                            window_restart <= 1'b1;
                            if (manual) begin
                                state <= RUN;
                                en_cp <= 1'b1;
                            end else begin
                                state        <= SEARCH;
                                hold         <= 1'b1;
                                search_start <= 1'b1;
                            end
                        end else begin
                            wait_count <= wait_count + 1'b1;
                        end
                    end

                    SEARCH, RUN: begin
                        if (restart) begin
                            window_restart <= 1'b1;
                            cal_done       <= 1'b0;
                            cal_fail       <= 1'b0;
                            if (manual) begin
                                state <= RUN;
                                en_cp <= 1'b1;
                                hold  <= 1'b0;
                            end else begin
                                state        <= SEARCH;
                                en_cp        <= 1'b0;
                                hold         <= 1'b1;
                                search_start <= 1'b1;
                            end
                        end else if (state == SEARCH && search_done) begin
                            // Restart the window at the HOLD release so that the first lock
                            // window does not straddle the search.
                            state          <= RUN;
                            hold           <= 1'b0;
                            en_cp          <= 1'b1;
                            window_restart <= 1'b1;
                            cal_done       <= 1'b1;
                            cal_fail       <= search_fail;
                        end
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

    assign running = (state == RUN) && !cal_fail;

    always_comb begin
        case (state)
            SEARCH:  phase = 2'd1;
            RUN:     phase = 2'd2;
            default: phase = 2'd0;
        endcase
    end

endmodule
