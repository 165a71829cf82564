v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 2400 -300 0 0 {name=p1 lab=vbn}
C {opin.sym} 2400 -260 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=pd}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {logic inverter for pd} 50 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {logic inverter for pd} 410 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=nb1}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=nb1}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {core unit, half the vbn unit at 25 uA} 770 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=nb1}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=ns}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {K = 4 against M3} 1130 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=R1 W=1.41 L=22.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 1440 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l19 lab=vss}
T {sets gm of M3 for 25 uA at tt} 1490 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M5 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l20 lab=nb1}
C {lab_pin.sym} 1780 0 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 1820 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l23 lab=vdd}
T {mirror, L = 2 for output resistance} 1850 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M6 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l24 lab=pg}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=vdd}
T {mirror diode} 50 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 260 0 0 {name=M7 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l28 lab=vbn}
C {lab_pin.sym} 340 260 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 380 230 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 380 260 0 1 {name=l31 lab=vdd}
T {twice the core, 50 uA into the vbn unit} 410 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=M8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l32 lab=vbn}
C {lab_pin.sym} 700 260 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 740 290 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 740 260 0 1 {name=l35 lab=vss}
T {vbn reference unit, 4/1 at 50 uA} 770 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 260 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 230 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 1080 290 0 1 {name=l37 lab=vss}
T {vbn decoupling, about 1.3 pF against 1 pF of gates} 1130 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 260 0 0 {name=M9 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l38 lab=su1}
C {lab_pin.sym} 1420 260 0 0 {name=l39 lab=pd}
C {lab_pin.sym} 1460 230 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1460 260 0 1 {name=l41 lab=vdd}
T {weak pull-up, about 1 uA} 1490 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=M10 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l42 lab=su1}
C {lab_pin.sym} 1780 260 0 0 {name=l43 lab=nb1}
C {lab_pin.sym} 1820 290 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1820 260 0 1 {name=l45 lab=vss}
T {outruns M9 once the core runs} 1850 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M11 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l46 lab=pg}
C {lab_pin.sym} -20 520 0 0 {name=l47 lab=su1}
C {lab_pin.sym} 20 550 0 1 {name=l48 lab=nb1}
C {lab_pin.sym} 20 520 0 1 {name=l49 lab=vss}
T {kick current into the core} 50 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 490 0 1 {name=l50 lab=su1}
C {lab_pin.sym} 340 520 0 0 {name=l51 lab=pd}
C {lab_pin.sym} 380 550 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 380 520 0 1 {name=l53 lab=vss}
T {hold start-up off in power-down} 410 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 520 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 550 0 1 {name=l54 lab=pg}
C {lab_pin.sym} 700 520 0 0 {name=l55 lab=pdb}
C {lab_pin.sym} 740 490 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 740 520 0 1 {name=l57 lab=vdd}
T {power-down switch} 770 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l58 lab=nb1}
C {lab_pin.sym} 1060 520 0 0 {name=l59 lab=pd}
C {lab_pin.sym} 1100 550 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1100 520 0 1 {name=l61 lab=vss}
T {power-down switch} 1130 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 490 0 1 {name=l62 lab=vbn}
C {lab_pin.sym} 1420 520 0 0 {name=l63 lab=pd}
C {lab_pin.sym} 1460 550 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1460 520 0 1 {name=l65 lab=vss}
T {power-down switch, pulls vbn to vss} 1490 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1800 520 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 550 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1780 520 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1820 490 0 1 {name=l68 lab=qe1}
T {unit emitter} 1850 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 780 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l69 lab=vss}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l71 lab=qe2}
T {8 units for VT ln 8 across R2} 50 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 360 780 0 0 {name=R2 W=1.41 L=3.0 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 750 0 0 {name=l72 lab=nr}
C {lab_pin.sym} 360 810 0 1 {name=l73 lab=qe2}
C {lab_pin.sym} 340 780 0 0 {name=l74 lab=vss}
T {PTAT current of 12.5 uA} 410 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 780 0 0 {name=R3 W=1.41 L=25.5 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 750 0 0 {name=l75 lab=vref}
C {lab_pin.sym} 720 810 0 1 {name=l76 lab=qe1}
C {lab_pin.sym} 700 780 0 0 {name=l77 lab=vss}
T {ratio to R2 sets zero TC at 1.20 V} 770 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1080 780 0 0 {name=R4 W=1.41 L=25.5 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 750 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 1080 810 0 1 {name=l79 lab=nr}
C {lab_pin.sym} 1060 780 0 0 {name=l80 lab=vss}
T {matched to R3} 1130 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 780 0 0 {name=M16 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 810 0 1 {name=l81 lab=vref}
C {lab_pin.sym} 1420 780 0 0 {name=l82 lab=pg2}
C {lab_pin.sym} 1460 750 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1460 780 0 1 {name=l84 lab=vdd}
T {PTAT source, LVT for headroom at 1.71 V} 1490 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 780 0 0 {name=M17 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 810 0 1 {name=l85 lab=nb}
C {lab_pin.sym} 1780 780 0 0 {name=l86 lab=pg2}
C {lab_pin.sym} 1820 750 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1820 780 0 1 {name=l88 lab=vdd}
T {matched to M16} 1850 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l89 lab=vref}
C {lab_pin.sym} 0 1070 0 1 {name=l90 lab=vss}
T {vref filter, gates only downstream} 50 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1040 0 0 {name=M18 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1010 0 1 {name=l91 lab=tail}
C {lab_pin.sym} 340 1040 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 380 1070 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 380 1040 0 1 {name=l94 lab=vss}
T {quarter unit, 12.5 uA tail} 410 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=M19 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1010 0 1 {name=l95 lab=od}
C {lab_pin.sym} 700 1040 0 0 {name=l96 lab=nb}
C {lab_pin.sym} 740 1070 0 1 {name=l97 lab=tail}
C {lab_pin.sym} 740 1040 0 1 {name=l98 lab=vss}
T {long pair for low offset} 770 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1040 0 0 {name=M20 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 1 {name=l99 lab=pg2}
C {lab_pin.sym} 1060 1040 0 0 {name=l100 lab=vref}
C {lab_pin.sym} 1100 1070 0 1 {name=l101 lab=tail}
C {lab_pin.sym} 1100 1040 0 1 {name=l102 lab=vss}
T {matched to M19} 1130 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1040 0 0 {name=M28 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 1 {name=l103 lab=od}
C {lab_pin.sym} 1420 1040 0 0 {name=l104 lab=od}
C {lab_pin.sym} 1460 1010 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1460 1040 0 1 {name=l106 lab=vdd}
T {half of M16 at half its current} 1490 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1040 0 0 {name=M29 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l107 lab=pg2}
C {lab_pin.sym} 1780 1040 0 0 {name=l108 lab=od}
C {lab_pin.sym} 1820 1010 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1820 1040 0 1 {name=l110 lab=vdd}
T {matched to M28} 1850 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l111 lab=pg2}
C {lab_pin.sym} 0 1330 0 1 {name=l112 lab=vdd}
T {dominant pole of the loop} 50 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1300 0 0 {name=M21 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1330 0 1 {name=l113 lab=su2}
C {lab_pin.sym} 340 1300 0 0 {name=l114 lab=pd}
C {lab_pin.sym} 380 1270 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 380 1300 0 1 {name=l116 lab=vdd}
T {weak pull-up, about 1 uA} 410 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=M22 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l117 lab=su2}
C {lab_pin.sym} 700 1300 0 0 {name=l118 lab=vref}
C {lab_pin.sym} 740 1330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 740 1300 0 1 {name=l120 lab=vss}
T {outruns M21 well before vref is up} 770 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1300 0 0 {name=M23 L=12 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 1 {name=l121 lab=pg2}
C {lab_pin.sym} 1060 1300 0 0 {name=l122 lab=su2}
C {lab_pin.sym} 1100 1330 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1100 1300 0 1 {name=l124 lab=vss}
T {pulls the PTAT sources on gently to avoid overshoot} 1130 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1300 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 1 {name=l125 lab=su2}
C {lab_pin.sym} 1420 1300 0 0 {name=l126 lab=pd}
C {lab_pin.sym} 1460 1330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1460 1300 0 1 {name=l128 lab=vss}
T {hold start-up off in power-down} 1490 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 1 {name=l129 lab=pg2}
C {lab_pin.sym} 1780 1300 0 0 {name=l130 lab=pdb}
C {lab_pin.sym} 1820 1270 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1820 1300 0 1 {name=l132 lab=vdd}
T {power-down switch} 1850 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l133 lab=vref}
C {lab_pin.sym} -20 1560 0 0 {name=l134 lab=pd}
C {lab_pin.sym} 20 1590 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l136 lab=vss}
T {power-down switch, vref off} 50 1490 0 0 0.2 0.2 {}
C {capa.sym} 360 1560 0 0 {name=C3 m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 360 1530 0 0 {name=l137 lab=vbn}
C {lab_pin.sym} 360 1590 0 1 {name=l138 lab=vss}
T {wire-load estimate, vbn routing 20 fF} 410 1490 0 0 0.2 0.2 {}
C {capa.sym} 720 1560 0 0 {name=C4 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 720 1530 0 0 {name=l139 lab=vref}
C {lab_pin.sym} 720 1590 0 1 {name=l140 lab=vss}
T {wire-load estimate, vref routing 10 fF} 770 1490 0 0 0.2 0.2 {}
C {opin.sym} 2400 -220 0 0 {name=p6 lab=vbnc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1820 0 0 {name=M30 L=2 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {copy of M7, 50 uA into the clock path's own unit} 50 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1790 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} -20 1820 0 0 {name=l142 lab=pg}
C {lab_pin.sym} 20 1850 0 1 {name=l143 lab=vbnc}
C {lab_pin.sym} 20 1820 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 1820 0 0 {name=M31 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vbnc reference unit, same 4/1 as M8} 410 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1790 0 1 {name=l145 lab=vbnc}
C {lab_pin.sym} 340 1820 0 0 {name=l146 lab=vbnc}
C {lab_pin.sym} 380 1850 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 380 1820 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1820 0 0 {name=C6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
T {vbnc decoupling beside about 4 pF of clock-path gates} 770 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1790 0 0 {name=l149 lab=vbnc}
C {lab_pin.sym} 720 1850 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1820 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {power-down switch, pulls vbnc to vss} 1130 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1790 0 1 {name=l151 lab=vbnc}
C {lab_pin.sym} 1060 1820 0 0 {name=l152 lab=pd}
C {lab_pin.sym} 1100 1850 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1100 1820 0 1 {name=l154 lab=vss}
C {capa.sym} 1440 1820 0 0 {name=C7 m=1 value=20f footprint=1206 device="wire load estimate"}
T {wire-load estimate, vbnc routing 20 fF} 1490 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 1790 0 0 {name=l155 lab=vbnc}
C {lab_pin.sym} 1440 1850 0 1 {name=l156 lab=vss}
