* pi_mon: monitor interpolator

.subckt pi_mon ip in qp qn w[15] w[14] w[13] w[12] w[11] w[10] w[9] w[8] w[7] w[6] w[5] w[4] w[3] w[2] w[1] w[0] si sq clk_m clk_mb vbn vdd vss
Xmix ip in qp qn w[15] w[14] w[13] w[12] w[11] w[10] w[9] w[8] w[7] w[6] w[5] w[4] w[3] w[2] w[1] w[0] si sq mix_p mix_n vbn vdd vss pi_mixer
Xconv mix_p mix_n conv convb vbn vdd vss cml2cmos
Xbuf conv clk_m vdd vss clkbuf
Xbufb convb clk_mb vdd vss clkbuf

* dummies, so the converter is loaded as in pi_cdr and clk_m tracks clk_d
Xdummy conv dummy vdd vss clkbuf
Xdummyb convb dummyb vdd vss clkbuf

* wire-load estimates, mixer to converter
Cw1 mix_p vss 10f
Cw2 mix_n vss 10f
.ends pi_mon
