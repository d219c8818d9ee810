Model sweep
===========

This file and calibrate_model.csv are written by ``make model-sweep`` (sweeps/model_sweep.py). The run of 2026-12-24 18:15 UTC took the model's parameters from the block simulations at the tt corner (3.3 V, dvdd 1.2 V) with the extracted core, comparator, bridge and level shifter with schematic bias and buffer, at commit fd11d4c, in 119 s of CPU. Every figure below comes from the model.

Calibration from reset
----------------------

The loop runs 1024 periods from reset for every combination of the charging current's error, the coarse ratio's error (both directions scaled alike) and an added comparator offset, with noise seeds 1, 2, 3. The figure is the last period, counted from 1, whose end point lies outside the window about vref, the worst over the seeds. Ready rises after period 128.

   =================  =================  ==================  =================
   current error (%)  settled vctrl (V)  last outside 15 mV  last outside 8 mV
   =================  =================  ==================  =================
   -35                1.158              69                  75
   -30                1.075              68                  73
   -25                1.003              71                  76
   -20                0.941              71                  76
   -15                0.886              72                  76
   -10                0.836              69                  72
   -5                 0.793              68                  72
   +0                 0.753              72                  75
   +5                 0.717              70                  73
   +10                0.685              69                  72
   +15                0.655              69                  704
   +20                0.628              68                  704
   +25                0.603              67                  956
   +30                0.580              68                  903
   +35                0.558              71                  1015
   =================  =================  ==================  =================

The worst entry into 15 mV is period 72, at a current error of -15%, a coarse ratio error of +10% and an added offset of -4.5 mV. The worst entry into 8 mV is period 1015, at +35%, +0% and +4.5 mV. Of the 135 combinations, 0 leave the 15 mV window and 11 the 8 mV window after period 128, listed below.

   =================  ======================  =================  =================
   current error (%)  coarse ratio error (%)  added offset (mV)  last outside 8 mV
   =================  ======================  =================  =================
   +15                -10                     +4.5               704
   +20                -10                     +4.5               704
   +25                -10                     +4.5               956
   +25                +0                      +4.5               339
   +25                +10                     +4.5               786
   +30                -10                     +4.5               903
   +30                +0                      +4.5               766
   +30                +10                     +4.5               839
   +35                -10                     +4.5               933
   +35                +0                      +4.5               1015
   +35                +10                     +4.5               925
   =================  ======================  =================  =================

Against the transistors
-----------------------

The model without noise runs from reset beside ``make calibrate``'s 130-period transistor run, made on 2026-12-24 10:57 UTC at the tt corner on extracted core, comparator, bridge and level shifter with schematic bias and buffer at commit 4219850. calibrate_model.csv holds both per period. The model's first end point lies -288.3 mV from the transistors' because the transistor run starts with Ch at vdda and charges its first ramp while vreset pulls vctrl down, where the model holds vinit from the start.

   ==================================================  ===========  ======
   result                                              transistors  model
   ==================================================  ===========  ======
   period whose share was the first fine one           68           68
   last period outside 8 mV                            68           68
   mean end-point error over the last 10 periods (mV)  0.76         0.64
   vctrl at the last strobe (V)                        0.7530       0.7528
   ==================================================  ===========  ======

From the second period on, the end points differ by at most 2.2 mV.

Parameters
----------

   ==================  ============  ====
   parameter           value         unit
   ==================  ============  ====
   vdd                 3.3           V
   vinit               0.25          V
   vref                1.25          V
   period              9.994e-05     s
   init_time           7.6e-07       s
   ramp_time           9.728e-05     s
   slope               1.33892       V/V
   zero                0.00415854    V
   curvature           0.00464778    1/V
   buffer_offset       -1.33026e-05  V
   output_conductance  1.71354e-14   S
   ramp_capacitance    1.00833e-11   F
   hold_capacitance    2.0127e-11    F
   comparator_offset   7.55663e-06   V
   noise_sigma         0.000241059   V
   ramp_noise_sigma    0.0001719     V
   fine_up_ratio       0.000599848   1
   fine_up_charge      7.36789e-16   C
   fine_down_ratio     0.000595978   1
   fine_down_charge    -2.43209e-16  C
   coarse_up_ratio     0.018014      1
   coarse_up_charge    1.0695e-15    C
   coarse_down_ratio   0.0180247     1
   coarse_down_charge  3.21357e-15   C
   leak_up_current     -2.1485e-15   A
   leak_down_current   2.01273e-14   A
   ==================  ============  ====
