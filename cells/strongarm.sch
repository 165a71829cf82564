v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with trim pair} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=inn}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=auxp}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=auxn}
C {opin.sym} -400 -100 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -60 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=0.15 W=2 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail switch, 12 um: more current shortens the common droop before regeneration} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, LVT for headroom at 1.26 V; nf = 1 fingers because multi-finger LVT bins fail} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=x}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, LVT for headroom at 1.26 V; nf = 1 fingers because multi-finger LVT bins fail} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=y}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cross-coupled NMOS, LVT: both outputs first droop to about 0.9 V, where a standard device has too little overdrive to regenerate quickly at ss} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 920 -30 0 1 {name=l14 lab=outn}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=x}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cross-coupled NMOS, LVT: both outputs first droop to about 0.9 V, where a standard device has too little overdrive to regenerate quickly at ss} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=y}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross-coupled PMOS, holds the high side} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 250 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 20 220 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross-coupled PMOS, holds the high side} 340 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 250 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 320 220 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 320 280 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 320 250 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output reset, a grounded output is within 10 mV of vdd 290 ps after the clock falls at ss} 640 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 250 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 620 220 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 620 280 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 620 250 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output reset, a grounded output is within 10 mV of vdd 290 ps after the clock falls at ss} 940 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 250 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 920 220 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 920 280 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 920 250 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drain reset to vdd, 3 um so x and y are fully precharged by the clock edge at ss} 1240 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 250 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 1220 220 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1220 280 0 1 {name=l39 lab=x}
C {lab_pin.sym} 1220 250 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drain reset to vdd, 3 um so x and y are fully precharged by the clock edge at ss} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 500 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 20 470 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 530 0 1 {name=l43 lab=y}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=M11 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {trim pair, a quarter of the input pair; auxp above auxn raises the threshold} 340 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 500 0 0 {name=l45 lab=auxn}
C {lab_pin.sym} 320 470 0 1 {name=l46 lab=x}
C {lab_pin.sym} 320 530 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 320 500 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=M12 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {trim pair, a quarter of the input pair; auxp above auxn raises the threshold} 640 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 500 0 0 {name=l49 lab=auxp}
C {lab_pin.sym} 620 470 0 1 {name=l50 lab=y}
C {lab_pin.sym} 620 530 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 620 500 0 1 {name=l52 lab=vss}
C {capa.sym} 1600 0 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
T {wire-load estimate 1 fF} 1620 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 1600 30 0 0 {name=l54 lab=vss}
C {capa.sym} 1800 0 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
T {wire-load estimate 1 fF} 1820 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 0 {name=l55 lab=outn}
C {lab_pin.sym} 1800 30 0 0 {name=l56 lab=vss}
