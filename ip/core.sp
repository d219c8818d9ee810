.subckt core vctrl fine coarse ramp vinit init step stepb sleep ib_conv ib_mirror vdda vssa

xconv vctrl src src iin ib_conv sleep vdda vssa vi_conv
xmirror iin ramp step stepb ib_mirror vdda vssa mirror

* init switch
* nmos alone, vinit is 0.25 V
* Four clocks through a 5 kohm vinit source are only seven time constants of the
* 20 pF Cr, which leaves the ramp 0.4 to 1.5 mV above vinit at its start. The residue
* tracks the last end point, which the calibration holds at vref, and the loop trims
* it out as a constant. The source sets the time constant, not this switch.
xinit ramp init vinit vssa sg13_hv_nmos w=8u l=0.5u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u

* ramp capacitor, 32 units of 625 fF, twice Cr for less noise on the end point
xcr1 ramp vssa cap_cmim w=20.35u l=20.35u
xcr2 ramp vssa cap_cmim w=20.35u l=20.35u
xcr3 ramp vssa cap_cmim w=20.35u l=20.35u
xcr4 ramp vssa cap_cmim w=20.35u l=20.35u
xcr5 ramp vssa cap_cmim w=20.35u l=20.35u
xcr6 ramp vssa cap_cmim w=20.35u l=20.35u
xcr7 ramp vssa cap_cmim w=20.35u l=20.35u
xcr8 ramp vssa cap_cmim w=20.35u l=20.35u
xcr9 ramp vssa cap_cmim w=20.35u l=20.35u
xcr10 ramp vssa cap_cmim w=20.35u l=20.35u
xcr11 ramp vssa cap_cmim w=20.35u l=20.35u
xcr12 ramp vssa cap_cmim w=20.35u l=20.35u
xcr13 ramp vssa cap_cmim w=20.35u l=20.35u
xcr14 ramp vssa cap_cmim w=20.35u l=20.35u
xcr15 ramp vssa cap_cmim w=20.35u l=20.35u
xcr16 ramp vssa cap_cmim w=20.35u l=20.35u
xcr17 ramp vssa cap_cmim w=20.35u l=20.35u
xcr18 ramp vssa cap_cmim w=20.35u l=20.35u
xcr19 ramp vssa cap_cmim w=20.35u l=20.35u
xcr20 ramp vssa cap_cmim w=20.35u l=20.35u
xcr21 ramp vssa cap_cmim w=20.35u l=20.35u
xcr22 ramp vssa cap_cmim w=20.35u l=20.35u
xcr23 ramp vssa cap_cmim w=20.35u l=20.35u
xcr24 ramp vssa cap_cmim w=20.35u l=20.35u
xcr25 ramp vssa cap_cmim w=20.35u l=20.35u
xcr26 ramp vssa cap_cmim w=20.35u l=20.35u
xcr27 ramp vssa cap_cmim w=20.35u l=20.35u
xcr28 ramp vssa cap_cmim w=20.35u l=20.35u
xcr29 ramp vssa cap_cmim w=20.35u l=20.35u
xcr30 ramp vssa cap_cmim w=20.35u l=20.35u
xcr31 ramp vssa cap_cmim w=20.35u l=20.35u
xcr32 ramp vssa cap_cmim w=20.35u l=20.35u

* hold capacitor, 32 units of 625 fF
xch1 vctrl vssa cap_cmim w=20.35u l=20.35u
xch2 vctrl vssa cap_cmim w=20.35u l=20.35u
xch3 vctrl vssa cap_cmim w=20.35u l=20.35u
xch4 vctrl vssa cap_cmim w=20.35u l=20.35u
xch5 vctrl vssa cap_cmim w=20.35u l=20.35u
xch6 vctrl vssa cap_cmim w=20.35u l=20.35u
xch7 vctrl vssa cap_cmim w=20.35u l=20.35u
xch8 vctrl vssa cap_cmim w=20.35u l=20.35u
xch9 vctrl vssa cap_cmim w=20.35u l=20.35u
xch10 vctrl vssa cap_cmim w=20.35u l=20.35u
xch11 vctrl vssa cap_cmim w=20.35u l=20.35u
xch12 vctrl vssa cap_cmim w=20.35u l=20.35u
xch13 vctrl vssa cap_cmim w=20.35u l=20.35u
xch14 vctrl vssa cap_cmim w=20.35u l=20.35u
xch15 vctrl vssa cap_cmim w=20.35u l=20.35u
xch16 vctrl vssa cap_cmim w=20.35u l=20.35u
xch17 vctrl vssa cap_cmim w=20.35u l=20.35u
xch18 vctrl vssa cap_cmim w=20.35u l=20.35u
xch19 vctrl vssa cap_cmim w=20.35u l=20.35u
xch20 vctrl vssa cap_cmim w=20.35u l=20.35u
xch21 vctrl vssa cap_cmim w=20.35u l=20.35u
xch22 vctrl vssa cap_cmim w=20.35u l=20.35u
xch23 vctrl vssa cap_cmim w=20.35u l=20.35u
xch24 vctrl vssa cap_cmim w=20.35u l=20.35u
xch25 vctrl vssa cap_cmim w=20.35u l=20.35u
xch26 vctrl vssa cap_cmim w=20.35u l=20.35u
xch27 vctrl vssa cap_cmim w=20.35u l=20.35u
xch28 vctrl vssa cap_cmim w=20.35u l=20.35u
xch29 vctrl vssa cap_cmim w=20.35u l=20.35u
xch30 vctrl vssa cap_cmim w=20.35u l=20.35u
xch31 vctrl vssa cap_cmim w=20.35u l=20.35u
xch32 vctrl vssa cap_cmim w=20.35u l=20.35u

* bridge capacitors
* 9.7 fF and 350 fF drawn, the edge wiring and the switches add the rest; Cf is 2.49 um
* square because its port meets the bridge's with no run between them in the macro
xcf fine vssa cap_cmim w=2.49u l=2.49u
xcc coarse vssa cap_cmim w=15.22u l=15.22u

.ends core
