.subckt bias ibias ib_conv ib_mirror ib_comp ib_buf vdda vssa
* reference diode
xn0 ibias ibias vssa vssa sg13_hv_nmos w=2u l=5u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* one unit each, long l to keep the copies within a few percent over drain voltage
xn1 ib_conv ibias vssa vssa sg13_hv_nmos w=2u l=5u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xn2 ib_mirror ibias vssa vssa sg13_hv_nmos w=2u l=5u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xn3 ib_comp ibias vssa vssa sg13_hv_nmos w=2u l=5u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xn4 ib_buf ibias vssa vssa sg13_hv_nmos w=2u l=5u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* gate line runs to every block
xwire ibias vssa cparasitic c=20f
xwire_conv ib_conv vssa cparasitic c=10f
xwire_mirror ib_mirror vssa cparasitic c=10f
xwire_comp ib_comp vssa cparasitic c=15f
xwire_buf ib_buf vssa cparasitic c=15f
.ends
