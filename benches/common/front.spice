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
