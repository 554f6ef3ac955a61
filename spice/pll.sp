* ----------------------------------------------------------------------------
* pll.sp    eurus-quadra top level, every analog block
* ----------------------------------------------------------------------------
.subckt pll vdd vss ref en osc_en band0 band1 band2 vb0 vb1 vb2
+ icp0 icp1 icp2 icp3 p0 p1 clk_i clk_q clk_ib clk_qb div_clk vctrl hold

* oscillator side
* hold is tied to the logic's lock output, which moves vb onto its filter.
* lock rises only after the loop has settled and at least 76 us after the
* last vb step (five of the filter's time constants at its slowest), and
* falls before vb steps again, so the filter always holds a settled vb.
xclock  vdd vss osc_en band0 band1 band2 vb0 vb1 vb2 vctrl
+ clk_i clk_q clk_ib clk_qb div_clk iref hold clockgen

* phase detector, pump and filter
xpfd    vdd vss ref div_clk en up upb dn dnb pfd
xcp     vdd vss up upb dn dnb cpout iref icp0 icp1 icp2 icp3 cp
xlpf    vss cpout vctrl p0 p1 vdd lpf

* estimated wires
xcw_ctl vctrl vss cparasitic c=10f
xcw_cp  cpout vss cparasitic c=6f
.ends pll
