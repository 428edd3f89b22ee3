probe deck
.include benches/common/front.spice
.param iin=0 iref=100n tstep=100n trim=4
xm mem vdda nc_membrane
.control
op
print v(trim0) v(trim2)
.endc
.end
