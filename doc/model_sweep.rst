Model sweep
===========

This file and calibrate_model.csv are written by ``make model-sweep`` (sweeps/model_sweep.py). The run of 2026-12-24 06:16 UTC took the model's parameters from the block simulations at the tt corner (3.3 V, dvdd 1.2 V) with the extracted core, at commit 4bf34b1, in 122 s of CPU. Every figure below comes from the model.

Calibration from reset
----------------------

The loop runs 1024 periods from reset for every combination of the charging current's error, the coarse ratio's error (both directions scaled alike) and an added comparator offset, with noise seeds 1, 2, 3. The figure is the last period, counted from 1, whose end point lies outside the window about vref, the worst over the seeds. Ready rises after period 128.

   =================  =================  ==================  =================
   current error (%)  settled vctrl (V)  last outside 15 mV  last outside 8 mV
   =================  =================  ==================  =================
   -35                1.158              67                  73
   -30                1.075              65                  70
   -25                1.003              71                  76
   -20                0.941              71                  75
   -15                0.886              70                  74
   -10                0.836              67                  71
   -5                 0.793              67                  71
   +0                 0.753              70                  73
   +5                 0.717              69                  72
   +10                0.685              68                  71
   +15                0.655              69                  71
   +20                0.628              68                  1017
   +25                0.603              67                  1015
   +30                0.580              68                  1011
   +35                0.558              71                  1018
   =================  =================  ==================  =================

The worst entry into 15 mV is period 71, at a current error of -25%, a coarse ratio error of -10% and an added offset of -4.5 mV. The worst entry into 8 mV is period 1018, at +35%, -10% and +4.5 mV. Of the 135 combinations, 0 leave the 15 mV window and 12 the 8 mV window after period 128, listed below.

   =================  ======================  =================  =================
   current error (%)  coarse ratio error (%)  added offset (mV)  last outside 8 mV
   =================  ======================  =================  =================
   +20                -10                     +4.5               1003
   +20                +0                      +4.5               925
   +20                +10                     +4.5               1017
   +25                -10                     +4.5               1006
   +25                +0                      +4.5               1015
   +25                +10                     +4.5               1006
   +30                -10                     +4.5               1011
   +30                +0                      +4.5               937
   +30                +10                     +4.5               1000
   +35                -10                     +4.5               1018
   +35                +0                      +4.5               1014
   +35                +10                     +4.5               1013
   =================  ======================  =================  =================

Against the transistors
-----------------------

The model without noise runs from reset beside ``make calibrate``'s 130-period transistor run, made on 2026-12-24 04:15 UTC at the tt corner on the core's capacitance-only extraction at commit a15cd77. calibrate_model.csv holds both per period. The model's first end point lies -288.3 mV from the transistors' because the transistor run starts with Ch at vdda and charges its first ramp while vreset pulls vctrl down, where the model holds vinit from the start.

   ==================================================  ===========  ======
   result                                              transistors  model
   ==================================================  ===========  ======
   period whose share was the first fine one           68           68
   last period outside 8 mV                            67           67
   mean end-point error over the last 10 periods (mV)  1.36         1.13
   vctrl at the last strobe (V)                        0.7535       0.7538
   ==================================================  ===========  ======

From the second period on, the end points differ by at most 2.4 mV.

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
   slope               1.33895       V/V
   zero                0.0041937     V
   curvature           0.0046445     1/V
   buffer_offset       -1.33046e-05  V
   output_conductance  1.59247e-14   S
   ramp_capacitance    1.0083e-11    F
   hold_capacitance    2.01268e-11   F
   comparator_offset   0.000507548   V
   noise_sigma         0.000253921   V
   fine_up_ratio       0.000591152   1
   fine_up_charge      1.03777e-15   C
   fine_down_ratio     0.000591142   1
   fine_down_charge    -2.07723e-17  C
   coarse_up_ratio     0.018105      1
   coarse_up_charge    1.12407e-15   C
   coarse_down_ratio   0.0181059     1
   coarse_down_charge  3.67101e-15   C
   leak_up_current     2.72515e-12   A
   leak_down_current   4.21102e-12   A
   ==================  ============  ====
