dabra conversion of 500 nA with dabra_ctrl
.param iin=500n iref=100n tstep=100n trim=4 gain=8 ripple=0
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18
.include benches/common/supply.spice
.include benches/common/front.spice
iphoto pd vssa pwl(0 0 {tstep} 0 {tstep+100n} {iin})

* bench clock and reset on vddd
vclock clock_source 0 pulse(0 {vddd} 500n 1n 1n 499n 1u)
rclock clock_source clock 50
vreset reset_source 0 pwl(0 0 1u 0 1.001u {vddd})
rreset reset_source reset 50

* bridges and conversion control
* one threshold per bridge, so that an edge never passes through the unknown state
aspike [spike_clock] [spike_digital] spike_bridge
.model spike_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
alogic [reset clock] [rst_n clk] logic_bridge
.model logic_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
actrl [rst_n clk spike_digital] [valid c7 c6 c5 c4 c3 c2 c1 c0] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dabra_ctrl_cosim.vvp"] delay=100p
aout [valid c7 c6 c5 c4 c3 c2 c1 c0] [valid_out c7_out c6_out c5_out c4_out c3_out c2_out c1_out c0_out] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

.save v(spike) v(clock) v(valid_out) v(c0_out) v(c1_out) v(c2_out) v(c3_out) v(c4_out) v(c5_out) v(c6_out) v(c7_out)

.control
tran 1n 44u 0 10n
* a vvp that fails to load only warns, so the first strobe is measured to void such a run
meas tran first_valid when v(valid_out)=0.5 rise=1
wrdata convert.txt v(spike) v(clock) v(valid_out) v(c0_out) v(c1_out) v(c2_out) v(c3_out) v(c4_out) v(c5_out) v(c6_out) v(c7_out)
.endc
.end
