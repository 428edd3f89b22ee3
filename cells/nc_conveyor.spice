* nc_conveyor
.subckt nc_conveyor pd mem vg vbp vcp vdda vssa

* common-gate device
* 50 of the 64 unit fingers (w=0.15u l=0.13u), the short channel keeps vg above the booster's knee at 10 nA
* written as 50 single units like the pump's drawn copies, because the kit draws mismatch per
* instance: one 50-finger instance gets one small shift while the extracted copies get one each,
* which in weak inversion biased the copies' share of the input by +12% on average
xcg1 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg2 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg3 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg4 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg5 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg6 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg7 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg8 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg9 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg10 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg11 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg12 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg13 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg14 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg15 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg16 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg17 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg18 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg19 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg20 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg21 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg22 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg23 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg24 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg25 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg26 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg27 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg28 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg29 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg30 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg31 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg32 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg33 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg34 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg35 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg36 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg37 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg38 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg39 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg40 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg41 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg42 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg43 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg44 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg45 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg46 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg47 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg48 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg49 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u
xcg50 cgd vg pd vssa sg13_lv_nmos w=0.15u l=0.13u

* cascode, gate on vdda
* it holds the common-gate drain where the steering pairs hold the copies' drains, so the copies
* keep their ratio, and it keeps the reset's step on mem off vg
xcas mem vdda cgd vssa sg13_lv_nmos w=4.2u l=0.13u ng=14

* booster
* 8u/2u sets pd near 0.19 V at about 0.9 uA
xbo vg pd vssa vssa sg13_lv_nmos w=8u l=2u

* booster load, 20 vbp units
* cascode w/l matches the 20 units so the load stays saturated
xld1 ldc vbp vdda vdda sg13_lv_pmos w=20u l=2u ng=20
xld2 vg vcp ldc vdda sg13_lv_pmos w=1.3u l=0.13u

* lag network on vg
* about 350 kohm and 0.39 pF: the booster keeps its dc gain for pd, and above about 1.2 MHz
* the gain falls to gm times rz (about 10), which gives the 1 uA crossing its margin with the
* drawn pump's wiring on vg (l=865u left 43 deg at slow, 1 uA; 680u balances that against
* 100 nA at fast)
xrz vg vz vssa rppd w=0.5u l=680u
xcc vz vssa cap_cmim w=16u l=16u
.ends
