# Pump charge per interval falling with current

With the dump node on a diode-connected PMOS at about vdda - 0.25 V, tau_p at 125 nA came out about twice that at 875 nA. Cause: the drain nodes of the steered copies jump between the dump level and mem at every pulse, which moves a fixed charge of about 1.5 fC per pulse whatever the input current. Fix in the first cut: the dump node is vdda. This departs from the plan's dump near the membrane's mean voltage (R21), and the remaining error still changes tau_p by 18.5% between 125 and 875 nA at tt against a budget of 2% (R15). A cascoded steering stage is the candidate that satisfies both.

The 1-finger trim bit has almost no effect in the first cut (codes 2k+1 give about the tau_p of 2k at tt). At the pump's start the dump gate's edge kicked the floating 1-finger drain above vdda. Making the mem switch close before the dump switch opens removed the kick, but the bit is still ineffective and its cause is not found.

## Attempts on the ratio and the trim bit

Each attempt below was run with the pump bench at tt only (`signoff sim signoff/dabra.toml pump --corner tt`) on a scratch copy, and none is in the cell yet.

| Change | T_p (ns) | tau_p at codes 0 to 7 (ns) | code 4 at 125 / 875 nA (ns) | Change with current |
|---|---|---|---|---|
| none (cell as committed) | 24.65 | 3.79 3.77 4.42 4.39 5.73 5.70 6.37 6.33 | 4.14 / 5.33 | 20.7% |
| sense NMOS 0.3 um wide | 28.0 | 4.14 4.17 4.88 4.91 6.33 6.35 7.10 7.12 | 4.94 / 5.82 | 14.0% |
| sense NMOS 0.45 um wide | 30.37 | 4.38 4.45 5.20 5.26 6.74 6.80 7.60 7.67 | 5.50 / 6.16 | 9.8% |
| steering PMOS 0.15 um wide | 24.65 | 4.12 4.44 5.10 5.42 6.42 6.76 7.45 7.79 | 6.61 / 5.76 | 13.2% |

A wider sense NMOS lengthened T_p instead of shortening it, so it is no control of T_p. Narrower steering switches brought the 1-finger bit back (steps of about 0.32, 0.66 and 1.31 ns), which points at the make-before-break overlap at the pump's start, where both switches of a bit conduct and vdda feeds mem through them. The ratio still changes by 13%, now larger at low current, so a fixed charge per pulse remains.
