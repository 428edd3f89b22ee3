* nc_neuron
.subckt nc_neuron mem rst spike vbn vcn vbp vcp vdda vssa

* threshold device and cascode
* trips at about 0.38 V source-gate drop against the sink at tt, 0.3 V at fast and 0.45 V at slow
xthr thd mem vdda vdda sg13_lv_pmos w=3.65u l=1u
* small cascode to keep det light
xthc det vcp thd vdda sg13_lv_pmos w=0.5u l=0.13u

* cascoded sink, 48 bias units
* a large sink, because its current is what charges det past the trip
xsnc det vcn snk vssa sg13_lv_nmos w=1u l=0.3u
xsnk snk vbn vssa vssa sg13_lv_nmos w=48u l=2u ng=48

* sense, a quarter of a load unit
* the sense device returns its current into snk, so as it turns on it takes sink current away from det
* long channel for the lower threshold, so it turns on closer to the sink's knee
xsen sense det snk vssa sg13_lv_nmos w=1u l=0.5u
xsld sense vbp vdda vdda sg13_lv_pmos w=0.5u l=4u

* clear and precharge while the reset holds
xclr det rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xpre sense rstn vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xrip rstn rst vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xrin rstn rst vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* trip
xtrp trip sense vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xtrn trip sense vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* membrane feedback, current limited from vbn
xfbs mem trip fbs vssa sg13_lv_nmos w=0.5u l=0.13u
xfbl fbs vbn vssa vssa sg13_lv_nmos w=8u l=1u ng=4

* spike latch, reset dominant
* qb = nor(trip, q)
xl1p l1 trip vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xl2p qb q l1 vdda sg13_lv_pmos w=0.6u l=0.13u
xl1n qb trip vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xl2n qb q vssa vssa sg13_lv_nmos w=0.3u l=0.13u
* q = nor(done, qb)
xl3p l3 done vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xl4p q qb l3 vdda sg13_lv_pmos w=0.6u l=0.13u
xl3n q done vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xl4n q qb vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* output buffer
xo1p qn q vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xo1n qn q vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xo2p spike qn vdda vdda sg13_lv_pmos w=2u l=0.13u
xo2n spike qn vssa vssa sg13_lv_nmos w=1u l=0.13u

* width ramp, held low while spike is low
* starving device of 4 um2 per finger, about twenty bias units
xwsc wsrc vbp vdda vdda sg13_lv_pmos w=8u l=0.5u ng=4
xwsw ramp qn wsrc vdda sg13_lv_pmos w=1u l=0.13u
xwcl ramp qn vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xwc ramp vssa cap_cmim w=2.1u l=2.1u

* width end, sensed against two starved load units
* long channel, whose threshold spreads less over the corners than a short one's
xwse wend ramp vssa vssa sg13_lv_nmos w=0.3u l=2u
xwld wend vbp vdda vdda sg13_lv_pmos w=2u l=2u ng=2
xwpc wend spike vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xdnp done wend vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xdnn done wend vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends
