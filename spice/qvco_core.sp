* ----------------------------------------------------------------------------
* qvco_core.sp    capacitively coupled Colpitts quadrature VCO core
* ----------------------------------------------------------------------------
.subckt qvco_core vdd vss dip din dqp dqn sip sin sqp sqn vctrl vb b0 b1 b2

* ---------------------------------------------------------------- I core
xmip  dip gip tip vss sg13_lv_nmos w=80u l=0.13u ng=40   $ 40 x the vb replica, band 7 starts at code 0 to 1
xmin  din gin tin vss sg13_lv_nmos w=80u l=0.13u ng=40   $ same
xc1ip dip sip cap_cmim w=17.3u l=17.3u                   $ 0.45 pF drain to source, feedback near 0.5
xc1in din sin cap_cmim w=17.3u l=17.3u                   $ same
xccip sin gip cap_cmim w=12.9u l=12.9u                   $ 0.25 pF gm enhancement from the opposite source
xccin sip gin cap_cmim w=12.9u l=12.9u                   $ same
xrgip vb  gip vss rppd w=0.5u l=6.5u b=0                 $ 3.4 kohm, its noise through df/dvb under the core thermal noise
xrgin vb  gin vss rppd w=0.5u l=6.5u b=0                 $ same

* Each device source sits on a resistor to its coil node, bypassed at RF.
* The rectified current lifts the source and closes a class-C bias loop,
* because a fixed gate bias with grounded sources has no amplitude limit.
xrsip tip sip vss rppd w=1u l=1u b=0                     $ about 330 ohm, sets the swing
xrsin tin sin vss rppd w=1u l=1u b=0                     $ same
xcbip tip sip cap_cmim w=25.8u l=25.8u                   $ 1 pF bypass, 30 ohm at 5 GHz, RC of 0.33 ns
xcbin tin sin cap_cmim w=25.8u l=25.8u                   $ same

* ---------------------------------------------------------------- Q core
xmqp  dqp gqp tqp vss sg13_lv_nmos w=80u l=0.13u ng=40   $ as the I core
xmqn  dqn gqn tqn vss sg13_lv_nmos w=80u l=0.13u ng=40   $ as the I core
xc1qp dqp sqp cap_cmim w=17.3u l=17.3u                   $ as the I core
xc1qn dqn sqn cap_cmim w=17.3u l=17.3u                   $ as the I core
xccqp sqn gqp cap_cmim w=12.9u l=12.9u                   $ as the I core
xccqn sqp gqn cap_cmim w=12.9u l=12.9u                   $ as the I core
xrgqp vb  gqp vss rppd w=0.5u l=6.5u b=0                 $ as the I core
xrgqn vb  gqn vss rppd w=0.5u l=6.5u b=0                 $ as the I core
xrsqp tqp sqp vss rppd w=1u l=1u b=0                     $ as the I core
xrsqn tqn sqn vss rppd w=1u l=1u b=0                     $ as the I core
xcbqp tqp sqp cap_cmim w=25.8u l=25.8u                   $ as the I core
xcbqn tqn sqn cap_cmim w=25.8u l=25.8u                   $ as the I core

* ---------------------------------------------------------------- quadrature coupling
* The I gates take the Q sources crossed and the Q gates take the I sources
* straight, so the coupling phase settles with Q a quarter period behind I.
xcqip sqn gip cap_cmim w=10.5u l=10.5u                   $ 0.17 pF, m = Cq/(Cq+Cc) = 0.4
xcqin sqp gin cap_cmim w=10.5u l=10.5u                   $ same
xcqqp sip gqp cap_cmim w=10.5u l=10.5u                   $ same
xcqqn sin gqn cap_cmim w=10.5u l=10.5u                   $ same

* ---------------------------------------------------------------- varactors
* pmos in their own well, well and diffusions on vctrl, so no junction sits on
* the tank. Two fifths hang on the coil node, whose DC is 0 V through the
* source coil. Three fifths hang behind a coupling capacitor from the device
* source on a node r held at 0.3 vdd by an rppd divider, so no varactor takes
* its DC from the device source, whose level follows the core current; the
* two DC levels spread the C-V step over the control range. The kit
* multiplier is used because the rf model puts a fixed gate resistance on
* every instance; one wide instance would have a Q near 5.
xvsip vctrl sip vctrl vctrl sg13_lv_pmos w=8u l=0.15u ng=4 m=16 rfmode=1   $ 2 um fingers, best C range per loss
xvsin vctrl sin vctrl vctrl sg13_lv_pmos w=8u l=0.15u ng=4 m=16 rfmode=1   $ same
xvsqp vctrl sqp vctrl vctrl sg13_lv_pmos w=8u l=0.15u ng=4 m=16 rfmode=1   $ same
xvsqn vctrl sqn vctrl vctrl sg13_lv_pmos w=8u l=0.15u ng=4 m=16 rfmode=1   $ same

xcrip tip rip cap_cmim w=42u l=42u                       $ 2.6 pF, near 18 Cv, keeps 0.9 of the varactors' tuning
xcrin tin rin cap_cmim w=42u l=42u                       $ same
xcrqp tqp rqp cap_cmim w=42u l=42u                       $ as the I core
xcrqn tqn rqn cap_cmim w=42u l=42u                       $ as the I core
xvrip vctrl rip vctrl vctrl sg13_lv_pmos w=8u l=0.15u ng=4 m=24 rfmode=1   $ as the coil-node varactors
xvrin vctrl rin vctrl vctrl sg13_lv_pmos w=8u l=0.15u ng=4 m=24 rfmode=1   $ same
xvrqp vctrl rqp vctrl vctrl sg13_lv_pmos w=8u l=0.15u ng=4 m=24 rfmode=1   $ same
xvrqn vctrl rqn vctrl vctrl sg13_lv_pmos w=8u l=0.15u ng=4 m=24 rfmode=1   $ same
xrhip vdd rip vss rppd w=0.5u l=9.5u b=0                  $ about 5 kohm, with xrl r sits at 0.3 vdd
xrlip rip vss vss rppd w=0.5u l=4u b=0                    $ about 2.1 kohm, 1.5 kohm Thevenin, no slow pole with xcr
xrhin vdd rin vss rppd w=0.5u l=9.5u b=0                  $ same
xrlin rin vss vss rppd w=0.5u l=4u b=0                    $ same
xrhqp vdd rqp vss rppd w=0.5u l=9.5u b=0                  $ as the I core
xrlqp rqp vss vss rppd w=0.5u l=4u b=0                    $ as the I core
xrhqn vdd rqn vss rppd w=0.5u l=9.5u b=0                  $ as the I core
xrlqn rqn vss vss rppd w=0.5u l=4u b=0                    $ as the I core

* ---------------------------------------------------------------- band bank
* An off bit holds its plates at 0.6 vdd from an rppd divider on its inverted
* code, which keeps the switch junctions reverse biased under the swing and
* the switch's gate-to-drain step inside the stress row. The resistors are
* kept low on purpose: through an off unit they load the tank, so the upper
* bands, which have the most gain, lose some of their excess swing.
xinvb0 b0n b0 vdd vss sg13g2_inv_1
xinvb1 b1n b1 vdd vss sg13g2_inv_1
xinvb2 b2n b2 vdd vss sg13g2_inv_1

xrpa0 b0n pb0 vss rppd w=0.5u l=8u b=0                 $ about 4 kohm, with xrpb the off plates sit at 0.6 vdd
xrpb0 pb0 vss vss rppd w=0.5u l=12u b=0                $ about 6 kohm
xcuip0 dip cip0 cap_cmim w=3.57u l=3.57u                 $ 19 fF unit, sets the band step for 30% overlap at ss
xcuin0 din cin0 cap_cmim w=3.57u l=3.57u                 $ same
xswi0  cip0 b0 cin0 vss sg13_lv_nmos w=10u l=0.13u ng=5  $ Q about 45 on, off leaves a quarter of the unit
xrpip0 cip0 pb0 vss rppd w=0.5u l=10u b=0                $ 5 kohm, also damps the upper bands, see above
xrpin0 cin0 pb0 vss rppd w=0.5u l=10u b=0                $ same
xcuqp0 dqp cqp0 cap_cmim w=3.57u l=3.57u                 $ as the I core
xcuqn0 dqn cqn0 cap_cmim w=3.57u l=3.57u                 $ as the I core
xswq0  cqp0 b0 cqn0 vss sg13_lv_nmos w=10u l=0.13u ng=5  $ as the I core
xrpqp0 cqp0 pb0 vss rppd w=0.5u l=10u b=0                $ as the I core
xrpqn0 cqn0 pb0 vss rppd w=0.5u l=10u b=0                $ as the I core

xrpa1 b1n pb1 vss rppd w=0.5u l=8u b=0                 $ about 4 kohm, with xrpb the off plates sit at 0.6 vdd
xrpb1 pb1 vss vss rppd w=0.5u l=12u b=0                $ about 6 kohm
xcuip1 dip cip1 cap_cmim w=4.92u l=4.92u                 $ 37 fF, two units once the switch residue is counted
xcuin1 din cin1 cap_cmim w=4.92u l=4.92u                 $ same
xswi1  cip1 b1 cin1 vss sg13_lv_nmos w=20u l=0.13u ng=10 $ scaled with its capacitor
xrpip1 cip1 pb1 vss rppd w=0.5u l=10u b=0                $ as bit 0
xrpin1 cin1 pb1 vss rppd w=0.5u l=10u b=0                $ as bit 0
xcuqp1 dqp cqp1 cap_cmim w=4.92u l=4.92u                 $ as the I core
xcuqn1 dqn cqn1 cap_cmim w=4.92u l=4.92u                 $ as the I core
xswq1  cqp1 b1 cqn1 vss sg13_lv_nmos w=20u l=0.13u ng=10 $ as the I core
xrpqp1 cqp1 pb1 vss rppd w=0.5u l=10u b=0                $ as the I core
xrpqn1 cqn1 pb1 vss rppd w=0.5u l=10u b=0                $ as the I core

xrpa2 b2n pb2 vss rppd w=0.5u l=8u b=0                 $ about 4 kohm, with xrpb the off plates sit at 0.6 vdd
xrpb2 pb2 vss vss rppd w=0.5u l=12u b=0                $ about 6 kohm
xcuip2 dip cip2 cap_cmim w=6.85u l=6.85u                 $ 72 fF, four units once the switch residue is counted
xcuin2 din cin2 cap_cmim w=6.85u l=6.85u                 $ same
xswi2  cip2 b2 cin2 vss sg13_lv_nmos w=36u l=0.13u ng=18 $ scaled with its capacitor
xrpip2 cip2 pb2 vss rppd w=0.5u l=10u b=0                $ as bit 0
xrpin2 cin2 pb2 vss rppd w=0.5u l=10u b=0                $ as bit 0
xcuqp2 dqp cqp2 cap_cmim w=6.85u l=6.85u                 $ as the I core
xcuqn2 dqn cqn2 cap_cmim w=6.85u l=6.85u                 $ as the I core
xswq2  cqp2 b2 cqn2 vss sg13_lv_nmos w=36u l=0.13u ng=18 $ as the I core
xrpqp2 cqp2 pb2 vss rppd w=0.5u l=10u b=0                $ as the I core
xrpqn2 cqn2 pb2 vss rppd w=0.5u l=10u b=0                $ as the I core

* ---------------------------------------------------------------- wire loads
* Totals of the drawn core's capacitance-only extraction, coupling included,
* rounded: the drain straps, the source and gate tracks between the cores,
* the varactor straps behind xcr and the plate-bias tracks along the bank.
* vctrl and vb carry their part to vss alone, because their coupling is
* already in the tank nodes' totals.
xcw_dip  dip  vss cparasitic c=30f
xcw_din  din  vss cparasitic c=30f
xcw_dqp  dqp  vss cparasitic c=30f
xcw_dqn  dqn  vss cparasitic c=30f
xcw_sip  sip  vss cparasitic c=72f
xcw_sin  sin  vss cparasitic c=72f
xcw_sqp  sqp  vss cparasitic c=72f
xcw_sqn  sqn  vss cparasitic c=72f
xcw_tip  tip  vss cparasitic c=38f
xcw_tin  tin  vss cparasitic c=38f
xcw_tqp  tqp  vss cparasitic c=38f
xcw_tqn  tqn  vss cparasitic c=38f
xcw_gip  gip  vss cparasitic c=46f
xcw_gin  gin  vss cparasitic c=46f
xcw_gqp  gqp  vss cparasitic c=46f
xcw_gqn  gqn  vss cparasitic c=46f
xcw_ctl  vctrl vss cparasitic c=80f
xcw_vb   vb   vss cparasitic c=9f
xcw_b0n  b0n  vss cparasitic c=2f
xcw_b1n  b1n  vss cparasitic c=2f
xcw_b2n  b2n  vss cparasitic c=2f
xcw_cip0 cip0 vss cparasitic c=1f
xcw_cin0 cin0 vss cparasitic c=1f
xcw_cqp0 cqp0 vss cparasitic c=1f
xcw_cqn0 cqn0 vss cparasitic c=1f
xcw_cip1 cip1 vss cparasitic c=1f
xcw_cin1 cin1 vss cparasitic c=1f
xcw_cqp1 cqp1 vss cparasitic c=1f
xcw_cqn1 cqn1 vss cparasitic c=1f
xcw_cip2 cip2 vss cparasitic c=2f
xcw_cin2 cin2 vss cparasitic c=2f
xcw_cqp2 cqp2 vss cparasitic c=2f
xcw_cqn2 cqn2 vss cparasitic c=2f
xcw_rip  rip  vss cparasitic c=60f
xcw_rin  rin  vss cparasitic c=60f
xcw_rqp  rqp  vss cparasitic c=60f
xcw_rqn  rqn  vss cparasitic c=60f
xcw_pb0 pb0 vss cparasitic c=110f
xcw_pb1 pb1 vss cparasitic c=150f
xcw_pb2 pb2 vss cparasitic c=145f
.ends qvco_core
