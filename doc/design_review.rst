Design review
=============

The plan was read against the specification before design work started, and again after the membrane was moved to vdda. Each finding below has its failing case, its severity, the fix taken into the design (or the reason for none) and the bench, row or run that covers it. Figures quoted in the coverage column are from the runs named in the datasheet table of the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 0.2 uA booster with the 4.6 pF photodiode leaves 26 to 42 degrees of phase margin at 1 uA.
     - serious
     - Booster near 1 uA with a defined gain, small capacitance on vg, and a lag network on vg that lowers the gain above the loop's crossing.
     - stability row at 10 nA, 100 nA and 1 uA at every corner, pd_node row
   * - R2
     - Detection delay spreads by 3 to 15 ns between 125 and 875 nA, and a model with one dead time misses the transistors.
     - serious
     - Fast detector output stage with early feedback from the detector node. The trim fits three currents.
     - neuron bench (lost time at three slopes), midpoint rows, model bench (lost time at three slopes with the core's blocks attached), model_agreement row at every corner with the agreement at 125 and 875 nA printed
   * - R3
     - A spike that stays high leaves an edge-started one-shot idle, and a withdrawn reset kick moves the code.
     - serious
     - rst follows the level of spike and holds for the refractory time after it falls. The neuron clears its detector and feedback while rst is high.
     - every core bench starts from an operating point without uic, startup row, pulse count printed by power, pulses per crossing in the neuron bench
   * - R4
     - Power at 1 uA reaches 5.6 to 6.5 uW with a mirror between the conveyor and the membrane.
     - serious
     - The membrane hangs from vdda and the common-gate device discharges it directly. One-shots use ratioed starving currents on small capacitors.
     - power row
   * - R5
     - One-shots ending on an inverter threshold follow VDD while detection does not, giving 1.06 to 1.2 LSB of supply shift.
     - serious
     - Membrane, reset level and threshold all ride on vdda. The detector and its sink are cascoded. One-shot ramps end on bias-derived trip levels. Half-size dummy on the reset switch.
     - supply row. The supply crossings at slow and fast have not been run.
   * - R6
     - A source-gate threshold and the capacitor corner give a gain of 1.4 to 1.5 at fast and 0.8 at slow.
     - serious for the range, no row fails
     - Kept and reported. The function row is a mid-range check.
     - code at 1 uA printed by the midpoint bench at each corner, gain_error (reported) and full scale printed by the model bench at each corner
   * - R7
     - A long common-gate device at fast and 10 nA puts the booster in triode and moves pd by 12 mV or more.
     - medium
     - Short-channel common-gate device, pd between 0.10 and 0.25 V.
     - pd_node row at the fast corner
   * - R8
     - A two-current trim reads a leakage offset at 70 C as dead time.
     - medium
     - Three-current fit with an offset term.
     - midpoint row at the fast corner, offset printed by the trim search
   * - R9
     - Headroom at ss, 0 C was budgeted with the typical pd voltage.
     - medium
     - The membrane branch keeps about 0.2 V at the slow corner.
     - midpoint and startup rows at the slow corner, block benches at the crossing corners (doc/runs/crossings.md)
   * - R10
     - 100 nA bias legs slewing 2 pF of line decoupling take about 14 us to start.
     - low
     - Line decoupling of about 75 fF per line. The reference filter is about 100 ns.
     - startup row at every corner
   * - R11
     - The bench reference's 1 pF couples ripple onto the NMOS bias line.
     - low
     - nc_bias holds iref with 2 pF and filters the gate line.
     - ripple row at every corner
   * - R12
     - 1 um2 starving devices put the trim range end 2.6 sigma away.
     - low
     - Starving devices of 4 um2 or more. The chosen code is printed.
     - midpoint_mismatch row with printed codes
   * - R13
     - The 4 ns spike constraint assumed a 4 ns dead time while the plan allowed 3 ns.
     - low
     - Shortest pulse spacing of 4 ns or more by design.
     - shortest spacing printed by the neuron bench, over-range run at 20 uA at fast (doc/runs/overrange.md)
   * - R14
     - CI needs about 100 CPU minutes, 50 minutes or more on two cores.
     - low
     - Circuit faults aim at the short benches. CI prints its own wall time.
     - CI log
   * - R15
     - A pump copy error of 5% of tau_p costs 0.16 LSB of INL.
     - minor
     - The change of the copy ratio with current is budgeted at 2% of tau_p.
     - pump bench, tau_p at 125 and 875 nA
   * - R16
     - Crowbar current in the one-shot sensing stages after a 25 ns ramp.
     - minor
     - Starved sensing stages.
     - power row
   * - R17
     - With no base copy, code 0 steers nothing and code 4 gives 1.9 ns against 3 to 8 ns of lost time.
     - serious
     - A base copy of 7 of 64 fingers that is always steered, plus binary copies of 1, 2 and 4 fingers.
     - midpoint rows with the residual printed at codes 0 and 7, inl row on the model at slow and fast
   * - R18
     - The reset step kicks vg through the common-gate overlap and adds about 1.7 ns of lost time that a neuron-only model misses.
     - serious
     - Lost time measured with the conveyor, photodiode model and real vg attached, and counted in the trim span.
     - neuron bench with the conveyor attached, and the model bench's lost-time deck with the conveyor, photodiode model, real vg and the core's membrane and pump, model_agreement row at every corner
   * - R19
     - The code at 1 uA is 255 (1 - s), and function_typical fails for a compensated lost time above 8 ns.
     - serious
     - Threshold charge near 78.4 fC (1 - s). Transistor codes count raw pulses.
     - function_typical row, code at 1 uA printed by the midpoint bench
   * - R20
     - The fast-corner midpoint budget scales with the square of the gain.
     - minor
     - Residual after trim held near 0.25 ns at fast too.
     - midpoint row at the fast corner
   * - R21
     - The split between the common-gate device and its copies follows their drain voltages, and a dump at vdda lowers the membrane current during the ramp.
     - minor
     - Dump node near the membrane's mean voltage. The pump bench reports charge per pump interval on a real membrane ramp.
     - pump bench, its deck rerun by the model bench for the charge per code on a real membrane ramp, model_agreement row
   * - R22
     - The detection delay of the first cell follows the membrane slope, because the threshold device's excess current charges the detector node. Its fitted lost time was about 12 ns at tt, 18 ns at slow and 10 ns at fast, above the pump's span, and midpoint missed at tt, at slow and in the mismatch run.
     - serious
     - A trip that regenerates through the membrane, with a lost time of 5 to 8 ns that changes by 1 ns or less between 125 and 875 nA.
     - neuron bench (delay and lost time on the waveform at 125, 500 and 875 nA), neuron_lost_change row, midpoint rows
   * - R23
     - Input charge per pulse spreads from 57 fC at fast to 104 fC at slow, so a fast part reads 255 from about 0.75 uA and a slow part stops near 178.
     - serious
     - A 4-bit gain code switches binary membrane units. After trim the raw code at 1 uA lies between 220 and 236.
     - full_scale and full_scale_mismatch rows on the code at 1 uA printed by the midpoint bench
   * - R24
     - spike is high for 0.25 to 0.70 ns, shorter than the kit's flip-flop needs at a slow edge.
     - serious
     - High and low times of 2 ns or more into the kit's buffer that takes spike into dabra_ctrl.
     - spike_high and spike_low rows, printed by convert at every corner, and the flow, which times spike with a 2 ns high time
   * - R25
     - The pump's 1-finger bit lowered tau_p, its span was 3.4 to 5.6 ns at tt against about 12 ns of lost time, and at fast tau_p went negative at 125 nA.
     - serious
     - Every unselected copy feeds the dump, the steering switches carry dummies, T_p is about 32 ns and tau_p steps by about 0.64 ns.
     - pump bench (pump_step, pump_ratio rows), trim_code rows
   * - R26
     - One membrane crossing in 48 gave no spike at slow, and at tt at 0 C.
     - serious
     - Exactly one spike per crossing at every corner and at both ends of the temperature range.
     - neuron_pulses_per_crossing row at every corner. The crossing runs at 0 and 70 C are listed in signoff/pending until they are made.
   * - R27
     - startup and the 20 uA over-range run stopped at fast with "timestep too small" at every step limit, and the convert deck twice stopped with "time reversal in Icarus Shim VPI".
     - serious
     - Tighter charge and current tolerances, wiring on the regenerating nodes, no retry, and a stop voids the run. The pump's trip regenerates through a longer pull-up (doc/notes/pump-trip-timestep.md).
     - startup row at every corner, convert at every corner, over-range run at 20 uA at fast (doc/runs/overrange.md)
   * - R28
     - CI took 207 CPU minutes, about 104 minutes on a 2-core machine before the model, the flow and the drawn cells are added.
     - serious (budget)
     - 150 CPU minutes for the whole of CI. Each bench prints its CPU time and .ci/run prints the total.
     - CI log
   * - R29
     - The threshold falls from 409 mV at 0 C to 371 mV at 70 C at typical, so a part trimmed at 27 C gains about 7% at 70 C.
     - medium
     - The gain code keeps the 1 uA code at or below 236.
     - full_scale rows. The run of a part trimmed at 27 C and held at 0 and 70 C is listed in signoff/pending until it is made.
   * - R30
     - With the middle gain code sized for code 255 at typical, a fast part reads about 275 at 1 uA even at the largest membrane.
     - serious
     - The middle code is sized for about 88 fC at typical, the codes span a capacitance ratio of 2 or more, and the search fails when no code qualifies.
     - gain_code rows (a code at 0 or 15 is a miss), full_scale rows
   * - R31
     - Copies whose trim bit is clear fed mem, so the pump code moved the gain by up to 5.7%.
     - serious
     - Every unselected copy feeds the dump, so the pump code moves only tau_p. The 1 uA code is taken after both codes are set.
     - code at 1 uA printed by the midpoint bench after both codes are set, full_scale rows
   * - R32
     - The first pump moved about 0.33 fC per steered copy per pulse, which reads as 2.6 ns of tau_p at 125 nA and 0.37 ns at 875 nA.
     - serious
     - Dummies on the steering switches. The pump bench separates the charge proportional to the input from the constant part.
     - pump bench (charge_const_fc, pump_ratio row), the constant part taken by the model, and the model's agreement printed at 125 and 875 nA
   * - R33
     - A 2 ns spike and its hold make the lost time 5 ns or more, while a pump interval of about 19 ns at fast gave tau_p(7) of 5.35 ns, with no step to spare.
     - serious
     - T_p of about 32 ns, so the lost time sits mid-span.
     - neuron bench at fast, trim_code rows
   * - R34
     - A gain step that adds a window or a second search to each of the 13 parts costs 233 to 272 CPU minutes.
     - serious (budget)
     - One fit at the middle codes gives both codes from the drawn unit ratios and the measured T_p, and a second fit confirms them. Each fit is one stepped transient of a few settled periods per current.
     - CI log with the CPU time of each bench

Second review
-------------

A second reading of the plan against the specification found four more cases. None was simulated by the reader. Each was then checked on the design as it stood.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a gain of 1.4 a fast part reads 255 from about 0.7 uA, and no row sees the lost top of the range.
     - serious
     - The switchable membrane is brought forward as the gain trim (R23, R30), and the full scale is held between 220 and 236 on the raw code.
     - full_scale and full_scale_mismatch rows, and the model's INL, which counts an input below 1 uA that reads 255 as an error of its distance from the endpoint line
   * - S2
     - Nothing holds spike to a width that clocks the counter, because Icarus counts an edge of any width.
     - serious
     - Minimum high and low times of 2 ns into the kit's buffer (R24).
     - spike_high and spike_low rows at every corner, and the flow, which takes the 2 ns that the spike_high row holds as spike's high time
   * - S3
     - A signed error meets an upper limit whatever its size when it is negative.
     - serious
     - Midpoint, supply and ripple figures are absolute values, so the worst sample is the largest in size. Their measurement code is tested with errors of both signs.
     - tests of midpoint_error and code_shift, and the model's agreement figure, which is an absolute value
   * - S4
     - Rows that the specification wants on the extracted core are judged only on the schematic, and no configuration asks for DRC or LVS.
     - serious
     - Each drawn cell gets a configuration of kind analog with a row on that cell, and its layout key in signoff/dabra.toml so that every row is simulated on the extracted cells.
     - signoff/nc_membrane.toml, nc_neuron.toml, nc_reset.toml and nc_pump.toml (DRC, LVS and one row each), and parasitics = "c" on the four drawn cells in signoff/dabra.toml
