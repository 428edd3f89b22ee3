conveyor loop phase margin at 10 nA, 100 nA and 1 uA
* the loop is opened in ac only, by a 0 V source that dabra.loop puts in series with the
* booster gate in its own copy of the netlist. The booster gate is a few fF against 4.6 pF
* on pd, so a single voltage injection gives the loop gain.
* rshunt: at slow the drawn membrane and pump hold nodes whose only path to ground is an
* off switch (about 1e-20 S at 0 C); without a shunt the ac matrix is ill-conditioned and
* the 10 nA loop gain reads -49.9 dB instead of 31.8 dB. 1 Tohm on every node is 0.25 pA
* on pd against 10 nA.
.option rshunt=1e12
vdd vdda 0 {vdd}
iref vdda iref 100n
rref vdda iref 1g
cref vdda iref 1p
xb iref vbn vcn vbp vcp vdda 0 nc_bias
xc pd mem vg vbp vcp vdda 0 nc_conveyor
xp pd vg mem rst trim0 trim1 trim2 vbn vbp vdda 0 nc_pump
xm mem gain0 gain1 gain2 gain3 vdda 0 nc_membrane
* gain code 8 through 1 kohm
vg0 g0s 0 0
vg3 g3s 0 {vdd}
rg0 g0s gain0 1k
rg1 g0s gain1 1k
rg2 g0s gain2 1k
rg3 g3s gain3 1k
vms mem 0 {vdd-0.17}
xpd 0 pd dantenna w=73u l=73u
iin pd 0 1u
vrst rst 0 0
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 {vdd}
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
.control
set worst = 1000
foreach tag 10n 100n 1u
  if $tag = 10n
    alter iin dc=10n
  end
  if $tag = 100n
    alter iin dc=100n
  end
  if $tag = 1u
    alter iin dc=1u
  end
  op
  alter @v.xc.vloopprobe[acmag] = 1
  ac dec 40 1k 1g
  let t = -v(pd)/v(xc.pd_probe)
  let tdb = db(t)
  let ph = 180/pi*cph(t)
  meas ac ugf when tdb=0 fall=1
  meas ac phu find ph when tdb=0 fall=1
  meas ac dcg find tdb at=1k
  let pm = 180 + phu
  let ugfm = ugf/1e6
  echo pm_{$tag}_deg = $&pm
  echo ugf_{$tag}_mhz = $&ugfm
  echo dcgain_{$tag}_db = $&dcg
  set pmv = "$&pm"
  if $pmv < $worst
    set worst = "$pmv"
  end
end
* worst of the three, whatever their order
echo "phase_margin_deg = $worst"
.endc
.end
