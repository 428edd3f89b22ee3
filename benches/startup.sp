dabra start-up at 500 nA
.param iin=500n iref=100n tstep=1n trim=4 gain=8
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18 rshunt=1e12

* supply ramp from 0 in 10 us
vsupply vsupply 0 pwl(0 0 10u {vdd})
rsupply vsupply vdda 1
vground vssa 0 0
.include benches/common/front.spice
iphoto pd vssa pwl(0 0 {tstep} 0 {tstep+100n} {iin})
.save v(spike) v(vdda)

.control
tran 1n 22u 0 10n
wrdata spike.txt v(spike) v(vdda)
.endc
.end
