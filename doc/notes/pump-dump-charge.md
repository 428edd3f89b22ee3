# Pump charge per interval falling with current

With the dump node on a diode-connected PMOS at about vdda - 0.25 V, tau_p at 125 nA came out about twice that at 875 nA. Cause: the drain nodes of the steered copies jump between the dump level and mem at every pulse, which moves a fixed charge of about 1.5 fC per pulse whatever the input current. Fix in the first cut: the dump node is vdda. This departs from the plan's dump near the membrane's mean voltage (R21), and the remaining error still changes tau_p by 18.5% between 125 and 875 nA at tt against a budget of 2% (R15). A cascoded steering stage is the candidate that satisfies both.

The 1-finger trim bit has almost no effect in the first cut (codes 2k+1 give about the tau_p of 2k at tt). At the pump's start the dump gate's edge kicked the floating 1-finger drain above vdda. Making the mem switch close before the dump switch opens removed the kick, but the bit is still ineffective and its cause is not found.
