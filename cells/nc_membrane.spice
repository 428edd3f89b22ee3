* nc_membrane
.subckt nc_membrane mem vdda
* 11 x 11 um: 181.5 fF area plus 1.8 fF perimeter at typical
xc1 mem vdda cap_cmim w=11u l=11u
.ends
