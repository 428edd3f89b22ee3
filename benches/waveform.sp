dabra core waveforms at one steady input
.param iin=500n iref=100n trim=4 gain=8 ripple=0 tstart=3u tstop=4.2u
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18 rshunt=1e12
.include benches/common/supply.spice
.include benches/common/front.spice

iphoto pd vssa {iin}

.save v(xcore.mem) v(spike) v(xcore.rst) v(xcore.xpump.run)
.tran 0.1n {tstop} {tstart} 1n

.control
run
wrdata waveforms.txt v(xcore.mem) v(spike) v(xcore.rst) v(xcore.xpump.run)
.endc
.end
