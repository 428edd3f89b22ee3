# Pump charge of the pump deck against the core

Seen: a model that took tau_p of every pump code and the constant part from the pump deck, and the threshold charge and lost time from the core with its pump held idle, chose pump code 4 at tt where the transistors take 3. At codes 5 and 4 it read 114.25 at 500 nA against 115.33 on the transistors (1.08 LSB) and 200.25 at 875 nA against 203.03, while 125 nA agreed within 0.01 LSB (`signoff sim signoff/dabra.toml model --corner tt --samples 0` at 37fc882). The same bench at slow missed by 2.25 LSB at 500 nA and 5.52 LSB at 875 nA. The model's period was about 1.5 ns too long at both higher currents, which is a missing pump charge that scales with the input.

Cause: the pump deck's charge per period is smaller than the pump's own charge in the core. Metered on the core at gain code 8 and pump code 4 (benches/core_blocks.sp), the pump's charge fits tau_p = 12.49 ns and q0 = -0.115 fC at tt, where the pump deck gives 11.10 ns and -0.132 fC. The pump deck drives a bench membrane and a bench reset switch with a fixed 5 ns pulse, and carries 4 fF on vg, so the reset's kick on vg and the membrane's level during T_p differ from the core's. Which of these makes the 1.39 ns has not been separated.

Fix: the model takes tau_p at code 4 and q0 from the pump's charge metered in the core deck, at 125, 500 and 875 nA, and only the steps of tau_p between codes from the pump deck. At tt the model then chose codes 5 and 3, as the transistors do, and agreed within 0.18 LSB at 500 nA (0.05 LSB at 125 nA, 0.46 LSB at 875 nA), at a2763bb.
