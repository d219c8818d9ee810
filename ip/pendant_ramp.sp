.subckt pendant_ramp out vref vinit ibias seq_init seq_step seq_strobe seq_pre_up seq_pre_dn
+ seq_share seq_gear seq_vreset seq_sleep decision dvdd vdda vssa

* level shifters, each with its input buffer on dvdd
xls_init seq_init init initb dvdd vdda vssa level_shifter
xls_step seq_step step stepb dvdd vdda vssa level_shifter
xls_strobe seq_strobe strobe strobeb dvdd vdda vssa level_shifter
xls_pre_up seq_pre_up pre_up pre_upb dvdd vdda vssa level_shifter
xls_pre_dn seq_pre_dn pre_dn pre_dnb dvdd vdda vssa level_shifter
xls_share seq_share share shareb dvdd vdda vssa level_shifter
xls_gear seq_gear gear gearb dvdd vdda vssa level_shifter
xls_vreset seq_vreset vreset vresetb dvdd vdda vssa level_shifter
xls_sleep seq_sleep sleep sleepb dvdd vdda vssa level_shifter

* bias
xbias ibias sleep sleepb ib_conv ib_mirror ib_comp ib_buf vdda vssa bias

* ramp core and rate control
xcore vctrl fine coarse ramp vinit init step stepb sleep ib_conv ib_mirror vdda vssa core
xbridge vctrl fine coarse vinit pre_up pre_upb pre_dn share gear vreset vdda vssa bridge

* output and end-point check
xbuffer ramp out ib_buf sleep sleepb vdda vssa buffer
xcomparator out vref strobe decision ib_comp dvdd vdda vssa comparator

* routing between blocks: each estimate is the drawn macro's wire, rounded up, as make wires
* compared them (doc/wires.rst); an estimate within a factor of 2 of its drawn wire stands
xwire_ramp ramp vssa cparasitic c=15f
xwire_out out vssa cparasitic c=20f
xwire_vref vref vssa cparasitic c=1f
xwire_vinit vinit vssa cparasitic c=1.5f
xwire_decision decision vssa cparasitic c=5f
* sleep and sleepb run to the bias, the core and the buffer
xwire_sleep sleep vssa cparasitic c=20f
xwire_sleepb sleepb vssa cparasitic c=50f
* bias lines from the bias to each block
xwire_ib_conv ib_conv vssa cparasitic c=35f
xwire_ib_mirror ib_mirror vssa cparasitic c=40f
xwire_ib_comp ib_comp vssa cparasitic c=15f
xwire_ib_buf ib_buf vssa cparasitic c=40f
* coarse and vctrl run a few um between the bridge and the core; fine has no wire, as the
* bridge's port lands on the core's where the two abut
xwire_coarse coarse vssa cparasitic c=0.15f
xwire_vctrl vctrl vssa cparasitic c=2f
.ends
