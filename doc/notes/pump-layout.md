# Pump layout

layout/pump.py draws nc_pump in five rows of single-finger devices. From the bottom, the rows hold the common-gate copies, the trim selection with the trim complements, the long devices of the local line, ramp and trip load, the NMOS of the one-shot with the steering pair, and the PMOS of the one-shot. Each device terminal rises on Metal2 to a Metal3 track in the channel above its row, and a net used in two channels is joined by a Metal4 column. The steering pair's static nets (db, mem and vdda) drop to the channel below their row instead, so the channel between the one-shot's NMOS and PMOS carries little but the one-shot. Supply terminals (vssa in the NMOS rows, vdda in the PMOS row) join a Metal1 rail under the row, which rises once through a tap.

Tracks are packed by the left-edge method. The nets that swing at every pulse take the tracks next to their row, so that their risers stay short. The trip and ramp nodes, mem, vg and the four copy drains keep an empty track on each side, and ramp and vloc keep two empty Metal4 columns from any other link. The local line's capacitor lies right of the rows and drops into the channel of the long devices, so vloc passes no switched net. The ramp capacitor lies above the top channel. Every port is labelled on a Metal3 bus, and vbn has no device in the cell and is a labelled stub.

## Circuit

Only run and dumpb switch the steering at each pulse. The base copy xcb drives db, and the trim copies join db through static selection switches: a set bit turns on xs_m from its copy drain to db, and a clear bit holds the copy on the dump through xs_d, whose gate is the bit's complement. One steering pair (xsbm on run, xsbd on dumpb) with its half-width dummy xybm then steers db onto mem or the dump, so the dummies of the former per-copy pairs are gone.

The one-shot forms run as nor(rst, sense) and dumpb as its complement. The ramp clamp xrcl is gated by run, so the ramp is held at vdda whenever the pump is idle. The reset complement, the NAND and its inner node are gone, and no trim line swings during operation.

## Copy row

The copies xcb (5 units), xc2 (8), xc1 (4) and xc0 (2) are units of 0.15u/0.13u at one pitch. The row is 21 slots wide, from deviation -10 to +10 about its centre:

| Deviations | Slot |
|---|---|
| -8 -4 0 +4 +8 | xcb |
| -9 -6 -3 -1 +1 +3 +6 +9 | xc2 |
| -7 -2 +2 +7 | xc1 |
| -5 +5 | xc0 |
| -10 +10 | dummy, gate, source and drain on vssa |

The centroid of every copy lies exactly on the centre slot.

## Supply of the one-shot

The supply of the one-shot and steering drive was wiring charge, not crowbar current. In ngspice on a copy of the pump cell bench set to the period (89.6 ns) and common-gate current of 875 nA, at code 4 with the pump ground metered, the former cell took these charges per period:

| Former cell | Ground charge (fC) | Charge of the test capacitors (fC) |
|---|---|---|
| schematic | 26.9 | |
| schematic, test capacitors on run, dumpb, dump0 to dump2 and steer0 to steer2 | 134.4 | 107.4 |
| schematic, test capacitors on every node of the one-shot | 171.7 | 144.3 |
| extracted | 174.8 | |

Each test capacitor carried the extracted wiring of its net to vssa, and its charge is the capacitance times the swing measured in the same run. The capacitors account for all but 0.5 fC of the added charge, so the slow edges of the trim drive added almost no crowbar current. The cell was therefore reworked to switch fewer nets with less wiring.

## Wiring

`signoff run signoff/nc_pump.toml` gives SIGNOFF PASS, with zero DRC errors, an LVS match (42 devices), the planted fault caught, nc_pump.area_um2 = 3050.8 and nc_pump.wiring_fF = 150.8 (261.3 before). The wiring of the nodes that matter, summed from build/extracted/nc_pump.spice after `signoff extract signoff/nc_pump.toml nc_pump`:

| Net | Former cell, commit 09cbb2b (fF) | This cell (fF) |
|---|---|---|
| run | 38.1 | 3.8 |
| dumpb | 24.5 | 3.2 |
| rstb, nr | 11.9, 2.7 | removed |
| dump0 to dump2 | 16.9, 17.0, 13.3 | removed |
| steer0 to steer2 | 14.5, 13.0, 13.4 | removed |
| nq | | 1.0 |
| sense, senseb | 6.6, 6.3 | 5.0, 2.5 |
| sfb, sp | 3.2, 3.4 | 1.4, 1.3 |
| ramp | 4.3 | 4.2 |
| rst | 14.0 | 3.9 |
| mem | 8.3 | 2.0 |
| vg | 17.1 | 15.6 |
| pd | 30.8 | 29.3 |
| db, d0, d1, d2 | 11.0, 7.7, 10.2, 9.8 | 16.5, 7.1, 9.5, 8.7 |

The trim lines (trim0 to trim2 and their complements, 1.3 to 10.3 fF) are static in operation.

## Cell bench

benches/pump_cell.sp runs the pump alone at trim code 4, with vbp and vbn from diodes on ideal 50 nA sinks, vg from a 50-unit common-gate device carrying 781 nA, pd held at 0.2 V and mem held 0.2 V below vdda. rst is pulsed every 200 ns and the third period is measured. The row pump_steered_share holds the share of the copy current that reaches mem during the run (13 of 19 units) between 0.66 and 0.71. `signoff run signoff/nc_pump.toml` gives 0.672 to 0.674 over the three corners.

## Pump block bench

Figures of `signoff sim signoff/dabra.toml pump --corner CORNER --samples 0 --out /tmp/pp_CORNER`, extracted pump, with the former cell (commit 09cbb2b) as "before":

| Figure | tt before | tt | slow before | slow | fast before | fast |
|---|---|---|---|---|---|---|
| tp_ns | 48.44 | 46.98 | 58.69 | 60.84 | 38.11 | 34.74 |
| tau_ns_code0 | 4.76 | 4.45 | 6.21 | 5.23 | 3.83 | 3.28 |
| tau_ns_code7 | 17.79 | 15.43 | 21.10 | 19.28 | 14.25 | 11.72 |
| step_min_ns (pump_step, at least 0.4) | 0.908 | 1.087 | 1.240 | 1.217 | 0.995 | 0.858 |
| tau_change_pct (pump_ratio, at most 2) | 4.25 | 1.39 | 2.28 | 10.77 | 2.79 | 1.35 |
| charge_const_fc | -0.125 | -0.127 | -0.139 | -0.140 | -0.096 | -0.099 |
| oneshot_ua | 2.29 | 0.633 | 2.26 | 0.484 | 2.67 | 0.835 |

The one-shot and steering drive take 0.633 uA at tt, against 0.6 uA sought. The steered starving current of the ramp, about 160 nA at tt in a copy of the pump cell bench, makes 0.18 uA of it. xrsc was widened from 3u to 4.2u to bring T_p back to 47 ns, which raised that current by 40% (see the note on the pump interval kicks). The window of oneshot_ua at code 4 also holds the rising edge of trim0 for code 5, which charges the trim0 and trimb0 wiring once in two periods, about 0.02 uA. pump_ratio at slow is discussed in the note on the code step of the pump bench.

The conveyor loop sees the drawn vg and pd. `signoff sim signoff/dabra.toml stability --corner CORNER --samples 0` gives phase margins of 58.7, 53.8 and 58.2 degrees at 10 nA, 100 nA and 1 uA at tt, 51.8, 58.8 and 50.8 at slow, and 75.7, 51.0 and 64.7 at fast (worst 50.8, against 50.4 before).

## Power

`signoff sim signoff/dabra.toml power --corner tt --samples 0 --out /tmp/pw_tt` gives analog_uw = 6.59 at 1 uA (code 197.4), against 8.05 (code 189.4) with the former cell and the specification's 6 uW. The bench runs at about 9.9 MHz rather than 12.75 MHz, so the pump's one-shot and steering drive take about 0.5 uA there, or 0.6 uW. Even a one-shot that took no supply at all would leave the core near 6.0 uW, so most of the remaining excess over the schematic core (5.29 uW) lies outside the pump's one-shot. The row stays unmet.
