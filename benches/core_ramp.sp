core ramp
.param period=99.94u

vsup vdda 0 {vdd}
vctrl_source vctrl 0 0.74
iib_conv ib_conv 0 1u
iib_mirror ib_mirror 0 1u
vinit_source vinit_drive 0 0.25
rinit vinit_drive vinit 5k

* init in clocks 0 to 3, step in clocks 4 to 515, 2 ns edges through 2 kohm
vinit_pulse init_drive 0 pulse({vdd} 0 758n 2n 2n 99.178u {period})
vstep_pulse step_drive 0 pulse(0 {vdd} 762n 2n 2n 97.274u {period})
vstepb_pulse stepb_drive 0 pulse({vdd} 0 762n 2n 2n 97.274u {period})
rinit_drive init_drive init 2k
rstep_drive step_drive step 2k
rstepb_drive stepb_drive stepb 2k

xcore vctrl fine coarse ramp vinit init step stepb 0 ib_conv ib_mirror vdda 0 core
* buffer input
cload ramp 0 0.2p
* idle bridge nodes
rfine fine 0 1meg
rcoarse coarse 0 1meg

* second core with the ramp on a source, step held high, for the output conductance
vramp ramp_forced 0 dc 0.75 ac 1
iib_conv2 ib_conv2 0 1u
iib_mirror2 ib_mirror2 0 1u
xcore2 vctrl fine2 coarse2 ramp_forced vinit 0 vdda 0 0 ib_conv2 ib_mirror2 vdda 0 core
rfine2 fine2 0 1meg
rcoarse2 coarse2 0 1meg

* replica of the converter resistor turns v(src) into a current
vreplica replica 0 0.74
xrep1 replica n1 0 rppd w=0.5u l=88.6u b=0
xrep2 n1 n2 0 rppd w=0.5u l=88.6u b=0
xrep3 n2 n3 0 rppd w=0.5u l=88.6u b=0
xrep4 n3 n4 0 rppd w=0.5u l=88.6u b=0
xrep5 n4 n5 0 rppd w=0.5u l=88.6u b=0
xrep6 n5 n6 0 rppd w=0.5u l=88.6u b=0
xrep7 n6 n7 0 rppd w=0.5u l=88.6u b=0
xrep8 n7 n8 0 rppd w=0.5u l=88.6u b=0
xrep9 n8 n9 0 rppd w=0.5u l=88.6u b=0
xrep10 n9 n10 0 rppd w=0.5u l=88.6u b=0
xrep11 n10 n11 0 rppd w=0.5u l=88.6u b=0
xrep12 n11 n12 0 rppd w=0.5u l=88.6u b=0
xrep13 n12 n13 0 rppd w=0.5u l=88.6u b=0
xrep14 n13 n14 0 rppd w=0.5u l=88.6u b=0
xrep15 n14 n15 0 rppd w=0.5u l=88.6u b=0
xrep16 n15 n16 0 rppd w=0.5u l=88.6u b=0
xrep17 n16 n17 0 rppd w=0.5u l=88.6u b=0
xrep18 n17 n18 0 rppd w=0.5u l=88.6u b=0
xrep19 n18 n19 0 rppd w=0.5u l=88.6u b=0
xrep20 n19 0 0 rppd w=0.5u l=88.6u b=0

.save v(ramp) v(xcore.src) v(vctrl) i(vreplica) i(vramp)

.control
set noaskquit

* trim: one probe period, span taken as proportional to vctrl
tran 20n 99.94u 0 100n
let trim_start_v = -1
let trim_end_v = -1
meas tran trim_start_v find v(ramp) at=1u
meas tran trim_end_v find v(ramp) at=98.04u
let span = trim_end_v - trim_start_v
let vc = 0.74
if span > 0.2
  let vc = 0.74/span
else
  echo trim failed, vctrl left at 0.74 V
end
set vc_value = $&vc
alter vctrl_source dc = $vc_value

* two periods, the second one kept
* keep the 10 ns step limit: at 100 ns the init discharge shows a false 200 uV undershoot
tran 20n 199.88u 99.94u 10n
let start_v = -1
let end_v = -1
let init_v = -1
meas tran init_v find v(ramp) at=100.697u
meas tran start_v find v(ramp) at=100.701u
meas tran end_v find v(ramp) at=197.98u
let src_v = v(xcore.src)[length(v(xcore.src))-1]
let replica_ohm = -0.74/i(vreplica)[0]
let converter_ua = src_v/replica_ohm*1e6
let init_settle_uv = abs(init_v - 0.25)*1e6
set init_value = $&init_settle_uv
set start_value = $&start_v
set end_value = $&end_v
set converter_value = $&converter_ua
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(ramp)

* output conductance of the second core over the ramp range
let iout_na = 0
foreach level 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25
  alter vramp dc = $level
  op
  if $level = 0.75
    let iout_na = i(vramp)*1e9
    set iout_value = $&iout_na
  end
  ac lin 1 1m 1m
  let g = abs(real(i(vramp)))
  set g_$level = $&g
end
let gmax = max($g_0.25, $g_0.35)
let gmax = max(gmax, max($g_0.45, $g_0.55))
let gmax = max(gmax, max($g_0.65, $g_0.75))
let gmax = max(gmax, max($g_0.85, $g_0.95))
let gmax = max(gmax, max($g_1.05, $g_1.15))
let gmax = max(gmax, $g_1.25)
let rout_gohm = 1e-9/gmax
let iout_na = $iout_value
let init_settle_uv = $init_value
let start_v = $start_value
let end_v = $end_value
let converter_ua = $converter_value
let vctrl_v = $vc_value
* a failed measure stays at -1 and nothing is printed
if (start_v > 0) & (end_v > 0) & (init_settle_uv < 1e5) & (iout_na > 0)
  print end_v start_v iout_na rout_gohm converter_ua vctrl_v init_settle_uv
else
  echo core_ramp measurements failed
end
.endc
.end
