* ----------------------------------------------------------------------------
* cp.sp    current-steering charge pump, 4-bit current code
* ----------------------------------------------------------------------------
.subckt cp vdd vss up upb dn dnb out iref icp0 icp1 icp2 icp3

* ---------------------------------------------------------------- sink, (8 + code) x Iu
* Every finger is the 2u/1u reference device. Each segment has its own
* series switch, 3u per finger, so all see the same drop (9 mV).
xm_nfix  dfix  iref vss vss sg13_lv_nmos w=16u l=1u ng=8      $ 8 x Iu
xm_n0    d0    iref vss vss sg13_lv_nmos w=2u  l=1u ng=1      $ 1 x Iu
xm_n1    d1    iref vss vss sg13_lv_nmos w=4u  l=1u ng=2      $ 2 x Iu
xm_n2    d2    iref vss vss sg13_lv_nmos w=8u  l=1u ng=4      $ 4 x Iu
xm_n3    d3    iref vss vss sg13_lv_nmos w=16u l=1u ng=8      $ 8 x Iu

xm_sfix  nsink vdd  dfix vss sg13_lv_nmos w=24u l=0.13u ng=8  $ always on, for the same drop
xm_s0    nsink icp0 d0   vss sg13_lv_nmos w=3u  l=0.13u ng=1
xm_s1    nsink icp1 d1   vss sg13_lv_nmos w=6u  l=0.13u ng=2
xm_s2    nsink icp2 d2   vss sg13_lv_nmos w=12u l=0.13u ng=4
xm_s3    nsink icp3 d3   vss sg13_lv_nmos w=24u l=0.13u ng=8

* ---------------------------------------------------------------- source
* One device for every code. Its gate is set by the amplifier below so that,
* while both currents flow into the off branch, the off branch sits at out.
* Source and sink are then equal at the output voltage for any code.
xm_src   nsource pgate vdd vdd sg13_lv_pmos w=368u l=1u ng=92 $ wide, so pgate stays in the amplifier's 0.55 to 0.85 V

* ---------------------------------------------------------------- matching loop
* pgate (3 pF) is the dominant pole. The amplifier's tails carry about
* 0.2 uA, which puts the crossover near 8 MHz, below the off branch pole
* (18 kOhm of current sources against 0.65 pF, about 14 MHz). The off branch
* follows a step of out within about 300 ns, and a code change from 4 to
* 12 settles within 1 us.
xm_bsrc  bias  pgate vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1    $ about 0.1 uA, a small copy of xm_src
xm_bdio  bias  bias  vss vss sg13_lv_nmos w=1u  l=0.5u ng=1   $ the 1u/0.5u reference of the bias contract
xamp     vdd vss off out pgate bias opamp

* ---------------------------------------------------------------- steering
* UP sinks and DN sources, because the oscillator gain is negative.
xm_sup   out   up    nsink   vss sg13_lv_nmos w=12u l=0.13u ng=4  $ 60 mV at 0.71 mA and out = 0.3 V
xm_soff  off   upb   nsink   vss sg13_lv_nmos w=12u l=0.13u ng=4  $ equal to xm_sup
xm_pdn   out   dnb   nsource vdd sg13_lv_pmos w=24u l=0.13u ng=8  $ 90 mV at 0.71 mA and out = 0.9 V
xm_poff  off   dn    nsource vdd sg13_lv_pmos w=24u l=0.13u ng=8  $ equal to xm_pdn
xc_off   off   vss   cap_cmim w=18u l=18u                         $ 0.5 pF, 30 mV for 40 ps of one current

* ---------------------------------------------------------------- wire loads
xcw_nsink   nsink   vss cparasitic c=5f
xcw_nsource nsource vss cparasitic c=5f
xcw_off     off     vss cparasitic c=4f
xcw_pgate   pgate   vss cparasitic c=5f
xcw_bias    bias    vss cparasitic c=1f
.ends cp
