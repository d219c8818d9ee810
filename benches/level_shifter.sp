level shifter from the 1.2 V logic rail to vdda, driving the bridge's precharge switches and the init switch

vdvdd dvdd 0 {dvdd}
vvdda vdda 0 {vdd}
vvssa vssa 0 0

* sequencer outputs with their edges and source impedance
* The edges come 10 us apart under a 100 ns step limit, so that the solver arrives at each one
* from the long steps of a ramp phase, as in the whole circuit.
vdrive_up drive_up 0 pulse(0 {dvdd} 10u 20n 20n 170n 20u)
vdrive_dn drive_dn 0 pulse(0 {dvdd} 20u 20n 20n 170n 20u)
rdrive_up drive_up in_up 2k
rdrive_dn drive_dn in_dn 2k
cdrive_up in_up vssa 50f
cdrive_dn in_dn vssa 50f

xdut in_up pre_up pre_upb dvdd vdda vssa level_shifter
xdut_dn in_dn pre_dn pre_dnb dvdd vdda vssa level_shifter

* init drives the widest gate, the core's init switch
vdrive_init drive_init 0 pulse(0 {dvdd} 10u 20n 20n 170n 20u)
rdrive_init drive_init in_init 2k
cdrive_init in_init vssa 50f
xdut_init in_init init initb dvdd vdda vssa level_shifter
xinit_switch ramp init vinit vssa sg13_hv_nmos w=8u l=0.5u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u
vramp ramp 0 0.25

* bridge in coarse gear with share low, so fine and coarse swing from rail to rail
vgear gear_drive 0 {vdd}
rgear gear_drive gear 2k
vshare share_drive 0 0
rshare share_drive share 2k
vvreset vreset_drive 0 0
rvreset vreset_drive vreset 2k
vinit_source vinit_drive 0 0.25
rinit vinit_drive vinit 5k
xch vctrl vssa cap_cmim w=115.47u l=115.47u
xcf fine vssa cap_cmim w=2.53u l=2.53u
xcc coarse vssa cap_cmim w=15.22u l=15.22u
xbridge vctrl fine coarse vinit pre_up pre_upb pre_dn share gear vreset vdda vssa bridge

* switched nodes start where the last share would leave them
.ic v(vctrl)=0.74 v(xch.1)=0.74 v(fine)=0.74 v(xcf.1)=0.74 v(coarse)=0.74 v(xcc.1)=0.74 v(xbridge.middle)=0.74

.save v(in_init) v(init) v(in_up) v(pre_up) v(pre_upb) v(fine) v(coarse) v(dvdd) v(vdda) i(vvdda)
.tran 0.1n 60u 0 100n

.control
run
let vin_half = v(dvdd)[0]/2
let vout_half = v(vdda)[0]/2

meas tran t_in_rise when v(in_up)=$&vin_half rise=2
meas tran t_out_rise when v(pre_up)=$&vout_half rise=2
meas tran t_in_fall when v(in_up)=$&vin_half fall=2
meas tran t_out_fall when v(pre_up)=$&vout_half fall=2
let delay_rise_ns = (t_out_rise - t_in_rise)*1e9
let delay_fall_ns = (t_out_fall - t_in_fall)*1e9
meas tran t_init_in_rise when v(in_init)=$&vin_half rise=2
meas tran t_init_rise when v(init)=$&vout_half rise=2
meas tran t_init_in_fall when v(in_init)=$&vin_half fall=2
meas tran t_init_fall when v(init)=$&vout_half fall=2
let init_rise_ns = (t_init_rise - t_init_in_rise)*1e9
let init_fall_ns = (t_init_fall - t_init_in_fall)*1e9
let delay_ns = max(max(delay_rise_ns, delay_fall_ns), max(init_rise_ns, init_fall_ns))

* pre_upb must mirror pre_up
meas tran t_outb_fall when v(pre_upb)=$&vout_half fall=2
meas tran t_outb_rise when v(pre_upb)=$&vout_half rise=2
let skew_rise_ns = abs(t_outb_fall - t_out_rise)*1e9
let skew_fall_ns = abs(t_outb_rise - t_out_fall)*1e9

meas tran out_high_v find v(pre_up) at=30.18u
meas tran out_low_v find v(pre_up) at=39u
meas tran outb_high_v find v(pre_upb) at=39u
meas tran outb_low_v find v(pre_upb) at=30.18u

* precharged levels at the end of each slot
meas tran coarse_up_v find v(coarse) at=30.19u
meas tran coarse_down_v find v(coarse) at=40.19u
let coarse_up_short_mv = abs(v(vdda)[0] - coarse_up_v)*1e3
let coarse_down_short_mv = abs(coarse_down_v)*1e3

* idle current in both states, long after the edges
meas tran idd_high find i(vvdda) at=30.18u
meas tran idd_low find i(vvdda) at=39u
let idle_na = max(abs(idd_high), abs(idd_low))*1e9

print delay_ns delay_rise_ns delay_fall_ns init_rise_ns init_fall_ns skew_rise_ns skew_fall_ns
print out_high_v out_low_v outb_high_v outb_low_v
print coarse_up_short_mv coarse_down_short_mv
print idle_na
.endc

.end
