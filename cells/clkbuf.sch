v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer, two inverters} -200 -380 0 0 0.3 0.3 {}
N -200 -250 120 -250 {lab=vdd}
N 120 -250 620 -250 {lab=vdd}
N 120 -250 120 -130 {lab=vdd}
N 620 -250 620 -130 {lab=vdd}
N -200 250 120 250 {lab=vss}
N 120 250 350 250 {lab=vss}
N 350 250 620 250 {lab=vss}
N 620 250 850 250 {lab=vss}
N 120 130 120 250 {lab=vss}
N 350 180 350 250 {lab=vss}
N 620 130 620 250 {lab=vss}
N 850 180 850 250 {lab=vss}
N -200 0 40 0 {lab=a}
N 40 -100 40 0 {lab=a}
N 40 0 40 100 {lab=a}
N 40 -100 80 -100 {lab=a}
N 40 100 80 100 {lab=a}
N 120 -70 120 0 {lab=mid}
N 120 0 120 70 {lab=mid}
N 120 0 350 0 {lab=mid}
N 350 0 540 0 {lab=mid}
N 350 0 350 120 {lab=mid}
N 540 -100 540 0 {lab=mid}
N 540 0 540 100 {lab=mid}
N 540 -100 580 -100 {lab=mid}
N 540 100 580 100 {lab=mid}
N 620 -70 620 0 {lab=y}
N 620 0 620 70 {lab=y}
N 620 0 850 0 {lab=y}
N 850 0 1100 0 {lab=y}
N 850 0 850 120 {lab=y}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {opin.sym} 1100 0 0 0 {name=p2 lab=y}
C {iopin.sym} -200 -250 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 250 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M1 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small input for the converter} 135 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M3 L=0.15 W=9.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives about 60 fF, fanout near 4} 635 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -100 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l16 lab=vss}
C {capa.sym} 350 150 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire-load estimate, 2f} 365 195 0 0 0.2 0.2 {}
C {capa.sym} 850 150 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
T {clock route to slicers, estimate, 20f} 865 195 0 0 0.2 0.2 {}
C {lab_wire.sym} 350 0 0 0 {name=l3 lab=mid}
