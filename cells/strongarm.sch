v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with trim pair} -900 -640 0 0 0.3 0.3 {}
C {ipin.sym} -900 -10 0 0 {name=p1 lab=clk}
C {ipin.sym} -900 100 0 0 {name=p2 lab=inp}
C {ipin.sym} -900 120 0 0 {name=p3 lab=inn}
C {ipin.sym} -900 140 0 0 {name=p4 lab=auxp}
C {ipin.sym} -900 80 0 0 {name=p5 lab=auxn}
C {opin.sym} 1000 -280 0 0 {name=p6 lab=outp}
C {opin.sym} 1000 -260 0 0 {name=p7 lab=outn}
C {iopin.sym} -900 -420 0 1 {name=p8 lab=vdd}
C {iopin.sym} -900 200 0 1 {name=p9 lab=vss}
N -900 -420 -640 -420 {}
N -640 -420 -420 -420 {}
N -420 -420 -200 -420 {}
N -200 -420 200 -420 {}
N 200 -420 420 -420 {}
N 420 -420 640 -420 {}
N -900 200 0 200 {}
N 0 200 740 200 {}
N 740 200 900 200 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -10 0 0 {name=M0 L=0.15 W=2 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail switch, 12 um: more
current shortens the common
droop before regeneration} -110 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -10 0 1 {name=l1 lab=vss}
N -900 -10 -40 -10 {}
N 0 20 0 200 {}
N -420 -40 -200 -40 {}
N -200 -40 0 -40 {}
N 0 -40 200 -40 {}
N 200 -40 420 -40 {}
C {lab_wire.sym} -100 -40 0 0 {name=l2 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 -100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, LVT for headroom
at 1.26 V; nf = 1 fingers
because multi-finger LVT
bins fail} -320 230 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -100 0 1 {name=l3 lab=vss}
N -900 100 -260 100 {}
N -260 100 -260 -100 {}
N -260 -100 -240 -100 {}
N -200 -70 -200 -40 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -100 0 1 {name=M2 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, LVT for headroom
at 1.26 V; nf = 1 fingers
because multi-finger LVT
bins fail} 100 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -100 0 0 {name=l4 lab=vss}
N -900 120 260 120 {}
N 260 120 260 -100 {}
N 260 -100 240 -100 {}
N 200 -70 200 -40 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 -220 0 1 {name=M3 L=0.15 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cross-coupled NMOS, LVT: both
outputs first droop to about
0.9 V, where a standard device
has too little overdrive to
regenerate quickly at ss} -320 310 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -220 0 0 {name=l5 lab=vss}
N -200 -190 -200 -160 {}
N -200 -160 -200 -130 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -220 0 0 {name=M4 L=0.15 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cross-coupled NMOS, LVT: both
outputs first droop to about
0.9 V, where a standard device
has too little overdrive to
regenerate quickly at ss} 100 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -220 0 1 {name=l6 lab=vss}
N 200 -190 200 -160 {}
N 200 -160 200 -130 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 -340 0 1 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross-coupled PMOS, holds
the high side} -260 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -340 0 0 {name=l7 lab=vdd}
N -200 -370 -200 -420 {}
N -200 -310 -200 -280 {}
N -200 -280 -200 -250 {}
N -160 -340 -160 -260 {}
N -160 -260 -160 -220 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -340 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross-coupled PMOS, holds
the high side} 140 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -340 0 1 {name=l8 lab=vdd}
N 200 -370 200 -420 {}
N 200 -310 200 -280 {}
N 200 -280 200 -250 {}
N 160 -340 160 -260 {}
N 160 -260 160 -220 {}
N -200 -280 -120 -280 {}
N -120 -280 120 -260 {}
N 120 -260 160 -260 {}
N 200 -280 120 -280 {}
N 120 -280 -120 -260 {}
N -120 -260 -160 -260 {}
C {sky130_fd_pr/pfet_01v8.sym} -440 -340 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output reset, a grounded
output is within 10 mV of vdd
290 ps after the clock falls
at ss} -480 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} -420 -340 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -460 -340 0 0 {name=l10 lab=clk}
N -420 -370 -420 -420 {}
N -420 -310 -420 -280 {}
N -420 -280 -200 -280 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -340 0 1 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output reset, a grounded
output is within 10 mV of vdd
290 ps after the clock falls
at ss} 360 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -340 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 460 -340 0 1 {name=l12 lab=clk}
N 420 -370 420 -420 {}
N 420 -310 420 -280 {}
N 420 -280 200 -280 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -340 0 1 {name=M10 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drain reset to vdd, 3 um so
x and y are fully precharged
by the clock edge at ss} 580 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -340 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 680 -340 0 1 {name=l14 lab=clk}
N 640 -370 640 -420 {}
N 640 -310 640 -160 {}
C {sky130_fd_pr/pfet_01v8.sym} -660 -340 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drain reset to vdd, 3 um so
x and y are fully precharged
by the clock edge at ss} -700 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} -640 -340 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -680 -340 0 0 {name=l16 lab=clk}
N -640 -370 -640 -420 {}
N -640 -310 -640 -160 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -440 -100 0 0 {name=M11 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {trim pair, a quarter of the
input pair; auxp above auxn
raises the threshold} -520 230 0 0 0.2 0.2 {}
C {lab_pin.sym} -420 -100 0 1 {name=l17 lab=vss}
N -900 80 -480 80 {}
N -480 80 -480 -100 {}
N -480 -100 -460 -100 {}
N -420 -70 -420 -40 {}
N -420 -130 -420 -160 {}
N -200 -160 -420 -160 {}
N -420 -160 -640 -160 {}
C {lab_wire.sym} -310 -160 0 0 {name=l18 lab=x}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -100 0 1 {name=M12 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {trim pair, a quarter of the
input pair; auxp above auxn
raises the threshold} 310 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -100 0 0 {name=l19 lab=vss}
N -900 140 480 140 {}
N 480 140 480 -100 {}
N 480 -100 460 -100 {}
N 420 -70 420 -40 {}
N 420 -130 420 -160 {}
N 200 -160 420 -160 {}
N 420 -160 640 -160 {}
C {lab_wire.sym} 310 -160 0 0 {name=l20 lab=y}
N 420 -280 900 -280 {}
N 900 -280 1000 -280 {}
N 900 -280 900 -250 {}
C {capa.sym} 900 -220 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
T {wire-load estimate 1 fF} 910 -150 0 0 0.2 0.2 {}
N 900 -190 900 200 {}
N 160 -260 740 -260 {}
N 740 -260 1000 -260 {}
C {capa.sym} 740 -230 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
T {wire-load estimate 1 fF} 750 -150 0 0 0.2 0.2 {}
N 740 -200 740 200 {}
