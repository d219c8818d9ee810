Design notes
============

Each entry records a failure met while the circuit was built, with its cause and its fix.

Converter and core
------------------

Resistor value
   A string of 3,460 squares gave 0.88 Mohm at tt, so the converter delivered 0.84 uA at 0.74 V. The
   segments were lengthened to 88.6 um (3,544 squares), which gives 0.90 Mohm and 0.820 uA.

Init switch
   At w = 3 um the Init switch left 9 to 25 uV on the ramp at the end of init. It was widened to 8 um by
   0.5 um, which leaves 0.2 to 2 uV at every corner.

Dump node
   A 0.5 um dump diode held the replica node at 0.92 V (tt) and 1.01 V (slow), above the ramp's mid range,
   so the cascode saw a larger step when Step rose. A 1.2 um by 20 um diode holds 0.67 to 0.87 V.

Time step during init
   A 100 ns step limit gave a false 200 uV undershoot in the init discharge. The core_ramp bench uses a
   10 ns limit in the periods it measures.

Probe names
   The ramp is a port of the core, so ``v(xcore.ramp)`` does not exist. Benches probe the net at the
   level where it is named.

Core layout
-----------

Wire estimates under LVS
   LVS refused the core while its schematics held ``cparasitic`` wire loads, because they are ideal
   elements. The estimates were removed from the core, converter and mirror schematics, and
   converter_loop, which keeps the converter as a schematic, places the same loads on the same nets
   through the instance (``xconv.gate``).

Resistor without EXTBlock
   Magic writes rppd without EXTBlock (111/0), so the extraction found no resistor and left ``src``
   unmatched. ``make layout`` adds the block over every strip of the rppd cell with 0.18 um beyond the
   poly.

Single gate contact
   Devices generated with only the upper gate contact and a guard ring placed the ring's implant
   0.22 um from the gate, and the DRC deck reported pSD.i and pSD.j on every transistor. Both gate
   contacts are kept. The drain and source stubs step 0.05 um outward to clear the lower gate pad, and
   the body via sits at a corner of the ring.

Via endcaps and small pads
   The first body vias had no Metal2 endcap on their upper side (M2.c1), and the lower gate pad of a
   0.5 um device is 0.08 um2, under the Metal2 minimum area (M2.d). Every stub now passes 0.05 um beyond
   its via, and short devices get a longer lower pad.

Wire on the fine node
   With Cf and Cc beside Ch, the extracted core put 35 fF of wire on fine (three times the drawn Cf)
   and 16 fF between fine and coarse, which would have quadrupled the fine step. Cf and Cc now sit at
   the left edge below the ports, with their top plates brought to the edge on TopMetal1. The
   extraction gives 1.0 fF on fine, 4.3 fF on coarse and 0.26 fF between them.

Coupling onto the held node
   The metal4 trunks of vctrl, ramp and step ran side by side over the core's height, and the extraction
   gave 15 fF from ramp and 18 fF from step onto vctrl. On 20 pF that moves vctrl by 0.76 mV over a
   ramp, a bow of about 130 uV. The trunks and tracks of vctrl and ramp now have quiet neighbours or an
   empty track on each side, which leaves 0.17 fF and 0.22 fF.

Cell name from a path
   Magic's ``save`` with a path renamed the core to that path, so the GDS held no cell named core. The
   script saves from inside the build folder.

Fine ratio after extraction
   With Cf drawn 2.53 um square, the extracted fine node (0.7 fF of wire and 0.26 fF to coarse) and the
   bridge's switches gave a fine ratio of 634 to 651 ppm, against 600 ppm planned, so the fine up step
   reached 3.2 mV at fast and the endpoint bench's two-step preset, which uses the planned ratio, fell
   short of two real steps. Cf is now 2.43 um square. The bridge bench carries the drawn sizes and the
   extraction's loads and gives 596 to 603 ppm (slow, tt, fast).

Converter wiring after extraction
   The extracted core carries 28 to 76 fF on the converter's inner nets (tail, n1, out1, gate, src and
   ib_conv) against the 2 to 5 fF first estimated. converter_loop, which keeps the converter as a
   schematic, now loads those nets with the extraction's totals, and its phase margin fell from 69 to
   61.5 degrees at the worst corner (slow), still above 55.

Buffer
------

Net named null
   A compensation net named ``null`` is special to ngspice and cut the loop gain to 38 dB. It was renamed.

Gain at the bottom of the range
   With a 10 um driver the second stage left saturation near 0.25 V and the gain fell to 78 dB. The
   driver was widened to 40 um and the mirror load to 8 um, which gives 83.4 dB at the worst corner.

Sampling switch order
   The sampling switch in the buffer_loop bench was first written in d, s, g order, so both load states
   gave the same figures. It now follows the kit's d, g, s, b order.

Bridge
------

Operating point of switched nodes
   With every switch off, the fine, coarse and series nodes are defined only by leakage, the operating
   point fails and the fallback transient operating point drops every ``.ic``. The block benches start
   with ``uic`` and an ``.ic`` on every such node. The whole-circuit benches add a 10 Tohm shunt on
   each node (``rshunt``) and an ``.ic`` on those nodes and on the ramp. Without the shunt, the
   operating point with Ch preset to vdda fails at slow, because the railed converter and the mirror
   then carry no current and their nodes are defined by leakage alone.

Injection window
   The first injection measurement included the gear edge and read 0.35 mV. vctrl is now sampled 130 ns
   after each share, and the gear edge is moved away from it.

Comparator and level shifter
----------------------------

Trip point of the first cut
   The first comparator tripped 8.3 mV off. Its preamplifier had a gain of only about 2.2 (1 um by
   10 um loads on a 10 um by 5 um pair), and a NAND latch loaded the two StrongARM outputs unequally
   depending on its state. The two causes were not separated. The fix was 1 um by 30 um loads with a
   20 um by 2.5 um pair (gain about 5.9), inverters between the StrongARM and the latch, and a NOR
   latch. The static offset is now -0.006 mV.

StrongARM pair
   By hand estimate from the kit's matching constants, a 1 um by 0.45 um StrongARM pair would add about
   2.5 mV sigma at the input, over the 1.5 mV budget. The pair is 4 um by 1 um and the latch 1 um by 1 um.
   The kick on the inputs rose from 0.3 mV to 1.8 mV peak, and the trip point moves at most 0.013 mV.

Bias node at the strobe edge
   The comparator_trip bench stopped at slow with "timestep too small" on the comparator's bias node at
   a strobe edge. A 5 fF wire load on ``ib`` inside the comparator fixed it. Once the comparator was
   drawn, the wire loads left its schematic, and the bare schematic stopped again at ``ib``. Only the
   extraction is simulated now, where the node carries its drawn wiring.

Strobe of the comparator benches
   Strobed through the level shifter from an analog pulse, the comparator benches stopped with
   "timestep too small" at a strobe edge, at ``ib``, ``ibias`` or ``ibias_static`` and at a different
   strobe with every small change to the deck, with the bias block or an ideal source on ``ib``, with or
   without the step limit and with the global shunt. This is the stall that the whole circuit's trip
   sweep showed before its strobe came through a bridge (Runs that stall). The benches now take the
   strobe from an adc_bridge and dac_bridge pair with 20 ns edges, as the whole circuit takes it from the
   sequencer, and every run completes. In comparator_trip, which runs in the whole circuit's
   configuration, the bias block feeds both comparators and the buffer, and its copies for the other
   blocks end on vdda, because an open copy's drain is held only by leakage.

Size reasons on the device line
   A size reason written after a device's parameters was read as extra nodes. Reasons go on the line
   above the device.

Whole circuit
-------------

Sequencer restart
   A second transient in one ngspice run (``alterparam`` and ``reset``) hangs once the sequencer runs in
   ``d_cosim``, because the Icarus process is not restarted. The trims therefore run every probe as its
   own ngspice process with the same netlist and seed, so every process draws the same mismatch.

Clock edges in the logic domain
   The co-simulation cannot step back. When the analog solver rejected a step across a clock edge that
   the sequencer had already run, the Icarus shim reported a time reversal, and one run in three
   stopped later with "timestep too small" at a level shifter. A 20 ns output delay still left about
   one run in six failing. With the logic's outputs delayed by half a clock (95 ns) no reversal was
   seen in six runs of six periods. The benches check that the strobes stay exactly one period apart,
   which would catch a clock edge counted twice. A clock fed as an analog pulse avoids the problem but
   costs about 40 s a period in breakpoints.

Level shifter internal nodes
   With 2 fF on the cross-coupled nodes, a whole-circuit run with the switched ADC load stopped with
   "timestep too small" at a level shifter's first edge. The wire estimate on those nodes was raised to
   5 fF, closer to a drawn pair with its output inverter, and the run completes.

Level shifter bench load
   The level_shifter bench drove 100 fF of ideal load from an ideal edge. It now drives both precharge
   PMOS of the bridge with fine and coarse swinging between the rails, through the top level's buffer
   with the whole-circuit decks' edge and source impedance. In the whole circuit nodea undershoots vssa
   by about 0.13 V at every falling input, through the pull-down's gate-drain capacitance, while neither
   the pull-down nor the load conducts.

Trip-point sweep under mismatch
   The fine sweep of vinit was centred on the coarse trip point, which is a level at the buffer output,
   so a sample with a 3 mV buffer offset swept past its trip point and never saw the decision change.
   The fine sweep is now centred on the coarse trip point less the buffer's measured offset from vinit.

Operating point at fast under mismatch
   Seven of the eight fast mismatch samples lost their operating point with the default 100 Newton
   iterations, fell back to a transient operating point and so dropped the preset of vctrl. The
   whole-circuit decks allow 400 iterations (``itl1``), and the sample converges by gmin stepping.

Runs that stall
   Whole-circuit runs stopped with "timestep too small" within a few steps of a logic edge, and the
   stalled runs used to be repeated with other options. Nothing is repeated any more. A run that
   stalls, reports an event out of time order or falls back to a transient operating point fails its
   bench, and every whole-circuit run uses one set of options (gear, reltol 1e-4, 10 Tohm shunt, 400
   operating-point iterations and a step limit, 20 ns then, now 100 ns).

   The stall is repeatable for a given deck but moves with any small change to it. The node named is
   usually the first in the netlist's order (ibias, then vref), which points to a failure of the whole
   Newton step rather than of one node. A run from reset with Ch at vdda stopped at tt at the fourth
   pre_up edge every time, also with a 50 ns step limit, with the reset moved by 0.1 ps, with the clock
   generated inside the logic and with decision held constant, and it ran through when that one edge
   came from a PWL source. The level_shifter bench with its real load never stalled with 1, 5 or 20 ns
   edges, so the stall could not be reproduced in the block bench. The trip sweep, which has no logic in
   the loop, stalls too, mostly in its fine sweep, where every strobe finds the latch close to balance.
   Looser abstol or vntol, tighter chgtol, reltol 1e-3, trapezoidal or first-order integration, the KLU
   solver, slower edges, a source impedance on the sequencer outputs, thick-oxide buffers in place of
   the kit's thin-oxide cell, no shunt, and 10 fF on the comparator's latch nodes each cleared some
   stalled decks and left or created others. Turning off the thin-oxide gate current or raising the
   series resistance of the MIM units did not move the stall at all. The cause was not found.

   With the extracted core, every stall at fast came 6 to 9 ns into a strobe edge of a trip sweep,
   while the first inverter of the strobe's buffer was switching and before its level shifter moved.
   The same stall repeats exactly from its deck, but not when the strobe's edge is made 1 ns slower or
   faster. Three more changes were each run on all nine fast endpoint runs (nominal and eight
   samples). Shunts of 10 Tohm on vctrl, ramp, fine, coarse and the bridge's middle node in place of
   the global shunt left five of nine stalling. A gmin of 1e-15 left five of nine. No shunt at all left
   three of nine. First-order integration cleared four decks that had stalled, but a trip sweep took
   three to four times the CPU, which the CI budget cannot carry, and it was not run on the rest.

   The decks keep the changes that did not hurt and follow the specification's bench rules. Each
   sequencer output ramps in 20 ns into 2 kohm and 50 fF, as a routed flop output would, decision
   reaches the logic through its pin (1 kohm, 20 fF), and the top level buffers the sequencer outputs
   with two thick-oxide inverters on dvdd (logic_buffer). Without the shunt the operating point failed
   at slow with Ch preset to vdda, so the shunt stays.

   In the whole run on the extracted core every stall was in a trip sweep, and none in a trim probe,
   a six-period run, a cold start or an inl run: the nominal fast run and fast samples 2 and 6, and
   tt samples 1, 2 and 5. The trip sweep was the only deck whose strobe came from an analog pulse
   source, while the loop runs take theirs from the co-simulation through a dac_bridge. The trip sweep
   now sends its strobe through the same bridge, from an adc_bridge on a timing pulse, and every
   endpoint run at tt, slow and fast, nominal and sampled, completes. The end-point errors agree with the
   earlier runs within 2 uV (tt samples 3, 4, 6, 7 and 8), and the bridge adds 15 to 25 s of CPU to a
   run. Why an analog pulse edge at a logic input stalls the solver where a bridge edge does not was
   not found.

Trim probes past the precharge
   A trim probe ran 1.02 periods, so a probe whose end point landed low saw pre_up and a share before it
   ended, and the trim depended on the bridge. A probe now stops 60 ns after its strobe, before the
   precharge slot.

Trip sweep strobe
   The trip sweep drove the strobe from an ideal 1 ns pulse straight onto the buffer, unlike the loop
   runs. It now uses the loop's 20 ns edge and source impedance.

Trip search in place of two sweeps
   The coarse and fine trip sweeps (20 and 30 strobes) took about 90 s of CPU in every endpoint run,
   more than the six periods. Nearly all of it went into the strobes, about 500 time points each, as
   the logic buffer, level shifter, StrongARM and latch switch one after the other within 5 ns. A
   sweep of 24 strobes saved little, so the trip point is now found by one halving search of nine
   strobes in one deck. After each decision the bench's search source moves vinit by 10 mV, 5 mV and
   so on (up after a low decision), so the last two levels bracket the trip point within 0.08 mV. At
   tt the search gave 0.492 mV against 0.530 and 0.582 mV from the two sweeps of earlier runs, and the
   end-point error moved from 4.599 to 4.561 mV. The search takes 25 to 40 s of CPU.

Step limit
   The 20 ns step limit held the ramp phase to 5,000 time points a period, and CI's CPU time went over
   its budget. Once no run stalled any more at 20 ns, the limit was raised to 100 ns for every run,
   which leaves the logic edges (about 160 points each) as the main cost. At tt the endpoint run gave 4.5605 mV at 20 ns and 4.5606 mV at 100 ns, and inl gave
   17.784, 17.872, 17.959 and 18.009 uV at 20, 40, 50 and 100 ns (extracted core, static-load trim).
   A six-period run took 88 s of CPU against about 145 s at 20 ns.

vreset release in the cold start
   The sequencer releases vreset at the strobe edge of the first period, not before it, so vctrl read
   just before the first strobe still equals vinit exactly. The cold_start bench reads it in the gap
   before the first share, where the release has added 65 to 115 uV.

INL floor
   The inl bench at tt on the schematic core gave 5.871 uV with the decks' 20 ns step limit and
   6.110 uV with 10 ns, so the measurement floor is repeatable within 0.3 uV. Before, trapezoidal
   repeats had given 6 to 27 uV. On the extracted core, with the 100 ns step limit and half of it,
   it gave 18.009 and 17.959 uV.

Bridge nodes at the operating point
   Three fast mismatch samples still fell back to a transient operating point with the 1 Tohm shunt.
   Removing the bridge, the core or the level shifters let them converge. The whole-circuit decks now
   also start the fine, coarse and series nodes of the bridge at 0 V, which is harmless because each is
   precharged before its first share.

Trip sweep without a preset
   The first trip-point sweep had no ``.ic`` on vctrl, so its operating point failed like the loop
   runs' had. It now starts vctrl at the corner's expected settled value.

Bit order of a co-simulated vector
   A Verilator build of the sequencer behind one input and one output vector was tried against the
   step failures. d_cosim connects the first listed node to the highest bit, so the first build drove
   the strobe from the decision input. With the order reversed it ran, but stalled in the same way as
   Icarus, so the benches keep Icarus.

Benches
-------

Calibration time-out
   The first run of ``make calibrate`` on the extracted core was stopped by the whole-circuit runner's
   fixed 50-minute time-out while other simulations loaded the machine, and wrote nothing. The
   time-out now grows with the period count (120 s a period), so a hang still fails and a slow machine
   does not, and the calibration's configuration allows 270 minutes.

Commit named by the crossings record
   The first crossings record read the commit when it wrote the document, so it named a later,
   documentation-only commit instead of the one simulated. The script now reads the commit when the
   run starts.

Figures from intermediate measures
   ``meas`` prints its own ``name = value`` lines, which the sign-off tool takes as figures. Values that
   are not figures are computed in the control block instead, or carry names that no row uses.

Vectors after a second analysis
   Measured values and threshold vectors belonged to the previous plot once a later analysis, or an
   ``alterparam`` and ``reset``, opened a new one, and the measures failed. They are kept in control
   variables and rebuilt after each analysis.

Unsaved supplies in measures
   Thresholds taken from ``v(dvdd)`` and ``v(vdda)`` failed where those vectors were not saved, and
   ``{vdd}`` is not visible inside ``.control``. The benches save the supplies and read ``v(vdda)``.

Frequency vector
   The AC frequency vector is complex, which broke the unity-gain comparison in buffer_loop. ``real()``
   is applied first.

Deck with a nested subcircuit only
   A deck that instantiated only ``buffer_amp`` got an empty cells file from the sign-off tool, because
   the listed cell is ``buffer``. The bench instantiates ``buffer`` as well.

Unit of a small figure
   The sign-off tool refused comparator_trip's shift of 0.011 mV as probably lacking a unit prefix. The
   bench lists it under ``as_printed``.

Converter margin reference
   converter_loop took its margin as 180 degrees less the phase drop from 0.1 Hz to the crossover. The
   dominant pole already lags 0.2 to 0.35 degrees at 0.1 Hz, so the margin read that much high (62.12
   against 61.79 degrees at tt, vctrl 1.45 V, read off the same AC data against -180 degrees). The sweep
   now starts at 1 mHz, and the bench gives 61.79 degrees.

Open items not printed by CI
   The first whole CI run on a fresh clone ended with both verdicts but never printed signoff/pending,
   so the project's own open rows (those without a colon) stayed out of the CI log. The Makefile's
   signoff target now prints the sign-off CPU time of every configuration and the pending list, and
   fails if the list is missing, before the verdicts.

Kit cell models in Icarus
   Icarus 13 stops on the kit's Verilog cell models ("ifnone with an edge-sensitive path is not
   supported"), so the routed sequencer could not be simulated. The flow script writes a copy into its
   run folder without the specify blocks, with each timing check's delayed signal wired to the pin it
   delays. The gate-level runs of the sequencer benches are therefore zero-delay checks of function and
   reset, and timing rests on the flow's own reports.

Model
-----

Histogram sampling
   With the sequencer's own 99.94 us period, 64261 samples at 1 MHz fall on only 4997 distinct phases of
   the ramp, four or five in a code, and the model's histogram DNL of a ramp with a fixed end point was
   0.18 LSB. The model bench now scales the clock so that 643 periods fill the record exactly
   (189.9988 ns), as a histogram test sets it, which leaves 0.017 LSB with the end point fixed.

Calibration steps in the histogram
   With the loop running, the fine shares move the end point over about 3.5 mV from period to period.
   That scatters the sample phases within a code, and the model's histogram DNL is 0.29 LSB at tt,
   0.38 LSB at slow and 0.35 LSB at fast, against the stretch limit of 0.15 LSB. Four other noise seeds
   at tt gave 0.29 to 0.38 LSB. This is not fixed. A code of 0.88 mV is crossed in about 0.085 us of
   every 1 us, so each code collects about 57 of the samples. With the end point fixed, the coherent
   clock spreads the sample phases evenly and every code gets its count within one sample. A period
   whose end point differs by more than 1/643 of a code (1.4 uV) already breaks that pattern, so with
   the loop running the counts scatter like independent draws, about 7 samples rms, and the worst of
   1022 codes lies 0.3 to 0.45 LSB out. Any loop that shares every period leaves the end point moving by
   far more than 1.4 uV, so the stretch limit of 0.15 LSB is out of reach for this loop with 64261
   samples. The figure is printed and gates nothing.

Histogram floor
   The charging current's noise now rides on every end point of the model, an estimate from .noise of
   the mirror's output current over the 97.3 us ramp on Cr. At tt on schematics it is 0.173 mV rms:
   0.105 mV from the white floor of 151 fA/rtHz (shot noise of 103 nA would give 0.127 mV) and the rest
   from 1/f noise below 1/T, which the model draws afresh every period, so the figure leans to the
   pessimistic side. With the model's own histogram code on 64261 samples over 643 coherent periods at
   tt, seeds 1 to 4, the DNL is 0.018 LSB with the end point fixed, 0.072 to 0.091 LSB with 30 uV rms of
   ramp noise alone, 0.128 to 0.163 LSB with 130 uV and 0.145 to 0.219 LSB with 173 uV. The running loop,
   with its shares and 0.256 mV of comparator noise, gives 0.147 to 0.165 LSB without ramp noise and
   0.165 to 0.235 LSB with it. The ramp's own noise alone therefore puts the floor of this record near the
   stretch limit of 0.15 LSB, whatever the loop does.

Hold after a down share
   The model once took its hold currents from a transient of the bridge slice over the rest of a period,
   1.9 to 3.6 pA at every corner, tt included. That was not leakage. The block decks' rshunt of 10 Tohm
   sits on every node, the inner node of each of Ch's 32 MIMs included, so about 2.9 pA left vctrl at
   tt. The MIMs' 55 mohm series resistors add a numerical drift of 0.35 to 1.2 uV a period that no
   tolerance removes (a plain 20 pF capacitor stays flat), and after a fine down share vctrl loses about
   4 uV in a decaying tail while the fine node settles, which belongs to the share. reltol 1e-6 changed
   the drift by 0.035 uV only. The model now takes both hold currents from operating points of the
   extracted core and bridge without the shunt and without Ch's MIMs: with fine and coarse parked at
   vdda (after an up precharge and in hold) 2.1 to 2.8 fA, and with both at 0 V (after a down
   precharge) 20 fA at tt and 6.6 pA at fast, through the share and gear switches.

Global shunt on the mirror
   The first conductance probe of the core carried the whole-circuit decks' 10 Tohm shunt
   (``rshunt``), which ngspice puts on every node, the cascode's inner nodes included. The mirror's
   output resistance then read about 560 Gohm at tt, against more than 27,000 Gohm without the shunt.
   The model's probe now ties only the bridge nodes through 1 Gohm. The whole-circuit decks keep the
   shunt, which there bows the ramp by about 2 uV of INL.

Drawn blocks
------------

``make sim`` on a fresh clone
   The sim target built the sequencer but not the layout, so on a fresh clone ``make sim`` stopped at
   the missing build/layout/core.gds. Every target that runs signoff now depends on the layout target,
   which builds the GDS of every drawn block.

Shared layout procedures
   The placement and geometry procedures moved from layout/core.tcl into layout/place.tcl, which every
   layout script sources. Each script draws in its own folder under build/layout, because the device
   cells of two scripts share names. The core's GDS was compared with the one from before the move by
   an XOR of every layer and of the labels, with no difference.

vref decoupling
   The whole circuit's vref carried only its 30 fF wire behind the 5 kohm source, while comparator_trip
   loaded it with 1 pF. The strobe kicked out by about 1.6 mV and vref by 11 mV, and the nominal
   endpoint runs tripped 0.492, 0.494 and 0.489 mV above vref at tt, slow and fast (CI run of commit
   6aa53c9). A 1 pF MIM (25.8 um square) on inn inside the comparator takes a kick of 1.88 mV against
   1.78 mV on out at tt (schematic), and the endpoint bench at fast on schematics then tripped 0.021 mV
   above vref, with an end-point error of 5.88 mV against 6.28 mV before. comparator_trip now loads vref
   as the top does, 5 kohm and 30 fF with the MIM inside the comparator. With every block drawn, the
   nominal endpoint runs of the CI run of commit a35ce6f trip 0.101, 0.104 and 0.098 mV above vref at
   tt, slow and fast. vref's source settles in 5.2 ns (5 kohm with 1.03 pF), so no kick survives from one
   strobe to the next. The trip search can only report the middle of its last bracket, 0.078 mV wide,
   and all three corners fell in the same bracket. Searches that condition every test strobe gave a
   trip of 0.067, 0.091 and 0.116 mV after a high decision and 0.024, 0.019 and 0.009 mV after a low one
   at slow, tt and fast, and the comparator alone with ideal inputs showed the same split, so the
   residue was the comparator's memory of its last decision (next note). The kicks on out and vref each
   move the trip by about 0.04 mV and cancel to within 0.005 mV. An ideal bias, an ideal vref and an
   ideal out each left the figure unchanged within that.

Decision memory of the comparator
   At a small input both StrongARM outputs fall to about 1.4 V before they part, so both set inverters
   fired and the set-reset latch's high output began to fall during regeneration. The layout's 1.7 fF
   between hold and setn (and holdb and setp), and 1.74 fF between the latch nodes and the set lines,
   coupled that fall back into the latch, so each decision pushed the next one the other way, by 0.04,
   0.07 and 0.10 mV at slow, tt and fast on the drawn layout against 0.004 mV in the schematic. The
   comparator benches sweep upwards only, so they always decide after a low decision and could not see
   it. The set inverters now switch low (NMOS 1 um, PMOS 0.5 um) and fire only after the latch has
   resolved, and latn's extension is 1.7 um in place of 2 um to centre the trip point again. On the
   re-extracted layout the trip after a high and after a low decision differ by 0.003 to 0.005 mV
   (conditioned searches run on a copy of the tree before the change was committed), and the endpoint
   runs of the CI run of commit da2b112 trip 0.024, 0.026 and 0.021 mV above vref at tt, slow and fast.

Strobe edge and the drawn comparator
   With every block drawn, the endpoint run at tt tripped 0.446 mV below vref, while comparator_trip,
   then strobed through 2 kohm with 2 ns edges, gave -0.154 mV static and -0.143 mV loaded on the same
   extraction. Strobed with 0.3 ns edges through 300 ohm, the extracted comparator tripped at
   -0.524 mV, so the rest was a dynamic offset that grows with the strobe's speed, and the level shifter
   drives the strobe in about a nanosecond. Both comparator benches now strobe through the level
   shifter. Averaging the extracted capacitances side against side showed latp and latn (0.55 mV) and
   drain_p and drain_n (0.16 mV) as the causes. latp's crossing ran beside the strobe gate stub of one
   tail half (0.029 fF more to strobe, about 8 mV per fF), and the reset drain stubs next to the axis ran
   through the crossing. The latch tracks now sit lowest in their channel, the reset stubs end above the
   crossing, and latn's track runs 2 um past its last tap to even out its capacitance to vssa. The
   static trip point is now 0.006 to 0.019 mV over the corners.

First cut of the comparator layout
   The first drawn comparator tripped at 3.6 mV against 0.006 mV on its schematic. About 0.1 fF of
   imbalance between latp and latn moves the trip point by about 0.6 mV. latp and latn now swap tracks
   at the axis, the crossing's wire is counted when the pair's lengths are evened out, the set-reset
   latch's PMOS are mirrored, and the input pair's halves are turned so that every drain strip has the
   same neighbours.

Small switches in the bridge
   The kit's 0.3 um wide devices with their own guard rings break the Metal1 spacing rule, and the
   Metal2 rule on the PMOS, by themselves. The five 0.3 um switches are drawn without a ring, with one
   gate contact and the gate via 0.35 um out, and the substrate and wells get separate ties.

Level shifter bench and its load
   The level_shifter bench loads the shifters with the bridge, which its configuration did not list, so
   ngspice stopped on an unknown subcircuit. signoff/level_shifter.toml now lists the bridge, and the
   bench also drives the core's init switch, the widest gate that a shifter drives.

Rings of the level shifter's output devices
   A guard ring around each output NMOS beside the pull-downs' ring gave contact-bar errors. The output
   NMOS sit about 0.3 um from the pull-downs' ring instead, and the latch-up rule passes.

Gear in reset
   Reset set the coarse state, and gear followed it at once. A reset in the share slot after a coarse
   precharge raised gear while share was still falling and could join the precharged coarse capacitor
   to vctrl. gear is now a register that is low in reset and takes the next coarse state from the first
   clock on, so the cold start's timing is unchanged. The sequencer bench's reset_in_share case fails
   on the previous RTL (gear in reset, and gear rising inside share's 10 ns falling tail).

Layout rules
------------

Space between two wide lines
   The first wide-line count ran KLayout's separation check between the metal and its wide part with
   shielding on. Where the neighbour was wide too, its own edge on the metal layer shielded it, so two
   1 um Metal2 lines 0.23 um apart counted nothing. The check now runs unshielded. The kit's KLayout
   deck (tables metal1 and metaln) misses the same pair, and two wide Metal1 lines 0.21 um apart, while
   it flags a wide and a narrow line at the same space.

Modes
-----

Late pd and hold
   pd and hold pass two flip-flops, so a change in the last two slots of a period reaches the logic
   only after the edge that ends the period. A rule that looked at the synchronised inputs only at that
   edge would have left a late pd running a whole extra period, and a hold falling late would have
   held one period too many. The sequencer acts on them at the edges that end slots 525, 0 and 1, where
   only init is high, so a late change acts one or two clocks into the next period and no precharge or
   share is cut short.

Reset with pd high
   A pd that is high at the release of rst_n is valid in the synchroniser only after two clocks, while
   the first period used to start at the first clock. The sequencer now holds its counters in the reset
   state for those two clocks and then either powers down, with no period and no vreset, or starts
   period 0. Period 0 starts two clocks later than before, and the benches' strobe time moved from
   clock 520 to 522 after the first edge.

Sequencer current in power-down
   With the clock running in power-down, the routed sequencer draws 15.0 uA from dvdd at the typical
   corner against 16.5 uA running, nearly all of it in the flip-flops' clock pins and the clock tree.
   Only a stopped clock brings it down to leakage (0.05 uA at typical and about 0.2 uA at the slow
   library's 125 C). The datasheet asks for the clock to be stopped once sleep is high.

Leakage operating point
   The first leakage deck asked for abstol 1e-17 A. With the extracted core it did not converge, even
   from a converged start, and ngspice fell back to gmin stepping and a transient operating point,
   whose residual conductance read as 1.5 pA at tt (0.75 V times 2e-12 S), a figure with no device
   behind it. In power-down the nets of the unbiased bias lines, converter and mirror hang on leakage
   alone, and at slow no operating point exists for them even at the default tolerances. The bench now
   seeds nodesets from an operating point with a 1 Tohm shunt, gives those nets (none of which is a
   terminal of a device with a dc path to vctrl) a 1 Tohm bleed, takes the current at abstol 1e-15 A and
   fails unless it agrees with the one at 1e-14 A. In hold, where the bleeds are not needed, the figure
   is the same with and without them.

Ramp parked in the power-down leakage deck
   With Cr at 32 MIM units and the longer mirror, the power-down deck at fast (3.6 V, 85 C) failed its
   operating point at abstol 1e-14 A from its nodesets, fell back to gmin and source stepping and a
   transient operating point, and read 48.6 pA and then 1.24 pA, the second being 2e-12 S times vctrl
   on the pair's two gate fingers. Clamping the converter's tail, n1, out1 and ib_conv to the rails in
   the deck changed nothing. The operating point found with more Newton iterations (a diagnosis only)
   showed the slow node: the ramp, which floats in power-down and was parked by 1 Tohm, sat at 0.18 V in
   the seeding operating point with its 1 Tohm shunt and at 1.27 V without it, so the nodesets started
   Newton a volt away. From that solution as nodesets the plain operating point converged at both
   tolerances to 2.747 fA. The deck now parks the ramp by 1 Gohm, which holds it within 5 mV of vinit
   against the picoamperes of leakage on it at fast. The ramp has no dc path to vctrl; the figure is
   2.743 fA with the ramp at 0.255 V, 4 aA from the one with the ramp at 1.27 V. The leakage bench of
   ``signoff sim`` at fast, typical and slow on the extracted core then gives 2.74, 2.16 and 2.27 fA in
   power-down with no fallback.

Probe of the settled vctrl
   The operating-point probe holds the ramp at 0.75 V and sweeps vctrl with the core, the bias and the
   buffer only. Without the bridge, fine and coarse had no dc path and the matrix was singular, so the
   probe ties them to ground through 1 Gohm, as the model's conductance probe does.

Agreement preset on the trip point
   With the hold leakage taken from an operating point (a few femtoamperes in place of the transient's
   2 to 3 pA), the agreement run's two fine up steps from its preset landed the third end point within
   0.01 mV of the trip point. The transistors decided up and the model, with its comparator noise drawn,
   decided down, and the difference read 0.63 mV at tt. The preset now lies two and a half fine up steps
   below the trip point, so no end point lands on it, and the model runs without comparator noise
   beside the silent transient. The CI run of commit da2b112 gives 0.029 to 0.049 mV over the corners.

Sampling edge at the strobe
   ``make switched-load`` on commit fd11d4c at the 250 ns phase put the ADC's hold edge 10 ns before
   the first strobe. That decision came out low with the end point 4.2 mV above vref, so the second end
   point rose to 5.45 mV before the loop turned, against 4.09 to 4.10 mV at the other phases. The rows
   hold with the static load, and the record stays within 8 mV. The two-clock start moved every strobe
   by 380 ns against the sampling clock, which is why the earlier record, at the same four phases, did
   not show it. A histogram test whose sampling clock lands within a few ns of the strobe can see
   a wrong decision where the two coincide.

Ramp noise
----------

Sources of the charging current's noise
   ngspice's per-device noise summary does not add up with the kit's models, so the sources were found
   by scaling one device or matched group at a time (w and l both doubled, which keeps its operating
   point and quarters its flicker noise) and rerunning the model bench's .noise deck on the schematic
   core of commit 39740ef, whose estimate was 0.172/0.164/0.182 mV rms at tt/slow/fast. End-point noise
   in mV rms with the device scaled:

   .. list-table::
      :header-rows: 1

      * - Scaled
        - tt
        - slow
        - fast
      * - none
        - 0.1718
        - 0.1644
        - 0.1817
      * - mirror output unit
        - 0.1350
        - 0.1239
        - 0.1496
      * - op-amp input pair
        - 0.1689
        - 0.1625
        - 0.1770
      * - op-amp loads
        - 0.1688
        - 0.1626
        - 0.1765
      * - resistor
        - 0.1707
        - 0.1633
        - 0.1805
      * - mirror input units
        - 0.1709
        - 0.1635
        - 0.1807

   The cascodes, the cascode bias, the mirror's bias diode, the op-amp's second stage, tail and bias,
   the follower, the steering switches and the bias block's reference and copies each moved the
   figure by less than 0.0002 mV. The single output unit, in moderate inversion, gave about three
   quarters of the flicker power and most of the white floor (about 0.65 of the output current's shot
   noise), and the resistor's own noise was about 1% of the floor.

Shape of the mirror units
   Twice Cr with two output units of the old 4 um by 8 um shape gave 0.133/0.126/0.144 mV, still above
   0.10 mV at fast, because the flicker part barely fell. Longer and narrower units did better at fast
   (0.144 mV at 4/8, 0.120 at 8/16, 0.104 at 4/32, 0.100 at 2/32 and 0.095 at 2/48, w/l in um), since
   strong inversion lowers the white noise per ampere and the flicker noise falls with the gate area.
   Every mirror unit is now 2 um by 32 um, and the op-amp's pair (8/4) and loads (2/8), which then
   gave most of what was left at fast, were enlarged too. The model bench on the extracted core, in
   the CI run of commit 3da15f6, gives 0.073, 0.066 and 0.083 mV at tt, slow and fast.

Converter margin with the larger pair
   The larger input pair and longer loads added capacitance at the op-amp's first stage, and the
   converter's phase margin fell to about 56 degrees with the 0.5 pF Miller capacitor. A 0.73 pF
   capacitor brings it back to 60.5 degrees or more at every corner with the extracted wire loads
   (converter_loop).

Init residue on twice Cr
   Four init clocks through the 5 kohm vinit source are only about seven time constants of the 20 pF
   Cr, so every ramp starts 0.4 to 1.5 mV above vinit, following the last end point. The loop trims the
   constant part out, but the model started every ramp at vinit, and the agreement row rose from
   0.05 mV to 0.24 to 0.73 mV. The model's ramp probes now start from vref, as after a period, and end
   init after four clocks, and the model carries the share left (init_residue, about 6.5e-4 at tt).
   The agreement bench at tt then gives 0.051 mV.

Closed-loop peaking of the drawn core
   The core_loop row, new with this work, found 2.65/1.64/3.68 dB of peaking at tt/slow/fast on the
   extracted core of commit 39740ef, all at vctrl 1.45 V. The converter's own response (v(src) against
   vctrl) showed none, and the converter_loop bench holds the mirror's input with a source, so the
   peaking was the mirror's cascoded diode, a local loop from the input node through the units' gates,
   midin and the input cascodes back to the input node. The long units of the quieter mirror put far
   more gate capacitance on the input node, which damps that loop, and the response now rolls off near
   440 kHz with no peaking at any corner. The bench's first search for the peak ran to the point where
   the response had fallen 20 dB, and the extraction's feedthrough from vctrl, which rises above
   10 MHz, kept it from ever falling that far. The search now ends where the response first falls by
   3 dB, below which any peak of the loop must lie.

Guard rings of the mirror arrays
   Abutting the 2 um wide mirror units against the 4 um wide cascodes merged guard rings whose contact
   bars did not line up, and the kit's DRC reported CntB.a1, CntB.b, CntB.b2 and CntB.h1. A 1.5 um gap
   gives each array its own rings.

Buffer and bias layouts
-----------------------

Bias copies above ibias
   The copies (2 um by 5 um) carried 1.8 to 2.8% more than ibias over the corners, against the 2% row,
   because each copy's drain sits 1.9 to 3.0 V up under its block's PMOS diode while the reference
   diode's drain sits at its own gate voltage, 0.73 to 0.89 V. The reference and the copies are now
   10 um long, which gives 0.66 to 1.09% on the extraction (bias.toml).

vdda pin of the bias
   LVS refused the first bias layout, because the schematic keeps vdda as a port with nothing on it.
   The layout carries a labelled metal4 stub for vdda at the top edge, so the top can connect it and
   LVS matches all nine ports.

Comparator bench fed from the bias
   The comparator's own bench now feeds ib from the bias block, with ibias from a PMOS copy on the
   bench's own rail. ``make crossings`` on commit 14e1d59 stopped that bench with a step too small at
   the copy's diode node, at the strobe edges of the fine sweep, in both crossing corners with ff MOS
   at 3.0 V and 85 C. An ideal source into ibias ran, as did a 1 Mohm resistor between the diode and
   the copy's gate, while 1 pF on the diode node and longer bench devices stalled as before, so the
   kick that the strobe leaves on ibias, coupled through the copy's gate-drain capacitance into the
   diode node, is what stopped the step. The bench's copy now has the filtered gate.

Stubs at the buffer's input pair
   The first placement of the input pair put the metal2 stub from an inp gate 0.1 um from a driver gate
   stub rising from the row below, and the layout script stopped on the conflict. The pair moved 0.3 um
   right, which clears every stub of the row below by at least 0.21 um.

Behavioural view
----------------

Carriage return in the parameters parser
   Icarus 13 reads ``"\r"`` in a string literal as the letter r (114), though it knows ``"\v"``, so
   the view's blank test stripped a leading r from every name and ramp_time was refused as amp_time.
   The test now compares with the byte 13.

Ramp start in the test's samples
   The test first took the model's out from output_wave() at init_time into each period, and the
   period's start plus init_time, less the period's start, rounded below init_time. output_wave() then
   returned vinit instead of the ramp's start with its init residue, 0.22 mV lower in period 1. The test
   now evaluates output_wave()'s ramp with ramp_shape() at the sampled fractions.

Leakage at the start of hold
   A case with leak_up_current at 15 pA and leak_down_current at -10 pA agreed with the model within
   1 uV up to hold, then differed by 0.16 mV at the first held period and took another decision in the
   next one. The model keeps the last share's leakage current until the first held ramp, while the
   sequencer raises pre_up from the start of a held period. The view follows the sequencer, so that case
   is compared only up to the first held period, and the enlarged case that runs through hold has equal
   currents.

Garbled value tied to the parameters file's digits
   The test case that writes nan for slope replaced the text "slope: 1.34102338", so when the parameters
   file was written again from the model bench on commit 54cedbe, with other digits, the case failed on
   its own setup. It now replaces whatever value follows "slope:".

Run time of the view's test
   With out redrawn every 10 ns, the test's schedule of about 150 periods took 17 s of Icarus per case,
   almost all of it in the ramp's steps. The test redraws out once a clock, which takes about 1 s and
   leaves every end point unchanged, since the end point is drawn at the fall of step.

Macro
-----

Fine run between the bridge and the core
   The top level carried a 0.5 fF estimate on fine, and the bridge bench a 0.5 fF run, for the join of
   the bridge and the core. In the drawn macro the bridge's fine port lands on the core's where the two
   cells abut, and fine holds 1.86 fF in the macro's capacitance-only extraction against 0.93 fF in the
   bridge's and 0.95 fF in the core's, so the join adds nothing (the extractions of ``make wires`` before
   the change below). With the run taken out, the bridge bench's fine ratio on the extracted bridge fell
   to 579 ppm at tt, under the row's 582 ppm (``signoff sim signoff/bridge.toml bridge --corner tt`` on
   the uncommitted tree before commit 54cedbe). Cf went from 2.43 to 2.49 um square, which gave 602 ppm
   at tt in the same way, and 594 to 610 ppm over the three corners in the CI run of commit a4ef2e0. The
   top lost its estimate on fine.

TopMetal1 at the fine join
   Cf's centre moved 0.03 um down with its size, while the bridge's fine port line stayed at Cf's old
   centre. Each block passed DRC alone, but in the macro the two TopMetal1 lines met with a step, and the
   kit's DRC reported TM1.a (1.64 um minimum width) at the join. The bridge's port line now sits at Cf's
   new centre, -3.845 um, and the macro passes DRC.

Wire estimates against the drawn macro
   ``make wires`` compared the 14 estimates of ip/pendant_ramp.sp with the macro's capacitance-only
   extraction (a run on the uncommitted tree before commit 54cedbe; doc/wires.rst records the run on
   54cedbe, with the corrected estimates), each as
   the capacitance that touches the net in the macro less what the blocks' extractions hold on its
   ports. Ten were off by more than a factor of 2: vref and vinit carried 30 fF against about 1 fF, as
   their pins sit beside the comparator's and the core's ports; out 40 fF against 18 fF; sleepb,
   ib_conv, ib_mirror and ib_buf 20, 10, 10 and 15 fF against 34 to 48 fF, as those lines cross the
   macro from the bias; coarse and vctrl 0.5 fF against 0.14 and 1.98 fF; and fine 0.5 fF where nothing
   is drawn. Each now carries its drawn wire rounded up, and fine none. The block benches that copy the
   top's wires took the same values: the bias, comparator, core_loop and buffer_extracted benches on the
   bias lines, comparator_trip and the comparator noise deck on out and vref, and the bridge bench on
   its runs. The whole circuit's end point at tt, on the extracted blocks with the schematic buffer, moved
   from 4.143 mV in the CI run of commit 3da15f6 to 4.140 mV in the CI run of commit a4ef2e0.

Pin use in the LEF
   The first LEF gave no pin a direction or a use, so a router would take vdda, vssa and dvdd for
   signals. The pin labels now carry them (analog, signal, power and ground). vssa's label first shared
   its box with vdda's, and Magic gave vdda both settings and vssa none; the label moved 4 um up.
