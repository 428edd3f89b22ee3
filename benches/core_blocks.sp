dabra core blocks with the membrane currents of conveyor and pump metered, for the model's block figures
.param iin1=125n iin2=500n iin3=875n iin4=875n end1=8u end2=11u end3=14u tstop=14u
.param iref=100n trim=4 gain=8 ripple=0
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18 rshunt=1e12
.include benches/common/supply.spice

* reference current, as a pmos mirror output would deliver it
ireference vdda iref {iref}
rreference vdda iref 1g
creference vdda iref 1p

* photodiode and its current, levels with 100 ns edges from t=0
xphotodiode vssa pd dantenna w=73u l=73u
iphoto pd vssa pwl(0 {iin1} {end1} {iin1} {end1+100n} {iin2}
+ {end2} {iin2} {end2+100n} {iin3} {end3} {iin3} {end3+100n} {iin4})

* trim and gain pins
vtrim0 trim0s 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1s 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2s 0 {vdd*floor(trim/4)}
rtrim0 trim0s trim0 1k
rtrim1 trim1s trim1 1k
rtrim2 trim2s trim2 1k
vgain0 gain0s 0 {vdd*(gain-2*floor(gain/2))}
vgain1 gain1s 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
vgain2 gain2s 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
vgain3 gain3s 0 {vdd*floor(gain/8)}
rgain0 gain0s gain0 1k
rgain1 gain1s gain1 1k
rgain2 gain2s gain2 1k
rgain3 gain3s gain3 1k

* the blocks and wire loads of dabra_core, with the conveyor's and the pump's membrane currents metered
xbias iref vbn vcn vbp vcp vdda vssa nc_bias
xconv pd memc vg vbp vcp vdda vssa nc_conveyor
vconv mem memc 0
xmem mem gain0 gain1 gain2 gain3 vdda vssa nc_membrane
xneuron mem rst spike vbn vcn vbp vcp vdda vssa nc_neuron
xreset mem spike rst vbn vbp vdda vssa nc_reset
xpump pd vg memp rst trim0 trim1 trim2 vbn vbp vdda vssa nc_pump
vpump mem memp 0
cwmem mem vssa 5f
cwvg vg vssa 2f
cwpd pd vssa 20f
cwspike spike vssa 5f
cwrst rst vssa 5f
cwvbn vbn vssa 10f
cwvcn vcn vssa 10f
cwvbp vbp vdda 10f
cwvcp vcp vdda 10f

* first gate of dabra_ctrl on spike, on the digital supply
vdigital vddd 0 {vddd}
xspikebuffer spike_clock spike vddd vssa sg13g2_buf_4

* idle state for the operating point, as in the core decks
.ic v(mem)={vdd} v(spike)=0 v(rst)=0
.ic v(xreset.idle)={vdd} v(xreset.sense)={vdd} v(xreset.ramp)={vdd}

.save v(spike) v(rst) i(vconv) i(vpump)
.tran 1n {tstop} 0 10n

.control
run
wrdata core_blocks.txt v(spike) v(rst) i(vconv) i(vpump)
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
