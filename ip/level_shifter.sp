.subckt level_shifter in out outb dvdd vdda vssa

* input buffer on dvdd, two thick-oxide inverters
* They take the place of the kit's sg13g2_buf_1. With the thin-oxide cell, whole-circuit runs
* stopped with a step too small while a cell switched, at every corner.
xpbuf_first middle in dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xnbuf_first middle in vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpbuf_second drive middle dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xnbuf_second drive middle vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* input complement on dvdd, pmos wide for the 1.08 V rail
xpinv inb drive dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xninv inb drive vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* pull-downs, wide for 1.08 V of gate drive at ss and -20 C
xndown_a nodea drive vssa vssa sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xndown_b nodeb inb vssa vssa sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u

* cross-coupled loads, long so the pull-downs win at 3.6 V
xpload_a nodea nodeb vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u
xpload_b nodeb nodea vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u

* output drivers for 100 fF of switch gates
xpout out nodea vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xnout out nodea vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpoutb outb nodeb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xnoutb outb nodeb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

.ends
