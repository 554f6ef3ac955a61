bias_check: bias block currents at every DAC code
* ----------------------------------------------------------------------------
* bias_check.sp    bias block currents over the DAC codes
* ----------------------------------------------------------------------------
.include spice/bias.sp

* supplies and controls
vsup   vdd 0 {vdd}
ven    en  0 {vdd}
vcode0 c0  0 0
vcode1 c1  0 0
vcode2 c2  0 0

xbias vdd 0 en c0 c1 c2 vb ibias iref bias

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
.endc
.end
