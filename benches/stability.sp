conveyor loop phase margin at 10 nA, 100 nA and 1 uA
* bias + conveyor + pump copies (trim code 4, rst low) + photodiode model (4.6 pF).
* The loop is broken in AC only, by voltage injection through the conveyor's 0 V loop-probe
* source xc.vbrk in series with the booster gate (pd -> pdg); the DC point is untouched.
* The booster gate is a few fF against the pd node's 4.6 pF, so T = -v(pd)/v(pdg) is the
* loop gain (single injection is accurate here). PM = 180 + phase(T) at |T| = 1.
vdd vdda 0 {vdd}
iref vdda iref 100n
rref vdda iref 1g
cref vdda iref 1p
xb iref vbn vcn vbp vcp vdda 0 nc_bias
xc pd mem vg vbp vcp vdda 0 nc_conveyor
xp pd vg mem rst trim0 trim1 trim2 vbn vbp vdda 0 nc_pump
xm mem vdda nc_membrane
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
  alter @v.xc.vbrk[acmag] = 1
  ac dec 40 1k 1g
  let t = -v(pd)/v(xc.pdg)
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
