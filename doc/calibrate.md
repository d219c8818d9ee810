# Calibration from reset on transistors

This file and calibrate.csv are written by `make calibrate` (benches/calibrate.py). The run of 2026-12-24 21:11 UTC simulated the whole circuit at the tt corner (3.3 V, dvdd 1.2 V) on extracted core, comparator, bridge, level shifter and bias with schematic buffer, at commit 14e1d59, from reset with Ch preset to vdda, for 130 periods with the sequencer in Icarus Verilog.

| result | value |
|---|---|
| period whose share was the first fine one | 68 |
| first period within 8 mV of vref | 12 |
| last period outside 8 mV | 67 |
| end-point error over the last 10 periods | -0.43 to 1.82 mV |
| vctrl at the last strobe | 0.7496 V |

Periods are counted from 1, so the sequencer's period counter is the period number less one. The end point is the buffer output 10 ns before each strobe, against vref at the same instant.
