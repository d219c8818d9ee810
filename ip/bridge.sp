.subckt bridge vctrl fine coarse vinit pre_up pre_upb pre_dn share gear vreset vdda vssa

* nmos switches alone below vctrl 1.45 V, fully on there, and their own injection cancels over a share

* precharge
* minimum size, the drains add to fine and coarse
xup_fine fine pre_upb vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
xdown_fine fine pre_dn vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
xup_coarse coarse pre_upb vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
xdown_coarse coarse pre_dn vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u

* share
* minimum size for low injection on vctrl
xshare_fine fine share vctrl vssa sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u

* coarse path, gear switch on the vctrl side
* The gear switch stays put during a share, so only its leakage reaches vctrl in fine gear.
* 1 um wide, two in series settle 360 fF within a clock at 1.45 V and slow
xshare_coarse coarse share middle vssa sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
* long l for low leakage from vctrl
xgear middle gear vctrl vssa sg13_hv_nmos w=1u l=1u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* reset
* long l for low leakage, still settles 20 pF from 3.6 V within 3 us at slow
xreset vctrl vreset vinit vssa sg13_hv_nmos w=0.3u l=1u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u

.ends bridge
