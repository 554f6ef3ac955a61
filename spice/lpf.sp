* ----------------------------------------------------------------------------
* lpf.sp    third-order passive loop filter with preset ladder
* ----------------------------------------------------------------------------
.subckt lpf vss in vctrl p0 p1 vdd

* ---------------------------------------------------------------- filter
* rppd is 257 ohm/sq plus 35 ohm a contact at tt, cap_cmim 1.5 fF/um2 plus
* 40 aF/um of edge. C1 is split in fifteen because the kit's cmim stops at
* 8 pF. C3 is the varactors' own control-line capacitance (2.2 to 2.6 pF,
* from the model bench's tuning runs), so no capacitor is placed at vctrl.
* That load sits in parallel with C2 below the R3 pole, and with R1 at
* 7.5 kOhm it made a pole near 7 MHz, which held the margin at 55 to 60 deg
* for any C1. R1 is therefore low and C1 large.
xr1   in    zero  vss rppd w=1u l=17.25u b=0               $ 4.5 kOhm, sets the zero with C1
xc1a  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1b  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1c  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1d  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1e  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1f  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1g  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1h  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1i  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1j  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1k  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1l  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1m  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1n  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF
xc1o  zero  vss   cap_cmim w=72.9u l=72.9u                 $ 8 pF, 120 pF in all (0.080 mm2)
xc2   in    vss   cap_cmim w=14.1u  l=14.1u                $ 0.3 pF
xr3   in    vctrl vss rppd w=2u l=1.4u b=0                 $ 250 Ohm, keeps pump edges off the varactors

* ---------------------------------------------------------------- preset ladder, 5.5:4.5:4.5:5.5
* The outer taps sit at 0.275 and 0.725 vdd, inside the pump's range at every
* supply, because the coverage check brackets the target between them. At
* 0.35 and 0.65 vdd no band bracketed 5.00 GHz at ss. The ladder is 6 kOhm,
* so that C1 settles through R1 within the 256 logic cycles before a count.
xrl_top  vdd      tap_high vss rppd w=2u l=12.57u b=0      $ 1.65 kOhm, 200 uA in 6 kOhm
xrl_hm   tap_high tap_mid  vss rppd w=2u l=10.23u b=0      $ 1.35 kOhm
xrl_ml   tap_mid  tap_low  vss rppd w=2u l=10.23u b=0      $ 1.35 kOhm
xrl_bot  tap_low  vss      vss rppd w=2u l=12.57u b=0      $ 1.65 kOhm

* ---------------------------------------------------------------- preset switches
* Each tap has two switches in series, one per bit, so the decode needs only
* the two inverters. The mid tap has an nmos and a pmos pair, because either
* alone has little drive at vdd/2 at ss.
xinv0  p0b p0 vdd vss sg13g2_inv_1
xinv1  p1b p1 vdd vss sg13g2_inv_1

xm_low1  in    p0  low_s  vss sg13_lv_nmos w=16u l=0.13u ng=4  $ 0.275 vdd, nmos has the drive
xm_low2  low_s p1b tap_low vss sg13_lv_nmos w=16u l=0.13u ng=4

xm_mid1  in    p1  mid_s  vss sg13_lv_nmos w=16u l=0.13u ng=4  $ 0.5 vdd
xm_mid2  mid_s p0b tap_mid vss sg13_lv_nmos w=16u l=0.13u ng=4
xm_mid3  in    p1b mid_t  vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ pmos pair beside the nmos pair
xm_mid4  mid_t p0  tap_mid vdd sg13_lv_pmos w=32u l=0.13u ng=8

xm_high1 in     p1b high_s  vdd sg13_lv_pmos w=32u l=0.13u ng=8 $ 0.725 vdd, pmos has the drive
xm_high2 high_s p0b tap_high vdd sg13_lv_pmos w=32u l=0.13u ng=8

* ---------------------------------------------------------------- wire loads
xcw_in    in     vss cparasitic c=10f
xcw_zero  zero   vss cparasitic c=20f
xcw_vctrl vctrl  vss cparasitic c=5f
xcw_low   low_s  vss cparasitic c=2f
xcw_mid   mid_s  vss cparasitic c=2f
xcw_midt  mid_t  vss cparasitic c=2f
xcw_high  high_s vss cparasitic c=2f
.ends lpf
