bridge steps, injection, leakage and reset

.param high={vdd}

vsupply vdda 0 {vdd}

* hold, fine and coarse capacitors as drawn in the core
xch vctrl 0 cap_cmim w=115.47u l=115.47u
xcf fine 0 cap_cmim w=2.49u l=2.49u
xcc coarse 0 cap_cmim w=15.22u l=15.22u

* the core's extracted wiring on its edge nodes
xcore_fine fine 0 cparasitic c=0.7f
xcore_coarse coarse 0 cparasitic c=4f
xcore_pair fine coarse cparasitic c=0.26f
xcore_vctrl vctrl 0 cparasitic c=130f

* the top's runs between the bridge and the core, as ip/pendant_ramp.sp estimates them; fine has
* none, as the bridge's port lands on the core's
xrun_coarse coarse 0 cparasitic c=0.15f
xrun_vctrl vctrl 0 cparasitic c=2f

vinit_source vinit_drive 0 0.25
rinit vinit_drive vinit 5k

xbridge vctrl fine coarse vinit pre_up pre_upb pre_dn share gear vreset vdda 0 bridge

* control phases
* Every step is compressed to 1 us (precharge, gap and share of one 190 ns clock each), starting at
* 1, 2, 3, 4, 5 and 6 us: fine up, fine down, share alone, coarse up, coarse down, fine down.
* The last one leaves the coarse middle node at vssa, the worse case for the idle period that follows.
vpre_up pre_up_drive 0 pwl(0 0 1000n 0 1002n {high} 1188n {high} 1190n 0 4000n 0 4002n {high} 4188n {high} 4190n 0)
vpre_upb pre_upb_drive 0 pwl(0 {high} 1000n {high} 1002n 0 1188n 0 1190n {high} 4000n {high} 4002n 0 4188n 0 4190n {high})
vpre_dn pre_dn_drive 0 pwl(0 0 2000n 0 2002n {high} 2188n {high} 2190n 0 5000n 0 5002n {high} 5188n {high} 5190n 0 6000n 0 6002n {high} 6188n {high} 6190n 0)
vshare share_drive 0 pwl(0 0 1380n 0 1382n {high} 1568n {high} 1570n 0 2380n 0 2382n {high} 2568n {high} 2570n 0 3380n 0 3382n {high} 3568n {high} 3570n 0 4380n 0 4382n {high} 4568n {high} 4570n 0 5380n 0 5382n {high} 5568n {high} 5570n 0 6380n 0 6382n {high} 6568n {high} 6570n 0)
vgear gear_drive 0 pwl(0 0 3800n 0 3802n {high} 5900n {high} 5902n 0)
vvreset vreset_drive 0 0
rpre_up pre_up_drive pre_up 2k
rpre_upb pre_upb_drive pre_upb 2k
rpre_dn pre_dn_drive pre_dn 2k
rshare share_drive share 2k
rgear gear_drive gear 2k
rvreset vreset_drive vreset 2k

* second bridge, reset from 3.6 V for one period
xch_reset vctrl_reset 0 cap_cmim w=115.47u l=115.47u
xcf_reset fine_reset 0 cap_cmim w=2.49u l=2.49u
xcc_reset coarse_reset 0 cap_cmim w=15.22u l=15.22u
rinit_reset vinit_drive vinit_reset 5k
xbridge_reset vctrl_reset fine_reset coarse_reset vinit_reset low highb low low low vreset_reset vdda 0 bridge
vlow low_drive 0 0
vhighb highb_drive 0 {high}
rlow low_drive low 2k
rhighb highb_drive highb 2k
vvreset_reset vreset_reset_drive 0 pulse(0 {high} 100n 2n 2n 99.74u 200u)
rvreset_reset vreset_reset_drive vreset_reset 2k

* the kit capacitor has a series resistor, so its inner node needs the same start
.ic v(vctrl)=0.74 v(xch.1)=0.74 v(fine)=0.74 v(xcf.1)=0.74 v(coarse)=0.74 v(xcc.1)=0.74 v(xbridge.middle)=0.74
.ic v(vctrl_reset)=3.6 v(xch_reset.1)=3.6 v(fine_reset)=3.6 v(xcf_reset.1)=3.6 v(coarse_reset)=3.6 v(xcc_reset.1)=3.6 v(xbridge_reset.middle)=3.6

.save v(vctrl) v(vctrl_reset) v(vdda)

.control
tran 10n 107u uic
linearize v(vctrl) v(vctrl_reset) v(vdda)
let v = v(vctrl)
let rail = v(vdda)[0]

* samples 10 ns before each precharge and 130 ns after its share
let up_step_mv = 1e3*(v[170] - v[99])
let down_step_mv = 1e3*(v[199] - v[270])
let coarse_up_step_mv = 1e3*(v[470] - v[399])
let coarse_down_step_mv = 1e3*(v[499] - v[570])
let fine_ratio_ppm = 1e6*(v[170] - v[99])/(rail - v[99])
let coarse_ratio_ppm = 1e6*(v[470] - v[399])/(rail - v[399])
* magnitudes, the leakage over one idle period from 7 us
let injection_mv = 1e3*abs(v[370] - v[299])
let leak_mv = 1e3*abs(v[10694] - v[700])

* reset bridge at the end of its period
let vreset_v = v(vctrl_reset)[9994]

echo up_step_mv = $&up_step_mv
echo down_step_mv = $&down_step_mv
echo coarse_up_step_mv = $&coarse_up_step_mv
echo coarse_down_step_mv = $&coarse_down_step_mv
echo injection_mv = $&injection_mv
echo leak_mv = $&leak_mv
echo vreset_v = $&vreset_v
echo fine_ratio_ppm = $&fine_ratio_ppm
echo coarse_ratio_ppm = $&coarse_ratio_ppm
.endc
.end
