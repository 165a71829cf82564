Board channel insertion loss and far-end crosstalk
* Each instance has one pair driven differentially (1 V AC across the pair, 50 ohm a leg)
* and every other tx and rx port held by 50 ohm, so one AC run gives every path.

.include $ROOT/board/channel.spice

* Long trace, victim driven
Vlvp lvsp 0 dc 0 ac 0.5
Vlvn lvsn 0 dc 0 ac 0.5 180
Rlvtp lvsp lvtp 50
Rlvtn lvsn lvtn 50
Rlv1tp lv1tp 0 50
Rlv1tn lv1tn 0 50
Rlv2tp lv2tp 0 50
Rlv2tn lv2tn 0 50
Xlv lvtp lvtn lv1tp lv1tn lv2tp lv2tn lvrp lvrn lv1rp lv1rn lv2rp lv2rn channel_long
Rlvrp lvrp 0 50
Rlvrn lvrn 0 50
Rlv1rp lv1rp 0 50
Rlv1rn lv1rn 0 50
Rlv2rp lv2rp 0 50
Rlv2rn lv2rn 0 50

* Long trace, first aggressor driven
Va1p a1sp 0 dc 0 ac 0.5
Va1n a1sn 0 dc 0 ac 0.5 180
Ra1vtp a1vtp 0 50
Ra1vtn a1vtn 0 50
Ra1tp a1sp a11tp 50
Ra1tn a1sn a11tn 50
Ra12tp a12tp 0 50
Ra12tn a12tn 0 50
Xa1 a1vtp a1vtn a11tp a11tn a12tp a12tn a1vrp a1vrn a11rp a11rn a12rp a12rn channel_long
Ra1vrp a1vrp 0 50
Ra1vrn a1vrn 0 50
Ra11rp a11rp 0 50
Ra11rn a11rn 0 50
Ra12rp a12rp 0 50
Ra12rn a12rn 0 50

* Long trace, second aggressor driven
Va2p a2sp 0 dc 0 ac 0.5
Va2n a2sn 0 dc 0 ac 0.5 180
Ra2vtp a2vtp 0 50
Ra2vtn a2vtn 0 50
Ra21tp a21tp 0 50
Ra21tn a21tn 0 50
Ra2tp a2sp a22tp 50
Ra2tn a2sn a22tn 50
Xa2 a2vtp a2vtn a21tp a21tn a22tp a22tn a2vrp a2vrn a21rp a21rn a22rp a22rn channel_long
Ra2vrp a2vrp 0 50
Ra2vrn a2vrn 0 50
Ra21rp a21rp 0 50
Ra21rn a21rn 0 50
Ra22rp a22rp 0 50
Ra22rn a22rn 0 50

* Short trace, victim driven
Vsvp svsp 0 dc 0 ac 0.5
Vsvn svsn 0 dc 0 ac 0.5 180
Rsvtp svsp svtp 50
Rsvtn svsn svtn 50
Rsv1tp sv1tp 0 50
Rsv1tn sv1tn 0 50
Rsv2tp sv2tp 0 50
Rsv2tn sv2tn 0 50
Xsv svtp svtn sv1tp sv1tn sv2tp sv2tn svrp svrn sv1rp sv1rn sv2rp sv2rn channel_short
Rsvrp svrp 0 50
Rsvrn svrn 0 50
Rsv1rp sv1rp 0 50
Rsv1rn sv1rn 0 50
Rsv2rp sv2rp 0 50
Rsv2rn sv2rn 0 50

.control
set num_threads=1
* 10 MHz steps put a point on 1 GHz exactly
ac lin 300 10meg 3g
let thru_long = v(lvrp) - v(lvrn)
let thru_short = v(svrp) - v(svrn)
let fext_a1 = v(a1vrp) - v(a1vrn)
let fext_a2 = v(a2vrp) - v(a2vrn)
set wr_vecnames
set wr_singlescale
wrdata channel_ac.txt thru_long thru_short fext_a1 fext_a2
.endc
.end
