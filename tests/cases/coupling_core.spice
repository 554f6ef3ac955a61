* Cut-down reduced core in the form that tools/core_reduce.py writes
.subckt coil a b l=1.5n q=10 f0=5.12g cs=10f
lser a mid {l}
rser mid b {6.2832*f0*l/q}
.ends coil
.subckt qvco_core vdd vss dip din dqp dqn sip sin sqp sqn vctrl vb b0 b1 b2
xmipa dip gip tip vss sg13_lv_nmos w=2u l=0.13u pre_layout=0 m=5 ad=4.1e-13 as=3.8e-13 pd=2.61e-06 ps=2.38e-06
xmqpa dqp gqp tqp vss sg13_lv_nmos w=2u l=0.13u pre_layout=0 m=5 ad=4.1e-13 as=3.8e-13 pd=2.61e-06 ps=2.38e-06
xccin sip gin cap_cmim l=12.9u w=12.9u
xc1ip dip sip cap_cmim l=17.3u w=17.3u
xccqp sqn gqp cap_cmim l=12.9u w=12.9u
xcqip sqn gip cap_cmim l=10.5u w=10.5u
xccqn sqp gqn cap_cmim l=12.9u w=12.9u
xrgip vb gip vss rppd l=6.5u w=0.5u
xccip sin gip cap_cmim l=12.9u w=12.9u
xcqqn sin gqn cap_cmim l=10.5u w=10.5u
xcqqp sip gqp cap_cmim l=10.5u w=10.5u
xcuip0 dip cip0 cap_cmim l=4.52u w=4.52u
xcqin sqp gin cap_cmim l=10.5u w=10.5u
Cw0 gip sqn 2.1e-15
Cw1 gqp sip 1.9e-15
Cw2 gip vss 6.4e-15
.ends qvco_core
