v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 400 0 0 {name=p1 lab=b[5:0]}
C {opin.sym} 9700 -200 0 0 {name=p2 lab=outp}
C {opin.sym} 9700 -140 0 0 {name=p3 lab=outn}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 -260 0 0 {name=p5 lab=vref}
C {iopin.sym} -400 -700 0 1 {name=p6 lab=vdd}
C {iopin.sym} -400 800 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 130 -110 0 0 {name=MT1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -260 0 1 {name=M1A L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 -260 0 0 {name=M1B L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -550 0 0 {name=M1C L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -550 0 1 {name=M1D L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -420 0 0 {name=MP0 L=2 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1330 -500 0 0 {name=MP1 L=2 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1330 0 0 0 {name=MND L=4 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -360 0 0 {name=CC1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -50 0 0 {name=CNB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=RX W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -220 0 0 {name=RR0 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -140 0 0 {name=RR1 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -60 0 0 {name=RR2 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 20 0 0 {name=RR3 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 100 0 0 {name=RR4 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 180 0 0 {name=RR5 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 260 0 0 {name=RR6 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 340 0 0 {name=RR7 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 420 0 0 {name=RR8 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 500 0 0 {name=RR9 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 580 0 0 {name=RR10 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 660 0 0 {name=RR11 W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {capa.sym} 1150 -300 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load estimate"}
C {sky130_fd_pr/nfet_01v8.sym} 1930 -110 0 0 {name=MT2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -260 0 1 {name=M2A L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -260 0 0 {name=M2B L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -550 0 0 {name=M2C L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -550 0 1 {name=M2D L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 -420 0 0 {name=MPT L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 -360 0 0 {name=CC2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2700 -270 0 0 {name=RLP W=0.35 L=23.8 model=res_high_po spiceprefix=X mult=9}
C {sky130_fd_pr/res_high_po.sym} 3000 -270 0 0 {name=RLN W=0.35 L=23.8 model=res_high_po spiceprefix=X mult=9}
C {sky130_fd_pr/res_high_po.sym} 2700 -90 0 0 {name=RCP W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3000 -90 0 0 {name=RCN W=0.35 L=24.1 model=res_high_po spiceprefix=X mult=1}
C {capa.sym} 4000 0 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load estimate"}
C {capa.sym} 3600 0 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load estimate"}
C {capa.sym} 2600 -300 0 1 {name=CW4 m=1 value=5f footprint=1206 device="wire load estimate"}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 0 0 0 {name=COP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 0 0 0 {name=CON model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4510 200 0 0 {name=MS0 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4380 0 0 0 {name=MW0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4680 0 0 1 {name=MV0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -80 0 1 {name=MI0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4900 80 0 1 {name=MJ0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5310 200 0 0 {name=MS1 L=4 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5180 0 0 0 {name=MW1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5480 0 0 1 {name=MV1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -80 0 1 {name=MI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5700 80 0 1 {name=MJ1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6110 200 0 0 {name=MS2 L=4 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5980 0 0 0 {name=MW2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6280 0 0 1 {name=MV2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -80 0 1 {name=MI2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6500 80 0 1 {name=MJ2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6910 200 0 0 {name=MS3 L=4 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6780 0 0 0 {name=MW3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7080 0 0 1 {name=MV3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 7300 -80 0 1 {name=MI3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7300 80 0 1 {name=MJ3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7710 200 0 0 {name=MS4 L=4 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7580 0 0 0 {name=MW4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7880 0 0 1 {name=MV4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 8100 -80 0 1 {name=MI4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8100 80 0 1 {name=MJ4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8660 200 0 0 {name=MS5 L=4 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8530 0 0 0 {name=MW5 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8830 0 0 1 {name=MV5 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 8430 -80 0 0 {name=MI5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8430 80 0 0 {name=MJ5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9330 200 0 0 {name=MSF L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 9330 0 0 0 {name=MWF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {threshold DAC: binary current steering, unit current vref/R, loads servoed to 1.30 V} -400 -980 0 0 0.4 0.4 {}
T {reference: vref across 12 units sets the current, one unit more above it gives 13/12 vref} 0 -820 0 0 0.35 0.35 {}
T {load regulator: output common mode held at the target} 1800 -820 0 0 0.35 0.35 {}
T {steering: bit k steers 2^k units to outn when its offset-binary bit is set} 4300 -820 0 0 0.35 0.35 {}
N 0 -550 0 -580 {}
N 0 -580 0 -700 {}
T {mirror load} -10 -640 0 1 0.2 0.2 {}
N 300 -550 300 -580 {}
N 300 -580 300 -700 {}
T {mirror load} 310 -640 0 0 0.2 0.2 {}
N 40 -550 150 -550 {}
N 150 -550 260 -550 {}
N 300 -520 300 -470 {}
N 300 -470 300 -290 {}
N 300 -470 150 -470 {}
N 150 -470 150 -550 {}
C {lab_wire.sym} 220 -470 0 0 {name=l1 lab=d1}
C {lab_pin.sym} 0 -260 0 1 {name=l2 lab=vss}
T {error pair, long
and narrow
to keep gm low} -50 -355 0 1 0.2 0.2 {}
C {lab_pin.sym} 300 -260 0 0 {name=l3 lab=vss}
T {error pair, long
and narrow
to keep gm low} 350 -355 0 0 0.2 0.2 {}
N 0 -520 0 -420 {}
N 0 -420 0 -290 {}
C {lab_wire.sym} 60 -420 0 0 {name=l4 lab=g1}
N 0 -230 0 -190 {}
N 0 -190 150 -190 {}
N 150 -190 300 -190 {}
N 300 -190 300 -230 {}
N 150 -110 150 -80 {}
N 150 -80 150 800 {}
T {smallest vbn mirror,
5.25 uA} 165 -40 0 0 0.2 0.2 {}
N 150 -140 150 -190 {}
C {lab_wire.sym} 75 -190 0 0 {name=l5 lab=tail1}
N -400 -260 -40 -260 {}
N -400 -110 110 -110 {}
N 700 -420 700 -450 {}
N 700 -450 700 -700 {}
T {4 uA into the chain,
lvt for headroom} 715 -580 0 0 0.2 0.2 {}
T {Miller compensation, 0.5 pF,
with the mirror gates on g1} 420 -650 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -300 0 0 {name=l6 lab=vss}
T {one unit: target sits at 13/12 vref, 1.30 V} 840 -315 0 0 0.2 0.2 {}
N 0 -420 550 -420 {}
N 550 -420 600 -420 {}
N 600 -420 660 -420 {}
N 550 -420 550 -390 {}
N 700 -390 700 -330 {}
N 550 -330 700 -330 {}
C {lab_pin.sym} 680 -220 0 0 {name=l7 lab=vss}
T {chain unit, same as RX} 840 -235 0 0 0.2 0.2 {}
N 700 -270 700 -260 {}
N 700 -260 700 -250 {}
C {lab_wire.sym} 700 -260 0 0 {name=l8 lab=sense}
C {lab_pin.sym} 680 -140 0 0 {name=l9 lab=vss}
T {chain unit, same as RX} 840 -155 0 0 0.2 0.2 {}
N 700 -190 700 -180 {}
N 700 -180 700 -170 {}
C {lab_wire.sym} 700 -180 0 0 {name=l10 lab=r1}
C {lab_pin.sym} 680 -60 0 0 {name=l11 lab=vss}
T {chain unit, same as RX} 840 -75 0 0 0.2 0.2 {}
N 700 -110 700 -100 {}
N 700 -100 700 -90 {}
C {lab_wire.sym} 700 -100 0 0 {name=l12 lab=r2}
C {lab_pin.sym} 680 20 0 0 {name=l13 lab=vss}
T {chain unit, same as RX} 840 5 0 0 0.2 0.2 {}
N 700 -30 700 -20 {}
N 700 -20 700 -10 {}
C {lab_wire.sym} 700 -20 0 0 {name=l14 lab=r3}
C {lab_pin.sym} 680 100 0 0 {name=l15 lab=vss}
T {chain unit, same as RX} 840 85 0 0 0.2 0.2 {}
N 700 50 700 60 {}
N 700 60 700 70 {}
C {lab_wire.sym} 700 60 0 0 {name=l16 lab=r4}
C {lab_pin.sym} 680 180 0 0 {name=l17 lab=vss}
T {chain unit, same as RX} 840 165 0 0 0.2 0.2 {}
N 700 130 700 140 {}
N 700 140 700 150 {}
C {lab_wire.sym} 700 140 0 0 {name=l18 lab=r5}
C {lab_pin.sym} 680 260 0 0 {name=l19 lab=vss}
T {chain unit, same as RX} 840 245 0 0 0.2 0.2 {}
N 700 210 700 220 {}
N 700 220 700 230 {}
C {lab_wire.sym} 700 220 0 0 {name=l20 lab=r6}
C {lab_pin.sym} 680 340 0 0 {name=l21 lab=vss}
T {chain unit, same as RX} 840 325 0 0 0.2 0.2 {}
N 700 290 700 300 {}
N 700 300 700 310 {}
C {lab_wire.sym} 700 300 0 0 {name=l22 lab=r7}
C {lab_pin.sym} 680 420 0 0 {name=l23 lab=vss}
T {chain unit, same as RX} 840 405 0 0 0.2 0.2 {}
N 700 370 700 380 {}
N 700 380 700 390 {}
C {lab_wire.sym} 700 380 0 0 {name=l24 lab=r8}
C {lab_pin.sym} 680 500 0 0 {name=l25 lab=vss}
T {chain unit, same as RX} 840 485 0 0 0.2 0.2 {}
N 700 450 700 460 {}
N 700 460 700 470 {}
C {lab_wire.sym} 700 460 0 0 {name=l26 lab=r9}
C {lab_pin.sym} 680 580 0 0 {name=l27 lab=vss}
T {chain unit, same as RX} 840 565 0 0 0.2 0.2 {}
N 700 530 700 540 {}
N 700 540 700 550 {}
C {lab_wire.sym} 700 540 0 0 {name=l28 lab=r10}
C {lab_pin.sym} 680 660 0 0 {name=l29 lab=vss}
T {chain unit, same as RX} 840 645 0 0 0.2 0.2 {}
N 700 610 700 620 {}
N 700 620 700 630 {}
C {lab_wire.sym} 700 620 0 0 {name=l30 lab=r11}
N 700 690 700 800 {}
N 700 -260 340 -260 {}
C {lab_wire.sym} 1075 -330 0 0 {name=l31 lab=target}
T {wire load estimate, 5f} 1165 -240 0 0 0.2 0.2 {}
N 1150 -270 1150 800 {}
N 700 -330 1150 -330 {}
N 1350 -500 1350 -530 {}
N 1350 -530 1350 -700 {}
T {copy of MP0 for the sinks} 1365 -560 0 0 0.2 0.2 {}
N 600 -420 600 -500 {}
N 600 -500 1310 -500 {}
N 1350 0 1350 30 {}
N 1350 30 1350 800 {}
T {four sink units,
so the unit is 1 uA} 1365 60 0 0 0.2 0.2 {}
N 1350 -470 1350 -100 {}
N 1350 -100 1350 -30 {}
N 1310 0 1280 0 {}
N 1280 0 1280 -100 {}
N 1280 -100 1350 -100 {}
T {holds the sink gates
against switching} 1515 10 0 0 0.2 0.2 {}
N 1350 -100 1500 -100 {}
N 1500 -100 1500 -80 {}
N 1500 -20 1500 800 {}
C {lab_wire.sym} 1430 -100 0 0 {name=l32 lab=nb}
N 1800 -550 1800 -580 {}
N 1800 -580 1800 -700 {}
T {mirror load} 1790 -640 0 1 0.2 0.2 {}
N 2100 -550 2100 -580 {}
N 2100 -580 2100 -700 {}
T {mirror load} 2110 -640 0 0 0.2 0.2 {}
N 1840 -550 1950 -550 {}
N 1950 -550 2060 -550 {}
N 2100 -520 2100 -470 {}
N 2100 -470 2100 -290 {}
N 2100 -470 1950 -470 {}
N 1950 -470 1950 -550 {}
C {lab_wire.sym} 2020 -470 0 0 {name=l33 lab=d2}
C {lab_pin.sym} 1800 -260 0 1 {name=l34 lab=vss}
T {error pair, long
and narrow
to keep gm low} 1750 -355 0 1 0.2 0.2 {}
C {lab_pin.sym} 2100 -260 0 0 {name=l35 lab=vss}
T {error pair, long
and narrow
to keep gm low} 2150 -355 0 0 0.2 0.2 {}
N 1800 -520 1800 -420 {}
N 1800 -420 1800 -290 {}
C {lab_wire.sym} 1860 -420 0 0 {name=l36 lab=g2}
N 1800 -230 1800 -190 {}
N 1800 -190 1950 -190 {}
N 1950 -190 2100 -190 {}
N 2100 -190 2100 -230 {}
N 1950 -110 1950 -80 {}
N 1950 -80 1950 800 {}
T {smallest vbn mirror,
5.25 uA} 1965 -40 0 0 0.2 0.2 {}
N 1950 -140 1950 -190 {}
C {lab_wire.sym} 1875 -190 0 0 {name=l37 lab=tail2}
C {lab_pin.sym} 1910 -110 0 0 {name=l38 lab=vbn}
N 1150 -330 1700 -330 {}
N 1700 -330 1700 -260 {}
N 1700 -260 1760 -260 {}
N 2500 -420 2500 -450 {}
N 2500 -450 2500 -700 {}
T {pass device, 65 uA into the loads
at 0.3 V drop} 2515 -530 0 0 0.2 0.2 {}
T {Miller compensation, 0.3 pF} 2120 -500 0 0 0.2 0.2 {}
N 1800 -420 2350 -420 {}
N 2350 -420 2460 -420 {}
N 2350 -420 2350 -390 {}
N 2500 -390 2500 -330 {}
T {wire load estimate,
5f} 2585 -240 0 1 0.2 0.2 {}
N 2600 -270 2600 800 {}
N 2350 -330 2500 -330 {}
N 2500 -330 2600 -330 {}
N 2600 -330 2700 -330 {}
N 2700 -330 3000 -330 {}
C {lab_wire.sym} 2420 -330 0 0 {name=l39 lab=top}
C {lab_pin.sym} 2680 -270 0 0 {name=l40 lab=vss}
T {nine units in parallel, 2.39 kOhm a side with RCP;
23.8 um puts the largest step at 5.4 mV at the
CTLE output for vref 1.200 V at tt, mid-way
between the 4.84 mV the span needs and 6 mV} 2560 -650 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 -270 0 0 {name=l41 lab=vss}
T {nine units in parallel, 2.39 kOhm a side
with RCN, a copy of RLP} 3040 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 -90 0 0 {name=l42 lab=vss}
T {common-mode sense,
one chain unit} 2560 -80 0 1 0.2 0.2 {}
C {lab_pin.sym} 2980 -90 0 0 {name=l43 lab=vss}
T {common-mode sense,
one chain unit} 3090 -80 0 0 0.2 0.2 {}
N 2700 -330 2700 -300 {}
N 3000 -330 3000 -300 {}
N 2700 -240 2700 -200 {}
N 2700 -200 2700 -120 {}
N 3000 -240 3000 -140 {}
N 3000 -140 3000 -120 {}
N 2700 -60 2700 -20 {}
N 2700 -20 2850 -20 {}
N 2850 -20 3000 -20 {}
N 3000 -20 3000 -60 {}
N 2700 -20 2200 -20 {}
N 2200 -20 2200 -260 {}
N 2200 -260 2140 -260 {}
C {lab_wire.sym} 2450 -20 0 0 {name=l44 lab=mid}
N 3400 -140 3400 -30 {}
N 3400 30 3400 800 {}
T {1 pF,
holds the output
through kickback} 3415 60 0 0 0.2 0.2 {}
N 3600 -140 3600 -30 {}
N 3600 30 3600 800 {}
T {wire load estimate,
5f} 3615 60 0 0 0.2 0.2 {}
N 3800 -200 3800 -30 {}
N 3800 30 3800 800 {}
T {1 pF,
holds the output
through kickback} 3815 60 0 0 0.2 0.2 {}
N 4000 -200 4000 -30 {}
N 4000 30 4000 800 {}
T {wire load estimate,
5f} 4015 60 0 0 0.2 0.2 {}
T {switch, scaled
with the current} 4410 -115 0 0 0.2 0.2 {}
T {switch, scaled
with the current} 4670 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 4400 0 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 4660 0 0 0 {name=l46 lab=vss}
N 4400 -30 4400 -140 {}
N 4660 -30 4660 -200 {}
N 4530 200 4530 230 {}
N 4530 230 4530 800 {}
C {lab_pin.sym} 4490 200 0 0 {name=l47 lab=nb}
T {1 sink unit} 4545 240 0 0 0.2 0.2 {}
N 4400 30 4400 80 {}
N 4400 80 4530 80 {}
N 4530 80 4660 80 {}
N 4660 80 4660 30 {}
N 4530 170 4530 80 {}
C {lab_wire.sym} 4440 80 0 0 {name=l48 lab=t0}
C {lab_pin.sym} 4360 0 0 0 {name=l49 lab=b[0]}
N 4880 -80 4880 -110 {}
N 4880 -110 4880 -700 {}
N 4880 80 4880 110 {}
N 4880 110 4880 800 {}
T {bit inverter} 4960 -90 0 0 0.2 0.2 {}
T {bit inverter} 4960 100 0 0 0.2 0.2 {}
N 4880 -50 4880 0 {}
N 4880 0 4880 50 {}
N 4880 0 4700 0 {}
C {lab_wire.sym} 4790 0 0 0 {name=l50 lab=bb0}
N 4920 -80 4950 -80 {}
N 4950 -80 4950 0 {}
N 4950 0 4950 80 {}
N 4950 80 4920 80 {}
N 4950 0 4980 0 {}
C {lab_pin.sym} 4980 0 0 1 {name=l51 lab=b[0]}
T {switch, scaled
with the current} 5210 -115 0 0 0.2 0.2 {}
T {switch, scaled
with the current} 5470 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 5200 0 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 5460 0 0 0 {name=l53 lab=vss}
N 5200 -30 5200 -140 {}
N 5460 -30 5460 -200 {}
N 5330 200 5330 230 {}
N 5330 230 5330 800 {}
C {lab_pin.sym} 5290 200 0 0 {name=l54 lab=nb}
T {2 sink units} 5345 240 0 0 0.2 0.2 {}
N 5200 30 5200 80 {}
N 5200 80 5330 80 {}
N 5330 80 5460 80 {}
N 5460 80 5460 30 {}
N 5330 170 5330 80 {}
C {lab_wire.sym} 5240 80 0 0 {name=l55 lab=t1}
C {lab_pin.sym} 5160 0 0 0 {name=l56 lab=b[1]}
N 5680 -80 5680 -110 {}
N 5680 -110 5680 -700 {}
N 5680 80 5680 110 {}
N 5680 110 5680 800 {}
T {bit inverter} 5760 -90 0 0 0.2 0.2 {}
T {bit inverter} 5760 100 0 0 0.2 0.2 {}
N 5680 -50 5680 0 {}
N 5680 0 5680 50 {}
N 5680 0 5500 0 {}
C {lab_wire.sym} 5590 0 0 0 {name=l57 lab=bb1}
N 5720 -80 5750 -80 {}
N 5750 -80 5750 0 {}
N 5750 0 5750 80 {}
N 5750 80 5720 80 {}
N 5750 0 5780 0 {}
C {lab_pin.sym} 5780 0 0 1 {name=l58 lab=b[1]}
T {switch, scaled
with the current} 6010 -115 0 0 0.2 0.2 {}
T {switch, scaled
with the current} 6270 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 6000 0 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 6260 0 0 0 {name=l60 lab=vss}
N 6000 -30 6000 -140 {}
N 6260 -30 6260 -200 {}
N 6130 200 6130 230 {}
N 6130 230 6130 800 {}
C {lab_pin.sym} 6090 200 0 0 {name=l61 lab=nb}
T {4 sink units} 6145 240 0 0 0.2 0.2 {}
N 6000 30 6000 80 {}
N 6000 80 6130 80 {}
N 6130 80 6260 80 {}
N 6260 80 6260 30 {}
N 6130 170 6130 80 {}
C {lab_wire.sym} 6040 80 0 0 {name=l62 lab=t2}
C {lab_pin.sym} 5960 0 0 0 {name=l63 lab=b[2]}
N 6480 -80 6480 -110 {}
N 6480 -110 6480 -700 {}
N 6480 80 6480 110 {}
N 6480 110 6480 800 {}
T {bit inverter} 6560 -90 0 0 0.2 0.2 {}
T {bit inverter} 6560 100 0 0 0.2 0.2 {}
N 6480 -50 6480 0 {}
N 6480 0 6480 50 {}
N 6480 0 6300 0 {}
C {lab_wire.sym} 6390 0 0 0 {name=l64 lab=bb2}
N 6520 -80 6550 -80 {}
N 6550 -80 6550 0 {}
N 6550 0 6550 80 {}
N 6550 80 6520 80 {}
N 6550 0 6580 0 {}
C {lab_pin.sym} 6580 0 0 1 {name=l65 lab=b[2]}
T {switch, scaled
with the current} 6810 -115 0 0 0.2 0.2 {}
T {switch, scaled
with the current} 7070 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 6800 0 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 7060 0 0 0 {name=l67 lab=vss}
N 6800 -30 6800 -140 {}
N 7060 -30 7060 -200 {}
N 6930 200 6930 230 {}
N 6930 230 6930 800 {}
C {lab_pin.sym} 6890 200 0 0 {name=l68 lab=nb}
T {8 sink units} 6945 240 0 0 0.2 0.2 {}
N 6800 30 6800 80 {}
N 6800 80 6930 80 {}
N 6930 80 7060 80 {}
N 7060 80 7060 30 {}
N 6930 170 6930 80 {}
C {lab_wire.sym} 6840 80 0 0 {name=l69 lab=t3}
C {lab_pin.sym} 6760 0 0 0 {name=l70 lab=b[3]}
N 7280 -80 7280 -110 {}
N 7280 -110 7280 -700 {}
N 7280 80 7280 110 {}
N 7280 110 7280 800 {}
T {bit inverter} 7360 -90 0 0 0.2 0.2 {}
T {bit inverter} 7360 100 0 0 0.2 0.2 {}
N 7280 -50 7280 0 {}
N 7280 0 7280 50 {}
N 7280 0 7100 0 {}
C {lab_wire.sym} 7190 0 0 0 {name=l71 lab=bb3}
N 7320 -80 7350 -80 {}
N 7350 -80 7350 0 {}
N 7350 0 7350 80 {}
N 7350 80 7320 80 {}
N 7350 0 7380 0 {}
C {lab_pin.sym} 7380 0 0 1 {name=l72 lab=b[3]}
T {switch, scaled
with the current} 7610 -115 0 0 0.2 0.2 {}
T {switch, scaled
with the current} 7870 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 7600 0 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 7860 0 0 0 {name=l74 lab=vss}
N 7600 -30 7600 -140 {}
N 7860 -30 7860 -200 {}
N 7730 200 7730 230 {}
N 7730 230 7730 800 {}
C {lab_pin.sym} 7690 200 0 0 {name=l75 lab=nb}
T {16 sink units} 7745 240 0 0 0.2 0.2 {}
N 7600 30 7600 80 {}
N 7600 80 7730 80 {}
N 7730 80 7860 80 {}
N 7860 80 7860 30 {}
N 7730 170 7730 80 {}
C {lab_wire.sym} 7640 80 0 0 {name=l76 lab=t4}
C {lab_pin.sym} 7560 0 0 0 {name=l77 lab=b[4]}
N 8080 -80 8080 -110 {}
N 8080 -110 8080 -700 {}
N 8080 80 8080 110 {}
N 8080 110 8080 800 {}
T {bit inverter} 8160 -90 0 0 0.2 0.2 {}
T {bit inverter} 8160 100 0 0 0.2 0.2 {}
N 8080 -50 8080 0 {}
N 8080 0 8080 50 {}
N 8080 0 7900 0 {}
C {lab_wire.sym} 7990 0 0 0 {name=l78 lab=bb4}
N 8120 -80 8150 -80 {}
N 8150 -80 8150 0 {}
N 8150 0 8150 80 {}
N 8150 80 8120 80 {}
N 8150 0 8180 0 {}
C {lab_pin.sym} 8180 0 0 1 {name=l79 lab=b[4]}
T {switch, scaled
with the current} 8560 -115 0 0 0.2 0.2 {}
T {switch, scaled
with the current} 8820 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 8550 0 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 8810 0 0 0 {name=l81 lab=vss}
N 8550 -30 8550 -140 {}
N 8810 -30 8810 -200 {}
N 8680 200 8680 230 {}
N 8680 230 8680 800 {}
C {lab_pin.sym} 8640 200 0 0 {name=l82 lab=nb}
T {32 sink units} 8695 240 0 0 0.2 0.2 {}
N 8550 30 8550 80 {}
N 8550 80 8680 80 {}
N 8680 80 8810 80 {}
N 8810 80 8810 30 {}
N 8680 170 8680 80 {}
C {lab_wire.sym} 8590 80 0 0 {name=l83 lab=t5}
C {lab_pin.sym} 8850 0 0 1 {name=l84 lab=b[5]}
N 8450 -80 8450 -110 {}
N 8450 -110 8450 -700 {}
N 8450 80 8450 110 {}
N 8450 110 8450 800 {}
T {bit inverter} 8370 -90 0 1 0.2 0.2 {}
T {bit inverter} 8370 100 0 1 0.2 0.2 {}
N 8450 -50 8450 0 {}
N 8450 0 8450 50 {}
N 8450 0 8510 0 {}
C {lab_wire.sym} 8480 0 0 0 {name=l85 lab=bb5}
N 8410 -80 8380 -80 {}
N 8380 -80 8380 0 {}
N 8380 0 8380 80 {}
N 8380 80 8410 80 {}
N 8380 0 8350 0 {}
C {lab_pin.sym} 8350 0 0 0 {name=l86 lab=b[5]}
C {lab_pin.sym} 9350 0 0 1 {name=l87 lab=vss}
T {matches a steering
switch} 9360 -115 0 0 0.2 0.2 {}
N 9350 200 9350 230 {}
N 9350 230 9350 800 {}
C {lab_pin.sym} 9310 200 0 0 {name=l88 lab=nb}
T {one unit always on outp,
so code 0 is zero} 9365 240 0 0 0.2 0.2 {}
N 9310 0 9310 -700 {}
N 9350 -30 9350 -200 {}
N 9350 30 9350 170 {}
C {lab_wire.sym} 9350 100 0 0 {name=l89 lab=tf}
N 2700 -200 3800 -200 {}
N 3800 -200 4000 -200 {}
N 4000 -200 4660 -200 {}
N 4660 -200 5460 -200 {}
N 5460 -200 6260 -200 {}
N 6260 -200 7060 -200 {}
N 7060 -200 7860 -200 {}
N 7860 -200 8810 -200 {}
N 8810 -200 9350 -200 {}
N 9350 -200 9700 -200 {}
N 3000 -140 3400 -140 {}
N 3400 -140 3600 -140 {}
N 3600 -140 4400 -140 {}
N 4400 -140 5200 -140 {}
N 5200 -140 6000 -140 {}
N 6000 -140 6800 -140 {}
N 6800 -140 7600 -140 {}
N 7600 -140 8550 -140 {}
N 8550 -140 9700 -140 {}
N -400 -700 0 -700 {}
N 0 -700 300 -700 {}
N 300 -700 700 -700 {}
N 700 -700 1350 -700 {}
N 1350 -700 1800 -700 {}
N 1800 -700 2100 -700 {}
N 2100 -700 2500 -700 {}
N 2500 -700 4880 -700 {}
N 4880 -700 5680 -700 {}
N 5680 -700 6480 -700 {}
N 6480 -700 7280 -700 {}
N 7280 -700 8080 -700 {}
N 8080 -700 8450 -700 {}
N 8450 -700 9310 -700 {}
N -400 800 150 800 {}
N 150 800 700 800 {}
N 700 800 1150 800 {}
N 1150 800 1350 800 {}
N 1350 800 1500 800 {}
N 1500 800 1950 800 {}
N 1950 800 2600 800 {}
N 2600 800 3400 800 {}
N 3400 800 3600 800 {}
N 3600 800 3800 800 {}
N 3800 800 4000 800 {}
N 4000 800 4530 800 {}
N 4530 800 4880 800 {}
N 4880 800 5330 800 {}
N 5330 800 5680 800 {}
N 5680 800 6130 800 {}
N 6130 800 6480 800 {}
N 6480 800 6930 800 {}
N 6930 800 7280 800 {}
N 7280 800 7730 800 {}
N 7730 800 8080 800 {}
N 8080 800 8450 800 {}
N 8450 800 8680 800 {}
N 8680 800 9350 800 {}
