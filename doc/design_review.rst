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
     - neuron bench (lost time at three slopes), midpoint rows. The model and its agreement rows are not built yet.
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
     - code at 1 uA printed by the midpoint bench at each corner. The gain_error row of the model is not built yet.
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
     - midpoint and startup rows at the slow corner. The crossing runs have not been made.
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
     - shortest spacing printed by the neuron bench. The over-range run at 20 uA has not been made.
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
     - midpoint rows with the residual printed at codes 0 and 7. The model inl row is not built yet.
   * - R18
     - The reset step kicks vg through the common-gate overlap and adds about 1.7 ns of lost time that a neuron-only model misses.
     - serious
     - Lost time measured with the conveyor, photodiode model and real vg attached, and counted in the trim span.
     - neuron bench with the conveyor attached. The model_agreement row is not built yet.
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
     - pump bench. The model_agreement row is not built yet.
