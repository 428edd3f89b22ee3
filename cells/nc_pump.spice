* nc_pump
.subckt nc_pump pd vg mem rst trim0 trim1 trim2 vbn vbp vdda vssa

* copies of the common-gate unit
* steps of two units, so that the span of 5 to 19 units holds the lost time of the slow corner
* as well as that of the fast corner
xcb db vg pd vssa sg13_lv_nmos w=0.75u l=0.13u ng=5
xc0 d0 vg pd vssa sg13_lv_nmos w=0.3u l=0.13u ng=2
xc1 d1 vg pd vssa sg13_lv_nmos w=0.6u l=0.13u ng=4
xc2 d2 vg pd vssa sg13_lv_nmos w=1.2u l=0.13u ng=8

* steering pairs
* nmos pairs with their sources on the copy drain, so that drain sits one gate drop below vdda
* whether the copy feeds mem or the dump, and moves no charge between them
xsbm mem run db vssa sg13_lv_nmos w=0.3u l=0.13u
xsbd vdda dumpb db vssa sg13_lv_nmos w=0.3u l=0.13u
xs0m mem steer0 d0 vssa sg13_lv_nmos w=0.3u l=0.13u
xs0d vdda dump0 d0 vssa sg13_lv_nmos w=0.3u l=0.13u
xs1m mem steer1 d1 vssa sg13_lv_nmos w=0.3u l=0.13u
xs1d vdda dump1 d1 vssa sg13_lv_nmos w=0.3u l=0.13u
xs2m mem steer2 d2 vssa sg13_lv_nmos w=0.3u l=0.13u
xs2d vdda dump2 d2 vssa sg13_lv_nmos w=0.3u l=0.13u

* dummies on mem, half width, on the complementary gate
xybm mem dumpb mem vssa sg13_lv_nmos w=0.15u l=0.13u
xy0m mem dump0 mem vssa sg13_lv_nmos w=0.15u l=0.13u
xy1m mem dump1 mem vssa sg13_lv_nmos w=0.15u l=0.13u
xy2m mem dump2 mem vssa sg13_lv_nmos w=0.15u l=0.13u

* rst complement
xirp rstb rst vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xirn rstb rst vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* local line
* the one-shot hangs on a local diode rather than on vbp, because vbp also sets the booster
* load and a millivolt kick on it moves vg for the whole pump interval
* a quarter of a vbp unit, 8 um2 for matching
xmb vloc vbp vdda vdda sg13_lv_pmos w=1u l=8u
xml vloc vloc vssa vssa sg13_lv_nmos w=1u l=8u
* about 38 fF, so the trip's kick on vloc stays small and leaves no shift that grows with the pulse rate
xmc vloc vssa cap_cmim w=5u l=5u

* ramp, preset to vdda by rst
* the starving current is steered, never cut, so its drain and vloc stay put
* 6 times the diode, about 75 nA, sets T_p near 47 ns on the drawn ramp, whose wiring doubles its capacitance
xrsc rn vloc vssa vssa sg13_lv_nmos w=3u l=4u
xrsa ramp run rn vssa sg13_lv_nmos w=0.15u l=0.13u
xrsb vdda dumpb rn vssa sg13_lv_nmos w=0.15u l=0.13u
xrcl ramp rstb vdda vdda sg13_lv_pmos w=0.15u l=0.13u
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

* dumpb = nand(rstb, senseb), low while the pump runs
xnp1 dumpb rstb vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnp2 dumpb senseb vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnn1 dumpb rstb nr vssa sg13_lv_nmos w=0.15u l=0.13u
xnn2 nr senseb vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xrnp run dumpb vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xrnn run dumpb vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* trim drive, dump = nand(run, trim)
xd0p1 dump0 run vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xd0p2 dump0 trim0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xd0n1 dump0 run n0 vssa sg13_lv_nmos w=0.15u l=0.13u
xd0n2 n0 trim0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xm0p steer0 dump0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xm0n steer0 dump0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u

xd1p1 dump1 run vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xd1p2 dump1 trim1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xd1n1 dump1 run n1 vssa sg13_lv_nmos w=0.15u l=0.13u
xd1n2 n1 trim1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xm1p steer1 dump1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xm1n steer1 dump1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u

xd2p1 dump2 run vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xd2p2 dump2 trim2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xd2n1 dump2 run n2 vssa sg13_lv_nmos w=0.15u l=0.13u
xd2n2 n2 trim2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xm2p steer2 dump2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xm2n steer2 dump2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends
