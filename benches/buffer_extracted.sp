extracted buffer loop gain with the sampling switch open and closed

* The extracted buffer ties inn to out inside, so the loop cannot be broken. Each follower is
* driven at inp instead, and with H = v(out)/v(inp) the loop gain is T = H/(1 - H), exact for
* a unity feedback factor while the pair's common-mode gain stays small.

vsupply vdda 0 {vdd}

* ib from a copy of the bias block's reference, with its series switch on and its wire to the buffer
iref vdda reference 1u
xreference reference reference 0 0 sg13_hv_nmos w=2u l=5u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

.subckt bias_copy ib reference vdda
xcopy drain reference 0 0 sg13_hv_nmos w=2u l=5u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xswitch ib vdda drain 0 sg13_hv_nmos w=2u l=0.5u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xwire ib 0 cparasitic c=40f
.ends

* preload, wire and the ADC's sampling capacitor behind its switch
.subckt sampled_load out drive
cpre out 0 200f
cwire out 0 30f
xswitch out gate sample 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
rgate drive gate 2k
csample sample 0 1p
rsample sample 0 1g
.ends

* switch open, at the bottom, middle and top of the range
vin_open_low in_open_low 0 dc 0.25 ac 1
rin_open_low in_open_low inp_open_low 1k
xbuffer_open_low inp_open_low out_open_low ib_open_low 0 vdda vdda 0 buffer
xbias_open_low ib_open_low reference vdda bias_copy
xload_open_low out_open_low 0 sampled_load

vin_open_mid in_open_mid 0 dc 0.75 ac 1
rin_open_mid in_open_mid inp_open_mid 1k
xbuffer_open_mid inp_open_mid out_open_mid ib_open_mid 0 vdda vdda 0 buffer
xbias_open_mid ib_open_mid reference vdda bias_copy
xload_open_mid out_open_mid 0 sampled_load

vin_open_high in_open_high 0 dc 1.25 ac 1
rin_open_high in_open_high inp_open_high 1k
xbuffer_open_high inp_open_high out_open_high ib_open_high 0 vdda vdda 0 buffer
xbias_open_high ib_open_high reference vdda bias_copy
xload_open_high out_open_high 0 sampled_load

* switch closed
vin_closed_low in_closed_low 0 dc 0.25 ac 1
rin_closed_low in_closed_low inp_closed_low 1k
xbuffer_closed_low inp_closed_low out_closed_low ib_closed_low 0 vdda vdda 0 buffer
xbias_closed_low ib_closed_low reference vdda bias_copy
xload_closed_low out_closed_low vdda sampled_load

vin_closed_mid in_closed_mid 0 dc 0.75 ac 1
rin_closed_mid in_closed_mid inp_closed_mid 1k
xbuffer_closed_mid inp_closed_mid out_closed_mid ib_closed_mid 0 vdda vdda 0 buffer
xbias_closed_mid ib_closed_mid reference vdda bias_copy
xload_closed_mid out_closed_mid vdda sampled_load

vin_closed_high in_closed_high 0 dc 1.25 ac 1
rin_closed_high in_closed_high inp_closed_high 1k
xbuffer_closed_high inp_closed_high out_closed_high ib_closed_high 0 vdda vdda 0 buffer
xbias_closed_high ib_closed_high reference vdda bias_copy
xload_closed_high out_closed_high vdda sampled_load

.save v(inp_open_low) v(out_open_low) v(inp_open_mid) v(out_open_mid) v(inp_open_high) v(out_open_high)
.save v(inp_closed_low) v(out_closed_low) v(inp_closed_mid) v(out_closed_mid) v(inp_closed_high) v(out_closed_high)

.control
ac dec 40 10 1g

* a margin of -1000 marks a loop that never crosses unity, and fails its row
set followers = ( open_low open_mid open_high closed_low closed_mid closed_high )
let margins = vector(6)
let crossings = vector(6)
let index = 0
foreach follower $followers
  let h = v(out_$follower)/v(inp_$follower)
  let loop_gain = h/(1 - h)
  let gain = db(loop_gain)
  let phase = 180/pi*cph(loop_gain)
  let margin = -1000
  let crossing = -1
  let n = length(gain)
  let k = 1
  while k < n
    if gain[k] < 0
      if gain[k-1] >= 0
        let x = gain[k-1]/(gain[k-1] - gain[k])
        let crossing = real(frequency[k-1])*(real(frequency[k])/real(frequency[k-1]))^x
        let margin = 180 + phase[k-1] + x*(phase[k] - phase[k-1])
        break
      end
    end
    let k = k + 1
  end
  let low_gain = gain[0]
  echo $follower: loop gain $&low_gain dB at 10 Hz, unity gain $&crossing Hz, margin $&margin deg
  let margins[index] = margin
  let crossings[index] = crossing/1e6
  let index = index + 1
end

let pm_open_deg = vecmin(margins[0,2])
let pm_closed_deg = vecmin(margins[3,5])
let ugf_open_mhz = vecmin(crossings[0,2])
let ugf_closed_mhz = vecmin(crossings[3,5])
echo pm_open_deg = $&pm_open_deg
echo pm_closed_deg = $&pm_closed_deg
echo ugf_open_mhz = $&ugf_open_mhz
echo ugf_closed_mhz = $&ugf_closed_mhz
.endc
.end
