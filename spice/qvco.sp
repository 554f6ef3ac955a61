* ----------------------------------------------------------------------------
* qvco.sp    quadrature VCO, core with its eight coils
* ----------------------------------------------------------------------------
.subckt qvco vdd vss ip in qp qn vctrl vb b0 b1 b2
xcore vdd vss ip in qp qn sip sin sqp sqn vctrl vb b0 b1 b2 qvco_core

* load coils
xlip  ip  vdd coil l=1.81n                      $ centres the wider bands between the ss top and the ff bottom
xlin  in  vdd coil l=1.81n                      $ centres the wider bands between the ss top and the ff bottom
xlqp  qp  vdd coil l=1.81n                      $ centres the wider bands between the ss top and the ff bottom
xlqn  qn  vdd coil l=1.81n                      $ centres the wider bands between the ss top and the ff bottom

* source coils
xlsip sip vss coil l=3n
xlsin sin vss coil l=3n
xlsqp sqp vss coil l=3n
xlsqn sqn vss coil l=3n

* routes to the divider and buffers
xcw_ip ip vss cparasitic c=12f
xcw_in in vss cparasitic c=12f
xcw_qp qp vss cparasitic c=12f
xcw_qn qn vss cparasitic c=12f
.ends qvco
