// ----------------------------------------------------------------------------
// pump_model.sv    Real-number PFD, charge pump and loop filter
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module pump_model (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        pump_en,
    input  logic [3:0]  icp,
    input  logic [1:0]  preset,
    output logic [63:0] vctrl_bits
);

    // ------------------------------------------------------------------------
    // Filter as built
    // ------------------------------------------------------------------------

    localparam real R1       = 4.5e3;
    localparam real C1       = 120e-12;
    localparam real C2       = 2.8e-12;   // 0.36 pF, the pump's 0.26 pF and the varactors
    localparam real R_PRESET = 2.0e3;     // ladder tap and two switches
    localparam real UNIT     = 77.5e-6;
    localparam real STEP     = 1.0e-9;

    real vdd;
    real v_zero;     // C1
    real v_ctrl;     // C2 and the varactors
    real t_last;
    logic up, dn;

    assign vctrl_bits = $realtobits(v_ctrl);

    task automatic defaults(input real supply);
        vdd    = supply;
        v_zero = 0.5 * supply;
        v_ctrl = 0.5 * supply;
        t_last = $realtime * 1e-12;
    endtask

    initial begin
        up = 1'b0;
        dn = 1'b0;
        defaults(1.2);
    end

    // ------------------------------------------------------------------------
    // Integration
    // ------------------------------------------------------------------------

    function automatic real tap();
        case (preset)
            2'd1:    return 0.275 * vdd;
            2'd2:    return 0.50 * vdd;
            2'd3:    return 0.725 * vdd;
            default: return 0.0;
        endcase
    endfunction

    // UP (reference early) makes the pump sink, because Kvco is negative.
    function automatic real pump_current();
        real i;
        i = UNIT * (8 + icp) * vdd / 1.2;
        if (!pump_en)
            return 0.0;
        return (dn ? i : 0.0) - (up ? i : 0.0);
    endfunction

    // Exact for a constant pump current into C2 and R1 C1. A held preset is
    // integrated in steps, since the tap adds a second time constant.
    task automatic advance();
        real t_now, dt, h, current, charge, split, tau, settled;
        t_now = $realtime * 1e-12;
        dt = t_now - t_last;
        t_last = t_now;
        if (dt <= 0.0)
            return;

        if (preset != 2'd0) begin
            while (dt > 0.0) begin
                h = (dt < STEP) ? dt : STEP;
                current = (tap() - v_ctrl) / R_PRESET + pump_current();
                v_ctrl = v_ctrl + h * (current + (v_zero - v_ctrl) / R1) / C2;
                v_zero = v_zero + h * (v_ctrl - v_zero) / (R1 * C1);
                dt = dt - h;
            end
        end else begin
            current = pump_current();
            charge  = C1 * v_zero + C2 * v_ctrl + current * dt;
            tau     = R1 * C1 * C2 / (C1 + C2);
            settled = current * tau / C2;
            split   = settled + (v_ctrl - v_zero - settled) * $exp(-dt / tau);
            v_zero  = (charge - C2 * split) / (C1 + C2);
            v_ctrl  = v_zero + split;
        end

        // pump output range
        if (v_ctrl < 0.05) v_ctrl = 0.05;
        if (v_ctrl > vdd - 0.05) v_ctrl = vdd - 0.05;
    endtask

    // ------------------------------------------------------------------------
    // PFD
    // ------------------------------------------------------------------------

    always @(posedge ref_clk) begin
        advance();
        up = pump_en;
        if (up && dn) begin
            up = 1'b0;
            dn = 1'b0;
        end
    end

    always @(posedge div_clk) begin
        advance();
        dn = pump_en;
        if (up && dn) begin
            up = 1'b0;
            dn = 1'b0;
        end
    end

    always @(negedge pump_en) begin
        advance();
        up = 1'b0;
        dn = 1'b0;
    end

    always @(preset) advance();

endmodule
