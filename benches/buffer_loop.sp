buffer loop gain with the sampling switch open or closed

vsupply vdda 0 {vdd}
vflag flag 0 {sampling}

* closed buffer tracking the ramp into the switched sampling capacitor
vdd_closed vdda_closed vdda 0
iib_closed ib_closed 0 1u
vramp in_closed 0 pwl(0 0.24 1u 0.24 102u 1.25 110u 1.25)
rin_closed in_closed inp_closed 1k
xbuffer inp_closed out_closed ib_closed 0 vdda_closed vdda_closed 0 buffer
cpre_closed out_closed 0 200f
cwire_closed out_closed 0 30f
xswitch_closed out_closed gate_closed samp_closed 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
vgate_closed drive_closed 0 pulse(0 {vdd} 0.5u 2n 2n 496n 1u)
rgate_closed drive_closed gate_closed 2k
csamp_closed samp_closed 0 1p

* open loops at the bottom, middle and top of the range
* the inductor closes the loop for the operating point and opens it for ac
vdd_low vdda_low vdda 0
iib_low ib_low 0 1u
vin_low in_low 0 0.25
rin_low in_low inp_low 1k
xamp_low inp_low inn_low out_low ib_low 0 vdda_low vdda_low 0 buffer_amp
lbreak_low out_low inn_low 1e12
cinject_low inn_low ac_low 1e3
vac_low ac_low 0 dc 0 ac 1
cpre_low out_low 0 200f
cwire_low out_low 0 30f
xswitch_low out_low gate_low samp_low 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
vgate_low drive_low 0 {sampling*vdd}
rgate_low drive_low gate_low 2k
csamp_low samp_low 0 1p
rsamp_low samp_low 0 1g

vdd_mid vdda_mid vdda 0
iib_mid ib_mid 0 1u
vin_mid in_mid 0 0.75
rin_mid in_mid inp_mid 1k
xamp_mid inp_mid inn_mid out_mid ib_mid 0 vdda_mid vdda_mid 0 buffer_amp
lbreak_mid out_mid inn_mid 1e12
cinject_mid inn_mid ac_mid 1e3
vac_mid ac_mid 0 dc 0 ac 1
cpre_mid out_mid 0 200f
cwire_mid out_mid 0 30f
xswitch_mid out_mid gate_mid samp_mid 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
vgate_mid drive_mid 0 {sampling*vdd}
rgate_mid drive_mid gate_mid 2k
csamp_mid samp_mid 0 1p
rsamp_mid samp_mid 0 1g

vdd_high vdda_high vdda 0
iib_high ib_high 0 1u
vin_high in_high 0 1.25
rin_high in_high inp_high 1k
xamp_high inp_high inn_high out_high ib_high 0 vdda_high vdda_high 0 buffer_amp
lbreak_high out_high inn_high 1e12
cinject_high inn_high ac_high 1e3
vac_high ac_high 0 dc 0 ac 1
cpre_high out_high 0 200f
cwire_high out_high 0 30f
xswitch_high out_high gate_high samp_high 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
vgate_high drive_high 0 {sampling*vdd}
rgate_high drive_high gate_high 2k
csamp_high samp_high 0 1p
rsamp_high samp_high 0 1g

.save v(flag) i(vdd_closed) v(in_closed) v(samp_closed)
.save v(out_low) v(inn_low) v(out_mid) v(inn_mid) v(out_high) v(inn_high)

.control
op
let flag_op = v(flag)
set sampling_on = $&flag_op
let supply = -i(vdd_closed)*1e6
set supply_ua = $&supply

* loop gain, worst of the three points
ac dec 40 0.01 1g
wrdata loop_gain.txt v(out_low) v(inn_low) v(out_mid) v(inn_mid) v(out_high) v(inn_high)
let pm_deg = 1000
let gain_db = 1000
let ugf_mhz = 1000
foreach point low mid high
  let lg = -v(out_$point)/v(inn_$point)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  let ugf = -1
  let pm = -1000
  let n = length(lgdb)
  let k = 1
  while k < n
    if lgdb[k] < 0
      if lgdb[k-1] >= 0
        let x = lgdb[k-1]/(lgdb[k-1] - lgdb[k])
        let ugf = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^x
        let pm = 180 + lgph[k-1] + x*(lgph[k] - lgph[k-1])
        break
      end
    end
    let k = k + 1
  end
  let g = lgdb[0]
  echo point $point: gain $&g dB, unity gain $&ugf Hz, margin $&pm deg
  if pm < pm_deg
    let pm_deg = pm
  end
  if g < gain_db
    let gain_db = g
  end
  let ugfm = ugf/1e6
  if ugfm < ugf_mhz
    let ugf_mhz = ugfm
  end
end
echo pm_deg = $&pm_deg
echo gain_db = $&gain_db
echo ugf_mhz = $&ugf_mhz
echo supply_ua = $supply_ua

* track-end error over the ramp, once per corner
* samples 5 ns before each track phase ends, end-point fit over 0.25 to 1.24 V
if $sampling_on > 0.5
  tran 5n 103u 0 5n
  linearize v(samp_closed) v(in_closed)
  let err = v(samp_closed) - v(in_closed)
  let count = 99
  let es = vector(count)
  let vs = vector(count)
  let k = 0
  while k < count
    let index = 200*(k+2) - 1
    let es[k] = err[index]
    let vs[k] = v(in_closed)[index]
    let k = k + 1
  end
  let slope = (es[count-1] - es[0])/(vs[count-1] - vs[0])
  let dev = es - es[0] - slope*(vs - vs[0])
  let track_inl = 1e6*vecmax(abs(dev))
  let track_offset = 1e3*mean(es)
  echo track_inl_uv = $&track_inl
  echo track_offset_mv = $&track_offset
end
.endc
.end
