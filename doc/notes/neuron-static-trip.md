# Static trip in the neuron bench

A DC sweep of a copy of the neuron, with its membrane driven through 1 kohm, stopped at its first point with "timestep too small" on the photodiode (`signoff sim signoff/dabra.toml neuron --corner tt`). The sweep solves the whole deck without the idle levels that the transient holds with `.ic`, and the spike and reset loop and the conveyor at zero input do not converge from there. The sweep was dropped.

A copy whose spike was fed back as its reset and whose membrane was ramped at 0.045 mV/ns fired a few mV past the trip, because at that slope it is as slow to detect as the cell itself. That moved the measured delays by several ns.

The bench now holds the copy clear (rst high), so that its supply current is the threshold device's current alone, and compares it with a copy of the cell's sink (sixteen units with the cascode, det at 0.3 V). Both currents carry short kicks from the cell under test through the bias lines (up to 5.6 uA on the copy's supply at tt), so the first crossing of the raw currents fell at 215 mV, and the last one near the end of the ramp. The bench averages both over 50 ns windows before it looks for the crossing.
