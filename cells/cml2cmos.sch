v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter, two mirrored paths with cross-coupled outputs} -300 -600 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 120 0 0 {name=p2 lab=inn}
C {opin.sym} 2560 -160 0 0 {name=p3 lab=out}
C {opin.sym} 2560 20 0 0 {name=p4 lab=outb}
C {ipin.sym} -300 -10 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 -400 0 1 {name=p6 lab=vdd}
C {iopin.sym} -300 200 0 1 {name=p7 lab=vss}
N -300 -400 -20 -400 {}
N -20 -400 180 -400 {}
N 180 -400 480 -400 {}
N 480 -400 680 -400 {}
N 680 -400 920 -400 {}
N 920 -400 1120 -400 {}
N 1120 -400 1320 -400 {}
N 1320 -400 1520 -400 {}
N 1520 -400 1720 -400 {}
N 1720 -400 1920 -400 {}
N 1920 -400 2120 -400 {}
N 2120 -400 2320 -400 {}
N -300 200 80 200 {}
N 80 200 580 200 {}
N 580 200 920 200 {}
N 920 200 1120 200 {}
N 1120 200 1320 200 {}
N 1320 200 1520 200 {}
N 1520 200 1720 200 {}
N 1720 200 1920 200 {}
N 1920 200 2120 200 {}
N 2120 200 2320 200 {}
N 2320 200 2400 200 {}
N 2400 200 2480 200 {}
N -300 -100 -120 -100 {}
N -120 -100 -60 -100 {}
N -120 -100 -120 140 {}
N -120 140 740 140 {}
N 740 140 740 -100 {}
N 740 -100 720 -100 {}
N -300 120 240 120 {}
N 240 120 240 -100 {}
N 240 -100 220 -100 {}
N 240 120 420 120 {}
N 420 120 420 -100 {}
N 420 -100 440 -100 {}
N -300 -10 20 -10 {}
N 20 -10 40 -10 {}
N 20 -10 20 100 {}
N 20 100 520 100 {}
N 520 100 520 -10 {}
N 520 -10 540 -10 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -10 0 0 {name=M1 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 4 reference
units} 40 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -10 0 1 {name=l1 lab=vss}
N 80 20 80 200 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 -100 0 0 {name=M2 L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair, 8/0.3 for about
2.7 mV of threshold spread} -100 230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -100 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 1 {name=M3 L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair, 8/0.3 for about
2.7 mV of threshold spread} 200 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -100 0 0 {name=l3 lab=vss}
N -20 -70 -20 -40 {}
N -20 -40 80 -40 {}
N 80 -40 180 -40 {}
N 180 -70 180 -40 {}
C {lab_wire.sym} 130 -40 0 0 {name=l4 lab=ta}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 1 {name=M4 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror diode, low threshold
so the pair stays saturated
at a 1.4 V input} -80 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -300 0 0 {name=M5 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror output, swings into
the inverter} 120 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -300 0 1 {name=l6 lab=vdd}
N -20 -330 -20 -400 {}
N 180 -330 180 -400 {}
N 20 -300 80 -300 {}
N 80 -300 140 -300 {}
N 80 -300 80 -240 {}
N 80 -240 -20 -240 {}
N -20 -270 -20 -240 {}
N -20 -240 -20 -130 {}
C {lab_wire.sym} 30 -240 0 0 {name=l7 lab=xa}
N 180 -270 180 -180 {}
N 180 -180 180 -130 {}
N 180 -180 860 -180 {}
C {lab_wire.sym} 300 -180 0 0 {name=l8 lab=ya}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=M6 L=0.35 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low-threshold pull-up lifts
the trip point toward the
middle of the mirror swing} 860 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -300 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M7 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak pull-down, 0.84/0.3:
at 0.42/0.15 its threshold
spread was about 55 mV} 860 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 100 0 1 {name=l10 lab=vss}
N 920 -330 920 -400 {}
N 920 130 920 200 {}
N 880 -300 860 -300 {}
N 860 -300 860 -180 {}
N 860 -180 860 100 {}
N 860 100 880 100 {}
N 920 -270 920 -100 {}
N 920 -100 920 70 {}
N 920 -100 1260 -100 {}
C {lab_wire.sym} 1000 -100 0 0 {name=l11 lab=za}
C {sky130_fd_pr/nfet_01v8.sym} 560 -10 0 0 {name=M8 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 4 reference
units} 540 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -10 0 1 {name=l12 lab=vss}
N 580 20 580 200 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -100 0 0 {name=M9 L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair, 8/0.3 for about
2.7 mV of threshold spread} 400 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -100 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 1 {name=M10 L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair, 8/0.3 for about
2.7 mV of threshold spread} 700 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -100 0 0 {name=l14 lab=vss}
N 480 -70 480 -40 {}
N 480 -40 580 -40 {}
N 580 -40 680 -40 {}
N 680 -70 680 -40 {}
C {lab_wire.sym} 630 -40 0 0 {name=l15 lab=tb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 1 {name=M11 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror diode, low threshold
so the pair stays saturated
at a 1.4 V input} 420 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -300 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -300 0 0 {name=M12 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror output, swings into
the inverter} 620 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -300 0 1 {name=l17 lab=vdd}
N 480 -330 480 -400 {}
N 680 -330 680 -400 {}
N 520 -300 580 -300 {}
N 580 -300 640 -300 {}
N 580 -300 580 -240 {}
N 580 -240 480 -240 {}
N 480 -270 480 -240 {}
N 480 -240 480 -130 {}
C {lab_wire.sym} 530 -240 0 0 {name=l18 lab=xb}
N 680 -270 680 -200 {}
N 680 -200 680 -130 {}
N 680 -200 1060 -200 {}
C {lab_wire.sym} 780 -200 0 0 {name=l19 lab=yb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M13 L=0.35 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low-threshold pull-up lifts
the trip point toward the
middle of the mirror swing} 1060 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -300 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M14 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak pull-down, 0.84/0.3:
at 0.42/0.15 its threshold
spread was about 55 mV} 1060 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 100 0 1 {name=l21 lab=vss}
N 1120 -330 1120 -400 {}
N 1120 130 1120 200 {}
N 1080 -300 1060 -300 {}
N 1060 -300 1060 -200 {}
N 1060 -200 1060 100 {}
N 1060 100 1080 100 {}
N 1120 -270 1120 -40 {}
N 1120 -40 1120 70 {}
N 1120 -40 1320 -40 {}
C {lab_wire.sym} 1190 -40 0 0 {name=l22 lab=zb}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M15 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak cross-coupling, averages
rise and fall of both paths} 1260 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -300 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M16 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 100 0 1 {name=l24 lab=vss}
N 1320 -330 1320 -400 {}
N 1320 130 1320 200 {}
N 1280 -300 1260 -300 {}
N 1260 -300 1260 -100 {}
N 1260 -100 1260 100 {}
N 1260 100 1280 100 {}
N 1320 -270 1320 -40 {}
N 1320 -40 1320 70 {}
N 1260 -100 1520 -100 {}
N 1320 -40 1460 -40 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M17 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak cross-coupling, averages
rise and fall of both paths} 1460 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -300 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M18 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 100 0 1 {name=l26 lab=vss}
N 1520 -330 1520 -400 {}
N 1520 130 1520 200 {}
N 1480 -300 1460 -300 {}
N 1460 -300 1460 -40 {}
N 1460 -40 1460 100 {}
N 1460 100 1480 100 {}
N 1520 -270 1520 -100 {}
N 1520 -100 1520 70 {}
N 1520 -100 1660 -100 {}
N 1460 -40 1860 -40 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M19 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives clkbuf} 1660 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -300 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 100 0 1 {name=l28 lab=vss}
N 1720 -330 1720 -400 {}
N 1720 130 1720 200 {}
N 1680 -300 1660 -300 {}
N 1660 -300 1660 -100 {}
N 1660 -100 1660 100 {}
N 1660 100 1680 100 {}
N 1720 -270 1720 -160 {}
N 1720 -160 1720 70 {}
N 1720 -160 2060 -160 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=M21 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives clkbuf} 1860 -500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -300 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 100 0 1 {name=l30 lab=vss}
N 1920 -330 1920 -400 {}
N 1920 130 1920 200 {}
N 1880 -300 1860 -300 {}
N 1860 -300 1860 -40 {}
N 1860 -40 1860 100 {}
N 1860 100 1880 100 {}
N 1920 -270 1920 20 {}
N 1920 20 1920 70 {}
N 1920 20 2120 20 {}
C {capa.sym} 2480 70 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire-load
estimate, 5f} 2460 230 0 0 0.2 0.2 {}
N 2320 -160 2480 -160 {}
N 2480 -160 2560 -160 {}
N 2480 -160 2480 40 {}
N 2480 100 2480 200 {}
C {capa.sym} 2400 70 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire-load
estimate, 5f} 2360 230 0 0 0.2 0.2 {}
N 2260 20 2400 20 {}
N 2400 20 2560 20 {}
N 2400 20 2400 40 {}
N 2400 100 2400 200 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M23 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output latch at half the
output inverters' size keeps
out and outb complementary,
so their duty-cycle errors
cancel} 2060 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -300 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M24 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 100 0 1 {name=l32 lab=vss}
N 2120 -330 2120 -400 {}
N 2120 130 2120 200 {}
N 2080 -300 2060 -300 {}
N 2060 -300 2060 -160 {}
N 2060 -160 2060 100 {}
N 2060 100 2080 100 {}
N 2120 -270 2120 20 {}
N 2120 20 2120 70 {}
N 2060 -160 2320 -160 {}
N 2120 20 2260 20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=M25 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output latch at half the
output inverters' size keeps
out and outb complementary,
so their duty-cycle errors
cancel} 2260 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -300 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M26 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 100 0 1 {name=l34 lab=vss}
N 2320 -330 2320 -400 {}
N 2320 130 2320 200 {}
N 2280 -300 2260 -300 {}
N 2260 -300 2260 20 {}
N 2260 20 2260 100 {}
N 2260 100 2280 100 {}
N 2320 -270 2320 -160 {}
N 2320 -160 2320 70 {}
T {pull-downs 1/0.3, not
0.5/0.15, for a quarter
of the threshold spread} 1260 230 0 0 0.2 0.2 {}
T {pull-downs 1/0.3,
same reason} 2060 280 0 0 0.2 0.2 {}
