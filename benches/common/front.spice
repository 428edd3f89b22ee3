* front

* reference current, as a pmos mirror output would deliver it
ireference vdda iref {iref}
rreference vdda iref 1g
creference vdda iref 1p

* photodiode
xphotodiode vssa pd dantenna w=73u l=73u
iphoto pd vssa pwl(0 0 {tstep} 0 {tstep+100n} {iin})

* trim pins
vtrim0 trim0s 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1s 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2s 0 {vdd*floor(trim/4)}
rtrim0 trim0s trim0 1k
rtrim1 trim1s trim1 1k
rtrim2 trim2s trim2 1k

.include cells/dabra_core.spice
xcore pd spike iref trim0 trim1 trim2 vdda vssa dabra_core

* idle state for the operating point
* the spike and reset loop has an unstable equilibrium that the solver finds first, so the idle
* levels of its nodes are held while the operating point is solved and released at the start
.ic v(xcore.mem)={vdd} v(spike)=0 v(xcore.rst)=0
