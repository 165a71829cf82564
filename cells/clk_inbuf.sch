v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML clock input buffer, two poles near 1.5 GHz} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=vbn}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 20 reference units (1.00 mA)} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switches fully on the 0.8 Vppd bench clock} 340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=dn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switches fully on the 0.8 Vppd bench clock} 640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=dp}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 0 0 0 {name=R1 L=2.26 model=res_high_po_2p85 spiceprefix=X mult=1}
T {load, sets the first pole with C1} 940 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=dp}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=cm}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 0 0 0 {name=R2 L=2.26 model=res_high_po_2p85 spiceprefix=X mult=1}
T {load, sets the first pole with C1} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l16 lab=dn}
C {lab_pin.sym} 1200 30 0 1 {name=l17 lab=cm}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 0 0 0 {name=R3 L=3.13 model=res_high_po_5p73 spiceprefix=X mult=1}
T {shifts the output common mode down to suit the mixer pairs} 1540 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 1 {name=l19 lab=cm}
C {lab_pin.sym} 1500 30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C1 model=cap_mim_m3_1 W=8.0 L=8.0 MF=1 spiceprefix=X}
T {first pole, differential} 1840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 1 {name=l22 lab=dp}
C {lab_pin.sym} 1800 30 0 1 {name=l23 lab=dn}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 0 0 0 {name=R4 L=3.14 model=res_high_po_1p41 spiceprefix=X mult=1}
T {series arm of the second pole} 2140 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -30 0 1 {name=l24 lab=dp}
C {lab_pin.sym} 2100 30 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 2080 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2400 0 0 0 {name=R5 L=3.14 model=res_high_po_1p41 spiceprefix=X mult=1}
T {series arm of the second pole} 2440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 -30 0 1 {name=l27 lab=dn}
C {lab_pin.sym} 2400 30 0 1 {name=l28 lab=outn}
C {lab_pin.sym} 2380 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=C2 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
T {second pole with three mixer pairs and wire} 2740 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 -30 0 1 {name=l30 lab=outp}
C {lab_pin.sym} 2700 30 0 1 {name=l31 lab=outn}
C {capa.sym} 3000 0 0 0 {name=CW1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
T {wire to three mixers, estimate, 30f} 3040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 3000 -30 0 1 {name=l32 lab=outp}
C {lab_pin.sym} 3000 30 0 1 {name=l33 lab=vss}
C {capa.sym} 0 300 0 0 {name=CW2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
T {wire to three mixers, estimate, 30f} 40 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 1 {name=l34 lab=outn}
C {lab_pin.sym} 0 330 0 1 {name=l35 lab=vss}
