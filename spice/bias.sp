* ----------------------------------------------------------------------------
* bias.sp    beta-multiplier bias, pump reference, QVCO bias DAC
* ----------------------------------------------------------------------------
.subckt bias vdd vss en vb0 vb1 vb2 vb ibias iref hold

* ---------------------------------------------------------------- enable
xinv_en  enb   en    vdd vss sg13g2_inv_1
xm_offp  pg    en    vdd vdd sg13_lv_pmos w=1u     l=0.13u ng=1   $ lifts the mirror gate, so every branch stops
xm_offv  vr    enb   vss vss sg13_lv_nmos w=4u     l=0.13u ng=2   $ holds the QVCO gates at vss

* ---------------------------------------------------------------- beta multiplier, 25 uA
xm_ref   nref  nref  vss vss sg13_lv_nmos w=1u     l=0.5u  ng=1   $ 25 uA
xm_big   pg    nref  ns2 vss sg13_lv_nmos w=4u     l=0.5u  ng=4   $ K = 4
xr_beta  ns2   vss   vss rppd w=1u l=20.85u b=0                    $ 25 uA at tt
xm_mir   pg    pg    vdd vdd sg13_lv_pmos w=8u     l=1u    ng=4   $ long, for output resistance
xm_src   nref  pg    vdd vdd sg13_lv_pmos w=8u     l=1u    ng=4   $ equal to xm_mir

* ---------------------------------------------------------------- ibias output
* The tails hang about 2 pF on ibias. Inside the loop that load held the
* multiplier, and vb with it, some 100 ns from its final value.
xm_osrc  ibias pg    vdd vdd sg13_lv_pmos w=8u     l=1u    ng=4   $ equal to xm_src
xm_out   ibias ibias vss vss sg13_lv_nmos w=1u     l=0.5u  ng=1   $ the 25 uA reference diode of every tail

* ---------------------------------------------------------------- start-up
* While pg sits near vdd, xm_stop holds sx at nref and the three kickers
* drive the diode and the DAC's slow pmos gate. Once the mirror conducts,
* xm_sense lifts sx to vdd and every kicker is off with no static current.
xm_sense sx    pg    vdd vdd sg13_lv_pmos w=0.15u  l=1u    ng=1   $ 1/50 of xm_mir, so sx trips late in the start
xm_stop  sx    pg    nref vss sg13_lv_nmos w=0.15u l=2u    ng=1   $ source on nref, so it is cut off once pg falls
xm_kick  nref  sx    en  vdd sg13_lv_pmos w=1u     l=0.13u ng=1   $ 20 to 70 uA into the diode, from en so it is dead when off
xm_kps   pc    sx    enb vdd sg13_lv_pmos w=1u     l=0.13u ng=1   $ pulls pc toward sx + Vt while the mirror starts
xm_kpc   pc    vr    enb vdd sg13_lv_pmos w=2u     l=0.13u ng=1   $ pulls pc until vb follows, because 1.5 pF on pc slews for 15 ns

* ---------------------------------------------------------------- pump reference, Iu = (vdd - Vgs) / r_pump
xm_pon   ipu   enb   vdd vdd sg13_lv_pmos w=4u     l=0.13u ng=2   $ series switch, a few mV at 31 uA
xr_pump  ipu   iref  vss rppd w=0.5u l=39.5u b=0                   $ rppd, so Icp x R1 holds over R corners
xm_iref  iref  iref  vss vss sg13_lv_nmos w=2u     l=1u    ng=1   $ the pump's reference diode

* ---------------------------------------------------------------- DAC stage x1.25 on vb0
xm_afix  na    pg    vdd vdd sg13_lv_pmos w=11.56u  l=1u    ng=4   $ 36 uA, 1.5625 times the former 23 uA: two code steps, which band 7 needs with the larger bank
xm_asw   sa    pg    vdd vdd sg13_lv_pmos w=3.156u l=1u    ng=1   $ a quarter of xm_afix, 9% wide for the later stages' Vds loss
xm_sa    na    vb0   sa  vss sg13_lv_nmos w=4u     l=0.13u ng=1   $ wide, since body effect starves it at ss

* ---------------------------------------------------------------- DAC stage x1.5625 on vb1
xm_na    na    na    vss vss sg13_lv_nmos w=4.8u   l=2u    ng=16  $ narrow fingers lift Vgs toward the outputs' Vds
xm_bfix  pc    na    vss vss sg13_lv_nmos w=4.8u   l=2u    ng=16  $ 16/16
xm_bsw   sb    na    vss vss sg13_lv_nmos w=2.915u l=2u    ng=9   $ 9/16, 8% wide as above
xm_sb    pc    vb1   sb  vss sg13_lv_nmos w=2u     l=0.13u ng=1   $ series switch

* ---------------------------------------------------------------- DAC stage x2.441 on vb2, x4 into the core replica
xm_pc    pc    pc    vdd vdd sg13_lv_pmos w=64u    l=0.5u  ng=8   $ low overdrive, so the outputs keep their headroom
xm_cfix  vr    pc    vdd vdd sg13_lv_pmos w=256u   l=0.5u  ng=32  $ 4 x xm_pc
xm_csw   vr    gc    vdd vdd sg13_lv_pmos w=387.7u l=0.5u  ng=46  $ 5.76 x xm_pc, 5% wide as above
xinv_b2  vb2n  vb2   vdd vss sg13g2_inv_1
xm_con   pc    vb2   gc  vss sg13_lv_nmos w=0.5u   l=0.13u ng=1   $ gate switch, because vb leaves no room for a series one
xm_conp  pc    vb2n  gc  vdd sg13_lv_pmos w=4u     l=0.13u ng=1   $ xm_con alone stalls near its Vt, with pc at 0.7 to 0.8 V
xm_coff  gc    vb2   vdd vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1   $ parks the gate at vdd
xm_offg  gc    en    vdd vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1   $ pc drifts when off, so gc is held at vdd
xm_rep   vr    vr    vss vss sg13_lv_nmos w=2u     l=0.13u ng=1   $ replica of one core finger

* ---------------------------------------------------------------- vb filter
* The replica's noise reaches the core's frequency through its amplitude,
* so once the loop is locked (hold high) vb is taken from vf, filtered at
* 20 kHz. While the codes are searched vb follows the replica directly, and
* the filter capacitor charges through xrf out of the way of the search.
xinv_hd  holdb hold  vdd vss sg13g2_inv_1
xm_s1n   vr    holdb vb  vss sg13_lv_nmos w=4u     l=0.13u ng=2   $ direct path, only the core's gate wiring behind it
xm_s1p   vr    hold  vb  vdd sg13_lv_pmos w=8u     l=0.13u ng=4   $ same
xrf      vr    vf    vss rhigh w=0.5u l=735u b=0                   $ about 2 Mohm, corner 20 kHz with xcf
xcf      vf    vss   cap_cmim w=51.6u l=51.6u                      $ 4 pF, its resistor's noise is 34 dB down at 1 MHz
xm_s2n   vf    hold  vb  vss sg13_lv_nmos w=4u     l=0.13u ng=2   $ filtered path
xm_s2p   vf    holdb vb  vdd sg13_lv_pmos w=8u     l=0.13u ng=4   $ same

* ---------------------------------------------------------------- wire loads
xcw_pg    pg    vss cparasitic c=5f
xcw_ibias ibias vss cparasitic c=10f
xcw_nref  nref  vss cparasitic c=5f
xcw_iref  iref  vss cparasitic c=10f
xcw_vr    vr    vss cparasitic c=10f
xcw_vb    vb    vss cparasitic c=10f
xcw_vf    vf    vss cparasitic c=5f
xcw_hold  hold  vss cparasitic c=2f
xcw_na    na    vss cparasitic c=3f
xcw_pc    pc    vss cparasitic c=3f
.ends
