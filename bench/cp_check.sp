cp_check: PFD, charge pump and loop filter block bench
* ----------------------------------------------------------------------------
* cp_check.sp    PFD, pump and filter block bench
* ----------------------------------------------------------------------------
.include spice/pfd.sp
.include spice/opamp.sp
.include spice/cp.sp
.include spice/lpf.sp

.param offset     = 40p
.param period     = 6.25n
.param edge       = 40p
.param t_first    = 3n
.param c_varactor = 2.2p
.param hold       = 0.6
.param sink_on    = 0
.param source_on  = 0
.param bit0       = 0
.param bit1       = 0
.param bit2       = 1
.param bit3       = 0
.param lead       = 0
.param n_lead     = 1

* ---------------------------------------------------------------- supplies and references
vsup  vdd  0 {vdd}
iiref vdd  iref {31u*vdd/1.2}
xm_iref iref iref 0 0 sg13_lv_nmos w=2u l=1u ng=1

* ---------------------------------------------------------------- pump alone, output held
* Static steering. A lone pulse sends the idle current into the off branch,
* more than the buffer can return, and the buffer's input capacitance then
* couples that swing into out, so a pulsed reading is not the pump current.
vup_s   up_s   0 {sink_on*vdd}
vupb_s  upb_s  0 {(1-sink_on)*vdd}
vdn_s   dn_s   0 {source_on*vdd}
vdnb_s  dnb_s  0 {(1-source_on)*vdd}
vcode0  code0  0 {bit0*vdd}
vcode1  code1  0 {bit1*vdd}
vcode2  code2  0 {bit2*vdd}
vcode3  code3  0 {bit3*vdd}
vhold   out_s  0 {hold}
xcp_s   vdd 0 up_s upb_s dn_s dnb_s out_s iref code0 code1 code2 code3 cp

* ---------------------------------------------------------------- PFD, pump and filter
* The divided clock trails the reference by offset, so a positive offset is
* a reference lead. The reference is two trains in series, the first n_lead
* edges advanced by lead and the rest on the divided clock's grid.
vref_a ref_a   0     pulse(0 {vdd} {t_first-lead}           {edge} {edge} {period/2-edge} {period} {n_lead})
vref_b ref_src ref_a pulse(0 {vdd} {t_first+n_lead*period} {edge} {edge} {period/2-edge} {period})
vdiv  div_src 0 pulse(0 {vdd} {t_first+offset}   {edge} {edge} {period/2-edge} {period})
rref  ref_src ref 200
rdiv  div_src div 200
ven   en 0 pwl(0 0 1n 0 1.05n {vdd})
vp0   p0 0 0
vp1   p1 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 {vdd}
vicp3 icp3 0 0

xpfd  vdd 0 ref div en up upb dn dnb pfd
xcp   vdd 0 up upb dn dnb cpout iref icp0 icp1 icp2 icp3 cp
vq    cpout filter_in 0
xlpf  0 filter_in vctrl p0 p1 vdd lpf
cvar  vctrl 0 {c_varactor}

.control
set num_threads=1
op
let high = v(vdd)
set high = "$&high"
destroy all

* ---------------------------------------------------------------- pump current against output voltage
* Up and down currents at five points from 0.35 V to vdd - 0.35 V for codes
* 0, 4 and 15. The off branch error is read with both currents in the off
* branch.
set worst4 = 0
set worst_all = 0
set off_worst = 0
foreach code 0 4 15
  let code = $code
  let bit = code - 2*floor(code/2)
  alterparam bit0 = $&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alterparam bit1 = $&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alterparam bit2 = $&bit
  let bit = floor(code/8)
  alterparam bit3 = $&bit
  let worst = 0
  foreach point 0 1 2 3 4
    let level = 0.35 + $point*($high - 0.7)/4
    alterparam hold = $&level
    alterparam sink_on = 0
    alterparam source_on = 0
    reset
    op
    let off_error = abs(v(xcp_s.off) - $&level)*1e3
    if off_error > $off_worst
      set off_worst = "$&off_error"
    end
    alterparam sink_on = 1
    reset
    op
    let sink = -i(vhold)*1e6
    set sink = "$&sink"
    alterparam sink_on = 0
    alterparam source_on = 1
    reset
    op
    let source = i(vhold)*1e6
    let sink = $sink
    let mismatch = 100*(source - sink)/(0.5*(source + sink))
    echo "code $code  out $&level V  up $&sink uA  dn $&source uA  mismatch $&mismatch %"
    if abs(mismatch) > worst
      let worst = abs(mismatch)
    end
    if $point = 2
      let middle = 0.5*(sink + source)
      set middle = "$&middle"
      set sink_mid = "$&sink"
      set source_mid = "$&source"
    end
    set worst = "$&worst"
    destroy all
    let worst = $worst
  end
  let code = $code
  if worst > $worst_all
    set worst_all = "$&worst"
  end
  if code = 0
    set icp_code0 = "$middle"
  end
  if code = 4
    set worst4 = "$&worst"
    set icp_up = "$sink_mid"
    set icp_dn = "$source_mid"
  end
  if code = 15
    set icp_code15 = "$middle"
  end
end
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 1
alterparam bit3 = 0
alterparam hold = 0.6
alterparam sink_on = 0
alterparam source_on = 0
echo "icp_up_ua = $icp_up"
echo "icp_dn_ua = $icp_dn"
echo "mismatch_pct = $worst4"
echo "mismatch_all_pct = $worst_all"
echo "icp_code0_ua = $icp_code0"
echo "icp_code15_ua = $icp_code15"
echo "off_error_mv = $off_worst"

* ---------------------------------------------------------------- PFD, pump and filter
* Runs 1 to 3: reference 40 ps early, level, 40 ps late. Four reference
* cycles a run, the filter held at mid until 1.5 ns. The charge is the
* pump's output into the filter, averaged over the four cycles.
let run = 0
foreach offset 40e-12 0 -40e-12
  let run = run + 1
  alterparam offset = $offset
  reset
  tran 1p 28n 0 5p
  meas tran v_start find v(vctrl) at=2.9n > /dev/null
  meas tran v_end   find v(vctrl) at=27.9n > /dev/null
  meas tran charge  integ i(vq) from=2.9n to=27.9n > /dev/null
  let dv = (v_end - v_start)*1e3
  let q  = charge*1e15/4
  if run = 1
    set dv_lead = "$&dv"
    set q_lead  = "$&q"
  end
  if run = 2
    set dv_zero = "$&dv"
    set q_zero  = "$&q"
    let half = 0.5*$high
    meas tran up_width trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2 > /dev/null
    meas tran dn_width trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2 > /dev/null
    let up_ps = up_width*1e12
    let dn_ps = dn_width*1e12
    set reset_up = "$&up_ps"
    set reset_dn = "$&dn_ps"
  end
  if run = 3
    set dv_lag = "$&dv"
    set q_lag  = "$&q"
  end
  destroy all
end
echo "dv_lead_mv = $dv_lead"
echo "dv_lag_mv = $dv_lag"
echo "dv_zero_mv = $dv_zero"
echo "q_lead_fc = $q_lead"
echo "q_lag_fc = $q_lag"
echo "q_zero_fc = $q_zero"
echo "reset_ps = $reset_up"
echo "reset_dn_ps = $reset_dn"

* ---------------------------------------------------------------- slow tail
* Run 4 has 20 reference cycles 60 ps early, then 20 aligned cycles. Run 5
* is aligned throughout. vctrl is read 1 ns before each reference edge. The
* filter's own settling (R1 against C2 and C3, about 8 ns) is over by the
* eighth aligned cycle, so the drift is taken from there to the end, and the
* aligned run's drift over the same cycles (the static offset) is removed.
alterparam offset = 0
alterparam n_lead = 20
let t_from = 3e-9 + 27*6.25e-9 - 1e-9
let t_to   = 3e-9 + 40*6.25e-9 - 1e-9
let t_stop = t_to + 1.5e-9
set t_from = "$&t_from"
set t_to   = "$&t_to"
set t_stop = "$&t_stop"
foreach lead 60e-12 0
  alterparam lead = $lead
  reset
  tran 2p $t_stop 0 5p
  meas tran v_from find v(vctrl) at=$t_from > /dev/null
  meas tran v_to   find v(vctrl) at=$t_to > /dev/null
  let drift = (v_to - v_from)*1e3
  if $lead > 0
    set drift_step = "$&drift"
  else
    set drift_level = "$&drift"
  end
  destroy all
end
let tail = $drift_step - $drift_level
echo "tail_mv = $&tail"
echo "tail_raw_mv = $drift_step"
echo "tail_static_mv = $drift_level"
.endc
.end
