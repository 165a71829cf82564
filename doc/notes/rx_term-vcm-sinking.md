# rx_term: slow recovery when the line common mode rises

The centre-tap buffer has a PMOS pull-up inside the amplifier loop and a
standing 150 uA pull-down. With a first level-shifted pull-down of
W = 20 um, L = 0.5 um behind a standard-threshold follower, charging the
board's coupling capacitors at power-up took 47 us at tt, but after the
transmitter's common mode stepped from 0.6 V to 1.3 V the pins had not come
back within 10 mV of the tap after 300 us (settle bench, tt).

Two things kept the sink weak. The follower dropped almost 1 V, so the extra
pull-down only conducted once the amplifier output was near `vdd`, and between
the point where the pull-up turns off and that point only the standing 150 uA
discharged 200 nF. The device itself also gave only a few hundred microamps.

We widened the pull-down M11 to W = 100 um and made the follower M9 an LVT
device, so M11 takes over as soon as M6 turns off. At rest M11 carries about
3 uA. The same bench now recovers in 94 us at tt, 143 us at ss and 64 us at ff.
