* ----------------------------------------------------------------------------
* pfd.sp    tristate phase-frequency detector, NAND reset
* ----------------------------------------------------------------------------
.subckt pfd vdd vss ref div en up upb dn dnb

* ---------------------------------------------------------------- flip-flops
* The _2 flop has the device count of the _1 and twice its output drive,
* which the dn pair needs because it drives the source switches directly.
xff_up   upq upqn ref vdd reset_n vdd vss sg13g2_dfrbp_2
xff_dn   dn  dnb  div vdd reset_n vdd vss sg13g2_dfrbp_2

* ---------------------------------------------------------------- reset
* RESET_B = not (UP and DN) and en. The flop's own RESET_B to Q path (about
* 200 ps) sets most of the 415 ps reset pulse at tt, so no chain is added.
xinv_en  en_n    en              vdd vss sg13g2_inv_1
xrst     reset_n upq dn en_n     vdd vss sg13g2_a21oi_2

* ---------------------------------------------------------------- up pair
* up and upb pass one stage more than dn and dnb, so up leads upb and dnb
* leads dn. Both pump pairs then turn the output switch on before the off
* switch opens. The other order strands the pump node for 50 ps at the start
* of a pulse, which cost about 15 fC a cycle at out = 0.9 V in simulation.
xo_up    up      upqn            vdd vss sg13g2_inv_4
xo_upb   upb     upq             vdd vss sg13g2_inv_4

* ---------------------------------------------------------------- wire loads
xcw_upq     upq     vss cparasitic c=3f
xcw_upqn    upqn    vss cparasitic c=3f
xcw_reset_n reset_n vss cparasitic c=4f
xcw_up      up      vss cparasitic c=5f
xcw_upb     upb     vss cparasitic c=5f
xcw_dn      dn      vss cparasitic c=5f
xcw_dnb     dnb     vss cparasitic c=5f
.ends pfd
