membrane capacitance at each gain code, for the model's threshold charge per code

.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

vsupply vdda 0 {vdd}
vground vssa 0 0

* held at vdda by a reset switch, then discharged by 1 uA
vgain0 gainsource0 vssa {vdd*b0}
vgain1 gainsource1 vssa {vdd*b1}
vgain2 gainsource2 vssa {vdd*b2}
vgain3 gainsource3 vssa {vdd*b3}
rgain0 gainsource0 gain0 1k
rgain1 gainsource1 gain1 1k
rgain2 gainsource2 gain2 1k
rgain3 gainsource3 gain3 1k
xramp mem gain0 gain1 gain2 gain3 vdda vssa nc_membrane
xreset mem resetgate vdda vdda sg13_lv_pmos w=2u l=0.13u
vresetgate resetgate vssa pwl(0 0 20n 0 20.2n {vdd})
isink mem vssa 1u

.options method=gear reltol=1e-4
.save v(vdda) v(mem)

.control
* charge per volt between 0.05 and 0.25 V below vdda, the band that the core deck uses at 125 nA
let code = 0
while code < 16
  alterparam code = $&code
  reset
  tran 0.1n 200n
  let upper = v(vdda)[0] - 0.05
  let lower = v(vdda)[0] - 0.25
  meas tran tupper when v(mem)=$&upper fall=1
  meas tran tlower when v(mem)=$&lower fall=1
  let capacitance = 1e-6 * (tlower - tupper) / 0.2
  echo "cap_code$&code = $&capacitance"
  let code = code + 1
end
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
