* ----------------------------------------------------------------------------
* qvco_core.sp    capacitively coupled Colpitts quadrature VCO core
* ----------------------------------------------------------------------------
.subckt qvco_core vdd vss dip din dqp dqn sip sin sqp sqn vctrl vb b0 b1 b2

* Every transistor is written as drawn: 2 um fingers repeated with the kit's
* multiplier, drawn diffusion areas, and pre_layout=0, because the benches
* simulate the extracted core and its wiring is Magic's. The kit's models
* give a one-finger device more gate capacitance than a finger of a
* multi-finger instance, and with pre_layout=1 add their own wiring
* estimate, so the multi-finger form ran the bands 1 to 2.5% off the
* extracted core. The kit draws its length and width mismatch once an
* instance: one instance of 64 fingers carries one finger's length error on
* all 64 (1.87% sigma of varactor capacitance, against 0.18% for 64 separate
* fingers, 20 seeds at tt), and eight give 0.66% at twice the run time of
* one. The core devices and the varactors behind xcr are therefore eight
* instances each, and the coil-node varactors, which set most of the tanks'
* quadrature spread, sixteen.

* ---------------------------------------------------------------- I core
xmipa dip gip tip vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ 40 fingers, 40 x the vb replica; shared diffusions as drawn
xmipb dip gip tip vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmipc dip gip tip vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmipd dip gip tip vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmipe dip gip tip vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmipf dip gip tip vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmipg dip gip tip vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmiph dip gip tip vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmina din gin tin vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xminb din gin tin vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xminc din gin tin vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmind din gin tin vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmine din gin tin vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xminf din gin tin vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xming din gin tin vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xminh din gin tin vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xc1ip dip sip cap_cmim w=17.3u l=17.3u                   $ 0.45 pF drain to source, feedback near 0.5
xc1in din sin cap_cmim w=17.3u l=17.3u                   $ same
xccip sin gip cap_cmim w=12.9u l=12.9u                   $ 0.25 pF gm enhancement from the opposite source
xccin sip gin cap_cmim w=12.9u l=12.9u                   $ same
xrgip vb  gip vss rppd w=0.5u l=6.5u b=0                 $ 3.4 kohm, its noise through df/dvb under the core thermal noise
xrgin vb  gin vss rppd w=0.5u l=6.5u b=0                 $ same

* Each device source sits on a resistor to its coil node, bypassed at RF.
* The rectified current lifts the source and closes a class-C bias loop,
* because a fixed gate bias with grounded sources has no amplitude limit.
xrsip tip sip vss rppd w=5u l=6u b=0                     $ about 330 ohm, sets the swing; 30 um2 for 0.4% matching
xrsin tin sin vss rppd w=5u l=6u b=0                     $ same
xcbip tip sip cap_cmim w=25.8u l=25.8u                   $ 1 pF bypass, 30 ohm at 5 GHz, RC of 0.33 ns
xcbin tin sin cap_cmim w=25.8u l=25.8u                   $ same

* ---------------------------------------------------------------- Q core
xmqpa dqp gqp tqp vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ as the I core
xmqpb dqp gqp tqp vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmqpc dqp gqp tqp vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmqpd dqp gqp tqp vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmqpe dqp gqp tqp vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmqpf dqp gqp tqp vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmqpg dqp gqp tqp vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmqph dqp gqp tqp vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmqna dqn gqn tqn vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ as the I core
xmqnb dqn gqn tqn vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmqnc dqn gqn tqn vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmqnd dqn gqn tqn vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmqne dqn gqn tqn vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmqnf dqn gqn tqn vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmqng dqn gqn tqn vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xmqnh dqn gqn tqn vss sg13_lv_nmos w=2u l=0.13u m=5 ad=0.41p pd=2.61u as=0.38p ps=2.38u pre_layout=0 $ same
xc1qp dqp sqp cap_cmim w=17.3u l=17.3u                   $ as the I core
xc1qn dqn sqn cap_cmim w=17.3u l=17.3u                   $ as the I core
xccqp sqn gqp cap_cmim w=12.9u l=12.9u                   $ as the I core
xccqn sqp gqn cap_cmim w=12.9u l=12.9u                   $ as the I core
xrgqp vb  gqp vss rppd w=0.5u l=6.5u b=0                 $ as the I core
xrgqn vb  gqn vss rppd w=0.5u l=6.5u b=0                 $ as the I core
xrsqp tqp sqp vss rppd w=5u l=6u b=0                     $ as the I core
xrsqn tqn sqn vss rppd w=5u l=6u b=0                     $ as the I core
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
* two DC levels spread the C-V step over the control range. Many small
* fingers, because the rf model puts a fixed gate resistance on every
* instance; one wide instance would have a Q near 5.
xvsipa vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ 64 fingers of 2 um as 16 instances, best C range per loss
xvsipb vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsipc vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsipd vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsipe vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsipf vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsipg vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsiph vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsipi vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsipj vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsipk vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsipl vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsipm vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsipn vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsipo vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsipp vctrl sip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsina vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsinb vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsinc vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsind vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsine vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsinf vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsing vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsinh vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsini vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsinj vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsink vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsinl vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsinm vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsinn vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsino vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsinp vctrl sin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqpa vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqpb vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqpc vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqpd vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqpe vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqpf vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqpg vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqph vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqpi vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqpj vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqpk vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqpl vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqpm vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqpn vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqpo vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqpp vctrl sqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqna vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqnb vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqnc vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqnd vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqne vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqnf vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqng vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqnh vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqni vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqnj vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqnk vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqnl vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqnm vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqnn vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqno vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same
xvsqnp vctrl sqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=4 rfmode=1 pre_layout=0                     $ same

xcrip tip rip cap_cmim w=42u l=42u                       $ 2.6 pF, near 18 Cv, keeps 0.9 of the varactors' tuning
xcrin tin rin cap_cmim w=42u l=42u                       $ same
xcrqp tqp rqp cap_cmim w=42u l=42u                       $ as the I core
xcrqn tqn rqn cap_cmim w=42u l=42u                       $ as the I core
xvripa vctrl rip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ 96 fingers, as the coil-node varactors
xvripb vctrl rip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvripc vctrl rip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvripd vctrl rip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvripe vctrl rip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvripf vctrl rip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvripg vctrl rip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvriph vctrl rip vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrina vctrl rin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrinb vctrl rin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrinc vctrl rin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrind vctrl rin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrine vctrl rin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrinf vctrl rin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvring vctrl rin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrinh vctrl rin vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqpa vctrl rqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqpb vctrl rqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqpc vctrl rqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqpd vctrl rqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqpe vctrl rqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqpf vctrl rqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqpg vctrl rqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqph vctrl rqp vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqna vctrl rqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqnb vctrl rqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqnc vctrl rqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqnd vctrl rqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqne vctrl rqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqnf vctrl rqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqng vctrl rqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
xvrqnh vctrl rqn vctrl vctrl sg13_lv_pmos w=2u l=0.15u m=12 rfmode=1 pre_layout=0                    $ same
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
xcuip0 dip cip0 cap_cmim w=4.52u l=4.52u                 $ 31 fF unit, the band step that leaves 48% overlap at ss
xcuin0 din cin0 cap_cmim w=4.52u l=4.52u                 $ same
xswi0  cip0 b0 cin0 vss sg13_lv_nmos w=2u l=0.13u m=8 ad=0.455p pd=2.96u as=0.38p ps=2.38u pre_layout=0  $ Q about 45 on, off leaves a quarter of the unit
xrpip0 cip0 pb0 vss rppd w=0.5u l=10u b=0                $ 5 kohm, also damps the upper bands, see above
xrpin0 cin0 pb0 vss rppd w=0.5u l=10u b=0                $ same
xcuqp0 dqp cqp0 cap_cmim w=4.52u l=4.52u                 $ as the I core
xcuqn0 dqn cqn0 cap_cmim w=4.52u l=4.52u                 $ as the I core
xswq0  cqp0 b0 cqn0 vss sg13_lv_nmos w=2u l=0.13u m=8 ad=0.455p pd=2.96u as=0.38p ps=2.38u pre_layout=0  $ as the I core
xrpqp0 cqp0 pb0 vss rppd w=0.5u l=10u b=0                $ as the I core
xrpqn0 cqn0 pb0 vss rppd w=0.5u l=10u b=0                $ as the I core

xrpa1 b1n pb1 vss rppd w=0.5u l=8u b=0                 $ about 4 kohm, with xrpb the off plates sit at 0.6 vdd
xrpb1 pb1 vss vss rppd w=0.5u l=12u b=0                $ about 6 kohm
xcuip1 dip cip1 cap_cmim w=6.22u l=6.22u                 $ 58 fF, two units once the switch residue is counted
xcuin1 din cin1 cap_cmim w=6.22u l=6.22u                 $ same
xswi1  cip1 b1 cin1 vss sg13_lv_nmos w=2u l=0.13u m=16 ad=0.42p pd=2.67u as=0.38p ps=2.38u pre_layout=0 $ scaled with its capacitor
xrpip1 cip1 pb1 vss rppd w=0.5u l=10u b=0                $ as bit 0
xrpin1 cin1 pb1 vss rppd w=0.5u l=10u b=0                $ as bit 0
xcuqp1 dqp cqp1 cap_cmim w=6.22u l=6.22u                 $ as the I core
xcuqn1 dqn cqn1 cap_cmim w=6.22u l=6.22u                 $ as the I core
xswq1  cqp1 b1 cqn1 vss sg13_lv_nmos w=2u l=0.13u m=16 ad=0.42p pd=2.67u as=0.38p ps=2.38u pre_layout=0 $ as the I core
xrpqp1 cqp1 pb1 vss rppd w=0.5u l=10u b=0                $ as the I core
xrpqn1 cqn1 pb1 vss rppd w=0.5u l=10u b=0                $ as the I core

xrpa2 b2n pb2 vss rppd w=0.5u l=8u b=0                 $ about 4 kohm, with xrpb the off plates sit at 0.6 vdd
xrpb2 pb2 vss vss rppd w=0.5u l=12u b=0                $ about 6 kohm
xcuip2 dip cip2 cap_cmim w=8.66u l=8.66u                 $ 113 fF, four units once the switch residue is counted
xcuin2 din cin2 cap_cmim w=8.66u l=8.66u                 $ same
xswi2  cip2 b2 cin2 vss sg13_lv_nmos w=2u l=0.13u m=29 ad=0.39p pd=2.46u as=0.39p ps=2.46u pre_layout=0 $ scaled with its capacitor
xrpip2 cip2 pb2 vss rppd w=0.5u l=10u b=0                $ as bit 0
xrpin2 cin2 pb2 vss rppd w=0.5u l=10u b=0                $ as bit 0
xcuqp2 dqp cqp2 cap_cmim w=8.66u l=8.66u                 $ as the I core
xcuqn2 dqn cqn2 cap_cmim w=8.66u l=8.66u                 $ as the I core
xswq2  cqp2 b2 cqn2 vss sg13_lv_nmos w=2u l=0.13u m=29 ad=0.39p pd=2.46u as=0.39p ps=2.46u pre_layout=0 $ as the I core
xrpqp2 cqp2 pb2 vss rppd w=0.5u l=10u b=0                $ as the I core
xrpqn2 cqn2 pb2 vss rppd w=0.5u l=10u b=0                $ as the I core
.ends qvco_core
