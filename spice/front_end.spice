* front_end: pads, termination, bias, CTLE and the five slicers it drives
* ports: padp padn long cal ck_de ck_do ck_ee ck_eo ck_mon tde[5:0] tdo[5:0] tee[5:0] teo[5:0] tm[5:0] h[5:0] de do ee eo mon outp outn vbn vref vdd vss

.subckt front_end padp padn long cal ck_de ck_do ck_ee ck_eo ck_mon
+ tde[5] tde[4] tde[3] tde[2] tde[1] tde[0]
+ tdo[5] tdo[4] tdo[3] tdo[2] tdo[1] tdo[0]
+ tee[5] tee[4] tee[3] tee[2] tee[1] tee[0]
+ teo[5] teo[4] teo[3] teo[2] teo[1] teo[0]
+ tm[5] tm[4] tm[3] tm[2] tm[1] tm[0]
+ h[5] h[4] h[3] h[2] h[1] h[0]
+ de do ee eo mon outp outn vbn vref vdd vss

* pads, termination and bias
xpadp padp inp vdd vss rx_pad
xpadn padn inn vdd vss rx_pad
xterm inp inn vcm vdd vss rx_term
xbias vbn vref vss vdd vss vbnc rx_bias

* equaliser
xctle inp inn vcm outp outn long cal vbn vref vdd vss ctle

* route to the five slicers, estimate
croutep outp vss 60f
crouten outn vss 60f

* data and edge slicers, and the monitor
xde outp outn ck_de tde[5] tde[4] tde[3] tde[2] tde[1] tde[0] de deb vbn vref vdd vss slicer
xdo outp outn ck_do tdo[5] tdo[4] tdo[3] tdo[2] tdo[1] tdo[0] do dob vbn vref vdd vss slicer
xee outp outn ck_ee tee[5] tee[4] tee[3] tee[2] tee[1] tee[0] ee eeb vbn vref vdd vss slicer
xeo outp outn ck_eo teo[5] teo[4] teo[3] teo[2] teo[1] teo[0] eo eob vbn vref vdd vss slicer
xmon outp outn ck_mon tm[5] tm[4] tm[3] tm[2] tm[1] tm[0] h[5] h[4] h[3] h[2] h[1] h[0] mon monb vbn vref vdd vss monitor

* deserialiser flip-flop input plus wire on q, wire only on qb
cde de vss 8f
cdo do vss 8f
cee ee vss 8f
ceo eo vss 8f
cmon mon vss 8f
cdeb deb vss 3f
cdob dob vss 3f
ceeb eeb vss 3f
ceob eob vss 3f
cmonb monb vss 3f
.ends front_end
