v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two source-degenerated stages, long and short setting, output common mode servoed to 12/13 of vref} -600 -1500 0 0 0.4 0.4 {}
C {ipin.sym} -600 -1200 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -1140 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -1080 0 0 {name=p3 lab=vcm}
C {opin.sym} -600 -1020 0 0 {name=p4 lab=outp}
C {opin.sym} -600 -960 0 0 {name=p5 lab=outn}
C {ipin.sym} -600 -900 0 0 {name=p6 lab=long}
C {ipin.sym} -600 -840 0 0 {name=p7 lab=cal}
C {ipin.sym} -600 -780 0 0 {name=p8 lab=vbn}
C {ipin.sym} -600 -720 0 0 {name=p9 lab=vref}
C {iopin.sym} -600 -660 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 -600 0 0 {name=p11 lab=vss}
T {switch drive} -300 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -780 0 0 {name=MLP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -810 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -780 0 0 {name=l2 lab=long}
C {lab_pin.sym} 20 -750 0 1 {name=l3 lab=long_b}
C {lab_pin.sym} 20 -780 0 1 {name=l4 lab=vdd}
T {drives two switch gates} 40 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -780 0 0 {name=MLN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -810 0 1 {name=l5 lab=long_b}
C {lab_pin.sym} 400 -780 0 0 {name=l6 lab=long}
C {lab_pin.sym} 440 -750 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 -780 0 1 {name=l8 lab=vss}
T {half the pfet, static control} 460 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -780 0 0 {name=MCP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -810 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 -780 0 0 {name=l10 lab=cal}
C {lab_pin.sym} 860 -750 0 1 {name=l11 lab=cal_b}
C {lab_pin.sym} 860 -780 0 1 {name=l12 lab=vdd}
T {drives four switch gates} 880 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -780 0 0 {name=MCN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -810 0 1 {name=l13 lab=cal_b}
C {lab_pin.sym} 1240 -780 0 0 {name=l14 lab=cal}
C {lab_pin.sym} 1280 -750 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 -780 0 1 {name=l16 lab=vss}
T {half the pfet, static control} 1300 -840 0 0 0.2 0.2 {}
T {input switches, open in cal} -300 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -520 0 0 {name=MIP L=0.5 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -550 0 1 {name=l17 lab=gate_p}
C {lab_pin.sym} -20 -520 0 0 {name=l18 lab=cal_b}
C {lab_pin.sym} 20 -490 0 1 {name=l19 lab=inp}
C {lab_pin.sym} 20 -520 0 1 {name=l20 lab=vss}
T {native, so 0.7 V of drive at 1.1 V still gives about 65 ohm and a pole above 20 GHz} 40 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 420 -520 0 0 {name=MIN L=0.5 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 440 -550 0 1 {name=l21 lab=gate_n}
C {lab_pin.sym} 400 -520 0 0 {name=l22 lab=cal_b}
C {lab_pin.sym} 440 -490 0 1 {name=l23 lab=inn}
C {lab_pin.sym} 440 -520 0 1 {name=l24 lab=vss}
T {matches MIP} 460 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 840 -520 0 0 {name=MTP L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 860 -550 0 1 {name=l25 lab=gate_p}
C {lab_pin.sym} 820 -520 0 0 {name=l26 lab=cal}
C {lab_pin.sym} 860 -490 0 1 {name=l27 lab=vcm}
C {lab_pin.sym} 860 -520 0 1 {name=l28 lab=vss}
T {ties the gate to vcm in cal, low enough in ohms to hold the gate against the open switch} 880 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1260 -520 0 0 {name=MTN L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1280 -550 0 1 {name=l29 lab=gate_n}
C {lab_pin.sym} 1240 -520 0 0 {name=l30 lab=cal}
C {lab_pin.sym} 1280 -490 0 1 {name=l31 lab=vcm}
C {lab_pin.sym} 1280 -520 0 1 {name=l32 lab=vss}
T {matches MTP} 1300 -580 0 0 0.2 0.2 {}
T {local bias, keeps the tails off vbn} -300 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=MB1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l37 lab=bias_d}
C {lab_pin.sym} -20 -260 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 20 -230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=l40 lab=vss}
T {two reference units, 100 uA, 8 um2 of gate on vbn} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -260 0 0 {name=MB2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -290 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 400 -260 0 0 {name=l42 lab=bias_d}
C {lab_pin.sym} 440 -230 0 1 {name=l43 lab=bias_d}
C {lab_pin.sym} 440 -260 0 1 {name=l44 lab=vdd}
T {mirror diode, lvt for headroom, long for matching} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -260 0 0 {name=MB3 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -290 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 820 -260 0 0 {name=l46 lab=bias_d}
C {lab_pin.sym} 860 -230 0 1 {name=l47 lab=bias}
C {lab_pin.sym} 860 -260 0 1 {name=l48 lab=vdd}
T {copies 100 uA into the local diode} 880 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -260 0 0 {name=MB4 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -290 0 1 {name=l49 lab=bias}
C {lab_pin.sym} 1240 -260 0 0 {name=l50 lab=bias}
C {lab_pin.sym} 1280 -230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1280 -260 0 1 {name=l52 lab=vss}
T {local diode, two units, so bias sits at vbn} 1300 -320 0 0 0.2 0.2 {}
T {stage 1} -300 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1P L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l53 lab=mid_n}
C {lab_pin.sym} -20 0 0 0 {name=l54 lab=gate_p}
C {lab_pin.sym} 20 30 0 1 {name=l55 lab=src1_p}
C {lab_pin.sym} 20 0 0 1 {name=l56 lab=vss}
T {gm about 6.5 mS at 0.4 mA, gm/Id near 16} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M1N L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l57 lab=mid_p}
C {lab_pin.sym} 400 0 0 0 {name=l58 lab=gate_n}
C {lab_pin.sym} 440 30 0 1 {name=l59 lab=src1_n}
C {lab_pin.sym} 440 0 0 1 {name=l60 lab=vss}
T {matches M1P} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MT1P L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l61 lab=src1_p}
C {lab_pin.sym} 820 0 0 0 {name=l62 lab=bias}
C {lab_pin.sym} 860 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l64 lab=vss}
T {tail, 8 units of 50 uA} 880 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MT1N L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l65 lab=src1_n}
C {lab_pin.sym} 1240 0 0 0 {name=l66 lab=bias}
C {lab_pin.sym} 1280 30 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l68 lab=vss}
T {matches MT1P} 1300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=R1P W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 1680 -30 0 0 {name=l69 lab=top1}
C {lab_pin.sym} 1680 30 0 0 {name=l70 lab=mid_p}
C {lab_pin.sym} 1660 0 0 0 {name=l71 lab=vss}
T {load, four 3.2 kohm units for 800 ohm, 0.32 V drop at 0.4 mA} 1720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R1N W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 2100 -30 0 0 {name=l72 lab=top1}
C {lab_pin.sym} 2100 30 0 0 {name=l73 lab=mid_n}
C {lab_pin.sym} 2080 0 0 0 {name=l74 lab=vss}
T {matches R1P} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 0 0 0 {name=RD1 W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 2520 -30 0 0 {name=l275 lab=mid_n}
C {lab_pin.sym} 2520 30 0 0 {name=l276 lab=mid_p}
C {lab_pin.sym} 2500 0 0 0 {name=l277 lab=vss}
T {differential shunt, two units for 1.6 kohm, halves stage 1's gain so the long eye stays inside the monitor's span; carries no common-mode current} 2560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=RT1 W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 0 230 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 0 290 0 0 {name=l76 lab=top1}
C {lab_pin.sym} -20 260 0 0 {name=l77 lab=vss}
T {top resistor, holds the common-mode node defined whatever the bleed does} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 260 0 0 {name=MP1 L=0.35 W=140 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 400 260 0 0 {name=l79 lab=ctl1}
C {lab_pin.sym} 440 290 0 1 {name=l80 lab=top1}
C {lab_pin.sym} 440 260 0 1 {name=l81 lab=vdd}
T {servoed bleed, lvt and wide so it carries most of both tails at ss with 0.1 V across} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 260 0 0 {name=RS1 W=1.41 L=6.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 230 0 0 {name=l82 lab=src1_p}
C {lab_pin.sym} 840 290 0 0 {name=l83 lab=src1_n}
C {lab_pin.sym} 820 260 0 0 {name=l84 lab=vss}
T {degeneration in the long setting} 880 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 260 0 0 {name=RH1P W=1.41 L=5.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 230 0 0 {name=l85 lab=src1_p}
C {lab_pin.sym} 1260 290 0 0 {name=l86 lab=sh1_p}
C {lab_pin.sym} 1240 260 0 0 {name=l87 lab=vss}
T {shunt half, with MH1 sets the short setting} 1300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=MH1 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l88 lab=sh1_p}
C {lab_pin.sym} 1660 260 0 0 {name=l89 lab=long_b}
C {lab_pin.sym} 1700 290 0 1 {name=l90 lab=sh1_n}
C {lab_pin.sym} 1700 260 0 1 {name=l91 lab=vss}
T {on in short, Ron small against the shunt} 1720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 260 0 0 {name=RH1N W=1.41 L=5.52 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 230 0 0 {name=l92 lab=src1_n}
C {lab_pin.sym} 2100 290 0 0 {name=l93 lab=sh1_n}
C {lab_pin.sym} 2080 260 0 0 {name=l94 lab=vss}
T {matches RH1P} 2140 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CS1 model=cap_mim_m3_1 W=5.54 L=5.54 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l95 lab=src1_p}
C {lab_pin.sym} 0 550 0 0 {name=l96 lab=src1_n}
T {zero in the short setting} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 520 0 0 {name=CB1P model=cap_mim_m3_1 W=14.77 L=14.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l97 lab=src1_p}
C {lab_pin.sym} 420 550 0 0 {name=l98 lab=cb1_p}
T {added in long, twice the needed value as it is split} 460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MC1 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l99 lab=cb1_p}
C {lab_pin.sym} 820 520 0 0 {name=l100 lab=long}
C {lab_pin.sym} 860 550 0 1 {name=l101 lab=cb1_n}
C {lab_pin.sym} 860 520 0 1 {name=l102 lab=vss}
T {on in long, Ron pole far above 1 GHz} 880 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 520 0 0 {name=CB1N model=cap_mim_m3_1 W=14.77 L=14.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l103 lab=src1_n}
C {lab_pin.sym} 1260 550 0 0 {name=l104 lab=cb1_n}
T {matches CB1P} 1300 460 0 0 0.2 0.2 {}
T {stage 2} -300 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=M2P L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l109 lab=outn}
C {lab_pin.sym} -20 780 0 0 {name=l110 lab=mid_p}
C {lab_pin.sym} 20 810 0 1 {name=l111 lab=src2_p}
C {lab_pin.sym} 20 780 0 1 {name=l112 lab=vss}
T {gm about 10 mS at 0.8 mA, gate load on stage 1 kept near 30 fF} 40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 780 0 0 {name=M2N L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l113 lab=outp}
C {lab_pin.sym} 400 780 0 0 {name=l114 lab=mid_n}
C {lab_pin.sym} 440 810 0 1 {name=l115 lab=src2_n}
C {lab_pin.sym} 440 780 0 1 {name=l116 lab=vss}
T {matches M2P} 460 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=MT2P L=1 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l117 lab=src2_p}
C {lab_pin.sym} 820 780 0 0 {name=l118 lab=bias}
C {lab_pin.sym} 860 810 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 860 780 0 1 {name=l120 lab=vss}
T {tail, 16 units of 50 uA} 880 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=MT2N L=1 W=4 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l121 lab=src2_n}
C {lab_pin.sym} 1240 780 0 0 {name=l122 lab=bias}
C {lab_pin.sym} 1280 810 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1280 780 0 1 {name=l124 lab=vss}
T {matches MT2P} 1300 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 780 0 0 {name=R2P W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 1680 750 0 0 {name=l125 lab=top2}
C {lab_pin.sym} 1680 810 0 0 {name=l126 lab=outp}
C {lab_pin.sym} 1660 780 0 0 {name=l127 lab=vss}
T {eight units for 400 ohm, output pole near 3.5 GHz with 110 fF} 1720 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 780 0 0 {name=R2N W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 2100 750 0 0 {name=l128 lab=top2}
C {lab_pin.sym} 2100 810 0 0 {name=l129 lab=outn}
C {lab_pin.sym} 2080 780 0 0 {name=l130 lab=vss}
T {matches R2P} 2140 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=RT2 W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 0 1010 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 0 1070 0 0 {name=l132 lab=top2}
C {lab_pin.sym} -20 1040 0 0 {name=l133 lab=vss}
T {top resistor, same role as RT1} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1040 0 0 {name=MP2 L=0.35 W=280 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 400 1040 0 0 {name=l135 lab=ctl2}
C {lab_pin.sym} 440 1070 0 1 {name=l136 lab=top2}
C {lab_pin.sym} 440 1040 0 1 {name=l137 lab=vdd}
T {servoed bleed, twice MP1} 460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1040 0 0 {name=RS2 W=2.85 L=5.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1010 0 0 {name=l138 lab=src2_p}
C {lab_pin.sym} 840 1070 0 0 {name=l139 lab=src2_n}
C {lab_pin.sym} 820 1040 0 0 {name=l140 lab=vss}
T {degeneration in the long setting} 880 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1040 0 0 {name=RH2P W=2.85 L=4.36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1010 0 0 {name=l141 lab=src2_p}
C {lab_pin.sym} 1260 1070 0 0 {name=l142 lab=sh2_p}
C {lab_pin.sym} 1240 1040 0 0 {name=l143 lab=vss}
T {shunt half, with MH2 sets the short setting} 1300 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=MH2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l144 lab=sh2_p}
C {lab_pin.sym} 1660 1040 0 0 {name=l145 lab=long_b}
C {lab_pin.sym} 1700 1070 0 1 {name=l146 lab=sh2_n}
C {lab_pin.sym} 1700 1040 0 1 {name=l147 lab=vss}
T {on in short, Ron small against the shunt} 1720 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1040 0 0 {name=RH2N W=2.85 L=4.36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1010 0 0 {name=l148 lab=src2_n}
C {lab_pin.sym} 2100 1070 0 0 {name=l149 lab=sh2_n}
C {lab_pin.sym} 2080 1040 0 0 {name=l150 lab=vss}
T {matches RH2P} 2140 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CS2 model=cap_mim_m3_1 W=8.27 L=8.27 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l151 lab=src2_p}
C {lab_pin.sym} 0 1330 0 0 {name=l152 lab=src2_n}
T {zero in the short setting} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1300 0 0 {name=CB2P model=cap_mim_m3_1 W=21.24 L=21.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l153 lab=src2_p}
C {lab_pin.sym} 420 1330 0 0 {name=l154 lab=cb2_p}
T {added in long, twice the needed value as it is split} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MC2 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l155 lab=cb2_p}
C {lab_pin.sym} 820 1300 0 0 {name=l156 lab=long}
C {lab_pin.sym} 860 1330 0 1 {name=l157 lab=cb2_n}
C {lab_pin.sym} 860 1300 0 1 {name=l158 lab=vss}
T {on in long, Ron pole far above 1 GHz} 880 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1300 0 0 {name=CB2N model=cap_mim_m3_1 W=21.24 L=21.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 0 {name=l159 lab=src2_n}
C {lab_pin.sym} 1260 1330 0 0 {name=l160 lab=cb2_n}
T {matches CB2P} 1300 1240 0 0 0.2 0.2 {}
T {stage 1 replica and servo} -300 1540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=MPR1 L=0.35 W=17.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l166 lab=ctl1}
C {lab_pin.sym} 20 1590 0 1 {name=l167 lab=topr1}
C {lab_pin.sym} 20 1560 0 1 {name=l168 lab=vdd}
T {MP1 scaled to the replica current} 40 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1560 0 0 {name=RTR1A W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1530 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 420 1590 0 0 {name=l170 lab=topr1_a}
C {lab_pin.sym} 400 1560 0 0 {name=l171 lab=vss}
T {RT1 scaled, two units in series} 460 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1560 0 0 {name=RTR1B W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1530 0 0 {name=l172 lab=topr1_a}
C {lab_pin.sym} 840 1590 0 0 {name=l173 lab=topr1}
C {lab_pin.sym} 820 1560 0 0 {name=l174 lab=vss}
T {second unit of the pair} 880 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1560 0 0 {name=RR1 W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1530 0 0 {name=l175 lab=topr1}
C {lab_pin.sym} 1260 1590 0 0 {name=l176 lab=rep1}
C {lab_pin.sym} 1240 1560 0 0 {name=l177 lab=vss}
T {one load unit} 1300 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1560 0 0 {name=MR1 L=0.15 W=10.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l178 lab=rep1}
C {lab_pin.sym} 1660 1560 0 0 {name=l179 lab=vcm}
C {lab_pin.sym} 1700 1590 0 1 {name=l180 lab=srcr1}
C {lab_pin.sym} 1700 1560 0 1 {name=l181 lab=vss}
T {input device scaled, keeps the tail Vds as in the stage} 1720 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1560 0 0 {name=MTR1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l182 lab=srcr1}
C {lab_pin.sym} 2080 1560 0 0 {name=l183 lab=bias}
C {lab_pin.sym} 2120 1590 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 2120 1560 0 1 {name=l185 lab=vss}
T {2 units, 100 uA} 2140 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1820 0 0 {name=RDA1 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=4}
C {lab_pin.sym} 0 1790 0 0 {name=l186 lab=rep1}
C {lab_pin.sym} 0 1850 0 0 {name=l187 lab=sense1}
C {lab_pin.sym} -20 1820 0 0 {name=l188 lab=vss}
T {four in parallel against three in series, ratio 12/13 maps 1.30 V onto vref, 1 uA} 40 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 1820 0 0 {name=RDB1 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1790 0 0 {name=l189 lab=sense1}
C {lab_pin.sym} 420 1850 0 0 {name=l190 lab=div1_a}
C {lab_pin.sym} 400 1820 0 0 {name=l191 lab=vss}
T {three units to vss} 460 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 840 1820 0 0 {name=RDC1 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1790 0 0 {name=l192 lab=div1_a}
C {lab_pin.sym} 840 1850 0 0 {name=l193 lab=div1_b}
C {lab_pin.sym} 820 1820 0 0 {name=l194 lab=vss}
T {second unit} 880 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1260 1820 0 0 {name=RDD1 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1790 0 0 {name=l195 lab=div1_b}
C {lab_pin.sym} 1260 1850 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 1240 1820 0 0 {name=l197 lab=vss}
T {third unit} 1300 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1820 0 0 {name=MOA1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l198 lab=ota1_d}
C {lab_pin.sym} 1660 1820 0 0 {name=l199 lab=sense1}
C {lab_pin.sym} 1700 1850 0 1 {name=l200 lab=ota1_s}
C {lab_pin.sym} 1700 1820 0 1 {name=l201 lab=vss}
T {long pair for offset and gain} 1720 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1820 0 0 {name=MOB1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=l202 lab=ctl1}
C {lab_pin.sym} 2080 1820 0 0 {name=l203 lab=vref}
C {lab_pin.sym} 2120 1850 0 1 {name=l204 lab=ota1_s}
C {lab_pin.sym} 2120 1820 0 1 {name=l205 lab=vss}
T {matches MOA} 2140 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=MOC1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} -20 2080 0 0 {name=l207 lab=ota1_d}
C {lab_pin.sym} 20 2110 0 1 {name=l208 lab=ota1_d}
C {lab_pin.sym} 20 2080 0 1 {name=l209 lab=vdd}
T {mirror diode, lvt so the pair keeps its Vds} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2080 0 0 {name=MOD1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2050 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 400 2080 0 0 {name=l211 lab=ota1_d}
C {lab_pin.sym} 440 2110 0 1 {name=l212 lab=ctl1}
C {lab_pin.sym} 440 2080 0 1 {name=l213 lab=vdd}
T {matches MOC} 460 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2080 0 0 {name=MOT1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2050 0 1 {name=l214 lab=ota1_s}
C {lab_pin.sym} 820 2080 0 0 {name=l215 lab=bias}
C {lab_pin.sym} 860 2110 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 860 2080 0 1 {name=l217 lab=vss}
T {half a unit, 25 uA} 880 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2080 0 0 {name=CC1 model=cap_mim_m3_1 W=18.56 L=18.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2050 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 1260 2110 0 0 {name=l219 lab=ctl1}
T {dominant pole of the servo, tied to vdd so the bleed gate follows the supply} 1300 2020 0 0 0.2 0.2 {}
T {stage 2 replica and servo} -300 2320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2340 0 0 {name=MPR2 L=0.35 W=17.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} -20 2340 0 0 {name=l221 lab=ctl2}
C {lab_pin.sym} 20 2370 0 1 {name=l222 lab=topr2}
C {lab_pin.sym} 20 2340 0 1 {name=l223 lab=vdd}
T {MP2 scaled to the replica current} 40 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 2340 0 0 {name=RTR2A W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 2310 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 420 2370 0 0 {name=l225 lab=topr2_a}
C {lab_pin.sym} 400 2340 0 0 {name=l226 lab=vss}
T {RT2 scaled, two units in series} 460 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 2340 0 0 {name=RTR2B W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2310 0 0 {name=l227 lab=topr2_a}
C {lab_pin.sym} 840 2370 0 0 {name=l228 lab=topr2}
C {lab_pin.sym} 820 2340 0 0 {name=l229 lab=vss}
T {second unit of the pair} 880 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 2340 0 0 {name=RR2 W=1.41 L=12.67 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2310 0 0 {name=l230 lab=topr2}
C {lab_pin.sym} 1260 2370 0 0 {name=l231 lab=rep2}
C {lab_pin.sym} 1240 2340 0 0 {name=l232 lab=vss}
T {one load unit} 1300 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 2340 0 0 {name=MR2 L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 2310 0 1 {name=l233 lab=rep2}
C {lab_pin.sym} 1660 2340 0 0 {name=l234 lab=rep1}
C {lab_pin.sym} 1700 2370 0 1 {name=l235 lab=srcr2}
C {lab_pin.sym} 1700 2340 0 1 {name=l236 lab=vss}
T {input device scaled, keeps the tail Vds as in the stage} 1720 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2340 0 0 {name=MTR2 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2310 0 1 {name=l237 lab=srcr2}
C {lab_pin.sym} 2080 2340 0 0 {name=l238 lab=bias}
C {lab_pin.sym} 2120 2370 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 2120 2340 0 1 {name=l240 lab=vss}
T {2 units, 100 uA} 2140 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2600 0 0 {name=RDA2 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=4}
C {lab_pin.sym} 0 2570 0 0 {name=l241 lab=rep2}
C {lab_pin.sym} 0 2630 0 0 {name=l242 lab=sense2}
C {lab_pin.sym} -20 2600 0 0 {name=l243 lab=vss}
T {four in parallel against three in series, ratio 12/13 maps 1.30 V onto vref, 1 uA} 40 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 420 2600 0 0 {name=RDB2 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 2570 0 0 {name=l244 lab=sense2}
C {lab_pin.sym} 420 2630 0 0 {name=l245 lab=div2_a}
C {lab_pin.sym} 400 2600 0 0 {name=l246 lab=vss}
T {three units to vss} 460 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 840 2600 0 0 {name=RDC2 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2570 0 0 {name=l247 lab=div2_a}
C {lab_pin.sym} 840 2630 0 0 {name=l248 lab=div2_b}
C {lab_pin.sym} 820 2600 0 0 {name=l249 lab=vss}
T {second unit} 880 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1260 2600 0 0 {name=RDD2 W=0.69 L=127 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2570 0 0 {name=l250 lab=div2_b}
C {lab_pin.sym} 1260 2630 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1240 2600 0 0 {name=l252 lab=vss}
T {third unit} 1300 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2600 0 0 {name=MOA2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 1 {name=l253 lab=ota2_d}
C {lab_pin.sym} 1660 2600 0 0 {name=l254 lab=sense2}
C {lab_pin.sym} 1700 2630 0 1 {name=l255 lab=ota2_s}
C {lab_pin.sym} 1700 2600 0 1 {name=l256 lab=vss}
T {long pair for offset and gain} 1720 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2600 0 0 {name=MOB2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=l257 lab=ctl2}
C {lab_pin.sym} 2080 2600 0 0 {name=l258 lab=vref}
C {lab_pin.sym} 2120 2630 0 1 {name=l259 lab=ota2_s}
C {lab_pin.sym} 2120 2600 0 1 {name=l260 lab=vss}
T {matches MOA} 2140 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2860 0 0 {name=MOC2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} -20 2860 0 0 {name=l262 lab=ota2_d}
C {lab_pin.sym} 20 2890 0 1 {name=l263 lab=ota2_d}
C {lab_pin.sym} 20 2860 0 1 {name=l264 lab=vdd}
T {mirror diode, lvt so the pair keeps its Vds} 40 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2860 0 0 {name=MOD2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2830 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 400 2860 0 0 {name=l266 lab=ota2_d}
C {lab_pin.sym} 440 2890 0 1 {name=l267 lab=ctl2}
C {lab_pin.sym} 440 2860 0 1 {name=l268 lab=vdd}
T {matches MOC} 460 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2860 0 0 {name=MOT2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2830 0 1 {name=l269 lab=ota2_s}
C {lab_pin.sym} 820 2860 0 0 {name=l270 lab=bias}
C {lab_pin.sym} 860 2890 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 860 2860 0 1 {name=l272 lab=vss}
T {half a unit, 25 uA} 880 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2860 0 0 {name=CC2 model=cap_mim_m3_1 W=18.56 L=18.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2830 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1260 2890 0 0 {name=l274 lab=ctl2}
T {dominant pole of the servo, tied to vdd so the bleed gate follows the supply} 1300 2800 0 0 0.2 0.2 {}
