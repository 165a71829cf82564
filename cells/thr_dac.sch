v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {threshold DAC: binary current steering, unit current vref/R, loads servoed to 1.30 V} 0 -360 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=b[5:0]}
C {opin.sym} -300 -160 0 0 {name=p2 lab=outp}
C {opin.sym} -300 -120 0 0 {name=p3 lab=outn}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=vref}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vss}
T {reference: vref across 12 units sets the current, one unit more above it gives 13/12 vref} 0 -70 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MT1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=tail1}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
T {smallest vbn mirror, 5.25 uA} 40 10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 60 0 0 {name=M1A L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=d1}
C {lab_pin.sym} 400 60 0 0 {name=l6 lab=sense}
C {lab_pin.sym} 440 90 0 1 {name=l7 lab=tail1}
C {lab_pin.sym} 440 60 0 1 {name=l8 lab=vss}
T {error pair, long and narrow to keep gm low} 460 10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 60 0 0 {name=M1B L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=g1}
C {lab_pin.sym} 820 60 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 860 90 0 1 {name=l11 lab=tail1}
C {lab_pin.sym} 860 60 0 1 {name=l12 lab=vss}
T {error pair, long and narrow to keep gm low} 880 10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 60 0 0 {name=M1C L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 90 0 1 {name=l13 lab=d1}
C {lab_pin.sym} 1240 60 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 60 0 1 {name=l16 lab=vdd}
T {mirror load} 1300 10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 60 0 0 {name=M1D L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 90 0 1 {name=l17 lab=g1}
C {lab_pin.sym} 1660 60 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 60 0 1 {name=l20 lab=vdd}
T {mirror load} 1720 10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 60 0 0 {name=MP0 L=2 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 90 0 1 {name=l21 lab=target}
C {lab_pin.sym} 2080 60 0 0 {name=l22 lab=g1}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2120 60 0 1 {name=l24 lab=vdd}
T {4 uA into the chain, lvt for headroom} 2140 10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 60 0 0 {name=MP1 L=2 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 90 0 1 {name=l25 lab=nb}
C {lab_pin.sym} 2500 60 0 0 {name=l26 lab=g1}
C {lab_pin.sym} 2540 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2540 60 0 1 {name=l28 lab=vdd}
T {copy of MP0 for the sinks} 2560 10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 60 0 0 {name=MND L=4 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 30 0 1 {name=l29 lab=nb}
C {lab_pin.sym} 2920 60 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 2960 90 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2960 60 0 1 {name=l32 lab=vss}
T {four sink units, so the unit is 1 uA} 2980 10 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=CC1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l33 lab=g1}
C {lab_pin.sym} 0 390 0 1 {name=l34 lab=target}
T {Miller compensation, 0.5 pF, with the mirror gates on g1} 40 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 360 0 0 {name=CNB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=nb}
C {lab_pin.sym} 420 390 0 1 {name=l36 lab=vss}
T {holds the sink gates against switching} 460 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 840 360 0 0 {name=RX W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 330 0 0 {name=l37 lab=target}
C {lab_pin.sym} 840 390 0 1 {name=l38 lab=sense}
C {lab_pin.sym} 820 360 0 0 {name=l39 lab=vss}
T {one unit: target sits at 13/12 vref, 1.30 V} 880 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1260 360 0 0 {name=RR0 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 330 0 0 {name=l40 lab=sense}
C {lab_pin.sym} 1260 390 0 1 {name=l41 lab=r1}
C {lab_pin.sym} 1240 360 0 0 {name=l42 lab=vss}
T {chain unit, same as RX} 1300 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1680 360 0 0 {name=RR1 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 330 0 0 {name=l43 lab=r1}
C {lab_pin.sym} 1680 390 0 1 {name=l44 lab=r2}
C {lab_pin.sym} 1660 360 0 0 {name=l45 lab=vss}
T {chain unit, same as RX} 1720 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2100 360 0 0 {name=RR2 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 330 0 0 {name=l46 lab=r2}
C {lab_pin.sym} 2100 390 0 1 {name=l47 lab=r3}
C {lab_pin.sym} 2080 360 0 0 {name=l48 lab=vss}
T {chain unit, same as RX} 2140 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2520 360 0 0 {name=RR3 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 330 0 0 {name=l49 lab=r3}
C {lab_pin.sym} 2520 390 0 1 {name=l50 lab=r4}
C {lab_pin.sym} 2500 360 0 0 {name=l51 lab=vss}
T {chain unit, same as RX} 2560 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2940 360 0 0 {name=RR4 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2940 330 0 0 {name=l52 lab=r4}
C {lab_pin.sym} 2940 390 0 1 {name=l53 lab=r5}
C {lab_pin.sym} 2920 360 0 0 {name=l54 lab=vss}
T {chain unit, same as RX} 2980 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=RR5 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 630 0 0 {name=l55 lab=r5}
C {lab_pin.sym} 0 690 0 1 {name=l56 lab=r6}
C {lab_pin.sym} -20 660 0 0 {name=l57 lab=vss}
T {chain unit, same as RX} 40 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 420 660 0 0 {name=RR6 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 630 0 0 {name=l58 lab=r6}
C {lab_pin.sym} 420 690 0 1 {name=l59 lab=r7}
C {lab_pin.sym} 400 660 0 0 {name=l60 lab=vss}
T {chain unit, same as RX} 460 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 840 660 0 0 {name=RR7 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 630 0 0 {name=l61 lab=r7}
C {lab_pin.sym} 840 690 0 1 {name=l62 lab=r8}
C {lab_pin.sym} 820 660 0 0 {name=l63 lab=vss}
T {chain unit, same as RX} 880 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1260 660 0 0 {name=RR8 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 630 0 0 {name=l64 lab=r8}
C {lab_pin.sym} 1260 690 0 1 {name=l65 lab=r9}
C {lab_pin.sym} 1240 660 0 0 {name=l66 lab=vss}
T {chain unit, same as RX} 1300 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1680 660 0 0 {name=RR9 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 630 0 0 {name=l67 lab=r9}
C {lab_pin.sym} 1680 690 0 1 {name=l68 lab=r10}
C {lab_pin.sym} 1660 660 0 0 {name=l69 lab=vss}
T {chain unit, same as RX} 1720 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2100 660 0 0 {name=RR10 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 630 0 0 {name=l70 lab=r10}
C {lab_pin.sym} 2100 690 0 1 {name=l71 lab=r11}
C {lab_pin.sym} 2080 660 0 0 {name=l72 lab=vss}
T {chain unit, same as RX} 2140 610 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2520 660 0 0 {name=RR11 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2520 630 0 0 {name=l73 lab=r11}
C {lab_pin.sym} 2520 690 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2500 660 0 0 {name=l75 lab=vss}
T {chain unit, same as RX} 2560 610 0 0 0.18 0.18 {}
C {capa.sym} 2940 660 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2940 630 0 0 {name=l76 lab=target}
C {lab_pin.sym} 2940 690 0 1 {name=l77 lab=vss}
T {wire load estimate, 5f} 2980 610 0 0 0.18 0.18 {}
T {load regulator: output common mode held at the target} 0 830 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MT2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l78 lab=tail2}
C {lab_pin.sym} -20 960 0 0 {name=l79 lab=vbn}
C {lab_pin.sym} 20 990 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l81 lab=vss}
T {smallest vbn mirror, 5.25 uA} 40 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 960 0 0 {name=M2A L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 930 0 1 {name=l82 lab=d2}
C {lab_pin.sym} 400 960 0 0 {name=l83 lab=mid}
C {lab_pin.sym} 440 990 0 1 {name=l84 lab=tail2}
C {lab_pin.sym} 440 960 0 1 {name=l85 lab=vss}
T {error pair, long and narrow to keep gm low} 460 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=M2B L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l86 lab=g2}
C {lab_pin.sym} 820 960 0 0 {name=l87 lab=target}
C {lab_pin.sym} 860 990 0 1 {name=l88 lab=tail2}
C {lab_pin.sym} 860 960 0 1 {name=l89 lab=vss}
T {error pair, long and narrow to keep gm low} 880 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 960 0 0 {name=M2C L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 990 0 1 {name=l90 lab=d2}
C {lab_pin.sym} 1240 960 0 0 {name=l91 lab=d2}
C {lab_pin.sym} 1280 930 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1280 960 0 1 {name=l93 lab=vdd}
T {mirror load} 1300 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 960 0 0 {name=M2D L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 990 0 1 {name=l94 lab=g2}
C {lab_pin.sym} 1660 960 0 0 {name=l95 lab=d2}
C {lab_pin.sym} 1700 930 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1700 960 0 1 {name=l97 lab=vdd}
T {mirror load} 1720 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 960 0 0 {name=MPT L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 990 0 1 {name=l98 lab=top}
C {lab_pin.sym} 2080 960 0 0 {name=l99 lab=g2}
C {lab_pin.sym} 2120 930 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 2120 960 0 1 {name=l101 lab=vdd}
T {pass device, 65 uA into the loads at 0.3 V drop} 2140 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 960 0 0 {name=CC2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 930 0 0 {name=l102 lab=g2}
C {lab_pin.sym} 2520 990 0 1 {name=l103 lab=top}
T {Miller compensation, 0.3 pF} 2560 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2940 960 0 0 {name=RLP W=0.35 L=21.3 model=res_high_po spiceprefix=X mult=9}
C {lab_pin.sym} 2940 930 0 0 {name=l104 lab=top}
C {lab_pin.sym} 2940 990 0 1 {name=l105 lab=outp}
C {lab_pin.sym} 2920 960 0 0 {name=l106 lab=vss}
T {nine units in parallel, 2.24 kOhm a side with RCP; 2 % above 20.87 um so code +31 clears 150 mV at the CTLE output at tt} 2980 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 0 1260 0 0 {name=RLN W=0.35 L=21.3 model=res_high_po spiceprefix=X mult=9}
C {lab_pin.sym} 0 1230 0 0 {name=l107 lab=top}
C {lab_pin.sym} 0 1290 0 1 {name=l108 lab=outn}
C {lab_pin.sym} -20 1260 0 0 {name=l109 lab=vss}
T {nine units in parallel, 2.24 kOhm a side with RCN, a copy of RLP} 40 1210 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 420 1260 0 0 {name=RCP W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1230 0 0 {name=l110 lab=outp}
C {lab_pin.sym} 420 1290 0 1 {name=l111 lab=mid}
C {lab_pin.sym} 400 1260 0 0 {name=l112 lab=vss}
T {common-mode sense, one chain unit} 460 1210 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 840 1260 0 0 {name=RCN W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1230 0 0 {name=l113 lab=outn}
C {lab_pin.sym} 840 1290 0 1 {name=l114 lab=mid}
C {lab_pin.sym} 820 1260 0 0 {name=l115 lab=vss}
T {common-mode sense, one chain unit} 880 1210 0 0 0.18 0.18 {}
C {capa.sym} 1260 1260 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1260 1230 0 0 {name=l116 lab=outp}
C {lab_pin.sym} 1260 1290 0 1 {name=l117 lab=vss}
T {wire load estimate, 5f} 1300 1210 0 0 0.18 0.18 {}
C {capa.sym} 1680 1260 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1680 1230 0 0 {name=l118 lab=outn}
C {lab_pin.sym} 1680 1290 0 1 {name=l119 lab=vss}
T {wire load estimate, 5f} 1720 1210 0 0 0.18 0.18 {}
C {capa.sym} 2100 1260 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2100 1230 0 0 {name=l120 lab=top}
C {lab_pin.sym} 2100 1290 0 1 {name=l121 lab=vss}
T {wire load estimate, 5f} 2140 1210 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1260 0 0 {name=COP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 1230 0 0 {name=l122 lab=outp}
C {lab_pin.sym} 2520 1290 0 1 {name=l123 lab=vss}
T {1 pF, holds the output through kickback} 2560 1210 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 1260 0 0 {name=CON model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 1230 0 0 {name=l124 lab=outn}
C {lab_pin.sym} 2940 1290 0 1 {name=l125 lab=vss}
T {1 pF, holds the output through kickback} 2980 1210 0 0 0.18 0.18 {}
T {steering: bit k steers 2^k units to outn when its offset-binary bit is set} 0 1430 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MS0 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l126 lab=t0}
C {lab_pin.sym} -20 1560 0 0 {name=l127 lab=nb}
C {lab_pin.sym} 20 1590 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l129 lab=vss}
T {1 sink unit} 40 1510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1560 0 0 {name=MW0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l130 lab=outn}
C {lab_pin.sym} 400 1560 0 0 {name=l131 lab=b[0]}
C {lab_pin.sym} 440 1590 0 1 {name=l132 lab=t0}
C {lab_pin.sym} 440 1560 0 1 {name=l133 lab=vss}
T {switch, scaled with the current} 460 1510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1560 0 0 {name=MV0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l134 lab=outp}
C {lab_pin.sym} 820 1560 0 0 {name=l135 lab=bb0}
C {lab_pin.sym} 860 1590 0 1 {name=l136 lab=t0}
C {lab_pin.sym} 860 1560 0 1 {name=l137 lab=vss}
T {switch, scaled with the current} 880 1510 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1560 0 0 {name=MI0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 1 {name=l138 lab=bb0}
C {lab_pin.sym} 1240 1560 0 0 {name=l139 lab=b[0]}
C {lab_pin.sym} 1280 1530 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1280 1560 0 1 {name=l141 lab=vdd}
T {bit inverter} 1300 1510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1560 0 0 {name=MJ0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l142 lab=bb0}
C {lab_pin.sym} 1660 1560 0 0 {name=l143 lab=b[0]}
C {lab_pin.sym} 1700 1590 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1700 1560 0 1 {name=l145 lab=vss}
T {bit inverter} 1720 1510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1560 0 0 {name=MS1 L=4 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l146 lab=t1}
C {lab_pin.sym} 2080 1560 0 0 {name=l147 lab=nb}
C {lab_pin.sym} 2120 1590 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 2120 1560 0 1 {name=l149 lab=vss}
T {2 sink units} 2140 1510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1560 0 0 {name=MW1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1530 0 1 {name=l150 lab=outn}
C {lab_pin.sym} 2500 1560 0 0 {name=l151 lab=b[1]}
C {lab_pin.sym} 2540 1590 0 1 {name=l152 lab=t1}
C {lab_pin.sym} 2540 1560 0 1 {name=l153 lab=vss}
T {switch, scaled with the current} 2560 1510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1560 0 0 {name=MV1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1530 0 1 {name=l154 lab=outp}
C {lab_pin.sym} 2920 1560 0 0 {name=l155 lab=bb1}
C {lab_pin.sym} 2960 1590 0 1 {name=l156 lab=t1}
C {lab_pin.sym} 2960 1560 0 1 {name=l157 lab=vss}
T {switch, scaled with the current} 2980 1510 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1860 0 0 {name=MI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l158 lab=bb1}
C {lab_pin.sym} -20 1860 0 0 {name=l159 lab=b[1]}
C {lab_pin.sym} 20 1830 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 20 1860 0 1 {name=l161 lab=vdd}
T {bit inverter} 40 1810 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1860 0 0 {name=MJ1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1830 0 1 {name=l162 lab=bb1}
C {lab_pin.sym} 400 1860 0 0 {name=l163 lab=b[1]}
C {lab_pin.sym} 440 1890 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 440 1860 0 1 {name=l165 lab=vss}
T {bit inverter} 460 1810 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1860 0 0 {name=MS2 L=4 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1830 0 1 {name=l166 lab=t2}
C {lab_pin.sym} 820 1860 0 0 {name=l167 lab=nb}
C {lab_pin.sym} 860 1890 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 860 1860 0 1 {name=l169 lab=vss}
T {4 sink units} 880 1810 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1860 0 0 {name=MW2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1830 0 1 {name=l170 lab=outn}
C {lab_pin.sym} 1240 1860 0 0 {name=l171 lab=b[2]}
C {lab_pin.sym} 1280 1890 0 1 {name=l172 lab=t2}
C {lab_pin.sym} 1280 1860 0 1 {name=l173 lab=vss}
T {switch, scaled with the current} 1300 1810 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1860 0 0 {name=MV2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1830 0 1 {name=l174 lab=outp}
C {lab_pin.sym} 1660 1860 0 0 {name=l175 lab=bb2}
C {lab_pin.sym} 1700 1890 0 1 {name=l176 lab=t2}
C {lab_pin.sym} 1700 1860 0 1 {name=l177 lab=vss}
T {switch, scaled with the current} 1720 1810 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1860 0 0 {name=MI2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 1 {name=l178 lab=bb2}
C {lab_pin.sym} 2080 1860 0 0 {name=l179 lab=b[2]}
C {lab_pin.sym} 2120 1830 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 2120 1860 0 1 {name=l181 lab=vdd}
T {bit inverter} 2140 1810 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1860 0 0 {name=MJ2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1830 0 1 {name=l182 lab=bb2}
C {lab_pin.sym} 2500 1860 0 0 {name=l183 lab=b[2]}
C {lab_pin.sym} 2540 1890 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 2540 1860 0 1 {name=l185 lab=vss}
T {bit inverter} 2560 1810 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1860 0 0 {name=MS3 L=4 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1830 0 1 {name=l186 lab=t3}
C {lab_pin.sym} 2920 1860 0 0 {name=l187 lab=nb}
C {lab_pin.sym} 2960 1890 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 2960 1860 0 1 {name=l189 lab=vss}
T {8 sink units} 2980 1810 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=MW3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l190 lab=outn}
C {lab_pin.sym} -20 2160 0 0 {name=l191 lab=b[3]}
C {lab_pin.sym} 20 2190 0 1 {name=l192 lab=t3}
C {lab_pin.sym} 20 2160 0 1 {name=l193 lab=vss}
T {switch, scaled with the current} 40 2110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2160 0 0 {name=MV3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2130 0 1 {name=l194 lab=outp}
C {lab_pin.sym} 400 2160 0 0 {name=l195 lab=bb3}
C {lab_pin.sym} 440 2190 0 1 {name=l196 lab=t3}
C {lab_pin.sym} 440 2160 0 1 {name=l197 lab=vss}
T {switch, scaled with the current} 460 2110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2160 0 0 {name=MI3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2190 0 1 {name=l198 lab=bb3}
C {lab_pin.sym} 820 2160 0 0 {name=l199 lab=b[3]}
C {lab_pin.sym} 860 2130 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 860 2160 0 1 {name=l201 lab=vdd}
T {bit inverter} 880 2110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2160 0 0 {name=MJ3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2130 0 1 {name=l202 lab=bb3}
C {lab_pin.sym} 1240 2160 0 0 {name=l203 lab=b[3]}
C {lab_pin.sym} 1280 2190 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 1280 2160 0 1 {name=l205 lab=vss}
T {bit inverter} 1300 2110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2160 0 0 {name=MS4 L=4 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2130 0 1 {name=l206 lab=t4}
C {lab_pin.sym} 1660 2160 0 0 {name=l207 lab=nb}
C {lab_pin.sym} 1700 2190 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 1700 2160 0 1 {name=l209 lab=vss}
T {16 sink units} 1720 2110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2160 0 0 {name=MW4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2130 0 1 {name=l210 lab=outn}
C {lab_pin.sym} 2080 2160 0 0 {name=l211 lab=b[4]}
C {lab_pin.sym} 2120 2190 0 1 {name=l212 lab=t4}
C {lab_pin.sym} 2120 2160 0 1 {name=l213 lab=vss}
T {switch, scaled with the current} 2140 2110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2160 0 0 {name=MV4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 2130 0 1 {name=l214 lab=outp}
C {lab_pin.sym} 2500 2160 0 0 {name=l215 lab=bb4}
C {lab_pin.sym} 2540 2190 0 1 {name=l216 lab=t4}
C {lab_pin.sym} 2540 2160 0 1 {name=l217 lab=vss}
T {switch, scaled with the current} 2560 2110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 2160 0 0 {name=MI4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 2190 0 1 {name=l218 lab=bb4}
C {lab_pin.sym} 2920 2160 0 0 {name=l219 lab=b[4]}
C {lab_pin.sym} 2960 2130 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 2960 2160 0 1 {name=l221 lab=vdd}
T {bit inverter} 2980 2110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2460 0 0 {name=MJ4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l222 lab=bb4}
C {lab_pin.sym} -20 2460 0 0 {name=l223 lab=b[4]}
C {lab_pin.sym} 20 2490 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 20 2460 0 1 {name=l225 lab=vss}
T {bit inverter} 40 2410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2460 0 0 {name=MS5 L=4 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2430 0 1 {name=l226 lab=t5}
C {lab_pin.sym} 400 2460 0 0 {name=l227 lab=nb}
C {lab_pin.sym} 440 2490 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 440 2460 0 1 {name=l229 lab=vss}
T {32 sink units} 460 2410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2460 0 0 {name=MW5 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2430 0 1 {name=l230 lab=outn}
C {lab_pin.sym} 820 2460 0 0 {name=l231 lab=bb5}
C {lab_pin.sym} 860 2490 0 1 {name=l232 lab=t5}
C {lab_pin.sym} 860 2460 0 1 {name=l233 lab=vss}
T {switch, scaled with the current} 880 2410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2460 0 0 {name=MV5 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2430 0 1 {name=l234 lab=outp}
C {lab_pin.sym} 1240 2460 0 0 {name=l235 lab=b[5]}
C {lab_pin.sym} 1280 2490 0 1 {name=l236 lab=t5}
C {lab_pin.sym} 1280 2460 0 1 {name=l237 lab=vss}
T {switch, scaled with the current} 1300 2410 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2460 0 0 {name=MI5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2490 0 1 {name=l238 lab=bb5}
C {lab_pin.sym} 1660 2460 0 0 {name=l239 lab=b[5]}
C {lab_pin.sym} 1700 2430 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 1700 2460 0 1 {name=l241 lab=vdd}
T {bit inverter} 1720 2410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2460 0 0 {name=MJ5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2430 0 1 {name=l242 lab=bb5}
C {lab_pin.sym} 2080 2460 0 0 {name=l243 lab=b[5]}
C {lab_pin.sym} 2120 2490 0 1 {name=l244 lab=vss}
C {lab_pin.sym} 2120 2460 0 1 {name=l245 lab=vss}
T {bit inverter} 2140 2410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2460 0 0 {name=MSF L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 2430 0 1 {name=l246 lab=tf}
C {lab_pin.sym} 2500 2460 0 0 {name=l247 lab=nb}
C {lab_pin.sym} 2540 2490 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 2540 2460 0 1 {name=l249 lab=vss}
T {one unit always on outp, so code 0 is zero} 2560 2410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2460 0 0 {name=MWF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 2430 0 1 {name=l250 lab=outp}
C {lab_pin.sym} 2920 2460 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 2960 2490 0 1 {name=l252 lab=tf}
C {lab_pin.sym} 2960 2460 0 1 {name=l253 lab=vss}
T {matches a steering switch} 2980 2410 0 0 0.18 0.18 {}
