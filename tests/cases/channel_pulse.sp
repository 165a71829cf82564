Long channel pulse response, transient and AC
* One 1 V differential pulse of 500 ps (40 ps edges, 50% points 500 ps apart) on the
* victim; aggressors quiet, every port held by 50 ohm.

.include $ROOT/board/channel.spice

Vp sp 0 dc 0 ac 0.5 pulse(0 0.5 1n 40p 40p 460p 1)
Vn sn 0 dc 0 ac 0.5 180 pulse(0 -0.5 1n 40p 40p 460p 1)
Rtp sp tp 50
Rtn sn tn 50
R1tp a1tp 0 50
R1tn a1tn 0 50
R2tp a2tp 0 50
R2tn a2tn 0 50
X1 tp tn a1tp a1tn a2tp a2tn rp rn a1rp a1rn a2rp a2rn channel_long
Rrp rp 0 50
Rrn rn 0 50
R1rp a1rp 0 50
R1rn a1rn 0 50
R2rp a2rp 0 50
R2rn a2rn 0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 4000 10meg 40g
let through = v(rp) - v(rn)
wrdata pulse_ac.txt through
tran 1p 12n 0 1p
linearize v(rp) v(rn)
let pulse = v(rp) - v(rn)
wrdata pulse_tran.txt pulse
.endc
.end
