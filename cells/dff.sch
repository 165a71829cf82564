v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static master-slave flip-flop, rising edge} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -40 0 0 {name=p3 lab=q}
C {iopin.sym} -400 40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=ckn}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {minimum n, 2x p, the only load on clk} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=ckn}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {minimum n, 2x p, the only load on clk} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -70 0 1 {name=l10 lab=ckp}
C {lab_pin.sym} 280 -100 0 0 {name=l11 lab=ckn}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vdd}
T {minimum n, 2x p, drives four TG gates} 360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=ckp}
C {lab_pin.sym} 320 130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l15 lab=ckn}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
T {minimum n, 2x p, drives four TG gates} 360 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l17 lab=d}
C {lab_pin.sym} 620 330 0 1 {name=l18 lab=m1}
C {lab_pin.sym} 580 300 0 0 {name=l19 lab=ckn}
C {lab_pin.sym} 620 300 0 1 {name=l20 lab=vss}
T {master input, minimum, conducts while clk low} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l21 lab=d}
C {lab_pin.sym} 620 530 0 1 {name=l22 lab=m1}
C {lab_pin.sym} 580 500 0 0 {name=l23 lab=ckp}
C {lab_pin.sym} 620 500 0 1 {name=l24 lab=vdd}
T {master input, minimum, conducts while clk low} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 920 -70 0 1 {name=l26 lab=m2}
C {lab_pin.sym} 880 -100 0 0 {name=l27 lab=m1}
C {lab_pin.sym} 920 -100 0 1 {name=l28 lab=vdd}
T {master, 2x p for equal edges, drives the slave TG} 960 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l29 lab=m2}
C {lab_pin.sym} 920 130 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l31 lab=m1}
C {lab_pin.sym} 920 100 0 1 {name=l32 lab=vss}
T {master, 2x p for equal edges, drives the slave TG} 960 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1220 -70 0 1 {name=l34 lab=m3}
C {lab_pin.sym} 1180 -100 0 0 {name=l35 lab=m2}
C {lab_pin.sym} 1220 -100 0 1 {name=l36 lab=vdd}
T {master keeper, minimum, switched so it never fights} 1260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l37 lab=m3}
C {lab_pin.sym} 1220 130 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l39 lab=m2}
C {lab_pin.sym} 1220 100 0 1 {name=l40 lab=vss}
T {master keeper, minimum, switched so it never fights} 1260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l41 lab=m3}
C {lab_pin.sym} 1520 330 0 1 {name=l42 lab=m1}
C {lab_pin.sym} 1480 300 0 0 {name=l43 lab=ckp}
C {lab_pin.sym} 1520 300 0 1 {name=l44 lab=vss}
T {master feedback, minimum, conducts while clk high} 1560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l45 lab=m3}
C {lab_pin.sym} 1520 530 0 1 {name=l46 lab=m1}
C {lab_pin.sym} 1480 500 0 0 {name=l47 lab=ckn}
C {lab_pin.sym} 1520 500 0 1 {name=l48 lab=vdd}
T {master feedback, minimum, conducts while clk high} 1560 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l49 lab=m2}
C {lab_pin.sym} 1820 330 0 1 {name=l50 lab=s1}
C {lab_pin.sym} 1780 300 0 0 {name=l51 lab=ckp}
C {lab_pin.sym} 1820 300 0 1 {name=l52 lab=vss}
T {slave input, minimum, conducts while clk high} 1860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l53 lab=m2}
C {lab_pin.sym} 1820 530 0 1 {name=l54 lab=s1}
C {lab_pin.sym} 1780 500 0 0 {name=l55 lab=ckn}
C {lab_pin.sym} 1820 500 0 1 {name=l56 lab=vdd}
T {slave input, minimum, conducts while clk high} 1860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2120 -70 0 1 {name=l58 lab=q}
C {lab_pin.sym} 2080 -100 0 0 {name=l59 lab=s1}
C {lab_pin.sym} 2120 -100 0 1 {name=l60 lab=vdd}
T {output, 2x p, next flip-flop input plus wire} 2160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l61 lab=q}
C {lab_pin.sym} 2120 130 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2080 100 0 0 {name=l63 lab=s1}
C {lab_pin.sym} 2120 100 0 1 {name=l64 lab=vss}
T {output, 2x p, next flip-flop input plus wire} 2160 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2420 -70 0 1 {name=l66 lab=s3}
C {lab_pin.sym} 2380 -100 0 0 {name=l67 lab=q}
C {lab_pin.sym} 2420 -100 0 1 {name=l68 lab=vdd}
T {slave keeper, minimum, switched so it never fights} 2460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l69 lab=s3}
C {lab_pin.sym} 2420 130 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2380 100 0 0 {name=l71 lab=q}
C {lab_pin.sym} 2420 100 0 1 {name=l72 lab=vss}
T {slave keeper, minimum, switched so it never fights} 2460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l73 lab=s3}
C {lab_pin.sym} 2720 330 0 1 {name=l74 lab=s1}
C {lab_pin.sym} 2680 300 0 0 {name=l75 lab=ckn}
C {lab_pin.sym} 2720 300 0 1 {name=l76 lab=vss}
T {slave feedback, minimum, conducts while clk low} 2760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 500 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l77 lab=s3}
C {lab_pin.sym} 2720 530 0 1 {name=l78 lab=s1}
C {lab_pin.sym} 2680 500 0 0 {name=l79 lab=ckp}
C {lab_pin.sym} 2720 500 0 1 {name=l80 lab=vdd}
T {slave feedback, minimum, conducts while clk low} 2760 490 0 0 0.2 0.2 {}
C {capa.sym} 0 750 0 0 {name=C21 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 720 0 0 {name=l81 lab=ckn}
C {lab_pin.sym} 0 780 0 0 {name=l82 lab=vss}
T {wire-load estimate 0.5 fF} 20 800 0 0 0.2 0.2 {}
C {capa.sym} 300 750 0 0 {name=C22 m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 720 0 0 {name=l83 lab=ckp}
C {lab_pin.sym} 300 780 0 0 {name=l84 lab=vss}
T {wire-load estimate 0.8 fF, four gates} 320 800 0 0 0.2 0.2 {}
C {capa.sym} 600 750 0 0 {name=C23 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 720 0 0 {name=l85 lab=q}
C {lab_pin.sym} 600 780 0 0 {name=l86 lab=vss}
T {wire-load estimate 1 fF} 620 800 0 0 0.2 0.2 {}
