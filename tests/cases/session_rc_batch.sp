* RC step in batch, 1 kohm and 1 pF (tau 1 ns)
vin in 0 pulse(0 1 1n 1p 1p 1 2)
rser in out 1k
cload out 0 1p
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(out)
tran 10p 4n 0 10p
wrdata rc.dat v(out)
meas tran settled find v(out) at=2n
.endc
.end
