* nc_membrane
.subckt nc_membrane mem vdda
* 9 x 9 um, about 123 fF at typical: with the parasitics and the detector's overshoot the
* charge per pulse puts 500 nA near mid-scale
xc1 mem vdda cap_cmim w=9u l=9u
.ends
