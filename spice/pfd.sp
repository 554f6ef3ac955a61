* ----------------------------------------------------------------------------
* pfd.sp    tristate PFD, precharged flip-flops, NAND reset
* ----------------------------------------------------------------------------
.subckt pfd vdd vss ref div en up upb dn dnb

* ---------------------------------------------------------------- input stages
* ref and div pass identical buffers, so both flops see one edge rate
* whatever drives the pins.
xin_r1  refb   ref    vdd vss sg13g2_inv_1
xin_r2  ckr    refb   vdd vss sg13g2_inv_2
xin_d1  divb   div    vdd vss sg13g2_inv_1
xin_d2  ckd    divb   vdd vss sg13g2_inv_2

* ---------------------------------------------------------------- up flop, D tied high
* Precharged when the clock is low, so the clock's rising edge pulls qbu low.
* rst discharges pu, which lifts qbu and holds it until the next rising edge.
xm_pu   pu   ckr  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ precharge, weak against xm_ru
xm_ru   pu   rst  vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ wins against the precharge when ckr is low
xm_lu   qbu  pu   vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ resets qbu within one gate delay
xm_eu   qbu  pu   eu   vss sg13_lv_nmos w=2u   l=0.13u ng=1   $ evaluate stack, sets the clock-to-up delay
xm_cu   eu   ckr  vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1
xm_qun  qu   qbu  vss  vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ drives the reset gate and an inv_4
xm_qup  qu   qbu  vdd  vdd sg13_lv_pmos w=3u   l=0.13u ng=1

* ---------------------------------------------------------------- down flop, as the up flop
xm_pd   pd   ckd  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xm_rd   pd   rst  vss  vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm_ld   qbd  pd   vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xm_ed   qbd  pd   ed   vss sg13_lv_nmos w=2u   l=0.13u ng=1
xm_cd   ed   ckd  vss  vss sg13_lv_nmos w=2u   l=0.13u ng=1
xm_qdn  qd   qbd  vss  vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm_qdp  qd   qbd  vdd  vdd sg13_lv_pmos w=3u   l=0.13u ng=1

* ---------------------------------------------------------------- reset
* rst = (qu and qd) or not en, through the two NAND gates alone. Their
* delay with the flops' reset and output stages holds both pump switches on
* for 160 to 310 ps over corners, which avoids a dead zone.
xnand   both   qu qd    vdd vss sg13g2_nand2_1
xrst    rst    both en  vdd vss sg13g2_nand2_2

* ---------------------------------------------------------------- pump drivers
* The output switch of each pump pair must close before its off switch opens,
* so up leads upb and dnb leads dn by one stage.
xo_up   up     qbu      vdd vss sg13g2_inv_4
xo_upb  upb    qu       vdd vss sg13g2_inv_4
xo_dnb  dnb    qd       vdd vss sg13g2_inv_4
xo_dnx  qdb    qd       vdd vss sg13g2_inv_1
xo_dn   dn     qdb      vdd vss sg13g2_inv_4

* ---------------------------------------------------------------- wire loads
xcw_pu    pu    vss cparasitic c=1f
xcw_pd    pd    vss cparasitic c=1f
xcw_qbu   qbu   vss cparasitic c=2f
xcw_qbd   qbd   vss cparasitic c=2f
xcw_rst   rst   vss cparasitic c=3f
xcw_up    up    vss cparasitic c=5f
xcw_upb   upb   vss cparasitic c=5f
xcw_dn    dn    vss cparasitic c=5f
xcw_dnb   dnb   vss cparasitic c=5f
.ends pfd
