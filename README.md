# DABRA

DABRA is an 8-bit current-input converter for the photodiode channels of a wearable near-infrared spectroscopy chip, on IHP SG13G2. It converts 0 to 1 uA at 50 kS/s from a 1.2 V supply (1.08 to 1.32 V, 0 to 70 C). It is an integrate-and-fire converter: the photocurrent discharges a membrane capacitor from vdda, a neuron cell fires a pulse each time the membrane has fallen by a threshold taken from the bias, a reset switch restores the membrane, and a counter tallies the pulses over each 20 us window. A 4-bit gain code sets the membrane once per part, so that 1 uA reads between 220 and 236 and the range stays below code 255 from 0 to 70 C.

Its point is dead-time compensation. While the reset holds the membrane, the input charge of that time is lost. After each pulse a trimmed set of copies of the conveyor's common-gate device is steered onto the membrane for a fixed interval, so the restored charge scales with the input and the pulse rate stays proportional to it.

```
  vdda ----+--------------+------------------+
           |              |                  |
       nc_membrane    nc_reset           nc_neuron
  gain3..0 |          (switch, hold)     (pmos threshold from the bias,
  pd --+   +--- mem ------+------------------+  positive feedback)
       |   |                                 |
       |  nc_conveyor  <-- vg, pd -->  nc_pump (7 + trim copies,
       |  (regulated cascode,              steered after rst for T_p)
       |   cascoded drain)                   |  trim2..0
  photodiode                                 |
                                 spike ------+---> dabra_ctrl ---> code[7:0], valid
  iref --> nc_bias --> vbn vcn vbp vcp                  ^ clk (1 MHz), rst_n
```

## Threshold from the bias

The cell of the neuromimetic ADC thesis (section 3.2.2) takes its threshold from an inverter's switching point, so the threshold, and with it the gain, follows VDD. Beside the counter and the chip's radio logic that is not acceptable. In DABRA the threshold is the source-gate drop of a cascoded PMOS whose source is on vdda and whose gate is on the membrane, loaded by a cascoded sink from the bias. The membrane, its reset level and the threshold all ride on vdda, so the charge per pulse follows the bias and the capacitor, not the supply. The one-shots end on trip levels from the bias for the same reason.

## Blocks

| Cell | Function | Ports |
|---|---|---|
| nc_bias | mirrors the 100 nA reference into gate lines, with an input filter | iref vbn vcn vbp vcp vdda vssa |
| nc_conveyor | regulated cascode holding pd near 0.19 V, common-gate device of 50 single units under a cascode whose gate is on vdda, booster with a lag network on vg | pd mem vg vbp vcp vdda vssa |
| nc_membrane | seven fixed cap_cmim units and fifteen equal gain units switched onto mem in bits of 1, 2, 4 and 8, drawn in layout/core.py | mem gain0 gain1 gain2 gain3 vdda vssa |
| nc_neuron | bias-derived threshold detector that regenerates through its sink, membrane pull-down after the trip, spike latch held for a ramp-timed width, cleared by rst, drawn in layout/neuron.py | mem rst spike vbn vcn vbp vcp vdda vssa |
| nc_reset | reset switch with half-size dummy, rst follows spike and holds for the refractory time, drawn in layout/neuron.py | mem spike rst vbn vbp vdda vssa |
| nc_pump | base copy of 5 fingers and trim copies of 2, 4 and 8 fingers; a set trim bit joins its copy to the steered drain, which one nmos pair steers onto mem for T_p after rst and onto vdda otherwise, and a clear bit holds its copy on vdda; the copies in one common-centroid row drawn in layout/pump.py | pd vg mem rst trim0 trim1 trim2 vbn vbp vdda vssa |
| dabra_core | analog top with estimated loads on the routes between the cells, in cells/dabra_core.spice | pd spike iref trim0 trim1 trim2 gain0 gain1 gain2 gain3 vdda vssa |
| dabra_ctrl | 13-bit pulse counter with Gray copy, two-flop synchroniser, 20-cycle window, saturating latch, in rtl/dabra_ctrl.sv | spike clk rst_n code[7:0] valid |

The pump code n (trim2..trim0) steers 5 + 2n of the 69 fingers that share vg and pd, and code 4 is the untrimmed setting. The gain code g (gain3..gain0) adds g gain units to the membrane, and code 8 is the untrimmed setting.

## Trim

A part is trimmed once, and every figure of that part is taken at its codes. One stepped transient at the nominal codes (gain 8, pump 4) takes the settled pulse periods at 125, 500 and 875 nA and fits I T = Q + I t_res + I_os T, so that an offset current is not read as lost time. The gain code is the one whose 1 uA code, found from Q and the drawn membrane units, comes nearest 228, the middle of the 220 to 236 window. The pump code is the one nearest a zero residual t_res, found from the steps of tau_p (T_p over the 50 common-gate fingers, with T_p measured on the pump's steering gate in the same transient). A second stepped transient at the chosen codes confirms both and adds a level at 1 uA. Where it misses, the codes are revised once and a third transient confirms them: the gain code from the charge of the two fits, and the pump code where the residual is beyond half a step and beyond 1 ns. Where no code qualifies, the nearest is taken and the full_scale or trim_code row fails. A part whose input is steady gives a periodic pulse train once settled, so its code (pulses in a 20 us window plus the fraction of the last interval) is 20 us over the settled period. The midpoint and supply benches take their codes that way, and the ripple and convert benches count whole 20 us windows.

The midpoint, supply, ripple and convert benches of one part run side by side in a sign-off run, and each needs the same trim. The first one to start searches, and the others wait for its record in build/trim, which is keyed by a digest of the part's models, sample, netlist, decks and code. A failed search is recorded too, so no bench repeats it.

## Results

The figures below are from the clean-clone CI run (`bash .ci/run`) of commit 4cb8a09, on 8 cores, whose circuits are those of this commit. nc_membrane, nc_neuron, nc_reset and nc_pump are their drawn layouts, extracted with wiring capacitance, and nc_bias and nc_conveyor are schematics with estimated loads on the routes between the cells. The whole table of that run is signoff's spec/table.md, and every row that is not met is listed with its reason in signoff/pending. That run ended SIGNOFF FAIL only because three mismatch rows that it met were still listed as open, and the supply row was not; both are mended in signoff/pending. The configurations of the drawn cells were not reached in that run, because the Makefile stops at the first failing configuration. The clean-clone run of d2b322a, with the same circuits, ended SIGNOFF OPEN for dabra.toml and SIGNOFF PASS for nc_membrane, nc_neuron, nc_reset and nc_pump, in 283.5 CPU minutes and 2505 s.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Latched code at 500 nA | 96 to 160 at tt, 40 to 230 | 114 | 113 | 114 |
| Midpoint error (LSB) | 1 at tt, 1.5 | 0.05 | 0.002 | 0.006 |
| Midpoint error in the ten mismatch samples (LSB) | 1.5 | 0.03 to 1.38 | | |
| Code at 1 uA after trim | 220 to 236 | 227.6 | 225.4 | 227.5 |
| Code at 1 uA in the mismatch samples | 220 to 236 | 222.2 to 234.0 | | |
| Gain code, pump code | 1 to 14, 1 to 6 | 5, 3 | 2, 4 | 11, 4 |
| Pump code in the mismatch samples | 1 to 6 | 0 to 5 (sample 7 at 0) | | |
| Code shift between 1.08 and 1.32 V (LSB) | 1 | 1.20 | | |
| Code shift under 50 mV of 10 MHz ripple (LSB) | 1 | 0.59 | 0.46 | 0.94 |
| Photodiode node movement, 10 nA to 1 uA (mV) | 10 | | | 6.58 worst |
| Loop phase margin (deg) | 45 | 53.6 | 50.0 | 50.9 |
| Start-up settling (us) | 10 | 6.58 | 6.04 | 7.24 |
| Analog power at 1 uA, trimmed part (uW) | 6 | 7.12 | | |
| Spike high time into the clock buffer (ns) | 2 | 3.79 | 5.89 | 2.61 |
| Lost-time change, 125 to 875 nA (ns) | 1 | 1.11 | 9.84 | 4.23 |
| Pump ratio change (%) | 2 | 1.40 | 4.66 | 1.86 |
| Smallest pump step (ns) | 0.4 | 1.11 | 1.42 | 0.87 |

The run took 295 CPU minutes and 2615 s. The over-range, drift and crossing runs are in doc/runs/: at 20 uA at fast the shortest spike spacing is 9.94 ns and the first window back at 500 nA reads 113.88, and a part trimmed at tt and 27 C reads 219.7 at 0 C and 234.9 at 70 C at 1 uA.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make convert` | installs what the project needs, builds the logic and runs the whole converter at the typical corner, printing its code at 500 nA |
| `make test` | installs what the project needs, builds everything, runs the Python tests and `signoff run` on every configuration in signoff/, and prints signoff/pending |

`make sim BENCH=midpoint CORNER=slow` runs one bench at one corner, without the mismatch samples. `make layout` draws nc_membrane, nc_neuron, nc_reset and nc_pump into build/layout/, and the sign-off targets draw them first. `make overrange`, `make drift` and `make crossings` run the 20 uA over-range run at fast, a part trimmed at tt and run at 0 and 70 C, and each block's bench at the crossing corners of signoff/crossings/dabra.toml (slow and cold, fast and hot at 1.08 V, and each process corner with the other extreme of the passives). They are outside CI, and tools/collect_runs.py writes their figures to doc/runs/ with the commit of each run. CI runs `bash .ci/run`, which calls `make test` and then prints the CPU time of each bench and its own CPU minutes.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. It also needs ngspice 45 with the d_cosim shim for Icarus, Icarus Verilog, Yosys, KLayout with its Python module, Python 3 with NumPy and pytest, and the IHP SG13G2 kit under PDK_ROOT.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and the analog top |
| rtl/ | conversion control and its d_cosim wrapper |
| benches/ | ngspice decks of the transistor benches, and window.sp, the core deck whose .param lines the command benches set |
| layout/ | the klayout.db scripts that draw nc_membrane, nc_neuron, nc_reset and nc_pump with the kit's PCells, and their snapshots |
| dabra/ | pulse timing, codes, the trim fit and the command benches |
| signoff/ | sign-off configurations (dabra.toml of kind models, and one of kind analog for each drawn cell), the locked limits and the open items |
| tests/ | Python tests, test inputs and planted faults |
| doc/ | design review table, notes on design failures and the layout snapshots of the drawn cells |
| tools/ | set-up, and the CPU report of a sign-off run |
