dabra core at up to four input levels
.param iin1=500n iin2=500n iin3=500n iin4=500n end1=20u end2=40u end3=60u tstop=21.4u
.param iref=100n trim=4 gain=8 ripple=0
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18 rshunt=1e12
.include benches/common/supply.spice
.include benches/common/front.spice

* photocurrent levels with 100 ns edges
* the photocurrent flows from t=0: with no current pd has no path but the photodiode's leakage,
* and the operating point of a mismatch sample then ran pd into the diode's forward region and failed
iphoto pd vssa pwl(0 {iin1} {end1} {iin1} {end1+100n} {iin2}
+ {end2} {iin2} {end2+100n} {iin3} {end3} {iin3} {end3+100n} {iin4})

.save v(spike) v(xcore.xpump.run)
.tran 1n {tstop} 0 10n

.control
run
wrdata window.txt v(spike) v(xcore.xpump.run)
.endc
.end
