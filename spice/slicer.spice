* slicer: StrongARM, SR latch and offset trim DAC

.subckt slicer inp inn clk t[5] t[4] t[3] t[2] t[1] t[0] q qb vbn vref vdd vss
xsa clk inp inn auxp auxn outp outn vdd vss strongarm
xlatch outn outp q qb vdd vss sr_latch
xtrim t[5] t[4] t[3] t[2] t[1] t[0] auxp auxn vbn vref vdd vss trim_dac
.ends slicer
