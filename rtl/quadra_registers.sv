// ----------------------------------------------------------------------------
// quadra_registers.sv    Register block on the logic clock
// ----------------------------------------------------------------------------
module quadra_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_sel,
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    output logic        run,
    output logic        restart,
    input  logic        lock,
    input  logic        lol,
    input  logic        cal_fail,
    input  logic [2:0]  fail_step,
    input  logic [3:0]  state,
    input  logic [2:0]  band,
    input  logic [2:0]  vb,
    input  logic [2:0]  start_code,
    input  logic [3:0]  icp,
    input  logic [15:0] last_count,
    input  logic [7:0]  windows,
    input  logic [7:0]  lol_events
);

    // ------------------------------------------------------------------------
    // Map
    // ------------------------------------------------------------------------

    localparam logic [3:0] A_CONTROL    = 4'h0,
                           A_STATUS     = 4'h1,
                           A_STATE      = 4'h2,
                           A_BAND       = 4'h3,
                           A_BIAS       = 4'h4,
                           A_PUMP       = 4'h5,
                           A_COUNT_LOW  = 4'h6,
                           A_COUNT_HIGH = 4'h7,
                           A_WINDOWS    = 4'h8,
                           A_LOL_EVENTS = 4'h9,
                           A_SCRATCH    = 4'ha;

    logic [7:0] scratch;
    logic [7:0] read_value;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run     <= 1'b1;
            restart <= 1'b0;
            scratch <= '0;
        end else begin
            restart <= 1'b0;
            if (reg_sel && reg_write) begin
                case (reg_addr)
                    A_CONTROL: begin
                        run     <= reg_wdata[0];
                        restart <= reg_wdata[1];
                    end
                    A_SCRATCH: scratch <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Reads, one cycle after the address
    // ------------------------------------------------------------------------

    always_comb begin
        case (reg_addr)
            A_CONTROL:    read_value = {7'd0, run};
            A_STATUS:     read_value = {1'b0, fail_step, 1'b0, cal_fail, lol, lock};
            A_STATE:      read_value = {4'd0, state};
            A_BAND:       read_value = {5'd0, band};
            A_BIAS:       read_value = {1'b0, start_code, 1'b0, vb};
            A_PUMP:       read_value = {4'd0, icp};
            A_COUNT_LOW:  read_value = last_count[7:0];
            A_COUNT_HIGH: read_value = last_count[15:8];
            A_WINDOWS:    read_value = windows;
            A_LOL_EVENTS: read_value = lol_events;
            A_SCRATCH:    read_value = scratch;
            default:      read_value = 8'd0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= '0;
        else if (reg_sel && !reg_write)
            reg_rdata <= read_value;
    end

endmodule
