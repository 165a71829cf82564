* RC step, 1 kohm and 1 pF (tau 1 ns)
vin in 0 pulse(0 1 1n 1p 1p 1 2)
rser in out 1k
cload out 0 1p
.end
