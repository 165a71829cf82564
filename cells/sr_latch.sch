v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SR latch, active-low set and reset, each input buffered by one inverter} -200 -480 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=s}
C {ipin.sym} -200 20 0 0 {name=p2 lab=r}
C {opin.sym} 1780 -20 0 0 {name=p3 lab=q}
C {opin.sym} 1780 20 0 0 {name=p4 lab=qb}
C {iopin.sym} -200 -180 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 180 0 1 {name=p6 lab=vss}
N -200 -180 20 -180 {}
N 20 -180 220 -180 {}
N 220 -180 420 -180 {}
N 420 -180 620 -180 {}
N 620 -180 820 -180 {}
N 820 -180 1020 -180 {}
N 1020 -180 1220 -180 {}
N 1220 -180 1420 -180 {}
N -200 180 20 180 {}
N 20 180 220 180 {}
N 220 180 420 180 {}
N 420 180 620 180 {}
N 620 180 820 180 {}
N 820 180 1020 180 {}
N 1020 180 1220 180 {}
N 1220 180 1420 180 {}
N 1420 180 1500 180 {}
N 1500 180 1640 180 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {first inverter, the only load
on the comparator output; it
is high at every clock edge
whatever the latch holds. Wide
PMOS so it trips early on the
falling output} -20 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {first inverter, narrow NMOS
for a high trip point} -20 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 100 0 1 {name=l2 lab=vss}
N 20 -130 20 -180 {}
N 20 130 20 180 {}
N -20 -100 -40 -100 {}
N -40 -100 -40 0 {}
N -40 0 -40 100 {}
N -40 100 -20 100 {}
N -200 0 -40 0 {}
N 20 -70 20 40 {}
N 20 40 20 70 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {first inverter, the only load
on the comparator output; it
is high at every clock edge
whatever the latch holds. Wide
PMOS so it trips early on the
falling output} 180 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -100 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {first inverter, narrow NMOS
for a high trip point} 180 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
N 220 -130 220 -180 {}
N 220 130 220 180 {}
N 180 -100 160 -100 {}
N 160 -100 160 20 {}
N 160 20 160 100 {}
N 160 100 180 100 {}
N -200 20 160 20 {}
N 220 -70 220 60 {}
N 220 60 220 70 {}
N 20 40 360 40 {}
C {lab_wire.sym} 100 40 0 0 {name=l5 lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second inverter, drives the
set pull-up} 380 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -100 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second inverter, drives the
set pull-up} 380 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 100 0 1 {name=l7 lab=vss}
N 420 -130 420 -180 {}
N 420 130 420 180 {}
N 380 -100 360 -100 {}
N 360 -100 360 40 {}
N 360 40 360 100 {}
N 360 100 380 100 {}
N 420 -70 420 -40 {}
N 420 -40 420 70 {}
N 220 60 560 60 {}
C {lab_wire.sym} 300 60 0 0 {name=l8 lab=rb}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second inverter, drives the
reset pull-up} 580 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -100 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second inverter, drives the
reset pull-up} 580 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 100 0 1 {name=l10 lab=vss}
N 620 -130 620 -180 {}
N 620 130 620 180 {}
N 580 -100 560 -100 {}
N 560 -100 560 60 {}
N 560 60 560 100 {}
N 560 100 580 100 {}
N 620 -70 620 -60 {}
N 620 -60 620 70 {}
N 420 -40 760 -40 {}
C {lab_wire.sym} 500 -40 0 0 {name=l11 lab=sd}
N 760 -40 760 -100 {}
N 760 -100 780 -100 {}
N 360 40 960 40 {}
N 960 40 960 100 {}
N 960 100 980 100 {}
N 560 60 740 60 {}
N 740 60 740 100 {}
N 740 100 780 100 {}
N 620 -60 960 -60 {}
C {lab_wire.sym} 700 -60 0 0 {name=l12 lab=rd}
N 960 -60 960 -100 {}
N 960 -100 980 -100 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {set pull-up, drives 8 fF on q} 780 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -100 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset pull-down, one inverter
after the comparator} 780 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 100 0 1 {name=l14 lab=vss}
N 820 -130 820 -180 {}
N 820 130 820 180 {}
N 820 -70 820 -20 {}
N 820 -20 820 70 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset pull-up} 980 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -100 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {set pull-down, one inverter
after the comparator} 980 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 100 0 1 {name=l16 lab=vss}
N 1020 -130 1020 -180 {}
N 1020 130 1020 180 {}
N 1020 -70 1020 20 {}
N 1020 20 1020 70 {}
N 820 -20 1220 -20 {}
N 1020 20 1160 20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper, minimum width so set
and reset win quickly} 1180 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -100 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper, minimum width so set
and reset win quickly} 1180 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 100 0 1 {name=l18 lab=vss}
N 1220 -130 1220 -180 {}
N 1220 130 1220 180 {}
N 1180 -100 1160 -100 {}
N 1160 -100 1160 20 {}
N 1160 20 1160 100 {}
N 1160 100 1180 100 {}
N 1220 -70 1220 -20 {}
N 1220 -20 1220 70 {}
N 1220 -20 1360 -20 {}
N 1160 20 1420 20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper, minimum width so set
and reset win quickly} 1380 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -100 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper, minimum width so set
and reset win quickly} 1380 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 100 0 1 {name=l20 lab=vss}
N 1420 -130 1420 -180 {}
N 1420 130 1420 180 {}
N 1380 -100 1360 -100 {}
N 1360 -100 1360 -20 {}
N 1360 -20 1360 100 {}
N 1360 100 1380 100 {}
N 1420 -70 1420 20 {}
N 1420 20 1420 70 {}
N 1360 -20 1640 -20 {}
N 1640 -20 1780 -20 {}
N 1640 -20 1640 50 {}
C {capa.sym} 1640 80 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
T {wire-load estimate 1 fF} 1660 120 0 0 0.2 0.2 {}
N 1640 110 1640 180 {}
N 1420 20 1500 20 {}
N 1500 20 1780 20 {}
N 1500 20 1500 30 {}
C {capa.sym} 1500 60 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
T {wire-load estimate 1 fF} 1510 110 0 0 0.2 0.2 {}
N 1500 90 1500 180 {}
