level shifter from the 1.2 V logic rail to vdda

vdvdd dvdd 0 {dvdd}
vvdda vdda 0 {vdd}
vvssa vssa 0 0

* logic drive through the kit's buffer cell
vdrive drive 0 pulse(0 {dvdd} 200n 2n 2n 300n 1000n)
rdrive drive bufin 2k
xbuf in bufin dvdd vssa sg13g2_buf_1

xdut in out outb dvdd vdda vssa level_shifter

* switch gates
cload out vssa 100f
cloadb outb vssa 100f

.save v(in) v(out) v(outb) v(dvdd) v(vdda) i(vvdda)
.tran 0.1n 1000n

.control
run
let vin_half = v(dvdd)[0]/2
let vout_half = v(vdda)[0]/2

meas tran t_in_rise when v(in)=$&vin_half rise=1
meas tran t_out_rise when v(out)=$&vout_half rise=1
meas tran t_in_fall when v(in)=$&vin_half fall=1
meas tran t_out_fall when v(out)=$&vout_half fall=1
let delay_rise_ns = (t_out_rise - t_in_rise)*1e9
let delay_fall_ns = (t_out_fall - t_in_fall)*1e9

* outb must mirror out
meas tran t_outb_fall when v(outb)=$&vout_half fall=1
meas tran t_outb_rise when v(outb)=$&vout_half rise=1
let skew_rise_ns = abs(t_outb_fall - t_out_rise)*1e9
let skew_fall_ns = abs(t_outb_rise - t_out_fall)*1e9

meas tran out_high_v avg v(out) from=400n to=480n
meas tran out_low_v avg v(out) from=900n to=980n
meas tran outb_high_v avg v(outb) from=900n to=980n
meas tran outb_low_v avg v(outb) from=400n to=480n

* idle current in both states, long after the edges
meas tran idd_high avg i(vvdda) from=400n to=480n
meas tran idd_low avg i(vvdda) from=900n to=980n
let idle_na = max(abs(idd_high), abs(idd_low))*1e9

print delay_rise_ns delay_fall_ns skew_rise_ns skew_fall_ns
print out_high_v out_low_v outb_high_v outb_low_v
print idle_na
.endc

.end
