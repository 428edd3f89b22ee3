* front

* reference current, as a pmos mirror output would deliver it
ireference vdda iref {iref}
rreference vdda iref 1g
creference vdda iref 1p

* photodiode, its current source is the bench's own
xphotodiode vssa pd dantenna w=73u l=73u

* trim pins
vtrim0 trim0s 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1s 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2s 0 {vdd*floor(trim/4)}
rtrim0 trim0s trim0 1k
rtrim1 trim1s trim1 1k
rtrim2 trim2s trim2 1k

* gain pins
vgain0 gain0s 0 {vdd*(gain-2*floor(gain/2))}
vgain1 gain1s 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
vgain2 gain2s 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
vgain3 gain3s 0 {vdd*floor(gain/8)}
rgain0 gain0s gain0 1k
rgain1 gain1s gain1 1k
rgain2 gain2s gain2 1k
rgain3 gain3s gain3 1k

.include cells/dabra_core.spice
xcore pd spike iref trim0 trim1 trim2 gain0 gain1 gain2 gain3 vdda vssa dabra_core

* first gate of dabra_ctrl on spike, on the digital supply
vdigital vddd 0 {vddd}
xspikebuffer spike_clock spike vddd vssa sg13g2_buf_4

* idle state for the operating point
* the spike and reset loop has an unstable equilibrium that the solver finds first, so the idle
* levels of its nodes are held while the operating point is solved and released at the start
.ic v(xcore.mem)={vdd} v(spike)=0 v(xcore.rst)=0
* with the drawn neuron and reset the operating point at slow fails unless the reset's ramp and
* sensor are held high as well
.ic v(xcore.xreset.idle)={vdd} v(xcore.xreset.sense)={vdd} v(xcore.xreset.ramp)={vdd}
