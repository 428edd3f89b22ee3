pump block bench: charge per pump interval on a real membrane ramp
* each period the extra charge that the pump takes from mem is its port's integral less the
* unselected copies' share, (7 - n)/50 of the common-gate device's. whole periods are used
* because the reset kick on vg makes the currents borrow early in the period and repay late.
.param iin=500n code=4 per={78.4f/iin}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}
vdd vdda 0 {vdd}
iref vdda iref 100n
rref vdda iref 1g
cref vdda iref 1p
xb iref vbn vcn vbp vcp vdda 0 nc_bias
xc pd memc vg vbp vcp vdda 0 nc_conveyor
vcm mem memc 0
xp pd vg memp rst trim0 trim1 trim2 vbn vbp vdda 0 nc_pump
vpm mem memp 0
xm mem vdda nc_membrane
* photodiode: n+/p-sub diode about 73 um square (4.6 pF) with the photocurrent
xpd 0 pd dantenna w=73u l=73u
iin pd 0 {iin}
* reset: PMOS switch on for about 3 ns each period, rst high at the same time
xrs mem rstg vdda vdda sg13_lv_pmos w=2u l=0.13u
vrg rstg 0 pulse(0 {vdd} 3n 0.1n 0.1n {per-3.2n} {per})
vrst rst 0 pulse({vdd} 0 3n 0.1n 0.1n {per-3.2n} {per})
* trim pins through 1 kohm
vt0 t0s 0 {vdd*b0}
vt1 t1s 0 {vdd*b1}
vt2 t2s 0 {vdd*b2}
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18
.control
save i(vcm) i(vpm) v(xp.p) v(mem) v(pd) v(vg) v(xp.ramp) v(xp.sense) v(xp.dump) i(vdd)
let vdd = 1.2
* measured period is the 5th: from 3n + 4 per + 3.2n (end of reset) over one period
define pmeas(a) a
foreach cur 500e-9 125e-9 875e-9
  if $cur = 500e-9
    let codes = vector(8)
  else
    let codes = 4
  end
  foreach nc $&codes
    alterparam iin = $cur
    alterparam code = $nc
    reset
    let per = 78.4e-15/$cur
    let tstop = 3e-9 + 5*per + 5e-9
    tran 0.1n $&tstop 0 0.25n
    let t1 = 3e-9 + 4*per
    let t2 = t1 + per
    let vh = v(vdda)[0]/2
    meas tran tp trig v(xp.p) val=$&vh rise=5 targ v(xp.p) val=$&vh fall=5
    meas tran qpm integ i(vpm) from=$&t1 to=$&t2
    meas tran qcm integ i(vcm) from=$&t1 to=$&t2
    let q = qpm - (7-$nc)/50*qcm
    let s = (7+$nc)/64
    let tau = q/((1-s)*$cur)
    let qf = q*1e15
    let taun = tau*1e9
    let tpn = tp*1e9
    if $cur = 500e-9
      echo "charge_fC_code$nc = $&qf"
      echo "tau_ns_code$nc = $&taun"
      if $nc = 4
        echo "tp_ns = $&tpn"
        set tau4_500 = "$&taun"
      end
    end
    if $cur = 125e-9
      echo "tau_ns_code4_125n = $&taun"
      set tau4_125 = "$&taun"
    end
    if $cur = 875e-9
      echo "tau_ns_code4_875n = $&taun"
      let rchg = 100*abs(taun - $tau4_125)/$tau4_500
      echo "tau_change_pct = $&rchg"
    end
  end
end
.endc
.end
