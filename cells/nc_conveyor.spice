* nc_conveyor
.subckt nc_conveyor pd mem vg vbp vcp vdda vssa

* common-gate device
* 50 of the 64 unit fingers (w=0.15u l=0.13u), the short channel keeps vg above the booster's knee at 10 nA
xcg cgd vg pd vssa sg13_lv_nmos w=7.5u l=0.13u ng=50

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
