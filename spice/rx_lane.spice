* rx_lane: pads to deserialiser words

* ngspice silently drops every subcircuit port past the hundredth once the
* deck holds a .param, so the lane keeps under 100 ports. The CTLE outputs
* and the edge word are probed inside (xlane.ctlep, xlane.e[7]).

.subckt rx_lane padp padn ckip ckin ckqp ckqn long cal
+ tde[5] tde[4] tde[3] tde[2] tde[1] tde[0]
+ tdo[5] tdo[4] tdo[3] tdo[2] tdo[1] tdo[0]
+ tee[5] tee[4] tee[3] tee[2] tee[1] tee[0]
+ teo[5] teo[4] teo[3] teo[2] teo[1] teo[0]
+ tm[5] tm[4] tm[3] tm[2] tm[1] tm[0]
+ h[5] h[4] h[3] h[2] h[1] h[0]
+ wc[15] wc[14] wc[13] wc[12] wc[11] wc[10] wc[9] wc[8] wc[7] wc[6] wc[5] wc[4] wc[3] wc[2] wc[1] wc[0] sic sqc
+ wm[15] wm[14] wm[13] wm[12] wm[11] wm[10] wm[9] wm[8] wm[7] wm[6] wm[5] wm[4] wm[3] wm[2] wm[1] wm[0] sim sqm
+ d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] m[3] m[2] m[1] m[0] clk250 vdd vss

* supply ammeters, one a block group
vfront vdd vdd_front 0
vslicers vdd vdd_slicers 0
vclock vdd vdd_clock 0
vdeser vdd vdd_deser 0

* pads, termination and bias
xpadp padp inp vdd_front vss rx_pad
xpadn padn inn vdd_front vss rx_pad
xterm inp inn vcm vdd_front vss rx_term
xbias vbn vref vss vdd_front vss vbnc rx_bias

* equaliser
xctle inp inn vcm ctlep ctlen long cal vbn vref vdd_front vss ctle

* route to the five slicers, estimate
croutep ctlep vss 60f
crouten ctlen vss 60f

* data and edge slicers
xde ctlep ctlen clk_d tde[5] tde[4] tde[3] tde[2] tde[1] tde[0] de deb vbn vref vdd_slicers vss slicer
xdo ctlep ctlen clk_db tdo[5] tdo[4] tdo[3] tdo[2] tdo[1] tdo[0] do dob vbn vref vdd_slicers vss slicer
xee ctlep ctlen clk_e tee[5] tee[4] tee[3] tee[2] tee[1] tee[0] ee eeb vbn vref vdd_slicers vss slicer
xeo ctlep ctlen clk_eb teo[5] teo[4] teo[3] teo[2] teo[1] teo[0] eo eob vbn vref vdd_slicers vss slicer

* eye monitor
xmon ctlep ctlen clk_m tm[5] tm[4] tm[3] tm[2] tm[1] tm[0] h[5] h[4] h[3] h[2] h[1] h[0] mon monb vbn vref vdd_slicers vss monitor

* interpolators, each with its own input buffers on the clock path's bias
xpicdr ckip ckin ckqp ckqn wc[15] wc[14] wc[13] wc[12] wc[11] wc[10] wc[9] wc[8] wc[7] wc[6] wc[5] wc[4] wc[3] wc[2] wc[1] wc[0] sic sqc clk_d clk_db clk_e clk_eb clk_ds clk_dsb clk_es clk_esb vbnc vdd_clock vss pi_cdr
xpimon ckip ckin ckqp ckqn wm[15] wm[14] wm[13] wm[12] wm[11] wm[10] wm[9] wm[8] wm[7] wm[6] wm[5] wm[4] wm[3] wm[2] wm[1] wm[0] sim sqm clk_m clk_mb vbnc vdd_clock vss pi_mon

* deserialiser
xdeser de do ee eo mon clk_ds clk_dsb clk_es clk_esb d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] e[7] e[6] e[5] e[4] e[3] e[2] e[1] e[0] m[3] m[2] m[1] m[0] clk250 vdd_deser vss deser
.ends rx_lane
