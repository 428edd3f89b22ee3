Spike train for the pulse counting tests

vspike spike 0 pulse(0 1.2 20n 1n 2n 30n 156.25n)

.control
set wr_vecnames=false
option numdgt=9
tran 5n 1.1u
wrdata spike_train.txt v(spike)
.endc

.end
