dabra_ctrl on the spike train of the core
* the core runs first without any XSPICE element, because one such element doubles the time
* points of every pulse; the control has no path back into the core, so it replays the train

* spike_clock edges of the core, each 100 ps late as through an input bridge
aspike [spike] spike_train
.model spike_train d_source(input_file="spike_edges.txt")

* bench clock and reset on vddd
vclock clock_source 0 pulse(0 {vddd} 500n 1n 1n 499n 1u)
rclock clock_source clock 50
vreset reset_source 0 pwl(0 0 1u 0 1.001u {vddd})
rreset reset_source reset 50
alogic [reset clock] [rst_n clk] logic_bridge
.model logic_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

* conversion control
actrl [rst_n clk spike] [valid c7 c6 c5 c4 c3 c2 c1 c0] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dabra_ctrl_cosim.vvp"] delay=100p
aout [valid c7 c6 c5 c4 c3 c2 c1 c0] [valid_out c7_out c6_out c5_out c4_out c3_out c2_out c1_out c0_out] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

.save v(clock) v(valid_out) v(c0_out) v(c1_out) v(c2_out) v(c3_out) v(c4_out) v(c5_out) v(c6_out) v(c7_out)

.control
tran 1n 44u
* a vvp that fails to load only warns, so the first strobe is measured to void such a run
meas tran first_valid when v(valid_out)=0.5 rise=1
wrdata control.txt v(clock) v(valid_out) v(c0_out) v(c1_out) v(c2_out) v(c3_out) v(c4_out) v(c5_out) v(c6_out) v(c7_out)
.endc
.end
