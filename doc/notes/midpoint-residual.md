# Midpoint error at the typical corner

The midpoint bench at tt (run of `signoff sim signoff/dabra.toml midpoint --corner tt`) fitted a residual of 8.33 ns at trim code 0 and 3.59 ns at code 7, an offset of -2.7 nA and a charge of 82.5 fC, and chose code 7. With code 7 the codes were 30.81, 119.16 and 205.41 at 125, 500 and 875 nA, and 231.4 at 1 uA, so the midpoint error is 1.04 LSB against the specification's 1 LSB. The mismatch samples of the same run gave 0.82, 1.20 and 1.79 LSB for samples 1 to 3.

Cause: the lost time lies above the trim span. The detection delay of the first neuron cell grows as the membrane slope falls (see the note on detection delay), and the reset kick on vg adds to it, so even code 7 leaves 3.6 ns of residual. The curvature from the slope-dependent delay adds to the constant part.

Fix, not made yet: a detector whose delay does not depend on the slope, and a pump whose span covers the fitted lost time of every corner with a step to spare.
