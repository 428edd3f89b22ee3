* nc_pump
* Dead-time compensation pump. NMOS copies of the conveyor's common-gate unit finger
* (w=0.15u l=0.13u, gate vg, source pd): base copy 7 fingers, always steered; binary
* copies 1, 2, 4 fingers steered when trim0..trim2 is set, otherwise on mem all the time.
* With the conveyor's 50 fingers: s(n) = (7 + n)/64.
* One-shot: rst high holds the ramp at vssa and the sense node at vdda. After rst falls a
* starved current (two vbp units in series, about 25 nA, 4 um2) charges the ramp; the sense
* NMOS trips when it carries its starved load (two vbp units in series). The trip pulls
* the ramp to vdda (regenerative, and the ramp source then carries no current).
* p = !rst & sense steers the selected copies onto mem for T_p, else onto the dump node
* (diode-connected PMOS, about vdda - 0.2 V at the copies' current).
.subckt nc_pump pd vg mem rst trim0 trim1 trim2 vbn vbp vdda vssa

* ---- copies of the common-gate unit
xcb db vg pd vssa sg13_lv_nmos w=1.05u l=0.13u ng=7
xc0 d0 vg pd vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xc1 d1 vg pd vssa sg13_lv_nmos w=0.3u l=0.13u ng=2
xc2 d2 vg pd vssa sg13_lv_nmos w=0.6u l=0.13u ng=4

* ---- steering switches (PMOS, complementary gates)
xsbm db pb mem vdda sg13_lv_pmos w=0.3u l=0.13u
xsbd db p dump vdda sg13_lv_pmos w=0.3u l=0.13u
xs0m d0 gm0 mem vdda sg13_lv_pmos w=0.3u l=0.13u
xs0d d0 gd0 dump vdda sg13_lv_pmos w=0.3u l=0.13u
xs1m d1 gm1 mem vdda sg13_lv_pmos w=0.3u l=0.13u
xs1d d1 gd1 dump vdda sg13_lv_pmos w=0.3u l=0.13u
xs2m d2 gm2 mem vdda sg13_lv_pmos w=0.3u l=0.13u
xs2d d2 gd2 dump vdda sg13_lv_pmos w=0.3u l=0.13u

* ---- dump node
xdmp dump dump vdda vdda sg13_lv_pmos w=6u l=0.13u ng=4
xcdm dump vdda cap_cmim w=4u l=4u

* ---- one-shot
* rst inverter
xirp rstb rst vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xirn rstb rst vssa vssa sg13_lv_nmos w=0.15u l=0.13u
* ramp: held at vssa by rst, charged by two vbp units in series, about 25 nA, 4 um2
xrr ramp rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xrs1 rs vbp vdda vdda sg13_lv_pmos w=1u l=2u
xrs2 ramp vbp rs vdda sg13_lv_pmos w=1u l=2u
* regenerative pull-up of the ramp after the trip
xru ramp sense vdda vdda sg13_lv_pmos w=0.15u l=0.13u
* sensing stage: NMOS on the ramp, starved PMOS load (two vbp units in series)
xsn sense ramp vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xsl1 sl vbp vdda vdda sg13_lv_pmos w=1u l=2u
xsl2 sense vbp sl vdda sg13_lv_pmos w=1u l=2u
* sense preset while rst is high
xsr sense rstb vdda vdda sg13_lv_pmos w=0.3u l=0.13u
* pb = nand(rstb, sense), p = !pb
xnp1 pb rstb vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnp2 pb sense vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xnn1 pb rstb nx vssa sg13_lv_nmos w=0.3u l=0.13u
xnn2 nx sense vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xip p pb vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xin p pb vssa vssa sg13_lv_nmos w=0.15u l=0.13u

* ---- trim decode, bit k: gm = nor(p, !trim), gd = nand(pb, trim)
xt0p t0b trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xt0n t0b trim0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xm0p1 m0x p vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xm0p2 gm0 t0b m0x vdda sg13_lv_pmos w=0.3u l=0.13u
xm0n1 gm0 p vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xm0n2 gm0 t0b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xd0p1 gd0 pb vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xd0p2 gd0 trim0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xd0n1 gd0 pb d0x vssa sg13_lv_nmos w=0.3u l=0.13u
xd0n2 d0x trim0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u

xt1p t1b trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xt1n t1b trim1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xm1p1 m1x p vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xm1p2 gm1 t1b m1x vdda sg13_lv_pmos w=0.3u l=0.13u
xm1n1 gm1 p vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xm1n2 gm1 t1b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xd1p1 gd1 pb vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xd1p2 gd1 trim1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xd1n1 gd1 pb d1x vssa sg13_lv_nmos w=0.3u l=0.13u
xd1n2 d1x trim1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u

xt2p t2b trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xt2n t2b trim2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xm2p1 m2x p vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xm2p2 gm2 t2b m2x vdda sg13_lv_pmos w=0.3u l=0.13u
xm2n1 gm2 p vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xm2n2 gm2 t2b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xd2p1 gd2 pb vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xd2p2 gd2 trim2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xd2n1 gd2 pb d2x vssa sg13_lv_nmos w=0.3u l=0.13u
xd2n2 d2x trim2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u
.ends
