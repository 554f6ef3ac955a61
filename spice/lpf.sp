* ----------------------------------------------------------------------------
* lpf.sp    third-order passive loop filter with preset ladder
* ----------------------------------------------------------------------------
.subckt lpf vss in vctrl p0 p1 vdd

* ---------------------------------------------------------------- filter
* rppd is 257 ohm/sq plus 35 ohm a contact at tt, cap_cmim 1.5 fF/um2 plus
* 40 aF/um of edge. C1 is split in five because the kit's cmim stops at 8 pF.
* C3 is the varactors' own control-line capacitance (about 2 pF at mid
* control, from qvco_tune's .ac run), so no capacitor is placed at vctrl.
xr1   in    zero  vss rppd w=1u l=28.92u b=0               $ 7.5 kOhm, sets the zero with C1
xc1a  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1b  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1c  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1d  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1e  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF, 40 pF in all for C1 / (C2 + C3) near 17
xc2   in    vss   cap_cmim w=14.1u  l=14.1u                $ 0.3 pF
xr3   in    vctrl vss rppd w=2u l=1.4u b=0                 $ 250 Ohm, keeps pump edges off the varactors

* ---------------------------------------------------------------- preset ladder, 5.5:4.5:4.5:5.5
* The outer taps sit at 0.275 and 0.725 vdd, inside the pump's range at every
* supply, because the coverage check brackets the target between them. At
* 0.35 and 0.65 vdd no band bracketed 5.00 GHz at ss.
xrl_top  vdd      tap_high vss rppd w=1u l=21.14u b=0      $ 5.5 kOhm, 60 uA in 20 kOhm
xrl_hm   tap_high tap_mid  vss rppd w=1u l=17.25u b=0      $ 4.5 kOhm
xrl_ml   tap_mid  tap_low  vss rppd w=1u l=17.25u b=0      $ 4.5 kOhm
xrl_bot  tap_low  vss      vss rppd w=1u l=21.14u b=0      $ 5.5 kOhm

* ---------------------------------------------------------------- preset switches
* Each tap has two switches in series, one per bit, so the decode needs only
* the two inverters.
xinv0  p0b p0 vdd vss sg13g2_inv_1
xinv1  p1b p1 vdd vss sg13g2_inv_1

xm_low1  in    p0  low_s  vss sg13_lv_nmos w=2u l=0.13u ng=1  $ 0.275 vdd, nmos has the drive
xm_low2  low_s p1b tap_low vss sg13_lv_nmos w=2u l=0.13u ng=1

xm_mid1  in    p1  mid_s  vss sg13_lv_nmos w=4u l=0.13u ng=1  $ 0.5 vdd, wider for the body effect at ff
xm_mid2  mid_s p0b tap_mid vss sg13_lv_nmos w=4u l=0.13u ng=1

xm_high1 in     p1b high_s  vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ 0.725 vdd, pmos has the drive
xm_high2 high_s p0b tap_high vdd sg13_lv_pmos w=4u l=0.13u ng=1

* ---------------------------------------------------------------- wire loads
xcw_in    in     vss cparasitic c=10f
xcw_zero  zero   vss cparasitic c=5f
xcw_vctrl vctrl  vss cparasitic c=5f
xcw_low   low_s  vss cparasitic c=1f
xcw_mid   mid_s  vss cparasitic c=1f
xcw_high  high_s vss cparasitic c=1f
.ends lpf
