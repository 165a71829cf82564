v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim DAC: sign-magnitude: each bit steered to the sign pair or back to the top of the loads} 0 -360 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=b[5:0]}
C {opin.sym} -300 -160 0 0 {name=p2 lab=outp}
C {opin.sym} -300 -120 0 0 {name=p3 lab=outn}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=vbn}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
T {local bias, 0.525 uA unit} 0 -70 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MB1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {smallest vbn mirror, 5.25 uA} 40 10 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pbias}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 60 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pfet diode, L as the mirrors} 460 10 0 0 0.18 0.18 {}
C {lab_pin.sym} 440 90 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 400 60 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 60 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 60 0 0 {name=MB3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {5.25 uA to the unit diode} 880 10 0 0 0.18 0.18 {}
C {lab_pin.sym} 860 90 0 1 {name=l9 lab=vunit}
C {lab_pin.sym} 820 60 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 60 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 60 0 0 {name=MB4 L=1 W=0.42 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ten units share 5.25 uA, so one unit is 0.525 uA} 1300 10 0 0 0.18 0.18 {}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=vunit}
C {lab_pin.sym} 1240 60 0 0 {name=l14 lab=vunit}
C {lab_pin.sym} 1280 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 60 0 1 {name=l16 lab=vss}
T {common-mode servo} 0 230 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MT L=1 W=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {52.5 uA feeds the loads, divider and MR} 40 310 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 390 0 1 {name=l17 lab=top}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 360 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 360 0 0 {name=MR L=1 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica of the vbn diode at its current density} 460 310 0 0 0.18 0.18 {}
C {lab_pin.sym} 440 330 0 1 {name=l21 lab=top}
C {lab_pin.sym} 400 360 0 0 {name=l22 lab=sense}
C {lab_pin.sym} 440 390 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 440 360 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 360 0 0 {name=RL1 L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {load, sets 5.2 mV a code} 880 310 0 0 0.18 0.18 {}
C {lab_pin.sym} 840 330 0 1 {name=l25 lab=top}
C {lab_pin.sym} 840 390 0 1 {name=l26 lab=outp}
C {lab_pin.sym} 820 360 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 360 0 0 {name=RL2 L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {load, sets 5.2 mV a code} 1300 310 0 0 0.18 0.18 {}
C {lab_pin.sym} 1260 330 0 1 {name=l28 lab=top}
C {lab_pin.sym} 1260 390 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1240 360 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 360 0 0 {name=RS1 L=171.0 model=res_high_po_0p35 spiceprefix=X mult=1}
T {common-mode sense, far above the load} 1720 310 0 0 0.18 0.18 {}
C {lab_pin.sym} 1680 330 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 1680 390 0 1 {name=l32 lab=sense}
C {lab_pin.sym} 1660 360 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 360 0 0 {name=RS2 L=171.0 model=res_high_po_0p35 spiceprefix=X mult=1}
T {common-mode sense, far above the load} 2140 310 0 0 0.18 0.18 {}
C {lab_pin.sym} 2100 330 0 1 {name=l34 lab=outn}
C {lab_pin.sym} 2100 390 0 1 {name=l35 lab=sense}
C {lab_pin.sym} 2080 360 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 360 0 0 {name=RG L=172.0 model=res_high_po_0p35 spiceprefix=X mult=1}
T {divider ratio puts the outputs at 1.44 vgs} 2560 310 0 0 0.18 0.18 {}
C {lab_pin.sym} 2520 330 0 1 {name=l37 lab=sense}
C {lab_pin.sym} 2520 390 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2500 360 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 360 0 0 {name=CT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {dominant pole of the servo, 0.8 pF} 2980 310 0 0 0.18 0.18 {}
C {lab_pin.sym} 2940 330 0 1 {name=l40 lab=top}
C {lab_pin.sym} 2940 390 0 1 {name=l41 lab=vss}
C {capa.sym} 0 660 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load estimate"}
T {wire load estimate, 5f} 40 610 0 0 0.18 0.18 {}
C {lab_pin.sym} 0 630 0 1 {name=l42 lab=outp}
C {lab_pin.sym} 0 690 0 1 {name=l43 lab=vss}
C {capa.sym} 420 660 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load estimate"}
T {wire load estimate, 5f} 460 610 0 0 0.18 0.18 {}
C {lab_pin.sym} 420 630 0 1 {name=l44 lab=outn}
C {lab_pin.sym} 420 690 0 1 {name=l45 lab=vss}
C {capa.sym} 840 660 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire load estimate"}
T {wire load estimate, 3f} 880 610 0 0 0.18 0.18 {}
C {lab_pin.sym} 840 630 0 1 {name=l46 lab=top}
C {lab_pin.sym} 840 690 0 1 {name=l47 lab=vss}
T {sign inverter} 0 830 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPI5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 40 910 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 990 0 1 {name=l48 lab=nb5}
C {lab_pin.sym} -20 960 0 0 {name=l49 lab=b[5]}
C {lab_pin.sym} 20 930 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 960 0 0 {name=MNI5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 460 910 0 0 0.18 0.18 {}
C {lab_pin.sym} 440 930 0 1 {name=l52 lab=nb5}
C {lab_pin.sym} 400 960 0 0 {name=l53 lab=b[5]}
C {lab_pin.sym} 440 990 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 440 960 0 1 {name=l55 lab=vss}
T {sign pair: every bit that is on sinks through x from one output} 0 1130 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=SP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {negative code: sinks from outp; W 1 carries 62 units, 32.5 uA} 40 1210 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 1230 0 1 {name=l1001 lab=outp}
C {lab_pin.sym} -20 1260 0 0 {name=l1002 lab=b[5]}
C {lab_pin.sym} 20 1290 0 1 {name=l1003 lab=x}
C {lab_pin.sym} 20 1260 0 1 {name=l1004 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1260 0 0 {name=SN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {positive code: sinks from outn, a copy of SP} 460 1210 0 0 0.18 0.18 {}
C {lab_pin.sym} 440 1230 0 1 {name=l1005 lab=outn}
C {lab_pin.sym} 400 1260 0 0 {name=l1006 lab=nb5}
C {lab_pin.sym} 440 1290 0 1 {name=l1007 lab=x}
C {lab_pin.sym} 440 1260 0 1 {name=l1008 lab=vss}
T {bit 0: 2 units, to x when set, else to top} 0 1430 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MH0 L=1 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 unit mirrors of MB4, the bit weight} 40 1510 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 1530 0 1 {name=l1009 lab=s0}
C {lab_pin.sym} -20 1560 0 0 {name=l1010 lab=vunit}
C {lab_pin.sym} 20 1590 0 1 {name=l1011 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l1012 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1560 0 0 {name=SO0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit set: joins the sign pair, acts as a cascode} 460 1510 0 0 0.18 0.18 {}
C {lab_pin.sym} 440 1530 0 1 {name=l1013 lab=x}
C {lab_pin.sym} 400 1560 0 0 {name=l1014 lab=b[0]}
C {lab_pin.sym} 440 1590 0 1 {name=l1015 lab=s0}
C {lab_pin.sym} 440 1560 0 1 {name=l1016 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1560 0 0 {name=SD0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit clear: sunk from top, so MR carries the same current at every code} 880 1510 0 0 0.18 0.18 {}
C {lab_pin.sym} 860 1530 0 1 {name=l1017 lab=top}
C {lab_pin.sym} 820 1560 0 0 {name=l1018 lab=nb0}
C {lab_pin.sym} 860 1590 0 1 {name=l1019 lab=s0}
C {lab_pin.sym} 860 1560 0 1 {name=l1020 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1560 0 0 {name=PI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 1300 1510 0 0 0.18 0.18 {}
C {lab_pin.sym} 1280 1530 0 1 {name=l1021 lab=vdd}
C {lab_pin.sym} 1240 1560 0 0 {name=l1022 lab=b[0]}
C {lab_pin.sym} 1280 1590 0 1 {name=l1023 lab=nb0}
C {lab_pin.sym} 1280 1560 0 1 {name=l1024 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1560 0 0 {name=NI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 1720 1510 0 0 0.18 0.18 {}
C {lab_pin.sym} 1700 1530 0 1 {name=l1025 lab=nb0}
C {lab_pin.sym} 1660 1560 0 0 {name=l1026 lab=b[0]}
C {lab_pin.sym} 1700 1590 0 1 {name=l1027 lab=vss}
C {lab_pin.sym} 1700 1560 0 1 {name=l1028 lab=vss}
T {bit 1: 4 units, to x when set, else to top} 0 1730 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1860 0 0 {name=MH1 L=1 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 unit mirrors of MB4, the bit weight} 40 1810 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 1830 0 1 {name=l1029 lab=s1}
C {lab_pin.sym} -20 1860 0 0 {name=l1030 lab=vunit}
C {lab_pin.sym} 20 1890 0 1 {name=l1031 lab=vss}
C {lab_pin.sym} 20 1860 0 1 {name=l1032 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1860 0 0 {name=SO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit set: joins the sign pair, acts as a cascode} 460 1810 0 0 0.18 0.18 {}
C {lab_pin.sym} 440 1830 0 1 {name=l1033 lab=x}
C {lab_pin.sym} 400 1860 0 0 {name=l1034 lab=b[1]}
C {lab_pin.sym} 440 1890 0 1 {name=l1035 lab=s1}
C {lab_pin.sym} 440 1860 0 1 {name=l1036 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1860 0 0 {name=SD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit clear: sunk from top, so MR carries the same current at every code} 880 1810 0 0 0.18 0.18 {}
C {lab_pin.sym} 860 1830 0 1 {name=l1037 lab=top}
C {lab_pin.sym} 820 1860 0 0 {name=l1038 lab=nb1}
C {lab_pin.sym} 860 1890 0 1 {name=l1039 lab=s1}
C {lab_pin.sym} 860 1860 0 1 {name=l1040 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1860 0 0 {name=PI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 1300 1810 0 0 0.18 0.18 {}
C {lab_pin.sym} 1280 1830 0 1 {name=l1041 lab=vdd}
C {lab_pin.sym} 1240 1860 0 0 {name=l1042 lab=b[1]}
C {lab_pin.sym} 1280 1890 0 1 {name=l1043 lab=nb1}
C {lab_pin.sym} 1280 1860 0 1 {name=l1044 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1860 0 0 {name=NI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 1720 1810 0 0 0.18 0.18 {}
C {lab_pin.sym} 1700 1830 0 1 {name=l1045 lab=nb1}
C {lab_pin.sym} 1660 1860 0 0 {name=l1046 lab=b[1]}
C {lab_pin.sym} 1700 1890 0 1 {name=l1047 lab=vss}
C {lab_pin.sym} 1700 1860 0 1 {name=l1048 lab=vss}
T {bit 2: 8 units, to x when set, else to top} 0 2030 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=MH2 L=1 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 unit mirrors of MB4, the bit weight} 40 2110 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 2130 0 1 {name=l1049 lab=s2}
C {lab_pin.sym} -20 2160 0 0 {name=l1050 lab=vunit}
C {lab_pin.sym} 20 2190 0 1 {name=l1051 lab=vss}
C {lab_pin.sym} 20 2160 0 1 {name=l1052 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 2160 0 0 {name=SO2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit set: joins the sign pair, acts as a cascode} 460 2110 0 0 0.18 0.18 {}
C {lab_pin.sym} 440 2130 0 1 {name=l1053 lab=x}
C {lab_pin.sym} 400 2160 0 0 {name=l1054 lab=b[2]}
C {lab_pin.sym} 440 2190 0 1 {name=l1055 lab=s2}
C {lab_pin.sym} 440 2160 0 1 {name=l1056 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 2160 0 0 {name=SD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit clear: sunk from top, so MR carries the same current at every code} 880 2110 0 0 0.18 0.18 {}
C {lab_pin.sym} 860 2130 0 1 {name=l1057 lab=top}
C {lab_pin.sym} 820 2160 0 0 {name=l1058 lab=nb2}
C {lab_pin.sym} 860 2190 0 1 {name=l1059 lab=s2}
C {lab_pin.sym} 860 2160 0 1 {name=l1060 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2160 0 0 {name=PI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 1300 2110 0 0 0.18 0.18 {}
C {lab_pin.sym} 1280 2130 0 1 {name=l1061 lab=vdd}
C {lab_pin.sym} 1240 2160 0 0 {name=l1062 lab=b[2]}
C {lab_pin.sym} 1280 2190 0 1 {name=l1063 lab=nb2}
C {lab_pin.sym} 1280 2160 0 1 {name=l1064 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2160 0 0 {name=NI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 1720 2110 0 0 0.18 0.18 {}
C {lab_pin.sym} 1700 2130 0 1 {name=l1065 lab=nb2}
C {lab_pin.sym} 1660 2160 0 0 {name=l1066 lab=b[2]}
C {lab_pin.sym} 1700 2190 0 1 {name=l1067 lab=vss}
C {lab_pin.sym} 1700 2160 0 1 {name=l1068 lab=vss}
T {bit 3: 16 units, to x when set, else to top} 0 2330 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2460 0 0 {name=MH3 L=1 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16 unit mirrors of MB4, the bit weight} 40 2410 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 2430 0 1 {name=l1069 lab=s3}
C {lab_pin.sym} -20 2460 0 0 {name=l1070 lab=vunit}
C {lab_pin.sym} 20 2490 0 1 {name=l1071 lab=vss}
C {lab_pin.sym} 20 2460 0 1 {name=l1072 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 2460 0 0 {name=SO3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit set: joins the sign pair, acts as a cascode} 460 2410 0 0 0.18 0.18 {}
C {lab_pin.sym} 440 2430 0 1 {name=l1073 lab=x}
C {lab_pin.sym} 400 2460 0 0 {name=l1074 lab=b[3]}
C {lab_pin.sym} 440 2490 0 1 {name=l1075 lab=s3}
C {lab_pin.sym} 440 2460 0 1 {name=l1076 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 2460 0 0 {name=SD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit clear: sunk from top, so MR carries the same current at every code} 880 2410 0 0 0.18 0.18 {}
C {lab_pin.sym} 860 2430 0 1 {name=l1077 lab=top}
C {lab_pin.sym} 820 2460 0 0 {name=l1078 lab=nb3}
C {lab_pin.sym} 860 2490 0 1 {name=l1079 lab=s3}
C {lab_pin.sym} 860 2460 0 1 {name=l1080 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2460 0 0 {name=PI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 1300 2410 0 0 0.18 0.18 {}
C {lab_pin.sym} 1280 2430 0 1 {name=l1081 lab=vdd}
C {lab_pin.sym} 1240 2460 0 0 {name=l1082 lab=b[3]}
C {lab_pin.sym} 1280 2490 0 1 {name=l1083 lab=nb3}
C {lab_pin.sym} 1280 2460 0 1 {name=l1084 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2460 0 0 {name=NI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 1720 2410 0 0 0.18 0.18 {}
C {lab_pin.sym} 1700 2430 0 1 {name=l1085 lab=nb3}
C {lab_pin.sym} 1660 2460 0 0 {name=l1086 lab=b[3]}
C {lab_pin.sym} 1700 2490 0 1 {name=l1087 lab=vss}
C {lab_pin.sym} 1700 2460 0 1 {name=l1088 lab=vss}
T {bit 4: 32 units, to x when set, else to top} 0 2630 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2760 0 0 {name=MH4 L=1 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {32 unit mirrors of MB4, the bit weight} 40 2710 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 2730 0 1 {name=l1089 lab=s4}
C {lab_pin.sym} -20 2760 0 0 {name=l1090 lab=vunit}
C {lab_pin.sym} 20 2790 0 1 {name=l1091 lab=vss}
C {lab_pin.sym} 20 2760 0 1 {name=l1092 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 2760 0 0 {name=SO4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit set: joins the sign pair, acts as a cascode} 460 2710 0 0 0.18 0.18 {}
C {lab_pin.sym} 440 2730 0 1 {name=l1093 lab=x}
C {lab_pin.sym} 400 2760 0 0 {name=l1094 lab=b[4]}
C {lab_pin.sym} 440 2790 0 1 {name=l1095 lab=s4}
C {lab_pin.sym} 440 2760 0 1 {name=l1096 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 2760 0 0 {name=SD4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit clear: sunk from top, so MR carries the same current at every code} 880 2710 0 0 0.18 0.18 {}
C {lab_pin.sym} 860 2730 0 1 {name=l1097 lab=top}
C {lab_pin.sym} 820 2760 0 0 {name=l1098 lab=nb4}
C {lab_pin.sym} 860 2790 0 1 {name=l1099 lab=s4}
C {lab_pin.sym} 860 2760 0 1 {name=l1100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2760 0 0 {name=PI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 1300 2710 0 0 0.18 0.18 {}
C {lab_pin.sym} 1280 2730 0 1 {name=l1101 lab=vdd}
C {lab_pin.sym} 1240 2760 0 0 {name=l1102 lab=b[4]}
C {lab_pin.sym} 1280 2790 0 1 {name=l1103 lab=nb4}
C {lab_pin.sym} 1280 2760 0 1 {name=l1104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2760 0 0 {name=NI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 1720 2710 0 0 0.18 0.18 {}
C {lab_pin.sym} 1700 2730 0 1 {name=l1105 lab=nb4}
C {lab_pin.sym} 1660 2760 0 0 {name=l1106 lab=b[4]}
C {lab_pin.sym} 1700 2790 0 1 {name=l1107 lab=vss}
C {lab_pin.sym} 1700 2760 0 1 {name=l1108 lab=vss}
