# Operating point on the spike and reset loop

Started from a plain operating point, every core bench stayed stuck with mem at 0 V, spike near 0.6 V and rst near 0.52 V. Cause: the loop through the detector, spike and rst has an unstable middle equilibrium, and the solver finds it first. Gear steps of 0.25 ns or more damp the growth away from it, so the transient never leaves it, and nodesets did not move the solver off it. Fix: the bench front end holds the idle levels of mem, spike and rst while the operating point is solved (`.ic` without uic) and releases them at the start of the transient. The start-up bench ramps vdda from 0 and does not use this.

The op at that equilibrium also put the photodiode node at 0 V, which then took about 0.9 pC over the input current to settle.
