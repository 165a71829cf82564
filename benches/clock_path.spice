* clock path: both interpolators and their slicer and deserialiser clock loads

* flip-flop clock pin
.subckt flop_pin clk vdd vss
xp ckn clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
xn ckn clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ends

* supplies, one for each interpolator so their currents read apart
vdd_cdr vdd_cdr 0 {vdd}
vdd_mon vdd_mon 0 {vdd}
vdd_load vdd_load 0 {vdd}

* bias, clock path on its own branch
xbias vbn vref 0 vdd_load 0 vbnc rx_bias
* starting guesses only, as in the grid bench: from an all-zero guess the
* bandgap's operating point at ff passes a singular gmin step
.nodeset v(vbn)=0.9 v(vbnc)=0.9 v(vref)=1.2 v(xbias.nb)=1.2 v(xbias.nb1)=0.9 v(xbias.tail)=0.43
.nodeset v(xbias.pg)={vdd-0.95} v(xbias.pg2)={vdd-0.95} v(xbias.od)={vdd-0.9}

* interpolators, each with its own input buffers on the clock pins
xpicdr ckip ckin ckqp ckqn wc15 wc14 wc13 wc12 wc11 wc10 wc9 wc8 wc7 wc6 wc5 wc4 wc3 wc2 wc1 wc0 sic sqc
+ clk_d clk_db clk_e clk_eb clk_ds clk_dsb clk_es clk_esb vbnc vdd_cdr 0 pi_cdr
xpimon ckip ckin ckqp ckqn wm15 wm14 wm13 wm12 wm11 wm10 wm9 wm8 wm7 wm6 wm5 wm4 wm3 wm2 wm1 wm0 sim sqm
+ clk_m clk_mb vbnc vdd_mon 0 pi_mon

* comparator inputs at the CTLE's output level, 50 mV apart so every slicer decides
vinp inp_src 0 1.325
vinn inn_src 0 1.275
vaux aux_src 0 1.3
rinp inp_src inp 1k
rinn inn_src inn 1k
raux aux_src aux 1k

* slicer clock loads: each comparator and its latch
xde clk_d inp inn aux aux de_p de_n vdd_load 0 strongarm
xde_latch de_n de_p de deb vdd_load 0 sr_latch
xdo clk_db inp inn aux aux do_p do_n vdd_load 0 strongarm
xdo_latch do_n do_p do dob vdd_load 0 sr_latch
xee clk_e inp inn aux aux ee_p ee_n vdd_load 0 strongarm
xee_latch ee_n ee_p ee eeb vdd_load 0 sr_latch
xeo clk_eb inp inn aux aux eo_p eo_n vdd_load 0 strongarm
xeo_latch eo_n eo_p eo eob vdd_load 0 sr_latch
xmon clk_m inp inn aux aux aux aux mon_p mon_n vdd_load 0 strongarm_mon
xmon_latch mon_n mon_p mon monb vdd_load 0 sr_latch
cde de 0 8f
cdo do 0 8f
cee ee 0 8f
ceo eo 0 8f
cmon mon 0 8f

* deserialiser branch: its flip-flop clock pins and wire
xds1 clk_ds vdd_load 0 flop_pin m=20
cw_ds clk_ds 0 15f
xdsb1 clk_dsb vdd_load 0 flop_pin m=5
cw_dsb clk_dsb 0 6f
xesb1 clk_esb vdd_load 0 flop_pin
cw_esb clk_esb 0 3f
