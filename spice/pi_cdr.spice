* pi_cdr: data and edge interpolators of the CDR

.subckt pi_cdr ckip ckin ckqp ckqn w[15] w[14] w[13] w[12] w[11] w[10] w[9] w[8] w[7] w[6] w[5] w[4] w[3] w[2] w[1] w[0] si sq clk_d clk_db clk_e clk_eb clk_ds clk_dsb clk_es clk_esb vbn vdd vss

* input buffers of its own, I and Q
* pi_mon has its own pair on the same clock pins, so the monitor's
* code-dependent mixer load never reaches ip, in, qp or qn. A buffer in
* series in front of one interpolator alone would delay one clock against
* the other, so both pairs hang in parallel on the pins.
Xinbuf_i ckip ckin ip in vbn vdd vss clk_inbuf
Xinbuf_q ckqp ckqn qp qn vbn vdd vss clk_inbuf

* data mixer
Xmixd ip in qp qn w[15] w[14] w[13] w[12] w[11] w[10] w[9] w[8] w[7] w[6] w[5] w[4] w[3] w[2] w[1] w[0] si sq mixd_p mixd_n vbn vdd vss pi_mixer
Xconvd mixd_p mixd_n convd convdb vbn vdd vss cml2cmos
Xbufd convd clk_d vdd vss clkbuf
Xbufdb convdb clk_db vdd vss clkbuf

* edge mixer, inputs turned a quadrant so it runs 16 codes late
Xmixe qp qn in ip w[15] w[14] w[13] w[12] w[11] w[10] w[9] w[8] w[7] w[6] w[5] w[4] w[3] w[2] w[1] w[0] si sq mixe_p mixe_n vbn vdd vss pi_mixer
Xconve mixe_p mixe_n conve conveb vbn vdd vss cml2cmos
Xbufe conve clk_e vdd vss clkbuf
Xbufeb conveb clk_eb vdd vss clkbuf

* deserialiser branch
* clk_d to clk_eb each drive one slicer and nothing else, so the edge clock
* stays a quarter period after the data clock. The deserialiser's unequal
* flip-flop loads hang on these buffers instead, one on every converter
* output so the converters see equal loads too.
Xbufds convd clk_ds vdd vss clkbuf
Xbufdsb convdb clk_dsb vdd vss clkbuf
Xbufes conve clk_es vdd vss clkbuf
Xbufesb conveb clk_esb vdd vss clkbuf

* wire-load estimates, mixer to converter
Cwd1 mixd_p vss 10f
Cwd2 mixd_n vss 10f
Cwe1 mixe_p vss 10f
Cwe2 mixe_n vss 10f
.ends pi_cdr
