DABRA conversion control cosimulation smoke test

.option num_threads=1

* stimulus
vspike spike_in 0 pulse(0 1.2 0 100p 100p 78.025n 156.25n)
vclk clk_in 0 pulse(0 1.2 500n 1n 1n 499n 1u)
vrst rst_in 0 pwl(0 0 1u 0 1.001u 1.2)

* input bridges
* in_low equals in_high so that an edge never passes through the unknown state,
* which Icarus would count as a second rising edge of spike.
abridge [spike_in clk_in rst_in] [spike clk rst_n] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p

* conversion control
* the first node of each list is the most significant bit of the wrapped vector
actrl [rst_n clk spike] [valid c7 c6 c5 c4 c3 c2 c1 c0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/dabra_ctrl_cosim.vvp"] delay=100p

* output bridges
aout [valid c7 c6 c5 c4 c3 c2 c1 c0] [valid_out c7_out c6_out c5_out c4_out c3_out c2_out c1_out c0_out] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

.control
save valid_out c7_out c6_out c5_out c4_out c3_out c2_out c1_out c0_out
tran 1n 70u
let code = c0_out + 2*c1_out + 4*c2_out + 8*c3_out + 16*c4_out + 32*c5_out + 64*c6_out + 128*c7_out

* a missing vvp only warns, so the first strobe is measured to make that visible
meas tran first_valid when v(valid_out)=0.5 rise=1
meas tran strobes integ valid_out from=0 to=70u
meas tran code_second find code at=45u
meas tran code_third find code at=65u
print code_second code_third
rusage totalcputime
.endc

.end
