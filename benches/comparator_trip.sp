comparator trip point with ideal inputs and with the buffer and vref source

.param vref_level=1.25
.param strobe_period=10u
.param strobe_delay=5u
.param strobe_count=40
.param static_start=-20m
.param loaded_start=-20m
.param sweep_span=40m
.param sweep_time={strobe_delay + strobe_count*strobe_period}
.csparam period={strobe_period}
.csparam delay={strobe_delay}
.csparam vref_value={vref_level}

vdvdd dvdd 0 {dvdd}
vvdda vdda 0 {vdd}
vvssa vssa 0 0

* strobe from the sequencer, one level shifter per comparator as in the top level
* The sequencer's output comes through an XSPICE bridge pair, as in the whole circuit, because an
* analog pulse edge at a logic input stalled the solver where a bridge edge does not.
vstrobe strobe_timing 0 pulse(0 {dvdd} {strobe_delay} 1n 1n 188n {strobe_period})
astrobe_logic [strobe_timing] [strobe_digital] to_logic
astrobe_drive [strobe_digital] [strobe_drive] to_analog
.model to_logic adc_bridge in_low={0.35*dvdd} in_high={0.65*dvdd}
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef=0 t_rise=20n t_fall=20n

* ideal inputs
* Bias copies that feed other blocks in the top level end on vdda, because a floating copy stalls the
* solver.
iref_static vdda ibias_static 1u
xbias_static ibias_static vssa vdda vdda vdda ib_static vdda vdda vssa bias
vinn_static inn_static 0 {vref_level}
vinp_static inp_static 0 pwl(0 {vref_level + static_start} {sweep_time} {vref_level + static_start + sweep_span})
rstrobe_static strobe_drive strobe_logic_static 2k
cstrobe_static strobe_logic_static vssa 50f
xshift_static strobe_logic_static strobe_static strobeb_static dvdd vdda vssa level_shifter
xstatic inp_static inn_static strobe_static decision_static ib_static dvdd vdda vssa comparator
xlogic_static logic_static decision_static dvdd vssa sg13g2_buf_1
cwire_static decision_static vssa 5f

* buffer output on inp, vref through its source resistance on inn
iref_loaded vdda ibias_loaded 1u
xbias_loaded ibias_loaded vssa vdda vdda vdda ib_loaded ib_buffer vdda vssa bias
vramp ramp_drive 0 pwl(0 {vref_level + loaded_start} {sweep_time} {vref_level + loaded_start + sweep_span})
rramp ramp_drive ramp 1k
xbuffer ramp inp_loaded ib_buffer vssa vdda vdda vssa buffer
cout inp_loaded vssa 1p
xwire_out inp_loaded vssa cparasitic c=20f
vvref vref 0 {vref_level}
rvref vref inn_loaded 5k
xwire_vref inn_loaded vssa cparasitic c=1f
rstrobe_loaded strobe_drive strobe_logic_loaded 2k
cstrobe_loaded strobe_logic_loaded vssa 50f
xshift_loaded strobe_logic_loaded strobe_loaded strobeb_loaded dvdd vdda vssa level_shifter
xloaded inp_loaded inn_loaded strobe_loaded decision_loaded ib_loaded dvdd vdda vssa comparator
xlogic_loaded logic_loaded decision_loaded dvdd vssa sg13g2_buf_1
cwire_loaded decision_loaded vssa 5f

* the set-reset latches have no reset pin, so their start is forced here
* both decisions start low and the first strobe sets them
.ic v(xstatic.hold)=0 v(xstatic.holdb)={vdd} v(xloaded.hold)=0 v(xloaded.holdb)={vdd}

.save v(inp_static) v(inn_static) v(inp_loaded) v(inn_loaded) v(ramp) v(decision_static) v(decision_loaded) v(dvdd)

.control
* coarse sweep, 1 mV a strobe
alterparam strobe_count=40
reset
tran 10n 405u
let decision_half = v(dvdd)[0]/2
let t_static = -1
let t_loaded = -1
meas tran t_static when v(decision_static)=$&decision_half fall=1
meas tran t_loaded when v(decision_loaded)=$&decision_half fall=1
if t_static < 0
  echo coarse sweep found no static trip point
  quit
end
if t_loaded < 0
  echo coarse sweep found no loaded trip point
  quit
end
let edge_static = delay + floor((t_static - delay)/period)*period
let before_static = edge_static - period
let edge_loaded = delay + floor((t_loaded - delay)/period)*period
let before_loaded = edge_loaded - period
let diff_static = v(inp_static) - v(inn_static)
let ramp_offset = v(ramp) - vref_value
meas tran static_edge find diff_static at=$&edge_static
meas tran static_before find diff_static at=$&before_static
meas tran ramp_edge find ramp_offset at=$&edge_loaded
meas tran ramp_before find ramp_offset at=$&before_loaded
let fine_static_start = (static_edge + static_before)/2 - 0.6m
let fine_loaded_start = (ramp_edge + ramp_before)/2 - 0.6m

* fine sweep, 0.025 mV a strobe, each comparator around its own coarse trip
alterparam static_start=$&fine_static_start
alterparam loaded_start=$&fine_loaded_start
alterparam sweep_span=1.25m
alterparam strobe_count=50
reset
tran 10n 505u
let decision_half = v(dvdd)[0]/2
let t_static = -1
let t_loaded = -1
meas tran t_static when v(decision_static)=$&decision_half fall=1
meas tran t_loaded when v(decision_loaded)=$&decision_half fall=1
if t_static < 0
  echo fine sweep found no static trip point
  quit
end
if t_loaded < 0
  echo fine sweep found no loaded trip point
  quit
end
let edge_static = delay + floor((t_static - delay)/period)*period
let before_static = edge_static - period
let edge_loaded = delay + floor((t_loaded - delay)/period)*period
let before_loaded = edge_loaded - period
let diff_static = v(inp_static) - v(inn_static)
let diff_loaded = v(inp_loaded) - v(inn_loaded)
meas tran static_edge find diff_static at=$&edge_static
meas tran static_before find diff_static at=$&before_static
meas tran loaded_edge find diff_loaded at=$&edge_loaded
meas tran loaded_before find diff_loaded at=$&before_loaded
let static_mv = (static_edge + static_before)/2*1e3
let loaded_mv = (loaded_edge + loaded_before)/2*1e3
let shift_mv = abs(loaded_mv - static_mv)

* kick at the flip and what is left of it at the next strobe
let inp_error = v(inp_loaded) - v(ramp)
let inn_error = v(inn_loaded) - vref_value
let kick_stop = edge_loaded + 300n
let next_edge = edge_loaded + period
meas tran inp_base find inp_error at=$&edge_loaded
meas tran inp_top max inp_error from=$&edge_loaded to=$&kick_stop
meas tran inp_bottom min inp_error from=$&edge_loaded to=$&kick_stop
meas tran inp_next find inp_error at=$&next_edge
meas tran inn_base find inn_error at=$&edge_loaded
meas tran inn_top max inn_error from=$&edge_loaded to=$&kick_stop
meas tran inn_bottom min inn_error from=$&edge_loaded to=$&kick_stop
meas tran inn_next find inn_error at=$&next_edge
let kick_inp_uv = max(abs(inp_top - inp_base), abs(inp_bottom - inp_base))*1e6
let kick_inn_uv = max(abs(inn_top - inn_base), abs(inn_bottom - inn_base))*1e6
let settle_inp_uv = abs(inp_next - inp_base)*1e6
let settle_inn_uv = abs(inn_next - inn_base)*1e6

print static_mv loaded_mv shift_mv kick_inp_uv kick_inn_uv settle_inp_uv settle_inn_uv
.endc

.end
