v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -300 40 -300 {lab=vdd}
N 40 -300 120 -300 {lab=vdd}
N 40 -300 40 -150 {lab=vdd}
N 40 -150 80 -150 {lab=vdd}
N 120 -300 120 -180 {lab=vdd}
N -200 0 120 0 {lab=pad}
N 120 0 300 0 {lab=pad}
N 300 0 550 0 {lab=pad}
N 550 0 820 0 {lab=pad}
N 120 -120 120 0 {lab=pad}
N 300 0 300 120 {lab=pad}
N 550 0 550 120 {lab=pad}
N 880 0 1100 0 {lab=core}
N 1100 0 1400 0 {lab=core}
N 1100 0 1100 120 {lab=core}
N -200 300 300 300 {lab=vss}
N 300 300 550 300 {lab=vss}
N 550 300 1100 300 {lab=vss}
N 300 180 300 300 {lab=vss}
N 550 180 550 300 {lab=vss}
N 1100 180 1100 300 {lab=vss}
C {iopin.sym} -200 0 0 1 {name=p1 lab=pad}
C {iopin.sym} 1400 0 0 0 {name=p2 lab=core}
C {iopin.sym} -200 -300 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/diode.sym} 300 150 0 0 {name=D1 model=diode_pw2nd_05v5 area=46 perim=50 spiceprefix=X}
T {pad to vss, 2 x 23 um, about 65 fF at 0 V} 315 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=M2 L=0.5 W=140 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -150 0 1 {name=l11 lab=vdd}
T {pad to vdd, the drain junction of an off pfet, 140 um, about 62 fF at 0 V.
The kit's p+/nwell diode carries a 0.6 nohm series resistance that stalls the transient.} 135 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m4.sym} 850 0 3 0 {name=R1 W=4 L=20 model=res_generic_m4 mult=1}
T {metal 4 strap from pad to core, 0.25 ohm} 770 -140 0 0 0.2 0.2 {}
C {capa.sym} 550 150 0 0 {name=C1 m=1 value=60f footprint=1206 device="wire load estimate"}
T {wire-load estimate, 60 um pad on metal 5 with its stack} 565 215 0 0 0.2 0.2 {}
C {capa.sym} 1100 150 0 0 {name=C2 m=1 value=10f footprint=1206 device="wire load estimate"}
T {wire-load estimate, strap to the termination 10 fF} 1115 215 0 0 0.2 0.2 {}
