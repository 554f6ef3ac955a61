* ----------------------------------------------------------------------------
* div16_tspc.sp    TSPC divide-by-16, four toggle stages
* ----------------------------------------------------------------------------
.subckt div16_tspc vdd vss in out

* Each stage is a positive-edge TSPC flip-flop whose inverting output q
* drives its own data input, so q toggles on every rising clock edge.

* ---------------------------------------------------------------- stage 1, up to 3.0 GHz
xmp1a  s1x1  q1    vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1    $ pmos stack of the input latch, 2x the nmos
xmp1b  s1a   in    s1x1  vdd sg13_lv_pmos w=2u   l=0.13u ng=1    $ same
xmn1a  s1a   q1    vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ input latch pull-down
xmp1c  s1b   in    vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1    $ precharge within the low half at 3 GHz, ss
xmn1b  s1b   s1a   s1x2  vss sg13_lv_nmos w=2u   l=0.13u ng=1    $ evaluate stack, as fast as the precharge
xmn1c  s1x2  in    vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1    $ same
xmp1d  q1    s1b   vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1    $ output latch, drives its own input and inverter
xmn1d  q1    s1b   s1x3  vss sg13_lv_nmos w=2u   l=0.13u ng=1    $ same
xmn1e  s1x3  in    vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1    $ same
xmi1n  c2    q1    vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ clock of stage 2, 4 um of gate
xmi1p  c2    q1    vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1    $ same

* ---------------------------------------------------------------- stage 2, up to 1.5 GHz
xmp2a  s2x1  q2    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ stage 1 at half width, half the frequency
xmp2b  s2a   c2    s2x1  vdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ same
xmn2a  s2a   q2    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ same
xmp2c  s2b   c2    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ same
xmn2b  s2b   s2a   s2x2  vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ same
xmn2c  s2x2  c2    vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ same
xmp2d  q2    s2b   vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ same
xmn2d  q2    s2b   s2x3  vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ same
xmn2e  s2x3  c2    vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ same
xmi2n  c3    q2    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ clock of stage 3
xmi2p  c3    q2    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ same

* ---------------------------------------------------------------- stage 3, up to 750 MHz
xmp3a  s3x1  q3    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ as stage 2
xmp3b  s3a   c3    s3x1  vdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ as stage 2
xmn3a  s3a   q3    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ as stage 2
xmp3c  s3b   c3    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ as stage 2
xmn3b  s3b   s3a   s3x2  vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ as stage 2
xmn3c  s3x2  c3    vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ as stage 2
xmp3d  q3    s3b   vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ as stage 2
xmn3d  q3    s3b   s3x3  vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ as stage 2
xmn3e  s3x3  c3    vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ as stage 2
xmi3n  c4    q3    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ clock of stage 4
xmi3p  c4    q3    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ same

* ---------------------------------------------------------------- stage 4, up to 375 MHz
xmp4a  s4x1  q4    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ as stage 2
xmp4b  s4a   c4    s4x1  vdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ as stage 2
xmn4a  s4a   q4    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ as stage 2
xmp4c  s4b   c4    vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ as stage 2
xmn4b  s4b   s4a   s4x2  vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ as stage 2
xmn4c  s4x2  c4    vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ as stage 2
xmp4d  q4    s4b   vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1    $ as stage 2
xmn4d  q4    s4b   s4x3  vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ as stage 2
xmn4e  s4x3  c4    vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ as stage 2
xmi4n  out   q4    vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1    $ flip-flop clock pin and route to the PFD
xmi4p  out   q4    vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1    $ same

* ---------------------------------------------------------------- wire loads
xcw_q1  q1  vss cparasitic c=2f
xcw_c2  c2  vss cparasitic c=3f
xcw_q2  q2  vss cparasitic c=2f
xcw_c3  c3  vss cparasitic c=3f
xcw_q3  q3  vss cparasitic c=2f
xcw_c4  c4  vss cparasitic c=3f
xcw_q4  q4  vss cparasitic c=2f
xcw_out out vss cparasitic c=5f
.ends div16_tspc
