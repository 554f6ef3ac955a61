// ----------------------------------------------------------------------------
// qvco_va.va    QVCO behavioural model, bounded quadrature state
// ----------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

module qvco_va(vdd, vss, ip, in, qp, qn, vctrl, fine);
    inout vdd, vss, ip, in, qp, qn, vctrl, fine;
    electrical vdd, vss, ip, in, qp, qn, vctrl, fine;
    electrical sx, sy;

    // tuning
    parameter real f0     = 5.12e9;
    parameter real kvco   = -280e6;
    parameter real v0     = 0.6;
    parameter real fmin   = 2.5e9     from (0:inf);
    parameter real fmax   = 8.0e9     from (0:inf);
    parameter real cctrl  = 0.45e-12  from [0:inf);

    // outputs
    parameter real amp    = 0.4       from (0:inf);
    parameter real vcm    = 0.0;
    parameter real rout   = 300       from (0:inf);

    // state
    parameter real regulation = 0.05  from (0:1];
    parameter real phase0 = 0.0;
    parameter real tstart = 10e-12    from [0:inf);
    parameter real cstate = 1e-3      from (0:inf);

    // edge timing
    parameter real tfine  = 0.2e-12   from (0:inf);
    parameter real xearly = 0.3       from (0:1);
    parameter real xlate  = 0.05      from (0:1);

    real wn, f, w, x, y, gain, hold;

    analog begin
        wn = 2.0*`M_PI*f0;
        f = f0 + kvco*V(vctrl, vss) - kvco*v0;
        f = min(max(f, fmin), fmax);
        w = 2.0*`M_PI*f;

        // State pair x = cos, y = sin of the phase, held at unit radius.
        // The equations are divided by wn and scaled to cstate amperes so that
        // their residuals sit well above abstol.
        x = V(sx);
        y = V(sy);
        gain = regulation*wn*(1.0 - x*x - y*y);

        // The pair is pinned at phase0 for the first tstart, so every run
        // starts from the same phase at full amplitude.
        hold = ($abstime < tstart) ? 1.0e4 : 0.0;
        I(sx) <+ cstate*(ddt(x)/wn + (w*y - gain*x)/wn + hold*(x - cos(phase0*`M_PI/180.0)));
        I(sy) <+ cstate*(ddt(y)/wn - (w*x + gain*y)/wn + hold*(y - sin(phase0*`M_PI/180.0)));

        // The divider samples I at time points only, so while fine is high the
        // step is bounded through the next rising crossing of I. The window
        // opens early enough that a full step cannot jump across it.
        if (V(fine, vss) > 0.5 && y < 0.0 && x > -xearly && x < xlate)
            $bound_step(tfine);

        // varactor load on the control line
        I(vctrl, vss) <+ ddt(cctrl*V(vctrl, vss));

        // differential outputs about vdd + vcm, Q a quarter period behind I
        I(ip, vdd) <+ (V(ip, vdd) - vcm - amp*x)/rout;
        I(in, vdd) <+ (V(in, vdd) - vcm + amp*x)/rout;
        I(qp, vdd) <+ (V(qp, vdd) - vcm - amp*y)/rout;
        I(qn, vdd) <+ (V(qn, vdd) - vcm + amp*y)/rout;
    end
endmodule
