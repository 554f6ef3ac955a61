* core_reduce_moved.spice    as core_reduce_extracted.spice, finger X2 with its source on en
.subckt pair vdd vss d s en
X0 d g s vss sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=2u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=2p pd=4u as=1p ps=3u w=2u l=0.13u pre_layout=0
X2 d g en vss sg13_lv_nmos ad=1p pd=3u as=6p ps=20u w=2u l=0.13u pre_layout=0
X3 s g d vss sg13_lv_nmos ad=2p pd=4u as=1p ps=3u w=2u l=0.13u pre_layout=0
X4 s en d vss sg13_lv_nmos ad=3p pd=5u as=3p ps=5u w=2u l=0.13u pre_layout=0
X5 d en s vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.13u pre_layout=0
X6 s en d vss sg13_lv_nmos ad=3p pd=5u as=3p ps=5u w=2u l=0.13u pre_layout=0
X7 enb en vss vss sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X8 enb en vdd vdd sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X9 d g cap_cmim l=5u w=5u
X10 vss g vss rppd l=4u w=0.5u
Cw0 d vss 10f
Cw1 d g 4f
Cw2 g s 2.5f
Cw3 en enb 1f
Cw4 net_1_2 vss 0.5f
Rfloat0 net_1_2 0 1e15
.ends pair
