// ----------------------------------------------------------------------------
// quadra_watchdog.sv    Reference watchdog on the divided clock
// ----------------------------------------------------------------------------
module quadra_watchdog #(
    parameter int EDGES   = 64,
    parameter int RELEASE = 4
) (
    input  logic div_clk,
    input  logic div_rst_n,
    input  logic toggle,
    output logic alarm
);

    // The synchroniser and edge detector delay the toggle by three edges, and
    // the toggle moves on every other reference edge, so four edges are taken
    // off the count. The alarm then rises within EDGES of the last reference edge.
    localparam int LATENCY = 4;

    logic       toggle_sync;
    logic       toggle_seen;
    logic [6:0] quiet;
    logic [2:0] resumed;

    // toggle of the logic clock domain
    quadra_sync #(.WIDTH(1)) sync_toggle (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .d     (toggle),
        .q     (toggle_sync)
    );

    // The alarm is held for a few toggles after the reference returns, so
    // that the logic clock domain sees it on its own synchroniser.
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            toggle_seen <= 1'b0;
            quiet       <= '0;
            resumed     <= '0;
            alarm       <= 1'b0;
        end else begin
            toggle_seen <= toggle_sync;
            if (toggle_sync != toggle_seen) begin
                quiet <= '0;
                if (alarm) begin
                    resumed <= resumed + 1'b1;
                    if (resumed == 3'(RELEASE - 1)) begin
                        alarm   <= 1'b0;
                        resumed <= '0;
                    end
                end
            end else if (quiet == 7'(EDGES - LATENCY - 1)) begin
                alarm   <= 1'b1;
                resumed <= '0;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end
    end

endmodule
