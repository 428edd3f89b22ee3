input path noise into the membrane at 500 nA and 1 uA
* an estimate of the stationary input path only: ngspice has no periodic noise analysis and its
* devices are silent in transient, so the sampled noise of the threshold and of the reset is not in
* these figures
* the membrane is held at its mean level, vdda - 0.17 V, by vms, and hmem turns the current into
* mem into a voltage (1 V per A) for the noise output. The pump stays steered to its dump, as it is
* between pump intervals, and the neuron and reset are left off the held node. About 73% of the
* input then reaches mem, and inoise_total is referred back to the photocurrent through that share.
* the code is the mean input over a 20 us window, a sinc whose equivalent noise bandwidth is
* 25 kHz, so the spectra are integrated up to 25 kHz. The lower end, 10 Hz, is a record of 5,000
* windows, and slower movement is left to the trim and the offset.
* the default solver is kept because KLU breaks .noise
.option rshunt=1e12
vdd vdda 0 {vdd}

* reference current and bias
iref vdda iref 100n
rref vdda iref 1g
cref vdda iref 1p
xb iref vbn vcn vbp vcp vdda 0 nc_bias

* photodiode and its current
xpd 0 pd dantenna w=73u l=73u
* the ac value is only there because .noise aborts on an input source without one
iin pd 0 dc 500n ac 1

* conveyor, pump and membrane
xc pd mem vg vbp vcp vdda 0 nc_conveyor
xp pd vg mem rst trim0 trim1 trim2 vbn vbp vdda 0 nc_pump
xm mem gain0 gain1 gain2 gain3 vdda 0 nc_membrane
vms mem 0 {vdd-0.17}
hmem hout 0 vms 1
vrst rst 0 0

* gain code 8 and pump code 4 through 1 kohm
vg0 g0s 0 0
vg3 g3s 0 {vdd}
rg0 g0s gain0 1k
rg1 g0s gain1 1k
rg2 g0s gain2 1k
rg3 g3s gain3 1k
vt0 t0s 0 0
vt2 t2s 0 {vdd}
rt0 t0s trim0 1k
rt1 t0s trim1 1k
rt2 t2s trim2 1k

.control
foreach tag 500n 1u
  if $tag = 500n
    alter iin dc=500n
    let level = 500n
  end
  if $tag = 1u
    alter iin dc=1u
    let level = 1u
  end
  op
  noise v(hout) iin dec 20 10 25k
  let input_na = 1e9*inoise_total
  let output_na = 1e9*onoise_total
  let input_lsb = inoise_total/(1u/255)
  let share = onoise_total/inoise_total
  let shot_na = 1e9*sqrt(2*1.602177e-19*level*25k)
  echo "noise_{$tag}_na = $&input_na"
  echo "noise_{$tag}_lsb = $&input_lsb"
  echo "noise_mem_{$tag}_na = $&output_na"
  echo "mem_share_{$tag} = $&share"
  echo "shot_{$tag}_na = $&shot_na"
end
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
