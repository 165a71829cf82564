v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1900 -100 0 1 {name=p1 lab=inp}
C {iopin.sym} -1900 -200 0 1 {name=p2 lab=inn}
C {opin.sym} 2350 470 0 0 {name=p3 lab=vcm}
C {iopin.sym} -1900 -500 0 1 {name=p4 lab=vdd}
C {iopin.sym} -1900 520 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -1450 0 0 0 {name=R1 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=4}
C {sky130_fd_pr/res_high_po.sym} -1150 0 0 1 {name=R2 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} -850 90 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 1550 -250 0 0 {name=R3 W=1.41 L=36 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1550 250 0 0 {name=R4 W=1.41 L=56 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 150 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 2050 -250 0 0 {name=R5 W=1.41 L=24 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2030 250 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1030 250 0 0 {name=M2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 60 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 60 0 1 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -200 0 1 {name=M5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -200 0 0 {name=M7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -30 -300 0 1 {name=M6 L=0.5 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -370 200 0 0 {name=M8 L=1 W=2 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 570 -150 0 1 {name=M9 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 570 400 0 1 {name=M10 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -30 200 0 1 {name=M11 L=0.5 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 250 -180 0 0 {name=R6 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -60 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {capa.sym} -600 90 0 0 {name=C4 m=1 value=30f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} -1470 0 0 0 {name=l1 lab=vss}
T {4 x 200 ohm in parallel,
head 59 ohm each, 50 ohm at tt} -1490 -80 0 1 0.2 0.2 {}
C {lab_pin.sym} -1130 0 0 1 {name=l2 lab=vss}
T {matched to R1} -1130 -75 0 0 0.2 0.2 {}
N -1900 -100 -1450 -100 {}
N -1450 -100 -1450 -30 {}
N -1900 -200 -1150 -200 {}
N -1150 -200 -1150 -30 {}
N -1450 30 -1450 60 {}
N -1450 60 -1150 60 {}
N -1150 30 -1150 60 {}
N -850 120 -850 520 {}
T {centre-tap decoupling,
about 7 pF} -835 135 0 0 0.2 0.2 {}
N -600 120 -600 520 {}
T {wire-load estimate,
centre-tap routing 30 fF} -585 135 0 0 0.2 0.2 {}
N -1150 60 -850 60 {}
N -850 60 -600 60 {}
C {lab_pin.sym} -390 200 0 0 {name=l3 lab=nbias}
N -350 200 -350 230 {}
N -350 230 -350 520 {}
T {standing pull-down,
sets the quiescent current of M6} -335 250 0 0 0.2 0.2 {}
N -50 -300 -50 -330 {}
N -50 -330 -50 -500 {}
T {pull-up, sources about 5 mA
while the coupling capacitors charge} -35 -390 0 0 0.2 0.2 {}
N -50 200 -50 230 {}
N -50 230 -50 520 {}
T {pull-down, sinks mA
when vcm sits high} -35 250 0 0 0.2 0.2 {}
N -600 60 -350 60 {}
N -350 60 -50 60 {}
N -350 170 -350 60 {}
N -50 -270 -50 60 {}
N -50 170 -50 60 {}
C {lab_pin.sym} 230 -180 0 0 {name=l4 lab=vss}
T {nulls the right-half-plane zero} 265 -255 0 0 0.2 0.2 {}
T {Miller compensation, about 1.8 pF} 265 -15 0 0 0.2 0.2 {}
N 250 -150 250 -90 {}
C {lab_wire.sym} 250 -120 0 0 {name=l5 lab=comp}
N -50 60 250 60 {}
N 250 -30 250 60 {}
C {lab_pin.sym} 550 -150 0 0 {name=l6 lab=vss}
N 550 -180 550 -500 {}
T {level shift,
keeps M10 off at rest} 560 -245 0 0 0.2 0.2 {}
C {lab_pin.sym} 590 400 0 1 {name=l7 lab=nbias}
N 550 400 550 430 {}
N 550 430 550 520 {}
T {6 uA for M9} 565 450 0 0 0.2 0.2 {}
N 550 -120 550 200 {}
N 550 200 550 370 {}
N 550 200 -10 200 {}
C {lab_wire.sym} 400 200 0 0 {name=l8 lab=shift}
C {lab_pin.sym} 900 60 0 1 {name=l9 lab=vss}
T {long pair for low offset} 870 95 0 1 0.2 0.2 {}
C {lab_pin.sym} 1200 60 0 0 {name=l10 lab=vss}
T {matched to M3} 1210 95 0 0 0.2 0.2 {}
N 900 -200 900 -230 {}
N 900 -230 900 -500 {}
T {load, same density as M6} 910 -285 0 0 0.2 0.2 {}
N 1200 -200 1200 -230 {}
N 1200 -230 1200 -500 {}
T {matched to M5} 1210 -285 0 0 0.2 0.2 {}
C {lab_pin.sym} 1010 250 0 0 {name=l11 lab=nbias}
N 1050 250 1050 280 {}
N 1050 280 1050 520 {}
T {25 uA tail, same as M1} 1065 300 0 0 0.2 0.2 {}
N 250 60 700 60 {}
N 700 60 860 60 {}
N 900 90 900 130 {}
N 900 130 1050 130 {}
N 1050 130 1200 130 {}
N 1200 130 1200 90 {}
N 1050 220 1050 130 {}
C {lab_wire.sym} 975 130 0 0 {name=l12 lab=tail}
N 940 -200 1050 -200 {}
N 1050 -200 1160 -200 {}
N 900 -170 900 -80 {}
N 900 -80 900 30 {}
N 900 -80 1050 -80 {}
N 1050 -80 1050 -200 {}
C {lab_wire.sym} 975 -80 0 0 {name=l13 lab=od}
N 1200 -170 1200 0 {}
N 1200 0 1200 30 {}
N 1200 0 750 0 {}
C {lab_wire.sym} 820 0 0 0 {name=l14 lab=gate}
N 750 0 750 -150 {}
N 750 -150 590 -150 {}
N 750 -150 750 -300 {}
N 750 -300 250 -300 {}
N 250 -300 -10 -300 {}
N 250 -300 250 -210 {}
C {lab_pin.sym} 1530 -250 0 0 {name=l15 lab=vss}
N 1550 -280 1550 -500 {}
T {top of 1.1 V divider,
about 13 uA} 1565 -335 0 0 0.2 0.2 {}
C {lab_pin.sym} 1530 250 0 0 {name=l16 lab=vss}
N 1550 280 1550 520 {}
T {bottom of divider} 1565 320 0 0 0.2 0.2 {}
N 1750 180 1750 520 {}
T {filters divider noise} 1765 200 0 0 0.2 0.2 {}
N 1550 -220 1550 60 {}
N 1550 60 1550 100 {}
N 1550 100 1550 220 {}
N 1550 60 1240 60 {}
N 1550 100 1750 100 {}
N 1750 100 1750 120 {}
C {lab_wire.sym} 1400 60 0 0 {name=l17 lab=tap}
C {lab_pin.sym} 2030 -250 0 0 {name=l18 lab=vss}
N 2050 -280 2050 -500 {}
T {about 25 uA into M1} 2065 -335 0 0 0.2 0.2 {}
N 2050 250 2050 280 {}
N 2050 280 2050 520 {}
T {bias diode} 2065 320 0 0 0.2 0.2 {}
N 2050 -220 2050 150 {}
N 2050 150 2050 220 {}
N 2010 250 1970 250 {}
N 1970 250 1970 150 {}
N 1970 150 2050 150 {}
C {lab_wire.sym} 2050 -50 0 0 {name=l19 lab=nbias}
N 700 60 700 470 {}
N 700 470 2350 470 {}
N -1900 -500 -50 -500 {}
N -50 -500 550 -500 {}
N 550 -500 900 -500 {}
N 900 -500 1200 -500 {}
N 1200 -500 1550 -500 {}
N 1550 -500 2050 -500 {}
N -1900 520 -850 520 {}
N -850 520 -600 520 {}
N -600 520 -350 520 {}
N -350 520 -50 520 {}
N -50 520 550 520 {}
N 550 520 1050 520 {}
N 1050 520 1550 520 {}
N 1550 520 1750 520 {}
N 1750 520 2050 520 {}
