.subckt comparator inp inn strobe decision ib dvdd vdda vssa

* bias from ib, long to match the tail
xpbias ib ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* preamplifier tail, two units for 2 uA
xptail1 tail ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xptail2 tail ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* input pair, 50 um2 a device for the 1.5 mV sigma budget
xpin_p prep inp tail tail sg13_hv_pmos w=20u l=2.5u ng=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u
xpin_n pren inn tail tail sg13_hv_pmos w=20u l=2.5u ng=1 as=9.6p ad=9.6p ps=40.96u pd=40.96u

* diode loads, long and narrow for a gain near 5
xnload_p prep prep vssa vssa sg13_hv_nmos w=1u l=30u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xnload_n pren pren vssa vssa sg13_hv_nmos w=1u l=30u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* strongarm, small to keep its kick off the preamplifier
xntail common strobe vssa vssa sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
* input pair, 0.85 mV sigma referred through the preamplifier gain
xnsa_p drain_p prep common vssa sg13_hv_nmos w=4u l=1u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xnsa_n drain_n pren common vssa sg13_hv_nmos w=4u l=1u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
* latch pair at 1 um length for matching
xnlatch_p latp latn drain_p vssa sg13_hv_nmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xnlatch_n latn latp drain_n vssa sg13_hv_nmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xplatch_p latp latn vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xplatch_n latn latp vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* reset while strobe is low
xpreset_p latp strobe vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u
xpreset_n latn strobe vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u
xpreset_dp drain_p strobe vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u
xpreset_dn drain_n strobe vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u

* output buffers, so the set-reset latch loads both sides alike
* They switch low and fire only once the latch has resolved. Switching at mid-rail, both fired at a
* small input and the set-reset latch's fall coupled back into the latch, so each decision moved the next.
xpbuf_p setp latp vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u
xnbuf_p setp latp vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpbuf_n setn latn vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u
xnbuf_n setn latn vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* nor set-reset latch
xpnor_q1 nor_q setn vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpnor_q2 hold holdb nor_q vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xnnor_q1 hold setn vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u
xnnor_q2 hold holdb vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u
xpnor_qb1 nor_qb setp vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpnor_qb2 holdb hold nor_qb vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xnnor_qb1 holdb setp vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u
xnnor_qb2 holdb hold vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u

* output inverter on dvdd
* holdb swings to vdda, above dvdd, which cuts the pmos off hard
xpout decision holdb dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xnout decision holdb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* vref decoupling beside the input pair
* The strobe kicks both inputs alike, so vref gets about the 1 pF that out carries.
xcvref inn vssa cap_cmim w=25.8u l=25.8u

.ends
