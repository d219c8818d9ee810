Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases
through it by hand and reported the faults below, each with the case that fails. A second reading of
the plan and the specification added findings 8 to 11. Findings 12 to 19 came from the review of the
first built circuit and its CI run, and of the plan's Verification, Layout, Model, Logic and Planted
faults sections. Findings 20 to 24 came from a review of two later changes by a reader who had no part
in them: thick-oxide buffers in place of the kit's buffer cells on the sequencer outputs, and Cf and
Cc moved from beside Ch to the core's left edge. Findings 25 to 27 came from the model's block
simulations and its recorded sweep (doc/model_sweep.rst), not from a reviewer. Findings 28 to 33 came
from the review of the signed-off design and of the plan's steps beyond the specification (every block
drawn, power-down, the drawn top and mismatch statistics). Findings 34 to 41 came from the review of the
drawn decision path and of the plan for the power-down and hold modes, the ramp's noise and the macro.
Findings 42 to 52 came from the runs that built the quieter ramp and drew the buffer and the bias.
Findings 53 to 61 came from the runs that drew the macro and built its behavioural view.
Each row gives the fix that was built, or the
reason why none was, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - At fast with the current 35% high, a gear change at a fixed period leaves a coarse residue of
       about 100 mV, which the fine gear removes at 1 mV a period, well after period 128.
     - Breaks calibration from reset
     - Coarse gear lasts until the first low decision at or after period 64, and period 72 at the
       latest. vreset holds Ch on vinit for the first period, so the coarse walk starts below every
       settled value. Both are in rtl/sequencer.sv.
     - The model rows at every corner and a sequencer bench case with the decision still high at
       period 64. Neither is built yet, and both are listed in signoff/pending.
   * - 2
     - At slow (ss, 3.0 V, -20 C) with vctrl at 1.75 V the follower gate needs about 2.9 V, above
       the op-amp's ceiling, so the converter loop rails.
     - Breaks converter phase margin
     - R = 0.90 Mohm, settled vctrl 0.74 V, and a converter range of 0.25 to 1.45 V. The op-amp's
       output distance to vdda is printed beside the phase margin.
     - converter_loop at 0.25, 0.74 and 1.45 V at every corner, with the converter_headroom row.
   * - 3
     - The StrongARM's kickback of about 60 fC lands on the buffer output (1 pF) and hardly on vref,
       so the loop holds the end point tens of mV high.
     - Breaks every end-point row
     - A static PMOS-input preamplifier of gain about 6 carries the offset-setting pair ahead of a
       small StrongARM.
     - comparator_trip, with the comparator_kickback row (trip point within 0.5 mV of the static
       offset). The run with the switched ADC load at four strobe phases is not built yet.
   * - 4
     - A preset two up steps high with a fine ratio of 1e-3 leaves 0.2 mV of margin at typical.
     - Costs the margin of endpoint_typical
     - Ch 20 pF and Cf 12 fF (ratio 0.6e-3). The bench presets on the up side, which is the worse
       side.
     - endpoint_typical, endpoint_corners and endpoint_mismatch.
   * - 5
     - After a warm start held 58 ms at fast the end point is 79 mV off, and a ready after 64 fine
       periods comes too early.
     - Breaks the warm mode
     - After a warm start, ready waits for two decision reversals in fine gear and at least 8
       periods. This is in rtl/sequencer.sv.
     - An Icarus bench started 100 mV high and 100 mV low. Not built yet, listed in signoff/pending.
   * - 6
     - A bisection trim of 12 one-period probes makes each endpoint run 18 periods and misses the
       CI time aim.
     - Misses the 30-minute aim
     - The trim is a secant over two one-period probes.
     - Each endpoint run prints its probe count and the CPU time of each simulation, and CI prints
       each configuration's wall and CPU time. The last CI run took 187 CPU-minutes, over the 150
       aimed at, and stands in signoff/pending.
   * - 7
     - The INL line for the mirror's output resistance assumed 30 uV, while 25 Gohm gives 39 uV.
     - Costs margin
     - The mirror's output resistance must be at least 50 Gohm (20 uV).
     - core_ramp prints the output resistance, and inl runs at every corner on the schematic.
   * - 8
     - The six-period run starts two up steps high, so every decision is high and pre_up never
       fires. A stuck decision or a dead share path passes every row.
     - Hides a dead loop
     - The model agreement run must start two up steps below the trip point, and fail unless both
       decisions occur within the six periods and vctrl moves the right way after each.
     - model_agreement, not built yet and listed in signoff/pending.
   * - 9
     - A trim to vref hides the comparator's offset, so a sample whose comparator trips 30 mV low
       still passes the mismatch row.
     - Hides offset under mismatch
     - Each run is trimmed to its own comparator's strobed trip point, and its error is still
       measured against vref.
     - endpoint_mismatch and every endpoint run. Each run first sweeps vinit past its own
       comparator's trip point with the Init switch closed, then trims to that point.
   * - 10
     - No transistor run starts from reset, so a dead vreset path or a dead coarse path passes.
     - Hides a dead start-up path
     - A short cold-start run at each corner with Ch preset to vdda must check vctrl after vreset,
       after one coarse up share and after one coarse down share.
     - cold_start at every corner, with the rows cold_start_vreset, cold_start_coarse_up and
       cold_start_coarse_down.
   * - 11
     - The inl bench uses the schematic core, so layout coupling in the core is never seen at the
       buffer output.
     - Hides layout INL
     - The inl bench must take the core's extracted netlist at the same corner once the core is
       drawn, and fail if it is missing or older than the layout.
     - inl, which simulates the core's capacitance-only extraction through the core's layout key in
       signoff/pendant_ramp.toml. signoff extracts the GDS that ``make layout`` builds in the same run.
   * - 12
     - Whole-circuit runs stalled with "timestep too small" near a logic edge or fell back to a
       transient operating point, and were repeated with other solver options. The tt figure came
       from trapezoidal integration, whose supply current rings by 1.4 uA.
     - Breaks every long run, and figures depend on the options that converged
     - The repeats are gone: every run uses one set of options with a 20 ns step limit, and a run
       that stalls fails its bench. Thick-oxide inverters on dvdd take the place of the kit's buffer
       cells, the sequencer outputs ramp in 20 ns into a routed source impedance, and the trip sweep's
       strobe reaches the circuit through the same dac_bridge as the loop's. The solver's reason for
       the stalls was not found (doc/design_notes.rst, Runs that stall).
     - The whole CI run, in which a stalled run fails its row, and make calibrate (130 periods from
       reset at tt, doc/calibrate.md).
   * - 13
     - ngspice lowercases the d_cosim path, so in a checkout under a folder with a capital letter
       every whole-circuit run waited at zero CPU.
     - Breaks use in a home folder and can time CI out
     - The compiled sequencer is copied into each run folder under a lower-case name and named
       relative to it. A missing or garbled file fails before ngspice starts.
     - tests/test_cosim.py runs the sequencer alone through d_cosim in a folder with capitals, and CI
       runs from a clone in such a folder.
   * - 14
     - The INL figure moved between 6 and 27 uV with the solver options.
     - Hides the floor that the extracted core is judged against
     - One set of options. inl at tt was run with the deck's step limit and with half of it, and the
       figures are recorded in doc/design_notes.rst.
     - inl at every corner, on the extracted core.
   * - 15
     - Any run with a pre_up edge was at risk once repeats were removed (a low decision, the cold
       start, a trim probe that lands low).
     - Voids the model, start-up and end-point rows
     - The level_shifter bench drives its real load (both precharge PMOS, fine and coarse swinging)
       through the sequencer's edge and source impedance. Trim probes stop 60 ns after their strobe,
       before the precharge slot.
     - level_shifter at every corner, cold_start (coarse up and down shares), and the endpoint runs.
   * - 16
     - One model bench that also runs the six-period transistor run lets a transistor failure void
       every model row, and hides the planted gear fault behind a crash.
     - Hides the model's planted fault
     - The model and agreement benches are separate, and the gear fault is aimed at the model bench.
     - Not built yet, listed in signoff/pending with the model.
   * - 17
     - A logic bench whose decision is fixed from slot 516 cannot see a sequencer that reads the
       decision at the strobe's rising edge.
     - Hides the planted logic fault
     - The bench must model the comparator as a latch that holds the previous result until a fixed
       delay after the strobe, and check each precharge against the same period's end point.
     - Not built yet, listed in signoff/pending with the sequencer bench.
   * - 18
     - .noise of the StrongARM pair has no operating point, so the noise estimate is the
       preamplifier's alone and can read 20 to 40% low.
     - Understates the model's comparator noise
     - The pair's part must come from a biased replica divided by the preamplifier's gain, printed
       beside the preamplifier's part as an estimate.
     - Not built yet, listed in signoff/pending with the model.
   * - 19
     - Unused ports (the comparator's strobeb, the core's initb, the bridge's pre_dnb, shareb, gearb
       and vresetb) would reach LVS, stray files sat in the root, and CI stopped where apt could have
       installed a tool.
     - Loose ends before LVS
     - The ports were removed. .ci/run installs from apt what apt serves and fails at once, naming
       the tool, where Magic, Netgen, KLayout, its Python module or ngspice's co-simulation library
       is missing.
     - LVS of the core in signoff/core.toml, and CI.
   * - 20
     - With Cf drawn 2.53 um square at the core's edge, the extracted fine node and the bridge's
       switches give 634 to 651 ppm against the planned 600 ppm, so the fine up step reaches 3.23 mV
       at fast (plan 3.0 mV) and the end-point budget grows by 0.25 mV at tt and 0.46 mV at fast.
     - Costs margin
     - Cf is drawn 2.43 um square, which gives 596 to 603 ppm.
     - bridge at every corner, with the drawn sizes and the extraction's loads.
   * - 21
     - The endpoint bench presets two up steps with the planned ratio, so against 646 ppm its preset
       is 1.86 real steps and the rows run up to 0.46 mV easier than the worst start.
     - Costs margin, hidden by the bench
     - Fixed with finding 20, since the drawn ratio now lies within 0.6% of the planned one. The
       preset is not yet checked against two measured up steps.
     - endpoint at every corner and under mismatch.
   * - 22
     - The bridge bench still stood in for the first core (Cf and Cc sized up for the old wire
       estimates), so it read 613 ppm where the drawn core gives 641 ppm.
     - Would feed the model a step 5% small
     - The bench carries Cf and Cc as drawn and the core's extracted wiring on fine, coarse and vctrl.
     - bridge at every corner.
   * - 23
     - The plan still names the kit's buffer cell on each sequencer output and allows thin-oxide
       devices only there, while the top level now uses thick-oxide buffers.
     - Decides what gets built
     - The README and doc/design_notes.rst describe the buffers (logic_buffer in ip/pendant_ramp.sp).
       The plan's text is outside the project and keeps the old wording.
     - None in CI. Checked by reading.
   * - 24
     - The level_shifter bench copies the buffer's devices inline instead of instantiating the top's
       buffer, and times the shifter from the buffer's output, so no bench reports the buffer's own
       6.4 to 7.4 ns at slow.
     - Drift risk
     - Not changed. The review measured buffer plus shifter at 7.7 to 10.3 ns at slow against the
       190 ns slots, and non-overlap gaps of at least 187 ns.
     - level_shifter at every corner, for the shifter alone.
   * - 25
     - The plan holds that offsets up to 4.5 mV leave the 8 mV window by period 80. In the model sweep
       at tt (extracted core), an added comparator offset of +4.5 mV with the charging current 20 to
       35% high keeps the end point outside 8 mV until periods 925 to 1018 in 12 of 135 combinations,
       because the larger fine up step, the offset and the noise add up past 8 mV.
     - Outside the rows. The 8 mV limit holds at typical without mismatch, where the comparator's
       offset is 0.5 mV, and under mismatch the limit is 15 mV, which every combination enters by
       period 71.
     - None. The plan's sentence is outside the project and keeps its wording.
     - make model-sweep, recorded in doc/model_sweep.rst.
   * - 26
     - The endpoint bench presets two fine up steps with the planned 600 ppm, while the model bench
       measures 584 to 600 ppm in the loop's own wiring, so the preset can lie up to 2.7% beyond two
       real steps.
     - Makes the rows slightly harder, never easier
     - Not changed.
     - model bench at every corner, which prints both fine ratios.
   * - 27
     - With the loop running, the histogram DNL of 64261 samples scatters like independent draws
       (about 0.13 LSB rms a code), so its worst code lies near 0.3 to 0.45 LSB against the stretch
       limit of 0.15 LSB.
     - Stretch row, gates nothing
     - None for a loop that shares every period (doc/design_notes.rst, Calibration steps in the
       histogram).
     - model bench at every corner, which prints dnl_lsb.
   * - 28
     - A layout key for the buffer in signoff/pendant_ramp.toml would move buffer_phase_margin and every
       whole-circuit row onto the buffer's extraction, while the specification judges the margin on the
       schematic and the core's extraction with the buffer as schematic.
     - The specification's row would no longer be judged
     - The buffer is not drawn, and it keeps no layout key in signoff/pendant_ramp.toml. Its own
       configuration waits for its layout.
     - buffer_phase_margin on the schematic in signoff/pendant_ramp.toml.
   * - 29
     - A power-down current row would fail by construction, because every whole-circuit deck feeds
       ibias from vdda, and the sequencer's dvdd current is never simulated.
     - A planned row that cannot pass
     - Not built yet. The power-down mode is a later step of the plan, and no power-down row stands in
       the configurations.
     - None yet.
   * - 30
     - Reset sets coarse, so gear rose at once. A reset in the share slot after a coarse precharge
       raised gear on the level shifter's fast edge while share fell on its slow one, and the coarse
       capacitor could move vctrl by up to 46 mV, which a warm restart then carries.
     - Breaks the warm restart
     - gear is now a registered output that is low in reset and follows the coarse state from the first
       clock after it (rtl/sequencer.sv). The power-down half of the finding waits for the power-down
       mode.
     - sequencer bench case reset_in_share, which resets in the share slot of a fine period and fails if
       gear rises while share, with a 10 ns falling tail, is high. The previous RTL fails it. The reset
       test and the flow ran again.
   * - 31
     - The bridge bench's ratio included the schematic's 1 fF wire estimate on fine, and the run between
       the bridge and the core's fine port lay in neither block's extraction.
     - Costs the fine step's calibration
     - The bridge is drawn with its switches at the fine and coarse ports and 0.93 fF of extracted wire
       on fine. The top level carries a 0.5 fF estimate for each run between the bridge and the core.
       With the core's extracted loads the fine ratio is 597 to 613 ppm over the corners, so Cf was not
       sized again.
     - bridge_fine_ratio in signoff/bridge.toml, 582 to 618 ppm at every corner on the extraction.
   * - 32
     - A hold mode could not meet the DNL row, because of the hold currents' drift and of the charging
       current's noise, about 130 uV rms on every end point, which the model did not hold.
     - A planned mode that would not deliver
     - The hold mode is not built. The model adds the charging current's noise, an estimate from .noise
       of the mirror's output current integrated over the ramp, printed beside the comparator's noise.
       The histogram figure carries it (doc/design_notes.rst, Histogram floor).
     - model bench at every corner, which prints both noise estimates and dnl_lsb.
   * - 33
     - comparator_trip decoupled vref with 1 pF, while the top has only a 30 fF wire on vref. The nominal
       endpoint runs tripped 0.49 mV above vref at every corner, and the kickback row read 20 times low.
     - Half a millivolt of every end-point budget spent unseen
     - A 1 pF MIM on inn inside the comparator, drawn beside its input pair, takes a kick of 1.62 mV
       against 1.58 mV on out at tt. comparator_trip loads vref exactly as the top does (5 kohm and the
       30 fF wire), and both comparator benches strobe through the top's level shifter. The trip offset
       before and after is in doc/design_notes.rst (vref decoupling).
     - comparator_kickback, comparator_static_trip and the endpoint runs' trip_offset_mv.
   * - 34
     - A release of pd always restarted warm. After a pd held through rst_n or raised in coarse gear, Ch sits
       at vinit or part-way, and a warm restart climbs in fine steps of 0.06% of (vdda - vctrl), 184 periods
       at fast and up to 886 at slow with the current 35% low.
     - Calibration 1.4 to 7 times too long, wake row missed
     - After pd, the loop restarts warm only if ready was high when pd took effect or the warm strap was
       read high at reset, and otherwise as after reset (vreset, coarse gear, ready at period 128).
     - sequencer_bench cases pd_from_reset, pd_coarse in nine slots and pd_fine (cold restarts), pd_ready
       in nine slots and pd_warm_strap (warm restarts); wake_end_point and wake_ready.
   * - 35
     - In power-down the park at src cannot act, so fine and coarse drift to the rails, and at fast the
       bridge then draws 6.6 pA from vctrl, 0.55 mV of end point a millisecond.
     - Wake row missed after a long power-down at 85 C
     - pre_up stays high in power-down and in hold, so fine and coarse sit at vdda and every switch on
       vctrl has vctrl itself on its low side. The datasheet gives the longest power-down after which a
       warm restart meets the window.
     - vctrl_leak_hold and vctrl_leak_pd at every corner (2.15 to 2.77 fA at tt, slow and fast in the CI
       run of commit da2b112, extracted core and bridge).
   * - 36
     - With pd raised at clock 100 and the clock stopped 10 us later, the sequencer froze with step high,
       the ramp ran towards the rail and the IP kept drawing about 20 uA.
     - pd does nothing and out leaves its range
     - sleep is a sequencer output, and the datasheet requires the clock to run until sleep is high and
       again before pd falls.
     - sequencer_bench case clock_stopped, which stops the clock when sleep rises and checks every output
       for 20 us.
   * - 37
     - pd high at reset took effect only at the end of period 0, so the power-down bench would have seen a
       running IP (about 20 uA) and the buffer driving against the out-leakage source.
     - Two rows fail by construction, and every reset with pd high puts a ramp on the ADC input
     - pd high at the release of rst_n keeps the IP in power-down with no period and no vreset. The
       sequencer waits two clocks for its synchroniser before it starts period 0 or powers down.
     - sequencer_reset and sequencer_bench (pd_from_reset, reset_in_pd); pd_current and pd_out_leakage.
   * - 38
     - Budget lines that did not hold: 0.1 pA of hold leakage moves the end point by 0.54 mV at fast, the
       converter resistor's noise reaches Cr divided by the mirror ratio, and the CI time at 6.4 busy cores
       is about 25 minutes, not 20.
     - Wrong targets for the noise work and for CI time
     - Drift figures corrected in the plan; the noise work doubles Cr with the mirror's output current;
       the CI budget counts 162 CPU-minutes.
     - The model bench's noise estimate and the CPU time that CI prints for every configuration.
   * - 39
     - The model's hold leakage was not leakage. The bridge_hold transient gave 1.9 to 3.6 pA at every
       corner, tt included, while an operating point of the extracted bridge with every switch off drew
       19 fA at tt and 1.4 fA at slow.
     - The model's drift between shares, and the held record, rested on a simulation artefact
     - The transient figure was the block decks' 10 Tohm shunt on vctrl and on the inner nodes of Ch's
       MIMs, with a numerical drift of the MIMs' series resistors and a settling tail after a down share
       (doc/design_notes.rst, Hold after a down share). The model's hold currents now come from operating
       points of the extracted core and bridge, without the shunt and without Ch's MIMs.
     - vctrl_leak_hold and vctrl_leak_pd at every corner; the model bench prints both currents it uses.
   * - 40
     - A steady drift ruins a held record more than noise does. With the loop held and no ramp noise the
       model gave 0.018 LSB with no leakage and 0.29 to 0.31 LSB with 0.1 pA, because neighbours in the
       interleave are far apart in time.
     - A hold mode with picoampere leakage misses the stretch row
     - The leakage out of vctrl in hold must stay under 20 fA at every corner, and the model takes it from
       the operating point of the extracted core and bridge. The held record follows the datasheet's test
       procedure.
     - vctrl_leak_hold; the model bench's dnl_lsb (held) beside dnl_running_lsb.
   * - 41
     - A design note blamed the trip residue on a kick left on vref by the trip search's strobe, with vref's
       time constant given as about 5 us, while 5 kohm with 1.03 pF is 5.2 ns. About 0.07 mV of the
       0.10 mV trip offset was untraced.
     - The residue's cause was unknown
     - Runs traced it to the comparator's memory of its last decision on the drawn layout (0.04 to
       0.10 mV between the trip after a high and after a low decision), through the set-reset latch's
       coupling into the latch. The set inverters now switch low, and the note is corrected
       (doc/design_notes.rst, vref decoupling and Decision memory of the comparator).
     - trip_offset_mv of the endpoint runs at every corner; comparator_static_trip.
   * - 42
     - The drawn core of commit 39740ef peaks by 2.65/1.64/3.68 dB (tt/slow/fast) from vctrl to the
       mirror's output current at vctrl 1.45 V, while converter_loop gives 61 degrees of margin.
     - The ramp's current rings after a share, unseen by any row
     - The mirror's cascoded diode is a local loop that converter_loop, with the mirror's input held by a
       source, cannot see. The quieter mirror's long units damp it (design note Closed-loop peaking of
       the drawn core).
     - core_loop_peaking in signoff/core.toml, on the extraction at every corner.
   * - 43
     - Twice Cr with two output units of the old shape leaves 0.144 mV of ramp noise at fast.
     - Misses the 0.10 mV target, so the held DNL misses at fast
     - Every mirror unit 2 um by 32 um, a larger op-amp pair and loads (design notes Sources of the
       charging current's noise, Shape of the mirror units).
     - ramp_noise in signoff/pendant_ramp.toml, at every corner.
   * - 44
     - The larger op-amp pair costs the converter about 5 degrees, to about 56 degrees with 0.5 pF.
     - Thin converter margin
     - Miller capacitor 0.73 pF.
     - converter_phase_margin at every corner.
   * - 45
     - With twice Cr the ramp starts 0.4 to 1.5 mV above vinit, which the model did not know; agreement
       rose to 0.73 mV.
     - Model and transistors disagree
     - init_residue in the model, from probes that start at vref.
     - model_agreement at every corner; tests of the residue in tests/test_model.py.
   * - 46
     - Abutted guard rings of unequal width in the core's mirror arrays.
     - DRC errors
     - A 1.5 um gap between the unit and cascode arrays.
     - The kit's DRC in signoff/core.toml.
   * - 47
     - The bias copies carry 1.8 to 2.8% more than ibias.
     - Misses the bias's own 2% row
     - Reference and copies 10 um long.
     - bias_copy_error in signoff/bias.toml, at every corner.
   * - 48
     - The bias schematic keeps vdda as a port with nothing on it.
     - LVS fails
     - A labelled vdda stub on the layout's top edge.
     - LVS in signoff/bias.toml.
   * - 49
     - An inp gate stub 0.1 um from a driver gate stub in the buffer's first placement.
     - The layout script stops
     - The pair moved 0.3 um right; every script stops on a stub conflict except the comparator's, which
       prints it.
     - The buffer's build and its DRC in signoff/buffer.toml.
   * - 50
     - The core_loop bench's first search for the peak ran to a 20 dB fall, which the extraction's
       feedthrough from vctrl never lets the response reach.
     - The row cannot be measured
     - The search ends at the first 3 dB fall.
     - core_loop_peaking, which fails when no fall is found.
   * - 51
     - The comparator bench fed from the bias stalls at strobe edges at ff, 3.0 V and 85 C, at the
       bench's PMOS ibias source.
     - The bench cannot run at two crossing corners
     - The bench copy's gate is filtered by 1 Mohm.
     - ``make crossings`` (doc/crossings.rst); comparator_static_trip at every sign-off corner.
   * - 52
     - With Cr at 32 MIM units and the longer mirror, the power-down leakage deck at fast did not
       converge: the floating ramp, parked by 1 Tohm, sat at 0.18 V in the seeding operating point and
       at 1.27 V in the real one, and the fallback read 1.24 pA, which is gmin times vctrl.
     - vctrl_leak_pd has no value at fast
     - The bench parks the ramp by 1 Gohm, within 5 mV of vinit at fast; the ramp has no dc path to
       vctrl, and the figure moved by 4 aA.
     - vctrl_leak_hold and vctrl_leak_pd at every sign-off corner.
   * - 53
     - The drawn macro has no run on fine, where the top and the bridge bench carried 0.5 fF; without it
       the bridge's fine ratio was 579 ppm at tt.
     - Misses bridge_fine_ratio (582 to 618 ppm) in the drawn circuit
     - Cf 2.49 um square in place of 2.43 um; the top's estimate on fine and the bench's run are gone.
     - bridge_fine_ratio in signoff/bridge.toml at every corner; ``make wires`` (doc/wires.rst).
   * - 54
     - The bridge's fine port line stayed at Cf's old centre when Cf grew, and the two TopMetal1 lines
       met with a step.
     - DRC error (TM1.a) in the macro, with both blocks clean alone
     - The bridge's port line at Cf's new centre.
     - The kit's DRC in signoff/macro.toml and signoff/bridge.toml.
   * - 55
     - Ten of the top's 14 wire estimates were off from the drawn macro by more than a factor of 2, vref
       and vinit 30 times too large, the bias lines and sleepb 2 to 4 times too small.
     - The schematic top's rows and the block benches loaded their blocks unlike the drawn circuit
     - Every estimate is the drawn wire rounded up, and the block benches copy them.
     - ``make wires`` outside CI (doc/wires.rst); the rows of signoff/pendant_ramp.toml and the blocks'.
   * - 56
     - The LEF gave no pin a direction or a use, and vssa's label shared its box with vdda's.
     - A router would take the rails for signals
     - Each pin label carries its direction and use; vssa's label stands apart.
     - The LEF check in signoff/macro.toml (pins, cover, size); the datasheet's pin table, which fails
       on a pin without a direction or a use.
   * - 57
     - Icarus 13 reads ``"\r"`` in a string literal as the letter r, so the view's parser stripped a
       leading r from every parameter name.
     - The view refuses its parameters file
     - The parser compares with the byte 13.
     - tests/test_behavioural.py, every case, and its garbled-file cases.
   * - 58
     - The view's test took the model's ramp start from output_wave() at a time rounded below init_time,
       which returned vinit, 0.22 mV under the start with its init residue.
     - False miss of the ramp samples in period 1
     - The test evaluates ramp_shape() at the sampled fractions.
     - tests/test_behavioural.py, the ramp samples of every period.
   * - 59
     - The model keeps the last share's leakage until the first held ramp, while the sequencer parks fine
       and coarse at vdda from the start of the held period.
     - View and model part by 0.16 mV in the first held period when the two leak currents differ
     - The view follows the sequencer; the unequal-leakage case is compared up to the first held period
       only, and the case that runs through hold has equal currents.
     - tests/test_behavioural.py, cases unequal_leaks and enlarged.
   * - 60
     - With out redrawn every 10 ns, the view's test took 17 s of Icarus a case.
     - Slow test
     - out is redrawn once a clock; the end points, drawn at the fall of step, are unchanged.
     - tests/test_behavioural.py, end points within 0.1 mV of the model's.
   * - 61
     - The view's not-finite case replaced the slope's exact digits, which changed when the parameters
       file was written again.
     - The case failed on its own setup, not on the view
     - The case replaces whatever value follows "slope:".
     - tests/test_behavioural.py, case not_finite.

Planted faults
--------------

Each planted fault was applied to a copy of the project after the blocks were drawn, and its target row
was checked to fail while DRC and LVS were run on the patched layouts where the patch touches one.

.. list-table::
   :header-rows: 1
   :widths: 18 34 24 24

   * - Fault
     - Slip
     - Caught by
     - DRC and LVS on the copy
   * - buffer_miller
     - Miller capacitor of the buffer too small
     - buffer_phase_margin
     - Not run. The patch changes ip/buffer.sp only, so the drawn buffer, which is not patched, no
       longer matches the copy's schematic.
   * - decision_early
     - The sequencer takes the decision as the strobe rises
     - sequencer_bench (11652 failures in the copy)
     - Not applicable, logic.
   * - bridge_gearb
     - The bridge's gear switch is driven from gearb, in ip/bridge.sp and layout/bridge.tcl alike
     - calibration_from_reset_typical
     - Both pass on the patched bridge, so only the row catches it.
   * - missing_init_tie
     - The substrate tie beside the core's init switch is left out
     - latchup_tie_distance
     - LVS passes. The kit's DRC fails too (LU.b at 24.59, 23.27 um), because the row measures the same
       rule in the project's own script, as the specification asks.
