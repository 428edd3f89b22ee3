# DABRA

DABRA is an 8-bit current-input converter for the photodiode channels of a wearable near-infrared spectroscopy chip, on IHP SG13G2. It converts 0 to 1 uA at 50 kS/s from a 1.2 V supply (1.08 to 1.32 V, 0 to 70 C). It is an integrate-and-fire converter: the photocurrent discharges a membrane capacitor from vdda, a neuron cell fires a pulse each time the membrane has fallen by a threshold taken from the bias, a reset switch restores the membrane, and a counter tallies the pulses over each 20 us window. A 4-bit gain code sets the membrane once per part. The trim search aims the 1 uA code at 228, the middle of a 220 to 236 window that keeps the range below code 255 from 0 to 70 C, and a part can end outside that window because the codes are revised only once.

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
| dabra_model | real-number model of dabra_core for Icarus, in rtl/dabra_model.sv, with its corner's parameters read from the file named by +model_parameters | current[63:0] (A, as $realtobits) gain[3:0] trim[2:0] spike |

The pump code n (trim2..trim0) steers 5 + 2n of the 69 fingers that share vg and pd, and code 4 is the untrimmed setting. The gain code g (gain3..gain0) adds g gain units to the membrane, and code 8 is the untrimmed setting.

## Trim

A part is trimmed once, and every figure of that part is taken at its codes. The figures of the convert, midpoint, supply, ripple and power benches, and the model bench's figures after trim, are for a part trimmed at that corner's own supply and temperature, with its codes held there, and the supply bench then runs the tt part so trimmed at 1.08 and 1.32 V. The start-up, photodiode node and loop benches run the core at the nominal codes, and the neuron and pump benches run their blocks without a trim search. A slow or fast part trimmed at 27 C and 1.2 V instead, with its codes held, fails the INL limit at the slow corner and the ripple limit at the fast corner. One stepped transient at the nominal codes (gain 8, pump 4) takes the settled pulse periods at 125, 500 and 875 nA and fits I T = Q + I t_res + I_os T, so that an offset current is not read as lost time. The gain code is the one whose 1 uA code, found from Q and the drawn membrane units, comes nearest 228, the middle of the 220 to 236 window. The pump code is the one nearest a zero residual t_res, found from the steps of tau_p (T_p over the 50 common-gate fingers, with T_p measured on the pump's steering gate in the same transient). A second stepped transient at the chosen codes confirms both and adds a level at 1 uA. Where it misses, the codes are revised once and a third transient confirms them: the gain code from the charge of the two fits, and the pump code where the residual is beyond half a step and beyond 1 ns. Where no code qualifies, the nearest is taken and the full_scale or trim_code row fails. A part whose input is steady gives a periodic pulse train once settled, so its code (pulses in a 20 us window plus the fraction of the last interval) is 20 us over the settled period. The midpoint and supply benches take their codes that way, and the ripple and convert benches count whole 20 us windows.

The midpoint, supply, ripple and convert benches of one part run side by side in a sign-off run, and each needs the same trim. The first one to start searches, and the others wait for its record in build/trim, which is keyed by a digest of the part's models, sample, netlist, decks and code. A failed search is recorded too, so no bench repeats it. The model and reference benches take no part in that record: each runs the search in its own run folder (the model bench on the model, the reference bench on the transistor core).

## Model

The model is event-driven and reads like the period law. The membrane takes the share 1 - s of the input and fires when it has taken the threshold charge of the chosen gain code. The cell then loses the lost time at the present slope, interpolated between the three measured slopes, and the pump returns tau_p(n) times the membrane current plus a constant charge q0. The model bench takes these quantities at each corner from its own block decks on the extracted cells: the drawn membrane's capacitance per gain code (benches/gain_units.sp), the core's blocks with the conveyor's and pump's membrane currents metered at 125, 500 and 875 nA (benches/core_blocks.sp, at gain code 8 and at a second code), and the pump deck for the steps of tau_p between codes. It then runs the same trim search as the transistor benches on the model, a 0 to 1 uA ramp of 4096 windows (16 windows a code) through dabra_ctrl at the chosen and at the nominal codes, and the transistor core at 125, 500 and 875 nA at the model's codes. Both codes of the agreement are 20 us over the settled period of a steady input. INL is taken against the endpoint line through the first and last code transitions, as in the static parameters of the neuromimetic ADC thesis (section 1.3.1), and an input below 1 uA that reads 255 counts as an error of its distance from that line. The attempts that led to the present block decks are in doc/notes/model-block-figures.md.

## Conversion control

The logic bench runs two Icarus testbenches. The first drives dabra_ctrl from dabra_model and then from directed pulse trains, and checks every valid window against a scoreboard that counts the spike edges in it: 0 to 3000 pulses a window, the saturation at 255, windows across the counter's wrap at 8192, and spike edges on and a few ps either side of clk edges, where a pulse may fall in either window but never be lost or counted twice. The second asserts and releases rst_n eleven times while pulses arrive and fails on any unknown output after the first reset. The first window after each release must be invalid and the next right.

The flow bench takes dabra_ctrl through the kit's stock OpenROAD flow (flow/config.mk) on a 180 um die with slow and fast Liberty. spike is a 4 ns clock with a 2 ns high time, which the spike_high row holds, clk is a 1000 ns clock, and the Gray bus into the first synchroniser stage is bounded to 4 ns without clock latency. The routed block is then timed with one Liberty file at a time and a 5% derate (flow/slack.tcl). doc/dabra_ctrl.png shows the routed block.

## Results

The figures below are from the clean-clone CI run (`bash .ci/run`) of commit 0fc663e, on 8 cores, whose circuits and decks are those of this commit. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C, best-case passives), and each corner's part is trimmed at that corner's own supply and temperature. nc_membrane, nc_neuron, nc_reset and nc_pump are their drawn layouts, extracted with wiring capacitance, and nc_bias and nc_conveyor are schematics with estimated loads on the routes between the cells. The model's figures are from the real-number model, whose parameters the model bench took from its own block decks on those cells at each corner. The run ended SIGNOFF OPEN for dabra.toml, with every row that it missed listed in signoff/pending and the three planted faults of dabra.toml caught, and SIGNOFF PASS for nc_membrane, nc_neuron, nc_reset and nc_pump, the last with its planted layout fault caught. The whole table of that run is signoff's spec/table.md.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Latched code at 500 nA | 96 to 160 at tt, 40 to 230 | 114 | 113 | 114 |
| Midpoint error (LSB) | 1 at tt, 1.5 | 0.054 | 0.002 | 0.006 |
| Midpoint error in the ten mismatch samples (LSB) | 1.5 | 0.03 to 1.38 | | |
| Code at 1 uA after trim | 220 to 236 | 227.6 | 225.4 | 227.5 |
| Code at 1 uA in the mismatch samples | 220 to 236 | 222.2 to 234.0 | | |
| Gain code, pump code | 1 to 14, 1 to 6 | 5, 3 | 2, 4 | 11, 4 |
| Pump code in the mismatch samples | 1 to 6 | 0 to 5 (sample 7 at 0) | | |
| Code shift between 1.08 and 1.32 V (LSB) | 1 | 1.20 | | |
| Code shift under 50 mV of 10 MHz ripple (LSB) | 1 | 0.59 | 0.46 | 0.94 |
| Photodiode node movement, 10 nA to 1 uA (mV) | 10 | 4.15 | 2.80 | 6.58 |
| Loop phase margin (deg) | 45 | 53.6 | 50.0 | 50.9 |
| Start-up settling (us) | 10 | 6.58 | 6.04 | 7.24 |
| Analog power at 1 uA, trimmed part (uW) | 6 | 7.12 | | |
| Spike high time into the clock buffer (ns) | 2 | 3.79 | 5.89 | 2.61 |
| Lost-time change, 125 to 875 nA (ns) | 1 | 1.11 | 9.84 | 4.23 |
| Pump ratio change (%) | 2 | 1.40 | 4.66 | 1.86 |
| Smallest pump step (ns) | 0.4 | 1.11 | 1.42 | 0.87 |
| Model INL after trim (LSB) | 0.5 at slow and fast | 0.52 | 0.49 | 0.34 |
| Model code minus transistor code at 500 nA (LSB) | 1 | 0.13 | 0.85 | 0.01 |
| The same at 125 and 875 nA, printed only (LSB) | | 0.04, 0.37 | 0.002, 4.26 | 0.07, 0.41 |
| Model DNL after trim (LSB, stretch) | 0.25 | 0.12 | 0.10 | 0.06 |
| Model INL at the nominal codes (LSB, stretch) | 0.5 | 0.81 | 0.92 | 3.86 |
| Gain error before trim (%, reported) | | -22.6 | -39.0 | 1.7 |
| Failed checks of the logic testbenches, unknown outputs after reset | 0, 0 | 0, 0 | | |
| Worst slack of dabra_ctrl, slow and fast Liberty with 5% derate (ns) | 0 or more | | 0.380 | 0.131 |
| Detailed-route violations of dabra_ctrl | 0 | 0 | | |

The model's INL at tt has no row. Untrimmed at fast the model reads 255 from below 1 uA, which counts in its INL. At slow the model chose pump code 6 where the transistors' own search chose 4, and it reads 4.3 LSB below the transistors at 875 nA (doc/notes/model-block-figures.md). The slow and fast slack figures are hold slack. The run took 357.7 CPU minutes and 3438 s: convert 87.8, midpoint 114.4, ripple 46.3, model 31.4, startup 27.8, neuron 14.1, power 7.8, pump 6.9, supply 3.1, flow 2.0 and the rest under 1 minute each, besides the planted faults and the drawn cells. The over-range, drift, crossing, noise and reference runs are in doc/runs/: at 20 uA at fast the shortest spike spacing is 9.94 ns and the first window back at 500 nA reads 113.88, a part trimmed at tt and 27 C reads 219.7 at 0 C and 234.9 at 70 C at 1 uA, and the 500 nA code of a part trimmed at tt moves by +2.59 and -2.35 LSB at reference currents of 90 and 110 nA.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make convert` | installs what the project needs, builds the logic and runs the whole converter at the typical corner, printing its code at 500 nA |
| `make test` | installs what the project needs, builds everything, runs the Python tests and `signoff run` on every configuration in signoff/, and prints signoff/pending |

`make sim BENCH=midpoint CORNER=slow` runs one bench at one corner, without the mismatch samples. `make layout` draws nc_membrane, nc_neuron, nc_reset and nc_pump into build/layout/, and the sign-off targets draw them first. `make overrange`, `make drift` and `make crossings` run the 20 uA over-range run at fast, a part trimmed at tt and run at 0 and 70 C, and each block's bench at the crossing corners of signoff/crossings/dabra.toml (slow and cold, fast and hot at 1.08 V, and each process corner with the other extreme of the passives). `make noise` runs the .noise estimate of the input path at tt, slow and fast, and `make reference` trims a part at tt and takes its 500 nA code at reference currents of 90, 100 and 110 nA, then its waveforms. They are outside CI, and tools/collect_runs.py writes their figures to doc/runs/ with the commit of each run. `make plots RAMPS="tt=DIR slow=DIR fast=DIR" WAVEFORMS=DIR` draws the datasheet's plots into doc/ from the model bench's run folders of a sign-off run and from the reference run. CI runs `bash .ci/run`, which calls `make test` and then prints the CPU time of each bench and its own CPU minutes.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. It also needs ngspice 45 with the d_cosim shim for Icarus, Icarus Verilog, Yosys, KLayout with its Python module, Python 3 with NumPy and pytest, Matplotlib for the plots, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and the IHP SG13G2 kit under PDK_ROOT. tools/setup.sh installs the Python packages and stops when a tool is missing.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and the analog top |
| rtl/ | conversion control, its d_cosim wrapper, its testbenches and scoreboard, and the real-number model with its testbench |
| flow/ | configuration, constraints, slack script and snapshot script of dabra_ctrl's flow |
| benches/ | ngspice decks of the transistor benches, and window.sp, the core deck whose .param lines the command benches set |
| layout/ | the klayout.db scripts that draw nc_membrane, nc_neuron, nc_reset and nc_pump with the kit's PCells, and their snapshots |
| dabra/ | pulse timing, codes, the trim fit, INL and DNL, and the command benches (converter, model, logic, flow) |
| signoff/ | sign-off configurations (dabra.toml of kind models, and one of kind analog for each drawn cell), the locked limits and the open items |
| tests/ | Python tests, test inputs and planted faults |
| doc/ | datasheet, design review table, notes on design failures, records of the runs outside CI, and the plots and layout snapshots |
| tools/ | set-up, the CPU report of a sign-off run, the records of runs outside CI and the datasheet's plots |
