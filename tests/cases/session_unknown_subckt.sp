* deck that instantiates a subcircuit nobody defined
vin in 0 1
rser in out 1k
xmissing out 0 nokit_cell
.end
