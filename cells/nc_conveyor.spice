* nc_conveyor
* Regulated cascode input conveyor.
* Common-gate device: 50 of the 64 unit fingers (unit w=0.15u l=0.13u); nc_pump holds
* the other 14 (7 base + 1 + 2 + 4), on the same vg and pd.
* Booster: NMOS 8u/2u at about 0.9 uA (20 vbp units, vcp cascode), DC gain about 36.
* Lag network rz+cc on vg: above about 1 MHz the booster gain drops to gm*rz (about 17),
* so the 1 uA crossing sees a low gain while the DC gain keeps pd within a few mV.
* vbrk is a 0 V loop-probe source in series with the booster gate (pd -> pdg); the
* stability bench injects through its AC magnitude. It is a wire at DC and in transient.
.subckt nc_conveyor pd mem vg vbp vcp vdda vssa

* common-gate device, 50 unit fingers of w=0.15u l=0.13u
xcg mem vg pd vssa sg13_lv_nmos w=7.5u l=0.13u ng=50

* booster, gate on pd through the loop probe
vbrk pdg pd 0
xbo vg pdg vssa vssa sg13_lv_nmos w=8u l=2u

* booster load, 20 vbp units (about 1 uA) with a short cascode on vcp (W/L matched to 20 units)
xld1 ldc vbp vdda vdda sg13_lv_pmos w=20u l=2u ng=20
xld2 vg vcp ldc vdda sg13_lv_pmos w=1.3u l=0.13u

* lag network: about 600 kohm (rhigh, 441 squares) and about 0.24 pF
xrz vg vz vssa rhigh w=0.5u l=200u
xcc vz vssa cap_cmim w=12.5u l=12.5u
.ends
