# DABRA

DABRA is an 8-bit current-input converter for the photodiode channels of a wearable near-infrared spectroscopy chip, on IHP SG13G2. It converts 0 to 1 uA at 50 kS/s from a 1.2 V supply (1.08 to 1.32 V, 0 to 70 C). It is an integrate-and-fire converter: the photocurrent discharges a membrane capacitor from vdda, a neuron cell fires a pulse each time the membrane has fallen by a threshold taken from the bias, a reset switch restores the membrane, and a counter tallies the pulses over each 20 us window. Full scale (1 uA) gives code 255.

Its point is dead-time compensation. While the reset holds the membrane, the input charge of that time is lost. After each pulse a trimmed set of copies of the conveyor's common-gate device is steered onto the membrane for a fixed interval, so the restored charge scales with the input and the pulse rate stays proportional to it.

```
  vdda ----+--------------+------------------+
           |              |                  |
       nc_membrane    nc_reset           nc_neuron
           |          (switch, hold)     (pmos threshold from the bias,
  pd --+   +--- mem ------+------------------+  positive feedback)
       |   |                                 |
       |  nc_conveyor  <-- vg, pd -->  nc_pump (7 + trim copies,
       |  (regulated cascode)              steered after rst for T_p)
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
| nc_conveyor | regulated cascode holding pd near 0.19 V, common-gate device of 50 unit fingers, booster with a lag network on vg | pd mem vg vbp vcp vdda vssa |
| nc_membrane | cap_cmim from mem to vdda | mem vdda |
| nc_neuron | bias-derived threshold detector with positive feedback, cleared by rst | mem rst spike vbn vcn vbp vcp vdda vssa |
| nc_reset | reset switch with half-size dummy, rst follows spike and holds for the refractory time | mem spike rst vbn vbp vdda vssa |
| nc_pump | base copy of 7 fingers and trim copies of 1, 2 and 4 fingers, steered onto mem for T_p after rst | pd vg mem rst trim0 trim1 trim2 vbn vbp vdda vssa |
| dabra_core | analog top with estimated wire loads, in cells/dabra_core.spice | pd spike iref trim0 trim1 trim2 vdda vssa |
| dabra_ctrl | 13-bit pulse counter with Gray copy, two-flop synchroniser, 20-cycle window, saturating latch, in rtl/dabra_ctrl.sv | spike clk rst_n code[7:0] valid |

The trim code n (trim2..trim0) steers (7 + n) of 64 fingers, and code 4 is the untrimmed setting.

## Results

The table is signoff's spec/table.md from one whole `signoff run signoff/dabra.toml` on the working tree of this revision (8 cores, 36 minutes, 186 CPU minutes). Every figure is from the schematic with estimated wire loads. No layout is drawn and the model is not built, so no figure is from an extracted layout or from the model. Rows that are missed or not measured are listed, with their reasons, in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole converter with conversion control, latched code at 500 nA, typical | at least 96, at most 160 | 124 |  | tt | 124 | 124 | met on the schematic |
| Whole converter with conversion control, latched code at 500 nA, a mid-range code at every corner | at least 40, at most 230 | 97 |  | slow | 97 | 170 | met on the schematic |
| Code at 500 nA minus the mean of the codes at 125 and 875 nA, typical | at most 1 | 1.044 | LSB | tt | 1.044 | 1.044 | missed on the schematic |
| Code at 500 nA minus the mean of the codes at 125 and 875 nA | at most 1.5 |  | LSB |  |  |  | not measured |
| Midpoint error in the fixed-seed mismatch run | at most 1.5 | 1.8569 | LSB | tt sample 4 | 0.39681 | 1.8569 | missed on the schematic |
| Code shift between 1.08 V and 1.32 V | at most 1 | 0.26771 | LSB | tt | 0.26771 | 0.26771 | met on the schematic |
| Code shift under 50 mV peak-to-peak 10 MHz square ripple on the analog supply | at most 1 | 0.99358 | LSB | tt | 0.27074 | 0.99358 | met on the schematic |
| Photodiode node movement from 10 nA to 1 uA | at most 10 | 6.4501 | mV | fast | 2.73 | 6.4501 | met on the schematic |
| Phase margin of the regulated-cascode loop, worst of 10 nA, 100 nA and 1 uA | at least 45 | 48.108 | deg | slow | 48.108 | 58.041 | met on the schematic |
| From the supply reaching 90% to the pulse interval at 500 nA within 1% of its final value | at most 10 |  | us |  |  |  | not measured |
| Analog supply power at 1 uA input, reference current included | at most 6 | 5.4254 | uW | tt | 5.4254 | 5.4254 | met on the schematic |
| INL over a 0 to 1 uA ramp after trim, on the model | at most 0.5 |  | LSB |  |  |  | not measured |
| Model code minus transistor code at 500 nA, same trim | at most 1 |  | LSB |  |  |  | not measured |
| DNL over a 0 to 1 uA ramp after trim, on the model | at most 0.25 |  | LSB |  |  |  | not measured (stretch) |
| INL over a 0 to 1 uA ramp at the nominal trim code, on the model | at most 0.5 |  | LSB |  |  |  | not measured (stretch) |
| Gain error before trim, reported only | no limit |  | % |  |  |  | not measured (stretch) |
| Failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack at the slow Liberty corner | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast Liberty corner | at least 0 |  | ns |  |  |  | not measured |
| Detailed-route violations | at most 0 |  |  |  |  |  | not measured |
| Spike rising edges per membrane reset in the neuron bench | at least 1, at most 1 | 0.97917 |  | slow | 0.97917 | 1 | missed on the schematic |
| Shortest spike spacing in the neuron bench | at least 4 | 29.514 | ns | tt | 29.514 | 100.54 | met on the schematic |
| Change of tau_p at code 4 between 125 and 875 nA | at most 2 | 432.31 | % | fast | 10.317 | 432.31 | missed on the schematic |

The midpoint bench chose trim code 7 at every corner, and the codes at 1 uA were 231.4 at tt. The last three rows are the project's own block rows.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make convert` | installs what the project needs, builds the logic and runs the whole converter at the typical corner, printing its code at 500 nA |
| `make test` | installs what the project needs, builds everything, runs the Python tests and `signoff run` on every configuration in signoff/, and prints signoff/pending |

`make sim BENCH=midpoint CORNER=slow` runs one bench at one corner. CI runs `bash .ci/run`, which calls `make test`.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. It also needs ngspice 45 with the d_cosim shim for Icarus, Icarus Verilog, Yosys, Python 3 with NumPy and pytest, and the IHP SG13G2 kit under PDK_ROOT.

## Files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and the analog top |
| rtl/ | conversion control and its d_cosim wrapper |
| benches/ | ngspice decks of the transistor benches |
| dabra/ | pulse timing, codes, the trim fit and the command benches |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | Python tests, test inputs and planted faults |
| doc/ | design review table and notes on design failures |
