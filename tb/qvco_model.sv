// ----------------------------------------------------------------------------
// qvco_model.sv    Real-number QVCO and feedback divider
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module qvco_model (
    input  logic        osc_en,
    input  logic [2:0]  band,
    input  logic [2:0]  vb,
    input  logic [63:0] vctrl_bits,
    output logic        div_clk
);

    // ------------------------------------------------------------------------
    // Fits, one slot a corner (tt, ss, ff)
    // ------------------------------------------------------------------------

    real    fit_band_mhz [0:2][0:7][0:2];
    integer fit_start_code [0:2];
    real    fit_free_mhz [0:2];
    real    corner_vdd [0:2];

    initial begin
        corner_vdd[0] = 1.20;
        corner_vdd[1] = 1.14;
        corner_vdd[2] = 1.26;
`include "fit/qvco_fit_tt.svh"
`include "fit/qvco_fit_ss.svh"
`include "fit/qvco_fit_ff.svh"
    end

    // ------------------------------------------------------------------------
    // Case settings
    // ------------------------------------------------------------------------

    integer corner;
    integer start_override;     // -1 keeps the fit, 8 never starts
    real    free_override_mhz;  // negative keeps the fit
    real    scale;              // every band's frequency times this
    real    pinned_mhz;         // positive pins the output frequency
    logic   slope_flip;         // mirrors each band's tuning about mid
    real    slip_mhz;           // positive: the chain divides by 48 above it

    task automatic defaults;
        corner            = 0;
        start_override    = -1;
        free_override_mhz = -1.0;
        scale             = 1.0;
        pinned_mhz        = 0.0;
        slope_flip        = 1'b0;
        slip_mhz          = 0.0;
    endtask

    initial defaults();

    // ------------------------------------------------------------------------
    // Oscillator
    // ------------------------------------------------------------------------

    function automatic real vdd();
        return corner_vdd[corner];
    endfunction

    function automatic real start_code();
        return (start_override >= 0) ? start_override : fit_start_code[corner];
    endfunction

    function automatic real free_mhz();
        return (free_override_mhz >= 0.0) ? free_override_mhz : fit_free_mhz[corner];
    endfunction

    // Bias current in DAC steps of x1.25. The tank loses 1.34 times more
    // from band 0 to band 7, so the start current falls towards band 0.
    function automatic logic running();
        real needed;
        if (!osc_en || start_code() > 7.5)
            return 1'b0;
        needed = (start_code() - 0.5) - $ln(1.34) / $ln(1.25) * (7 - band) / 7.0;
        return vb >= needed;
    endfunction

    // Piecewise linear through the low, mid and high taps, held at the ends
    // of the usable control range.
    function automatic real frequency_mhz(input real vctrl);
        real v, tap_low, tap_mid, tap_high, f_low, f_mid, f_high;
        if (pinned_mhz > 0.0)
            return pinned_mhz;
        v        = vctrl;
        tap_low  = 0.275 * vdd();
        tap_mid  = 0.50 * vdd();
        tap_high = 0.725 * vdd();
        if (v < 0.30) v = 0.30;
        if (v > vdd() - 0.30) v = vdd() - 0.30;
        if (slope_flip) v = 2.0 * tap_mid - v;
        f_low  = scale * fit_band_mhz[corner][band][0];
        f_mid  = scale * fit_band_mhz[corner][band][1];
        f_high = scale * fit_band_mhz[corner][band][2];
        if (v < tap_mid)
            return f_mid + (v - tap_mid) * (f_mid - f_low) / (tap_mid - tap_low);
        return f_mid + (v - tap_mid) * (f_high - f_mid) / (tap_high - tap_mid);
    endfunction

    // ------------------------------------------------------------------------
    // Divided clock
    // ------------------------------------------------------------------------

    // The divider chain divides by 32, so each half period of div_clk is 16
    // oscillator cycles. Without the core the CML /2 free-runs, or stands.
    // Above slip_mhz the TSPC /16 divides by 24, as the chain of the cold
    // slow crossing did once its converter's swing fell short.
    real f_mhz;
    real half_ratio;

    initial begin
        div_clk = 1'b0;
        forever begin
            if (running())
                f_mhz = frequency_mhz($bitstoreal(vctrl_bits));
            else if (osc_en && free_mhz() > 0.0)
                f_mhz = free_mhz();
            else
                f_mhz = 0.0;

            half_ratio = (slip_mhz > 0.0 && f_mhz > slip_mhz) ? 24.0 : 16.0;
            if (f_mhz > 0.0) begin
                #(half_ratio * 1.0e6 / f_mhz);
                div_clk = ~div_clk;
            end else begin
                #(1000.0);
            end
        end
    end

endmodule
