* ----------------------------------------------------------------------------
* opamp.sp    complementary-input symmetrical OTA, low power
* ----------------------------------------------------------------------------
.subckt opamp vdd vss inp inn out ibias

* In the pump, ibias comes from a 1u/0.5u diode at about 0.1 uA, so every
* device runs in weak inversion and the tails carry about 0.2 uA. The low
* transconductance is what keeps the pump's matching loop stable. Both pairs
* work into diodes and reach out through mirrors, so out can sit anywhere
* from 0.3 V to vdd - 0.3 V whatever the input level.

* ---------------------------------------------------------------- pmos tail bias
xm_bn    bp    ibias vss   vss sg13_lv_nmos w=1u l=0.5u ng=1   $ 1 x the ibias reference
xm_bp    bp    bp    vdd   vdd sg13_lv_pmos w=1u l=1u   ng=1   $ diode for the pmos tail

* ---------------------------------------------------------------- nmos pair, vdd/2 to vdd - 0.3 V
xm_nt    ntail ibias vss   vss sg13_lv_nmos w=2u l=0.5u ng=1   $ 2 x the ibias reference
xm_n1    src   inp   ntail vss sg13_lv_nmos w=2u l=1u   ng=1   $ weak inversion
xm_n2    snk_p inn   ntail vss sg13_lv_nmos w=2u l=1u   ng=1   $ equal to xm_n1

* ---------------------------------------------------------------- pmos pair, 0.3 V to vdd/2
xm_pt    ptail bp    vdd   vdd sg13_lv_pmos w=2u l=1u   ng=1   $ 2 x the ibias reference
xm_p1    snk   inp   ptail vdd sg13_lv_pmos w=4u l=1u   ng=1   $ weak inversion
xm_p2    src_n inn   ptail vdd sg13_lv_pmos w=4u l=1u   ng=1   $ equal to xm_p1

* ---------------------------------------------------------------- mirrors
* The source side sums xm_n1 and xm_p2, the sink side xm_n2 and xm_p1.
xm_dsrc  src   src   vdd   vdd sg13_lv_pmos w=1u l=2u   ng=1   $ long, for output resistance
xm_osrc  out   src   vdd   vdd sg13_lv_pmos w=1u l=2u   ng=1   $ 1:1
xm_dsp   snk_p snk_p vdd   vdd sg13_lv_pmos w=1u l=2u   ng=1
xm_osp   snk   snk_p vdd   vdd sg13_lv_pmos w=1u l=2u   ng=1   $ xm_n2 into the sink diode
xm_dsn   src_n src_n vss   vss sg13_lv_nmos w=1u l=2u   ng=1
xm_osn   src   src_n vss   vss sg13_lv_nmos w=1u l=2u   ng=1   $ xm_p2 out of the source diode
xm_dsnk  snk   snk   vss   vss sg13_lv_nmos w=1u l=2u   ng=1
xm_osnk  out   snk   vss   vss sg13_lv_nmos w=1u l=2u   ng=1   $ 1:1

* ---------------------------------------------------------------- wire loads
xcw_bp    bp    vss cparasitic c=1f
xcw_ntail ntail vss cparasitic c=1f
xcw_ptail ptail vss cparasitic c=1f
xcw_src   src   vss cparasitic c=1f
xcw_snk   snk   vss cparasitic c=1f
.ends opamp
