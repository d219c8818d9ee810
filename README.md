# pendant-ramp

pendant-ramp is a self-calibrating saw-tooth generator for the production self-test of the 10-bit
baseband ADC in an IHP SG13G2 radio transceiver. It lets a digital tester run the ADC's
linear-histogram DNL and INL test with an on-chip ramp. The ramp runs from 0.25 V to 1.25 V with a
period of 99.94 us, and once per period a comparator checks its end point against Vref. The decision
precharges a small capacitor to one rail, which then shares its charge with the large capacitor that
holds the control voltage of the charging current. The specification asks for the calibrated end
point to stay within 15 mV of Vref over process, supply (3.0 to 3.6 V), temperature (-20 to 85 C) and
mismatch, and within 8 mV at typical, for at most 40 uA from the 3.3 V rail. A power-down mode (pd)
stops every branch current and leaves out floating while Ch keeps vctrl, and a hold mode stops the
shares once ready is high, so that a histogram record sees a fixed slope. Every analog block is drawn
and signed off on its extraction in a configuration of its own, and so is the macro: the blocks placed
and wired by coordinates with every pin on the outline, its LEF, and the whole circuit simulated on its
flat extraction (signoff/macro.toml). The whole-circuit results of signoff/pendant_ramp.toml
simulate the core, comparator, bridge, level shifters and bias as their extractions and the buffer as
its schematic, because the specification judges the buffer's phase margin on the schematic (the
buffer's margin on its extraction is a row of signoff/buffer.toml).

The technique follows the charge-sharing calibration described in "On-chip adaptive saw-tooth
generator for linear-histogram ADC BIST" (section 4), and the cascode-mirror ramp of "Ramp Generator
for ADC Built-In-Self Test" (section 3).

## Views

| view | files | what it is | rows it carries |
|---|---|---|---|
| schematic | ip/*.sp, the top ip/pendant_ramp.sp with its wire estimates | each block's hand-written netlist on the kit's devices, and the top with the wires between the blocks as capacitors | in signoff/pendant_ramp.toml, the buffer's and the converter's loop phase margin, the converter's headroom and the comparator's strobed trip point; the whole-circuit rows use the schematic buffer and the top's wire estimates |
| block extractions | build/layout/CELL.gds from layout/CELL.tcl, extracted by signoff | the core, comparator, bridge, level shifter, buffer and bias, each drawn, checked by DRC and LVS and extracted with its capacitance | each block's own rows in signoff/CELL.toml; the whole-circuit rows of signoff/pendant_ramp.toml (end points over corners and mismatch, INL, supply current, cold start, power-down, wake and leakage) run on the extracted core, comparator, bridge, level shifters and bias |
| macro extraction | build/layout/pendant_ramp.gds from layout/pendant_ramp.tcl | the top drawn over the blocks' layouts, every wire between them drawn, checked by DRC and LVS against the top without its estimates and extracted flat | signoff/macro.toml: INL at every corner, the end point at tt, the layout rules, and the area beside the plan's goal |
| LEF | build/layout/pendant_ramp.lef, written by Magic | the macro's outline, its 17 pins with direction and use, and its obstructions, for the chip's placement and routing | signoff/macro.toml's LEF check (pins, cover and size); the datasheet's pin table |
| Python model | pendant_ramp/model.py, parameters from block simulations at each corner | the loop's equations: end point, shares, comparator noise, ramp noise and leakage | in signoff/pendant_ramp.toml, calibration from reset with the current 35% off, the ramp noise, the histogram DNL, and its agreement with the transistors |
| behavioural view | behavioural/pendant_ramp.sv | the macro in SystemVerilog for the chip's digital simulation, out as a real number from the model's equations | no sign-off row; tests/test_behavioural.py runs it with rtl/sequencer.sv from reset to ready, through hold and power-down, and compares its end points with the model's |

## Block diagram

```
  vctrl (Ch 20 pF)                                     vinit        vref
     |                                                   |            |
 +---v-----------+ iin +----------------+ ramp  +--------v--+   +-----+-------------+
 | vi_conv       |---->| mirror 8:2     |------>| Init      |   | comparator        |<- strobe
 | op-amp,       |     | cascode, Step  |   |   | switch    |   | preamp, StrongARM |-> decision
 | follower, R   |     | steering       |   |   +-----------+   +-----^-------------+
 +---^-----------+     +----------------+   |                         |
     |                                 Cr ===   +---------+     out   |
 +---+-----------+                          +-->| buffer  |-----------+--> ADC 1 pF
 | bridge        |<-- pre_up pre_dn share       | Miller  |
 | Cf 12 fF,     |    gear vreset               +---------+
 | Cc 360 fF     |          ^
 +---------------+          |  level shifters, 1.2 V to 3.3 V
                     +------+-------+
                     | sequencer    |<-- clk, rst_n, warm, pd, hold (dvdd 1.2 V)
                     | SystemVerilog|--> ready, sleep
                     +--------------+
```

| file | block |
|---|---|
| ip/vi_conv.sp | voltage-to-current converter: PMOS-input two-stage op-amp, NMOS follower, 0.90 Mohm rppd, follower's gate pulled low in power-down |
| ip/mirror.sp | wide-swing PMOS cascode mirror 8:2 with the Step steering pair |
| ip/core.sp | converter, mirror, Cr 20 pF, Ch 20 pF, Cf, Cc and the Init switch (drawn) |
| ip/comparator.sp | static preamplifier, StrongARM, set-reset latch, decision inverter on dvdd, 1 pF vref decoupling (drawn) |
| ip/bridge.sp | precharge, share and vreset switches (drawn) |
| ip/buffer.sp | two-stage Miller buffer, unity gain, output devices off in power-down (drawn) |
| ip/level_shifter.sp | 1.2 V to 3.3 V level shifter with its thick-oxide input buffer on dvdd (drawn) |
| ip/bias.sp | bias distribution from the 1 uA ibias pin, opened in power-down (drawn) |
| ip/pendant_ramp.sp | the blocks wired, one level shifter at each of the nine sequencer outputs, with the top level's wire estimates |
| rtl/sequencer.sv | period timing, gear rule, vreset, warm start, ready, power-down and hold |
| behavioural/pendant_ramp.sv | behavioural view of the macro for the chip's digital simulation, parameters from the model bench (behavioural/README.rst) |
| layout/place.tcl | placement and geometry procedures that every layout script sources |
| layout/rows.tcl | device rows, taps and channel routing shared by the comparator, buffer and bias scripts |
| layout/core.tcl | the core's layout, drawn in Magic from the kit's device generators |
| layout/comparator.tcl | the comparator's layout |
| layout/bridge.tcl | the bridge's layout, its fine, coarse and vctrl ports facing the core |
| layout/level_shifter.tcl | one level shifter tile, with rails that abut when tiles are placed side by side |
| layout/buffer.tcl | the buffer's layout |
| layout/bias.tcl | the bias's layout |
| layout/pendant_ramp.tcl | the macro: every block placed and wired by coordinates, rails around the blocks, pins on the outline, and its LEF |
| layout/bare_top.py | writes the top without its wire estimates, the schematic that the macro's LVS compares with |

## Pins

| pin | domain | direction | function |
|---|---|---|---|
| vdda, vssa | 3.3 V | supply | analog rail (3.0 to 3.6 V) and its ground |
| dvdd | 1.2 V | supply | logic rail (1.08 to 1.32 V) for the sequencer and the level shifters' input side |
| ibias | vdda | input | 1 uA reference current, mirrored to every tail and cascode bias |
| vinit | vdda | input | 0.25 V from at most 5 kohm; ramp start, also the reset value of vctrl |
| vref | vdda | input | 1.25 V from at most 5 kohm; end-point reference, decoupled by 1 pF inside the comparator |
| clk | dvdd | input | 5.263 MHz (190 ns) clock |
| rst_n | dvdd | input | asynchronous reset, active low |
| warm | dvdd | input | strap read at the first clock after reset: restart from the held vctrl in fine gear |
| pd | dvdd | input | power-down: every branch current off, out floats, Ch keeps vctrl; the clock must run until sleep is high |
| hold | dvdd | input | once ready is high, no share, so the slope stays fixed through a histogram record |
| out | vdda | output | buffered saw-tooth into the ADC's 1 pF sampling capacitor |
| ready | dvdd | output | calibration done |
| sleep | dvdd | output | high while the IP is powered down; a ninth level shifter takes it to the analog side |

## Layout

![core layout](doc/core_layout.png)

The core measures 238.68 um by 372.19 um (88,834 um2, core.area_um2 of the core run below). Cr and Ch
are unit MIM arrays of 4 by 8 units each, side by side with their bottom plates on vssa, and the
converter's Miller capacitor stands between them. The mirror's ten long units and their cascodes are two
common-centroid arrays of 5 rows by 2, with the two output units in the middle row, inside a ring of
dummy units and one N-well, above the capacitors. The op-amp's input pair and load are interdigitated,
and the 20 rppd segments form one serpentine with a dummy strip on each side. Cf and Cc sit at the left
edge below the ports, which keeps the wiring on fine near 1 fF.

![comparator, bridge, level shifter, buffer and bias](doc/blocks_layout.png)

The comparator, the bridge, the level shifter, the buffer and the bias (left to right above, at one
scale) are drawn the same way, each by its own script. The comparator's input pair is drawn as ABBA
halves with a dummy at each end in one N-well, and its StrongARM, latch and set-reset latch are mirror
images about one axis, with the strobe and set-reset lines kept out of the input channels. The 1 pF
vref decoupling MIM sits beside the input pair. The bridge places its switches at the fine and coarse
ports, which face the core's Cf and Cc at the same heights, and gives vctrl only quiet neighbours. The
level shifter is one tile whose vssa, dvdd and vdda rails run across its full width, so that nine tiles
abut in a row with their inputs on the edge facing the sequencer. The buffer's input pair is an ABBA row
with dummies in an N-well of its own, its Miller capacitor and nulling resistor stand beside the second
stage, and out runs clear of inp. The bias's reference diode and its four copies form one row with a
dummy at each end, and their power-down switches a matched row above it. The area of each block is in
the datasheet.
![the macro](doc/macro_layout.png)

The macro (above) places the drawn blocks as they stand and wires them by coordinates, with no router.
The bridge abuts the core's left edge, so that fine, coarse and vctrl pass from one to the other with no
run between them. The buffer, the comparator, the bias and the row of nine abutted level-shifter tiles
stand below the core, the tiles along the lower edge, which faces the sequencer. vdda and vssa run as
rings around the blocks on Metal4 and Metal5, dvdd along the level-shifter row, and the ramp and out
runs are short and have vssa beside them. Every pin of ip/pendant_ramp.sp lies on the outline, labelled on
Metal3, with vdda on Metal4 and vssa on Metal5 along the left edge, and the LEF gives each pin its
direction and its use (analog, signal, power or ground). The datasheet gives the pin table and the area,
which is over the plan's goal of 0.08 mm2 (pendant_ramp.area_um2 of the macro run below) because the core
alone takes 88,834 um2 (core.area_um2 of the core run below).

`make layout` builds build/layout/CELL.gds for every drawn block, the macro's GDS and its LEF
(build/layout/pendant_ramp.lef), and `make layout_png` draws the three pictures with layout/render.py.

## Results

<!-- results: written by python3 -m pendant_ramp.readme, do not edit by hand -->

Every table comes from the CI run of .ci/run on a fresh clone of commit a4ef2e0.

`signoff run signoff/pendant_ramp.toml` of 2026-12-25 01:53 UTC, its specification table copied unchanged. The whole circuit, with the core, comparator, bridge, level shifters and bias simulated as their capacitance-only extractions and the buffer as its schematic, because the specification judges the buffer's phase margin on the schematic. signoff marks these figures as met on the schematic because the buffer has no layout here.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| calibrated INL at the buffer output, end-point fit over the middle 90% of the span, extracted core | at most 250 | 9.533 | uV | fast | 7.573 | 9.533 | met on the schematic |
| calibrated INL, stretch limit | at most 120 | 9.533 | uV | fast | 7.573 | 9.533 | met on the schematic (stretch) |
| end-point error under mismatch, comparator and buffer offsets untrimmed | at most 15 | 7.6001 | mV | fast sample 5 | 1.8004 | 7.6001 | met on the schematic |
| end-point error at every corner, the main function on transistors | at most 15 | 5.8438 | mV | fast | 3.4922 | 5.8438 | met on the schematic |
| end-point error at typical, the main function on transistors | at most 8 | 4.1399 | mV | tt | 4.1399 | 4.1399 | met on the schematic |
| average current from the 3.3 V rail over one calibrated period | at most 40 | 18.771 | uA | tt | 18.771 | 18.771 | met on the schematic |
| buffer loop phase margin, sampling switch open (0) and closed (1), schematic | at least 55 | 65.111 | deg | fast sampling=1 | 65.111 | 81.677 | met on the schematic |
| voltage-to-current converter loop phase margin | at least 55 | 60.471 | deg | slow | 60.471 | 60.746 | met on the schematic |
| model, charging current 35% high and 35% low: last period outside the 15 mV window, the worse of the two | at most 128 | 68 | periods | fast | 66 | 68 | met on the schematic |
| model, charging current 35% high and 35% low: last period outside the 8 mV window, the worse of the two | at most 128 | 71 | periods | tt | 71 | 71 | met on the schematic |
| model against transistors, end point averaged over the last four of six periods | at most 3 | 0.197 | mV | slow | 0.0335 | 0.197 | met on the schematic |
| model into an ideal 10-bit ADC over 0.30 to 1.20 V, 64261 samples at 1 MHz over 643 coherent periods | at most 0.15 | 0.1078 | LSB | tt | 0.0915 | 0.1078 | met on the schematic (stretch) |
| self-checking sequencer bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing violations of the sequencer after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 150.88 | ns | tt | 150.88 | 150.88 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.12 | ns | tt | 0.12 | 0.12 | met |
| comparator's strobed trip point with the buffer and vref's source impedance as neighbours, against its static offset | at most 0.5 | 0.013149 | mV | slow | 0.0079538 | 0.013149 | met on the schematic |
| op-amp output's distance to vdda at vctrl 0.25, 0.74 and 1.45 V, the smallest | at least 0.15 | 0.53125 | V | slow | 0.53125 | 1.3151 | met on the schematic |
| from reset with Ch at vdda, vctrl against vinit at the end of the vreset period | at most 5 | 0.1015 | mV | fast | 0.0556 | 0.1015 | met on the schematic |
| first coarse up share against Cc/(Cc+Ch) (vdda - vctrl), with Cc 360 fF and Ch 20 pF | at most 10 | 1.96 | % | fast | 1.528 | 1.96 | met on the schematic |
| coarse down share forced by vref lowered to 0.4 V, against Cc/(Cc+Ch) vctrl | at most 10 | 1.942 | % | fast | 0.752 | 1.942 | met on the schematic |
| current into vdda and dvdd in power-down, pd high at the release of rst_n, average over 30 to 40 us, out held at 0.25 V and at 1.25 V | at most 100 | 5.2095 | nA | fast | 1.9853 | 5.2095 | met on the schematic |
| current into out in power-down, out held at 0.25 V and at 1.25 V, the larger | at most 1 | 0.35457 | nA | fast | 0.17736 | 0.35457 | met on the schematic |
| after 1 ms of power-down, warm: largest end-point error from the fourth period after the release to the sixteenth | at most 15 | 2.6658 | mV | fast | 1.2652 | 2.6658 | met on the schematic |
| after 1 ms of power-down, warm: period after the release in which ready rises | at most 16 | 10 | periods | tt | 10 | 10 | met on the schematic |
| current out of vctrl in hold, operating point of the extracted core and bridge with Ch's MIMs left out, converter on | at most 20 | 2.7468 | fA | fast | 2.1613 | 2.7468 | met on the schematic |
| current out of vctrl in power-down, operating point of the extracted core and bridge with Ch's MIMs left out, converter off | at most 20 | 2.743 | fA | fast | 2.1613 | 2.743 | met on the schematic |
| charging current's noise on the end point, rms, white and flicker from 1 Hz, an estimate from .noise of the extracted core | at most 0.1 | 0.083 | mV | fast | 0.0657 | 0.083 | met on the schematic |

`signoff run signoff/core.toml` of 2026-12-25 01:35 UTC, its specification table copied unchanged. The drawn core alone, after DRC and LVS, with its ramp's INL simulated on the extraction and the project's own layout-rule measurement on its GDS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| INL of the core's ramp node, control voltage trimmed for a 1 V span, end-point fit over the middle 90% of the span | at most 250 | 11.453 | uV | fast | 8.661 | 11.453 | met |
| farthest point of N+ active outside NWell from a substrate tie (LU.b) | at most 20 | 9.45 | um | tt | 9.45 | 9.45 | met |
| places where the space beside a wide Metal1 to Metal5 or TopMetal2 line is short of the kit's rule | at most 0 | 0 |  | tt | 0 | 0 | met |
| closed-loop peaking from vctrl to the mirror's output current at vctrl 0.25, 0.74 and 1.45 V, extracted core | at most 1 | 0 | dB | tt | 0 | 0 | met |

`signoff run signoff/comparator.toml` of 2026-12-25 01:34 UTC, its specification table copied unchanged. The drawn comparator alone, after DRC and LVS, with its static trip point simulated on the extraction and its strobe from the extracted level shifter.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| absolute static trip point with ideal inputs at vref 1.25 V, extracted comparator | at most 0.5 | 0.019105 | mV | fast | 0.0056884 | 0.019105 | met |

`signoff run signoff/bridge.toml` of 2026-12-25 01:33 UTC, its specification table copied unchanged. The drawn bridge alone, after DRC and LVS, with its fine ratio simulated on the extraction, the core's extracted loads and the top level's estimate of the runs between the blocks.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fine up step against (vdda - vctrl), with the core's extracted loads and the top's runs, extracted bridge | at least 582, at most 618 | 610.33 | ppm | fast | 594.26 | 610.33 | met |

`signoff run signoff/level_shifter.toml` of 2026-12-25 01:33 UTC, its specification table copied unchanged. The drawn level shifter alone, after DRC and LVS, with its delay simulated on the extraction into the extracted bridge and the core's init switch.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| from the sequencer's output to the gates of the precharge and init switches, both edges, extracted level shifter | at most 20 | 10.79 | ns | slow | 4.01 | 10.79 | met |

`signoff run signoff/buffer.toml` of 2026-12-25 01:33 UTC, its specification table copied unchanged. The drawn buffer alone, after DRC and LVS, with its loop phase margin simulated on the extraction with the sampling switch open and closed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop phase margin with the sampling switch open, 0.25, 0.75 and 1.25 V, the smallest, extracted buffer | at least 55 | 76.279 | deg | fast | 76.279 | 81 | met |
| loop phase margin with the sampling switch closed on 1 pF, 0.25, 0.75 and 1.25 V, the smallest, extracted buffer | at least 55 | 64.374 | deg | fast | 64.374 | 70.471 | met |
| farthest point of N+ active outside NWell from a substrate tie (LU.b) | at most 20 | 1.55 | um | tt | 1.55 | 1.55 | met |
| places where the space beside a wide Metal1 to Metal5 or TopMetal2 line is short of the kit's rule | at most 0 | 0 |  | tt | 0 | 0 | met |

`signoff run signoff/bias.toml` of 2026-12-25 01:33 UTC, its specification table copied unchanged. The drawn bias alone, after DRC and LVS, with every copy's current simulated on the extraction into its block's diode load.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest difference of a copy's current from ibias, each copy into its block's PMOS diode and the top's wire, ibias from a PMOS source, extracted bias | at most 2 | 1.0932 | % | fast | 0.6566 | 1.0932 | met |
| farthest point of N+ active outside NWell from a substrate tie (LU.b) | at most 20 | 1.44 | um | tt | 1.44 | 1.44 | met |
| places where the space beside a wide Metal1 to Metal5 or TopMetal2 line is short of the kit's rule | at most 0 | 0 |  | tt | 0 | 0 | met |

`signoff run signoff/macro.toml` of 2026-12-25 01:40 UTC, its specification table copied unchanged. The drawn macro, after DRC, LVS against the top without its wire estimates, and signoff's check of its LEF, with the whole circuit simulated on its flat extraction, every wire between the blocks drawn, and the project's own layout-rule measurement on its GDS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| farthest point of N+ active outside NWell from a substrate tie (LU.b) | at most 20 | 9.45 | um | tt | 9.45 | 9.45 | met |
| places where the space beside a wide Metal1 to Metal5 or TopMetal2 line is short of the kit's rule | at most 0 | 0 |  | tt | 0 | 0 | met |
| calibrated INL at the buffer output, end-point fit over the middle 90% of the span, extracted macro | at most 250 | 10.957 | uV | fast | 7.457 | 10.957 | met |
| end-point error at typical, six periods from a preset control voltage, static 1 pF load, extracted macro | at most 8 | 4.1418 | mV | tt | 4.1418 | 4.1418 | met |

Area, pendant_ramp.area_um2 of the same run: 104,173 um2, against the plan's goal of 80,000 um2 (0.08 mm2) for the macro, a goal and no row.

Rows marked open stand in signoff/pending with their reasons.
<!-- end of results -->

## Use

`make sim` runs the main bench, the end point at the typical corner on transistors with the sequencer
in Icarus Verilog. `make test` is what CI runs: it builds the sequencer and the GDS of every drawn block,
runs the unit tests of the project's measurements and the behavioural view's test, and runs `signoff run`
on every configuration in signoff/: the drawn blocks' side by side, then the whole circuit's on the
schematic top beside the macro's on its extraction, printing each one's wall and CPU time. Both commands
work on a fresh clone with nothing built.

Six targets are run outside CI, and their results are committed. `make wires` extracts the macro and
each block (capacitance only, about a minute), compares every wire estimate of ip/pendant_ramp.sp with
the drawn wire, and writes doc/wires.rst. `make calibrate` simulates the whole
circuit from reset for 130 periods at the typical corner (about 40 minutes on one thread) and writes
doc/calibrate.csv and doc/calibrate.md. `make crossings` runs each block's shortest bench and the
endpoint bench at five corners that cross the specification's ranges and writes doc/crossings.rst.
`make model-sweep` takes the model's parameters from the block simulations at the typical corner (about
2 minutes), sweeps the current error, the coarse ratio and the comparator offset, runs the model beside
the transistor calibration and writes doc/model_sweep.rst and doc/calibrate_model.csv. `make
switched-load` repeats the endpoint procedure at the typical corner with the ADC's sampling capacitor
switched at 1 MHz, at four phases of the sampling clock, and writes doc/switched_load.rst. `make
montecarlo` runs the endpoint bench on 32 mismatch samples at the fast corner with a seed of its own
(about 130 CPU-minutes) and writes doc/montecarlo.rst with the mean and sigma of the end-point error and
of the trip offset, and doc/montecarlo.png.

The project needs the sign-off command `signoff`, installed on the machine, with ngspice (with
XSPICE and the Icarus co-simulation library), Icarus Verilog, Magic, Netgen, KLayout with its Python
module under `$PYTHON_EXE`, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3
with NumPy, pytest and klayout, and the IHP SG13G2 PDK under `$PDK_ROOT`. Every whole-circuit run uses one set of solver settings, and a run
that stalls on its step size or loses its operating point fails its bench (doc/design_notes.rst). The
last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
signoff/pending, with its reason.

## Documents

doc/datasheet.rst is the datasheet: operation, pins, timing, operating conditions, results, calibration,
plots and layout. Its results table, model tables and plot captions are generated, and each names the
sign-off run it came from. After `make test`, `make plots` redraws the plots in doc/ and regenerates those
parts from build/signoff (python3 -m pendant_ramp.plots BUILD_FOLDER DOC_FOLDER), and it fails, naming the
file, where an input or a figure is missing or a figure disagrees with what its bench printed.

doc/design_review.rst holds the findings of the plan's review and the test that covers each.
doc/design_notes.rst records the failures met during design, with cause and fix.
behavioural/README.rst describes the behavioural view, its pins and its agreement with the model.
doc/crossings.rst, doc/calibrate.md, doc/model_sweep.rst, doc/switched_load.rst, doc/montecarlo.rst and
doc/wires.rst hold the runs made outside CI.
