pd node movement from 10 nA to 1 uA
* the membrane is held near its mean level, vdda - 0.17 V, through 1 kohm, so the mean of
* pd is its operating point at each current
vdd vdda 0 {vdd}
iref vdda iref 100n
rref vdda iref 1g
cref vdda iref 1p
xb iref vbn vcn vbp vcp vdda 0 nc_bias
xc pd mem vg vbp vcp vdda 0 nc_conveyor
xp pd vg mem rst trim0 trim1 trim2 vbn vbp vdda 0 nc_pump
xm mem gain0 gain1 gain2 gain3 vdda 0 nc_membrane
* gain code 8 through 1 kohm
vg0 g0s 0 0
vg3 g3s 0 {vdd}
rg0 g0s gain0 1k
rg1 g0s gain1 1k
rg2 g0s gain2 1k
rg3 g3s gain3 1k
vms mems 0 {vdd-0.17}
rms mems mem 1k
* photodiode: n+/p-sub diode about 73 um square (4.6 pF) with the photocurrent
xpd 0 pd dantenna w=73u l=73u
iin pd 0 1u
vrst rst 0 0
* trim code 4 through 1 kohm
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 {vdd}
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
.control
alter iin dc=10n
op
set p10 = "$&v(pd)"
set g10 = "$&v(vg)"
alter iin dc=1u
op
let pd_10n_mv = 1000*$p10
let pd_1u_mv = 1000*v(pd)
let shift_mv = 1000*abs(v(pd) - $p10)
let vg_10n_mv = 1000*$g10
let vg_1u_mv = 1000*v(vg)
echo "pd_10n_mv = $&pd_10n_mv"
echo "pd_1u_mv = $&pd_1u_mv"
echo "shift_mv = $&shift_mv"
echo "vg_10n_mv = $&vg_10n_mv"
echo "vg_1u_mv = $&vg_1u_mv"
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
