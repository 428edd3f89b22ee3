* nc_reset
.subckt nc_reset mem spike rst vbn vbp vdda vssa

* reset switch and half-size dummy
xsw mem rstd vdda vdda sg13_lv_pmos w=4u l=0.13u
xdum mem rst mem vdda sg13_lv_pmos w=2u l=0.13u

* spike complement
xsip spiken spike vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xsin spiken spike vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* ramp, held low by spike and parked at vdda when idle
xrcl ramp spike vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xrpk ramp rst vdda vdda sg13_lv_pmos w=0.3u l=0.13u
* short for current per area, 4 um2 for matching
* the switch keeps the source's drain off the ramp while spike holds it low, so no current is drawn
* then and the drain's charge lifts the ramp at once when spike falls
xrsc rsrc vbp vdda vdda sg13_lv_pmos w=8u l=0.5u ng=4
xrsw ramp spike rsrc vdda sg13_lv_pmos w=0.5u l=0.13u

* trip sensor with starved load, two bias units
xsen sense ramp vssa vssa sg13_lv_nmos w=1u l=0.13u
xsld sld vbp vdda vdda sg13_lv_pmos w=2u l=2u ng=2
xsls sense rstd sld vdda sg13_lv_pmos w=0.5u l=0.13u
xspc sense spiken vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* rst = spike or sense
xnp1 nor1 spike vdda vdda sg13_lv_pmos w=1u l=0.13u
xnp2 idle sense nor1 vdda sg13_lv_pmos w=1u l=0.13u
xnn1 idle spike vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xnn2 idle sense vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xrp rst idle vdda vdda sg13_lv_pmos w=1u l=0.13u
xrn rst idle vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xdp rstd rst vdda vdda sg13_lv_pmos w=2u l=0.13u
xdn rstd rst vssa vssa sg13_lv_nmos w=1u l=0.13u
.ends
