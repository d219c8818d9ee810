core closed loop from vctrl to the charging current
.param vc=0.74

vsup vdda 0 {vdd}
vctrl_source vctrl 0 dc {vc} ac 1
iib_conv ib_conv 0 1u
iib_mirror ib_mirror 0 1u
vinit vinit 0 0.25

* step held high, the ramp on a source at mid-ramp, so its current is the mirror's output
vramp ramp 0 dc 0.75
xcore vctrl fine coarse ramp vinit 0 vdda 0 0 ib_conv ib_mirror vdda 0 core

* bias lines and idle bridge nodes as in the top
xwire_conv ib_conv 0 cparasitic c=35f
xwire_mirror ib_mirror 0 cparasitic c=40f
rfine fine 0 1meg
rcoarse coarse 0 1meg

.control
set noaskquit
set wr_singlescale
set wr_vecnames

foreach point 0.25 0.74 1.45
  alterparam vc=$point
  reset
  ac dec 40 1 1g
  let h = mag(vramp#branch)/mag(vramp#branch[0])
  let hdb = db(h)
  wrdata response_{$point}.txt hdb
  let f3 = 0
  meas ac f3 when hdb=-3 fall=1
  * the extraction's feedthrough from vctrl to the ramp rises again far above the band, so the search
  * for the peak ends where the response first falls by 3 dB
  let peak = -1000
  meas ac peak max hdb from=1 to=$&f3
  if (f3 = 0) | (peak = -1000)
    echo no roll-off found at vctrl $point V
    let peak = 1000
  end
  set peak_$point = $&peak
  set bandwidth_$point = $&f3
  let gain = mag(vramp#branch[0])*1e9
  set gain_$point = $&gain
end

let peaking_low_db = $peak_0.25
let peaking_mid_db = $peak_0.74
let peaking_high_db = $peak_1.45
let peaking_db = max(peaking_low_db, max(peaking_mid_db, peaking_high_db))
let bandwidth_mid_khz = $bandwidth_0.74/1e3
let gain_mid_na_per_v = $gain_0.74
print peaking_db peaking_low_db peaking_mid_db peaking_high_db bandwidth_mid_khz gain_mid_na_per_v
.endc
.end
