# Lost time in the neuron bench

The neuron bench takes the lost time of each current from one settled period: the period less the ideal ramp time from the level at the reset's release to the static trip. A slope fitted between 30% and 60% of each ramp gave -52, -3 and +52 ns at 875, 500 and 125 nA at slow (scratch rerun of the deck of `signoff sim signoff/dabra.toml neuron --corner slow`). At 875 nA the membrane drop jumped by about 60 mV in the first 9 ns after the release, then fell at a fifth of its final rate for about 30 ns before it picked up. This is the reset's kick on vg (R18), which the lag network on vg (about 175 ns) spreads over the whole 180 ns ramp, so no part of the ramp at 875 nA has the input's slope.

A slope between 10% and 90% of the 125 nA ramp still left -31 ns at 125 nA at tt, because the membrane capacitance seen by the ramp is not constant and the kick bends the start of the ramp. The bench now takes the capacitance from the whole 125 nA ramp, from the release to the trip crossing, and uses it for all three currents. The lost time at 125 nA is then the time from the trip crossing to the next release, and the lost times at 500 and 875 nA add what the kick does at the higher currents. The capacitance is printed (membrane_ff).
