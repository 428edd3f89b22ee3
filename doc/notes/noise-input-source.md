# .noise stops on an input source without an ac value

The first noise deck stopped at tt with "Too many iterations without convergence" and "noise simulation(s) aborted", after ngspice had warned that the noise input source iin had no AC value. The operating point before it had converged with gmin stepping, so the stop was not in the circuit. A longer iteration limit (itl1=2000) did not move it.

The photocurrent source now carries `ac 1` beside its dc value, and the noise analysis runs at every corner. The ac value changes no figure, because .noise refers the output to the input source by its own transfer function.
