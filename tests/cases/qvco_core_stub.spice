* qvco_core_stub.spice    an extracted-looking core for deck tests, never simulated
.subckt qvco_core vdd vss dip din dqp dqn sip sin sqp sqn vctrl vb b0 b1 b2
Cw0 dip vss 10f
.ends qvco_core
