v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 6700 -200 0 0 {name=p1 lab=vbn}
C {opin.sym} 6700 -80 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=pd}
C {iopin.sym} -400 -300 0 1 {name=p4 lab=vdd}
C {iopin.sym} -400 400 0 1 {name=p5 lab=vss}
N -400 -300 20 -300 {}
N 20 -300 520 -300 {}
N 520 -300 980 -300 {}
N 980 -300 1220 -300 {}
N 1220 -300 1420 -300 {}
N 1420 -300 1620 -300 {}
N 1620 -300 2420 -300 {}
N -400 400 20 400 {}
N 20 400 320 400 {}
N 320 400 520 400 {}
N 520 400 880 400 {}
N 880 400 980 400 {}
N 980 400 1220 400 {}
N 1220 400 1620 400 {}
N 1620 400 1800 400 {}
N 1800 400 1960 400 {}
N 1960 400 2120 400 {}
N 2120 400 2420 400 {}
N 2420 400 2560 400 {}
N 2560 400 2720 400 {}
N 2720 400 2880 400 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -220 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {logic inverter for pd} 40 -285 0 0 0.2 0.2 {}
N 20 -300 20 -250 {}
N 20 -220 20 -250 {}
N 20 -190 20 -160 {}
N 20 -160 20 -130 {}
N -400 -160 -40 -160 {}
N -40 -220 -20 -220 {}
N -40 -220 -40 -160 {}
N -40 -160 -40 -100 {}
N -40 -100 -20 -100 {}
N 20 -160 120 -160 {}
C {lab_pin.sym} 120 -160 0 1 {name=l1 lab=pdb}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {logic inverter for pd} 40 -55 0 0 0.2 0.2 {}
N 20 -100 20 -70 {}
N 20 -70 20 400 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 1 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {core unit, half the vbn unit at 25 uA} 1000 205 0 0 0.2 0.2 {}
N 980 150 980 180 {}
N 980 180 980 400 {}
N 1020 150 1100 150 {}
N 1100 150 1180 150 {}
N 980 -190 980 30 {}
N 980 30 980 60 {}
N 980 60 980 120 {}
N 980 60 1100 60 {}
N 1100 60 1100 150 {}
C {lab_wire.sym} 1100 60 0 0 {name=l2 lab=nb1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M4 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {K = 4 against M3} 1240 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 150 0 1 {name=l3 lab=vss}
N 1220 180 1220 230 {}
C {lab_wire.sym} 1220 230 0 0 {name=l4 lab=ns}
C {sky130_fd_pr/res_high_po.sym} 1220 260 0 0 {name=R1 W=1.41 L=22.6 model=res_high_po spiceprefix=X mult=1}
T {sets gm of M3 for 25 uA at tt} 1240 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 260 0 0 {name=l5 lab=vss}
N 1220 290 1220 400 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -220 0 1 {name=M5 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror, L = 2 for output resistance} 760 -170 0 0 0.2 0.2 {}
N 980 -300 980 -250 {}
N 980 -220 980 -250 {}
N 1020 -220 1100 -220 {}
N 1100 -220 1180 -220 {}
N 1100 -220 1100 -150 {}
N 1100 -150 1220 -150 {}
C {lab_wire.sym} 1100 -150 0 0 {name=l6 lab=pg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -220 0 0 {name=M6 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror diode} 1240 -285 0 0 0.2 0.2 {}
N 1220 -300 1220 -250 {}
N 1220 -220 1220 -250 {}
N 1220 -190 1220 -150 {}
N 1220 -150 1220 -100 {}
N 1220 -100 1220 120 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -220 0 0 {name=M7 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {twice the core, 50 uA into the vbn unit} 1640 -285 0 0 0.2 0.2 {}
N 1420 -100 1560 -100 {}
N 1560 -100 1560 -220 {}
N 1560 -220 1580 -220 {}
N 1620 -300 1620 -250 {}
N 1620 -220 1620 -250 {}
N 1620 -190 1620 60 {}
N 1620 60 1620 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=M8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vbn reference unit,
4/1 at 50 uA} 1635 210 0 0 0.2 0.2 {}
N 1620 60 1540 60 {}
N 1540 60 1540 150 {}
N 1540 150 1580 150 {}
N 1620 150 1620 180 {}
N 1620 180 1620 400 {}
C {lab_wire.sym} 1540 60 0 0 {name=l7 lab=vbn}
N 1620 60 1800 60 {}
N 1800 60 1960 60 {}
N 1960 60 2120 60 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 150 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {vbn decoupling,
about 1.3 pF against
1 pF of gates} 1815 210 0 0 0.2 0.2 {}
N 1800 60 1800 120 {}
N 1800 180 1800 400 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -220 0 0 {name=M9 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, about 1 uA} 540 -285 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -220 0 0 {name=l8 lab=pd}
N 520 -300 520 -250 {}
N 520 -220 520 -250 {}
N 520 -190 520 -20 {}
N 520 -20 520 250 {}
N 520 250 520 290 {}
C {lab_wire.sym} 520 -20 0 0 {name=l9 lab=su1}
C {sky130_fd_pr/nfet_01v8.sym} 540 320 0 1 {name=M10 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {outruns M9 once the core runs} 620 270 0 0 0.2 0.2 {}
N 520 320 520 350 {}
N 520 350 520 400 {}
N 560 320 600 320 {}
N 600 320 600 60 {}
N 600 60 880 60 {}
N 880 60 980 60 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -20 0 0 {name=M11 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {kick current into the core} 990 -85 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 -20 0 1 {name=l10 lab=vss}
N 520 -20 1100 -20 {}
N 1140 -50 1140 -100 {}
N 1140 -100 1220 -100 {}
N 1140 10 1140 30 {}
N 1140 30 980 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {hold start-up off in power-down} 340 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 320 0 0 {name=l11 lab=pd}
N 320 320 320 350 {}
N 320 350 320 400 {}
N 320 290 320 250 {}
N 320 250 520 250 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -220 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {power-down switch} 1440 -285 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -220 0 0 {name=l12 lab=pdb}
N 1420 -300 1420 -250 {}
N 1420 -220 1420 -250 {}
N 1420 -190 1420 -100 {}
N 1220 -100 1420 -100 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 250 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {power-down switch} 900 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 250 0 0 {name=l13 lab=pd}
N 880 220 880 60 {}
N 880 250 880 280 {}
N 880 280 880 400 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {power-down switch,
pulls vbn to vss} 2135 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 150 0 0 {name=l14 lab=pd}
N 2120 60 2120 120 {}
N 2120 150 2120 180 {}
N 2120 180 2120 400 {}
C {sky130_fd_pr/pfet_01v8.sym} 6160 -220 0 0 {name=M21 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, about 1 uA} 6200 -285 0 0 0.2 0.2 {}
C {lab_pin.sym} 6140 -220 0 0 {name=l28 lab=pd}
N 6180 -300 6180 -250 {}
N 6180 -220 6180 -250 {}
N 6180 -190 6180 120 {}
N 6180 120 6180 170 {}
C {lab_wire.sym} 6180 120 0 0 {name=l29 lab=su2}
C {sky130_fd_pr/nfet_01v8.sym} 6160 200 0 0 {name=M22 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {outruns M21 well
before vref is up} 6195 245 0 0 0.2 0.2 {}
N 6180 200 6180 230 {}
N 6180 230 6180 400 {}
N 5960 -80 6100 -80 {}
N 6100 -80 6100 200 {}
N 6100 200 6140 200 {}
N 6100 -80 6700 -80 {}
C {sky130_fd_pr/nfet_01v8.sym} 6480 200 0 0 {name=M23 L=12 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls the PTAT sources
on gently to avoid
overshoot} 6515 245 0 0 0.2 0.2 {}
N 6340 120 6440 120 {}
N 6440 120 6440 200 {}
N 6440 200 6460 200 {}
N 6500 200 6500 230 {}
N 6500 230 6500 400 {}
C {sky130_fd_pr/nfet_01v8.sym} 6320 200 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {hold start-up off
in power-down} 6355 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 6300 200 0 0 {name=l30 lab=pd}
N 6180 120 6340 120 {}
N 6340 120 6340 170 {}
N 6340 200 6340 230 {}
N 6340 230 6340 400 {}
C {sky130_fd_pr/pfet_01v8.sym} 6480 -220 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {power-down switch} 6520 -285 0 0 0.2 0.2 {}
C {lab_pin.sym} 6460 -220 0 0 {name=l31 lab=pdb}
N 6500 -300 6500 -250 {}
N 6500 -220 6500 -250 {}
N 6500 -190 6500 -130 {}
N 6500 -130 6500 170 {}
C {sky130_fd_pr/nfet_01v8.sym} 5940 50 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {power-down switch,
vref off} 5975 95 0 0 0.2 0.2 {}
C {lab_pin.sym} 5920 50 0 0 {name=l32 lab=pd}
N 5800 -80 5960 -80 {}
N 5960 -80 5960 20 {}
N 5960 50 5960 80 {}
N 5960 80 5960 400 {}
C {capa.sym} 1960 150 0 0 {name=C3 m=1 value=20f footprint=1206 device="wire load estimate"}
T {wire-load estimate,
vbn routing 20 fF} 1975 210 0 0 0.2 0.2 {}
N 1960 60 1960 120 {}
N 1960 180 1960 400 {}
C {capa.sym} 5800 50 0 0 {name=C4 m=1 value=10f footprint=1206 device="wire load estimate"}
T {wire-load estimate,
vref routing 10 fF} 5815 110 0 0 0.2 0.2 {}
N 5800 -80 5800 20 {}
N 5800 80 5800 400 {}
C {opin.sym} 6700 -160 0 0 {name=p6 lab=vbnc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -220 0 0 {name=M30 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {copy of M7, 50 uA into the clock path's own unit} 2440 -285 0 0 0.2 0.2 {}
N 1560 -100 2360 -100 {}
N 2360 -100 2360 -220 {}
N 2360 -220 2380 -220 {}
N 2420 -300 2420 -250 {}
N 2420 -220 2420 -250 {}
N 2420 -190 2420 60 {}
N 2420 60 2420 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=M31 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vbnc reference unit,
same 4/1 as M8} 2435 210 0 0 0.2 0.2 {}
N 2420 60 2340 60 {}
N 2340 60 2340 150 {}
N 2340 150 2380 150 {}
N 2420 150 2420 180 {}
N 2420 180 2420 400 {}
C {lab_wire.sym} 2340 60 0 0 {name=l34 lab=vbnc}
N 2420 60 2560 60 {}
N 2560 60 2720 60 {}
N 2720 60 2880 60 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 150 0 0 {name=C6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {vbnc decoupling beside
about 4 pF of
clock-path gates} 2575 210 0 0 0.2 0.2 {}
N 2560 60 2560 120 {}
N 2560 180 2560 400 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 150 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {power-down switch,
pulls vbnc to vss} 2895 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2840 150 0 0 {name=l35 lab=pd}
N 2880 60 2880 120 {}
N 2880 150 2880 180 {}
N 2880 180 2880 400 {}
C {capa.sym} 2720 150 0 0 {name=C7 m=1 value=20f footprint=1206 device="wire load estimate"}
T {wire-load estimate,
vbnc routing 20 fF} 2735 210 0 0 0.2 0.2 {}
N 2720 60 2720 120 {}
N 2720 180 2720 400 {}
T {bandgap: sources on one gate, amplifier senses at the emitters} 3180 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3220 -220 0 1 {name=M34 L=4 W=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail bias diode, wide
for weak inversion} 3050 -285 0 0 0.2 0.2 {}
N 3200 -300 3200 -250 {}
N 3200 -250 3200 -220 {}
N 3200 -190 3200 -160 {}
N 3200 -160 3200 220 {}
N 3200 -160 3280 -160 {}
N 3280 -160 3280 -220 {}
N 3240 -220 3280 -220 {}
N 3280 -220 3360 -220 {}
C {lab_wire.sym} 3280 -220 0 0 {name=lb1 lab=ptb}
C {sky130_fd_pr/nfet_01v8.sym} 3180 250 0 0 {name=M35 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {about 1 uA from vbn} 3220 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 3160 250 0 0 {name=lb2 lab=vbn}
C {lab_pin.sym} 3200 250 0 1 {name=lb3 lab=vss}
N 3200 280 3200 400 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 -220 0 0 {name=M18 L=4 W=20 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail, copy of M34: needs
about 0.06 V at 1.71 V, -40 C} 3420 -285 0 0 0.2 0.2 {}
N 3400 -300 3400 -250 {}
N 3400 -250 3400 -220 {}
N 3400 -190 3400 -150 {}
N 3400 -150 3500 -150 {}
N 3500 -150 3600 -150 {}
N 3600 -150 3800 -150 {}
C {lab_wire.sym} 3500 -150 0 0 {name=lb4 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 -120 0 0 {name=M19 L=8 W=24 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {pair, 384 um2 a side for
about 0.5 mV offset} 3240 -60 0 0 0.2 0.2 {}
N 3600 -150 3600 -120 {}
N 3540 -120 3560 -120 {}
C {lab_pin.sym} 3540 -120 0 0 {name=lb5 lab=qe1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 -120 0 1 {name=M20 L=8 W=24 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {as M19} 3840 -60 0 0 0.2 0.2 {}
N 3800 -150 3800 -120 {}
N 3840 -120 3860 -120 {}
C {lab_pin.sym} 3860 -120 0 1 {name=lb6 lab=nr}
C {sky130_fd_pr/nfet_01v8.sym} 3620 150 0 1 {name=M28 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long load,
low offset share} 3390 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 150 0 0 {name=M29 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M28} 3820 210 0 0 0.2 0.2 {}
N 3600 -90 3600 60 {}
N 3600 60 3600 120 {}
N 3600 60 3700 60 {}
N 3700 60 3700 150 {}
N 3640 150 3700 150 {}
N 3700 150 3760 150 {}
C {lab_wire.sym} 3700 60 0 0 {name=lb7 lab=od}
N 3800 -90 3800 60 {}
N 3800 60 3800 120 {}
C {lab_wire.sym} 3800 60 0 0 {name=lb8 lab=oa}
N 3600 180 3600 400 {}
N 3800 180 3800 400 {}
C {lab_pin.sym} 3600 150 0 1 {name=lb9 lab=vss}
C {lab_pin.sym} 3800 150 0 1 {name=lb10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3980 150 0 0 {name=M33 L=20 W=8 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ten loads at their
density, so the pair
sits balanced; its gate
is the dominant pole} 4030 190 0 0 0.2 0.2 {}
N 3800 60 3900 60 {}
N 3900 60 3900 150 {}
N 3900 150 3960 150 {}
N 4000 180 4000 400 {}
C {lab_pin.sym} 4000 150 0 1 {name=lb11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4020 -220 0 1 {name=M26 L=7 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {source diode, as M16} 3820 -285 0 0 0.2 0.2 {}
N 4000 -300 4000 -250 {}
N 4000 -250 4000 -220 {}
N 4000 -190 4000 -130 {}
N 4000 -130 4000 120 {}
N 4000 -130 4080 -130 {}
N 4080 -130 4080 -220 {}
N 4040 -220 4080 -220 {}
C {lab_wire.sym} 4080 -220 0 0 {name=lb12 lab=pg2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4160 -200 2 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {pg2 follows vdd} 4175 -150 0 0 0.2 0.2 {}
N 4160 -300 4160 -230 {}
N 4160 -170 4160 -130 {}
N 4080 -130 4160 -130 {}
C {sky130_fd_pr/pfet_01v8.sym} 4380 -220 0 0 {name=M16 L=7 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PTAT source, 98 um2 and
0.3 V overdrive for matching} 4420 -285 0 0 0.2 0.2 {}
N 4340 -220 4360 -220 {}
C {lab_pin.sym} 4340 -220 0 0 {name=lb13 lab=pg2}
N 4400 -300 4400 -250 {}
N 4400 -250 4400 -220 {}
N 4400 -190 4400 -80 {}
C {lab_wire.sym} 4400 -80 0 0 {name=lb14 lab=vbg}
C {sky130_fd_pr/res_high_po.sym} 4400 40 0 0 {name=R3 W=1.41 L=440 model=res_high_po spiceprefix=X mult=1}
T {R3/R2 sets zero TC;
high_po for matching} 4190 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 4380 40 0 0 {name=lb15 lab=vss}
N 4400 -80 4400 10 {}
N 4400 70 4400 270 {}
C {lab_wire.sym} 4400 230 0 0 {name=lb16 lab=qe1}
C {sky130_fd_pr/pnp_05v5.sym} 4380 300 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {unit emitter} 4260 360 0 0 0.2 0.2 {}
N 4400 330 4400 360 {}
N 4400 360 4400 400 {}
N 4360 300 4360 360 {}
N 4360 360 4400 360 {}
N 4400 -80 4500 -80 {}
C {sky130_fd_pr/res_xhigh_po.sym} 4500 -50 0 0 {name=RA W=0.69 L=4.9 model=res_xhigh_po spiceprefix=X mult=1}
T {sets vref 1.2 % below
the bandgap} 4520 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 -50 0 0 {name=lb17 lab=vss}
N 4500 -20 4500 20 {}
N 4500 20 4500 70 {}
C {lab_wire.sym} 4500 20 0 0 {name=lb18 lab=vref}
C {sky130_fd_pr/res_xhigh_po.sym} 4500 100 0 0 {name=RB W=0.69 L=404.1 model=res_xhigh_po spiceprefix=X mult=1}
T {about 1 uA} 4520 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 100 0 0 {name=lb19 lab=vss}
N 4500 130 4500 400 {}
N 4500 20 4640 20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4640 50 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {vref filter, gates
only downstream} 4655 110 0 0 0.2 0.2 {}
N 4640 80 4640 400 {}
C {sky130_fd_pr/pfet_01v8.sym} 4780 -220 0 0 {name=M17 L=7 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to M16} 4820 -285 0 0 0.2 0.2 {}
N 4740 -220 4760 -220 {}
C {lab_pin.sym} 4740 -220 0 0 {name=lb20 lab=pg2}
N 4800 -300 4800 -250 {}
N 4800 -250 4800 -220 {}
N 4800 -190 4800 -80 {}
C {lab_wire.sym} 4800 -80 0 0 {name=lb21 lab=nb}
C {sky130_fd_pr/res_high_po.sym} 4800 -10 0 0 {name=R4 W=1.41 L=440 model=res_high_po spiceprefix=X mult=1}
T {as R3, so M17 sees
the drain voltage of M16} 4820 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 -10 0 0 {name=lb22 lab=vss}
N 4800 -80 4800 -40 {}
N 4800 20 4800 70 {}
C {lab_wire.sym} 4800 70 0 0 {name=lb23 lab=nr}
C {sky130_fd_pr/res_high_po.sym} 4800 100 0 0 {name=R2 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
T {PTAT current, 5 uA} 4820 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 100 0 0 {name=lb24 lab=vss}
N 4800 130 4800 270 {}
C {sky130_fd_pr/pnp_05v5.sym} 4780 300 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=48 spiceprefix=X}
T {48 units, VT ln 48 across R2} 4820 290 0 0 0.2 0.2 {}
N 4800 330 4800 360 {}
N 4800 360 4800 400 {}
N 4760 300 4760 360 {}
N 4760 360 4800 360 {}
N 4800 -80 5120 -80 {}
N 5120 -80 5120 -40 {}
C {sky130_fd_pr/res_xhigh_po.sym} 5120 -10 0 0 {name=RC W=0.69 L=409 model=res_xhigh_po spiceprefix=X mult=1}
T {copy of the
divider's load} 5140 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 5100 -10 0 0 {name=lb25 lab=vss}
N 5120 20 5120 400 {}
N 6400 -130 6500 -130 {}
C {lab_pin.sym} 6400 -130 0 0 {name=lb26 lab=pg2}
C {lab_wire.sym} 5800 -80 0 0 {name=lb27 lab=vref}
N 2420 -300 3200 -300 {}
N 3200 -300 3400 -300 {}
N 3400 -300 4000 -300 {}
N 4000 -300 4160 -300 {}
N 4160 -300 4400 -300 {}
N 4400 -300 4800 -300 {}
N 4800 -300 6180 -300 {}
N 6180 -300 6500 -300 {}
N 2880 400 3200 400 {}
N 3200 400 3600 400 {}
N 3600 400 3800 400 {}
N 3800 400 4000 400 {}
N 4000 400 4400 400 {}
N 4400 400 4500 400 {}
N 4500 400 4640 400 {}
N 4640 400 4800 400 {}
N 4800 400 5120 400 {}
N 5120 400 5800 400 {}
N 5800 400 5960 400 {}
N 5960 400 6180 400 {}
N 6180 400 6340 400 {}
N 6340 400 6500 400 {}
