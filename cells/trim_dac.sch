v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim DAC: sign-magnitude: each bit steered to the sign pair or back to the top of the loads} -300 -760 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=b[5:0]}
C {opin.sym} 6460 -50 0 0 {name=p2 lab=outp}
C {opin.sym} 6460 -10 0 0 {name=p3 lab=outn}
C {ipin.sym} -300 200 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 140 0 0 {name=p7 lab=vref}
C {iopin.sym} -300 -440 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 320 0 1 {name=p6 lab=vss}
N -300 -440 120 -440 {}
N 120 -440 320 -440 {}
N 320 -440 520 -440 {}
N 520 -440 920 -440 {}
N 920 -440 1620 -440 {}
N 1620 -440 2320 -440 {}
N 2320 -440 3020 -440 {}
N 3020 -440 3720 -440 {}
N 3720 -440 4420 -440 {}
N -300 320 120 320 {}
N 120 320 320 320 {}
N 320 320 920 320 {}
N 920 320 1100 320 {}
N 1100 320 1620 320 {}
N 1620 320 1800 320 {}
N 1800 320 2320 320 {}
N 2320 320 2500 320 {}
N 2500 320 3020 320 {}
N 3020 320 3200 320 {}
N 3200 320 3720 320 {}
N 3720 320 3900 320 {}
N 3900 320 4420 320 {}
N 4420 320 5440 320 {}
N 5440 320 5740 320 {}
N 5740 320 5920 320 {}
N 5920 320 6040 320 {}
N 6040 320 6160 320 {}
N 6160 320 6280 320 {}
T {local bias, 0.525 uA unit} 0 -600 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MB1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {smallest vbn mirror, 5.25 uA} 140 250 0 0 0.18 0.18 {}
N -300 200 80 200 {}
N 120 -280 120 170 {}
N 120 200 120 230 {}
N 120 230 120 320 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -340 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pfet diode, L as the mirrors} 140 -420 0 0 0.18 0.18 {}
N 120 -440 120 -370 {}
N 120 -340 120 -370 {}
N 120 -310 120 -280 {}
N 120 -280 60 -280 {}
N 60 -280 60 -340 {}
N 60 -340 80 -340 {}
C {lab_wire.sym} 60 -280 0 0 {name=l1 lab=pbias}
N 120 -280 260 -280 {}
N 260 -280 260 -340 {}
N 260 -340 280 -340 {}
N 260 -280 460 -280 {}
N 460 -280 460 -340 {}
N 460 -340 480 -340 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=MB3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {5.25 uA to the unit diode} 340 -420 0 0 0.18 0.18 {}
N 320 -440 320 -370 {}
N 320 -340 320 -370 {}
N 320 -310 320 120 {}
N 320 120 320 170 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MB4 L=1 W=0.42 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ten units share 5.25 uA, so one unit is 0.525 uA} 340 250 0 0 0.18 0.18 {}
N 320 120 260 120 {}
N 260 120 260 200 {}
N 260 200 280 200 {}
N 320 200 320 230 {}
N 320 230 320 320 {}
C {lab_wire.sym} 260 120 0 0 {name=l2 lab=vunit}
N 320 120 1020 120 {}
N 1020 120 1720 120 {}
N 1720 120 2420 120 {}
N 2420 120 3120 120 {}
N 3120 120 3820 120 {}
T {common-mode servo} 5240 -600 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -340 0 0 {name=MT L=1 W=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {52.5 uA feeds the loads, divider and MR} 540 -420 0 0 0.18 0.18 {}
N 520 -440 520 -370 {}
N 520 -340 520 -370 {}
N 520 -310 520 -160 {}
C {lab_wire.sym} 520 -160 0 0 {name=l3 lab=top}
N 520 -160 1340 -160 {}
N 1340 -160 2040 -160 {}
N 2040 -160 2740 -160 {}
N 2740 -160 3440 -160 {}
N 3440 -160 4140 -160 {}
N 4140 -160 4720 -160 {}
N 4720 -160 5040 -160 {}
N 5040 -160 5740 -160 {}
N 5740 -160 5920 -160 {}
N 5920 -160 6040 -160 {}
C {sky130_fd_pr/nfet_01v8.sym} 5720 220 0 0 {name=MR L=1 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {shunt, gate from the
error amplifier} 5760 140 0 0 0.18 0.18 {}
N 5680 220 5700 220 {}
N 5740 -160 5740 190 {}
N 5740 220 5740 250 {}
N 5740 250 5740 320 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4720 -100 0 0 {name=RL1 L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {load, sets 5.2 mV a code} 4620 -200 0 0 0.18 0.18 {}
C {lab_pin.sym} 4700 -100 0 0 {name=l4 lab=vss}
N 4720 -160 4720 -130 {}
N 4720 -70 4720 -50 {}
N 4720 -50 4720 10 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5040 -100 0 1 {name=RL2 L=4.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {load, sets 5.2 mV a code} 4960 -200 0 0 0.18 0.18 {}
C {lab_pin.sym} 5060 -100 0 1 {name=l5 lab=vss}
N 5040 -160 5040 -130 {}
N 5040 -70 5040 -10 {}
N 5040 -10 5040 10 {}
N 4720 -50 5280 -50 {}
N 5280 -50 6160 -50 {}
N 6160 -50 6460 -50 {}
N 5040 -10 5600 -10 {}
N 5600 -10 6280 -10 {}
N 6280 -10 6460 -10 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5280 60 0 0 {name=RS1 L=171.0 model=res_high_po_0p35 spiceprefix=X mult=1}
T {common-mode sense,
far above the load} 5100 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 5260 60 0 0 {name=l6 lab=vss}
N 5280 -50 5280 30 {}
N 5280 90 5280 120 {}
N 5280 120 5440 120 {}
C {lab_wire.sym} 5280 120 0 0 {name=l7 lab=sense}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 60 0 1 {name=RS2 L=171.0 model=res_high_po_0p35 spiceprefix=X mult=1}
T {common-mode sense,
far above the load} 5635 10 0 0 0.18 0.18 {}
C {lab_pin.sym} 5620 60 0 1 {name=l8 lab=vss}
N 5600 -10 5600 30 {}
N 5600 90 5600 120 {}
N 5600 120 5440 120 {}
N 5440 120 5440 150 {}
N 5440 150 5440 190 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5440 220 0 0 {name=RG L=1026.0 model=res_high_po_0p35 spiceprefix=X mult=1}
T {six sense units, so sense sits at 12/13 of the output level} 5460 265 0 0 0.18 0.18 {}
C {lab_pin.sym} 5420 220 0 0 {name=l9 lab=vss}
N 5440 250 5440 320 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5920 220 0 0 {name=CT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {dominant pole of
the servo, 0.8 pF} 5930 80 0 0 0.18 0.18 {}
N 5920 -160 5920 190 {}
N 5920 250 5920 320 {}
C {capa.sym} 6160 220 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load estimate"}
T {wire load
estimate, 5f} 6170 80 0 0 0.18 0.18 {}
N 6160 -50 6160 190 {}
N 6160 250 6160 320 {}
C {capa.sym} 6280 220 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load estimate"}
T {wire load
estimate, 5f} 6290 80 0 0 0.18 0.18 {}
N 6280 -10 6280 190 {}
N 6280 250 6280 320 {}
C {capa.sym} 6040 220 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire load estimate"}
T {wire load
estimate, 3f} 6050 80 0 0 0.18 0.18 {}
N 6040 -160 6040 190 {}
N 6040 250 6040 320 {}
T {sign inverter} 4340 -600 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -340 0 0 {name=MPI5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 4440 -420 0 0 0.18 0.18 {}
N 4420 -440 4420 -370 {}
N 4420 -340 4420 -370 {}
N 4420 -310 4420 -290 {}
N 4420 -290 4420 -270 {}
C {lab_pin.sym} 4360 -340 0 0 {name=l10 lab=b[5]}
N 4360 -340 4380 -340 {}
N 4360 -340 4360 -240 {}
N 4360 -240 4380 -240 {}
N 4360 -240 4360 40 {}
N 4360 40 4680 40 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -240 0 0 {name=MNI5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 4440 -205 0 0 0.18 0.18 {}
N 4420 -240 4420 -210 {}
N 4420 -210 4420 320 {}
N 4420 -290 5120 -290 {}
N 5120 -290 5120 40 {}
N 5120 40 5080 40 {}
C {lab_wire.sym} 5120 -290 0 0 {name=l11 lab=nb5}
T {sign pair: every bit that is on sinks through x from one output} 4600 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 40 0 0 {name=SP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {negative code: sinks from outp;
W 1 carries 62 units, 32.5 uA} 4620 140 0 0 0.18 0.18 {}
C {lab_pin.sym} 4720 40 0 1 {name=l12 lab=vss}
N 4720 70 4720 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 5060 40 0 1 {name=SN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {positive code: sinks from outn,
a copy of SP} 4980 140 0 0 0.18 0.18 {}
C {lab_pin.sym} 5040 40 0 0 {name=l13 lab=vss}
N 5040 70 5040 100 {}
N 4720 100 5040 100 {}
N 4600 100 4720 100 {}
N 4600 -120 4600 100 {}
N 3900 -120 4600 -120 {}
T {bit 0: 2 units, to x when set, else to top} 840 -600 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MH0 L=1 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 unit mirrors of MB4, the bit weight} 1140 250 0 0 0.18 0.18 {}
N 1020 120 1020 200 {}
N 1020 200 1060 200 {}
N 1100 200 1100 230 {}
N 1100 230 1100 320 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=SO0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit set: joins the sign pair,
acts as a cascode} 1115 -105 0 0 0.18 0.18 {}
C {lab_pin.sym} 1100 0 0 1 {name=l20 lab=vss}
N 1100 -30 1100 -120 {}
C {lab_wire.sym} 1100 -120 0 0 {name=l21 lab=x}
N 1100 -120 1800 -120 {}
N 1100 30 1100 60 {}
N 1100 60 1340 60 {}
N 1100 60 1100 170 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=SD0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit clear: sunk from top, so MR carries
the same current at every code} 1355 -105 0 0 0.18 0.18 {}
C {lab_pin.sym} 1340 0 0 1 {name=l22 lab=vss}
N 1340 -30 1340 -160 {}
N 1340 30 1340 60 {}
C {lab_wire.sym} 1340 60 0 0 {name=l23 lab=s0}
C {sky130_fd_pr/pfet_01v8.sym} 900 -340 0 0 {name=PI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 940 -420 0 0 0.18 0.18 {}
N 920 -440 920 -370 {}
N 920 -340 920 -370 {}
N 920 -310 920 -290 {}
N 920 -290 920 -270 {}
C {lab_pin.sym} 860 -340 0 0 {name=l24 lab=b[0]}
N 860 -340 880 -340 {}
N 860 -340 860 -240 {}
N 860 -240 880 -240 {}
N 860 -240 860 0 {}
N 860 0 1060 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=NI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 940 -205 0 0 0.18 0.18 {}
N 920 -240 920 -210 {}
N 920 -210 920 320 {}
N 920 -290 1280 -290 {}
N 1280 -290 1280 0 {}
N 1280 0 1300 0 {}
C {lab_wire.sym} 1280 -290 0 0 {name=l25 lab=nb0}
T {bit 1: 4 units, to x when set, else to top} 1540 -600 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 200 0 0 {name=MH1 L=1 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 unit mirrors of MB4, the bit weight} 1840 250 0 0 0.18 0.18 {}
N 1720 120 1720 200 {}
N 1720 200 1760 200 {}
N 1800 200 1800 230 {}
N 1800 230 1800 320 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 0 0 0 {name=SO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit set: joins the sign pair,
acts as a cascode} 1815 -105 0 0 0.18 0.18 {}
C {lab_pin.sym} 1800 0 0 1 {name=l30 lab=vss}
N 1800 -30 1800 -120 {}
N 1800 -120 2500 -120 {}
N 1800 30 1800 60 {}
N 1800 60 2040 60 {}
N 1800 60 1800 170 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 0 0 0 {name=SD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit clear: sunk from top, so MR carries
the same current at every code} 2055 -105 0 0 0.18 0.18 {}
C {lab_pin.sym} 2040 0 0 1 {name=l32 lab=vss}
N 2040 -30 2040 -160 {}
N 2040 30 2040 60 {}
C {lab_wire.sym} 2040 60 0 0 {name=l33 lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -340 0 0 {name=PI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 1640 -420 0 0 0.18 0.18 {}
N 1620 -440 1620 -370 {}
N 1620 -340 1620 -370 {}
N 1620 -310 1620 -290 {}
N 1620 -290 1620 -270 {}
C {lab_pin.sym} 1560 -340 0 0 {name=l34 lab=b[1]}
N 1560 -340 1580 -340 {}
N 1560 -340 1560 -240 {}
N 1560 -240 1580 -240 {}
N 1560 -240 1560 0 {}
N 1560 0 1760 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -240 0 0 {name=NI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 1640 -205 0 0 0.18 0.18 {}
N 1620 -240 1620 -210 {}
N 1620 -210 1620 320 {}
N 1620 -290 1980 -290 {}
N 1980 -290 1980 0 {}
N 1980 0 2000 0 {}
C {lab_wire.sym} 1980 -290 0 0 {name=l35 lab=nb1}
T {bit 2: 8 units, to x when set, else to top} 2240 -600 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 200 0 0 {name=MH2 L=1 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 unit mirrors of MB4, the bit weight} 2540 250 0 0 0.18 0.18 {}
N 2420 120 2420 200 {}
N 2420 200 2460 200 {}
N 2500 200 2500 230 {}
N 2500 230 2500 320 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 0 0 0 {name=SO2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit set: joins the sign pair,
acts as a cascode} 2515 -105 0 0 0.18 0.18 {}
C {lab_pin.sym} 2500 0 0 1 {name=l40 lab=vss}
N 2500 -30 2500 -120 {}
N 2500 -120 3200 -120 {}
N 2500 30 2500 60 {}
N 2500 60 2740 60 {}
N 2500 60 2500 170 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 0 0 0 {name=SD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit clear: sunk from top, so MR carries
the same current at every code} 2755 -105 0 0 0.18 0.18 {}
C {lab_pin.sym} 2740 0 0 1 {name=l42 lab=vss}
N 2740 -30 2740 -160 {}
N 2740 30 2740 60 {}
C {lab_wire.sym} 2740 60 0 0 {name=l43 lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -340 0 0 {name=PI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 2340 -420 0 0 0.18 0.18 {}
N 2320 -440 2320 -370 {}
N 2320 -340 2320 -370 {}
N 2320 -310 2320 -290 {}
N 2320 -290 2320 -270 {}
C {lab_pin.sym} 2260 -340 0 0 {name=l44 lab=b[2]}
N 2260 -340 2280 -340 {}
N 2260 -340 2260 -240 {}
N 2260 -240 2280 -240 {}
N 2260 -240 2260 0 {}
N 2260 0 2460 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -240 0 0 {name=NI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 2340 -205 0 0 0.18 0.18 {}
N 2320 -240 2320 -210 {}
N 2320 -210 2320 320 {}
N 2320 -290 2680 -290 {}
N 2680 -290 2680 0 {}
N 2680 0 2700 0 {}
C {lab_wire.sym} 2680 -290 0 0 {name=l45 lab=nb2}
T {bit 3: 16 units, to x when set, else to top} 2940 -600 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 200 0 0 {name=MH3 L=1 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16 unit mirrors of MB4, the bit weight} 3240 250 0 0 0.18 0.18 {}
N 3120 120 3120 200 {}
N 3120 200 3160 200 {}
N 3200 200 3200 230 {}
N 3200 230 3200 320 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 0 0 0 {name=SO3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit set: joins the sign pair,
acts as a cascode} 3215 -105 0 0 0.18 0.18 {}
C {lab_pin.sym} 3200 0 0 1 {name=l50 lab=vss}
N 3200 -30 3200 -120 {}
N 3200 -120 3900 -120 {}
N 3200 30 3200 60 {}
N 3200 60 3440 60 {}
N 3200 60 3200 170 {}
C {sky130_fd_pr/nfet_01v8.sym} 3420 0 0 0 {name=SD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit clear: sunk from top, so MR carries
the same current at every code} 3455 -105 0 0 0.18 0.18 {}
C {lab_pin.sym} 3440 0 0 1 {name=l52 lab=vss}
N 3440 -30 3440 -160 {}
N 3440 30 3440 60 {}
C {lab_wire.sym} 3440 60 0 0 {name=l53 lab=s3}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -340 0 0 {name=PI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 3040 -420 0 0 0.18 0.18 {}
N 3020 -440 3020 -370 {}
N 3020 -340 3020 -370 {}
N 3020 -310 3020 -290 {}
N 3020 -290 3020 -270 {}
C {lab_pin.sym} 2960 -340 0 0 {name=l54 lab=b[3]}
N 2960 -340 2980 -340 {}
N 2960 -340 2960 -240 {}
N 2960 -240 2980 -240 {}
N 2960 -240 2960 0 {}
N 2960 0 3160 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -240 0 0 {name=NI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 3040 -205 0 0 0.18 0.18 {}
N 3020 -240 3020 -210 {}
N 3020 -210 3020 320 {}
N 3020 -290 3380 -290 {}
N 3380 -290 3380 0 {}
N 3380 0 3400 0 {}
C {lab_wire.sym} 3380 -290 0 0 {name=l55 lab=nb3}
T {bit 4: 32 units, to x when set, else to top} 3640 -600 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 200 0 0 {name=MH4 L=1 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {32 unit mirrors of MB4, the bit weight} 3940 250 0 0 0.18 0.18 {}
N 3820 120 3820 200 {}
N 3820 200 3860 200 {}
N 3900 200 3900 230 {}
N 3900 230 3900 320 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 0 0 0 {name=SO4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit set: joins the sign pair,
acts as a cascode} 3915 -105 0 0 0.18 0.18 {}
C {lab_pin.sym} 3900 0 0 1 {name=l60 lab=vss}
N 3900 -30 3900 -120 {}
N 3900 30 3900 60 {}
N 3900 60 4140 60 {}
N 3900 60 3900 170 {}
C {sky130_fd_pr/nfet_01v8.sym} 4120 0 0 0 {name=SD4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit clear: sunk from top, so MR carries
the same current at every code} 4155 -105 0 0 0.18 0.18 {}
C {lab_pin.sym} 4140 0 0 1 {name=l62 lab=vss}
N 4140 -30 4140 -160 {}
N 4140 30 4140 60 {}
C {lab_wire.sym} 4140 60 0 0 {name=l63 lab=s4}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -340 0 0 {name=PI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static} 3740 -420 0 0 0.18 0.18 {}
N 3720 -440 3720 -370 {}
N 3720 -340 3720 -370 {}
N 3720 -310 3720 -290 {}
N 3720 -290 3720 -270 {}
C {lab_pin.sym} 3660 -340 0 0 {name=l64 lab=b[4]}
N 3660 -340 3680 -340 {}
N 3660 -340 3660 -240 {}
N 3660 -240 3680 -240 {}
N 3660 -240 3660 0 {}
N 3660 0 3860 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -240 0 0 {name=NI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static} 3740 -205 0 0 0.18 0.18 {}
N 3720 -240 3720 -210 {}
N 3720 -210 3720 320 {}
N 3720 -290 4080 -290 {}
N 4080 -290 4080 0 {}
N 4080 0 4100 0 {}
C {lab_wire.sym} 4080 -290 0 0 {name=l65 lab=nb4}
T {error amplifier: output level to 13/12 vref} 6620 -600 0 0 0.35 0.35 {}
C {lab_wire.sym} 5680 220 0 0 {name=l210 lab=ctl}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6720 -340 0 1 {name=MOC L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror load} 6560 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6880 -340 0 0 {name=MOD L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to MOC} 6920 -420 0 0 0.18 0.18 {}
N 6700 -440 6700 -370 {}
N 6700 -370 6700 -340 {}
N 6900 -440 6900 -370 {}
N 6900 -370 6900 -340 {}
N 6740 -340 6800 -340 {}
N 6800 -340 6860 -340 {}
N 6700 -310 6700 -250 {}
N 6700 -250 6800 -250 {}
N 6800 -250 6800 -340 {}
N 6700 -250 6700 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 6680 60 0 0 {name=MOA L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {error pair, long
for offset} 6520 120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 6920 60 0 1 {name=MOB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to MOA} 6960 120 0 0 0.18 0.18 {}
N 6640 60 6660 60 {}
C {lab_pin.sym} 6640 60 0 0 {name=l220 lab=sense}
N 6940 60 6960 60 {}
C {lab_pin.sym} 6960 60 0 1 {name=l230 lab=vref}
C {lab_pin.sym} 6700 60 0 1 {name=l240 lab=vss}
C {lab_pin.sym} 6900 60 0 0 {name=l250 lab=vss}
N 6900 -310 6900 -100 {}
N 6900 -100 6900 30 {}
C {lab_wire.sym} 6900 -100 0 0 {name=l260 lab=ctl}
N 6700 90 6700 140 {}
N 6700 140 6800 140 {}
N 6800 140 6900 140 {}
N 6900 90 6900 140 {}
N 6800 140 6800 190 {}
C {sky130_fd_pr/nfet_01v8.sym} 6780 220 0 0 {name=MOE L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {smallest vbn mirror,
5.25 uA tail} 6820 250 0 0 0.18 0.18 {}
C {lab_pin.sym} 6760 220 0 0 {name=l270 lab=vbn}
C {lab_pin.sym} 6800 220 0 1 {name=l280 lab=vss}
N 6800 250 6800 320 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7040 -70 0 0 {name=CM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {Miller compensation,
about 1 pF} 7060 -20 0 0 0.18 0.18 {}
N 6900 -100 7040 -100 {}
N 7040 -40 7040 0 {}
C {lab_pin.sym} 7040 0 0 1 {name=l290 lab=top}
N 4420 -440 6700 -440 {}
N 6700 -440 6900 -440 {}
N 6280 320 6800 320 {}
