reset cell bench: rst asserted by a spike and held after it falls

vsupply vdda 0 {vdd}
vground vssa 0 0

* pmos bias line from a unit diode at 50 nA, as nc_bias sets it
ibp vbp vssa 50n
xbp vbp vbp vdda vdda sg13_lv_pmos w=1u l=2u
cbp vbp vdda 100f
ibn vdda vbn 50n
xbn vbn vbn vssa vssa sg13_lv_nmos w=1u l=2u

* membrane 0.45 V below vdda when the spike arrives
xmemb mem vdda cap_cmim w=11.5u l=11.5u
isink mem vssa 875n

* spike of 3 ns from an inverter pair, as the neuron's output stage drives it
vspike spikesource vssa pwl(0 0 100n 0 100.1n {vdd} 103n {vdd} 103.1n 0)
xsp1 spikemid spikesource vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xsn1 spikemid spikesource vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xsp2 spike spikemid vdda vdda sg13_lv_pmos w=2u l=0.13u
xsn2 spike spikemid vssa vssa sg13_lv_nmos w=1u l=0.13u

xreset mem spike rst vbn vbp vdda vssa nc_reset
crst rst vssa 3f

.ic v(mem)={vdd-0.45} v(rst)=0 v(spike)=0
.option method=gear
.save v(mem) v(spike) v(rst) v(vdda)

.control
tran 0.01n 130n
let level = v(vdda)[0] / 2
* edges after the power-up settling
meas tran spikerise when v(spike)=$&level rise=1 td=90n
meas tran spikefall when v(spike)=$&level fall=1 td=90n
meas tran rstrise when v(rst)=$&level rise=1 td=90n
meas tran rstfall when v(rst)=$&level fall=1 td=$&spikerise
let hold_ns = (rstfall - spikefall) * 1e9
let rst_delay_ns = (rstrise - spikerise) * 1e9
echo "hold_ns = $&hold_ns"
echo "rst_delay_ns = $&rst_delay_ns"
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
