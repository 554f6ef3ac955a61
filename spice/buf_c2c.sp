* ----------------------------------------------------------------------------
* buf_c2c.sp    CML to CMOS converter, one output
* ----------------------------------------------------------------------------
.subckt buf_c2c vdd vss inp inn out ibias

* ---------------------------------------------------------------- input pair
xrld_p  vdd   lowp  vss  rppd             w=1u   l=2.5u  b=0      $ about 710 ohm, 0.55 V swing, so the pair never clips
xrld_n  vdd   lown  vss  rppd             w=1u   l=2.5u  b=0      $ same
xmin_p  lowp  inp   tail vss sg13_lv_nmos w=8u   l=0.13u ng=4     $ switch at vdd common mode, pair at 0.9 V
xmin_n  lown  inn   tail vss sg13_lv_nmos w=8u   l=0.13u ng=4     $ same
xmtail  tail  ibias vss  vss sg13_lv_nmos w=30u  l=0.5u  ng=6     $ 30 x 25 uA

* ---------------------------------------------------------------- slicer
* The slicer is AC coupled and biased at its own threshold through the
* feedback resistor, so the duty cycle does not depend on the pair's output
* common mode, which differs by 0.4 V between the two kinds of input.
xcc     cin   lown  cap_cmim              w=7u   l=7u             $ about 75 fF, five times the slicer gate
xrfb    cin   slice vss  rppd             w=0.5u l=20u   b=0      $ about 10 kohm, coupling corner near 1.5 GHz with gain
xmsln   slice cin   vss  vss sg13_lv_nmos w=4u   l=0.13u ng=2     $ sized for 5.6 GHz at ss into the driver
xmslp   slice cin   vdd  vdd sg13_lv_pmos w=8u   l=0.13u ng=4     $ same

* ---------------------------------------------------------------- driver
xmdrn   out   slice vss  vss sg13_lv_nmos w=2.5u l=0.13u ng=1     $ slicer ratio, so it switches at the slicer bias
xmdrp   out   slice vdd  vdd sg13_lv_pmos w=5u   l=0.13u ng=2     $ same, one flip-flop clock pin and wire

* ---------------------------------------------------------------- wire loads
xcw_lowp  lowp  vss cparasitic c=5f
xcw_lown  lown  vss cparasitic c=5f
xcw_cin   cin   vss cparasitic c=1f
xcw_slice slice vss cparasitic c=2f
xcw_out   out   vss cparasitic c=5f
xcw_tail  tail  vss cparasitic c=2f
.ends buf_c2c
