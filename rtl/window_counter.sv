// Counts FB8 rising edges over a window of CLK62 cycles.
module window_counter #(
    parameter int WINDOW = 2048
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,    // start a fresh window
    input  logic        edge_seen,  // one FB8 rising edge, clk domain
    output logic        done,       // one cycle, count valid with it
    output logic [10:0] count
);

    localparam int CYCLE_BITS = $clog2(WINDOW);

    logic [CYCLE_BITS-1:0] cycle;
    logic [10:0]           running;
    logic [10:0]           running_next;

    // The count saturates rather than wraps, so a window longer than 4094 cycles reads high.
    assign running_next = (edge_seen && !(&running)) ? running + 11'd1 : running;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle   <= '0;
            running <= '0;
            count   <= '0;
            done    <= 1'b0;
        end else if (restart) begin
            cycle   <= '0;
            running <= '0;
            done    <= 1'b0;
        end else if (cycle == CYCLE_BITS'(WINDOW - 1)) begin
            cycle   <= '0;
            running <= '0;
            count   <= running_next;
            done    <= 1'b1;
        end else begin
            cycle   <= cycle + 1'b1;
            running <= running_next;
            done    <= 1'b0;
        end
    end

endmodule
