v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 200 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 450 0 0 {name=p2 lab=inn}
C {opin.sym} 1650 20 0 0 {name=p3 lab=outp}
C {opin.sym} 1650 160 0 0 {name=p4 lab=outn}
C {ipin.sym} -500 360 0 0 {name=p5 lab=vbn}
C {iopin.sym} -500 -400 0 1 {name=p6 lab=vdd}
C {iopin.sym} -500 550 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 230 360 0 0 {name=M1 L=1 W=4 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 200 0 0 {name=M2 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 1 {name=M3 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 -150 2 0 {name=R1 L=2.26 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -150 2 1 {name=R2 L=2.26 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 -300 2 0 {name=R3 L=3.13 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 10 0 0 {name=C1 model=cap_mim_m3_1 W=8.0 L=8.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -30 0 0 {name=R4 L=3.14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 110 0 0 {name=R5 L=3.14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 90 0 0 {name=C2 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {capa.sym} 1300 50 0 0 {name=CW1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1450 190 0 0 {name=CW2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
T {CML clock input buffer, two poles near 1.5 GHz} -500 -520 0 0 0.3 0.3 {}
C {lab_pin.sym} 270 -300 0 1 {name=l1 lab=vss}
N 250 -330 250 -400 {}
T {shifts the output common mode down
to suit the mixer pairs} 290 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=vss}
T {load, sets the first pole
with C1} -60 -200 0 1 0.2 0.2 {}
C {lab_pin.sym} 520 -150 0 1 {name=l3 lab=vss}
T {load, sets the first pole
with C1} 560 -200 0 0 0.2 0.2 {}
N 0 -180 0 -220 {}
N 0 -220 250 -220 {}
N 250 -220 500 -220 {}
N 500 -220 500 -180 {}
N 250 -270 250 -220 {}
C {lab_wire.sym} 125 -220 0 0 {name=l4 lab=cm}
C {lab_pin.sym} 0 200 0 1 {name=l5 lab=vss}
T {switches fully on the 0.8 Vppd
bench clock} -60 150 0 1 0.2 0.2 {}
C {lab_pin.sym} 500 200 0 0 {name=l6 lab=vss}
T {switches fully on the 0.8 Vppd
bench clock} 600 150 0 0 0.2 0.2 {}
N 250 360 250 390 {}
N 250 390 250 550 {}
T {tail, 20 reference units (1.00 mA)} 265 410 0 0 0.2 0.2 {}
N 0 -120 0 80 {}
N 0 80 0 170 {}
N 500 -120 500 -60 {}
N 500 -60 500 170 {}
N 0 230 0 270 {}
N 0 270 250 270 {}
N 250 270 500 270 {}
N 500 270 500 230 {}
N 250 330 250 270 {}
C {lab_wire.sym} 125 270 0 0 {name=l7 lab=tail}
N -500 200 -40 200 {}
N -500 360 210 360 {}
N -500 450 580 450 {}
N 580 450 580 200 {}
N 580 200 540 200 {}
T {first pole, differential} 600 -100 0 0 0.2 0.2 {}
N 500 -60 650 -60 {}
N 650 -60 650 -20 {}
N 650 40 650 80 {}
N 0 80 650 80 {}
C {lab_wire.sym} 570 -60 0 0 {name=l8 lab=dp}
C {lab_wire.sym} 120 80 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 780 -30 0 0 {name=l10 lab=vss}
T {series arm
of the second pole} 815 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 110 0 0 {name=l11 lab=vss}
T {series arm
of the second pole} 815 180 0 0 0.2 0.2 {}
N 650 -60 800 -60 {}
N 650 80 800 80 {}
T {second pole with three mixer pairs
and wire} 990 -25 0 0 0.2 0.2 {}
N 800 0 800 20 {}
N 800 20 1050 20 {}
N 1050 20 1050 60 {}
N 800 140 800 160 {}
N 800 160 1050 160 {}
N 1050 160 1050 120 {}
T {wire to three mixers, estimate,
30f} 1315 -25 0 0 0.2 0.2 {}
T {wire to three mixers, estimate,
30f} 1465 240 0 0 0.2 0.2 {}
N 1050 20 1300 20 {}
N 1300 20 1650 20 {}
N 1050 160 1450 160 {}
N 1450 160 1650 160 {}
N 1300 80 1300 550 {}
N 1450 220 1450 550 {}
N -500 -400 250 -400 {}
N -500 550 250 550 {}
N 250 550 1300 550 {}
N 1300 550 1450 550 {}
