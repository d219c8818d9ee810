.subckt buffer_amp inp inn out ib sleep sleepb vdda vssa

* bias from ib
xbias ib ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* tail, 2 uA
xtail1 tail ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xtail2 tail ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* input pair in its own well
* wide for weak inversion, long for output resistance
xin_n first inn tail tail sg13_hv_pmos w=20u l=2u ng=2 as=9.6p ad=9.6p ps=40.96u pd=40.96u
xin_p second inp tail tail sg13_hv_pmos w=20u l=2u ng=2 as=9.6p ad=9.6p ps=40.96u pd=40.96u

* mirror load
* one fifth of the output device, so second sits at its gate voltage
xload_n first first vssa vssa sg13_hv_nmos w=8u l=2u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u
xload_p second first vssa vssa sg13_hv_nmos w=8u l=2u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u

* second stage, 5 uA
* wide for 0.1 V saturation, so the gain holds at 0.25 V out
xdriver out second vssa vssa sg13_hv_nmos w=40u l=2u ng=4 as=19.2p ad=19.2p ps=80.96u pd=80.96u
xsource1 out ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsource2 out ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsource3 out ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsource4 out ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xsource5 out ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* power-down, both output devices off so that out floats
xsleep_driver second sleep vssa vssa sg13_hv_nmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xsleep_sources ib sleepb vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* miller compensation
* about 10 kohm, above 1/gm of the driver, so the zero sits in the left half plane
xnulling second miller vssa rppd w=1u l=40u b=0
* 1 pF for 2.4 MHz unity gain
xmiller miller out cap_cmim w=26u l=26u
.ends buffer_amp

.subckt buffer inp out ib sleep sleepb vdda vssa
xamp inp out out ib sleep sleepb vdda vssa buffer_amp
.ends buffer
