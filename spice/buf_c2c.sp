* ----------------------------------------------------------------------------
* buf_c2c.sp    CML to CMOS converter, one output
* ----------------------------------------------------------------------------
.subckt buf_c2c vdd vss inp inn out ibias

* ---------------------------------------------------------------- input pair
* The pair keeps the former gate width, so the tanks see the load that the
* bands were centred with.
xrld_p  vdd   lowp  vss  rppd             w=1.5u l=3.75u b=0  $ about 700 ohm and 0.6 V swing, wide for 1% matching
xrld_n  vdd   lown  vss  rppd             w=1.5u l=3.75u b=0  $ same
xmin_p  lowp  inp   tail vss sg13_lv_nmos w=8u   l=0.13u ng=4 $ switch at vdd common mode, tank load unchanged
xmin_n  lown  inn   tail vss sg13_lv_nmos w=8u   l=0.13u ng=4 $ same
xmtail  tail  ibias vss  vss sg13_lv_nmos w=44u  l=0.5u  ng=8 $ 44 x 25 uA, swing for the slicer at ss

* ---------------------------------------------------------------- slicers
* One AC-coupled slicer on each leg, each biased at its own threshold through
* its feedback resistor. The p leg drives the output directly, the n leg a
* matched dummy node, and a weak cross-coupled pair ties the two. A tie of a
* quarter of the slicer acts as a latch and added 12 ps of delay.
xcc_p   cinp  lowp  cap_cmim              w=6u   l=6u             $ about 55 fF
xcc_n   cinn  lown  cap_cmim              w=6u   l=6u             $ same
xrfb_p  cinp  out   vss  rppd             w=1.5u l=18u   b=0      $ about 3 kohm, low enough for some phase lead at 5 GHz
xrfb_n  cinn  outb  vss  rppd             w=1.5u l=18u   b=0      $ same

* The p leg's pmos sets the rising edge and is drawn as eight devices. The
* kit gives every device a 2 nm gate length error whatever its width, which
* moves the edge by 0.5 ps through one 12 um pmos, and eight devices average
* it to a third. The n leg reaches the output only through the cross tie, so
* its slicer keeps two devices.
xmspn   out   cinp  vss  vss  sg13_lv_nmos w=6u    l=0.13u ng=4 $ the output's fall, sized for 5.6 GHz at ss
xmspp0  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ 12u in all, the output's rise
xmspp1  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp2  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp3  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp4  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp5  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp6  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp7  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmsnn   outb  cinn  vss  vss  sg13_lv_nmos w=6u    l=0.13u ng=4 $ as the p leg, so both legs load the pair alike
xmsnp   outb  cinn  vdd  vdd  sg13_lv_pmos w=12u   l=0.13u ng=8 $ same

* ---------------------------------------------------------------- cross tie
xmxpn   out   outb  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ a twelfth of the slicer, no hysteresis
xmxpp   out   outb  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 $ same
xmxnn   outb  out   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ same
xmxnp   outb  out   vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 $ same

* ---------------------------------------------------------------- dummy load
xmdmn   dummy outb  vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 $ one flip-flop clock pin, as on out
xmdmp   dummy outb  vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 $ same

* ---------------------------------------------------------------- wire loads
xcw_lowp  lowp  vss cparasitic c=5f
xcw_lown  lown  vss cparasitic c=5f
xcw_cinp  cinp  vss cparasitic c=1f
xcw_cinn  cinn  vss cparasitic c=1f
xcw_out   out   vss cparasitic c=5f
xcw_outb  outb  vss cparasitic c=5f
xcw_tail  tail  vss cparasitic c=2f
.ends buf_c2c
