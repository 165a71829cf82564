* deser: five 1 Gb/s slicer streams to 20 bits at clk250

* Inverter for the divider and the load and clk250 drivers
.subckt deser_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt deser de do ee eo mon clk_d clk_db clk_e clk_eb
+ d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0]
+ e[7] e[6] e[5] e[4] e[3] e[2] e[1] e[0]
+ m[3] m[2] m[1] m[0] clk250 vdd vss

* Retiming into the clk_d rising domain
* de is taken at clk_d falling, eo at the next clk_d falling. do and ee
* need no extra stage because the first shift stage (clk_d rising) already
* comes 500 ps after their latest change.
xrde de clk_db de0 vdd vss dff
xreo eo clk_db eo0 vdd vss dff

* Monitor: clk_e falling, then clk_d falling
* clk_e falling is the only edge whose window holds for every roam in
* +-16 codes. From there clk_d rising is too close at ss, so the bit waits
* for clk_d falling and lags de by one clk_d cycle.
xrm1 mon clk_eb mon1 vdd vss dff
xrm2 mon1 clk_db mon2 vdd vss dff

* Shift registers, newest bit in stage 1
xsd1 de0 clk_d de1 vdd vss dff
xsd2 de1 clk_d de2 vdd vss dff
xsd3 de2 clk_d de3 vdd vss dff
xsd4 de3 clk_d de4 vdd vss dff
xso1 do clk_d do1 vdd vss dff
xso2 do1 clk_d do2 vdd vss dff
xso3 do2 clk_d do3 vdd vss dff
xso4 do3 clk_d do4 vdd vss dff
xse1 ee clk_d ee1 vdd vss dff
xse2 ee1 clk_d ee2 vdd vss dff
xse3 ee2 clk_d ee3 vdd vss dff
xse4 ee3 clk_d ee4 vdd vss dff
xsf1 eo0 clk_d eo1 vdd vss dff
xsf2 eo1 clk_d eo2 vdd vss dff
xsf3 eo2 clk_d eo3 vdd vss dff
xsf4 eo3 clk_d eo4 vdd vss dff
xsm1 mon2 clk_d mon3 vdd vss dff
xsm2 mon3 clk_d mon4 vdd vss dff
xsm3 mon4 clk_d mon5 vdd vss dff
xsm4 mon5 clk_d mon6 vdd vss dff

* Divide by four
* A two-stage Johnson counter on clk_d falling. Every one of its four
* states is on the cycle, so it needs no reset.
xdiva divb_n clk_db diva vdd vss dff
xdivb diva clk_db divb vdd vss dff
* minimum inverter, one flip-flop input
xdivi divb divb_n vdd vss deser_inv

* Load clock and clk250
* The word is loaded on the rising edge of diva, half a clk_d cycle after the
* shift registers move. clk250 is the inverse, so the outputs are steady for
* two clk_d cycles on either side of its rising edge.
* The first stages are minimum, a light load on diva. The last stages are
* three times minimum for 20 clock pins and 15 fF (load) and for the logic's
* clock root of about 50 fF (clk250).
xldi diva diva_n vdd vss deser_inv wn=0.42 wp=0.84
xldb diva_n load vdd vss deser_inv wn=1.26 wp=2.52
xcki diva_n clk250_n vdd vss deser_inv wn=0.42 wp=0.84
xckb clk250_n clk250 vdd vss deser_inv wn=1.26 wp=2.52

* Parallel load, oldest bit at index 0
xld0 de4 load d[0] vdd vss dff
xld1 do4 load d[1] vdd vss dff
xld2 de3 load d[2] vdd vss dff
xld3 do3 load d[3] vdd vss dff
xld4 de2 load d[4] vdd vss dff
xld5 do2 load d[5] vdd vss dff
xld6 de1 load d[6] vdd vss dff
xld7 do1 load d[7] vdd vss dff
xle0 eo4 load e[0] vdd vss dff
xle1 ee4 load e[1] vdd vss dff
xle2 eo3 load e[2] vdd vss dff
xle3 ee3 load e[3] vdd vss dff
xle4 eo2 load e[4] vdd vss dff
xle5 ee2 load e[5] vdd vss dff
xle6 eo1 load e[6] vdd vss dff
xle7 ee1 load e[7] vdd vss dff
xlm0 mon6 load m[0] vdd vss dff
xlm1 mon5 load m[1] vdd vss dff
xlm2 mon4 load m[2] vdd vss dff
xlm3 mon3 load m[3] vdd vss dff

* Wire-load estimates
* Clock nets span the 46 flip-flops, about 150 um for clk_d and load.
cwd clk_d vss 15f
cwdb clk_db vss 6f
cweb clk_eb vss 3f
cwld load vss 15f
.ends
