.subckt mirror iin ramp step stepb ib vdda vssa

* cascode bias
* 1 uA unit
xbias ib ib vdda vdda sg13_hv_pmos w=10u l=2u ng=1 ad=4.8p as=4.8p pd=20.96u ps=20.96u
* quarter unit, 0.25 uA
xpsource nbias ib vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 ad=1.2p as=1.2p pd=5.96u ps=5.96u
* long for matching
xndiode nbias nbias vssa vssa sg13_hv_nmos w=2u l=4u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
xnsink cas nbias vssa vssa sg13_hv_nmos w=2u l=4u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
* weak diode leaves about 0.2 V across the mirror units
xcasbias cas cas vdda vdda sg13_hv_pmos w=1u l=6u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u

* input, eight units
* 32 um2 units for matching, weak inversion at 103 nA
xin1 midin iin vdda vdda sg13_hv_pmos w=4u l=8u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xin2 midin iin vdda vdda sg13_hv_pmos w=4u l=8u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xin3 midin iin vdda vdda sg13_hv_pmos w=4u l=8u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xin4 midin iin vdda vdda sg13_hv_pmos w=4u l=8u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xin5 midin iin vdda vdda sg13_hv_pmos w=4u l=8u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xin6 midin iin vdda vdda sg13_hv_pmos w=4u l=8u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xin7 midin iin vdda vdda sg13_hv_pmos w=4u l=8u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xin8 midin iin vdda vdda sg13_hv_pmos w=4u l=8u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
* cascode units, long for output resistance
xcin1 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcin2 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcin3 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcin4 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcin5 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcin6 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcin7 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcin8 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u

* output unit
xout midout iin vdda vdda sg13_hv_pmos w=4u l=8u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcout steer cas midout vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u

* step steering
* small for little charge on the ramp at the edges
xtoramp ramp stepb steer vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
xtodump dump step steer vdda sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
* long diode holds the dump node at 0.67 to 0.87 V, so the cascode stays saturated between steps
xdump dump dump vssa vssa sg13_hv_nmos w=1.2u l=20u ng=1 ad=0.576p as=0.576p pd=3.36u ps=3.36u

.ends mirror
