# Block figures of the model

The model takes its parameters at each corner from three decks of the model bench: the drawn membrane's capacitance per gain code (benches/gain_units.sp), the core's blocks with the conveyor's and the pump's membrane currents metered (benches/core_blocks.sp, run at gain code 8 and then at a second gain code), and the pump deck (benches/pump.sp). The agreement with the transistors at 500 nA depends mostly on how the threshold charge is split from the lost time and on where the pump's charge is measured. Each attempt below is one `signoff sim signoff/dabra.toml model --corner CORNER --samples 0` at the commit named, on the extracted cells.

| Attempt | Commit | tt: agreement at 500 nA (125, 875 nA), codes, INL | slow | fast |
|---|---|---|---|---|
| Pump held idle in the core deck, threshold charge and lost time split by the trim's three-term fit, swing from the ramp's charge per volt between 0.05 and 0.25 V below vdda | 5361686, model stage only | lost times -4.2, 10.0 and 10.7 ns, INL 1.68 LSB | not run | not run |
| As above, split by a two-term fit T = Q / I + t | 5361686 | 0.21 (0.19, 1.34) LSB, codes 5 and 3, INL 1.19 LSB | 0.10 (0.40, 1.27) LSB, codes 2 and 5, INL 0.51 LSB | not run |
| Swing from a second gain code (4) at 500 nA | 37fc882 | 1.08 (0.004, 2.78) LSB, codes 5 and 4, INL 0.95 LSB | 2.25 (0.20, 5.52) LSB, codes 2 and 5, INL 0.40 LSB | not run |
| Pump charge metered in the core at pump code 4, steps of tau_p from the pump deck | a2763bb | 0.18 (0.05, 0.46) LSB, codes 5 and 3, INL 0.56 LSB | 1.12 (0.06, 4.73) LSB, codes 2 and 6, INL 0.46 LSB | 0.21 (0.13, 0.03) LSB, codes 11 and 4, INL 0.34 LSB |
| Second gain code at the trim's first estimate from the gain code 8 periods | 3520e62 | 0.13 (0.04, 0.37) LSB, codes 5 and 3, INL 0.52 LSB | 0.85 (0.002, 4.26) LSB, codes 2 and 6, INL 0.49 LSB | 0.01 (0.07, 0.41) LSB, codes 11 and 4, INL 0.34 LSB (at 0245704, which only renames a constant) |

The three-term fit reads the curvature of the lost time as an offset current, which the model does not hold, so its lost times swung by 15 ns and carried a false bow. The two-term fit leaves the lost time what the periods do not explain by a charge.

The ramp's charge per volt over part of the swing gave a swing of 395 mV at tt, where the change of charge between two gain codes gives 381 mV. The membrane's capacitance is not the same over the whole swing (the threshold device's gate and the switches' channels), so the threshold charge scaled to gain code 5 came out 0.9% low. In the second attempt that error offset much of the pump's missing charge (below), which the third attempt, with the charge right, showed alone.

The pump deck's charge per period is 1.39 ns of tau_p smaller at tt than the pump's own charge in the core (doc/notes/model-pump-charge.md). Metering it in the core removed the 1.5 ns that the model's period carried at 500 and 875 nA.

At slow the model still reads 4 to 5 LSB below the transistors at 875 nA at gain code 2 and pump code 6, while 125 nA agrees within 0.01 LSB once the second gain code is the trim's estimate. Its lost time at gain code 2 and 875 nA is extrapolated beyond the slopes measured at gain code 8, and the pump deck's steps from code 4 to 6 are taken without the core's own scale. The model also chooses pump code 6 at slow, where the transistors' own trim search took 4 in the clean-clone run of 4cb8a09. Measuring the lost time at the chosen gain code, or the pump's charge in the core at a second pump code, would cost about 10 pulses each, beyond the bench's budget.
