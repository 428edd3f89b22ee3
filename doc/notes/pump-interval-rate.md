# Pump interval growing with the pulse rate

At 875 nA T_p grew from 38.2 ns at the first pulse to about 41 ns after five pulses, while at 125 nA it stayed at 38.0 to 38.5 ns (ngspice on a copy of the pump bench, tt, code 4 held). vloc sat 3 mV lower under pulses at 875 nA than at its operating point. Cause: at the trip, sense rose by about 0.35 V with the load switch still on, and the load's drain kicked vloc by about 18 mV. The diode recovers faster from one side than from the other, so the mean of vloc moved with the pulse rate. Fix: 38 fF of cap_cmim on vloc, after which T_p was 34.39, 34.85 and 34.87 ns at 125, 500 and 875 nA.
