# Common-gate cascode

Each reset lifts mem by about 0.4 V, and the common-gate device's gate-drain overlap carried that step onto vg. The pump bench showed it as a change of 5 to 10% in the pump charge per unit of input between 125-500 nA and 500-875 nA, because the pump interval starts while vg is still recovering, and the neuron bench saw the membrane ramp bend for about 30 ns after each release. The pump's steering pairs also hold the copies' drains one gate drop below vdda, while the common-gate drain sat on mem, so a copy finger carried only about 78% of a common-gate finger's current and T_p had to be lengthened to about 42 ns to reach the wanted tau_p.

Fix: an NMOS cascode with its gate on vdda sits between the common-gate drain and mem. It holds that drain one gate drop below vdda, where the steering pairs hold the copies' drains, and it keeps the step on mem off vg. With it the pump bench at tt (`signoff sim signoff/dabra.toml pump --corner tt`) gave a change of 0.99%, a constant part of 0.018 fC per pulse and tau_p steps within 1% of T_p / 50.

A first cascode of 2.1 um in seven 0.3 um fingers took the loop gain of the conveyor at slow and 100 nA to -0.7 dB, so the stability bench found no crossing. The common-gate drain then followed vg, not pd. The same width in fourteen fingers, or a 0.3 um channel, gave 32.5 dB. The cascode is 4.2 um in fourteen fingers, and the stability bench gave 55.8, 47.6 and 57.6 degrees at tt, slow and fast, with the pd node moving 4.1, 2.8 and 6.5 mV.
