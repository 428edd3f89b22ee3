membrane block bench: capacitance at each gain code, switch leakage and unit settling

.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

vsupply vdda 0 {vdd}
vground vssa 0 0

* ramp cell: held at vdda by a reset switch, then discharged by 1 uA
vgain0 gainsource0 vssa {vdd*b0}
vgain1 gainsource1 vssa {vdd*b1}
vgain2 gainsource2 vssa {vdd*b2}
vgain3 gainsource3 vssa {vdd*b3}
rgain0 gainsource0 gain0 1k
rgain1 gainsource1 gain1 1k
rgain2 gainsource2 gain2 1k
rgain3 gainsource3 gain3 1k
xramp mem gain0 gain1 gain2 gain3 vdda vssa nc_membrane
xreset mem resetgate vdda vdda sg13_lv_pmos w=2u l=0.13u
vresetgate resetgate vssa pwl(0 0 20n 0 20.2n {vdd})
isink mem vssa 1u

* pins of the other cells, every unit out or every unit in
vlow lowsource vssa 0
rlow lowsource low 1k
vhigh highsource vssa {vdd}
rhigh highsource high 1k

* leakage cells: every unit out, mem held 0.5 V and 0.1 V below vdda
xleakdeep memdeep low low low low vdda vssa nc_membrane
vdeep vdda memdeep 0.5
xleakshallow memshallow low low low low vdda vssa nc_membrane
vshallow vdda memshallow 0.1

* leakage with every unit in, through the plate holds
xleakin memin high high high high vdda vssa nc_membrane
vin vdda memin 0.5

* switch time constant: every unit in, mem held 0.5 V below vdda, small signal on mem
xtau memtau high high high high vdda vssa nc_membrane
vtau vdda memtau dc 0.5 ac 1

* settling cell: every unit in, mem stepped down by 0.4 V and back through 100 ohm
xsettle memstep high high high high vdda vssa nc_membrane
vstep stepsource vssa pwl(0 {vdd} 20n {vdd} 20.1n {vdd-0.4} 70n {vdd-0.4} 70.1n {vdd})
rstep stepsource memstep 100

.options method=gear
.save v(vdda) v(mem) v(memstep) v(xsettle.p0) v(xsettle.p3a) i(vdeep) i(vshallow) i(vin)
+ v(memtau) v(xtau.p0) v(xtau.p3a)

.control
* plate following mem: 3 dB down at 1 / (2 pi R_on C)
ac dec 40 1e7 1e12
let follow0 = mag(v(xtau.p0) / v(memtau))
let follow3 = mag(v(xtau.p3a) / v(memtau))
meas ac corner0 when follow0=0.70711 fall=1
meas ac corner3 when follow3=0.70711 fall=1
let tau_ns = 1e9 / (2 * pi * corner0)
if corner3 < corner0
  let tau_ns = 1e9 / (2 * pi * corner3)
end
set tau = "$&tau_ns"

* capacitance from the ramp between 0.05 and 0.35 V below vdda
set caps = ( )
setplot const
let code = 0
while code < 16
  alterparam code = $&code
  reset
  tran 0.2n 220n
  let upper = v(vdda)[0] - 0.05
  let lower = v(vdda)[0] - 0.35
  meas tran tupper when v(mem)=$&upper fall=1
  meas tran tlower when v(mem)=$&lower fall=1
  let capacitance = 1e-6 * (tlower - tupper) / 0.3
  set caps = ( $caps $&capacitance )
  let code = code + 1
end

* leakage and settling, with a fine step
tran 10p 120n
let supply = v(vdda)[0]
meas tran leakdeep find i(vdeep) at=19n
meas tran leakshallow find i(vshallow) at=19n
meas tran leakin find i(vin) at=19n
let down = supply - 0.4 + 0.004
let up = supply - 0.004
meas tran downplate0 when v(xsettle.p0)=$&down fall=last
meas tran downplate3 when v(xsettle.p3a)=$&down fall=last
meas tran upplate0 when v(xsettle.p0)=$&up rise=last
meas tran upplate3 when v(xsettle.p3a)=$&up rise=last

* figures, with 55 fF of outside parasitics added for span and steps
* a step is the rise from one code to the next over the total at the lower code
let cap = vector(16)
let k = 0
foreach value $caps
  let cap[k] = $value
  let k = k + 1
end
let total = cap + 55e-15
let steps = 100 * (total[1,15] - total[0,14]) / total[0,14]
let cap_ff_code0 = cap[0] * 1e15
let cap_ff_code8 = cap[8] * 1e15
let cap_ff_code15 = cap[15] * 1e15
let span_ratio = total[15] / total[0]
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let deepest = 1e12 * abs(leakdeep)
let shallowest = 1e12 * abs(leakshallow)
let leak_pa = deepest
if shallowest > deepest
  let leak_pa = shallowest
end
let settle_down = 1e9 * (downplate0 - 20n)
if downplate3 > downplate0
  let settle_down = 1e9 * (downplate3 - 20n)
end
let settle_up = 1e9 * (upplate0 - 70n)
if upplate3 > upplate0
  let settle_up = 1e9 * (upplate3 - 70n)
end
let settle_ns = settle_down
if settle_up > settle_down
  let settle_ns = settle_up
end
echo "cap_ff_code0 = $&cap_ff_code0"
echo "cap_ff_code8 = $&cap_ff_code8"
echo "cap_ff_code15 = $&cap_ff_code15"
echo "span_ratio = $&span_ratio"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "leak_pa = $&leak_pa"
echo "settle_ns = $&settle_ns"
let leak_code15_pa = 1e12 * abs(leakin)
echo "leak_code15_pa = $&leak_code15_pa"
echo "tau_ns = $tau"
print cap steps settle_down settle_up
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
