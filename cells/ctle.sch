v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1300 -390 0 0 {name=p1 lab=inp}
C {ipin.sym} -1300 110 0 0 {name=p2 lab=inn}
C {ipin.sym} -1300 -130 0 0 {name=p3 lab=vcm}
C {opin.sym} 2900 -440 0 0 {name=p4 lab=outp}
C {opin.sym} 2900 -380 0 0 {name=p5 lab=outn}
C {ipin.sym} -1300 1380 0 0 {name=p6 lab=long}
C {ipin.sym} -1300 1600 0 0 {name=p7 lab=cal}
C {ipin.sym} -1300 1660 0 0 {name=p8 lab=vbn}
C {ipin.sym} -1300 1850 0 0 {name=p9 lab=vref}
C {iopin.sym} -1400 -800 0 1 {name=p10 lab=vdd}
C {iopin.sym} -1400 1900 0 1 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -880 1300 0 0 {name=MLP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -880 1460 0 0 {name=MLN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -630 1300 0 0 {name=MCP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -630 1460 0 0 {name=MCN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -920 -360 2 1 {name=MIP L=0.5 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -920 80 0 0 {name=MIN L=0.5 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -920 -220 0 0 {name=MTP L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -920 -60 2 1 {name=MTN L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -290 1500 0 0 {name=MB1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 1250 0 1 {name=MB2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -130 1250 0 0 {name=MB3 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -90 1500 0 1 {name=MB4 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -290 0 0 {name=M1P L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -290 0 1 {name=M1N L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 700 0 0 {name=MT1P L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 700 0 1 {name=MT1N L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 -520 0 1 {name=R1P W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=4}
C {sky130_fd_pr/res_high_po.sym} -400 -520 0 0 {name=R1N W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=4}
C {sky130_fd_pr/res_high_po.sym} 0 -370 3 0 {name=RD1 W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} -160 -680 0 0 {name=RT1 W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -680 0 0 {name=MP1 L=0.35 W=140 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 100 3 0 {name=RS1 W=1.41 L=6.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -200 400 3 0 {name=RH1P W=1.41 L=5.52 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 3 0 {name=MH1 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 200 400 1 1 {name=RH1N W=1.41 L=5.52 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 3 0 {name=CS1 model=cap_mim_m3_1 W=5.54 L=5.54 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 580 3 0 {name=CB1P model=cap_mim_m3_1 W=16.84 L=16.84 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 3 0 {name=MC1 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 580 1 0 {name=CB1N model=cap_mim_m3_1 W=16.84 L=16.84 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -290 0 0 {name=M2P L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 -290 0 1 {name=M2N L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 700 0 0 {name=MT2P L=1 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 700 0 1 {name=MT2N L=1 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1800 -520 0 1 {name=R2P W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=8}
C {sky130_fd_pr/res_high_po.sym} 1000 -520 0 0 {name=R2N W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=8}
C {sky130_fd_pr/res_high_po.sym} 1240 -680 0 0 {name=RT2 W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -680 0 0 {name=MP2 L=0.35 W=280 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1400 100 3 0 {name=RS2 W=2.85 L=5.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 400 3 0 {name=RH2P W=2.85 L=4.36 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 420 3 0 {name=MH2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1600 400 1 1 {name=RH2N W=2.85 L=4.36 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 240 3 0 {name=CS2 model=cap_mim_m3_1 W=8.27 L=8.27 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 580 3 0 {name=CB2P model=cap_mim_m3_1 W=24.21 L=24.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 3 0 {name=MC2 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 580 1 0 {name=CB2N model=cap_mim_m3_1 W=24.21 L=24.21 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 1230 0 0 {name=MPR1 L=0.35 W=17.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1200 1210 0 1 {name=RTR1A W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 1310 0 1 {name=RTR1B W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 1430 0 1 {name=RR1 W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 1540 0 1 {name=MR1 L=0.15 W=10.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1660 0 1 {name=MTR1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 760 1510 0 1 {name=RDA1 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=4}
C {sky130_fd_pr/res_xhigh_po.sym} 760 1610 0 1 {name=RDB1 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 760 1700 0 1 {name=RDC1 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 760 1790 0 1 {name=RDD1 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 180 1400 0 0 {name=MOA1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 1400 0 1 {name=MOB1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 1220 0 1 {name=MOC1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1220 0 0 {name=MOD1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1540 0 1 {name=MOT1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1250 0 1 {name=CC1 model=cap_mim_m3_1 W=18.56 L=18.56 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 1230 0 1 {name=MPR2 L=0.35 W=17.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1800 1210 0 0 {name=RTR2A W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1800 1310 0 0 {name=RTR2B W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1800 1430 0 0 {name=RR2 W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 1540 0 0 {name=MR2 L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1660 0 0 {name=MTR2 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po.sym} 2240 1510 0 0 {name=RDA2 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=4}
C {sky130_fd_pr/res_xhigh_po.sym} 2240 1610 0 0 {name=RDB2 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2240 1700 0 0 {name=RDC2 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 2240 1790 0 0 {name=RDD2 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2820 1400 0 1 {name=MOA2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1400 0 0 {name=MOB2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 1220 0 0 {name=MOC2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 1220 0 1 {name=MOD2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1540 0 0 {name=MOT2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1250 0 0 {name=CC2 model=cap_mim_m3_1 W=18.56 L=18.56 MF=1 spiceprefix=X}
T {two source-degenerated stages, long and short setting, output common mode servoed to 12/13 of vref} -1400 -980 0 0 0.4 0.4 {}
N -1400 -800 -1400 1100 {}
N 3000 800 3000 1900 {}
T {input switches, open in cal} -900 -520 0 0 0.3 0.3 {}
C {lab_pin.sym} -940 -360 0 0 {name=l1 lab=cal_b}
C {lab_pin.sym} -900 -360 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -940 -220 0 0 {name=l3 lab=cal}
C {lab_pin.sym} -900 -220 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -940 -60 0 0 {name=l5 lab=cal}
C {lab_pin.sym} -900 -60 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -940 80 0 0 {name=l7 lab=cal_b}
C {lab_pin.sym} -900 80 0 1 {name=l8 lab=vss}
T {native, so 0.7 V of drive
at 1.1 V still gives about 65 ohm
and a pole above 20 GHz} -760 -400 0 0 0.2 0.2 {}
T {ties the gate to vcm in cal,
low enough in ohms
to hold the gate against the open switch} -760 -250 0 0 0.2 0.2 {}
T {matches MTP} -760 -80 0 0 0.2 0.2 {}
T {matches MIP} -760 60 0 0 0.2 0.2 {}
N -1300 -390 -900 -390 {}
N -900 -330 -900 -290 {}
N -900 -290 -900 -250 {}
N -900 -190 -900 -130 {}
N -900 -130 -900 -90 {}
N -1300 -130 -900 -130 {}
N -900 -30 -900 10 {}
N -900 10 -900 50 {}
N -1300 110 -900 110 {}
C {lab_wire.sym} -820 -290 0 0 {name=l9 lab=gate_p}
C {lab_wire.sym} -820 10 0 0 {name=l10 lab=gate_n}
T {stage 1} -560 -760 0 0 0.3 0.3 {}
C {lab_pin.sym} -180 -680 0 0 {name=l11 lab=vss}
N -160 -710 -160 -800 {}
N -160 -650 -160 -600 {}
C {lab_pin.sym} 80 -680 0 0 {name=l12 lab=ctl1}
N 120 -680 120 -710 {}
N 120 -710 120 -800 {}
N 120 -650 120 -600 {}
T {top resistor, holds the common-mode node
defined whatever the bleed does} -230 -700 0 1 0.2 0.2 {}
T {servoed bleed, lvt and wide
so it carries most of both tails at ss with 0.1 V across} 150 -740 0 0 0.2 0.2 {}
N -400 -600 -160 -600 {}
N -160 -600 120 -600 {}
N 120 -600 400 -600 {}
C {lab_wire.sym} 250 -600 0 0 {name=l13 lab=top1}
C {lab_pin.sym} -420 -520 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 420 -520 0 1 {name=l15 lab=vss}
N -400 -550 -400 -600 {}
N 400 -550 400 -600 {}
T {matches R1P} -470 -540 0 1 0.2 0.2 {}
T {load, four 3.2 kohm units for 800 ohm,
0.32 V drop at 0.4 mA} 470 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 -290 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 400 -290 0 0 {name=l17 lab=vss}
T {gm about 6.5 mS at 0.4 mA,
gm/Id near 16} -370 -230 0 0 0.2 0.2 {}
T {matches M1P} 370 -230 0 1 0.2 0.2 {}
N -400 -490 -400 -460 {}
N -400 -460 -400 -370 {}
N -400 -370 -400 -320 {}
N 400 -490 400 -420 {}
N 400 -420 400 -370 {}
N 400 -370 400 -320 {}
C {lab_pin.sym} 0 -350 3 0 {name=l18 lab=vss}
N -400 -370 -30 -370 {}
N 30 -370 400 -370 {}
T {differential shunt, two units for 1.6 kohm, halves stage 1's gain so
the long eye stays inside the monitor's span;
carries no common-mode current} -370 -445 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 120 3 0 {name=l19 lab=vss}
T {degeneration in the long setting} 80 60 0 0 0.2 0.2 {}
T {zero in the short setting} 80 200 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 420 3 0 {name=l20 lab=vss}
C {lab_pin.sym} 0 400 1 0 {name=l21 lab=vss}
C {lab_pin.sym} 0 440 3 0 {name=l22 lab=long_b}
C {lab_pin.sym} 200 420 3 0 {name=l23 lab=vss}
T {shunt half, with MH1
sets the short setting} -380 340 0 0 0.2 0.2 {}
T {on in short, Ron
small against the shunt} 60 430 0 0 0.2 0.2 {}
T {matches RH1P} 250 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 580 1 0 {name=l24 lab=vss}
C {lab_pin.sym} 0 620 3 0 {name=l25 lab=long}
T {added in long, twice
the needed value as it is split,
sized for 12 dB at ss with
low resistors and capacitors} -380 510 0 0 0.2 0.2 {}
T {on in long, Ron
pole far above 1 GHz} 60 610 0 0 0.2 0.2 {}
T {matches CB1P} 250 520 0 0 0.2 0.2 {}
N -400 400 -230 400 {}
N -170 400 -30 400 {}
N 30 400 170 400 {}
N 230 400 400 400 {}
N -400 580 -230 580 {}
N -170 580 -30 580 {}
N 30 580 170 580 {}
N 230 580 400 580 {}
N -400 100 -30 100 {}
N 30 100 400 100 {}
N -400 240 -30 240 {}
N 30 240 400 240 {}
C {lab_wire.sym} -110 400 0 0 {name=l26 lab=sh1_p}
C {lab_wire.sym} 90 400 0 0 {name=l27 lab=sh1_n}
C {lab_wire.sym} -110 580 0 0 {name=l28 lab=cb1_p}
C {lab_wire.sym} 90 580 0 0 {name=l29 lab=cb1_n}
C {lab_pin.sym} -440 700 0 0 {name=l30 lab=bias}
C {lab_pin.sym} 440 700 0 1 {name=l31 lab=bias}
N -400 700 -400 730 {}
N 400 700 400 730 {}
N -400 730 -400 800 {}
N 400 730 400 800 {}
T {tail, 8 units of 50 uA} -500 740 0 1 0.2 0.2 {}
T {matches MT1P} 470 740 0 0 0.2 0.2 {}
N -400 -260 -400 100 {}
N -400 100 -400 240 {}
N -400 240 -400 400 {}
N -400 400 -400 580 {}
N -400 580 -400 670 {}
N 400 -260 400 100 {}
N 400 100 400 240 {}
N 400 240 400 400 {}
N 400 400 400 580 {}
N 400 580 400 670 {}
C {lab_wire.sym} -400 40 0 0 {name=l32 lab=src1_p}
C {lab_wire.sym} 400 40 0 0 {name=l33 lab=src1_n}
T {stage 2} 840 -760 0 0 0.3 0.3 {}
C {lab_pin.sym} 1220 -680 0 0 {name=l34 lab=vss}
N 1240 -710 1240 -800 {}
N 1240 -650 1240 -600 {}
C {lab_pin.sym} 1480 -680 0 0 {name=l35 lab=ctl2}
N 1520 -680 1520 -710 {}
N 1520 -710 1520 -800 {}
N 1520 -650 1520 -600 {}
T {top resistor, same role as RT1} 1170 -700 0 1 0.2 0.2 {}
T {servoed bleed, twice MP1} 1550 -740 0 0 0.2 0.2 {}
N 1000 -600 1240 -600 {}
N 1240 -600 1520 -600 {}
N 1520 -600 1800 -600 {}
C {lab_wire.sym} 1650 -600 0 0 {name=l36 lab=top2}
C {lab_pin.sym} 980 -520 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1820 -520 0 1 {name=l38 lab=vss}
N 1000 -550 1000 -600 {}
N 1800 -550 1800 -600 {}
T {matches R2P} 930 -540 0 1 0.2 0.2 {}
T {eight units for 400 ohm,
output pole near 3.5 GHz with 110 fF} 1870 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1800 -290 0 0 {name=l40 lab=vss}
T {gm about 10 mS at 0.8 mA,
gate load on stage 1 kept near 30 fF} 1030 -230 0 0 0.2 0.2 {}
T {matches M2P} 1770 -230 0 1 0.2 0.2 {}
N 1000 -490 1000 -380 {}
N 1000 -380 1000 -320 {}
N 1800 -490 1800 -440 {}
N 1800 -440 1800 -320 {}
C {lab_pin.sym} 1400 120 3 0 {name=l41 lab=vss}
T {degeneration in the long setting} 1480 60 0 0 0.2 0.2 {}
T {zero in the short setting} 1480 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 420 3 0 {name=l42 lab=vss}
C {lab_pin.sym} 1400 400 1 0 {name=l43 lab=vss}
C {lab_pin.sym} 1400 440 3 0 {name=l44 lab=long_b}
C {lab_pin.sym} 1600 420 3 0 {name=l45 lab=vss}
T {shunt half, with MH2
sets the short setting} 1020 340 0 0 0.2 0.2 {}
T {on in short, Ron
small against the shunt} 1460 430 0 0 0.2 0.2 {}
T {matches RH2P} 1650 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 580 1 0 {name=l46 lab=vss}
C {lab_pin.sym} 1400 620 3 0 {name=l47 lab=long}
T {added in long, twice
the needed value as it is split,
sized as CB1P} 1020 510 0 0 0.2 0.2 {}
T {on in long, Ron
pole far above 1 GHz} 1460 610 0 0 0.2 0.2 {}
T {matches CB2P} 1650 520 0 0 0.2 0.2 {}
N 1000 400 1170 400 {}
N 1230 400 1370 400 {}
N 1430 400 1570 400 {}
N 1630 400 1800 400 {}
N 1000 580 1170 580 {}
N 1230 580 1370 580 {}
N 1430 580 1570 580 {}
N 1630 580 1800 580 {}
N 1000 100 1370 100 {}
N 1430 100 1800 100 {}
N 1000 240 1370 240 {}
N 1430 240 1800 240 {}
C {lab_wire.sym} 1290 400 0 0 {name=l48 lab=sh2_p}
C {lab_wire.sym} 1490 400 0 0 {name=l49 lab=sh2_n}
C {lab_wire.sym} 1290 580 0 0 {name=l50 lab=cb2_p}
C {lab_wire.sym} 1490 580 0 0 {name=l51 lab=cb2_n}
C {lab_pin.sym} 960 700 0 0 {name=l52 lab=bias}
C {lab_pin.sym} 1840 700 0 1 {name=l53 lab=bias}
N 1000 700 1000 730 {}
N 1800 700 1800 730 {}
N 1000 730 1000 800 {}
N 1800 730 1800 800 {}
T {tail, 16 units of 50 uA} 900 740 0 1 0.2 0.2 {}
T {matches MT2P} 1870 740 0 0 0.2 0.2 {}
N 1000 -260 1000 100 {}
N 1000 100 1000 240 {}
N 1000 240 1000 400 {}
N 1000 400 1000 580 {}
N 1000 580 1000 670 {}
N 1800 -260 1800 100 {}
N 1800 100 1800 240 {}
N 1800 240 1800 400 {}
N 1800 400 1800 580 {}
N 1800 580 1800 670 {}
C {lab_wire.sym} 1000 40 0 0 {name=l54 lab=src2_p}
C {lab_wire.sym} 1800 40 0 0 {name=l55 lab=src2_n}
N -900 -290 -440 -290 {}
N -900 10 440 10 {}
N 440 10 440 -290 {}
C {lab_wire.sym} -150 -460 0 0 {name=l56 lab=mid_n}
C {lab_wire.sym} 600 -420 0 0 {name=l57 lab=mid_p}
N -400 -460 1840 -460 {}
N 1840 -460 1840 -290 {}
N 400 -420 960 -420 {}
N 960 -420 960 -290 {}
N 1800 -440 2900 -440 {}
N 1000 -380 2900 -380 {}
T {switch drive} -1000 1040 0 0 0.3 0.3 {}
N -860 1300 -860 1270 {}
N -860 1460 -860 1490 {}
N -860 1270 -860 1100 {}
N -860 1490 -860 1900 {}
N -860 1330 -860 1380 {}
N -860 1380 -860 1430 {}
N -860 1380 -800 1380 {}
C {lab_pin.sym} -800 1380 0 1 {name=l58 lab=long_b}
N -900 1300 -900 1380 {}
N -900 1380 -900 1460 {}
N -1300 1380 -900 1380 {}
T {drives two switch gates} -840 1250 0 0 0.2 0.2 {}
T {half the pfet, static control} -840 1500 0 0 0.2 0.2 {}
N -610 1300 -610 1270 {}
N -610 1460 -610 1490 {}
N -610 1270 -610 1100 {}
N -610 1490 -610 1900 {}
N -610 1330 -610 1380 {}
N -610 1380 -610 1430 {}
N -610 1380 -550 1380 {}
C {lab_pin.sym} -550 1380 0 1 {name=l59 lab=cal_b}
N -650 1300 -650 1460 {}
N -1300 1600 -650 1600 {}
N -650 1600 -650 1460 {}
T {drives four switch gates} -590 1250 0 0 0.2 0.2 {}
T {half the pfet, static control} -590 1500 0 0 0.2 0.2 {}
T {local bias, keeps the tails off vbn} -400 1040 0 0 0.3 0.3 {}
N -270 1250 -270 1220 {}
N -270 1220 -270 1100 {}
N -110 1250 -110 1220 {}
N -110 1220 -110 1100 {}
N -270 1500 -270 1530 {}
N -270 1530 -270 1900 {}
N -110 1500 -110 1530 {}
N -110 1530 -110 1900 {}
N -230 1250 -190 1250 {}
N -190 1250 -150 1250 {}
N -270 1280 -270 1310 {}
N -270 1310 -270 1470 {}
N -270 1310 -190 1310 {}
N -190 1310 -190 1250 {}
N -110 1280 -110 1400 {}
N -110 1400 -110 1470 {}
N -110 1400 -70 1400 {}
N -70 1400 -70 1500 {}
N -70 1400 0 1400 {}
C {lab_pin.sym} 0 1400 0 1 {name=l60 lab=bias}
N -1300 1660 -350 1660 {}
N -350 1660 -350 1500 {}
N -350 1500 -310 1500 {}
C {lab_wire.sym} -230 1310 0 0 {name=l61 lab=bias_d}
T {two reference units, 100 uA,
8 um2 of gate on vbn} -420 1560 0 0 0.2 0.2 {}
T {mirror diode, lvt for headroom, long for matching} -420 1200 0 0 0.2 0.2 {}
T {copies 100 uA into the local diode} -100 1200 0 0 0.2 0.2 {}
T {local diode, two units,
so bias sits at vbn} -60 1560 0 0 0.2 0.2 {}
T {stage 1 replica and servo} 140 1040 0 0 0.3 0.3 {}
C {lab_pin.sym} 1220 1210 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1220 1310 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 1430 0 1 {name=l64 lab=vss}
T {RT1 scaled, two units in series} 1280 1200 0 0 0.2 0.2 {}
T {second unit of the pair} 1280 1300 0 0 0.2 0.2 {}
T {one load unit} 1280 1420 0 0 0.2 0.2 {}
N 1200 1180 1200 1100 {}
N 1200 1240 1200 1280 {}
N 1000 1230 1000 1200 {}
N 1000 1200 1000 1100 {}
T {MP1 scaled to the replica current} 920 1150 0 1 0.2 0.2 {}
N 1200 1340 1200 1370 {}
N 1200 1370 1000 1370 {}
N 1000 1370 1000 1260 {}
N 1200 1370 1200 1400 {}
C {lab_pin.sym} 1200 1540 0 0 {name=l65 lab=vss}
T {input device scaled,
keeps the tail Vds as in the stage} 1260 1580 0 0 0.2 0.2 {}
N 1200 1660 1200 1690 {}
N 1200 1690 1200 1900 {}
C {lab_pin.sym} 1240 1660 0 1 {name=l66 lab=bias}
T {2 units, 100 uA} 1260 1700 0 0 0.2 0.2 {}
N 1200 1460 1200 1480 {}
N 1200 1480 1200 1510 {}
N 1200 1570 1200 1630 {}
C {lab_wire.sym} 1200 1260 0 0 {name=l67 lab=topr1_a}
C {lab_wire.sym} 1100 1370 0 0 {name=l68 lab=topr1}
C {lab_wire.sym} 1000 1480 0 0 {name=l69 lab=rep1}
C {lab_wire.sym} 1200 1600 0 0 {name=l70 lab=srcr1}
C {lab_pin.sym} 780 1510 0 1 {name=l71 lab=vss}
T {four in parallel against three in series,
ratio 12/13 maps 1.30 V onto vref,
1 uA} 820 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1610 0 1 {name=l72 lab=vss}
T {three units to vss} 820 1600 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1700 0 1 {name=l73 lab=vss}
T {second unit} 820 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 1790 0 1 {name=l74 lab=vss}
T {third unit} 820 1780 0 0 0.2 0.2 {}
N 1200 1480 760 1480 {}
N 760 1540 760 1560 {}
N 760 1560 760 1580 {}
N 760 1640 760 1670 {}
N 760 1730 760 1760 {}
N 760 1820 760 1900 {}
C {lab_wire.sym} 680 1560 0 0 {name=l75 lab=sense1}
C {lab_wire.sym} 760 1655 0 0 {name=l76 lab=div1_a}
C {lab_wire.sym} 760 1745 0 0 {name=l77 lab=div1_b}
N 560 1220 560 1100 {}
T {dominant pole of the servo,
tied to vdd so the bleed gate follows the supply} 600 1190 0 0 0.2 0.2 {}
N 360 1220 360 1190 {}
N 360 1190 360 1100 {}
N 200 1220 200 1190 {}
N 200 1190 200 1100 {}
N 280 1540 280 1570 {}
N 280 1570 280 1900 {}
C {lab_pin.sym} 360 1400 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 200 1400 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 320 1540 0 1 {name=l80 lab=bias}
T {matches MOC} 400 1140 0 0 0.2 0.2 {}
T {mirror diode, lvt
so the pair keeps its Vds} 160 1140 0 1 0.2 0.2 {}
T {matches MOA} 460 1440 0 0 0.2 0.2 {}
T {long pair for
offset and gain} 180 1325 0 1 0.2 0.2 {}
T {half a unit, 25 uA} 240 1580 0 1 0.2 0.2 {}
N 320 1220 280 1220 {}
N 280 1220 240 1220 {}
N 200 1250 200 1280 {}
N 200 1280 200 1370 {}
N 200 1280 280 1280 {}
N 280 1280 280 1220 {}
N 360 1250 360 1310 {}
N 360 1310 360 1370 {}
N 360 1310 560 1310 {}
N 560 1310 920 1310 {}
N 920 1310 920 1230 {}
N 920 1230 960 1230 {}
N 560 1280 560 1310 {}
N 360 1430 360 1460 {}
N 360 1460 280 1460 {}
N 280 1460 200 1460 {}
N 200 1460 200 1430 {}
N 280 1460 280 1510 {}
N 760 1560 620 1560 {}
N 620 1560 620 1640 {}
N 620 1640 120 1640 {}
N 120 1640 120 1400 {}
N 120 1400 160 1400 {}
C {lab_wire.sym} 760 1310 0 0 {name=l81 lab=ctl1}
C {lab_wire.sym} 240 1280 0 0 {name=l82 lab=ota1_d}
C {lab_wire.sym} 240 1460 0 0 {name=l83 lab=ota1_s}
T {stage 2 replica and servo} 1600 1040 0 0 0.3 0.3 {}
C {lab_pin.sym} 1780 1210 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1780 1310 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1780 1430 0 0 {name=l86 lab=vss}
T {RT2 scaled, two units in series} 1720 1200 0 1 0.2 0.2 {}
T {second unit of the pair} 1720 1300 0 1 0.2 0.2 {}
T {one load unit} 1720 1420 0 1 0.2 0.2 {}
N 1800 1180 1800 1100 {}
N 1800 1240 1800 1280 {}
N 2000 1230 2000 1200 {}
N 2000 1200 2000 1100 {}
T {MP2 scaled to the replica current} 2080 1150 0 0 0.2 0.2 {}
N 1800 1340 1800 1370 {}
N 1800 1370 2000 1370 {}
N 2000 1370 2000 1260 {}
N 1800 1370 1800 1400 {}
C {lab_pin.sym} 1800 1540 0 1 {name=l87 lab=vss}
T {input device scaled,
keeps the tail Vds as in the stage} 1740 1580 0 1 0.2 0.2 {}
N 1800 1660 1800 1690 {}
N 1800 1690 1800 1900 {}
C {lab_pin.sym} 1760 1660 0 0 {name=l88 lab=bias}
T {2 units, 100 uA} 1740 1700 0 1 0.2 0.2 {}
N 1800 1460 1800 1480 {}
N 1800 1480 1800 1510 {}
N 1800 1570 1800 1630 {}
C {lab_wire.sym} 1800 1260 0 0 {name=l89 lab=topr2_a}
C {lab_wire.sym} 1900 1370 0 0 {name=l90 lab=topr2}
C {lab_wire.sym} 2000 1480 0 0 {name=l91 lab=rep2}
C {lab_wire.sym} 1800 1600 0 0 {name=l92 lab=srcr2}
C {lab_pin.sym} 2220 1510 0 0 {name=l93 lab=vss}
T {four in parallel against three in series,
ratio 12/13 maps 1.30 V onto vref,
1 uA} 2180 1500 0 1 0.2 0.2 {}
C {lab_pin.sym} 2220 1610 0 0 {name=l94 lab=vss}
T {three units to vss} 2180 1600 0 1 0.2 0.2 {}
C {lab_pin.sym} 2220 1700 0 0 {name=l95 lab=vss}
T {second unit} 2180 1690 0 1 0.2 0.2 {}
C {lab_pin.sym} 2220 1790 0 0 {name=l96 lab=vss}
T {third unit} 2180 1780 0 1 0.2 0.2 {}
N 1800 1480 2240 1480 {}
N 2240 1540 2240 1560 {}
N 2240 1560 2240 1580 {}
N 2240 1640 2240 1670 {}
N 2240 1730 2240 1760 {}
N 2240 1820 2240 1900 {}
C {lab_wire.sym} 2320 1560 0 0 {name=l97 lab=sense2}
C {lab_wire.sym} 2240 1655 0 0 {name=l98 lab=div2_a}
C {lab_wire.sym} 2240 1745 0 0 {name=l99 lab=div2_b}
N 2440 1220 2440 1100 {}
T {dominant pole of the servo,
tied to vdd so the bleed gate follows the supply} 2400 1190 0 1 0.2 0.2 {}
N 2640 1220 2640 1190 {}
N 2640 1190 2640 1100 {}
N 2800 1220 2800 1190 {}
N 2800 1190 2800 1100 {}
N 2720 1540 2720 1570 {}
N 2720 1570 2720 1900 {}
C {lab_pin.sym} 2640 1400 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 2800 1400 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2680 1540 0 0 {name=l102 lab=bias}
T {matches MOC} 2600 1140 0 1 0.2 0.2 {}
T {mirror diode, lvt
so the pair keeps its Vds} 2840 1140 0 0 0.2 0.2 {}
T {matches MOA} 2540 1440 0 1 0.2 0.2 {}
T {long pair for
offset and gain} 2820 1325 0 0 0.2 0.2 {}
T {half a unit, 25 uA} 2760 1580 0 0 0.2 0.2 {}
N 2680 1220 2720 1220 {}
N 2720 1220 2760 1220 {}
N 2800 1250 2800 1280 {}
N 2800 1280 2800 1370 {}
N 2800 1280 2720 1280 {}
N 2720 1280 2720 1220 {}
N 2640 1250 2640 1310 {}
N 2640 1310 2640 1370 {}
N 2640 1310 2440 1310 {}
N 2440 1310 2080 1310 {}
N 2080 1310 2080 1230 {}
N 2080 1230 2040 1230 {}
N 2440 1280 2440 1310 {}
N 2640 1430 2640 1460 {}
N 2640 1460 2720 1460 {}
N 2720 1460 2800 1460 {}
N 2800 1460 2800 1430 {}
N 2720 1460 2720 1510 {}
N 2240 1560 2380 1560 {}
N 2380 1560 2380 1640 {}
N 2380 1640 2880 1640 {}
N 2880 1640 2880 1400 {}
N 2880 1400 2840 1400 {}
C {lab_wire.sym} 2240 1310 0 0 {name=l103 lab=ctl2}
C {lab_wire.sym} 2760 1280 0 0 {name=l104 lab=ota2_d}
C {lab_wire.sym} 2760 1460 0 0 {name=l105 lab=ota2_s}
C {lab_pin.sym} 1240 1540 0 1 {name=l106 lab=vcm}
N -1300 1850 440 1850 {}
N 440 1850 2560 1850 {}
N 440 1850 440 1400 {}
N 440 1400 400 1400 {}
N 2560 1850 2560 1400 {}
N 2560 1400 2600 1400 {}
N 1200 1480 1720 1480 {}
N 1720 1480 1720 1540 {}
N 1720 1540 1760 1540 {}
N -1400 -800 -160 -800 {}
N -160 -800 120 -800 {}
N 120 -800 1240 -800 {}
N 1240 -800 1520 -800 {}
N -1400 1100 -860 1100 {}
N -860 1100 -610 1100 {}
N -610 1100 -270 1100 {}
N -270 1100 -110 1100 {}
N -110 1100 200 1100 {}
N 200 1100 360 1100 {}
N 360 1100 560 1100 {}
N 560 1100 1000 1100 {}
N 1000 1100 1200 1100 {}
N 1200 1100 1800 1100 {}
N 1800 1100 2000 1100 {}
N 2000 1100 2440 1100 {}
N 2440 1100 2640 1100 {}
N 2640 1100 2800 1100 {}
N -400 800 400 800 {}
N 400 800 1000 800 {}
N 1000 800 1800 800 {}
N 1800 800 3000 800 {}
N -1400 1900 -860 1900 {}
N -860 1900 -610 1900 {}
N -610 1900 -270 1900 {}
N -270 1900 -110 1900 {}
N -110 1900 280 1900 {}
N 280 1900 760 1900 {}
N 760 1900 1200 1900 {}
N 1200 1900 1800 1900 {}
N 1800 1900 2240 1900 {}
N 2240 1900 2720 1900 {}
N 2720 1900 3000 1900 {}
