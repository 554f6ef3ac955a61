* core_reduce_schematic.sp    a two-device cell with a kit inverter for tests/test_core_reduce.py
.subckt pair vdd vss d s en
xma d g s vss sg13_lv_nmos w=2u l=0.13u m=2 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ first half
xmb d g s vss sg13_lv_nmos w=2u l=0.13u m=2 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ second half
xsw d en s vss sg13_lv_nmos w=2u l=0.13u m=3 pre_layout=0                                    $ switch, other gate
xinv enb en vdd vss sg13g2_inv_1
xcg d g cap_cmim w=5u l=5u
xrg g vss vss rppd w=0.5u l=4u b=0
.ends pair
