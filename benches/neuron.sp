neuron and reset with conveyor, membrane and photodiode model
* The pump is absent, so the common-gate device carries all of the photocurrent.

.param iin=20n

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
iphoto pd vssa pwl(0 0 10n 0 110n {iin})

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

.option method=gear reltol=1e-4
.save v(mem) v(spike) v(vdda) i(vmeterneuron) i(vmeterreset)

.control
* currents, first edge used and edges counted per run
* The first edges leave the operating point and the conveyor settling.
let current = vector(5)
let first = vector(5)
let span = vector(5)
let stop = vector(5)
let current[0] = 20n
let current[1] = 40n
let current[2] = 125n
let current[3] = 500n
let current[4] = 875n
let first[0] = 2
let first[1] = 2
let first[2] = 2
let first[3] = 3
let first[4] = 3
let span[0] = 2
let span[1] = 3
let span[2] = 4
let span[3] = 8
let span[4] = 10
let stop[0] = 10.3u
let stop[1] = 8.6u
let stop[2] = 3.6u
let stop[3] = 2.2u
let stop[4] = 1.5u

let period = vector(5)
let edges = 0
let crossings = 0
let spacing = 1
let supply = 0

let k = 0
while k < 5
  let value = current[k]
  alterparam iin = $&value
  reset
  let finish = stop[k]
  tran 20p $&finish

  * period over the counted edges
  let n1 = first[k]
  let n2 = first[k] + span[k]
  meas tran tfirst when v(spike)=0.6 rise=$&n1
  meas tran tlast when v(spike)=0.6 rise=$&n2
  let period[k] = (tlast - tfirst) / span[k]

  * spike edges against membrane resets over the run
  let level = vdd / 2
  let high = v(spike) gt level
  let low = v(mem) lt (v(vdda) - 0.15)
  let count = length(high)
  let rises = high[1,count-1] - high[0,count-2]
  let falls = low[1,count-1] - low[0,count-2]
  let edges = edges + mean(rises gt 0.5) * (count - 1)
  let crossings = crossings + mean(falls gt 0.5) * (count - 1)

  * shortest spacing from the first counted edge on
  let j = n1
  while j < n2
    let jn = j + 1
    meas tran ta when v(spike)=0.6 rise=$&j
    meas tran tb when v(spike)=0.6 rise=$&jn
    if (tb - ta) < spacing
      let spacing = tb - ta
    end
    let j = j + 1
  end

  * supply of neuron and reset at the highest current, photocurrent through the switch removed
  if k = 4
    meas tran ineuron avg i(vmeterneuron) from=$&tfirst to=$&tlast
    meas tran ireset avg i(vmeterreset) from=$&tfirst to=$&tlast
    let supply = ineuron + ireset - value
  end

  * static trip from the slowest ramp
  if k = 0
    meas tran vtrip find v(mem) when v(spike)=0.6 rise=$&n1
    meas tran vtop find v(vdda) when v(spike)=0.6 rise=$&n1
    let threshold = vtop - vtrip
  end
  let k = k + 1
end

* threshold charge from the two low currents, whose lost times are taken as equal
let qth = current[0] * current[1] * (period[0] - period[1]) / (current[1] - current[0])
let lost = period - qth / current
let qth_fc = qth * 1e15
let threshold_mv = threshold * 1e3
let lost_ns_20n = lost[0] * 1e9
let lost_ns_40n = lost[1] * 1e9
let lost_ns_125n = lost[2] * 1e9
let lost_ns_500n = lost[3] * 1e9
let lost_ns_875n = lost[4] * 1e9
let pulses_per_crossing = edges / crossings
let spacing_min_ns = spacing * 1e9
let supply_ua_875n = supply * 1e6
let period_ns_875n = period[4] * 1e9
print qth_fc threshold_mv lost_ns_20n lost_ns_40n lost_ns_125n lost_ns_500n lost_ns_875n
print pulses_per_crossing spacing_min_ns supply_ua_875n period_ns_875n
.endc
.end
