.subckt vi_conv vctrl fb src iin ib sleep vdda vssa

* bias
* 1 uA unit, weak inversion for a low saturation voltage
xbias ib ib vdda vdda sg13_hv_pmos w=10u l=2u ng=1 ad=4.8p as=4.8p pd=20.96u ps=20.96u
* one unit, 1 uA tail
xtail tail ib vdda vdda sg13_hv_pmos w=10u l=2u ng=1 ad=4.8p as=4.8p pd=20.96u ps=20.96u

* input pair
* body on the tail keeps 1.45 V inside the range at slow, offset is calibrated out
* 32 um2 each, because the pair's flicker noise reaches the charging current through R
xinn n1 fb tail tail sg13_hv_pmos w=8u l=4u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u
xinp out1 vctrl tail tail sg13_hv_pmos w=8u l=4u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u
* long for output resistance, and for less flicker noise referred to the input
xload1 n1 n1 vssa vssa sg13_hv_nmos w=2u l=8u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
xload2 out1 n1 vssa vssa sg13_hv_nmos w=2u l=8u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u

* second stage
* Kept at l 4u although the loads are 8u long. A matching 8u drive costs 8 deg of
* phase margin, while the mismatch in density leaves only 0.2 mV of systematic offset.
xdrive gate out1 vssa vssa sg13_hv_nmos w=8u l=4u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u
* two units, 2 uA, wide so the gate reaches vdda - 0.15 V
xsource gate ib vdda vdda sg13_hv_pmos w=20u l=2u ng=1 ad=9.6p as=9.6p pd=40.96u ps=40.96u

* miller capacitor
* 0.73 pF, so that the larger pair and the longer loads keep 60 deg of margin
xcomp out1 gate cap_cmim w=22u l=22u

* follower
* wide for a low gate voltage at 1.45 V and slow
xfollow iin gate src vssa sg13_hv_nmos w=20u l=1u ng=1 ad=9.6p as=9.6p pd=40.96u ps=40.96u

* power-down
* The op-amp loses its tail current in power-down, so its output would float and the follower
* could still conduct. Long l keeps the leakage off the gate node in normal operation.
xsleep gate sleep vssa vssa sg13_hv_nmos w=1u l=1u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u

* 0.90 Mohm, 20 equal segments of 177 squares
xr1 src r1 vssa rppd w=0.5u l=88.6u b=0
xr2 r1 r2 vssa rppd w=0.5u l=88.6u b=0
xr3 r2 r3 vssa rppd w=0.5u l=88.6u b=0
xr4 r3 r4 vssa rppd w=0.5u l=88.6u b=0
xr5 r4 r5 vssa rppd w=0.5u l=88.6u b=0
xr6 r5 r6 vssa rppd w=0.5u l=88.6u b=0
xr7 r6 r7 vssa rppd w=0.5u l=88.6u b=0
xr8 r7 r8 vssa rppd w=0.5u l=88.6u b=0
xr9 r8 r9 vssa rppd w=0.5u l=88.6u b=0
xr10 r9 r10 vssa rppd w=0.5u l=88.6u b=0
xr11 r10 r11 vssa rppd w=0.5u l=88.6u b=0
xr12 r11 r12 vssa rppd w=0.5u l=88.6u b=0
xr13 r12 r13 vssa rppd w=0.5u l=88.6u b=0
xr14 r13 r14 vssa rppd w=0.5u l=88.6u b=0
xr15 r14 r15 vssa rppd w=0.5u l=88.6u b=0
xr16 r15 r16 vssa rppd w=0.5u l=88.6u b=0
xr17 r16 r17 vssa rppd w=0.5u l=88.6u b=0
xr18 r17 r18 vssa rppd w=0.5u l=88.6u b=0
xr19 r18 r19 vssa rppd w=0.5u l=88.6u b=0
xr20 r19 vssa vssa rppd w=0.5u l=88.6u b=0

.ends vi_conv
