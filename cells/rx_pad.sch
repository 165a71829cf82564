v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=pad}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=core}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1 model=diode_pw2nd_05v5 area=46 perim=50 spiceprefix=X}
C {lab_pin.sym} 0 30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l2 lab=pad}
T {pad to vss, 2 x 23 um, about 65 fF at 0 V} 50 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 L=0.5 W=140 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 380 30 0 1 {name=l12 lab=pad}
T {pad to vdd, the drain junction of an off pfet, 140 um, about 62 fF at 0 V.
The kit's p+/nwell diode carries a 0.6 nohm series resistance that stalls the transient.} 410 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m4.sym} 720 0 0 0 {name=R1 W=4 L=20 model=res_generic_m4 mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=pad}
C {lab_pin.sym} 720 30 0 1 {name=l6 lab=core}
T {metal 4 strap from pad to core, 0.25 ohm} 770 -70 0 0 0.2 0.2 {}
C {capa.sym} 1080 0 0 0 {name=C1 m=1 value=60f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1080 -30 0 0 {name=l7 lab=pad}
C {lab_pin.sym} 1080 30 0 1 {name=l8 lab=vss}
T {wire-load estimate, 60 um pad on metal 5 with its stack} 1130 -70 0 0 0.2 0.2 {}
C {capa.sym} 1440 0 0 0 {name=C2 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1440 -30 0 0 {name=l9 lab=core}
C {lab_pin.sym} 1440 30 0 1 {name=l10 lab=vss}
T {wire-load estimate, strap to the termination 10 fF} 1490 -70 0 0 0.2 0.2 {}
