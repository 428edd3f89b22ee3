* supply
vsupply vsupply 0 {vdd}
vripple vsupply ripple pulse({-ripple/2} {ripple/2} 0 2n 2n 48n 100n)
rsupply ripple vdda 1
vground vssa 0 0
