# Power at 1 uA, block by block

The power row is taken on the trimmed part, whose 1 uA code is near 228. At the untrimmed codes (gain 8, pump 4) the typical part reads about 190 to 200 at 1 uA, so its pulse rate, and with it most of the power, is about 15% lower. With the former pump the trimmed figure was 9.18 uW at code 225.3 against 8.06 uW at code 190 untrimmed (`signoff sim signoff/dabra.toml power --corner tt --samples 0`).

## Block currents

A copy of the power deck with a 0 V meter in the vdda pin of each block of dabra_core, at the trimmed codes of tt (gain 4, pump 2), drawn cells extracted, former pump, 45 periods after 2.2 us:

| Block | Supply current (uA) |
|---|---|
| nc_bias | 0.17 |
| nc_conveyor (booster) | 1.10 |
| nc_membrane | 0.00 |
| nc_neuron | 1.70 |
| nc_reset, with about 0.73 uA of the photocurrent through the reset switch | 2.23 |
| nc_pump, with about 0.27 uA of the photocurrent through the dump | 2.35 |
| reference input | 0.10 |
| total, 9.18 uW | 7.65 |

The pump's own part (about 2.1 uA) was the wiring of its switched trim drive. The reworked pump (static trim selection, compact one-shot) takes 0.61 uA at 875 nA in the pump bench against 2.29 uA before (see the note on the pump layout), and 6.59 uW untrimmed against 8.05 uW.

## Neuron and reset

On the schematic cells, at the same codes (code 302, 5.88 uW, 1.5 us after 1 us), the PMOS devices whose source is on vdda carry these mean currents:

| Device | Mean current (nA) | Load |
|---|---|---|
| reset switch xsw | 821 | membrane restore, the photocurrent |
| spike buffer xo2p | 373 | spike: the clock buffer, the reset's gates and wiring |
| rst driver xrp | 334 | rst: rstd driver, dummy switch, the neuron's clear, the pump |
| rstd driver xdp | 216 | reset switch gate |
| latch output xo1p | 170 | spike buffer and width ramp gates |
| threshold device xthr | 159 | detector current during the trip |
| ramp park xrpk | 150 | reset ramp |
| all others | 1020 | |

Beyond the photocurrent, the neuron and reset spend about 25 fC per pulse on each of spike and rst and about 15 fC on rstd. Every femtofarad switched at each pulse costs about 14 nA at 1 uA, so the 6 uW limit needs roughly 50 fF less switched capacitance or a lower booster current, which is a rework of the spike and reset drive. That is not done.
