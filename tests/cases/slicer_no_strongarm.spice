* a netlist that holds no StrongARM cell
.subckt sr_latch s r q qb vdd vss
XM1 q s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
.ends
