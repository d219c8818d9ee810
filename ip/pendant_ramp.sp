.subckt pendant_ramp out vref vinit ibias seq_init seq_step seq_strobe seq_pre_up seq_pre_dn
+ seq_share seq_gear seq_vreset decision dvdd vdda vssa

* sequencer outputs, buffered on dvdd
* Thick-oxide buffers take the place of the kit's sg13g2_buf_1. With the thin-oxide cell, whole-circuit
* runs stopped with a step too small while a cell switched, at every corner.
xbuf_init init_d seq_init dvdd vssa logic_buffer
xbuf_step step_d seq_step dvdd vssa logic_buffer
xbuf_strobe strobe_d seq_strobe dvdd vssa logic_buffer
xbuf_pre_up pre_up_d seq_pre_up dvdd vssa logic_buffer
xbuf_pre_dn pre_dn_d seq_pre_dn dvdd vssa logic_buffer
xbuf_share share_d seq_share dvdd vssa logic_buffer
xbuf_gear gear_d seq_gear dvdd vssa logic_buffer
xbuf_vreset vreset_d seq_vreset dvdd vssa logic_buffer

* level shifters
xls_init init_d init initb dvdd vdda vssa level_shifter
xls_step step_d step stepb dvdd vdda vssa level_shifter
xls_strobe strobe_d strobe strobeb dvdd vdda vssa level_shifter
xls_pre_up pre_up_d pre_up pre_upb dvdd vdda vssa level_shifter
xls_pre_dn pre_dn_d pre_dn pre_dnb dvdd vdda vssa level_shifter
xls_share share_d share shareb dvdd vdda vssa level_shifter
xls_gear gear_d gear gearb dvdd vdda vssa level_shifter
xls_vreset vreset_d vreset vresetb dvdd vdda vssa level_shifter

* bias
xbias ibias ib_conv ib_mirror ib_comp ib_buf vdda vssa bias

* ramp core and rate control
xcore vctrl fine coarse ramp vinit init step stepb ib_conv ib_mirror vdda vssa core
xbridge vctrl fine coarse vinit pre_up pre_upb pre_dn share gear vreset vdda vssa bridge

* output and end-point check
xbuffer ramp out ib_buf vdda vssa buffer
xcomparator out vref strobe decision ib_comp dvdd vdda vssa comparator

* routing between blocks
xwire_ramp ramp vssa cparasitic c=15f
xwire_out out vssa cparasitic c=40f
xwire_vref vref vssa cparasitic c=30f
xwire_vinit vinit vssa cparasitic c=30f
xwire_decision decision vssa cparasitic c=5f
.ends

.subckt logic_buffer out in dvdd vssa

* two inverters on dvdd, pmos wide for the 1.08 V rail
xpfirst middle in dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xnfirst middle in vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
xpsecond out middle dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
xnsecond out middle vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

xwire_middle middle vssa cparasitic c=1f
.ends
