qvco_tune: QVCO bands, control range, core stress and divider free run
* ----------------------------------------------------------------------------
* qvco_tune.sp    QVCO tuning, stress and free-running divider count
* ----------------------------------------------------------------------------
.include spice/coil.sp
.include spice/qvco_core.sp
.include spice/qvco.sp
.include spice/div2_cml.sp
.include spice/buf_c2c.sp

* ---------------------------------------------------------------- settings
* trim is the bias code that the trim leaves (start + 3); the stress runs
* switch to scode. ctlmid holds the control at mid range for the .ac runs.
.param trim=4 stress=0 scode=3 dac_on=1 bit0=0 bit1=0 bit2=0 ctlmid=0 acshort=0
.param code={stress ? scode : trim}
.param vlo=0.30 vhi={vdd-0.30} vmid={vdd/2}
.param vc1={ctlmid ? vmid : vlo} vc2={ctlmid ? vmid : vlo+0.25*(vhi-vlo)}
.param vc3={ctlmid ? vmid : vlo+0.5*(vhi-vlo)} vc4={ctlmid ? vmid : vlo+0.75*(vhi-vlo)}
.param vc5={ctlmid ? vmid : vhi}

* ---------------------------------------------------------------- supplies
vsup   vdd   0 {vdd}
vload  vddl  0 {vdd}
vbias  vddb  0 {vdd}

* ---------------------------------------------------------------- bias
* vb is the bias DAC current into a replica of one core finger, and ibias
* the 25 uA reference diode, as the bias contract gives them.
idac   vddb vb {dac_on*100u*pow(1.25, code)}
xrep   vb vb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xcw_vb vb 0 cparasitic c=10f
iref   vddb ibias 25u
xref   ibias ibias 0 0 sg13_lv_nmos w=1u l=0.5u ng=1

* ---------------------------------------------------------------- controls
vbit0  b0 0 {vdd*bit0}
vbit1  b1 0 {vdd*bit1}
vbit2  b2 0 {vdd*bit2}

* Five control steps in one run. The first segment holds the start-up, each
* later one settles for 0.7 ns before its 1.2 ns window.
vctl   vctrl 0 dc {vc1} ac 1 pwl(0 {vc1} 3.0n {vc1} 3.1n {vc2} 5.0n {vc2} 5.1n {vc3}
+      7.0n {vc3} 7.1n {vc4} 9.0n {vc4} 9.1n {vc5})

* Short current pulses across both tanks, a quarter period apart, start the
* QVCO within a few cycles.
ikick  ip in pulse(0 3m 10p 10p 10p 60p 1)
ikickq qp qn pulse(0 3m 60p 10p 10p 60p 1)

* small-signal probes: a differential source current, and shorts across the
* drains that are closed only for the .ac run
iprobe xq.sip xq.sin dc 0 ac 1
cshort  ip in {1a+acshort*100p}
cshortq qp qn {1a+acshort*100p}

* ---------------------------------------------------------------- QVCO
xq     vdd 0 ip in qp qn vctrl vb b0 b1 b2 qvco

* ---------------------------------------------------------------- product loads
* The I core drives the feedback divider, the Q core an identical dummy. An
* inverter loads each converter alike, standing in for the TSPC input.
xdiv   vddl 0 ip in d2p d2n ibias div2_cml
xc2c   vddl 0 d2p d2n d2c ibias buf_c2c
xinvd  d2o d2c vddl 0 sg13g2_inv_1
xdivq  vddl 0 qp qn dq2p dq2n ibias div2_cml
xc2cq  vddl 0 dq2p dq2n dq2c ibias buf_c2c
xinvdq dq2o dq2c vddl 0 sg13g2_inv_1

* output buffers, one flip-flop clock each
xbi    vddl 0 ip in ck_i  ibias buf_c2c
xbib   vddl 0 in ip ck_ib ibias buf_c2c
xbq    vddl 0 qp qn ck_q  ibias buf_c2c
xbqb   vddl 0 qn qp ck_qb ibias buf_c2c
xffi   q_i  ck_i  0 vddl vddl 0 sg13g2_dfrbpq_1
xffib  q_ib ck_ib 0 vddl vddl 0 sg13g2_dfrbpq_1
xffq   q_q  ck_q  0 vddl vddl 0 sg13g2_dfrbpq_1
xffqb  q_qb ck_qb 0 vddl vddl 0 sg13g2_dfrbpq_1

.control
option method=trap

* ---------------------------------------------------------------- bands at the trim code
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam bit0 = $b0
      alterparam bit1 = $b1
      alterparam bit2 = $b2
      reset
      tran 4p 11n 0 4p
      wrdata qvco_tune_band{$b2}{$b1}{$b0}.txt v(ip) v(in) v(qp) v(qn) v(xq.xcore.gip) v(xq.xcore.gin) v(xq.xcore.gqp) v(xq.xcore.gqn) v(xq.xcore.tip) v(xq.xcore.tin) v(xq.xcore.tqp) v(xq.xcore.tqn) v(vctrl) vsup#branch vctl#branch
      destroy all
    end
  end
end

* ---------------------------------------------------------------- stress at the lowest and highest codes
alterparam stress = 1
foreach c 3 7
  alterparam scode = $c
  foreach b 0 1
    alterparam bit0 = $b
    alterparam bit1 = $b
    alterparam bit2 = $b
    reset
    tran 4p 3.5n 0 4p
    wrdata qvco_tune_code{$c}{$b}.txt v(ip) v(in) v(qp) v(qn) v(xq.xcore.gip) v(xq.xcore.gin) v(xq.xcore.gqp) v(xq.xcore.gqn) v(xq.xcore.tip) v(xq.xcore.tin) v(xq.xcore.tqp) v(xq.xcore.tqn) v(vctrl) vsup#branch vctl#branch
    destroy all
  end
end

* ---------------------------------------------------------------- small signal at the trim code, band 7, mid control
alterparam stress = 0
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam ctlmid = 1
alterparam acshort = 1
reset
ac dec 50 1e7 8e9
let cctl = real(-imag(vctl#branch)/(2*pi*frequency))
let zsrc = mag(v(xq.sip) - v(xq.sin))
wrdata qvco_tune_ac.txt cctl zsrc
destroy all

* ---------------------------------------------------------------- divider with the core off
alterparam ctlmid = 0
alterparam acshort = 0
alterparam dac_on = 0
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
reset
tran 4p 6n 0 4p
wrdata qvco_tune_free.txt v(d2p) v(d2n) v(d2c) v(ip)
.endc

.end
