# cml2cmos: duty-cycle error from the inverter trip point

With the mirror fixed, `clk_d` was high for 538 ps of every 1000 ps at tt (38 ps duty-cycle error against the 10 ps limit). The mirror output swings from the pair's tail node (about 0.57 V) to nearly `vdd`, so the middle of its swing is near 1.16 V, while a plain inverter trips near 0.8 V. Each path therefore switched early on one edge and late on the other. The cross-coupled inverters between the two paths should average this out, but at minimum size they were too weak against the first inverters to do so.

We made the cross-coupled pair as strong as the first inverters and gave the first inverter of each path a low-threshold pull-up (`pfet_01v8_lvt`, W = 2.4 um, L = 0.35 um) over a minimum pull-down, which lifts its trip point toward the middle of the mirror swing. The sweep at tt then gave a worst duty-cycle error of 6.7 ps on `clk_d` over the 64 codes.
