* nc_neuron
.subckt nc_neuron mem rst spike vbn vcn vbp vcp vdda vssa

* threshold device and cascode
* trips at about 0.33 V source-gate drop with sixteen sink units
xthr thd mem vdda vdda sg13_lv_pmos w=8u l=0.5u
xthc det vcp thd vdda sg13_lv_pmos w=2u l=0.5u

* cascoded sink, sixteen bias units
* the cascode is short and wide so that the sink saturates at a low det voltage
xsnc det vcn snk vssa sg13_lv_nmos w=6u l=0.5u ng=2
xsnk snk vbn vssa vssa sg13_lv_nmos w=16u l=2u ng=16

* clear while the reset holds
xclr det rst vssa vssa sg13_lv_nmos w=1u l=0.13u

* local reset complement
xrip rstn rst vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xrin rstn rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* early feedback from the detector output
xfbd mem det fbs vssa sg13_lv_nmos w=0.5u l=0.13u
xfbs mem spike fbs vssa sg13_lv_nmos w=0.3u l=0.13u
xfbe fbs rstn vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* fast stage, first inverter skewed low
xf1p detn det vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xf1n detn det vssa vssa sg13_lv_nmos w=1u l=0.13u
xf2p spike detn vdda vdda sg13_lv_pmos w=2u l=0.13u
xf2n spike detn vssa vssa sg13_lv_nmos w=1u l=0.13u

* wire load
cdet det vssa 0.5f
.ends
