# Pump layout

layout/pump.py draws nc_pump in four rows of single-finger devices, with the two cap_cmim above them. From the bottom, the rows hold the common-gate copies, the steering pairs with their mem dummies and the NMOS of the trim drive, every PMOS in one vdda well, and the NMOS of the rst logic, the trip and the ramp. The one-shot's PMOS and NMOS are placed in one column at the right of the upper two rows. Each device terminal rises on Metal2 to a Metal3 track in the channel above its row, and a net used in two channels is joined by a Metal4 column. Tracks are packed by the left-edge method. The trip and ramp nodes, mem, vg and the four copy drains keep an empty track on each side and an empty Metal4 column beside their links. Every port is labelled on a Metal3 bus. vbn has no device in the cell and is a labelled stub.

## Copy row

The copies xcb (7 units), xc2 (4), xc1 (2) and xc0 (1) are units of 0.15u/0.13u at one pitch. The row is 19 slots wide, from deviation -9 to +9 about its centre:

| Deviations | Slot |
|---|---|
| 0 | xc0 |
| -8 -5 -3 +1 +2 +5 +8 | xcb |
| -7 -4 +4 +7 | xc2 |
| -6 +6 | xc1 |
| -9 -2 -1 +3 +9 | dummy, gate, source and drain on vssa |

The centroid of every copy lies exactly on the centre slot. A row of 14 units with one dummy at each end cannot do that, because with an even number of slots a group of odd size (xc0 and xcb) always sits half a pitch or more off centre. The three inner dummies make the interior odd and sum to zero themselves.

## Wiring

`signoff run signoff/nc_pump.toml` gives SIGNOFF PASS, with zero DRC errors, an LVS match, nc_pump.area_um2 = 3351.9 and nc_pump.wiring_fF = 245.4. The wiring of the nodes that matter, summed from build/extracted/nc_pump.spice after `signoff extract signoff/nc_pump.toml nc_pump`:

| Net | Wiring (fF) |
|---|---|
| ramp | 4.0 |
| sense | 6.0 |
| senseb | 5.6 |
| mem | 8.0 |
| vg | 13.2 |
| pd | 23.8 |
| db, d0, d1, d2 | 9.0, 4.9, 8.6, 9.4 |
| run | 37.6 |
| dumpb | 22.2 |

## Cell bench

benches/pump_cell.sp runs the pump alone at trim code 4, with vbp and vbn from diodes on ideal 50 nA sinks, vg from a 50-unit common-gate device carrying 781 nA, pd held at 0.2 V and mem held 0.2 V below vdda. rst is pulsed every 200 ns and the third period is measured. The row pump_steered_share holds the share of the copy current that reaches mem during the run (11 of 14 units) between 0.76 and 0.81.

| Corner | T_p schematic (ns) | T_p extracted (ns) | Share schematic | Share extracted |
|---|---|---|---|---|
| tt | 44.7 | 88.8 | 0.778 | 0.778 |
| slow | 59.5 | 119.3 | 0.777 | 0.777 |
| fast | 31.9 | 63.1 | 0.779 | 0.779 |

Commands: `signoff sim signoff/nc_pump.toml pump_cell --corner CORNER` and the same with `--schematic`.

## Pump block bench

Figures of `signoff sim signoff/dabra.toml pump --corner CORNER --out build/pump_CORNER` (extracted pump) against the same with `--schematic --out build/pump_CORNER_s`:

| Figure | tt schematic | tt extracted | slow schematic | slow extracted | fast schematic | fast extracted |
|---|---|---|---|---|---|---|
| tp_ns | 41.07 | 81.76 | 52.99 | 105.18 | 30.69 | 60.27 |
| tau_ns_code0 | 5.74 | 11.31 | 7.49 | 9.18 | 4.26 | 8.30 |
| tau_ns_code4 | 9.07 | 17.67 | 11.75 | 13.74 | 6.75 | 13.08 |
| tau_ns_code7 | 11.62 | 21.37 | 14.95 | 16.33 | 8.59 | 16.54 |
| step_min_ns (pump_step, at least 0.4) | 0.794 | 0.103 | 0.978 | 0.388 | 0.562 | 0.787 |
| tau_change_pct (pump_ratio, at most 2) | 0.97 | 0.81 | 2.50 | 49.2 | 0.50 | 1.81 |
| charge_const_fc | 0.013 | -0.138 | -0.029 | -0.159 | -0.011 | -0.105 |
| oneshot_ua | 0.30 | 2.43 | 0.26 | 1.74 | 0.41 | 2.86 |

The conveyor loop sees the drawn vg and pd. `signoff sim signoff/dabra.toml stability --corner CORNER` gives a phase margin of 51.8 degrees at tt (55.8 on the schematic) and 55.6 at fast (57.6). At slow the bench's unity-gain measure fails on the schematic and the extracted pump alike.

## Failures met

The first extracted pump left trim bit 0 without effect at fast (tau_p equal at codes 0 and 1, 4 and 5, 6 and 7 in the pump bench). The run bus and its Metal4 link coupled 2.0 fF onto d0, so each rising edge of run lifted d0 above mem, and the copy's 27 nA needed most of the interval to pull it back before the mem switch conducted. The copy drains and vg now keep an empty track and an empty Metal4 column on each side, which cut the d0 wiring from 8.5 to 4.9 fF and its coupling to run to under 0.1 fF.

The drawn pump interval is about twice the schematic one, and this is not solved. The ramp node carries only about 5 fF of its own, so the interval follows every femtofarad of wiring on it. With a 5 fF test capacitor added to the schematic, T_p at tt went from 44.7 ns to 82.3 ns on ramp, 51.3 ns on sense and 45.7 ns on senseb (`signoff sim signoff/nc_pump.toml pump_cell --corner tt --schematic`). Magic also gives a cap_cmim's top plate wiring to its bottom plate (1.0 fF on a 4.2 um2 membrane unit), so even the shortest routing leaves the drawn interval well above the schematic one. At slow the drawn interval is longer than the 89.6 ns period of the bench's 875 nA run, so the next reset cuts it and pump_ratio reads 49%. The starving device xrsc was then doubled to w=3.6u, which re-centres the one-shot on the drawn ramp (table below).

The schematic misses pump_ratio at slow as well (2.50%), and did so with the former 5 fF loads on sense and senseb (4.41%, same command on the previous cells/nc_pump.spice).

The supply charge of the one-shot and steering drive (oneshot_ua) is six to eight times the schematic figure, mostly from the wiring of run (37.6 fF), dumpb (22.2 fF) and the trim drive lines swinging at every pulse.

## Re-centred one-shot

With xrsc at w=3.6u the extracted pump gives the figures below (`signoff sim signoff/dabra.toml pump --corner CORNER --samples 0` with the drawn pump). The drawn cell still passes `signoff run signoff/nc_pump.toml`.

| Figure | tt | slow |
|---|---|---|
| tp_ns | 40.91 | 48.42 |
| tau_ns code 0, 4, 7 | 5.53, 8.74, 11.49 | 6.38, 10.19, 13.16 |
| step_min_ns | 0.514 | 0.667 |
| tau_change_pct | 0.06 | 0.76 |
| oneshot_ua | 2.30 | 2.05 |

The supply charge of the drawn one-shot and steering drive stays near 2 uA at 875 nA, against 0.3 uA on the schematic, because run, dumpb and the trim drive lines carry about 80 fF of wiring that swings at every pulse. At 1 uA that adds about 2.4 uW to the analog power. A compact placement of the logic, with run and dumpb kept short, is the fix.
