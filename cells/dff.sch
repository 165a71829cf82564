v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static master-slave flip-flop, rising edge} -200 -460 0 0 0.4 0.4 {}
C {ipin.sym} -200 -20 0 0 {name=p1 lab=d}
C {ipin.sym} -200 100 0 0 {name=p2 lab=clk}
C {opin.sym} 2620 -20 0 0 {name=p3 lab=q}
C {iopin.sym} -200 -300 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p5 lab=vss}
N -200 -300 20 -300 {}
N 20 -300 280 -300 {}
N 280 -300 1220 -300 {}
N 1220 -300 1420 -300 {}
N 1420 -300 2260 -300 {}
N 2260 -300 2460 -300 {}
N -200 300 20 300 {}
N 20 300 110 300 {}
N 110 300 280 300 {}
N 280 300 370 300 {}
N 370 300 1220 300 {}
N 1220 300 1420 300 {}
N 1420 300 2260 300 {}
N 2260 300 2460 300 {}
N 2460 300 2540 300 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -200 0 1 {name=l1 lab=vdd}
T {minimum n, 2x p, the only
load on clk} -20 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l2 lab=vss}
T {minimum n, 2x p, the only
load on clk} -20 320 0 0 0.2 0.2 {}
N 20 -230 20 -300 {}
N 20 230 20 300 {}
N -20 -200 -40 -200 {}
N -40 -200 -40 100 {}
N -40 100 -40 200 {}
N -40 200 -20 200 {}
N -200 100 -40 100 {}
N 20 -170 20 100 {}
N 20 100 20 170 {}
N 20 100 110 100 {}
N 110 100 220 100 {}
N 110 100 110 130 {}
C {lab_pin.sym} 110 100 0 0 {name=l3 lab=ckn}
C {capa.sym} 110 160 0 0 {name=C21 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
N 110 190 110 300 {}
T {wire-load estimate
0.5 fF} 120 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -200 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -200 0 1 {name=l4 lab=vdd}
T {minimum n, 2x p, drives
four TG gates} 240 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 200 0 1 {name=l5 lab=vss}
T {minimum n, 2x p, drives
four TG gates} 240 320 0 0 0.2 0.2 {}
N 280 -230 280 -300 {}
N 280 230 280 300 {}
N 240 -200 220 -200 {}
N 220 -200 220 100 {}
N 220 100 220 200 {}
N 220 200 240 200 {}
N 280 -170 280 100 {}
N 280 100 280 170 {}
N 280 100 370 100 {}
N 370 100 370 130 {}
C {lab_pin.sym} 370 100 0 1 {name=l6 lab=ckp}
C {capa.sym} 370 160 0 0 {name=C22 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
N 370 190 370 300 {}
T {wire-load estimate
0.8 fF, four gates} 380 230 0 0 0.2 0.2 {}
N -200 -20 480 -20 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 10 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 10 0 1 {name=l7 lab=vss}
N 440 10 420 10 {}
C {lab_pin.sym} 420 10 0 0 {name=l8 lab=ckn}
T {master input, minimum,
conducts while clk low} 460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 10 0 1 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 10 0 0 {name=l9 lab=vdd}
N 720 10 740 10 {}
C {lab_pin.sym} 740 10 0 1 {name=l10 lab=ckp}
T {master input, minimum,
conducts while clk low} 620 -100 0 0 0.2 0.2 {}
N 480 -20 680 -20 {}
N 480 40 680 40 {}
N 680 40 760 40 {}
N 760 40 1160 40 {}
N 760 40 760 190 {}
N 760 190 860 190 {}
C {lab_wire.sym} 900 40 0 0 {name=l11 lab=m1}
C {sky130_fd_pr/nfet_01v8.sym} 840 160 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 160 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 820 160 0 0 {name=l13 lab=ckp}
T {master feedback, minimum,
conducts while clk high} 830 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 160 0 1 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 160 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1100 160 0 1 {name=l15 lab=ckn}
T {master feedback, minimum,
conducts while clk high} 990 210 0 0 0.2 0.2 {}
N 860 130 1060 130 {}
N 860 190 1060 190 {}
N 1060 130 1420 130 {}
C {lab_wire.sym} 1300 130 0 0 {name=l16 lab=m3}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -200 0 1 {name=l17 lab=vdd}
T {master, 2x p for equal
edges, drives the slave TG} 1180 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 200 0 1 {name=l18 lab=vss}
T {master, 2x p for equal
edges, drives the slave TG} 1180 320 0 0 0.2 0.2 {}
N 1220 -230 1220 -300 {}
N 1220 230 1220 300 {}
N 1180 -200 1160 -200 {}
N 1160 -200 1160 40 {}
N 1160 40 1160 200 {}
N 1160 200 1180 200 {}
N 1220 -170 1220 -20 {}
N 1220 -20 1220 170 {}
N 1220 -20 1360 -20 {}
N 1360 -20 1520 -20 {}
C {lab_wire.sym} 1290 -20 0 0 {name=l19 lab=m2}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -200 0 1 {name=l20 lab=vdd}
T {master keeper, minimum,
switched so it never fights} 1380 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 200 0 1 {name=l21 lab=vss}
T {master keeper, minimum,
switched so it never fights} 1380 320 0 0 0.2 0.2 {}
N 1420 -230 1420 -300 {}
N 1420 230 1420 300 {}
N 1380 -200 1360 -200 {}
N 1360 -200 1360 -20 {}
N 1360 -20 1360 200 {}
N 1360 200 1380 200 {}
N 1420 -170 1420 130 {}
N 1420 130 1420 170 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 10 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 10 0 1 {name=l22 lab=vss}
N 1480 10 1460 10 {}
C {lab_pin.sym} 1460 10 0 0 {name=l23 lab=ckp}
T {slave input, minimum,
conducts while clk high} 1500 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 10 0 1 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 10 0 0 {name=l24 lab=vdd}
N 1760 10 1780 10 {}
C {lab_pin.sym} 1780 10 0 1 {name=l25 lab=ckn}
T {slave input, minimum,
conducts while clk high} 1660 -100 0 0 0.2 0.2 {}
N 1520 -20 1720 -20 {}
N 1520 40 1720 40 {}
N 1720 40 1800 40 {}
N 1800 40 2200 40 {}
N 1800 40 1800 190 {}
N 1800 190 1900 190 {}
C {lab_wire.sym} 1940 40 0 0 {name=l26 lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 1880 160 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 160 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1860 160 0 0 {name=l28 lab=ckn}
T {slave feedback, minimum,
conducts while clk low} 1870 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 160 0 1 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 160 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2140 160 0 1 {name=l30 lab=ckp}
T {slave feedback, minimum,
conducts while clk low} 2030 210 0 0 0.2 0.2 {}
N 1900 130 2100 130 {}
N 1900 190 2100 190 {}
N 2100 130 2460 130 {}
C {lab_wire.sym} 2340 130 0 0 {name=l31 lab=s3}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -200 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -200 0 1 {name=l32 lab=vdd}
T {output, 2x p, next flip-flop
input plus wire} 2220 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 200 0 1 {name=l33 lab=vss}
T {output, 2x p, next flip-flop
input plus wire} 2220 320 0 0 0.2 0.2 {}
N 2260 -230 2260 -300 {}
N 2260 230 2260 300 {}
N 2220 -200 2200 -200 {}
N 2200 -200 2200 40 {}
N 2200 40 2200 200 {}
N 2200 200 2220 200 {}
N 2260 -170 2260 -20 {}
N 2260 -20 2260 170 {}
N 2260 -20 2400 -20 {}
N 2400 -20 2540 -20 {}
N 2540 -20 2620 -20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -200 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -200 0 1 {name=l34 lab=vdd}
T {slave keeper, minimum,
switched so it never fights} 2420 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 200 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 200 0 1 {name=l35 lab=vss}
T {slave keeper, minimum,
switched so it never fights} 2420 320 0 0 0.2 0.2 {}
N 2460 -230 2460 -300 {}
N 2460 230 2460 300 {}
N 2420 -200 2400 -200 {}
N 2400 -200 2400 -20 {}
N 2400 -20 2400 200 {}
N 2400 200 2420 200 {}
N 2460 -170 2460 130 {}
N 2460 130 2460 170 {}
N 2540 -20 2540 10 {}
C {capa.sym} 2540 40 0 0 {name=C23 m=1 value=1f footprint=1206 device="ceramic capacitor"}
N 2540 70 2540 300 {}
T {wire-load estimate 1 fF} 2550 90 0 0 0.2 0.2 {}
