comparator trip point, delay and supply current

.param vref_level=1.25
.param strobe_period=2u
.param strobe_delay=1u
.param strobe_count=40
.param sweep_start=-10m
.param sweep_span=20m
.param sweep_time={strobe_delay + strobe_count*strobe_period}
.csparam period={strobe_period}
.csparam delay={strobe_delay}

vdvdd dvdd 0 {dvdd}
vvdda vdda 0 {vdd}
vvssa vssa 0 0
* bias from the bias block, as in the top level, with ibias from a pmos copy on the bench's own rail
vbench vbench 0 {vdd}
iref_bench bench_diode 0 1u
xbench_diode bench_diode bench_diode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
* The copy's gate is filtered. At ff, 3.0 V and 85 C the strobe's kick on ibias, coupled through the
* copy's gate-drain capacitance, stopped the time step at the diode's node.
rbench_gate bench_diode bench_gate 1meg
xbench_copy ibias bench_gate vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}
xbias ibias sleep sleepb ib_conv ib_mirror ib ib_buf vdda vssa bias
xwire_ib ib vssa cparasitic c=15f

* the other copies into their blocks' diodes and the top's wires
* The diodes sit on a rail of their own at vdda, so that supply_ua stays the comparator's current.
vloads vdda_loads 0 {vdd}
xload_conv ib_conv ib_conv vdda_loads vdda_loads sg13_hv_pmos w=10u l=2u ng=1 ad=4.8p as=4.8p pd=20.96u ps=20.96u
xload_mirror ib_mirror ib_mirror vdda_loads vdda_loads sg13_hv_pmos w=10u l=2u ng=1 ad=4.8p as=4.8p pd=20.96u ps=20.96u
xload_buf ib_buf ib_buf vdda_loads vdda_loads sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xwire_ib_conv ib_conv vssa cparasitic c=35f
xwire_ib_mirror ib_mirror vssa cparasitic c=40f
xwire_ib_buf ib_buf vssa cparasitic c=40f

* slow ramp through the reference
vinn inn 0 {vref_level}
vinp inp 0 pwl(0 {vref_level + sweep_start} {sweep_time} {vref_level + sweep_start + sweep_span})

* strobe from the sequencer through the top level's level shifter, whose edge sets the
* dynamic part of the offset
* The sequencer's output comes through an XSPICE bridge pair, as in the whole circuit, because an
* analog pulse edge at a logic input stalled the solver where a bridge edge does not.
vstrobe strobe_timing 0 pulse(0 {dvdd} {strobe_delay} 1n 1n 188n {strobe_period})
astrobe_logic [strobe_timing] [strobe_digital] to_logic
astrobe_drive [strobe_digital] [strobe_drive] to_analog
.model to_logic adc_bridge in_low={0.35*dvdd} in_high={0.65*dvdd}
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef=0 t_rise=20n t_fall=20n
rstrobe strobe_drive strobe_logic 2k
cstrobe strobe_logic vssa 50f
xshift strobe_logic strobe strobeb dvdd vdda vssa level_shifter

xdut inp inn strobe decision ib dvdd vdda vssa comparator

* sequencer input
xlogic logic_in decision dvdd vssa sg13g2_buf_1
cwire decision vssa 5f

* the set-reset latch has no reset pin, so its start is forced here
* decision starts low and the first strobe sets it
.ic v(xdut.hold)=0 v(xdut.holdb)={vdd}

.save v(inp) v(inn) v(strobe) v(decision) v(dvdd) v(vdda) i(vvdda)

.control
* coarse sweep, 0.5 mV a strobe
alterparam sweep_start=-10m
alterparam sweep_span=20m
alterparam strobe_count=40
reset
tran 5n 81u 0 100n
let decision_half = v(dvdd)[0]/2
let strobe_half = v(vdda)[0]/2
let t_flip = -1
meas tran t_flip when v(decision)=$&decision_half fall=1
if t_flip < 0
  echo coarse sweep found no trip point
  quit
end
let flip_index = floor((t_flip - delay)/period)
let t_edge = delay + flip_index*period
let t_before = t_edge - period
let diff = v(inp) - v(inn)
meas tran diff_edge find diff at=$&t_edge
meas tran diff_before find diff at=$&t_before
let coarse_trip = (diff_edge + diff_before)/2

* fine sweep, 0.025 mV a strobe, around the coarse trip
let fine_start = coarse_trip - 0.75m
alterparam sweep_start=$&fine_start
alterparam sweep_span=1.5m
alterparam strobe_count=60
reset
tran 5n 121u 0 100n
let decision_half = v(dvdd)[0]/2
let strobe_half = v(vdda)[0]/2
let t_flip = -1
meas tran t_flip when v(decision)=$&decision_half fall=1
if t_flip < 0
  echo fine sweep found no trip point
  quit
end
let flip_index = floor((t_flip - delay)/period)
let t_edge = delay + flip_index*period
let t_before = t_edge - period
let diff = v(inp) - v(inn)
meas tran diff_edge find diff at=$&t_edge
meas tran diff_before find diff at=$&t_before
let offset_mv = (diff_edge + diff_before)/2*1e3
let step_mv = (diff_edge - diff_before)*1e3
let trip_mv = abs(offset_mv)

* delay at the flip, the smallest overdrive
let strobe_number = flip_index + 1
meas tran t_strobe when v(strobe)=$&strobe_half rise=$&strobe_number
let delay_fall_ns = (t_flip - t_strobe)*1e9
meas tran t_set when v(decision)=$&decision_half rise=1
meas tran t_first when v(strobe)=$&strobe_half rise=1
let delay_rise_ns = (t_set - t_first)*1e9
let delay_ns = max(delay_fall_ns, delay_rise_ns)

* between strobes
let t_quiet_start = delay + 10*period + 1u
let t_quiet_stop = delay + 11*period - 100n
meas tran idd_quiet avg i(vvdda) from=$&t_quiet_start to=$&t_quiet_stop
let supply_ua = -idd_quiet*1e6
let t_high = t_edge - 100n
meas tran decision_high_v find v(decision) at=$&t_high
meas tran decision_low_v find v(decision) at=120u

print offset_mv trip_mv step_mv delay_ns delay_rise_ns delay_fall_ns supply_ua decision_high_v decision_low_v
.endc

.end
