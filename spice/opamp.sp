* ----------------------------------------------------------------------------
* opamp.sp    rail-to-rail input OTA, pump off-branch buffer
* ----------------------------------------------------------------------------
.subckt opamp vdd vss inp inn out ibias

* Two single-stage OTAs share the output, an nmos pair for the upper half of
* the input range and a pmos pair for the lower half. Both are on near vdd/2.
* Used as a follower, the output pole is the load capacitance. The input
* devices are kept small, because their gate-bulk capacitance in weak
* inversion adds to the loop filter (80 um2 a side put 0.43 pF on out).
* The tails carry 10 times the ibias reference, for the pump's 2.5 times
* larger unit and off-branch capacitor.

* ---------------------------------------------------------------- pmos tail bias
xm_bn    bp    ibias vss   vss sg13_lv_nmos w=1u   l=0.5u ng=1   $ 1 x the ibias reference
xm_bp    bp    bp    vdd   vdd sg13_lv_pmos w=4u   l=0.5u ng=1   $ diode for the pmos tail

* ---------------------------------------------------------------- nmos pair, vdd/2 to vdd - 0.3 V
xm_nt    ntail ibias vss   vss sg13_lv_nmos w=10u  l=0.5u ng=10  $ 10 x the ibias reference
xm_n1    na    inp   ntail vss sg13_lv_nmos w=10u  l=1u   ng=2   $ small, inp loads the filter node
xm_n2    out   inn   ntail vss sg13_lv_nmos w=10u  l=1u   ng=2   $ equal to xm_n1
xm_la    na    na    vdd   vdd sg13_lv_pmos w=100u l=1u   ng=20  $ wide, so na stays high for xm_n1
xm_lb    out   na    vdd   vdd sg13_lv_pmos w=100u l=1u   ng=20  $ 1:1

* ---------------------------------------------------------------- pmos pair, 0.3 V to vdd/2
xm_pt    ptail bp    vdd   vdd sg13_lv_pmos w=40u  l=0.5u ng=10  $ 10 x xm_bp
xm_p1    pa    inp   ptail vdd sg13_lv_pmos w=20u  l=1u   ng=4   $ small, inp loads the filter node
xm_p2    out   inn   ptail vdd sg13_lv_pmos w=20u  l=1u   ng=4   $ equal to xm_p1
xm_ka    pa    pa    vss   vss sg13_lv_nmos w=40u  l=1u   ng=10  $ wide, so pa stays low for xm_p1
xm_kb    out   pa    vss   vss sg13_lv_nmos w=40u  l=1u   ng=10  $ 1:1

* ---------------------------------------------------------------- wire loads
xcw_bp    bp    vss cparasitic c=1f
xcw_ntail ntail vss cparasitic c=2f
xcw_ptail ptail vss cparasitic c=2f
xcw_na    na    vss cparasitic c=2f
xcw_pa    pa    vss cparasitic c=2f
.ends opamp
