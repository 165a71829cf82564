* a StrongARM cell in the netlister's form, for the input stage's extraction
.subckt strongarm clk inp inn auxp auxn outp outn vdd vss
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=6 m=6
XM1 x inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
+ mult=8 m=8
XM2 y inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 mult=8 m=8
XM3 outn outp x vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 mult=3 m=3
XM4 outp outn y vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 mult=3 m=3
XM9 x clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 m=1
XM10 y clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 m=1
XM11 x auxn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 mult=2 m=2
XM12 y auxp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 mult=2 m=2
C1 outp vss 1f m=1
.ends
