dabra power at 1 uA
.param iin=1u iref=100n trim=4 gain=8 ripple=0
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18 rshunt=1e12
.include benches/common/supply.spice
.include benches/common/front.spice
* the photocurrent flows from t=0: with no current pd has no path but the photodiode's leakage,
* and the operating point of a mismatch sample then ran pd into the diode's forward region and failed
iphoto pd vssa dc {iin}
.save v(spike) v(vsupply) i(vsupply)

.control
* about 45 pulses after 2.2 us of settling; the power is averaged over whole pulse periods
tran 1n 6.3u 0 10n
let supply_power = -v(vsupply) * i(vsupply)
wrdata spike.txt v(spike) supply_power
.endc
.end
