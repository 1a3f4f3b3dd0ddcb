// Oscillator bank search against the window count with VCTRL held at mid-supply.
module bank_search #(
    parameter int TARGET = 512
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,         // one cycle, also aborts a search in progress
    input  logic        window_done,
    input  logic [10:0] count,
    output logic [3:0]  code,
    output logic        done,          // one cycle at the end
    output logic        fail           // no code brackets the target
);

    localparam logic [11:0] TARGET_SUM = 12'(2 * TARGET);

    typedef enum logic [1:0] {
        IDLE,
        BINARY,
        COMPARE_LOW,
        COMPARE_HIGH
    } phase_t;

    phase_t      phase;
    logic [1:0]  bit_index;
    logic [3:0]  best;        // largest code found so far with count >= TARGET
    logic        second;      // second window of a comparison
    logic [11:0] sum_low;
    logic [11:0] sum_high;

    // WINDOW SUMS
    logic [11:0] sum_low_next;
    logic [11:0] sum_high_next;
    logic [11:0] error_low;
    logic [11:0] error_high;

    assign sum_low_next  = sum_low + {1'b0, count};
    assign sum_high_next = sum_high + {1'b0, count};
    assign error_low     = (sum_low >= TARGET_SUM) ? sum_low - TARGET_SUM : TARGET_SUM - sum_low;
    assign error_high    = (sum_high_next >= TARGET_SUM) ? sum_high_next - TARGET_SUM
                                                         : TARGET_SUM - sum_high_next;

    // BINARY STEP
    logic [3:0] best_next;
    logic [3:0] trial_bit;

    assign best_next = (count >= 11'(TARGET)) ? code : best;
    assign trial_bit = 4'b0001 << (bit_index - 2'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            bit_index <= '0;
            best      <= '0;
            second    <= 1'b0;
            sum_low   <= '0;
            sum_high  <= '0;
            code      <= '0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                phase     <= BINARY;
                bit_index <= 2'd3;
                best      <= '0;
                second    <= 1'b0;
                sum_low   <= '0;
                sum_high  <= '0;
                code      <= 4'b1000;
                fail      <= 1'b0;
            end else if (window_done) begin
                case (phase)
                    BINARY: begin
                        best <= best_next;
                        if (bit_index == 2'd0) begin
                            phase <= COMPARE_LOW;
                            code  <= best_next;
                        end else begin
                            bit_index <= bit_index - 2'd1;
                            code      <= best_next | trial_bit;
                        end
                    end

                    COMPARE_LOW: begin
                        sum_low <= sum_low_next;
                        second  <= ~second;
                        if (second) begin
                            // Code 0 too slow or code 15 too fast: keep it and flag the failure.
                            if (code == 4'd0 && sum_low_next < TARGET_SUM) begin
                                phase <= IDLE;
                                fail  <= 1'b1;
                                done  <= 1'b1;
                            end else if (code == 4'd15) begin
                                phase <= IDLE;
                                fail  <= (sum_low_next > TARGET_SUM);
                                done  <= 1'b1;
                            end else begin
                                phase <= COMPARE_HIGH;
                                code  <= code + 4'd1;
                            end
                        end
                    end

                    COMPARE_HIGH: begin
                        sum_high <= sum_high_next;
                        second   <= ~second;
                        if (second) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                            if (error_low <= error_high)
                                code <= best;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
