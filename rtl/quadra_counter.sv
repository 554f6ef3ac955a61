// ----------------------------------------------------------------------------
// quadra_counter.sv    Gray-coded count of divided-clock edges
// ----------------------------------------------------------------------------
module quadra_counter #(
    parameter int WIDTH = 16
) (
    input  logic             div_clk,
    input  logic             div_rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    assign binary_next = binary + 1'b1;

    // Only the Gray register crosses to the logic clock, so a sample taken
    // during an update reads either the old or the new count.
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

endmodule
