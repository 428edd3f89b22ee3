* nc_pump
.subckt nc_pump pd vg mem rst trim0 trim1 trim2 vbn vbp vdda vssa

* copies of the common-gate unit
xcb db vg pd vssa sg13_lv_nmos w=1.05u l=0.13u ng=7
xc0 d0 vg pd vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xc1 d1 vg pd vssa sg13_lv_nmos w=0.3u l=0.13u ng=2
xc2 d2 vg pd vssa sg13_lv_nmos w=0.6u l=0.13u ng=4

* steering switches (PMOS, complementary gates)
xsbm db pb mem vdda sg13_lv_pmos w=0.3u l=0.13u
xsbd db p vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xs0m d0 gm0 mem vdda sg13_lv_pmos w=0.3u l=0.13u
xs0d d0 gd0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xs1m d1 gm1 mem vdda sg13_lv_pmos w=0.3u l=0.13u
xs1d d1 gd1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xs2m d2 gm2 mem vdda sg13_lv_pmos w=0.3u l=0.13u
xs2d d2 gd2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u

* half-size dummies on mem, driven by the complementary gate (charge-injection cancel)
xybm mem p mem vdda sg13_lv_pmos w=0.15u l=0.13u
xy0m mem gd0 mem vdda sg13_lv_pmos w=0.15u l=0.13u
xy1m mem gd1 mem vdda sg13_lv_pmos w=0.15u l=0.13u
xy2m mem gd2 mem vdda sg13_lv_pmos w=0.15u l=0.13u

* dump on vdda
* a dump below vdda makes the copies' drains carry a fixed charge onto mem at every pulse

* one-shot
* rst inverter
xirp rstb rst vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xirn rstb rst vssa vssa sg13_lv_nmos w=0.15u l=0.13u
* ramp: held at vssa by rst, charged by two vbp units in series, about 25 nA, 4 um2
xrr ramp rst vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xrs1 rs vbp vdda vdda sg13_lv_pmos w=1u l=2u
xrs2 ramp vbp rs vdda sg13_lv_pmos w=1u l=2u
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

* trim decode, bit k: gm = nor(p, !trim), gd = !gm
* gd follows gm through one more inverter, so at the pump's start the mem switch closes
* before the dump switch opens (make before break); a floating copy drain would otherwise
* be kicked by the dump gate's edge and dump that charge onto mem (the 1-finger bit was
* lost that way). At the end the mem switch opens first; the drain then goes to vdda.
xt0p t0b trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xt0n t0b trim0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xm0p1 m0x p vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xm0p2 gm0 t0b m0x vdda sg13_lv_pmos w=0.3u l=0.13u
xm0n1 gm0 p vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xm0n2 gm0 t0b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xd0p gd0 gm0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xd0n gd0 gm0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u

xt1p t1b trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xt1n t1b trim1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xm1p1 m1x p vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xm1p2 gm1 t1b m1x vdda sg13_lv_pmos w=0.3u l=0.13u
xm1n1 gm1 p vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xm1n2 gm1 t1b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xd1p gd1 gm1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xd1n gd1 gm1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u

xt2p t2b trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xt2n t2b trim2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xm2p1 m2x p vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xm2p2 gm2 t2b m2x vdda sg13_lv_pmos w=0.3u l=0.13u
xm2n1 gm2 p vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xm2n2 gm2 t2b vssa vssa sg13_lv_nmos w=0.15u l=0.13u
xd2p gd2 gm2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xd2n gd2 gm2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u
.ends
