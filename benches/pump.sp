pump with conveyor, photodiode model and membrane on a real membrane ramp

.param iin=500n per={78.4f/iin}

* supply, with the pump's ground metered
vsupply vdda 0 {vdd}
vground vssa 0 0
vmeter vssa pumpgnd 0

* reference current, as a pmos mirror output would deliver it
ireference vdda iref 100n
rreference vdda iref 1g
creference vdda iref 1p

* photodiode
xphotodiode vssa pd dantenna w=73u l=73u
iphoto pd vssa {iin}

* blocks, with the membrane currents of conveyor and pump metered
xbias iref vbn vcn vbp vcp vdda vssa nc_bias
xconv pd memc vg vbp vcp vdda vssa nc_conveyor
vconv mem memc 0
xpump pd vg memp rst trim0 trim1 trim2 vbn vbp vdda pumpgnd nc_pump
vpump mem memp 0
xmemb mem vdda cap_cmim w=11.5u l=11.5u

* reset switch and half-size dummy as in nc_reset, rst high for 5 ns at the top of each period
xswitch mem gate vdda vdda sg13_lv_pmos w=4u l=0.13u
xdummy mem rst mem vdda sg13_lv_pmos w=2u l=0.13u
vgate gates 0 pulse(0 {vdd} 5n 0.3n 0.3n {per-5.6n} {per})
vrst rsts 0 pulse({vdd} 0 5n 0.3n 0.3n {per-5.6n} {per})
rgate gates gate 1k
rrst rsts rst 1k

* trim pins, stepped through the codes during a reset
* each code holds for three periods and the last two are measured, so that the charge moved by
* the step and its disturbance of vg and pd stay in the first period, whose interval is not measured
* with hold set, code 4 is set during the first reset and kept
.param hold=0 settle=3
.param t1={hold ? 1n : (settle+3)*per+1n} t2={hold ? 2n : t1+3*per} t3={hold ? 3n : t2+3*per}
.param t4={hold ? 4n : t3+3*per} t5={hold ? 1 : t4+3*per} t6={hold ? 2 : t5+3*per} t7={hold ? 3 : t6+3*per}
vtrim0 trim0s 0 pwl(0 0 {t1} 0 {t1+0.3n} {vdd} {t2} {vdd} {t2+0.3n} 0 {t3} 0 {t3+0.3n} {vdd}
+ {t4} {vdd} {t4+0.3n} 0 {t5} 0 {t5+0.3n} {vdd} {t6} {vdd} {t6+0.3n} 0 {t7} 0 {t7+0.3n} {vdd})
vtrim1 trim1s 0 pwl(0 0 {t2} 0 {t2+0.3n} {vdd} {t4} {vdd} {t4+0.3n} 0 {t6} 0 {t6+0.3n} {vdd})
vtrim2 trim2s 0 pwl(0 0 {t4} 0 {t4+0.3n} {vdd})
rtrim0 trim0s trim0 1k
rtrim1 trim1s trim1 1k
rtrim2 trim2s trim2 1k

* wire loads
cmem mem vssa 8f
cvg vg vssa 4f
cpd pd vssa 20f
crst rst vssa 5f

.option method=gear reltol=1e-4
.save i(vconv) i(vpump) i(vmeter) v(rst) v(xpump.run)

.control
* Each figure is taken over whole periods, from 3 ns before a reset to 3 ns before the next, so
* that the reset kick on vg, which makes the currents borrow early in a period and repay late,
* drops out. About 3 us pass before the first measured period, for the loop and the bias lines
* to settle from the operating point. Codes 0 to 7 then take three periods each, and the charges
* are the means over the last two. At 125 nA code 4 is held from the start.
* The pump charge q of a period is the integral of the pump's mem current, and the membrane
* current im is the conveyor's mem charge over the period. q = tau im + q0, so tau is the slope
* of q against im between two currents, and the constant part q0 drops out.
let currents = vector(3)
let currents[0] = 500n
let currents[1] = 875n
let currents[2] = 125n
let charge = vector(24)
let membrane = vector(24)
let supply = 0
let tp = 0
let run = 0
while run < 3
  let current = currents[run]
  alterparam iin = $&current
  let period = 78.4f / current
  let settle = floor(3u / period) + 1
  alterparam settle = $&settle
  let code = 0
  let codes = 8
  let stop = (settle + 24) * period
  if run = 2
    alterparam hold = 1
    let code = 4
    let codes = 5
    let stop = (settle + 2) * period
  end
  reset
  * a code step is about 0.1 fC per period, and a 0.5 ns step limit scattered the steps by a third
  tran 0.05n $&stop 0 0.2n
  while code < codes
    let measured = settle + 3*code + 1
    if run = 2
      let measured = settle
    end
    let start = measured * period - 3n
    let finish = start + 2 * period
    meas tran qpump integ i(vpump) from=$&start to=$&finish
    meas tran qconv integ i(vconv) from=$&start to=$&finish
    let charge[8*run + code] = qpump / 2
    let membrane[8*run + code] = qconv / (2 * period)
    if run = 1
      if code = 4
        meas tran qmeter integ i(vmeter) from=$&start to=$&finish
        let supply = -qmeter / 2
      end
    end
    if run = 0
      if code = 4
        let level = vecmax(v(rst)) / 2
        let fall = measured + 1
        meas tran tstart when v(rst)=$&level fall=$&fall
        meas tran tend when v(xpump.run)=$&level fall=$&fall
        let tp = tend - tstart
      end
    end
    let code = code + 1
  end
  let run = run + 1
end

* proportional part, from 500 and 875 nA
let tau = vector(8)
let code = 0
while code < 8
  let tau[code] = (charge[8 + code] - charge[code]) / (membrane[8 + code] - membrane[code])
  let code = code + 1
end
let taulow = (charge[4] - charge[20]) / (membrane[4] - membrane[20])
let tauhigh = tau[4]
let constant = charge[4] - taulow * membrane[4]

* supply of one-shot and steering drive, as the mean ground charge of a period at 875 nA repeated
* at 12.75 MHz
let oneshot_ua = supply * 12.75e6 * 1e6
let tp_ns = tp * 1e9
let tau_ns = tau * 1e9
let tau_ns_code0 = tau_ns[0]
let tau_ns_code1 = tau_ns[1]
let tau_ns_code2 = tau_ns[2]
let tau_ns_code3 = tau_ns[3]
let tau_ns_code4 = tau_ns[4]
let tau_ns_code5 = tau_ns[5]
let tau_ns_code6 = tau_ns[6]
let tau_ns_code7 = tau_ns[7]
let charge_const_fc = constant * 1e15
let tau_ns_code4_low = taulow * 1e9
let tau_ns_code4_high = tauhigh * 1e9
let tau_change_pct = 100 * abs(taulow - tauhigh) / ((taulow + tauhigh) / 2)
let step_min_ns = tau_ns[1] - tau_ns[0]
let code = 1
while code < 7
  if (tau_ns[code + 1] - tau_ns[code]) < step_min_ns
    let step_min_ns = tau_ns[code + 1] - tau_ns[code]
  end
  let code = code + 1
end
let span_low_ns = tau_ns[0]
let span_high_ns = tau_ns[7]
print tp_ns
print tau_ns_code0 tau_ns_code1 tau_ns_code2 tau_ns_code3 tau_ns_code4 tau_ns_code5 tau_ns_code6 tau_ns_code7
print charge_const_fc tau_ns_code4_low tau_ns_code4_high tau_change_pct
print step_min_ns span_low_ns span_high_ns oneshot_ua
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
