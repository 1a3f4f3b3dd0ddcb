// Lock and loss-of-lock detection on the window count.
module lock_detect #(
    parameter int TARGET = 512
) (
    input  logic        clk,
    input  logic        rst_n,        // also asserted while the reference is lost
    input  logic        enable,
    input  logic        window_done,
    input  logic [10:0] count,
    output logic        locked,
    output logic        lose          // the window that loses lock, combinational
);

    localparam logic signed [12:0] TARGET_COUNT = 13'(TARGET);

    // COUNT ERROR
    logic signed [12:0] error;
    logic signed [12:0] sum_next;
    logic signed [1:0]  sum;          // running sum in lock, held within -1 to 1
    logic               good;
    logic               far;

    assign error    = $signed({2'b00, count}) - TARGET_COUNT;
    assign sum_next = {{11{sum[1]}}, sum} + error;
    assign good     = (error >= -13'sd1) && (error <= 13'sd1);
    assign far      = (error >= 13'sd3) || (error <= -13'sd3)
                   || (sum_next >= 13'sd2) || (sum_next <= -13'sd2);

    // ACQUIRE AND HOLD
    logic first_good;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_good <= 1'b0;
            locked     <= 1'b0;
            sum        <= '0;
        end else if (!enable) begin
            first_good <= 1'b0;
            locked     <= 1'b0;
            sum        <= '0;
        end else if (window_done) begin
            if (!locked) begin
                first_good <= good;
                if (good && first_good) begin
                    locked <= 1'b1;
                    sum    <= '0;
                end
            end else if (far) begin
                locked     <= 1'b0;
                first_good <= 1'b0;
                sum        <= '0;
            end else begin
                sum <= sum_next[1:0];
            end
        end
    end

    assign lose = enable && window_done && locked && far;

endmodule
