bias_check: bias block currents at every DAC code, start-up and supply sweeps
* ----------------------------------------------------------------------------
* bias_check.sp    bias block currents, start-up and supply sweeps
* ----------------------------------------------------------------------------
.include spice/bias.sp

* supplies and controls
vsup   vdd 0 {vdd}
ven    en  0 {vdd}
vcode0 c0  0 0
vcode1 c1  0 0
vcode2 c2  0 0

xbias vdd 0 en c0 c1 c2 vb ibias iref 0 bias

* start-up: enable on a settled supply, and a supply ramp with en tied high
vsup_step vds 0 {vdd}
ven_step  ens 0 pulse(0 {vdd} 5n 50p 50p 1 2)
xstep     vds 0 ens 0 0 0 vbs ibs irs bias
vsup_ramp vdr 0 pwl(0 0 5n 0 7n {vdd})
xramp     vdr 0 vdr 0 0 0 vbr ibr irr bias

* enable step with the clock generator's tails on ibias: two /2 dividers and
* six converters, about 2 pF, with their drains near the CML tail voltage
vsup_load vdl   0 {vdd}
ven_load  enl   0 pulse(0 {vdd} 5n 50p 50p 1 2)
xload     vdl   0 enl 0 0 0 vbl ibl irl bias
vtail     dtail 0 0.3
xtails    dtail ibl 0 0 sg13_lv_nmos w=380u l=0.5u ng=76

* code 3 to 4, where every stage switches and xm_csw's gate must follow pc
vsup_code vdc 0 {vdd}
vstep0    cs0 0 pwl(0 {vdd} 100n {vdd} 100.05n 0)
vstep1    cs1 0 pwl(0 {vdd} 100n {vdd} 100.05n 0)
vstep2    cs2 0 pwl(0 0 100n 0 100.05n {vdd})
xcode     vdc 0 vdc cs0 cs1 cs2 vbc ibc irc bias

* supply sweep, started from the zero-current state
vsup_sweep vdw 0 {vdd}
xsweep     vdw 0 vdw 0 0 0 vbw ibw irw bias
.nodeset v(xsweep.pg)={vdd} v(xsweep.nref)=0 v(ibw)=0 v(irw)=0 v(vbw)=0

* Each copy device sees the gate and drain voltage of the diode it copies, so
* its current equals the diode's without probing inside the block.
xcopy_ibias dib ibias 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
ecopy_ibias sib 0 ibias 0 1
vcopy_ibias sib dib 0

xcopy_iref  dir iref  0 0 sg13_lv_nmos w=2u l=1u   ng=1
ecopy_iref  sir 0 iref 0 1
vcopy_iref  sir dir 0

xcopy_vb    dvb vb    0 0 sg13_lv_nmos w=2u l=0.13u ng=1
ecopy_vb    svb 0 vb 0 1
vcopy_vb    svb dvb 0

xcopy_ibs  dibs ibs 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
ecopy_ibs  sibs 0 ibs 0 1
vcopy_ibs  sibs dibs 0
xcopy_irs  dirs irs 0 0 sg13_lv_nmos w=2u l=1u   ng=1
ecopy_irs  sirs 0 irs 0 1
vcopy_irs  sirs dirs 0
xcopy_ibr  dibr ibr 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
ecopy_ibr  sibr 0 ibr 0 1
vcopy_ibr  sibr dibr 0
xcopy_irr  dirr irr 0 0 sg13_lv_nmos w=2u l=1u   ng=1
ecopy_irr  sirr 0 irr 0 1
vcopy_irr  sirr dirr 0
xcopy_ibl  dibl ibl 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
ecopy_ibl  sibl 0 ibl 0 1
vcopy_ibl  sibl dibl 0
xcopy_ibw  dibw ibw 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
ecopy_ibw  sibw 0 ibw 0 1
vcopy_ibw  sibw dibw 0

.control
set num_threads=1
op
let vhigh = v(vdd)
set vh = $&vhigh

* currents per code
foreach code 0 1 2 3 4 5 6 7
  let v0 = ($code - 2*floor($code/2))*$vh
  let v1 = (floor($code/2) - 2*floor($code/4))*$vh
  let v2 = floor($code/4)*$vh
  alter vcode0 dc = $&v0
  alter vcode1 dc = $&v1
  alter vcode2 dc = $&v2
  op
  let idac = i(vcopy_vb)*1e6
  let isup = -i(vsup)*1e6
  echo "idac_code{$code}_ua = $&idac"
  if $code = 0
    let ib = i(vcopy_ibias)*1e6
    let ir = i(vcopy_iref)*1e6
    echo "ibias_ua = $&ib"
    echo "iref_ua = $&ir"
    echo "isupply_code0_ua = $&isup"
  end
  if $code = 7
    echo "isupply_code7_ua = $&isup"
  end
end

* disabled
alter ven dc = 0
op
let isup = -i(vsup)*1e6
let vboff = v(vb)*1e3
echo "isupply_off_ua = $&isup"
echo "vb_off_mv = $&vboff"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
op
let isup = -i(vsup)*1e6
echo "isupply_off_code0_ua = $&isup"

* start-up times to within 1% of the final value, from the enable edge and
* from the end of the supply ramp
tran 20p 200n 0 0.1n
let ensteady = -i(ven_step)[length(time)-1]*1e9
echo "en_static_na = $&ensteady"
let outside = abs(i(vcopy_ibs)/i(vcopy_ibs)[length(time)-1] - 1) gt 0.01
let tstart = (vecmax(time*outside) - 5n)*1e9
echo "start_ibias_ns = $&tstart"
let outside = abs(i(vcopy_irs)/i(vcopy_irs)[length(time)-1] - 1) gt 0.01
let tstart = (vecmax(time*outside) - 5n)*1e9
echo "start_iref_ns = $&tstart"
let outside = abs(v(vbs)/v(vbs)[length(time)-1] - 1) gt 0.01
let tstart = (vecmax(time*outside) - 5n)*1e9
echo "start_vb_ns = $&tstart"
let outside = abs(i(vcopy_ibr)/i(vcopy_ibr)[length(time)-1] - 1) gt 0.01
let tstart = (vecmax(time*outside) - 7n)*1e9
echo "start_ramp_ibias_ns = $&tstart"
let outside = abs(i(vcopy_irr)/i(vcopy_irr)[length(time)-1] - 1) gt 0.01
let tstart = (vecmax(time*outside) - 7n)*1e9
echo "start_ramp_iref_ns = $&tstart"
let outside = abs(v(vbr)/v(vbr)[length(time)-1] - 1) gt 0.01
let tstart = (vecmax(time*outside) - 7n)*1e9
echo "start_ramp_vb_ns = $&tstart"
let outside = abs(i(vcopy_ibl)/i(vcopy_ibl)[length(time)-1] - 1) gt 0.01
let tstart = (vecmax(time*outside) - 5n)*1e9
echo "start_loaded_ibias_ns = $&tstart"
let outside = abs(v(vbl)/v(vbl)[length(time)-1] - 1) gt 0.01
let tstart = (vecmax(time*outside) - 5n)*1e9
echo "start_loaded_vb_ns = $&tstart"
let outside = abs(v(vbc)/v(vbc)[length(time)-1] - 1) gt 0.01
let tstep = (vecmax(time*outside) - 100n)*1e9
echo "code_step_vb_ns = $&tstep"

* supply sweeps up and down agree when the wanted state is the only one
dc vsup_sweep 0 $vh 5m
let iup = i(vcopy_ibw)[length(v(vdw))-1]*1e6
let vup = vecmin(v(vdw) + 10*(i(vcopy_ibw) lt 12.5u))
echo "sweep_up_ibias_ua = $&iup"
echo "sweep_up_start_v = $&vup"
dc vsup_sweep $vh 0 -5m
let idown = i(vcopy_ibw)[0]*1e6
let vdown = vecmin(v(vdw) + 10*(i(vcopy_ibw) lt 12.5u))
echo "sweep_down_ibias_ua = $&idown"
echo "sweep_down_start_v = $&vdown"
.endc
.end
