.subckt bias ibias sleep sleepb ib_conv ib_mirror ib_comp ib_buf vdda vssa
* reference diode, its drain opened in power-down
xn0 reference reference vssa vssa sg13_hv_nmos w=2u l=10u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
* the bench's ibias source runs out of compliance once this opens
xopen ibias sleepb reference vssa sg13_hv_nmos w=2u l=0.5u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
* long l, it leaks from the copies' gates in normal operation
xpull reference sleep vssa vssa sg13_hv_nmos w=0.5u l=2u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u

* one unit each, 10 um long: the copies sit 1.9 to 3.0 V against the diode's 0.8 V, and 5 um left them 2.8% high
* each copy has the same series device as the diode, so the ratio holds
xn1 drain_conv reference vssa vssa sg13_hv_nmos w=2u l=10u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xs1 ib_conv sleepb drain_conv vssa sg13_hv_nmos w=2u l=0.5u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xn2 drain_mirror reference vssa vssa sg13_hv_nmos w=2u l=10u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xs2 ib_mirror sleepb drain_mirror vssa sg13_hv_nmos w=2u l=0.5u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xn3 drain_comp reference vssa vssa sg13_hv_nmos w=2u l=10u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xs3 ib_comp sleepb drain_comp vssa sg13_hv_nmos w=2u l=0.5u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xn4 drain_buf reference vssa vssa sg13_hv_nmos w=2u l=10u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xs4 ib_buf sleepb drain_buf vssa sg13_hv_nmos w=2u l=0.5u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
.ends
