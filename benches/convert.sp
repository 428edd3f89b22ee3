dabra core at 500 nA for a conversion by dabra_ctrl
.param iin=500n iref=100n trim=4 gain=8 ripple=0
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18 rshunt=1e12
.include benches/common/supply.spice
.include benches/common/front.spice
* the photocurrent flows from t=0: with no current pd has no path but the photodiode's leakage,
* and the operating point of a mismatch sample then ran pd into the diode's forward region and failed
iphoto pd vssa dc {iin}
.save v(spike) v(spike_clock)

.control
tran 1n 44u 0 10n
wrdata convert.txt v(spike) v(spike_clock)
.endc
.end
