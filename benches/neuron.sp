neuron and reset with conveyor, membrane and photodiode model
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
* steps down from 875 nA, so that only the first step leaves the operating point
iphoto pd vssa pwl(0 0 10n 0 110n 875n 2.2u 875n 2.3u 500n 4.4u 500n 4.5u 125n 8u 125n 8.1u 40n 14u 40n 14.1u 20n)

* blocks, with the supply pins of neuron and reset metered
xbias iref vbn vcn vbp vcp vdda vssa nc_bias
xconv pd mem vg vbp vcp vdda vssa nc_conveyor
xmem mem vdda nc_membrane
vmeterneuron vdda vddneuron 0
vmeterreset vdda vddreset 0
xneuron mem rst spike vbn vcn vbp vcp vddneuron vssa nc_neuron
xreset mem spike rst vbn vbp vddreset vssa nc_reset

* wire loads
cspike spike vssa 5f
cmem mem vssa 5f
cvg vg vssa 10f

.option method=trap reltol=1e-4
.save v(mem) v(spike) v(vdda) i(vmeterneuron) i(vmeterreset)

.control
* Steps of 0.1 ns or less are needed to leave the operating point, which is the unstable equilibrium of the
* spike and reset loop. Gear integration with longer steps damps its growth and reports a stuck state.
tran 0.1n 26u

let current = vector(5)
let start = vector(5)
let finish = vector(5)
let current[0] = 875n
let current[1] = 500n
let current[2] = 125n
let current[3] = 40n
let current[4] = 20n
let start[0] = 1.2u
let start[1] = 2.6u
let start[2] = 4.8u
let start[3] = 8.4u
let start[4] = 14.4u
let finish[0] = 2.2u
let finish[1] = 4.4u
let finish[2] = 8u
let finish[3] = 14u
let finish[4] = 26u

* edge and crossing indicators
let level = mean(v(vdda)) / 2
let high = v(spike) gt level
let low = v(mem) lt (v(vdda) - 0.15)
let count = length(high)
let c1 = count - 1
let c2 = count - 2
let later = time[1,c1]
let rises = (high[1,c1] - high[0,c2]) gt 0.5
let falls = (low[1,c1] - low[0,c2]) gt 0.5
let settled = later gt 100n
let pulses_per_crossing = mean(rises * settled) / mean(falls * settled)

let period = vector(5)
let spacing = 1
let k = 0
while k < 5
  let a = start[k]
  let b = finish[k]
  let n = mean(rises * (later gt a) * (later lt b)) * c1
  meas tran tfirst when v(spike)=$&level rise=1 td=$&a
  meas tran tlast when v(spike)=$&level rise=$&n td=$&a
  let period[k] = (tlast - tfirst) / (n - 1)

  * shortest spacing in the window
  let j = 1
  let ta = tfirst
  while j < n
    let jn = j + 1
    meas tran tb when v(spike)=$&level rise=$&jn td=$&a
    if (tb - ta) < spacing
      let spacing = tb - ta
    end
    let ta = tb
    let j = j + 1
  end

  * supply of neuron and reset at 875 nA, less the photocurrent through the switch
  if k = 0
    meas tran ineuron avg i(vmeterneuron) from=$&tfirst to=$&tlast
    meas tran ireset avg i(vmeterreset) from=$&tfirst to=$&tlast
    let supply = ineuron + ireset - current[0]
  end

  * static trip on the slowest ramp
  if k = 4
    meas tran vtrip find v(mem) when v(spike)=$&level rise=1 td=$&a
    meas tran vtop find v(vdda) when v(spike)=$&level rise=1 td=$&a
    let threshold = vtop - vtrip
  end
  let k = k + 1
end

* threshold charge from the two lowest currents, whose lost times are taken as equal
let qth = current[3] * current[4] * (period[4] - period[3]) / (current[3] - current[4])
let lost = period - qth / current
let qth_fc = qth * 1e15
let threshold_mv = threshold * 1e3
let lost_ns_875n = lost[0] * 1e9
let lost_ns_500n = lost[1] * 1e9
let lost_ns_125n = lost[2] * 1e9
let lost_ns_40n = lost[3] * 1e9
let lost_ns_20n = lost[4] * 1e9
let spacing_min_ns = spacing * 1e9
let supply_ua_875n = supply * 1e6
let period_ns_875n = period[0] * 1e9
print qth_fc threshold_mv lost_ns_125n lost_ns_500n lost_ns_875n lost_ns_40n lost_ns_20n
print pulses_per_crossing spacing_min_ns supply_ua_875n period_ns_875n
.endc
.end
