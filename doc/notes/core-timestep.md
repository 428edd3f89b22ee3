# Timestep too small in core transients

Long core transients stop with "timestep too small", with the photodiode's area diode named as the troubled device. The first cut retried each deck with a 0.25 ns and then a 0.1 ns step limit, which cost three to five times the CPU of a clean run and still failed for start-up at fast. No deck is retried now, and a stop voids the run.

Every stop of the second design fell at the start of a regeneration: the neuron's detector (det, sense and snk moving by 0.2 V within one step), the pump's trip (sense and senseb) or the neuron's width-end sensing (wend). The photodiode is only the last device that failed its convergence test. A 4.9 pF capacitor in its place moved the stop to another trip (4.69 us instead of 8.85 us in the same deck) and did not remove it, and ideal resistors in place of the rppd devices moved it too (8.24 us).

Runs on copies of the failing fit decks, each 11 to 13 us long:

| Change | tt | slow | fast |
|---|---|---|---|
| Gear, 1 ns step limit, default tolerances | stops | stops | stops |
| trtol=1 | passes, twice the CPU | | stops with a 2 ns limit |
| chgtol=1e-16, 10 ns limit | passes | passes one deck, stops another | passes |
| abstol=1e-13, chgtol=1e-16, 10 ns limit | passes | passes with the earlier pump, stops with the present one at 3.27 us | passes |
| abstol=1e-14, chgtol=1e-18, 10 ns limit | passes, 14.5 s of CPU per us | passes, 12 s per us | passes, 16 s per us |
| 5 fF on the neuron's loop nodes | passes | passes | stops at wend |

The default charge tolerance (chgtol, 10 fC) is larger than the charge on most nodes of these cells (a few fF swinging 1 V), so the truncation-error control lets 1 ns steps run into a trip. A tighter chgtol makes the step shrink before the regeneration. With abstol=1e-13 and chgtol=1e-16 the clean-clone CI run of commit fcdad01 still stopped in the confirming fit at tt (10.6 us) and in every core deck at slow, so the core decks now run Gear with abstol=1e-14, chgtol=1e-18 and a 10 ns limit, the one setting that passed every deck tried. It costs about 1.5 times as much CPU. The pump's trip nodes carry 5 fF and the neuron's loop nodes 1 fF of estimated wiring. The cause inside the regeneration (why the solver fails at every smaller step once it has failed) is not found.

## Looser settings tried again

Each run was a copy of the tt fit deck of `signoff sim signoff/dabra.toml midpoint --corner tt --samples 0` (10.8 us, three levels), or of the same deck at 1 uA.

| Change from abstol=1e-14, chgtol=1e-18, reltol=1e-4 | Result |
|---|---|
| default abstol and chgtol | stops at 1.28 us at tt, with or without itl4=100 |
| default abstol, rshunt=1e12 | stops at 4.4 us at tt |
| abstol=1e-14 alone | stops at 1.0 us at tt |
| chgtol=1e-18 alone | passes at tt, 142 s of CPU against 153 s |
| chgtol=1e-17 alone | passes at tt, 126 s |
| reltol=1e-3 | stops at 1.6 us at 1 uA, tt |
| reltol=3e-4 | passes at tt with periods within 0.01% of reltol=1e-4 and 30% less CPU, but stops at 5.1 us in the fit at slow |

None of the cheaper settings passed every corner, so the decks keep abstol=1e-14, chgtol=1e-18 and reltol=1e-4.

## Operating point of the drawn core

With nc_neuron, nc_reset and nc_pump drawn, the operating point of the window deck failed at slow (gmin and source stepping and the transient operating point all stopped with timestep too small), first in the untrimmed fit and then, with the reset's ramp and sensor held, in the confirming fit at gain 2 and pump 7 (`signoff sim signoff/dabra.toml midpoint --corner slow --samples 0`). Each cell drawn alone passed, as did the schematic core. On copies of both decks, holding more nodes of the neuron did not help, while a 1 Tohm shunt on every node (rshunt=1e12) gave an operating point in both. The shunt draws 1 pA per volt, five orders below the smallest input, so the core decks carry it together with the reset's held nodes. In the clean-clone run of this state, mismatch sample 6 still failed its operating point, so the cause inside the drawn cells is not found.

## Operating point of mismatch sample 6

Seen: in the clean-clone run of 73b9398 the midpoint bench's first deck of tt sample 6 stopped at its operating point: dynamic gmin, true gmin and source stepping failed, then "Transient op failed, timestep too small", with "trouble with darea-instance d.xphotodiode.d1" and every node at nan. Raising gminsteps and srcsteps, itl1 and itl6, or rshunt to 1e9 did not help, and a .nodeset of pd did not either.

Cause: the decks held the photocurrent at zero for the first 100 ns. With no current the common-gate device is off and pd has no path but the photodiode's reverse leakage and the booster gate, so the operating point of pd is undetermined; held at 0.2 V it stays there, and the natural value is 0.202 V at tt and 0.256 V at slow. In sample 6 the Newton steps ran pd into the forward region of the 73 um by 73 um diode, whose current overflowed. Replacing the diode by a 4.6 pF capacitor let the same operating point converge.

Fix: benches/window.sp, convert.sp and power.sp drive the photocurrent at its first level from t=0, so the operating point carries the input through the common-gate device, with mem held at vdda by its .ic. Sample 6 then converges, and so do tt, slow and fast (pd 0.192, 0.250 and 0.128 V at 125 nA). The first level starts at t=0 (STEP_AT in dabra/converter.py).
