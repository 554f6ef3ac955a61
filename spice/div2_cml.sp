* ----------------------------------------------------------------------------
* div2_cml.sp    CML divide-by-two, master-slave latch pair
* ----------------------------------------------------------------------------
.subckt div2_cml vdd vss inp inn outp outn ibias

* ---------------------------------------------------------------- clock coupling
* The oscillator drains sit at vdd. Driven directly, the clock pair stays in
* triode and steers fully only above about 0.5 V peak, so the clock is AC
* coupled and the pair biased at 0.75 vdd, which leaves the tails 0.2 V.
xcc_p    ckp   inp             cap_cmim     w=10u l=10u             $ 150 fF, three times the two clock gates
xcc_n    ckn   inn             cap_cmim     w=10u l=10u             $ same
xrg_p    ckp   vbc   vss       rppd         w=0.5u l=40u b=0        $ about 21 kohm, corner near 50 MHz
xrg_n    ckn   vbc   vss       rppd         w=0.5u l=40u b=0        $ same
xrb_top  vdd   vbc   vss       rppd         w=0.5u l=20u b=0        $ divider to 0.75 vdd, about 30 uA
xrb_bot  vbc   vss   vss       rppd         w=0.5u l=60u b=0        $ same

* ---------------------------------------------------------------- master latch
xrml_p   vdd   mp    vss       rppd         w=2u l=3u b=0           $ about 420 ohm, 0.5 V swing at 1.25 mA
xrml_n   vdd   mn    vss       rppd         w=2u l=3u b=0           $ same
xmmt_p   mn    outp  msrc  vss sg13_lv_nmos w=24u l=0.13u ng=12     $ track pair, wide so its source stays near 0.35 V at ss
xmmt_n   mp    outn  msrc  vss sg13_lv_nmos w=24u l=0.13u ng=12     $ same
xmmh_p   mp    mn    mhold vss sg13_lv_nmos w=16u l=0.13u ng=8      $ hold pair, two thirds of the track pair
xmmh_n   mn    mp    mhold vss sg13_lv_nmos w=16u l=0.13u ng=8      $ same
xmmc_t   msrc  ckp   mtail vss sg13_lv_nmos w=16u l=0.13u ng=8      $ clock pair, divides from 0.2 V peak at 4.7 GHz
xmmc_h   mhold ckn   mtail vss sg13_lv_nmos w=16u l=0.13u ng=8      $ same
xmm_tail mtail ibias vss   vss sg13_lv_nmos w=50u l=0.5u ng=10      $ 50 x 25 uA

* ---------------------------------------------------------------- slave latch
xrsl_p   vdd   outp  vss       rppd         w=2u l=3u b=0           $ as master
xrsl_n   vdd   outn  vss       rppd         w=2u l=3u b=0           $ as master
xmst_p   outp  mp    ssrc  vss sg13_lv_nmos w=24u l=0.13u ng=12     $ as master, crossed for the inversion
xmst_n   outn  mn    ssrc  vss sg13_lv_nmos w=24u l=0.13u ng=12     $ same
xmsh_p   outp  outn  shold vss sg13_lv_nmos w=16u l=0.13u ng=8      $ as master
xmsh_n   outn  outp  shold vss sg13_lv_nmos w=16u l=0.13u ng=8      $ as master
xmsc_t   ssrc  ckn   stail vss sg13_lv_nmos w=16u l=0.13u ng=8      $ as master, opposite phase
xmsc_h   shold ckp   stail vss sg13_lv_nmos w=16u l=0.13u ng=8      $ same
xms_tail stail ibias vss   vss sg13_lv_nmos w=50u l=0.5u ng=10      $ 50 x 25 uA

* ---------------------------------------------------------------- wire loads
xcw_mp    mp    vss cparasitic c=4f
xcw_mn    mn    vss cparasitic c=4f
xcw_outp  outp  vss cparasitic c=6f
xcw_outn  outn  vss cparasitic c=6f
xcw_msrc  msrc  vss cparasitic c=2f
xcw_mhold mhold vss cparasitic c=2f
xcw_ssrc  ssrc  vss cparasitic c=2f
xcw_shold shold vss cparasitic c=2f
xcw_mtail mtail vss cparasitic c=2f
xcw_ckp   ckp   vss cparasitic c=3f
xcw_ckn   ckn   vss cparasitic c=3f
xcw_vbc   vbc   vss cparasitic c=2f
xcw_stail stail vss cparasitic c=2f
.ends div2_cml
