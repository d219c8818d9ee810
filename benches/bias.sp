bias copies into their blocks' diodes

vvdda vdda 0 {vdd}
vvssa vssa 0 0
vsleep sleep 0 0
vsleepb sleepb 0 {vdd}

* ibias from a pmos copy on the bench's own rail, as the whole-circuit benches feed it
vbench vbench 0 {vdd}
iref_bench bench_diode 0 1u
xbench_diode bench_diode bench_diode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
xbench_copy ibias_source bench_diode vbench vbench sg13_hv_pmos w=4u l=4u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
vsense_ibias ibias_source ibias 0

xdut ibias sleep sleepb ib_conv ib_mirror ib_comp ib_buf vdda vssa bias

* each block's pmos diode, through a sense source from vdda
vsense_conv vdda supply_conv 0
xload_conv ib_conv ib_conv supply_conv vdda sg13_hv_pmos w=10u l=2u ng=1 ad=4.8p as=4.8p pd=20.96u ps=20.96u
vsense_mirror vdda supply_mirror 0
xload_mirror ib_mirror ib_mirror supply_mirror vdda sg13_hv_pmos w=10u l=2u ng=1 ad=4.8p as=4.8p pd=20.96u ps=20.96u
vsense_comp vdda supply_comp 0
xload_comp ib_comp ib_comp supply_comp vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
vsense_buf vdda supply_buf 0
xload_buf ib_buf ib_buf supply_buf vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* the top's bias lines
xwire_ib_conv ib_conv vssa cparasitic c=35f
xwire_ib_mirror ib_mirror vssa cparasitic c=40f
xwire_ib_comp ib_comp vssa cparasitic c=15f
xwire_ib_buf ib_buf vssa cparasitic c=40f

.control
op
let ibias_ua = i(vsense_ibias)*1e6
let ib_conv_ua = i(vsense_conv)*1e6
let ib_mirror_ua = i(vsense_mirror)*1e6
let ib_comp_ua = i(vsense_comp)*1e6
let ib_buf_ua = i(vsense_buf)*1e6
let ibias_v = v(ibias)
let ib_conv_v = v(ib_conv)
let ib_mirror_v = v(ib_mirror)
let ib_comp_v = v(ib_comp)
let ib_buf_v = v(ib_buf)
print ibias_ua ib_conv_ua ib_mirror_ua ib_comp_ua ib_buf_ua > copies.txt
print ibias_ua ib_conv_ua ib_mirror_ua ib_comp_ua ib_buf_ua ibias_v ib_conv_v ib_mirror_v ib_comp_v ib_buf_v
.endc

.end
