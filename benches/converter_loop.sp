converter loop gain
.param vc=0.74

vsup vdda 0 {vdd}
vctrl_source vctrl 0 {vc}
iib ib 0 1u
vmirror iin 0 {vdd-1.3}

* loop broken between src and fb: closed at dc, driven at ac
xconv vctrl fb src iin ib 0 vdda 0 vi_conv
lbreak src fb 1t
cbreak fb drive 1t
vtest drive 0 dc 0 ac 1

* wire loads
* the converter stays a schematic here, so its nets carry the totals of the drawn core's extraction
xwire_tail xconv.tail 0 cparasitic c=40f
xwire_n1 xconv.n1 0 cparasitic c=76f
xwire_out1 xconv.out1 0 cparasitic c=97f
xwire_gate xconv.gate 0 cparasitic c=96f
xwire_src src 0 cparasitic c=64f
xwire_ib ib 0 cparasitic c=64f

.control
set noaskquit

foreach point 0.25 0.74 1.45
  alterparam vc=$point
  reset
  op
  let headroom = v(vdda) - v(xconv.gate)
  let current = -i(vmirror)*1e6
  let opamp = -i(vsup)*1e6 - 1
  set opamp_$point = $&opamp
  set headroom_$point = $&headroom
  set current_$point = $&current
  ac dec 40 1m 1g
  wrdata loop_gain_{$point}.txt v(src) v(fb)
  let mag = vdb(src) - vdb(fb)
  let phase = 180/pi*cph(v(src)/v(fb))
  let ugf_hz = 0
  meas ac ugf_hz when mag=0
  let phase_ugf = -1000
  meas ac phase_ugf find phase at=ugf_hz
  * the dominant pole lags 0.2 to 0.35 degrees at 0.1 Hz already, so the reference is taken at 1 mHz
  let pm = 180 - (phase[0] - phase_ugf)
  if (ugf_hz = 0) | (phase_ugf = -1000)
    let pm = -1
  end
  set pm_$point = $&pm
end

let pm_low_deg = $pm_0.25
let pm_mid_deg = $pm_0.74
let pm_high_deg = $pm_1.45
let pm_deg = min(pm_low_deg, min(pm_mid_deg, pm_high_deg))
let headroom_v = min($headroom_0.25, min($headroom_0.74, $headroom_1.45))
let current_mid_ua = $current_0.74
let opamp_ua = $opamp_0.74
print pm_deg headroom_v pm_low_deg pm_mid_deg pm_high_deg current_mid_ua opamp_ua
.endc
.end
