# Reset hold of 11 to 15 ns

The refractory hold came out at 11 to 15 ns instead of about 3 ns. Cause: the drain capacitance of the starving device set the ramp capacitance. Fix: a starving device of w=8u l=0.5u in four fingers (4 um2 for each finger, the matching minimum), which brought the hold to about 3 ns.
