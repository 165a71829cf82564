* monitor: StrongARM with threshold pair, SR latch, trim and threshold DACs

.subckt monitor inp inn clk t[5] t[4] t[3] t[2] t[1] t[0] h[5] h[4] h[3] h[2] h[1] h[0] q qb vbn vref vdd vss
xsa clk inp inn auxp auxn thrp thrn outp outn vdd vss strongarm_mon
xlatch outn outp q qb vdd vss sr_latch
xtrim t[5] t[4] t[3] t[2] t[1] t[0] auxp auxn vbn vref vdd vss trim_dac
xthr h[5] h[4] h[3] h[2] h[1] h[0] thrp thrn vbn vref vdd vss thr_dac
.ends monitor
