# DABRA datasheet

DABRA is an 8-bit current-input analog-to-digital converter for the photodiode channels of a wearable near-infrared spectroscopy chip, built on IHP SG13G2. It converts a photocurrent of 0 to 1 uA at 50 kS/s from a 1.2 V supply.

It is an integrate-and-fire converter. A regulated-cascode conveyor holds the photodiode node at a fixed bias and draws the photocurrent out of a membrane capacitor that hangs from vdda. When the membrane has fallen by a threshold taken from the bias, the neuron cell fires a pulse on spike, and the reset switch holds the membrane at vdda for a refractory time. The input charge of that time is lost, so after each reset the pump steers a trimmed set of copies of the conveyor's common-gate device onto the membrane for a fixed interval. The restored charge then scales with the input, and the pulse rate stays proportional to it. The conversion control counts the pulses and latches the count of every 20 us window of its 1 MHz clock as the output code.

## Block diagram

```
  vdda ----+--------------+------------------+
           |              |                  |
       nc_membrane    nc_reset           nc_neuron
  gain3..0 |          (switch, hold)     (pmos threshold from the bias,
  pd --+   +--- mem ------+------------------+  positive feedback)
       |   |                                 |
       |  nc_conveyor  <-- vg, pd -->  nc_pump (copies of the
       |  (regulated cascode,              common-gate device,
       |   cascoded drain)                 steered after rst for T_p)
  photodiode                                 |  trim2..0
                                 spike ------+---> dabra_ctrl ---> code[7:0], valid
  iref --> nc_bias --> vbn vcn vbp vcp                  ^ clk (1 MHz), rst_n
```

The analog top, dabra_core, contains nc_bias, nc_conveyor, nc_membrane, nc_neuron, nc_reset and nc_pump. nc_membrane, nc_neuron, nc_reset and nc_pump are drawn, and nc_bias and nc_conveyor are schematics with estimated loads on the routes between the cells. dabra_ctrl is the conversion control, on the digital supply vddd.

## Pins

### dabra_core

| Pin | Direction | Function |
|---|---|---|
| pd | analog input | photodiode cathode, held by the conveyor near 0.19 V at typical |
| iref | analog input | 100 nA reference current, sourced from vdda into the pin |
| gain0 to gain3 | static input | gain code g, which switches g gain units onto the membrane |
| trim0 to trim2 | static input | pump code n, which joins 5 + 2n fingers of copies to the pump's steered drain |
| spike | output | one pulse per membrane reset, in vdda levels, to the first buffer of dabra_ctrl |
| vdda | supply | analog supply |
| vssa | supply | analog ground |

### dabra_ctrl

| Pin | Direction | Function |
|---|---|---|
| spike | input | pulse train from dabra_core, counted on each rising edge |
| clk | input | 1 MHz window clock |
| rst_n | input | asynchronous reset, active low, released in step with clk |
| code[7:0] | output | pulses counted in the last 20 clk cycles, saturating at 255 |
| valid | output | high for one clk cycle when code is updated |

The pulse counter is 13 bits wide, is clocked by spike and carries a registered Gray copy. The clock domain samples the Gray count through two flip-flops per bit and takes the difference from the previous sample every 20 cycles. The first window after reset is not valid.

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Analog supply vdda | 1.08 | 1.2 | 1.32 | V |
| Digital supply vddd | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| Input current into pd | 0 | | 1 | uA |
| Reference current into iref | | 100 | | nA |
| Window clock clk | | 1 | | MHz |
| Conversion rate | | 50 | | kS/s |

vddd is taken at the level of vdda at every corner. The photodiode is the kit's n+/p-substrate diode (dantenna, 73 um square, about 4.6 pF at 0.2 V). The benches feed iref through 1 Gohm and 1 pF to vdda, as the output of a PMOS mirror would, clk through 50 ohm with 1 ns edges, and the gain and trim pins through 1 kohm. spike drives the kit's sg13g2_buf_4 on vddd as the first gate of dabra_ctrl.

## Operation

The photocurrent is drawn out of the membrane (mem) through the conveyor's cascode and common-gate device, so mem falls from vdda at a rate set by the input and the membrane capacitance. The threshold device is a cascoded PMOS with its source on vdda and its gate on mem, loaded by a cascoded sink from the bias. It trips when the source-gate drop reaches about 0.38 V at typical (0.30 V at fast, 0.45 V at slow), and the neuron regenerates through its sink, pulls mem down a little further and sets the spike latch. rst follows spike and holds mem at vdda for the refractory time. spike is held high for a ramp-timed width and cleared by rst.

When rst falls, the pump's steering pair turns its copies of the common-gate device from the dump onto mem for T_p, about 46 ns at typical. The copies share vg and pd with the common-gate device, so they carry the input current I in the ratio of their fingers to its 50. Over T_p they draw a charge of I tau_p out of mem, with tau_p(n) = (5 + 2n) T_p / 50, which restores the input charge lost during the reset. Between pump intervals the copies carry their share of the input to vdda.

A steady input gives a periodic pulse train. The code is the number of pulses in a 20 us window, so 1 LSB is one pulse per window, and the counter saturates at 255 rather than wraps. The refractory time keeps pulses 4 ns apart or more, so no window holds 8192 pulses.

## Trim

A part is trimmed once, and both codes are then held for every figure of that part. At each corner the latched code, the midpoint error, the code at 1 uA, the codes, the ripple shift, the power, the spike high time and the model's figures after trim are for a part trimmed at that corner's own supply and temperature, with its codes held there, and the supply shift is that of the tt part so trimmed, run at 1.08 and 1.32 V. Start-up, the photodiode node and the loop's phase margin are taken on the core at the nominal codes. A slow or fast part trimmed at 27 C and 1.2 V instead, with its codes held, fails the INL limit at the slow corner and the ripple limit at the fast corner. The gain code is chosen first and the pump code second, each from the same fit of the pulse period.

1. A stepped transient at the nominal codes (gain 8, pump 4) takes the settled pulse periods at 125, 500 and 875 nA, and the pump interval T_p on the pump's steering gate.
2. The periods are fitted to I T = Q + I t_res + I_os T, with Q the charge per pulse, t_res the residual lost time and I_os an offset current, so that an offset (switch leakage at 70 C) is not read as lost time.
3. The gain code is the one whose 1 uA code, found from Q and the drawn ratios of the membrane units, comes nearest 228, the middle of the 220 to 236 window.
4. The pump code is the one nearest a zero residual, found from t_res and the step of tau_p, which is 2 T_p / 50 per code.
5. A second stepped transient at the chosen codes confirms both and adds a level at 1 uA.
6. Where it misses, the codes are revised once and a third transient confirms them. The gain code is revised from the charge of the two fits, and the pump code where the residual is beyond half a step and beyond 1 ns.

The search aims the 1 uA code after trim at 228, the middle of a 220 to 236 window, so that the rise of the gain from 27 to 70 C cannot take full scale past 255. A part can end outside the window, because the codes are revised only once. Where no code qualifies, the nearest is taken, and the full-scale or pump-code figure shows the miss.

| Code | Pins | Nominal | Effect |
|---|---|---|---|
| Gain code g | gain3..gain0 | 8 | g of the fifteen gain units join the seven fixed units of the membrane, so a higher code gives more charge per pulse and a lower output code |
| Pump code n | trim2..trim0 | 4 | 5 + 2n of the copies' fingers are steered onto mem for T_p, and a higher code restores more charge per pulse |

## Results at each corner

The figures below are from the clean-clone CI run of commit 0fc663e (`bash .ci/run`, signoff's spec/table.md of signoff/dabra.toml). The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C, best-case passives), and each corner's part is trimmed at that corner's own supply and temperature. The source column says what was simulated. Extracted means the core with nc_membrane, nc_neuron, nc_reset and nc_pump extracted from their drawn layouts and nc_bias and nc_conveyor as schematics with estimated route loads. Model means the real-number model, whose parameters the model bench takes at each corner from its own block decks on that extracted core.

| Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Latched code at 500 nA | 96 to 160 at tt, 40 to 230 | 114 | 113 | 114 | extracted, with dabra_ctrl |
| Midpoint error (LSB) | 1 at tt, 1.5 | 0.054 | 0.002 | 0.006 | extracted |
| Midpoint error, ten mismatch samples (LSB) | 1.5 | 0.03 to 1.38 | | | extracted |
| Code at 1 uA after trim | 220 to 236 | 227.6 | 225.4 | 227.5 | extracted |
| Full scale, input at which the trimmed model reaches 255 (uA) | | 1.114 | 1.099 | 1.117 | model |
| Gain code, pump code | | 5, 3 | 2, 4 | 11, 4 | extracted |
| Code shift from 1.08 to 1.32 V (LSB) | 1 | 1.20 | | | extracted |
| Code shift under 50 mV of 10 MHz ripple (LSB) | 1 | 0.59 | 0.46 | 0.94 | extracted |
| Photodiode node movement, 10 nA to 1 uA (mV) | 10 | 4.15 | 2.80 | 6.58 | extracted |
| Conveyor loop phase margin (deg) | 45 | 53.6 | 50.0 | 50.9 | extracted |
| Start-up settling (us) | 10 | 6.58 | 6.04 | 7.24 | extracted |
| Analog power at 1 uA (uW) | 6 | 7.12 | | | extracted |
| Spike high time into sg13g2_buf_4 (ns) | 2 | 3.79 | 5.89 | 2.61 | extracted |
| INL after trim (LSB) | 0.5 at slow and fast | 0.52 | 0.49 | 0.34 | model |
| DNL after trim (LSB) | 0.25 (stretch) | 0.12 | 0.10 | 0.06 | model |
| INL at the nominal codes (LSB) | 0.5 (stretch) | 0.81 | 0.92 | 3.86 | model |
| Gain error before trim (%) | reported | -22.6 | -39.0 | 1.7 | model |
| Model code minus transistor code at 500 nA (LSB) | 1 | 0.13 | 0.85 | 0.01 | model and extracted |

Two figures miss their limits. The supply shift is 1.20 LSB, because the bias lines still follow vdda through the output conductance of the vbp line's NMOS in nc_bias. The analog power is 7.12 uW, most of it the charge that the neuron and reset switch at each pulse. Both are listed as open in signoff/pending. The gain error is taken at the nominal codes against 255 codes at 1 uA, and the trim removes it. Untrimmed at fast the model reads 255 below 1 uA, which its INL counts as an error.

## Changes from the published cell

The cell of the neuromimetic ADC thesis (section 3.2, Neuron cell) fires when the membrane reaches the switching point of the input inverter of its buffer, set near VDD / 2 (section 3.2.2, Buffer circuit). Its charge per pulse is therefore the membrane capacitance times VDD / 2, and the code at a given input moves inversely with the supply. Over 1.08 to 1.32 V that is 10% either way, about 11 codes at 500 nA, against the 1 LSB allowed. Beside the counter and the chip's radio logic, whose switching moves the supply, that is not acceptable.

In DABRA the threshold is the source-gate drop of a cascoded PMOS at a bias current. Its source is on vdda, its gate on the membrane, and its load is a cascoded sink from nc_bias. The membrane, its reset level and the threshold all ride on vdda, so the charge per pulse follows the bias and the capacitor, not the supply. The one-shots that time spike and the refractory hold end on trip levels from the bias for the same reason. The cascodes keep the drain voltages of the threshold device and of the sink from following vdda. The bias lines still follow vdda slightly through the output conductance of the vbp line's NMOS in nc_bias, and the threshold and the pump interval follow them.

The thesis compensates the lost charge with a charge pump that injects a current into the membrane while the pulse lasts (section 3.5, Calibration circuit). In DABRA the compensation is a trimmed copy of the conveyed input current for a fixed interval after each reset, so the restored charge scales with the input, and the interval's one-shot is ratioed from the same bias line as the reset's hold so that T_p tracks the hold.

## Input path noise

The noise of the input path was estimated with .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The estimate covers the stationary input path only (the photodiode model, nc_bias with its reference source, nc_conveyor, and nc_pump steered to its dump), with mem held at its mean level of vdda - 0.17 V. The sampled noise of the threshold and of the reset is not in it. The output noise current into mem is integrated from 10 Hz to 25 kHz, the equivalent noise bandwidth of the 20 us window, and referred back to the input through the share of the input that reaches mem between pump intervals (0.73).

| Corner | Input-referred noise at 500 nA | Input-referred noise at 1 uA |
|---|---|---|
| tt | 0.178 nA, 0.045 LSB | 0.351 nA, 0.089 LSB |
| slow | 0.212 nA, 0.054 LSB | 0.417 nA, 0.106 LSB |
| fast | 0.159 nA, 0.041 LSB | 0.312 nA, 0.080 LSB |

For comparison, the shot noise of the photocurrent itself in the same band is 0.063 nA at 500 nA and 0.090 nA at 1 uA. The figures are from the noise runs of commit 7bae3d3 (`make noise`, doc/runs/noise.md), with nc_membrane and nc_pump extracted and nc_bias and nc_conveyor as schematics.

## Reference current

The threshold and the one-shots take their currents from iref, so the gain follows the reference. A part trimmed at typical (gain code 5, pump code 3) reads at 500 nA:

| Reference current | Code at 500 nA | Shift against 100 nA |
|---|---|---|
| 90 nA | 116.50 | +2.59 LSB |
| 100 nA | 113.91 | |
| 110 nA | 111.57 | -2.35 LSB |

The code falls by about 0.25 LSB for each percent that the reference rises, so a shift of 1 LSB at 500 nA takes a reference change of about 4%. A fixed reference error is taken up by the trim, because each part is trimmed with its own reference. The figures are from the reference run of commit 032cf32 at typical (`make reference`, doc/runs/reference.md), on the core with its drawn cells extracted.

## Waveforms

![Trimmed core at 500 nA](waveforms.png)

The plot shows the membrane, spike, rst and the pump's steering gate of the same trimmed part at 500 nA over 1.2 us after settling, from the reference run of commit 032cf32 at typical. It was drawn by tools/plots.py. mem falls from vdda at the input rate, and after each reset it falls faster for T_p while the pump's copies are on it. The seven pulses of the plot give a code of 113.93.

## Transfer curve and linearity

![Latched code against input on the trimmed model](code_input.png)

![INL and DNL on the trimmed model at slow and fast](linearity.png)

The curves are the latched codes of dabra_ctrl driven by the trimmed model over a 0 to 1 uA ramp of 4096 windows, 16 windows a code, in the model bench of the clean-clone CI run of commit 0fc663e. They were drawn by tools/plots.py from that run's model folders. INL is taken against the endpoint line through the first and last code transitions, as in the static parameters of the neuromimetic ADC thesis (section 1.3.1).

The model agrees with the extracted core within 0.13, 0.85 and 0.01 LSB at 500 nA at tt, slow and fast. At 125 and 875 nA it agrees within 0.41 LSB at tt and fast, while at slow it reads 4.3 LSB below the transistors at 875 nA. At slow the model also chose pump code 6 where the transistors' own search chose 4, so the model's slow INL is that of a part trimmed by the model.

## Conversion control timing

dabra_ctrl was taken through the kit's stock OpenROAD flow on a 180 um square die with a 140 um core, with spike timed as a 4 ns clock with a 2 ns high time and clk as a 1000 ns clock. The Gray bus into the first synchroniser stage is held to 4 ns without clock latency. Timed on the routed block with one Liberty file at a time and a 5% derate, the worst slack is 0.380 ns at slow (1.08 V, 125 C) and 0.131 ns at fast (1.32 V, -40 C), both on hold paths, with 1.112 and 2.768 ns of setup slack, and detailed routing left no violation. These figures are from the flow bench of the clean-clone CI run of commit 0fc663e.

![Routed dabra_ctrl](dabra_ctrl.png)

The logic testbenches of the same run checked 53 windows driven by the model and by directed pulse trains, from 0 to 3000 pulses a window, across the counter's wrap at 8192 and with spike edges on clk edges, and 11 releases of rst_n while pulses arrive, with no failed check and no unknown output.

## Over-range and temperature

A part trimmed at fast (gain code 10, pump code 3) was driven with 20 uA for 2 us. It fired 186 pulses with a shortest spacing of 9.94 ns, and the first whole window back at 500 nA read 113.88. These figures are from the over-range run of commit 7049616 (`make overrange`, doc/runs/overrange.md).

A part trimmed at typical and 27 C (gain code 4, pump code 2, 1 uA code 225.29) reads 219.74 at 0 C and 234.91 at 70 C at 1 uA with the same codes, so full scale stays below 255 over the temperature range. These figures are from the drift run of commit 7049616 (`make drift`, doc/runs/drift.md). The codes of that run differ from those of the reference run because the cells changed between the two commits.

## Block benches at the crossing corners

The block benches were run at the crossings of the specification's ranges (slow and cold, fast and hot at 1.08 V, and each process corner with the other extreme of the passives). The photodiode node moved by 6.58 mV at most from 10 nA to 1 uA, and the conveyor's phase margin was 49.6 degrees or more at each crossing. The lost time of the neuron bench changed by 3.7 to 9.8 ns between 125 and 875 nA against its 1 ns row, and the pump ratio changed by 5.03% at most against 2%. These figures are from the crossing runs of commits c624101 and 4cb8a09 (`make crossings`, doc/runs/crossings.md).
