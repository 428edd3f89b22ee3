dabra start-up at 500 nA
.param iin=500n iref=100n tstep=1n trim=4
.option method=trap reltol=1e-4

* supply ramp from 0 in 10 us
vsupply vsupply 0 pwl(0 0 10u {vdd})
rsupply vsupply vdda 1
vground vssa 0 0
.include benches/common/front.spice
.save v(spike) v(vdda)

.control
tran 1n 30u
wrdata spike.txt v(spike) v(vdda)
.endc
.end
