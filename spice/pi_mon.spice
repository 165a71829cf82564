* pi_mon: monitor interpolator

.subckt pi_mon ckip ckin ckqp ckqn w[15] w[14] w[13] w[12] w[11] w[10] w[9] w[8] w[7] w[6] w[5] w[4] w[3] w[2] w[1] w[0] si sq clk_m clk_mb vbn vdd vss

* input buffers of its own, in parallel with pi_cdr's on the clock pins
Xinbuf_i ckip ckin ip in vbn vdd vss clk_inbuf
Xinbuf_q ckqp ckqn qp qn vbn vdd vss clk_inbuf

* mixer, converter and buffers
Xmix ip in qp qn w[15] w[14] w[13] w[12] w[11] w[10] w[9] w[8] w[7] w[6] w[5] w[4] w[3] w[2] w[1] w[0] si sq mix_p mix_n vbn vdd vss pi_mixer
Xconv mix_p mix_n conv convb vbn vdd vss cml2cmos
Xbuf conv clk_m vdd vss clkbuf
Xbufb convb clk_mb vdd vss clkbuf

* dummy edge mixer, turned a quadrant as in pi_cdr, so these input buffers
* carry the same two mixers as pi_cdr's and clk_m keeps clk_d's delay at
* equal codes
Xmixdummy qp qn in ip w[15] w[14] w[13] w[12] w[11] w[10] w[9] w[8] w[7] w[6] w[5] w[4] w[3] w[2] w[1] w[0] si sq dummy_p dummy_n vbn vdd vss pi_mixer
Cwd1 dummy_p vss 10f
Cwd2 dummy_n vss 10f

* dummies, so the converter is loaded as in pi_cdr and clk_m tracks clk_d
Xdummy conv dummy vdd vss clkbuf
Xdummyb convb dummyb vdd vss clkbuf

* wire-load estimates, mixer to converter
Cw1 mix_p vss 10f
Cw2 mix_n vss 10f
.ends pi_mon
