pendant-ramp datasheet
======================

pendant-ramp is a self-calibrating saw-tooth generator on IHP SG13G2 for the linear-histogram DNL and INL
test of a 10-bit ADC. A cascode mirror charges a 20 pF ramp capacitor with a current that a control
voltage (vctrl) sets, and a two-stage Miller buffer drives the ramp into the ADC's sampling capacitor.
Once per period a clocked comparator checks the buffer output against vref at the end of the ramp. The
decision precharges a small capacitor to vdda (end point low) or to vssa (end point high), and that
capacitor then shares its charge with the 20 pF hold capacitor Ch that holds vctrl. The loop starts in
coarse gear (Cc, 360 fF) and ends in fine gear (Cf, 12 fF), where each share moves the end point by a few
millivolts at most. A SystemVerilog sequencer on the 1.2 V logic rail runs the phases and asserts ready
after a fixed number of calibration periods.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Function
   * - Converter (ip/vi_conv.sp)
     - PMOS-input two-stage op-amp driving an NMOS source follower into a 0.90 Mohm rppd resistor. It turns
       vctrl into the mirror's input current.
   * - Mirror (ip/mirror.sp)
     - Wide-swing PMOS cascode mirror, 8:2, with the step steering pair that dumps the current to a replica
       node outside the ramp phase.
   * - Core (ip/core.sp)
     - The converter, the mirror, Cr, Ch, Cf, Cc and the Init switch, drawn as one block.
   * - Comparator (ip/comparator.sp)
     - Static PMOS-input preamplifier, StrongARM latch, set-reset latch and the decision inverter on dvdd.
   * - Bridge (ip/bridge.sp)
     - Precharge, share, gear and vreset switches around Cf and Cc.
   * - Buffer (ip/buffer.sp)
     - Two-stage Miller amplifier with a nulling resistor, connected for unity gain.
   * - Bias (ip/bias.sp)
     - NMOS reference diode fed from the ibias pin and one copy into each block's PMOS diode, opened in
       power-down.
   * - Level shifters (ip/level_shifter.sp)
     - Thick-oxide 1.2 V to 3.3 V shifters between the sequencer and the switches.
   * - Sequencer (rtl/sequencer.sv)
     - Period timing, gear rule, vreset, warm start and ready.

The comparator senses the buffer output, so the buffer's offset and gain error lie inside the loop and
the end point is held where the ADC sees it. Every bias is mirrored from the ibias pin, so no block is
self-biased and no start-up circuit is needed.

Operation
---------

Each period begins with init, which holds the ramp node on vinit. During step the mirror current
charges Cr, and the ramp rises from vinit towards vref. The buffer output then settles on the held end
point, the strobe fires, and the decision selects pre_up (end point below vref) or pre_dn (end point
above vref). The precharged capacitor is Cc in coarse gear and Cf in fine gear. It is connected to Ch
during share, and vctrl moves by the capacitor ratio times the distance to the precharge rail. Exactly
one share occurs in every period.

A fine up share moves vctrl by 0.6e-3 (vdda - vctrl) and a fine down share by 0.6e-3 vctrl, so the
settled end point alternates within a band from about 0.6 mV below to a few mV above the comparator's
trip point. The trip point differs from vref by the comparator's input offset. The buffer's offset is
inside the loop and does not add to the error.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vdda, vssa
     - supply
     - Analog rail and its ground
   * - dvdd
     - supply
     - Logic rail for the sequencer and the input side of the level shifters
   * - ibias
     - input
     - Reference current into the bias mirrors, mirrored to every tail and cascode bias
   * - vinit
     - input
     - Ramp start, also the reset value of vctrl
   * - vref
     - input
     - End-point reference, decoupled by 1 pF inside the comparator so that the strobe's kick on it
       matches the kick on out
   * - clk
     - input
     - Sequencer clock, logic domain
   * - rst_n
     - input
     - Asynchronous reset, active low. gear is low in reset and rises at the first clock after it
   * - warm
     - input
     - Strap read at the first clock after reset. When high, the loop restarts from the held vctrl in
       fine gear, without vreset.
   * - out
     - output
     - Buffered saw-tooth into the ADC's sampling capacitor
   * - pd
     - input
     - Power-down request on dvdd, synchronised by two flip-flops. Every branch current of the IP stops, out
       floats and Ch keeps vctrl.
   * - hold
     - input
     - Hold request on dvdd, synchronised by two flip-flops. Once ready is high, no share is issued, so the
       calibrated slope stays fixed through a histogram record.
   * - ready
     - output
     - Asserted when calibration is done, held until the next reset or power-down
   * - sleep
     - output
     - High while the IP is powered down, on dvdd. A ninth level shifter takes it to the analog side.

Timing
------

One period is 526 clocks of 190 ns, which gives 99.94 us. The sequencer's outputs are registered on the
clock, and the level shifters drive the switches.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Clocks
     - Phase
     - Output high
   * - 0 to 3
     - init
     - init (ramp node to vinit)
   * - 4 to 515
     - ramp
     - step (mirror current into Cr), 97.28 us
   * - 516 to 520
     - settle
     - none, the buffer settles on the held end point
   * - 521
     - compare
     - strobe
   * - 522
     - precharge
     - pre_up if the end point was low, else pre_dn, on Cc in coarse gear and on Cf in fine gear
   * - 523
     - gap
     - none
   * - 524
     - share
     - share
   * - 525
     - gap
     - none

Calibration from reset
   While rst_n is low every output is held in its reset state. In the first period after reset, vreset
   holds Ch on vinit, so the coarse walk always starts below every settled value of vctrl. Coarse gear
   lasts until the first low decision at or after period 64 (counted from 0), and ends at period 72 at
   the latest. The share of the period in which the gear changes is already fine, so fine gear starts
   less than one coarse down step below the trip point.

Ready
   After a cold start, ready is asserted at the start of period 128 and stays high until the next reset.

Warm start
   With warm high at the first clock after reset, the sequencer skips vreset and coarse gear and runs
   from the vctrl that Ch still holds. Ready is then asserted once the loop has reversed its decision
   twice in fine gear and at least 8 periods have run.

Power-down
   A pd that rises while a period runs takes effect at the end of that period, so no precharge or share
   is cut short. A pd that is high when rst_n is released keeps the IP powered down, with no period and
   no vreset. pd and hold are acted on at the clock edges that end slots 525, 0 and 1, so a change seen
   in the last two slots of a period acts one or two clocks into the next one. In power-down init, step,
   strobe, pre_dn, share, gear and vreset are low, pre_up is high so that fine and coarse sit at vdda,
   ready is low and sleep is high. The bias opens its reference diode and pulls the copies' gates to
   vssa, the converter pulls the follower's gate to vssa, and the buffer turns both output devices off,
   so out floats on the ADC's input.

Release
   sleep falls at the third clock edge after pd falls. One whole period then runs with init high and no
   step, strobe or share while the bias and the converter settle. If ready was high when pd took effect,
   or the warm strap was read high at reset, the loop then restarts as after a warm start. Otherwise it
   restarts as after reset, with vreset, coarse gear and ready at period 128.

Clock in power-down
   The clock must keep running until sleep is high and must run again before pd falls. pd is sampled on
   the clock, and a clock stopped within a period would leave step high and let the ramp run to the
   rail. Once sleep is high the clock should be stopped, because the sequencer's flip-flops and clock
   tree draw nearly their running current from dvdd while it runs (see Power-down and hold).

Hold
   A period is held when the synchronised hold and ready are both high at its start. A held period issues
   no pre_dn and no share and keeps pre_up high, while init, step, strobe and decision go on, so the
   tester can watch the end point. Before ready, hold is ignored. Shares resume in the first whole
   period after hold falls.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Quantity
     - Range
     - Note
   * - vdda
     - 3.0 to 3.6 V
     - 3.3 V nominal
   * - dvdd
     - 1.08 to 1.32 V
     - 1.2 V nominal
   * - Temperature
     - -20 to 85 C
     -
   * - ibias
     - 1 uA
     - Into the ibias pin, from the test bench
   * - vinit
     - 0.25 V
     - From the test bench, through a source impedance of at most 5 kohm. A higher one leaves the
       ramp starting above vinit, because init lasts only four clocks.
   * - vref
     - 1.25 V
     - From the test bench, through a source impedance of at most 5 kohm.
   * - clk
     - 5.263 MHz (190 ns)
     - From the test bench
   * - Load on out
     - 1 pF sampling capacitor
     - Tracked and held at 1 MHz by the ADC's sampling switch

The sign-off corners are tt (3.3 V, 27 C, dvdd 1.2 V), slow (ss MOS with wcs resistors and capacitors,
3.0 V, -20 C, dvdd 1.08 V) and fast (ff MOS with bcs passives, 3.6 V, 85 C, dvdd 1.32 V).

Results
-------

The table below is regenerated by ``make plots`` from the sign-off run's spec/values.csv and
spec/table.md. Each figure is placed in the column of the netlist that produced it:

* Schematic means a block bench on the block's schematic, with the top level's estimated wire loads on
  the nets that run between blocks.
* Extracted means the whole circuit on transistors with the core, comparator, bridge, level shifters
  and bias as their capacitance-only extractions and the buffer as its schematic, or a block's own run
  on its extraction or its GDS, or the macro's rows on its flat extraction, where every wire between the
  blocks and the buffer are drawn. signoff marks the rows of signoff/pendant_ramp.toml as met on the
  schematic, because the buffer stays a schematic there, as the specification judges its phase margin.
* Model means the Python model (pendant_ramp/model.py), with parameters that the same bench measured in
  block simulations at the corner. The agreement row compares the model with the whole circuit from the
  same preset.

The status is signoff's. Rows listed in signoff/pending stand there with their reasons, and a stretch row
gates nothing.

.. begin generated: results

.. generated by python3 -m pendant_ramp.plots from the sign-off run named below; do not edit by hand

The figures come from signoff run signoff/pendant_ramp.toml of 2026-12-25 01:53 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0, signoff run signoff/core.toml of 2026-12-25 01:35 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0, signoff run signoff/comparator.toml of 2026-12-25 01:34 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0, signoff run signoff/bridge.toml of 2026-12-25 01:33 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0, signoff run signoff/level_shifter.toml of 2026-12-25 01:33 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0, signoff run signoff/buffer.toml of 2026-12-25 01:33 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0, signoff run signoff/bias.toml of 2026-12-25 01:33 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0 and signoff run signoff/macro.toml of 2026-12-25 01:40 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0. Each is the worst over the corners and mismatch samples that the row covers, and Where names its bench and the corner or sample.

.. list-table::
   :header-rows: 1
   :widths: 34 10 9 9 9 12 17

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Model
     - Where
     - Status
   * - calibrated INL at the buffer output, end-point fit over the middle 90% of the span, extracted core
     - at most 250 uV
     - 
     - 9.533 uV
     - 
     - inl, fast
     - met on the schematic
   * - calibrated INL, stretch limit
     - at most 120 uV
     - 
     - 9.533 uV
     - 
     - inl, fast
     - met on the schematic (stretch)
   * - end-point error under mismatch, comparator and buffer offsets untrimmed
     - at most 15 mV
     - 
     - 7.6 mV
     - 
     - endpoint, fast sample 5
     - met on the schematic
   * - end-point error at every corner, the main function on transistors
     - at most 15 mV
     - 
     - 5.844 mV
     - 
     - endpoint, fast
     - met on the schematic
   * - end-point error at typical, the main function on transistors
     - at most 8 mV
     - 
     - 4.14 mV
     - 
     - endpoint, tt
     - met on the schematic
   * - average current from the 3.3 V rail over one calibrated period
     - at most 40 uA
     - 
     - 18.77 uA
     - 
     - endpoint, tt
     - met on the schematic
   * - buffer loop phase margin, sampling switch open (0) and closed (1), schematic
     - at least 55 deg
     - 65.11 deg
     - 
     - 
     - buffer_loop, fast sampling=1
     - met on the schematic
   * - voltage-to-current converter loop phase margin
     - at least 55 deg
     - 60.47 deg
     - 
     - 
     - converter_loop, slow
     - met on the schematic
   * - model, charging current 35% high and 35% low: last period outside the 15 mV window, the worse of the two
     - at most 128 periods
     - 
     - 
     - 68 periods
     - model, fast
     - met on the schematic
   * - model, charging current 35% high and 35% low: last period outside the 8 mV window, the worse of the two
     - at most 128 periods
     - 
     - 
     - 71 periods
     - model, tt
     - met on the schematic
   * - model against transistors, end point averaged over the last four of six periods
     - at most 3 mV
     - 
     - 
     - 0.197 mV
     - agreement, slow
     - met on the schematic
   * - model into an ideal 10-bit ADC over 0.30 to 1.20 V, 64261 samples at 1 MHz over 643 coherent periods (stretch)
     - at most 0.15 LSB
     - 
     - 
     - 0.1078 LSB
     - model, tt
     - met on the schematic (stretch)
   * - comparator's strobed trip point with the buffer and vref's source impedance as neighbours, against its static offset
     - at most 0.5 mV
     - 0.01315 mV
     - 
     - 
     - comparator_trip, slow
     - met on the schematic
   * - op-amp output's distance to vdda at vctrl 0.25, 0.74 and 1.45 V, the smallest
     - at least 0.15 V
     - 0.5312 V
     - 
     - 
     - converter_loop, slow
     - met on the schematic
   * - from reset with Ch at vdda, vctrl against vinit at the end of the vreset period
     - at most 5 mV
     - 
     - 0.1015 mV
     - 
     - cold_start, fast
     - met on the schematic
   * - first coarse up share against Cc/(Cc+Ch) (vdda - vctrl), with Cc 360 fF and Ch 20 pF
     - at most 10 %
     - 
     - 1.96 %
     - 
     - cold_start, fast
     - met on the schematic
   * - coarse down share forced by vref lowered to 0.4 V, against Cc/(Cc+Ch) vctrl
     - at most 10 %
     - 
     - 1.942 %
     - 
     - cold_start, fast
     - met on the schematic
   * - current into vdda and dvdd in power-down, pd high at the release of rst_n, average over 30 to 40 us, out held at 0.25 V and at 1.25 V
     - at most 100 nA
     - 
     - 5.21 nA
     - 
     - powerdown, fast
     - met on the schematic
   * - current into out in power-down, out held at 0.25 V and at 1.25 V, the larger
     - at most 1 nA
     - 
     - 0.3546 nA
     - 
     - powerdown, fast
     - met on the schematic
   * - after 1 ms of power-down, warm: largest end-point error from the fourth period after the release to the sixteenth
     - at most 15 mV
     - 
     - 2.666 mV
     - 
     - wake, fast
     - met on the schematic
   * - after 1 ms of power-down, warm: period after the release in which ready rises
     - at most 16 periods
     - 
     - 10 periods
     - 
     - wake, tt
     - met on the schematic
   * - current out of vctrl in hold, operating point of the extracted core and bridge with Ch's MIMs left out, converter on
     - at most 20 fA
     - 
     - 2.747 fA
     - 
     - leakage, fast
     - met on the schematic
   * - current out of vctrl in power-down, operating point of the extracted core and bridge with Ch's MIMs left out, converter off
     - at most 20 fA
     - 
     - 2.743 fA
     - 
     - leakage, fast
     - met on the schematic
   * - charging current's noise on the end point, rms, white and flicker from 1 Hz, an estimate from .noise of the extracted core
     - at most 0.1 mV
     - 
     - 
     - 0.083 mV
     - model, fast
     - met on the schematic
   * - INL of the core's ramp node, control voltage trimmed for a 1 V span, end-point fit over the middle 90% of the span
     - at most 250 uV
     - 
     - 11.45 uV
     - 
     - core_ramp, fast
     - met
   * - farthest point of N+ active outside NWell from a substrate tie (LU.b)
     - at most 20 um
     - 
     - 9.45 um
     - 
     - layout_rules, tt
     - met
   * - places where the space beside a wide Metal1 to Metal5 or TopMetal2 line is short of the kit's rule
     - at most 0
     - 
     - 0
     - 
     - layout_rules, tt
     - met
   * - closed-loop peaking from vctrl to the mirror's output current at vctrl 0.25, 0.74 and 1.45 V, extracted core
     - at most 1 dB
     - 
     - 0 dB
     - 
     - core_loop, tt
     - met
   * - absolute static trip point with ideal inputs at vref 1.25 V, extracted comparator
     - at most 0.5 mV
     - 
     - 0.0191 mV
     - 
     - comparator, fast
     - met
   * - fine up step against (vdda - vctrl), with the core's extracted loads and the top's runs, extracted bridge
     - 582 to 618 ppm
     - 
     - 610.3 ppm
     - 
     - bridge, fast
     - met
   * - from the sequencer's output to the gates of the precharge and init switches, both edges, extracted level shifter
     - at most 20 ns
     - 
     - 10.79 ns
     - 
     - level_shifter, slow
     - met
   * - loop phase margin with the sampling switch open, 0.25, 0.75 and 1.25 V, the smallest, extracted buffer
     - at least 55 deg
     - 
     - 76.28 deg
     - 
     - buffer_extracted, fast
     - met
   * - loop phase margin with the sampling switch closed on 1 pF, 0.25, 0.75 and 1.25 V, the smallest, extracted buffer
     - at least 55 deg
     - 
     - 64.37 deg
     - 
     - buffer_extracted, fast
     - met
   * - farthest point of N+ active outside NWell from a substrate tie (LU.b)
     - at most 20 um
     - 
     - 1.55 um
     - 
     - layout_rules, tt
     - met
   * - places where the space beside a wide Metal1 to Metal5 or TopMetal2 line is short of the kit's rule
     - at most 0
     - 
     - 0
     - 
     - layout_rules, tt
     - met
   * - largest difference of a copy's current from ibias, each copy into its block's PMOS diode and the top's wire, ibias from a PMOS source, extracted bias
     - at most 2 %
     - 
     - 1.093 %
     - 
     - bias, fast
     - met
   * - farthest point of N+ active outside NWell from a substrate tie (LU.b)
     - at most 20 um
     - 
     - 1.44 um
     - 
     - layout_rules, tt
     - met
   * - places where the space beside a wide Metal1 to Metal5 or TopMetal2 line is short of the kit's rule
     - at most 0
     - 
     - 0
     - 
     - layout_rules, tt
     - met
   * - farthest point of N+ active outside NWell from a substrate tie (LU.b)
     - at most 20 um
     - 
     - 9.45 um
     - 
     - layout_rules, tt
     - met
   * - places where the space beside a wide Metal1 to Metal5 or TopMetal2 line is short of the kit's rule
     - at most 0
     - 
     - 0
     - 
     - layout_rules, tt
     - met
   * - calibrated INL at the buffer output, end-point fit over the middle 90% of the span, extracted macro
     - at most 250 uV
     - 
     - 10.96 uV
     - 
     - inl, fast
     - met
   * - end-point error at typical, six periods from a preset control voltage, static 1 pF load, extracted macro
     - at most 8 mV
     - 
     - 4.142 mV
     - 
     - endpoint, tt
     - met

The logic rows run the sequencer in Icarus Verilog and through the stock OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 26

   * - Row
     - Limit
     - Figure
     - Status
   * - self-checking sequencer bench around the model
     - at most 0
     - 0
     - met
   * - outputs that are unknown after reset
     - at most 0
     - 0
     - met
   * - routing violations of the sequencer after the stock flow
     - at most 0
     - 0
     - met
   * - worst setup slack at the slow and fast corners with a 5% derate
     - at least 0 ns
     - 150.9 ns
     - met
   * - worst hold slack at the slow and fast corners with a 5% derate
     - at least 0 ns
     - 0.12 ns
     - met

.. end generated: results

Calibration
-----------

From reset, the coarse walk raises vctrl from vinit by one coarse up share per period until the end
point first exceeds vref, after which the decisions alternate and vctrl dithers around its settled
value with coarse steps. The gear rule then hands over to fine gear, and the end point enters the
specification's windows shortly after the handover. The sequencer counts periods from 0, while the
tables and plots below count them from 1.

The figures below come from the model, which runs the sequencer's rules with the parameters that the
model bench measured at tt. The charging current is scaled 35% up and 35% down, and the comparator
noise is drawn with a fixed seed. The transistor run from reset at tt (``make calibrate``,
doc/calibrate.md) names its own run.

.. begin generated: calibration

.. generated by python3 -m pendant_ramp.plots from the sign-off run named below; do not edit by hand

Entry into the windows from reset. Source: model bench at tt (Python model with parameters from block simulations at the corner), signoff run signoff/pendant_ramp.toml of 2026-12-25 01:53 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0, spec/model/tt.

.. list-table::
   :header-rows: 1

   * - Charging current
     - First fine share (period)
     - Last period outside 15 mV
     - Last period outside 8 mV
   * - 1.35 x nominal
     - 67
     - 67
     - 70
   * - 0.65 x nominal
     - 66
     - 64
     - 71

.. figure:: calibration.png

   vctrl (top) and end-point error (bottom) from reset with the charging current 35% high and 35% low, with the windows dashed. Source: model bench at tt (Python model with parameters from block simulations at the corner), signoff run signoff/pendant_ramp.toml of 2026-12-25 01:53 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0, spec/model/tt.

.. end generated: calibration

The model's parameters come from block simulations at the corner: one-period probes of the core and
buffer, with the core as its extraction where the configuration gives one, shares of the bridge,
operating points of the current out of vctrl with fine and coarse parked up and down, and a trip search
of the comparator. The comparator noise (noise_sigma) is an estimate from .noise of the preamplifier, with
the StrongARM pair's part taken from a biased replica and referred to the input through the
preamplifier's gain, because ngspice has no periodic noise analysis and its devices are silent in
transient. The charging current's noise on each end point is an estimate from .noise of the mirror's
output current with the ramp held at 0.75 V, from 1 Hz, integrated over the ramp time on Cr with the
sinc-squared weight of a charge integrated over a fixed time. The model splits it in two. The density's
excess over its white floor below 1/T (ramp_flicker_sigma, with the exponent of a power law fitted to
that excess) is one sequence over the whole record, a sum of tones every 1 Hz up to 1/T with random
amplitudes from a fixed seed, so that the histogram sees its slow wander as a drift. The rest
(ramp_white_sigma) is drawn independently every period. Each ramp starts from vinit plus the share of
the last ramp's height that four init clocks through the 5 kohm vinit source leave on Cr
(init_residue), which the probes measure from a ramp that starts at vref.

.. begin generated: parameters

.. generated by python3 -m pendant_ramp.plots from the sign-off run named below; do not edit by hand

Parameters printed by the model bench. Source: model bench at tt (Python model with parameters from block simulations at the corner), signoff run signoff/pendant_ramp.toml of 2026-12-25 01:53 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0, spec/model/tt.

.. list-table::
   :header-rows: 1
   :widths: 22 14 8 56

   * - Parameter
     - Value
     - Unit
     - Meaning
   * - vdd
     - 3.3
     - V
     - analog rail, the up precharge level
   * - vinit
     - 0.25
     - V
     - ramp start and reset value of vctrl
   * - vref
     - 1.25
     - V
     - end-point reference
   * - period
     - 9.994e-05
     - s
     - ramp period
   * - init_time
     - 7.6e-07
     - s
     - init phase at the start of a period
   * - init_residue
     - 0.000646454
     - 1
     - rho, share of the last ramp's height above vinit left on Cr when init ends
   * - ramp_time
     - 9.728e-05
     - s
     - step phase, the charging time
   * - slope
     - 1.34102
     - V/V
     - a, end-point span per volt of vctrl above v0
   * - zero
     - 0.00288581
     - V
     - v0, vctrl at which the span vanishes
   * - curvature
     - 0.00298359
     - 1/V
     - b, quadratic term of the span
   * - buffer_offset
     - -1.33375e-05
     - V
     - Vos,buf, buffer output against the ramp node at the end point
   * - output_conductance
     - 1.71378e-13
     - S
     - g, the mirror's output conductance on the ramp node
   * - ramp_capacitance
     - 2.0128e-11
     - F
     - Cr, total capacitance on the ramp node
   * - hold_capacitance
     - 2.01375e-11
     - F
     - Ch, total capacitance on vctrl
   * - comparator_offset
     - 6.97373e-06
     - V
     - Vos,comp, strobed trip point of out against vref
   * - noise_sigma
     - 0.000240601
     - V
     - comparator input noise, rms, an estimate from .noise
   * - ramp_white_sigma
     - 5.0101e-05
     - V
     - charging current's noise on the end point that is independent every period, rms, an estimate from .noise
   * - ramp_flicker_sigma
     - 5.33846e-05
     - V
     - charging current's flicker noise below 1/T on the end point, rms, one sequence over the record, an estimate from .noise
   * - ramp_flicker_exponent
     - 0.988485
     - 1
     - gamma of the flicker density, in 1/f^gamma
   * - fine_up_ratio
     - 0.00059762
     - 1
     - r of a fine up share
   * - fine_up_charge
     - 7.47908e-16
     - C
     - q of a fine up share
   * - fine_down_ratio
     - 0.00059395
     - 1
     - r of a fine down share
   * - fine_down_charge
     - -2.44447e-16
     - C
     - q of a fine down share
   * - coarse_up_ratio
     - 0.0179761
     - 1
     - r of a coarse up share
   * - coarse_up_charge
     - 1.37171e-15
     - C
     - q of a coarse up share
   * - coarse_down_ratio
     - 0.0179931
     - 1
     - r of a coarse down share
   * - coarse_down_charge
     - 3.17569e-15
     - C
     - q of a coarse down share
   * - leak_up_current
     - -2.14748e-15
     - A
     - Ileak, current leaving vctrl with fine and coarse at vdda, as after an up precharge and in hold, from an operating point
   * - leak_down_current
     - 2.00876e-14
     - A
     - Ileak, current leaving vctrl with fine and coarse at 0 V, as after a down precharge, from an operating point

.. end generated: parameters

Power-down and hold
-------------------

With sleep high no current flows from the ibias pin, which the bench feeds from a PMOS current source
on its own rail so that the source runs out of compliance, and the IP draws only leakage from vdda and
dvdd. Ch then keeps vctrl, because reset, gear and share are off and fine and coarse are parked at vdda,
so each switch on vctrl sees vctrl itself on its low side. The leakage rows give the current out of
vctrl in hold and in power-down from an operating point of the extracted core and bridge, with Ch's
MIMs left out because they carry no dc current and an operating point cannot resolve the current of
their series resistor.

The longest power-down after which a warm restart still meets the end-point window follows from that
leakage. vctrl moves by I t / Ch, and the end point by the span's slope times that. The worst
end-point row (7.60 mV under mismatch) leaves 7.40 mV of the 15 mV window, without counting the loop's
own correction after the release. With the power-down leakage of the CI run of commit a4ef2e0 (2.16,
2.27 and 2.74 fA at tt, slow and fast, extracted core and bridge) and the model's Ch and slope at each
corner in the same run (20.1, 22.1 and 18.2 pF, 1.34, 1.12 and 1.63 V/V), the end point stays within
that margin for 51 s at tt, 64 s at slow and 30 s at fast, so a warm restart is guaranteed after a
power-down of up to about 30 s. The wake rows run 1 ms.

The sequencer is a separate block from the stock flow and is not part of these rows. Its own current
from dvdd, from the stock flow's power report on the routed netlist with activity from gate-level
simulation (flow bench of the CI run of commit a4ef2e0, typical library at 1.2 V and 25 C), is 16.5 uA
running and 15.0 uA in power-down with the clock running. With the clock stopped only leakage remains,
55 nW in the same report, about 0.05 uA.

Histogram test procedure
~~~~~~~~~~~~~~~~~~~~~~~~

The loop's limit cycle moves the end point by about one fine step every period, which scrambles the
interleaving of a coherent record. A histogram record must therefore be taken with the loop held:

1. Reset the IP with pd low and run the clock until ready is high (period 128 after a cold start).
2. Raise hold. The first whole period after hold is seen is held.
3. Record the 643 coherent periods (64261 samples at 1 MHz, with the clock set so that the record holds
   a whole number of periods).
4. Lower hold. Shares resume in the next whole period.

While the loop is held, vctrl moves only by its leakage, a few femtoamperes, so the end point stays
put through the record. The model bench follows this procedure for dnl_lsb, and prints the same
record taken with the loop running as dnl_running_lsb.

Mismatch statistics
-------------------

``make montecarlo`` ran the endpoint bench on 32 mismatch samples at the fast corner with a seed of its
own (run of 2026-12-24 21:11 UTC on commit 14e1d59, extracted core, comparator, bridge, level shifters
and bias, recorded in doc/montecarlo.rst). The end-point error has a mean of 5.87 mV and a sigma of
1.27 mV, so mean plus three sigma is 9.68 mV and stays within the 15 mV limit. The trip offset has a
mean of 0.04 mV and a sigma of 1.27 mV, because the comparator's trip point carries the whole spread of
the error. Every sample completed, and the worst gave 8.38 mV.

.. image:: montecarlo.png

Plots
-----

Ramp at the buffer output
~~~~~~~~~~~~~~~~~~~~~~~~~

.. begin generated: ramp

.. generated by python3 -m pendant_ramp.plots from the sign-off run named below; do not edit by hand

.. figure:: ramp.png

   Buffer output over the last of six periods with a static 1 pF load (top), and its distance from vref before the strobe (bottom), where the end point reads +1.64 mV. Source: endpoint bench at tt (whole circuit with the extracted core), signoff run signoff/pendant_ramp.toml of 2026-12-25 01:53 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0, spec/endpoint/tt.

.. end generated: ramp

Linearity
~~~~~~~~~

The INL is read from the buffer output at the end of each track phase of the ADC's sampling switch, and
fitted with the end-point line over the middle 90% of the span. The plot uses the same samples and fit
as the inl bench, and fails if its figure differs from the one the bench printed.

.. begin generated: inl

.. generated by python3 -m pendant_ramp.plots from the sign-off run named below; do not edit by hand

.. figure:: inl.png

   INL of 86 of the 96 track-phase samples within the middle 90% of the span, against their end-point line, with the ADC's 1 pF sampling capacitor switched at 1 MHz, 8.3 uV at worst. Source: inl bench at tt (whole circuit with the extracted core), signoff run signoff/pendant_ramp.toml of 2026-12-25 01:53 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0, spec/inl/tt.

.. end generated: inl

Loop stability
~~~~~~~~~~~~~~

The buffer's loop is broken at the inverting input at three input levels, with the sampling switch open
and closed. The converter's loop is broken between the follower's source and the op-amp's feedback
input at three control voltages. The plots read the margin against -180 degrees. The converter_loop
bench reads it against the phase at its lowest frequency (1 mHz), where the dominant pole's lag is
below 0.01 degrees, so the two agree within the plot script's tolerance of 0.5 degrees.

.. begin generated: loops

.. generated by python3 -m pendant_ramp.plots from the sign-off run named below; do not edit by hand

.. figure:: buffer_loop.png

   Buffer loop gain at inputs of 0.25, 0.75 and 1.25 V, sampling switch open (solid) and closed (dashed). The smallest margin is 68.3 degrees, at 0.25 V with the switch closed. Source: buffer_loop bench at tt (schematic with estimated wire loads), signoff run signoff/pendant_ramp.toml of 2026-12-25 01:53 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0, spec/buffer_loop/tt_sampling_0 and tt_sampling_1.

.. figure:: converter_loop.png

   Voltage-to-current converter loop gain at three control voltages. The smallest margin is 60.7 degrees, at vctrl 1.45 V. Source: converter_loop bench at tt (schematic with estimated wire loads), signoff run signoff/pendant_ramp.toml of 2026-12-25 01:53 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0, spec/converter_loop/tt.

.. end generated: loops

Histogram DNL
~~~~~~~~~~~~~

The model follows the histogram test procedure above (calibration from reset, hold raised at ready, then
the record) and drives an ideal 10-bit ADC, with the histogram test's clock set so that the record holds
a whole number of periods. The DNL is a model figure and a stretch row.

.. begin generated: dnl

.. generated by python3 -m pendant_ramp.plots from the sign-off run named below; do not edit by hand

.. figure:: dnl.png

   Histogram DNL of 64261 samples at 1 MHz over 643 periods held from period 129 after reset into an ideal 10-bit ADC over 0.30 to 1.20 V, end codes left out, 0.108 LSB at worst, with the stretch limit dashed. Source: model bench at tt (Python model with parameters from block simulations at the corner), signoff run signoff/pendant_ramp.toml of 2026-12-25 01:53 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0, spec/model/tt.

.. end generated: dnl

Layout
------

Every analog block is drawn in Magic from the kit's device generators, each by its own script under
layout/, and signed off on its extraction in a configuration of its own. The whole-circuit rows of
signoff/pendant_ramp.toml simulate the capacitance-only extractions of the core, comparator, bridge,
level shifters and bias, and the buffer's schematic. The macro places every drawn block and wires them
by coordinates (layout/pendant_ramp.tcl), and signoff/macro.toml simulates its flat extraction.

The bridge abuts the core's left edge. The buffer, the comparator, the bias and the row of nine abutted
level-shifter tiles stand below the core, the tiles along the lower edge, which faces the sequencer.
vdda runs as a ring on Metal4 under a vssa ring on Metal5, dvdd along the level-shifter row, and the ramp
and out runs have vssa lines beside them. Every pin lies on the lower or the left edge, labelled on
Metal3, with vdda on Metal4 and vssa on Metal5 along the left edge. The LEF gives each pin its direction
and its use: out, vref, vinit and ibias are analog, the sequencer's lines and decision are signals, and
dvdd, vdda and vssa are power and ground.

In the core, Cr and Ch are unit MIM arrays of 4 by 8 units each with their bottom plates on vssa,
side by side, with the converter's Miller capacitor between them. The mirror's ten 2 um by 32 um units
and their cascodes are two common-centroid arrays of 5 rows by 2 with the two output units in the middle
row, in one N-well inside a ring of dummy units. The op-amp's input pair and load are interdigitated,
and the 20 rppd segments form one serpentine with a dummy strip on each side. Cf and Cc sit at the left
edge below the ports, which keeps the wiring on the fine node near 1 fF.

The comparator's preamplifier pair is drawn as ABBA halves with a dummy at each end, in one N-well at
the tail. Its StrongARM, latch and set-reset latch are mirror images about one axis, and the strobe and
set-reset lines run in a channel of their own, away from inp, inn, prep and pren. The latch tracks sit
lowest in their channel, clear of the strobe's gate stubs, because 0.03 fF more on one latch node
moved the trip point by about 0.2 mV in ngspice runs at tt on edited copies of the comparator's
extracted netlist (doc/design_notes.rst, Strobe edge and the drawn comparator). The 1 pF vref MIM sits
beside the input pair.

The bridge places its switches at the fine and coarse ports, which face the core's Cf and Cc at the
same heights, so the two blocks abut with no run between them. The fine node carries 0.93 fF of wire
in the bridge's capacitance-only extraction and 0.95 fF in the core's, and 1.86 fF in the macro's, so
the join adds nothing (``make wires``, doc/wires.rst, which names its run). vctrl has only vssa and vdda
beside it.

The level shifter is one tile with its input buffer, placed once per sequencer output. Its vssa, dvdd
and vdda rails run across the full width, so nine tiles abut in a row, with in on the edge facing the
sequencer and out and outb on the opposite edge.

The buffer's input pair is an ABBA row of two-finger devices with a dummy at each end, in an N-well of
its own tied to tail. The Miller capacitor and the nulling resistor stand beside the second stage, and
out leaves the cell on metal4 at the bottom edge, away from inp on the left edge (0.08 fF between the
two in the extraction). The bias's reference diode and its four copies, 10 um long, form one row with a
dummy at each end, and the series power-down devices form a second row on the same pitch, each above
its own copy, so that every drain join has the same length. Every pin of the bias sits on its top edge.

.. begin generated: layout

.. generated by python3 -m pendant_ramp.plots from the sign-off run named below; do not edit by hand

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 52

   * - Block
     - Area (um2)
     - Layout script
     - Run
   * - core
     - 88,834
     - layout/core.tcl
     - core.area_um2 of signoff run signoff/core.toml of 2026-12-25 01:35 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0
   * - comparator
     - 2,534
     - layout/comparator.tcl
     - comparator.area_um2 of signoff run signoff/comparator.toml of 2026-12-25 01:34 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0
   * - bridge
     - 178
     - layout/bridge.tcl
     - bridge.area_um2 of signoff run signoff/bridge.toml of 2026-12-25 01:33 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0
   * - level_shifter
     - 216
     - layout/level_shifter.tcl
     - level_shifter.area_um2 of signoff run signoff/level_shifter.toml of 2026-12-25 01:33 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0
   * - buffer
     - 2,232
     - layout/buffer.tcl
     - buffer.area_um2 of signoff run signoff/buffer.toml of 2026-12-25 01:33 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0
   * - bias
     - 913
     - layout/bias.tcl
     - bias.area_um2 of signoff run signoff/bias.toml of 2026-12-25 01:33 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0
   * - pendant_ramp (macro)
     - 104,173
     - layout/pendant_ramp.tcl
     - pendant_ramp.area_um2 of signoff run signoff/macro.toml of 2026-12-25 01:40 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0

The macro measures 259.48 um by 401.47 um (104,173 um2), 30% over the plan's area goal of 80,000 um2; the core inside it takes 88,834 um2.

.. figure:: macro_layout.png

   The macro, drawn by layout/pendant_ramp.tcl over the blocks' layouts and rendered by layout/render.py, with its pins on the lower and left edges.

The macro's pins, from build/layout/pendant_ramp.lef as signoff run signoff/macro.toml of 2026-12-25 01:40 UTC, the CI run of .ci/run on a fresh clone of commit a4ef2e0 judged it. Positions are from the lower left corner of the outline.

.. list-table::
   :header-rows: 1
   :widths: 14 10 9 10 9 24 24

   * - Pin
     - Direction
     - Use
     - Layer
     - Edge
     - x (um)
     - y (um)
   * - out
     - output
     - analog
     - Metal3
     - bottom
     - 140.05 to 140.35
     - 0.00 to 3.90
   * - vref
     - input
     - analog
     - Metal3
     - bottom
     - 138.45 to 138.75
     - 0.00 to 2.40
   * - vinit
     - input
     - analog
     - Metal3
     - left
     - 0.00 to 12.49
     - 50.55 to 50.85
   * - ibias
     - input
     - analog
     - Metal3
     - bottom
     - 208.87 to 209.17
     - 0.00 to 2.35
   * - seq_init
     - input
     - signal
     - Metal3
     - bottom
     - 184.03 to 184.33
     - 0.00 to 2.35
   * - seq_step
     - input
     - signal
     - Metal3
     - bottom
     - 201.99 to 202.29
     - 0.00 to 2.35
   * - seq_strobe
     - input
     - signal
     - Metal3
     - bottom
     - 175.05 to 175.35
     - 0.00 to 2.35
   * - seq_pre_up
     - input
     - signal
     - Metal3
     - bottom
     - 210.97 to 211.27
     - 0.00 to 2.35
   * - seq_pre_dn
     - input
     - signal
     - Metal3
     - bottom
     - 219.95 to 220.25
     - 0.00 to 2.35
   * - seq_share
     - input
     - signal
     - Metal3
     - bottom
     - 193.01 to 193.31
     - 0.00 to 2.35
   * - seq_gear
     - input
     - signal
     - Metal3
     - bottom
     - 228.93 to 229.23
     - 0.00 to 2.35
   * - seq_vreset
     - input
     - signal
     - Metal3
     - bottom
     - 237.91 to 238.21
     - 0.00 to 2.35
   * - seq_sleep
     - input
     - signal
     - Metal3
     - bottom
     - 246.89 to 247.19
     - 0.00 to 2.35
   * - decision
     - output
     - signal
     - Metal3
     - bottom
     - 171.55 to 171.85
     - 0.00 to 2.50
   * - dvdd
     - inout
     - power
     - Metal3
     - bottom
     - 170.85 to 171.15
     - 0.00 to 2.50
   * - vdda
     - inout
     - power
     - Metal4
     - left
     - 0.00 to 2.00
     - 49.20 to 401.47
   * - vssa
     - inout
     - ground
     - Metal5
     - left
     - 0.00 to 2.00
     - 0.00 to 401.47

.. figure:: core_layout.png

   The core's layout, drawn by layout/core.tcl and rendered by layout/render.py from the GDS that make layout builds.

.. figure:: blocks_layout.png

   The comparator, the bridge, one level shifter tile, the buffer and the bias, left to right at one scale, rendered by layout/render.py.

.. end generated: layout

Not covered
-----------

* The whole-circuit rows of signoff/pendant_ramp.toml take the runs between the blocks from the top
  level's estimates and the buffer as its schematic. The drawn macro (signoff/macro.toml) carries every
  wire and the buffer's extraction, but runs only the INL at every corner and the end point at tt; the end
  points over the corners and under mismatch, power-down, wake and leakage run on the schematic top.
  ``make wires`` compares the estimates with the macro's extraction outside CI (doc/wires.rst).
* The macro's DRC is signoff's, without the antenna and density rules, which its notes say it does not
  run. The macro is a capacitance-only extraction, like every block's.
* Power-down and hold are run on transistors in the power-down, wake and leakage benches at the three
  corners. A hold through a whole record is run on the model only.
* The stretch rows (INL within 120 uV and histogram DNL within 0.15 LSB) gate nothing. The histogram DNL
  is a model figure, and no transistor run covers it. With the loop held, the charging current's noise
  (an estimate from .noise of the extracted core, white part drawn afresh every period, flicker part one
  sequence over the record) sets its floor, 0.092 to 0.108 LSB over the corners in the CI run of commit
  a4ef2e0, within the stretch limit, and signoff/pending lists nothing. With the loop running, the
  shares move the end point from period to period by far more than coherent sampling tolerates
  (doc/design_notes.rst, Calibration steps in the histogram).
* Calibration from reset with the charging current 35% off is run on the model only. The transistor
  calibration from reset was run at tt alone, with the nominal current (doc/calibrate.md).
* Every noise figure is an estimate from .noise. Transient runs are noiseless. The model's charging
  current noise below 1/T is one sequence of tones from 1 Hz, so wander slower than 1 Hz is left out,
  and its shape is a power law fitted to the .noise excess.
* The end-point rows start two fine up steps above the trip point and run six periods with a static 1 pF
  load. The switched ADC load is simulated by the inl bench, and the end point with that load by
  ``make switched-load`` outside CI, which records its run in doc/switched_load.rst.
* Corners beyond the three sign-off corners (slow MOS at 3.6 V and -20 C, fast MOS at 3.0 V and 85 C,
  and MOS against the opposite passive corner) were run outside CI, and doc/crossings.rst names that run.
* The warm start is run on transistors only after a power-down (the wake bench). A warm start from reset
  is covered by the sequencer's Icarus bench.
* A differential version for I and Q is not part of this design.
