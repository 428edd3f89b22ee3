pump cell alone: pump interval and charge steered onto mem at trim code 4

vsupply vdda 0 {vdd}
vground vssa 0 0

* gate lines from diodes of nc_bias size on ideal 50 nA sinks
ibp vbp vssa 50n
xbp vbp vbp vdda vdda sg13_lv_pmos w=1u l=2u
xcbp vbp vdda cap_cmim w=7u l=7u
ibn vdda vbn 50n
xbn vbn vbn vssa vssa sg13_lv_nmos w=1u l=2u

* common-gate device at full scale, 50 of the 64 units, its source held at the photodiode level
vpd pd vssa 0.2
icg vdda vg 781n
xcg vg vg pd vssa sg13_lv_nmos w=7.5u l=0.13u ng=50

* membrane held 0.2 V below vdda, its current metered
vmem vdda mem 0.2

* rst high for 5 ns every 200 ns, trim pins at code 4
vrst rsts vssa pulse(0 {vdd} 20n 0.3n 0.3n 5n 200n)
rrst rsts rst 1k
vtrim low vssa 0
vtrimhigh high vssa {vdd}
rtrim0 low trim0 1k
rtrim1 low trim1 1k
rtrim2 high trim2 1k

xdut pd vg mem rst trim0 trim1 trim2 vbn vbp vdda vssa nc_pump

.option method=gear
.save v(rst) v(xdut.run) i(vmem) i(vpd)

.control
tran 0.05n 640n 0 0.5n

* third period, 3 ns before its reset to 3 ns before the next
let level = vecmax(v(rst)) / 2
meas tran tstart when v(rst)=$&level fall=3
meas tran tend when v(xdut.run)=$&level fall=3
meas tran charge integ i(vmem) from=417n to=617n
let middle = (tstart + tend) / 2
meas tran current find i(vmem) at=$&middle
meas tran source find i(vpd) at=$&middle
let tp_ns = 1e9 * (tend - tstart)
let charge_fc = 1e15 * charge
let current_na = 1e9 * current

* the copies return through pd with the common-gate device, whose 781 nA is taken out
let share = current / (source - 781n)
echo "tp_ns = $&tp_ns"
echo "charge_fc = $&charge_fc"
echo "current_na = $&current_na"
echo "share = $&share"
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
