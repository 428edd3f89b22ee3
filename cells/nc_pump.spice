* nc_pump
.subckt nc_pump pd vg mem rst trim0 trim1 trim2 vbn vbp vdda vssa

* copies of the common-gate unit
* steps of two units, so that the span of 5 to 19 units holds the lost time of the slow corner
* as well as that of the fast corner
xcb db vg pd vssa sg13_lv_nmos w=0.75u l=0.13u ng=5
xc0 d0 vg pd vssa sg13_lv_nmos w=0.3u l=0.13u ng=2
xc1 d1 vg pd vssa sg13_lv_nmos w=0.6u l=0.13u ng=4
xc2 d2 vg pd vssa sg13_lv_nmos w=1.2u l=0.13u ng=8

* steering pair
* nmos pair with its sources on the steered drain db, so that db sits one gate drop below vdda
* whether the copies feed mem or the dump, and moves no charge between them
xsbm mem run db vssa sg13_lv_nmos w=0.3u l=0.13u
xsbd vdda dumpb db vssa sg13_lv_nmos w=0.3u l=0.13u

* dummy on mem, half width, on the complementary gate
xybm mem dumpb mem vssa sg13_lv_nmos w=0.15u l=0.13u

* trim selection, static, so that only run and dumpb switch at each pulse
* a set bit joins its copy to db, a clear bit holds it on the dump
* the dump switches are narrow, so that a copy on the dump sits nearer the level of db
xs0m db trim0 d0 vssa sg13_lv_nmos w=0.3u l=0.13u
xs0d vdda trimb0 d0 vssa sg13_lv_nmos w=0.15u l=0.13u
xs1m db trim1 d1 vssa sg13_lv_nmos w=0.3u l=0.13u
xs1d vdda trimb1 d1 vssa sg13_lv_nmos w=0.15u l=0.13u
xs2m db trim2 d2 vssa sg13_lv_nmos w=0.3u l=0.13u
xs2d vdda trimb2 d2 vssa sg13_lv_nmos w=0.15u l=0.13u

* trim complements
xt0p trimb0 trim0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xt0n trimb0 trim0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xt1p trimb1 trim1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xt1n trimb1 trim1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xt2p trimb2 trim2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xt2n trimb2 trim2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* local line
* the one-shot hangs on a local diode rather than on vbp, because vbp also sets the booster
* load and a millivolt kick on it moves vg for the whole pump interval
* a quarter of a vbp unit, 8 um2 for matching
xmb vloc vbp vdda vdda sg13_lv_pmos w=1u l=8u
xml vloc vloc vssa vssa sg13_lv_nmos w=1u l=8u
* about 38 fF, so the trip's kick on vloc stays small and leaves no shift that grows with the pulse rate
xmc vloc vssa cap_cmim w=5u l=5u

* ramp, held at vdda whenever the pump is idle
* the starving current is steered, never cut, so its drain and vloc stay put
* w=4.2u sets T_p near 47 ns at tt on the drawn ramp, whose wiring and the rising edge of run
* about double the schematic interval
xrsc rn vloc vssa vssa sg13_lv_nmos w=4.2u l=4u
xrsa ramp run rn vssa sg13_lv_nmos w=0.15u l=0.13u
xrsb vdda dumpb rn vssa sg13_lv_nmos w=0.15u l=0.13u
xrcl ramp run vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xrcp ramp vdda cap_cmim w=1.2u l=1.2u

* trip sensor on the ramp, with a starved load from vloc
* the load is cut and sense pulled up once senseb falls, so the trip regenerates and leaves no idle current
* w/l of a vbp unit, so the trip is its source-gate drop at the load current
xsen sense ramp vdda vdda sg13_lv_pmos w=0.5u l=1u
* twice the diode, about 25 nA
xsld sld vloc vssa vssa sg13_lv_nmos w=1u l=4u
xsls sense senseb sld vssa sg13_lv_nmos w=0.15u l=0.13u
xspr sense rst vssa vssa sg13_lv_nmos w=0.15u l=0.13u
* a long device in series limits the crowbar current while sense rises slowly, and keeps
* its gate off sense
xsip senseb sense sp vdda sg13_lv_pmos w=0.15u l=0.13u
xsir sp vssa vdda vdda sg13_lv_pmos w=0.15u l=2u
xsin senseb sense vssa vssa sg13_lv_nmos w=0.15u l=0.13u
* long, so the trip regenerates gently
xsfb sfb senseb vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xsfe sense rst sfb vdda sg13_lv_pmos w=0.15u l=0.13u

* run = nor(rst, sense), high while the pump runs
xnp1 nq rst vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnp2 run sense nq vdda sg13_lv_pmos w=0.15u l=0.13u
xnn1 run rst vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xnn2 run sense vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xrnp dumpb run vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xrnn dumpb run vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends
