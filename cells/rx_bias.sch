v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 5100 -200 0 0 {name=p1 lab=vbn}
C {opin.sym} 5100 -80 0 0 {name=p2 lab=vref}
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
N 2420 -300 3200 -300 {}
N 3200 -300 3400 -300 {}
N 3400 -300 3600 -300 {}
N 3600 -300 3720 -300 {}
N 3720 -300 3900 -300 {}
N 3900 -300 4580 -300 {}
N 4580 -300 4900 -300 {}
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
N 2880 400 3200 400 {}
N 3200 400 3500 400 {}
N 3500 400 3900 400 {}
N 3900 400 4040 400 {}
N 4040 400 4200 400 {}
N 4200 400 4360 400 {}
N 4360 400 4580 400 {}
N 4580 400 4740 400 {}
N 4740 400 4900 400 {}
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
C {sky130_fd_pr/pnp_05v5.sym} 3880 300 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {unit emitter} 3770 290 0 0 0.2 0.2 {}
N 3900 330 3900 360 {}
N 3900 360 3900 400 {}
N 3860 300 3860 360 {}
N 3860 360 3900 360 {}
N 3900 70 3900 270 {}
C {lab_wire.sym} 3900 270 0 0 {name=l15 lab=qe1}
C {sky130_fd_pr/pnp_05v5.sym} 3180 300 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
T {8 units for VT ln 8 across R2} 2985 320 0 0 0.2 0.2 {}
N 3200 330 3200 360 {}
N 3200 360 3200 400 {}
N 3160 300 3160 360 {}
N 3160 360 3200 360 {}
C {sky130_fd_pr/res_xhigh_po.sym} 3200 100 0 0 {name=R2 W=1.41 L=3.0 model=res_xhigh_po spiceprefix=X mult=1}
T {PTAT current of 12.5 uA} 3020 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 100 0 0 {name=l16 lab=vss}
N 3200 130 3200 270 {}
C {lab_wire.sym} 3200 270 0 0 {name=l17 lab=qe2}
C {sky130_fd_pr/res_xhigh_po.sym} 3900 40 0 0 {name=R3 W=1.41 L=25.5 model=res_xhigh_po spiceprefix=X mult=1}
T {ratio to R2 sets
zero TC at 1.20 V} 3740 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 3880 40 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 3200 -60 0 0 {name=R4 W=1.41 L=25.5 model=res_xhigh_po spiceprefix=X mult=1}
T {matched to R3} 3040 -55 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 -60 0 0 {name=l19 lab=vss}
N 3200 -30 3200 70 {}
C {lab_wire.sym} 3200 70 0 0 {name=l20 lab=nr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3880 -220 0 0 {name=M16 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {PTAT source, LVT for headroom at 1.71 V} 3920 -285 0 0 0.2 0.2 {}
N 3900 -300 3900 -250 {}
N 3900 -220 3900 -250 {}
N 3900 -190 3900 -80 {}
N 3900 -80 3900 10 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3220 -220 0 1 {name=M17 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to M16} 3110 -285 0 0 0.2 0.2 {}
N 3200 -300 3200 -250 {}
N 3200 -220 3200 -250 {}
N 3200 -190 3200 -110 {}
N 3200 -110 3200 -90 {}
N 3200 -110 3320 -110 {}
N 3320 -110 3320 60 {}
N 3320 60 3360 60 {}
C {lab_wire.sym} 3320 -110 0 0 {name=l21 lab=nb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4040 50 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {vref filter, gates
only downstream} 4055 110 0 0 0.2 0.2 {}
N 4040 -80 4040 20 {}
N 4040 80 4040 400 {}
C {sky130_fd_pr/nfet_01v8.sym} 3480 260 0 0 {name=M18 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {quarter unit, 12.5 uA tail} 3520 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 260 0 0 {name=l22 lab=vbn}
N 3500 260 3500 290 {}
N 3500 290 3500 400 {}
N 3500 120 3500 230 {}
C {sky130_fd_pr/nfet_01v8.sym} 3380 60 0 0 {name=M19 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long pair for low offset} 3240 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 3400 60 0 1 {name=l23 lab=vss}
N 3400 90 3400 120 {}
N 3400 120 3500 120 {}
C {lab_wire.sym} 3400 120 0 0 {name=l24 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 3620 60 0 1 {name=M20 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to M19} 3660 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 60 0 0 {name=l25 lab=vss}
N 3600 90 3600 120 {}
N 3500 120 3600 120 {}
N 3900 -80 3680 -80 {}
N 3680 -80 3680 60 {}
N 3680 60 3640 60 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3420 -220 0 1 {name=M28 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half of M16 at half its current} 3410 -285 0 0 0.2 0.2 {}
N 3400 -300 3400 -250 {}
N 3400 -220 3400 -250 {}
N 3440 -220 3500 -220 {}
N 3500 -220 3560 -220 {}
N 3500 -220 3500 -150 {}
N 3500 -150 3400 -150 {}
N 3400 -190 3400 -150 {}
N 3400 -150 3400 30 {}
C {lab_wire.sym} 3500 -150 0 0 {name=l26 lab=od}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 -220 0 0 {name=M29 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to M28} 3620 -285 0 0 0.2 0.2 {}
N 3600 -300 3600 -250 {}
N 3600 -220 3600 -250 {}
N 3600 -190 3600 -130 {}
N 3600 -130 3600 30 {}
N 3600 -130 3260 -130 {}
N 3260 -130 3260 -220 {}
N 3260 -220 3240 -220 {}
C {lab_wire.sym} 3260 -130 0 0 {name=l27 lab=pg2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3720 -200 2 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {dominant pole of the loop} 3735 -110 0 0 0.2 0.2 {}
N 3720 -300 3720 -230 {}
N 3720 -170 3720 -130 {}
N 3600 -130 3720 -130 {}
N 3720 -130 3840 -130 {}
N 3840 -130 3840 -220 {}
N 3840 -220 3860 -220 {}
N 3840 -130 4900 -130 {}
C {sky130_fd_pr/pfet_01v8.sym} 4560 -220 0 0 {name=M21 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, about 1 uA} 4600 -285 0 0 0.2 0.2 {}
C {lab_pin.sym} 4540 -220 0 0 {name=l28 lab=pd}
N 4580 -300 4580 -250 {}
N 4580 -220 4580 -250 {}
N 4580 -190 4580 120 {}
N 4580 120 4580 170 {}
C {lab_wire.sym} 4580 120 0 0 {name=l29 lab=su2}
C {sky130_fd_pr/nfet_01v8.sym} 4560 200 0 0 {name=M22 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {outruns M21 well
before vref is up} 4595 245 0 0 0.2 0.2 {}
N 4580 200 4580 230 {}
N 4580 230 4580 400 {}
N 4360 -80 4500 -80 {}
N 4500 -80 4500 200 {}
N 4500 200 4540 200 {}
N 4500 -80 5100 -80 {}
C {sky130_fd_pr/nfet_01v8.sym} 4880 200 0 0 {name=M23 L=12 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls the PTAT sources
on gently to avoid
overshoot} 4915 245 0 0 0.2 0.2 {}
N 4740 120 4840 120 {}
N 4840 120 4840 200 {}
N 4840 200 4860 200 {}
N 4900 200 4900 230 {}
N 4900 230 4900 400 {}
C {sky130_fd_pr/nfet_01v8.sym} 4720 200 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {hold start-up off
in power-down} 4755 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 4700 200 0 0 {name=l30 lab=pd}
N 4580 120 4740 120 {}
N 4740 120 4740 170 {}
N 4740 200 4740 230 {}
N 4740 230 4740 400 {}
C {sky130_fd_pr/pfet_01v8.sym} 4880 -220 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {power-down switch} 4920 -285 0 0 0.2 0.2 {}
C {lab_pin.sym} 4860 -220 0 0 {name=l31 lab=pdb}
N 4900 -300 4900 -250 {}
N 4900 -220 4900 -250 {}
N 4900 -190 4900 -130 {}
N 4900 -130 4900 170 {}
C {sky130_fd_pr/nfet_01v8.sym} 4340 50 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {power-down switch,
vref off} 4375 95 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 50 0 0 {name=l32 lab=pd}
N 4200 -80 4360 -80 {}
N 4360 -80 4360 20 {}
N 4360 50 4360 80 {}
N 4360 80 4360 400 {}
C {capa.sym} 1960 150 0 0 {name=C3 m=1 value=20f footprint=1206 device="wire load estimate"}
T {wire-load estimate,
vbn routing 20 fF} 1975 210 0 0 0.2 0.2 {}
N 1960 60 1960 120 {}
N 1960 180 1960 400 {}
C {capa.sym} 4200 50 0 0 {name=C4 m=1 value=10f footprint=1206 device="wire load estimate"}
T {wire-load estimate,
vref routing 10 fF} 4215 110 0 0 0.2 0.2 {}
N 4040 -80 4200 -80 {}
N 4200 -80 4200 20 {}
N 4200 80 4200 400 {}
N 3900 -80 4040 -80 {}
C {lab_wire.sym} 3900 -80 0 0 {name=l33 lab=vref}
C {opin.sym} 5100 -160 0 0 {name=p6 lab=vbnc}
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
