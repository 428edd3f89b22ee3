# Supply shift of the 500 nA code

The neuron trips when the threshold device (xthr) carries the sink current, so the trip level below vdda is the source-gate drop of xthr at that current and follows vdda only as far as the sink current does. The sink was drawn as 48 vbn units under a 1u/0.3u cascode on vcn. At 0.61 uA that cascode needs 0.31 V of gate-source voltage, and vcn is only 0.32 V, so snk sits at 10 mV, the units are in triode and the cascode sets the current from vcn. The vcn line is a PMOS copy of the vbp line, whose NMOS (xmp1 in nc_bias) has its drain on vbp, 0.35 V below vdda. An lv NMOS at 50 nA gains about 9% of current between 0.73 and 0.97 V of drain voltage at l=4u (5.6% at l=16u), so every PMOS line follows vdda, and the sink follows it more steeply than the line does.

| DC operating point at tt | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| vbp line (xmp1) | 53.5 nA | 56.0 nA | 58.4 nA |
| vcn line (xmc1) | 54.4 nA | 57.1 nA | 59.7 nA |
| vcn | 315.5 mV | 319.7 mV | 323.6 mV |
| Sink with det at 0.3 V | 566 nA | 613 nA | 657 nA |
| Static trip (source-gate drop of xthr) | 377.6 mV | 381.3 mV | 384.7 mV |

The static trip comes from a DC sweep of the neuron with rst high against a copy of its sink with det at 0.3 V, as in the neuron bench.

## Pulse period at 1.08 and 1.32 V

The decks are copies of those of `signoff sim signoff/dabra.toml supply --corner tt --samples 0` at gain code 6 and pump code 2, run for 3 us at 500 nA with zero-volt sources in series with the mem pin of each block, the reset switch and its dummy, xfbs and the gate of xthr. Each figure is the mean of the 9 or 10 periods after 1.2 us. The release is the falling edge of rst, and the ramp runs from there to the static trip.

| Part | 1.08 V | 1.32 V | Change |
|---|---|---|---|
| Pulse period | 168.28 ns | 170.73 ns | +2.46 ns (1.46%) |
| mem above vdda 1 ns after the reset switch opens | 1.6 mV | 2.1 mV | +0.5 mV |
| Ramp, release to static trip | 155.05 ns | 159.24 ns | +4.18 ns |
| Detection delay, static trip to spike | 9.03 ns | 8.38 ns | -0.64 ns |
| Spike high time | 3.69 ns | 2.83 ns | -0.85 ns |
| Reset hold after spike falls | 0.51 ns | 0.28 ns | -0.23 ns |
| Pump interval T_p | 51.2 ns | 44.8 ns | -6.5 ns |
| Pump charge per pulse | 3.09 fC | 2.75 fC | -0.34 fC |
| xfbs charge, release to static trip | 0.16 fC | 0.16 fC | 0 |
| xfbs charge, static trip to release | 3.53 fC | 4.31 fC | +0.78 fC |
| Charge from the gate of xthr during the ramp | 4.96 fC | 5.09 fC | +0.13 fC |
| Charge from the reset cell after rst falls | 4.64 fC | 4.96 fC | +0.32 fC |
| Pump charge outside T_p, static trip to release | 0.86 fC | 0.85 fC | 0 |
| Conveyor current from mem during the ramp | 382.6 nA | 382.8 nA | +0.2 nA |
| Code | 118.85 | 117.14 | -1.71 LSB |

The reset level, the conveyor current and the feedback charge drawn before the trip do not move. The reset cell's charge after rst falls is what lifts mem above vdda as the switch opens, and it is counted in the level. The feedback charge after the trip is returned by the reset and does not count. The ramp is 4.2 ns longer because the threshold is 7 mV deeper. With the neuron's vcn pin held by a source at its 1.08 V level (315.5 mV), the period at 1.32 V is 167.31 ns, so the threshold alone lengthens the period by 3.4 ns (2.0%). The parts timed from the vbp line run faster at 1.32 V. T_p is 12.6% shorter, which returns 0.34 fC less and adds 0.9 ns, and the detection, spike and hold together lose 1.7 ns. These two nearly cancel, which leaves the threshold as the cause of the 1.71 LSB.

The first neuron (d8b52ad) had 16 units under a 6u/0.5u cascode, so the units set its sink current.

## Change

The sink is sixteen units (w=16u l=2u ng=16) under a 2u/0.5u cascode in two fingers. snk then sits near 50 mV, where the units set the current and the cascode only shields det, and the sink gives 611 nA at tt against 613 nA before. The sink changes by 4.5% between 1.08 and 1.32 V instead of 16%, and by 2% across the three corners instead of 12%, so the trip spread between slow and fast narrows as well.

| Figure at tt, gain code 6, pump code 2 | Before | After |
|---|---|---|
| Code at 500 nA, 1.08 V | 118.76 | 115.42 |
| Code at 500 nA, 1.32 V | 117.06 | 115.01 |
| Supply shift | 1.71 LSB | 0.41 LSB |
| Code at 125 nA, 1.20 V | 29.84 | 29.35 |
| Code at 500 nA, 1.20 V | 117.91 | 115.25 |
| Code at 875 nA, 1.20 V | 206.10 | 200.55 |
| Code at 1 uA, 1.20 V | 235.88 | 229.25 |
| Midpoint error | -0.06 LSB | +0.30 LSB |
| Code at 500 nA under 50 mV ripple | 119.17 | 115.79 |
| Ripple shift | 1.26 LSB | 0.54 LSB |
| Static trip at 1.08, 1.20 and 1.32 V | 377.6, 381.3, 384.7 mV | 380.2, 381.2, 382.1 mV |
| Static trip at slow and fast | 449.6, 302.5 mV | 444.1, 303.7 mV |
| Detection delay at 1.08 V | 9.03 ns | 12.82 ns |

The supply codes come from the run3 and run4 decks of the supply bench with only the cell netlist changed. The codes at 1.20 V come from its confirming fit deck (run2), and the ripple codes from a 20 us window as in the ripple bench, against the fit's code at 500 nA. The static trips at the corners are DC runs with the slow (ss, 0 C, 1.08 V) and fast (ff, 70 C, 1.32 V) models.

The detector is slower, because det rests lower against the stiffer sink and the sense device now turns on 40 mV higher. The fit at the nominal codes gives a residual of -0.52 ns against -1.58 ns and a charge of 96.0 fC against 94.3 fC, and the trim search of 8c57186 then takes gain code 6 and pump code 3. At those codes the 500 nA code is 116.21 at 1.08 V and 115.72 at 1.32 V, a shift of 0.49 LSB.

A composite device in place of xmp1 (8u/2u over 1.5u/4u, both on vbn) was also tried. It holds the vbp line within 0.9% and gives a shift of 0.21 LSB with the detector unchanged, but the trip moves to 454.0 mV at slow and 292.1 mV at fast, outside the 0.3 to 0.45 V window, because the present supply dependence happens to narrow the corner spread.

## Ripple

On each 50 mV edge of the ripple mem moves 12.7 mV against vdda, where 2.3 mV was assumed (probed deck above with the ripple at 1.20 V). Of the 1.75 fC that mem lacks per edge, 1.2 fC comes from the membrane cell, which holds 23.8 fF from mem to vssa at gain code 6. That is its extracted 8.6 fF and about 2.5 fF for each closed gain switch, whose channel sits on a gate held at vssa, so it reaches 49 fF at code 15. The conveyor's cascode node, which follows the cascode's gate on vdda, takes 0.38 fC per edge and the 5 fF wire load 0.19 fC. Under the ripple the mean period is 1.8 ns shorter. The change above halves the shift, but 0.54 LSB remains at tt, and the ripple row also runs at slow and fast.

## Result at three corners

The changed cell was run through the neuron bench, with the bench's copy of the sink changed to match (`signoff sim signoff/dabra.toml neuron --corner X --samples 0` on a scratch copy of the project).

| Figure | tt | slow | fast |
|---|---|---|---|
| Lost time at 125, 500 and 875 nA, drawn cell (ns) | 11.8, 12.4, 10.8 | 23.9, 17.2, 14.8 | 3.3, 7.6, 7.3 |
| Lost time at 125, 500 and 875 nA, changed cell (ns) | 24.5, 16.7, 13.9 | 32.5, 21.6, 18.0 | 13.7, 10.7, 9.0 |
| Lost-time change, drawn cell (ns) | 1.07 | 9.10 | 4.05 |
| Lost-time change, changed cell (ns) | 10.6 | 14.5 | 4.8 |
| Static trip, changed cell (mV) | 380.6 | 444.0 | 302.0 |

The regeneration of the detector depends on the cascode setting the sink current. As the sense device returns its current into snk, the cascode loses gate drive and the sink current falls, which lifts det. With the units setting the current that feedback is weak, so the detection delay follows the membrane slope again, by 10.6 ns at tt and 14.5 ns at slow between 125 and 875 nA. At slow the lost time grows by 3.2 to 8.6 ns, while the untrimmed fit at slow left 1.2 ns of residual at pump code 4 and three codes of 1.21 ns above it (`signoff sim signoff/dabra.toml midpoint --corner slow --samples 0`), so the pump could return at most about 3.6 ns more. The change was therefore not taken, and the supply and ripple rows stay open.

A fix must keep the cascode as the current-setting element and make vcn independent of vdda, which means a vbp line whose NMOS does not see the supply on its drain, while the trip stays inside its 0.3 to 0.45 V window at slow and fast (449.6 mV at slow now).

## Longer channel in the vbp line

The clean-clone run of 4cb8a09 (reworked pump, common-gate device written as units) gave a supply shift of 1.20 LSB at tt (114.47 at 1.08 V, 113.27 at 1.32 V), with the gain and pump codes at 5 and 3. The pump's interval on its own follows vdda as the line does: `signoff sim signoff/dabra.toml pump --corner tt --samples 0 --at vdd=1.08,1.32` gives T_p of 50.4 and 43.8 ns and tau_p at code 3 of 9.77 and 8.71 ns.

Both the threshold (through vcn) and the one-shots (through vbp) follow the current of xmp1 in nc_bias, whose drain sits a gate drop below vdda. In a DC sweep of nc_bias alone at tt its current rises by 8.9% between 1.08 and 1.32 V at w=1u l=4u, 7.4% at 2u/8u and 5.7% at 2u/16u. With xmp1 at w=2.2u l=16u it carries 55.5, 57.1 and 58.7 nA at 1.08, 1.20 and 1.32 V (53.1, 55.5 and 57.8 nA before) and moves vcn by 5.4 mV over the range instead of 7.9 mV. `signoff sim signoff/dabra.toml supply --corner tt --samples 0` then gives 113.39 and 112.92, a shift of 0.47 LSB, at gain code 5 and pump code 3. The stability bench's worst margin falls from 50.0 to 47.2 degrees (slow, 1 uA).

In the clean-clone run of bbd7828, with xmp1 at 2.2u/16u, the supply row was met (the bench at tt gave 0.47 LSB), ripple at fast gave 0.42 LSB, but the start-up deck at fast stopped with "Timestep too small" at 3.159 us of the supply ramp (vdda 0.417 V), with the trouble on the internal node of the photodiode model, while pd stood at +89 mV and moved smoothly. The fast part also needed gain code 13 instead of 11, because the long device's current spreads differently over the corners from the reference diode's. The cause of the stop was not found, so xmp1 is back at w=1u l=4u and the supply row stays open at 1.20 LSB. Three changes are now recorded against it: the 16-unit sink (0.41 LSB, but the lost-time change rose to 10.6/14.5/4.8 ns), the reworked pump with its interval still timed from the vbp line (1.20 LSB), and the longer line device (0.47 LSB, start-up at fast stopped).
