* ----------------------------------------------------------------------------
* clockgen.sp    bias, QVCO, feedback divider and output buffers
* ----------------------------------------------------------------------------
.subckt clockgen vdd vss osc_en band0 band1 band2 vb0 vb1 vb2 vctrl
+ clk_i clk_q clk_ib clk_qb div_clk iref hold

* bias
xbias   vdd vss osc_en vb0 vb1 vb2 vb ibias iref hold bias

* oscillator
xvco    vdd vss ip in qp qn vctrl vb band0 band1 band2 qvco

* feedback divider on the I core
xdiv2   vdd vss ip in d2p d2n ibias div2_cml
xc2c    vdd vss d2p d2n d2c ibias div_c2c
xdiv16  vdd vss d2c div_clk div16_tspc

* dummy divider on the Q core
* The Q core carries a second divider and converter, loaded like the first
* (an inverter of the TSPC's input gate width), so both tanks see one load.
xdiv2q  vdd vss qp qn dq2p dq2n ibias div2_cml
xc2cq   vdd vss dq2p dq2n dq2c ibias div_c2c
xload_q dq_out dq2c vdd vss sg13g2_inv_4

* output buffers
xbuf_i  vdd vss ip in clk_i  ibias buf_c2c
xbuf_q  vdd vss qp qn clk_q  ibias buf_c2c
xbuf_ib vdd vss in ip clk_ib ibias buf_c2c
xbuf_qb vdd vss qn qp clk_qb ibias buf_c2c

* estimated wires
xcw_div div_clk vss cparasitic c=8f
.ends clockgen
