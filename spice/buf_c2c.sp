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
* The rising edge moves with the p slicer's threshold, about 0.07 ps per mV
* at cinp, and that slicer's mismatch set most of the edge's spread. Twice
* the former slicer area behind a coupling capacitor of 2.8 times the former
* one holds the swing at cinp and takes the spread of the rising edge from
* 0.35 to 0.21 ps sigma at tt (four converters on ideal quadrature sines,
* 16 seeds). Splitting the devices further, or a stronger tail, gained less
* than 0.02 ps.
xcc_p   cinp  lowp  cap_cmim              w=10u  l=10u            $ about 150 fF, near three times the slicer's input
xcc_n   cinn  lown  cap_cmim              w=10u  l=10u            $ same
xrfb_p  cinp  out   vss  rppd             w=1.5u l=18u   b=0      $ about 3 kohm, low enough for some phase lead at 5 GHz
xrfb_n  cinn  outb  vss  rppd             w=1.5u l=18u   b=0      $ same

* The kit gives every device a 2 nm gate length error whatever its width, so
* the p leg's devices are separate instances: four nmos and sixteen pmos.
* The n leg reaches the output only through the cross tie, so its slicer
* keeps one device of each kind.
xmspn0  out   cinp  vss  vss  sg13_lv_nmos w=3u    l=0.13u ng=1 $ 12u in all, the output's fall
xmspn1  out   cinp  vss  vss  sg13_lv_nmos w=3u    l=0.13u ng=1 $ same
xmspn2  out   cinp  vss  vss  sg13_lv_nmos w=3u    l=0.13u ng=1 $ same
xmspn3  out   cinp  vss  vss  sg13_lv_nmos w=3u    l=0.13u ng=1 $ same
xmspp0  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ 24u in all, the output's rise
xmspp1  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp2  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp3  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp4  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp5  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp6  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp7  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp8  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp9  out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp10 out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp11 out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp12 out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp13 out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp14 out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmspp15 out   cinp  vdd  vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 $ same
xmsnn   outb  cinn  vss  vss  sg13_lv_nmos w=12u   l=0.13u ng=4 $ as the p leg, so both legs load the pair alike
xmsnp   outb  cinn  vdd  vdd  sg13_lv_pmos w=24u   l=0.13u ng=8 $ same

* ---------------------------------------------------------------- cross tie
xmxpn   out   outb  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 $ a twenty-fourth of the slicer, no hysteresis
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
