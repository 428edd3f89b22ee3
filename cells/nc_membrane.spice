* nc_membrane
.subckt nc_membrane mem gain0 gain1 gain2 gain3 vdda vssa

* fixed part
* sized on the extracted netlist, where the wiring adds about 27 fF on mem that this netlist does not hold
xf0 mem vdda cap_cmim w=2.08u l=2.08u
xf1 mem vdda cap_cmim w=2.08u l=2.08u
xf2 mem vdda cap_cmim w=2.08u l=2.08u
xf3 mem vdda cap_cmim w=2.08u l=2.08u
xf4 mem vdda cap_cmim w=2.08u l=2.08u
xf5 mem vdda cap_cmim w=2.08u l=2.08u
xf6 mem vdda cap_cmim w=2.08u l=2.08u

* gain units: each has its own plate, switch and hold, so that C(g) stays linear in g
* about 9.5 fF each with the switch, the well and the plate wiring
xu0 p0 vdda cap_cmim w=2.05u l=2.05u
xu1a p1a vdda cap_cmim w=2.05u l=2.05u
xu1b p1b vdda cap_cmim w=2.05u l=2.05u
xu2a p2a vdda cap_cmim w=2.05u l=2.05u
xu2b p2b vdda cap_cmim w=2.05u l=2.05u
xu2c p2c vdda cap_cmim w=2.05u l=2.05u
xu2d p2d vdda cap_cmim w=2.05u l=2.05u
xu3a p3a vdda cap_cmim w=2.05u l=2.05u
xu3b p3b vdda cap_cmim w=2.05u l=2.05u
xu3c p3c vdda cap_cmim w=2.05u l=2.05u
xu3d p3d vdda cap_cmim w=2.05u l=2.05u
xu3e p3e vdda cap_cmim w=2.05u l=2.05u
xu3f p3f vdda cap_cmim w=2.05u l=2.05u
xu3g p3g vdda cap_cmim w=2.05u l=2.05u
xu3h p3h vdda cap_cmim w=2.05u l=2.05u

* switches onto mem
* the well sits on the plate, so an on switch has no body effect at the bottom of the swing
* l=0.3u leaks a fifth of what l=0.13u does per um at the same on-resistance
* w=0.3u is as narrow as R_on C under 1 ns at slow allows, because the off switches set the leakage into mem
xs0 mem on0 p0 p0 sg13_lv_pmos w=0.3u l=0.3u
xs1a mem on1 p1a p1a sg13_lv_pmos w=0.3u l=0.3u
xs1b mem on1 p1b p1b sg13_lv_pmos w=0.3u l=0.3u
xs2a mem on2 p2a p2a sg13_lv_pmos w=0.3u l=0.3u
xs2b mem on2 p2b p2b sg13_lv_pmos w=0.3u l=0.3u
xs2c mem on2 p2c p2c sg13_lv_pmos w=0.3u l=0.3u
xs2d mem on2 p2d p2d sg13_lv_pmos w=0.3u l=0.3u
xs3a mem on3 p3a p3a sg13_lv_pmos w=0.3u l=0.3u
xs3b mem on3 p3b p3b sg13_lv_pmos w=0.3u l=0.3u
xs3c mem on3 p3c p3c sg13_lv_pmos w=0.3u l=0.3u
xs3d mem on3 p3d p3d sg13_lv_pmos w=0.3u l=0.3u
xs3e mem on3 p3e p3e sg13_lv_pmos w=0.3u l=0.3u
xs3f mem on3 p3f p3f sg13_lv_pmos w=0.3u l=0.3u
xs3g mem on3 p3g p3g sg13_lv_pmos w=0.3u l=0.3u
xs3h mem on3 p3h p3h sg13_lv_pmos w=0.3u l=0.3u

* plate holds to vdda while the bit is clear
* narrow and long: when the bit is set they are off and leak into mem
xh0 p0 hold0 vdda vdda sg13_lv_pmos w=0.15u l=1.5u
xh1a p1a hold1 vdda vdda sg13_lv_pmos w=0.15u l=1.5u
xh1b p1b hold1 vdda vdda sg13_lv_pmos w=0.15u l=1.5u
xh2a p2a hold2 vdda vdda sg13_lv_pmos w=0.15u l=1.5u
xh2b p2b hold2 vdda vdda sg13_lv_pmos w=0.15u l=1.5u
xh2c p2c hold2 vdda vdda sg13_lv_pmos w=0.15u l=1.5u
xh2d p2d hold2 vdda vdda sg13_lv_pmos w=0.15u l=1.5u
xh3a p3a hold3 vdda vdda sg13_lv_pmos w=0.15u l=1.5u
xh3b p3b hold3 vdda vdda sg13_lv_pmos w=0.15u l=1.5u
xh3c p3c hold3 vdda vdda sg13_lv_pmos w=0.15u l=1.5u
xh3d p3d hold3 vdda vdda sg13_lv_pmos w=0.15u l=1.5u
xh3e p3e hold3 vdda vdda sg13_lv_pmos w=0.15u l=1.5u
xh3f p3f hold3 vdda vdda sg13_lv_pmos w=0.15u l=1.5u
xh3g p3g hold3 vdda vdda sg13_lv_pmos w=0.15u l=1.5u
xh3h p3h hold3 vdda vdda sg13_lv_pmos w=0.15u l=1.5u

* decode: on = !gain, hold = gain
xi0p on0 gain0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xi0n on0 gain0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xj0p hold0 on0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xj0n hold0 on0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u

xi1p on1 gain1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xi1n on1 gain1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xj1p hold1 on1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xj1n hold1 on1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u

xi2p on2 gain2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xi2n on2 gain2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xj2p hold2 on2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xj2n hold2 on2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u

xi3p on3 gain3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xi3n on3 gain3 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xj3p hold3 on3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xj3n hold3 on3 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends
