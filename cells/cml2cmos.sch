v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter, two mirrored paths with cross-coupled outputs} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -220 0 0 {name=p3 lab=out}
C {opin.sym} -600 -180 0 0 {name=p4 lab=outb}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=vbn}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 4 reference units} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=ta}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair} 340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=xa}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=ta}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair} 640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=ya}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=ta}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror diode, low threshold so the pair stays saturated at a 1.4 V input} 940 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=xa}
C {lab_pin.sym} 920 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=xa}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M5 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror output, swings into the inverter} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=xa}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=ya}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M6 L=0.35 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low-threshold pull-up lifts the trip point toward the middle of the mirror swing} 1540 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=ya}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=za}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak pull-down, same reason} 1840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=ya}
C {lab_pin.sym} 1820 -30 0 1 {name=l26 lab=za}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M8 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 4 reference units} 2140 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 2120 -30 0 1 {name=l30 lab=tb}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair} 2440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 0 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 2420 -30 0 1 {name=l34 lab=xb}
C {lab_pin.sym} 2420 30 0 1 {name=l35 lab=tb}
C {lab_pin.sym} 2420 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pair} 2740 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 0 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 2720 -30 0 1 {name=l38 lab=yb}
C {lab_pin.sym} 2720 30 0 1 {name=l39 lab=tb}
C {lab_pin.sym} 2720 0 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=M11 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror diode, low threshold so the pair stays saturated at a 1.4 V input} 3040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 0 0 0 {name=l41 lab=xb}
C {lab_pin.sym} 3020 -30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 3020 30 0 1 {name=l43 lab=xb}
C {lab_pin.sym} 3020 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M12 L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror output, swings into the inverter} 40 230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 300 0 0 {name=l45 lab=xb}
C {lab_pin.sym} 20 270 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l47 lab=yb}
C {lab_pin.sym} 20 300 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=M13 L=0.35 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low-threshold pull-up lifts the trip point toward the middle of the mirror swing} 340 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 300 0 0 {name=l49 lab=yb}
C {lab_pin.sym} 320 270 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 320 330 0 1 {name=l51 lab=zb}
C {lab_pin.sym} 320 300 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak pull-down, same reason} 640 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 300 0 0 {name=l53 lab=yb}
C {lab_pin.sym} 620 270 0 1 {name=l54 lab=zb}
C {lab_pin.sym} 620 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M15 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak cross-coupling, averages rise and fall of both paths} 940 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 300 0 0 {name=l57 lab=za}
C {lab_pin.sym} 920 270 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 920 330 0 1 {name=l59 lab=zb}
C {lab_pin.sym} 920 300 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l61 lab=za}
C {lab_pin.sym} 1220 270 0 1 {name=l62 lab=zb}
C {lab_pin.sym} 1220 330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M17 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak cross-coupling, averages rise and fall of both paths} 1540 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 300 0 0 {name=l65 lab=zb}
C {lab_pin.sym} 1520 270 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1520 330 0 1 {name=l67 lab=za}
C {lab_pin.sym} 1520 300 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l69 lab=zb}
C {lab_pin.sym} 1820 270 0 1 {name=l70 lab=za}
C {lab_pin.sym} 1820 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=M19 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives clkbuf} 2140 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 300 0 0 {name=l73 lab=za}
C {lab_pin.sym} 2120 270 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2120 330 0 1 {name=l75 lab=out}
C {lab_pin.sym} 2120 300 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l77 lab=za}
C {lab_pin.sym} 2420 270 0 1 {name=l78 lab=out}
C {lab_pin.sym} 2420 330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=M21 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives clkbuf} 2740 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 300 0 0 {name=l81 lab=zb}
C {lab_pin.sym} 2720 270 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2720 330 0 1 {name=l83 lab=outb}
C {lab_pin.sym} 2720 300 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 300 0 0 {name=l85 lab=zb}
C {lab_pin.sym} 3020 270 0 1 {name=l86 lab=outb}
C {lab_pin.sym} 3020 330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3020 300 0 1 {name=l88 lab=vss}
C {capa.sym} 0 600 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire-load estimate, 5f} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 1 {name=l89 lab=out}
C {lab_pin.sym} 0 630 0 1 {name=l90 lab=vss}
C {capa.sym} 300 600 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
T {wire-load estimate, 5f} 340 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 570 0 1 {name=l91 lab=outb}
C {lab_pin.sym} 300 630 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M23 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output latch at half the output inverters' size keeps out and outb complementary, so their duty-cycle errors cancel} 40 830 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 900 0 0 {name=l93 lab=out}
C {lab_pin.sym} 20 870 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l95 lab=outb}
C {lab_pin.sym} 20 900 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l97 lab=out}
C {lab_pin.sym} 320 870 0 1 {name=l98 lab=outb}
C {lab_pin.sym} 320 930 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M25 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output latch at half the output inverters' size keeps out and outb complementary, so their duty-cycle errors cancel} 640 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 900 0 0 {name=l101 lab=outb}
C {lab_pin.sym} 620 870 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 620 930 0 1 {name=l103 lab=out}
C {lab_pin.sym} 620 900 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=l105 lab=outb}
C {lab_pin.sym} 920 870 0 1 {name=l106 lab=out}
C {lab_pin.sym} 920 930 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l108 lab=vss}
