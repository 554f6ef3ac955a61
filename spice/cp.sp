* ----------------------------------------------------------------------------
* cp.sp    current-steering charge pump, 4-bit current code
* ----------------------------------------------------------------------------
.subckt cp vdd vss up upb dn dnb out iref icp0 icp1 icp2 icp3

* ---------------------------------------------------------------- sink, (8 + code) x Iu
* Iu is 2.5 times the 2u/1u reference diode of bias.sp, two 2.5u fingers,
* so that the top code reaches about 1.2 mA at ss. The cascode holds the
* fingers at the same drain voltage for any output level, because an
* unshielded finger changes by 13 % from 0.3 V to 0.8 V. The fingers sit at
* the knee (about 0.23 V), which leaves room for the cascode at out = 0.35 V.
xm_nfix  cas_n iref  vss   vss sg13_lv_nmos w=40u  l=1u    ng=16  $ 8 x Iu
xm_n0    d0    iref  vss   vss sg13_lv_nmos w=5u   l=1u    ng=2   $ 1 x Iu
xm_n1    d1    iref  vss   vss sg13_lv_nmos w=10u  l=1u    ng=4   $ 2 x Iu
xm_n2    d2    iref  vss   vss sg13_lv_nmos w=20u  l=1u    ng=8   $ 4 x Iu
xm_n3    d3    iref  vss   vss sg13_lv_nmos w=40u  l=1u    ng=16  $ 8 x Iu
xm_s0    cas_n icp0  d0    vss sg13_lv_nmos w=7.5u l=0.13u ng=2   $ 7.5u a unit, about 9 mV
xm_s1    cas_n icp1  d1    vss sg13_lv_nmos w=15u  l=0.13u ng=4
xm_s2    cas_n icp2  d2    vss sg13_lv_nmos w=30u  l=0.13u ng=8
xm_s3    cas_n icp3  d3    vss sg13_lv_nmos w=60u  l=0.13u ng=16
xm_ncas  nsink vcasn cas_n vss sg13_lv_nmos w=480u l=0.5u  ng=120 $ wide, for headroom at out = 0.35 V

* ---------------------------------------------------------------- source reference
* A copy of the sink, code switches and cascode included, feeds the pmos
* diode, so the source follows the sink for every code.
xm_rfix  cas_r iref  vss   vss sg13_lv_nmos w=40u  l=1u    ng=16  $ equal to the sink
xm_r0    e0    iref  vss   vss sg13_lv_nmos w=5u   l=1u    ng=2
xm_r1    e1    iref  vss   vss sg13_lv_nmos w=10u  l=1u    ng=4
xm_r2    e2    iref  vss   vss sg13_lv_nmos w=20u  l=1u    ng=8
xm_r3    e3    iref  vss   vss sg13_lv_nmos w=40u  l=1u    ng=16
xm_t0    cas_r icp0  e0    vss sg13_lv_nmos w=7.5u l=0.13u ng=2
xm_t1    cas_r icp1  e1    vss sg13_lv_nmos w=15u  l=0.13u ng=4
xm_t2    cas_r icp2  e2    vss sg13_lv_nmos w=30u  l=0.13u ng=8
xm_t3    cas_r icp3  e3    vss sg13_lv_nmos w=60u  l=0.13u ng=16
xm_rcas  pgate vcasn cas_r vss sg13_lv_nmos w=480u l=0.5u  ng=120 $ equal to xm_ncas

* ---------------------------------------------------------------- source
xm_pdio  pgate   pgate vdd vdd sg13_lv_pmos w=1200u l=2u ng=240 $ long for output resistance, wide for 0.35 V of headroom
xm_psrc  nsource pgate vdd vdd sg13_lv_pmos w=1200u l=2u ng=240 $ 1:1

* ---------------------------------------------------------------- cascode and buffer bias
* Taken from one Iu finger, so they do not move with the code. A copy of
* pgate would starve the cascode at code 0 and put the fingers deep in
* triode (Icp 26 % low at code 0 in simulation).
xm_bu    bpu   iref  vss   vss sg13_lv_nmos w=5u   l=1u   ng=2  $ 1 x Iu
xm_bpu   bpu   bpu   vdd   vdd sg13_lv_pmos w=20u  l=2u   ng=5  $ diode, 78 uA, Vsg as at 31 uA in 8u
xm_pvc   vcasn bpu   vdd   vdd sg13_lv_pmos w=1u   l=2u   ng=1  $ about 4 uA
xm_vc    vcasn vcasn vss   vss sg13_lv_nmos w=0.5u l=2.6u ng=1  $ weak, sets cas_n near 0.25 V at tt
xm_pb    ibias bpu   vdd   vdd sg13_lv_pmos w=6.5u l=2u   ng=1  $ 25 uA
xm_bd    ibias ibias vss   vss sg13_lv_nmos w=1u   l=0.5u ng=1  $ the 1u/0.5u reference of the bias contract

* ---------------------------------------------------------------- off branch
xamp     vdd vss out off off ibias opamp
xc_off   off   vss   cap_cmim w=28.8u l=28.8u                     $ 1.25 pF, holds off through a pulse as 0.5 pF did at 0.4 times Icp

* ---------------------------------------------------------------- switch drivers
* The PFD's inv_4 stages took about 150 ps to swing these gates, so the
* pulses never opened the switches fully and the charge grew faster with a
* reference lead than with a lag. Equal buffers on all four lines keep the
* order in which each pair changes over.
xdrv_up  up_d  up  vdd vss sg13g2_buf_8
xdrv_upb upb_d upb vdd vss sg13g2_buf_8
xdrv_dn  dn_d  dn  vdd vss sg13g2_buf_8
xdrv_dnb dnb_d dnb vdd vss sg13g2_buf_8

* ---------------------------------------------------------------- steering
* UP sinks and DN sources, because the oscillator gain is negative.
xm_sup   out   up_d  nsink   vss sg13_lv_nmos w=60u l=0.13u ng=15 $ about 50 mV at 1.6 mA and out = 0.35 V
xm_soff  off   upb_d nsink   vss sg13_lv_nmos w=60u l=0.13u ng=15 $ equal to xm_sup
xm_pdn   out   dnb_d nsource vdd sg13_lv_pmos w=80u l=0.13u ng=20 $ 1.33 times xm_sup, for the pmos mobility at low overdrive
xm_poff  off   dn_d  nsource vdd sg13_lv_pmos w=80u l=0.13u ng=20 $ equal to xm_pdn

* ---------------------------------------------------------------- wire loads
xcw_nsink   nsink   vss cparasitic c=10f
xcw_nsource nsource vss cparasitic c=10f
xcw_cas_n   cas_n   vss cparasitic c=8f
xcw_cas_r   cas_r   vss cparasitic c=8f
xcw_off     off     vss cparasitic c=6f
xcw_pgate   pgate   vss cparasitic c=5f
xcw_vcasn   vcasn   vss cparasitic c=3f
xcw_ibias   ibias   vss cparasitic c=2f
xcw_bpu     bpu     vss cparasitic c=2f
xcw_up      up_d    vss cparasitic c=5f
xcw_upb     upb_d   vss cparasitic c=5f
xcw_dn      dn_d    vss cparasitic c=5f
xcw_dnb     dnb_d   vss cparasitic c=5f
.ends cp
