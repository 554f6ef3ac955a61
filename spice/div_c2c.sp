* ----------------------------------------------------------------------------
* div_c2c.sp    CML to CMOS converter of the feedback divider
* ----------------------------------------------------------------------------
.subckt div_c2c vdd vss inp inn out ibias

* ---------------------------------------------------------------- input pair
xrld_p  vdd   lowp  vss  rppd             w=1.5u l=3.75u b=0  $ about 700 ohm, 0.5 V swing at the bias block's 16 uA
xrld_n  vdd   lown  vss  rppd             w=1.5u l=3.75u b=0  $ same
xmin_p  lowp  inp   tail vss sg13_lv_nmos w=8u   l=0.13u ng=4 $ switches fully on the /2's 0.4 V at ss, cold
xmin_n  lown  inn   tail vss sg13_lv_nmos w=8u   l=0.13u ng=4 $ same
xmtail  tail  ibias vss  vss sg13_lv_nmos w=44u  l=0.5u  ng=8 $ 44 x ibias

* ---------------------------------------------------------------- slicers
* Each leg has its own AC-coupled slicer, self-biased at its threshold, so
* the /2 sees one load on both outputs. The n leg's slicer and inverter are
* a dummy.
xcc_p   cinp  lowp  cap_cmim              w=6u   l=6u             $ about 55 fF
xcc_n   cinn  lown  cap_cmim              w=6u   l=6u             $ same
xrfb_p  cinp  slp   vss  rppd             w=1.5u l=36u   b=0      $ about 6 kohm, twice the buffers' for more slicer gain
xrfb_n  cinn  sln   vss  rppd             w=1.5u l=36u   b=0      $ same
xmspn   slp   cinp  vss  vss  sg13_lv_nmos w=4u   l=0.13u ng=4    $ 1u fingers, as every inverter behind it
xmspp   slp   cinp  vdd  vdd  sg13_lv_pmos w=8u   l=0.13u ng=4    $ 2u fingers, same
xmsnn   sln   cinn  vss  vss  sg13_lv_nmos w=4u   l=0.13u ng=4    $ as the p leg
xmsnp   sln   cinn  vdd  vdd  sg13_lv_pmos w=8u   l=0.13u ng=4    $ as the p leg

* ---------------------------------------------------------------- restoring inverters
* The fingers match the slicer's, so each threshold sits at the slicer's
* bias point and the swing reaches both rails by the output.
xmi1n   mid   slp   vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=2    $ half the slicer, its load stays light
xmi1p   mid   slp   vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2    $ same
xmd1n   midb  sln   vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=2    $ dummy, as on the p leg
xmd1p   midb  sln   vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2    $ same
xmi2n   out   mid   vss  vss  sg13_lv_nmos w=4u   l=0.13u ng=4    $ drives the TSPC's first stage
xmi2p   out   mid   vdd  vdd  sg13_lv_pmos w=8u   l=0.13u ng=4    $ same

* ---------------------------------------------------------------- wire loads
xcw_lowp  lowp  vss cparasitic c=5f
xcw_lown  lown  vss cparasitic c=5f
xcw_cinp  cinp  vss cparasitic c=1f
xcw_cinn  cinn  vss cparasitic c=1f
xcw_slp   slp   vss cparasitic c=2f
xcw_sln   sln   vss cparasitic c=2f
xcw_mid   mid   vss cparasitic c=2f
xcw_midb  midb  vss cparasitic c=2f
xcw_out   out   vss cparasitic c=5f
xcw_tail  tail  vss cparasitic c=2f
.ends div_c2c
