.subckt mirror iin ramp step stepb ib vdda vssa

* cascode bias
* 1 uA unit
xbias ib ib vdda vdda sg13_hv_pmos w=10u l=2u ng=1 ad=4.8p as=4.8p pd=20.96u ps=20.96u
* quarter unit, 0.25 uA
xpsource nbias ib vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 ad=1.2p as=1.2p pd=5.96u ps=5.96u
* long for matching
xndiode nbias nbias vssa vssa sg13_hv_nmos w=2u l=4u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
xnsink cas nbias vssa vssa sg13_hv_nmos w=2u l=4u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
* weak diode leaves 0.35 to 0.46 V across the long mirror units, enough to keep them saturated
xcasbias cas cas vdda vdda sg13_hv_pmos w=1u l=20u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u

* input, eight units
* Long and narrow, so that each unit runs in strong inversion at 104 nA. Its white
* noise is then well under the shot noise of its current, and its flicker noise
* falls with l squared.
xin1 midin iin vdda vdda sg13_hv_pmos w=2u l=32u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
xin2 midin iin vdda vdda sg13_hv_pmos w=2u l=32u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
xin3 midin iin vdda vdda sg13_hv_pmos w=2u l=32u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
xin4 midin iin vdda vdda sg13_hv_pmos w=2u l=32u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
xin5 midin iin vdda vdda sg13_hv_pmos w=2u l=32u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
xin6 midin iin vdda vdda sg13_hv_pmos w=2u l=32u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
xin7 midin iin vdda vdda sg13_hv_pmos w=2u l=32u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
xin8 midin iin vdda vdda sg13_hv_pmos w=2u l=32u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
* cascode units, long for output resistance
xcin1 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcin2 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcin3 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcin4 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcin5 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcin6 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcin7 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcin8 iin cas midin vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u

* output, two units
* Twice the current into twice Cr keeps the slope, and the white noise on the
* end point falls by the root of two.
xout1 midout iin vdda vdda sg13_hv_pmos w=2u l=32u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
xout2 midout iin vdda vdda sg13_hv_pmos w=2u l=32u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
xcout1 steer cas midout vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
xcout2 steer cas midout vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u

* step steering
* small for little charge on the ramp at the edges, twice w for twice the current
xtoramp ramp stepb steer vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
xtodump dump step steer vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
* Long diode holds the dump node at 0.63 to 0.89 V, so the cascodes stay saturated
* between steps. Twice w keeps that level at twice the current.
xdump dump dump vssa vssa sg13_hv_nmos w=2.4u l=20u ng=1 ad=1.152p as=1.152p pd=5.76u ps=5.76u

.ends mirror
