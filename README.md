# pendant-ramp

pendant-ramp is a self-calibrating saw-tooth generator for the production self-test of the 10-bit
baseband ADC in an IHP SG13G2 radio transceiver. It lets a digital tester run the ADC's
linear-histogram DNL and INL test with an on-chip ramp. The ramp runs from 0.25 V to 1.25 V with a
period of 99.94 us, and once per period a comparator checks its end point against Vref. The decision
precharges a small capacitor to one rail, which then shares its charge with the large capacitor that
holds the control voltage of the charging current. After calibration the end point stays within
15 mV of Vref over process, supply (3.0 to 3.6 V), temperature (-20 to 85 C) and mismatch, while the
circuit draws about 19 uA from the 3.3 V rail.

The technique follows the charge-sharing calibration described in "On-chip adaptive saw-tooth
generator for linear-histogram ADC BIST" (section 4), and the cascode-mirror ramp of "Ramp Generator
for ADC Built-In-Self Test" (section 3).

## Block diagram

```
  vctrl (Ch 20 pF)                                     vinit        vref
     |                                                   |            |
 +---v-----------+ iin +----------------+ ramp  +--------v--+   +-----+-------------+
 | vi_conv       |---->| mirror 8:1     |------>| Init      |   | comparator        |<- strobe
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
                     | sequencer    |<-- clk, rst_n, warm (dvdd 1.2 V)
                     | SystemVerilog|--> ready
                     +--------------+
```

| file | block |
|---|---|
| ip/vi_conv.sp | voltage-to-current converter: PMOS-input two-stage op-amp, NMOS follower, 0.90 Mohm rppd |
| ip/mirror.sp | wide-swing PMOS cascode mirror 8:1 with the Step steering pair |
| ip/core.sp | converter, mirror, Cr 10 pF, Ch 20 pF, Cf, Cc and the Init switch (the block to be drawn) |
| ip/comparator.sp | static preamplifier, StrongARM, set-reset latch, decision inverter on dvdd |
| ip/bridge.sp | precharge, share and vreset switches |
| ip/buffer.sp | two-stage Miller buffer, unity gain |
| ip/level_shifter.sp | 1.2 V to 3.3 V level shifter |
| ip/bias.sp | bias distribution from the 1 uA ibias pin |
| ip/pendant_ramp.sp | the blocks wired, with the kit's buffer cell on each sequencer output |
| rtl/sequencer.sv | period timing, gear rule, vreset, warm start, ready |

## Results

RESULTS

## Use

`make sim` runs the main bench, the end point at the typical corner on transistors with the sequencer
in Icarus Verilog. `make test` is what CI runs: it builds the sequencer, runs the unit tests of the
project's measurements and runs `signoff run` on every configuration in signoff/.

The project needs the sign-off command `signoff`, installed on the machine, with ngspice (with
XSPICE and the Icarus co-simulation library), Icarus Verilog, Python 3 with NumPy and pytest, and the
IHP SG13G2 PDK under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
signoff/pending, with its reason.

## Documents

doc/design_review.rst holds the findings of the plan's review and the test that covers each.
doc/design_notes.rst records the failures met during design, with cause and fix.
