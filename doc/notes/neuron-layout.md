# Layout of nc_neuron and nc_reset

Both cells are drawn by layout/neuron.py, which layout/core.py calls after the membrane (`make layout`). Each cell has its PMOS in a top row and its NMOS in a bottom row, facing a channel of horizontal Metal3 tracks. Every source or drain column on a signal net and every gate contact rises on Metal2 to its net's track. Columns on vdda or vssa run straight to a Metal1 rail on the far side of their row, so the supplies never enter the channel. The tracks are packed from the PMOS side, with a top riser always ending above any bottom riser of another net that it would overlap.

## Placement

| Cell | Row order, left to right |
|---|---|
| nc_neuron | reset inverter, threshold device and cascode, sense load and precharge, trip inverter with the feedback, latch, output buffer, width ramp and width end |
| nc_reset | spike complement and starved sources, ramp and trip sensor on both sides of the sensor NMOS, the OR of spike and sense, rstd driver, switch and dummy |

In nc_neuron the detector nets are kept short and on the tracks nearest their pins:

- The 48-unit sink is a regular array of four rows of twelve 1 um fingers under the vssa rail, with substrate taps at both ends of every row. Its drains join on a Metal3 strap below the NMOS row, which the cascode's and the sense device's snk columns reach by dropping straight down, so snk has no track in the channel. vbn reaches the feedback limiter and the array the same way.
- det sits on the track next to the NMOS row, where three of its four pins are.
- mem may not share a neighbouring track with a net that switches (rst, rstn, trip, fbs, l1, q, qb, sense, det), because a kick on mem reads as a threshold error at the slowest slopes (neuron-mem-coupling.md). q and qb, and qn and spike, are never on neighbouring tracks.
- vbp leaves the channel and runs on Metal3 over the vdda rail.
- The 2.1 x 2.1 um width capacitor lies over the ramp switch in the PMOS row, with its top plate dropped on Metal4 to the ramp track and its bottom plate to the vssa rail.

The shared NWell of each PMOS row is at most 2.62 um tall. The tall devices (the threshold device and the reset switch) keep their own PCell wells above it.

Every port is labelled on Metal3 in the top cell. vdda and vssa are labelled on via stacks at the rail ends, vbn of nc_neuron on its strap under the rails, and vbn of nc_reset, which no device uses, on a short stub.

## Sign-off

| Cell | DRC | LVS | Row | tt | slow | fast | wiring_fF | Area |
|---|---|---|---|---|---|---|---|---|
| nc_neuron | 0 errors | match | neuron_spike_high, at least 2 ns | 3.63 ns | 5.72 ns | 2.55 ns | 102.9 | 1367 um2 |
| nc_reset | 0 errors | match | reset_hold, 0.1 to 2.5 ns | 0.60 ns | 1.29 ns | 0.33 ns | 42.5 | 493 um2 |

Each line is from `signoff run signoff/nc_neuron.toml` and `signoff run signoff/nc_reset.toml` (SIGNOFF PASS). The schematic gives a spike high time of 3.01, 4.57 and 2.13 ns (`signoff sim signoff/nc_neuron.toml neuron_cell --corner X --schematic`) and a reset hold of 0.31, 0.66 and 0.18 ns (`signoff sim signoff/nc_reset.toml reset_cell --corner X --schematic`).

The extracted capacitance of the nets that set the timing, summed over every capacitor on the net in build/extracted/CELL.spice after `signoff extract signoff/CELL.toml CELL`, is listed below. The sink array's own drains and straps make most of snk.

| nc_neuron net | det | sense | trip | snk | thd | q | qb | ramp | wend | mem |
|---|---|---|---|---|---|---|---|---|---|---|
| fF | 2.81 | 3.06 | 2.75 | 10.13 | 1.80 | 6.38 | 4.82 | 3.21 | 3.13 | 3.44 |

| nc_reset net | ramp | sense | sld | rsrc | rst | rstd | spike | mem |
|---|---|---|---|---|---|---|---|---|
| fF | 2.43 | 5.02 | 5.21 | 3.04 | 6.92 | 4.37 | 11.90 | 1.57 |

## Neuron bench

The neuron bench was run on the schematic (`signoff sim signoff/dabra.toml neuron --corner X --schematic --out build/neuron_X_s`) and on both extracted cells (`signoff sim signoff/dabra.toml neuron --corner X --out build/neuron_X`). The schematic carries no wire loads any longer, so its figures are those of the bare devices. Delay and lost time are given at 125, 500 and 875 nA.

| Figure | tt schematic | tt extracted | slow schematic | slow extracted | fast schematic | fast extracted |
|---|---|---|---|---|---|---|
| threshold_mv | 381.1 | 381.2 | 449.7 | 449.4 | 300.5 | 300.1 |
| delay_ns | 6.55/7.72/6.96 | 9.99/10.13/9.08 | 16.45/10.44/8.59 | 21.27/13.55/11.09 | 0.75/4.78/5.19 | 1.11/7.19/7.33 |
| lost_ns | 10.06/11.49/10.04 | 14.38/14.66/12.81 | 21.72/15.79/13.65 | 28.34/21.02/17.93 | 3.17/6.80/6.41 | 4.08/8.41/7.95 |
| lost_change_ns | 0.02 | 1.57 | 8.08 | 10.41 | 3.24 | 3.87 |
| spike_high_ns | 3.20 | 3.78 | 4.67 | 5.87 | 2.22 | 2.62 |
| spike_low_ns | 7.42 | 8.47 | 9.48 | 11.14 | 5.88 | 6.66 |
| pulses_per_crossing | 1 | 1 | 1 | 1 | 1 | 1 |
| spacing_min_ns | 10.64 | 12.27 | 14.22 | 17.03 | 8.12 | 9.38 |
| supply_ua_875n | 1.31 | 2.28 | 0.92 | 1.61 | 2.57 | 4.11 |
| mem_min_v | 0.763 | 0.747 | 0.586 | 0.574 | 0.974 | 0.951 |

The wiring adds 0.4 to 4.8 ns of detection delay and 0.4 to 1.2 ns of spike high time. The earlier schematic with 1 fF on each detector and latch node (neuron-lost-time-cut.md) gave delays of 8.3/8.8/7.9 ns at tt and 18.5/11.7/9.6 ns at slow, so the drawn cells are 1.2 to 2.8 ns slower than that estimate. lost_change at tt is 1.57 ns against the 1 ns row. The supply current of the neuron rises by about 0.6 uA at tt, which is close to the charge of the switched wiring at 1.2 V once per pulse. This has not been confirmed.

The placement of commit e14874f, in which vbp ran beside done, gave a lost_change of 0.32 ns at tt and 6.87 ns at slow with the same neuron bench commands, because done kicked vbp (4.3 fF), which also feeds the conveyor and nc_reset. That result came from a coupling onto a shared bias line, so vbp was moved over the rail.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| LVS: snk merged with vssa | the vssa port's via stack sat on the sink's Metal3 snk strap | vssa is labelled at the right end of its rail |
| DRC NBL.a at the ntaps | the deck generates a buried layer inside any NWell more than 3 um wide in both directions, and it clipped the ntaps' own buried layer | the shared well is at most 2.62 um tall |
| DRC LU.a | PMOS more than 20 um from an ntap | ntaps between the detector, the latch and the width ramp |
| DRC V2.a, V2.b, M2.b | two risers of one net landed on one track less than a via pitch apart | such risers share one Via2 and are joined on Metal2 |
| DRC V4.c1 | the bottom-plate Via4s of the width capacitor had no Metal4 | the Metal4 drop covers all three |
| reset hold of 2.7 ns | ramp ran 10 um beside spike | reset-hold-layout.md |
| the neuron's lost time at slow slopes | mem beside rstn | neuron-mem-coupling.md |
| neuron_cell at slow on the schematic measured a 0.5 ns spike | the latch can power up set and fire once before the release | the bench's edges are taken after 41 ns |
