v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} 2400 -220 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vcm}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {4 x 200 ohm in parallel, head 59 ohm each, 50 ohm at tt} 50 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=R2 W=5.73 L=2.24 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 360 -30 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 360 30 0 1 {name=l5 lab=vcm}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=vss}
T {matched to R1} 410 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 720 30 0 1 {name=l8 lab=vss}
T {centre-tap decoupling, about 7 pF} 770 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1080 0 0 0 {name=R3 W=1.41 L=36 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1080 30 0 1 {name=l10 lab=tap}
C {lab_pin.sym} 1060 0 0 0 {name=l11 lab=vss}
T {top of 1.1 V divider, about 13 uA} 1130 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1440 0 0 0 {name=R4 W=1.41 L=56 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l12 lab=tap}
C {lab_pin.sym} 1440 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=vss}
T {bottom of divider} 1490 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l15 lab=tap}
C {lab_pin.sym} 1800 30 0 1 {name=l16 lab=vss}
T {filters divider noise} 1850 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 260 0 0 {name=R5 W=1.41 L=24 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 0 290 0 1 {name=l18 lab=nbias}
C {lab_pin.sym} -20 260 0 0 {name=l19 lab=vss}
T {about 25 uA into M1} 50 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 260 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l20 lab=nbias}
C {lab_pin.sym} 340 260 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 380 290 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 380 260 0 1 {name=l23 lab=vss}
T {bias diode} 410 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=M2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l24 lab=tail}
C {lab_pin.sym} 700 260 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 740 290 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 740 260 0 1 {name=l27 lab=vss}
T {25 uA tail, same as M1} 770 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l28 lab=od}
C {lab_pin.sym} 1060 260 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 1100 290 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 1100 260 0 1 {name=l31 lab=vss}
T {long pair for low offset} 1130 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l32 lab=gate}
C {lab_pin.sym} 1420 260 0 0 {name=l33 lab=tap}
C {lab_pin.sym} 1460 290 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 1460 260 0 1 {name=l35 lab=vss}
T {matched to M3} 1490 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 260 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l36 lab=od}
C {lab_pin.sym} 1780 260 0 0 {name=l37 lab=od}
C {lab_pin.sym} 1820 230 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1820 260 0 1 {name=l39 lab=vdd}
T {load, same density as M6} 1850 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=M7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l40 lab=gate}
C {lab_pin.sym} -20 520 0 0 {name=l41 lab=od}
C {lab_pin.sym} 20 490 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l43 lab=vdd}
T {matched to M5} 50 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 520 0 0 {name=M6 L=0.5 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l44 lab=vcm}
C {lab_pin.sym} 340 520 0 0 {name=l45 lab=gate}
C {lab_pin.sym} 380 490 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 380 520 0 1 {name=l47 lab=vdd}
T {pull-up, sources about 5 mA while the coupling capacitors charge} 410 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=M8 L=1 W=2 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l48 lab=vcm}
C {lab_pin.sym} 700 520 0 0 {name=l49 lab=nbias}
C {lab_pin.sym} 740 550 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 740 520 0 1 {name=l51 lab=vss}
T {standing pull-down, sets the quiescent current of M6} 770 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 520 0 0 {name=M9 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1060 520 0 0 {name=l53 lab=gate}
C {lab_pin.sym} 1100 550 0 1 {name=l54 lab=shift}
C {lab_pin.sym} 1100 520 0 1 {name=l55 lab=vss}
T {level shift, keeps M10 off at rest} 1130 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=M10 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 490 0 1 {name=l56 lab=shift}
C {lab_pin.sym} 1420 520 0 0 {name=l57 lab=nbias}
C {lab_pin.sym} 1460 550 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1460 520 0 1 {name=l59 lab=vss}
T {6 uA for M9} 1490 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=M11 L=0.5 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l60 lab=vcm}
C {lab_pin.sym} 1780 520 0 0 {name=l61 lab=shift}
C {lab_pin.sym} 1820 550 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1820 520 0 1 {name=l63 lab=vss}
T {pull-down, sinks mA when vcm sits high} 1850 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R6 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l64 lab=gate}
C {lab_pin.sym} 0 810 0 1 {name=l65 lab=comp}
C {lab_pin.sym} -20 780 0 0 {name=l66 lab=vss}
T {nulls the right-half-plane zero} 50 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 780 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 750 0 0 {name=l67 lab=comp}
C {lab_pin.sym} 360 810 0 1 {name=l68 lab=vcm}
T {Miller compensation, about 1.8 pF} 410 710 0 0 0.2 0.2 {}
C {capa.sym} 720 780 0 0 {name=C4 m=1 value=30f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 720 750 0 0 {name=l69 lab=vcm}
C {lab_pin.sym} 720 810 0 1 {name=l70 lab=vss}
T {wire-load estimate, centre-tap routing 30 fF} 770 710 0 0 0.2 0.2 {}
