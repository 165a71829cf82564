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
C {sky130_fd_pr/diode.sym} 360 0 0 0 {name=D2 model=diode_pd2nw_05v5 area=78 perim=82 spiceprefix=X}
C {lab_pin.sym} 360 30 0 1 {name=l3 lab=pad}
C {lab_pin.sym} 360 -30 0 0 {name=l4 lab=vdd}
T {pad to vdd, 2 x 39 um, about 62 fF at 0 V} 410 -70 0 0 0.2 0.2 {}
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
