neuron cell bench: membrane ramp through the trip, detection delay and spike high time

.param islope=875n

vsupply vdda 0 {vdd}
vground vssa 0 0

* bias lines from unit diodes at 50 nA, as nc_bias sets them
ibn vdda vbn 50n
xbn vbn vbn vssa vssa sg13_lv_nmos w=1u l=2u
cbn vbn vssa 1p
icn vdda vcn 50n
xcn vcn vcn vssa vssa sg13_lv_nmos w=0.15u l=10u
ccn vcn vssa 100f
ibp vbp vssa 50n
xbp vbp vbp vdda vdda sg13_lv_pmos w=1u l=2u
cbp vbp vdda 100f
icp vcp vssa 50n
xcp vcp vcp vdda vdda sg13_lv_pmos w=0.15u l=10u
ccp vcp vdda 100f

* membrane held at vdda, then discharged at a constant current
xmemb mem vdda cap_cmim w=11.5u l=11.5u
xhold mem holdgate vdda vdda sg13_lv_pmos w=2u l=0.13u
vholdgate holdgate vssa pwl(0 0 40n 0 40.2n {vdd})
isink mem vssa {islope}

* detector cleared until the membrane is released
vrst rst vssa pwl(0 {vdd} 40n {vdd} 40.2n 0)
xneuron mem rst spike vbn vcn vbp vcp vdda vssa nc_neuron
cspike spike vssa 5f

.ic v(mem)={vdd} v(spike)=0
.option method=gear
.save v(mem) v(spike) v(vdda)

.control
tran 0.02n 400n
let level = v(vdda)[0] / 2
let drop = v(vdda) - v(mem)
* a latch that powers up set fires once before the release, so edges are taken after it
meas tran trise when v(spike)=$&level rise=1 td=41n
meas tran tfall when v(spike)=$&level fall=1 td=$&trise
meas tran droptrip find drop at=$&trise
let spike_high_ns = (tfall - trise) * 1e9
let trip_drop_mv = droptrip * 1e3
echo "spike_high_ns = $&spike_high_ns"
echo "trip_drop_mv = $&trip_drop_mv"
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
