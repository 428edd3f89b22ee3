dabra power at 1 uA
.param iin=1u iref=100n tstep=100n trim=4 gain=8 ripple=0
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18
.include benches/common/supply.spice
.include benches/common/front.spice
iphoto pd vssa pwl(0 0 {tstep} 0 {tstep+100n} {iin})
.save v(spike) v(vsupply) i(vsupply)

.control
tran 1n 22.5u 0 10n
* window of 20 us after 2.2 us of settling
let supply_power = -v(vsupply) * i(vsupply)
meas tran power_w avg supply_power from=2.2u to=22.2u
let analog_uw = abs(power_w) * 1e6
print analog_uw
wrdata spike.txt v(spike)
.endc
.end
