neuron and reset with conveyor, bench membrane and photodiode model
* no pump, so the common-gate device carries all of the photocurrent

* supply
vsupply vsupply 0 {vdd}
rsupply vsupply vdda 1
vground vssa 0 0

* reference current, as a pmos mirror output would deliver it
ireference vdda iref 100n
rreference vdda iref 1g
creference vdda iref 1p

* photodiode
xphotodiode vssa pd dantenna w=73u l=73u
* steps down from 875 nA, then a short over-range step
iphoto pd vssa pwl(0 0 10n 0 110n 875n 1.3u 875n 1.4u 500n 2.8u 500n 2.9u 125n 7.3u 125n 7.35u 20u 7.8u 20u)

* blocks, with the supply pins of neuron and reset metered
xbias iref vbn vcn vbp vcp vdda vssa nc_bias
xconv pd mem vg vbp vcp vdda vssa nc_conveyor
* about 200 fF, the gain-trimmed membrane at its middle code
xmemb mem vdda cap_cmim w=11.5u l=11.5u
vmeterneuron vdda vddneuron 0
vmeterreset vdda vddreset 0
xneuron mem rst spike vbn vcn vbp vcp vddneuron vssa nc_neuron
xreset mem spike rst vbn vbp vddreset vssa nc_reset

* static trip copy, held clear so that its supply current is the threshold device's current,
* its membrane ramped slowly through 1 kohm, and a copy of the cell's sink with det at 0.3 V
vmeterstatic vdda vddstatic 0
vstatic staticsource vdda pwl(0 -0.2 7.8u -0.55)
rstatic staticsource memstatic 1k
vrststatic rststatic vssa {vdd}
xstatic memstatic rststatic spikestatic vbn vcn vbp vcp vddstatic vssa nc_neuron
cstatic spikestatic vssa 5f
vsinkcopy sinkdrain vssa 0.3
xsinkcascode sinkdrain vcn sinksource vssa sg13_lv_nmos w=1u l=0.3u
xsinkunits sinksource vbn vssa vssa sg13_lv_nmos w=48u l=2u ng=48

* first clock buffer of the counter and wire loads
xclockbuffer spikeclock spike vdda vssa sg13g2_buf_4
cspike spike vssa 5f
cmem mem vssa 5f
cvg vg vssa 10f

* idle levels for the operating point
.ic v(mem)={vdd} v(spike)=0 v(rst)=0

.option method=gear reltol=1e-4
.save v(mem) v(spike) v(rst) v(vdda) i(vmeterneuron) i(vmeterreset) v(memstatic) i(vmeterstatic) i(vsinkcopy)

.control
tran 0.1n 7.8u
let level = mean(v(vdda)) / 2

* static trip: the copy's threshold device current reaches the sink current
* both are averaged over 50 ns, because the switching of the cell under test kicks the bias lines
let dropstatic = v(vdda) - v(memstatic)
let ithreshold = i(vmeterstatic)
let isink = -i(vsinkcopy)
let tw = 0.2u
let threshold = 0
let ipast = 0
let tpast = 0
while tw < 7.7u
  let tw2 = tw + 50n
  meas tran iavg avg ithreshold from=$&tw to=$&tw2
  meas tran savg avg isink from=$&tw to=$&tw2
  if threshold = 0
    if iavg > savg
      let tmid = tw + 25n
      let ratio = (savg - ipast) / (iavg - ipast)
      let tstatic = tpast + ratio * (tmid - tpast)
      meas tran threshold find dropstatic at=$&tstatic
    end
  end
  let ipast = iavg
  let tpast = tw + 25n
  let tw = tw2
end
let threshold_mv = threshold * 1e3
let dropv = v(vdda) - v(mem)

* windows: 875 nA, 500 nA, 125 nA and 20 uA
let current = vector(4)
let start = vector(4)
let finish = vector(4)
let current[0] = 875n
let current[1] = 500n
let current[2] = 125n
let current[3] = 20u
let start[0] = 0.45u
let start[1] = 1.6u
let start[2] = 3.4u
let start[3] = 7.45u
let finish[0] = 1.3u
let finish[1] = 2.8u
let finish[2] = 7.3u
let finish[3] = 7.8u

* rising spike edges and membrane crossings
let high = v(spike) gt level
let low = dropv gt (threshold / 2)
let count = length(high)
let c1 = count - 1
let c2 = count - 2
let later = time[1,c1]
let rises = (high[1,c1] - high[0,c2]) gt 0.5
let falls = (low[1,c1] - low[0,c2]) gt 0.5
* spikes between the first membrane crossing after 0.3 us and the last one
let half = threshold / 2
meas tran tcfirst when dropv=$&half rise=1 td=0.3u
meas tran tclast when dropv=$&half rise=last
let inside = (later gt (tcfirst - 0.05n)) * (later lt (tclast - 0.05n))
let pulses_per_crossing = mean(rises * inside) / mean(falls * inside)

let lost = vector(3)
let delay = vector(3)
let spacing = 1
let highmin = 1
let lowmin = 1
* the 125 nA window goes first, because its ramp gives the membrane capacitance
let order = vector(4)
let order[0] = 2
let order[1] = 1
let order[2] = 0
let order[3] = 3
let m = 0
while m < 4
  let k = order[m]
  let a = start[k]
  let b = finish[k]
  let n = floor(mean(rises * (later gt a) * (later lt b)) * c1 + 0.5)

  * high, low and spacing of every pulse in the window
  let j = 1
  meas tran ta when v(spike)=$&level rise=1 td=$&a
  let tfirst = ta
  while j < n
    meas tran tf when v(spike)=$&level fall=1 td=$&ta
    let jn = j + 1
    meas tran tb when v(spike)=$&level rise=$&jn td=$&a
    if (tf - ta) < highmin
      let highmin = tf - ta
    end
    if (tb - tf) < lowmin
      let lowmin = tb - tf
    end
    if (tb - ta) < spacing
      let spacing = tb - ta
    end
    let tprevious = ta
    let ta = tb
    let j = j + 1
  end

  if k < 3
    * last period: ideal ramp from the level at the reset's release to the static trip
    * the capacitance comes from the whole 125 nA ramp, so the lost time at 125 nA is the time from the
    * trip crossing to the next release, and the other currents add what the reset's kick on vg changes
    meas tran trelease when v(rst)=$&level fall=1 td=$&tprevious
    meas tran dstart find dropv at=$&trelease
    meas tran tcross when dropv=$&threshold rise=1 td=$&trelease
    let delay[k] = ta - tcross
    if k = 2
      let capacitance = current[2] * (tcross - trelease) / (threshold - dstart)
    end
    let ideal = capacitance * (threshold - dstart) / current[k]
    let lost[k] = ta - tprevious - ideal
  end

  * supply of neuron and reset at 875 nA, less the photocurrent through the switch
  if k = 0
    meas tran ineuron avg i(vmeterneuron) from=$&tfirst to=$&ta
    meas tran ireset avg i(vmeterreset) from=$&tfirst to=$&ta
    let supply = ineuron + ireset - current[0]
  end
  let m = m + 1
end

meas tran memmin min v(mem) from=0.3u to=7.3u
meas tran memover min v(mem) from=7.3u to=7.8u

let qth_fc = capacitance * threshold * 1e15
let membrane_ff = capacitance * 1e15
let delay_ns_875n = delay[0] * 1e9
let delay_ns_500n = delay[1] * 1e9
let delay_ns_125n = delay[2] * 1e9
let lost_ns_875n = lost[0] * 1e9
let lost_ns_500n = lost[1] * 1e9
let lost_ns_125n = lost[2] * 1e9
let lost_change_ns = abs(lost[2] - lost[0]) * 1e9
let spike_high_ns = highmin * 1e9
let spike_low_ns = lowmin * 1e9
let spacing_min_ns = spacing * 1e9
let supply_ua_875n = supply * 1e6
let mem_min_v = memmin
let mem_min_v_20u = memover
print threshold_mv qth_fc membrane_ff
print delay_ns_125n delay_ns_500n delay_ns_875n
print lost_ns_125n lost_ns_500n lost_ns_875n lost_change_ns
print spike_high_ns spike_low_ns pulses_per_crossing spacing_min_ns
print supply_ua_875n mem_min_v mem_min_v_20u
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
