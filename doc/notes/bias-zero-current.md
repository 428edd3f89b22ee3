# Bias zero-current state

nc_bias had a second operating point with vcn at 0.02 V and vbp at 1.14 V, which held through a transient. Cause: the vbp leg was cascoded from vcn while vcn was fed from vbp, a loop with a zero-current state. Fix: the vbp and vcp legs have no cascode, and their NMOS devices are longer (l=4u and l=3u) to take out most of the drain-voltage error against the reference diode. The PMOS unit then carries about 55 nA for the 50 nA reference share at every corner.
