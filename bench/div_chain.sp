div_chain: CML /2, converter and TSPC /16 at 5.12 GHz, output buffer, free-running /2
* ----------------------------------------------------------------------------
* div_chain.sp    divider chain and output buffer testbench
* ----------------------------------------------------------------------------
.include spice/div2_cml.sp
.include spice/buf_c2c.sp
.include spice/div_c2c.sp
.include spice/div16_tspc.sp
.include spice/bias.sp

.param fin = 5.12g
.options method=trap

* ---------------------------------------------------------------- supplies
* Every block has its own supply source so that its current can be read.
vsup   vdd    0 {vdd}
vdiv   vdd_dv 0 {vdd}
vc2c   vdd_cc 0 {vdd}
vd16   vdd_ts 0 {vdd}
vbuf   vdd_bf 0 {vdd}
vfree  vdd_fr 0 {vdd}

* ---------------------------------------------------------------- bias
* The bias block's own reference diode feeds every tail, as in clockgen.
vbias  vdd_bs 0 {vdd}
vb0    vb0    0 0
vb1    vb1    0 0
vb2    vb2    0 0
xbias  vdd_bs 0 vdd_bs vb0 vb1 vb2 vb ibias iref 0 bias

* ---------------------------------------------------------------- oscillator drains
* Differential sine at the vdd common mode, 0.5 V peak a side, through 100 ohm.
vosc_p srcp 0 sin({vdd} 0.5 {fin} 0 0 0)
vosc_n srcn 0 sin({vdd} 0.5 {fin} 0 0 180)
rosc_p srcp inp 100
rosc_n srcn inn 100

* ---------------------------------------------------------------- divider chain
xdiv   vdd_dv 0 inp inn divp divn ibias div2_cml
xc2c   vdd_cc 0 divp divn clk ibias div_c2c
xd16   vdd_ts 0 clk dout div16_tspc
xpfd   pq pqn dout pqn vdd vdd 0 sg13g2_dfrbp_1

* The chain is symmetric, so one short pulse is needed to leave the balanced
* state in which the /2 does not divide.
ikick  divp 0 pulse(0 200u 0.5n 20p 20p 100p)

* ---------------------------------------------------------------- output buffer
xbuf   vdd_bf 0 inp inn bout ibias buf_c2c
xser   sq bout sd vdd vdd 0 sg13g2_dfrbpq_1
xserd  sd sq vdd 0 sg13g2_inv_1

* ---------------------------------------------------------------- free-running /2
* Core off: both clock inputs held at vdd through the same source resistance.
rfree_p vdd frin_p 100
rfree_n vdd frin_n 100
xfree  vdd_fr 0 frin_p frin_n frp frn ibias div2_cml
xfreec vdd 0 frp frn frclk ibias div_c2c
xfreet vdd 0 frclk frout div16_tspc
xfreef fq fqn frout fqn vdd vdd 0 sg13g2_dfrbp_1
ifkick frp 0 pulse(0 200u 0.5n 20p 20p 100p)

.control
set num_threads=1

* ---------------------------------------------------------------- chain at 5.12 GHz
tran 2p 28n 0 3.9p
let vh = 0.5 * v(vdd)[0]

* input period over 100 cycles
let vin = v(inp) - v(inn)
meas tran t_in_a when vin=0 rise=10
meas tran t_in_b when vin=0 rise=110
let t_in = (t_in_b - t_in_a) / 100

* ratio over two output periods, currents over the same window
meas tran t_out_a when v(dout)=$&vh rise=1 td=5n
meas tran t_out_b when v(dout)=$&vh rise=3 td=5n
let ratio = (t_out_b - t_out_a) / t_in / 2
echo "div_ratio = $&ratio"

meas tran i_div  avg i(vdiv) from=$&t_out_a to=$&t_out_b
meas tran i_c2c  avg i(vc2c) from=$&t_out_a to=$&t_out_b
meas tran i_d16  avg i(vd16) from=$&t_out_a to=$&t_out_b
meas tran i_buf  avg i(vbuf) from=$&t_out_a to=$&t_out_b
let div2_ma  = -1000 * i_div
let c2c_ma   = -1000 * i_c2c
let div16_ma = -1000 * i_d16
let buf_ma   = -1000 * i_buf
echo "div2_ma = $&div2_ma"
echo "c2c_ma = $&c2c_ma"
echo "div16_ma = $&div16_ma"
echo "buf_ma = $&buf_ma"

* output buffer duty over one cycle and period over ten
meas tran t_buf_r0 when v(bout)=$&vh rise=1 td=20n
meas tran t_buf_r1 when v(bout)=$&vh rise=11 td=20n
let t_skip = t_buf_r0 + 10p
meas tran t_buf_f0 when v(bout)=$&vh fall=1 td=$&t_skip
let buf_duty = 100 * (t_buf_f0 - t_buf_r0) / ((t_buf_r1 - t_buf_r0) / 10)
echo "buf_duty_pct = $&buf_duty"

* output buffer delay from the input crossing
meas tran t_dly_in when vin=0 rise=1 td=20n
meas tran t_dly_out when v(bout)=$&vh rise=1 td=$&t_dly_in
let buf_delay = 1e12 * (t_dly_out - t_dly_in)
echo "buf_delay_ps = $&buf_delay"

* converter behind the /2
meas tran t_c2c_r0 when v(clk)=$&vh rise=1 td=20n
meas tran t_c2c_r1 when v(clk)=$&vh rise=5 td=20n
let t_skip = t_c2c_r0 + 10p
meas tran t_c2c_f0 when v(clk)=$&vh fall=1 td=$&t_skip
let c2c_duty = 100 * (t_c2c_f0 - t_c2c_r0) / ((t_c2c_r1 - t_c2c_r0) / 4)
echo "c2c_duty_pct = $&c2c_duty"

* ---------------------------------------------------------------- free-running /2
* Counted from vectors, because the /2 may not oscillate at all, and a
* failed measure would void the run.
let s = v(frp) - v(frn)
let n = length(s)
let sa = s[0,n-2]
let sb = s[1,n-1]
let ta = time[0,n-2]
let tb = time[1,n-1]
let up = (sa lt 0) * (sb ge 0) * (ta ge 10n)
let den = (sb - sa) * up + (1 - up)
let tc = (ta - sa * (tb - ta) / den) * up
let count = mean(up) * length(up)
let late = (time ge 20n)
let swing = vecmax(s * late) - vecmin(s * late)
let free_ghz = 0
if (count gt 10) and (swing gt 0.1)
  let free_ghz = 1e-9 * (count - 1) / (vecmax(tc) - vecmin(tc + (1 - up)))
end
echo "div2_free_ghz = $&free_ghz"

let s = v(frout)
let sa = s[0,n-2] - vh
let sb = s[1,n-1] - vh
let up = (sa lt 0) * (sb ge 0) * (ta ge 5n)
let den = (sb - sa) * up + (1 - up)
let tc = (ta - sa * (tb - ta) / den) * up
let count = mean(up) * length(up)
let free_mhz = 0
if count gt 2
  let free_mhz = 1e-6 * (count - 1) / (vecmax(tc) - vecmin(tc + (1 - up)))
end
echo "free_count_mhz = $&free_mhz"

.endc
.end
