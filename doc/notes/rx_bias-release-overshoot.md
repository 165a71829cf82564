# rx_bias: vref overshoot on leaving power-down

With `pd` released at ff (-40 C, 1.89 V), `vref` rose to 1.58 V for about
150 ns before settling at 1.206 V. Start-up from a `vdd` ramp was clean at
every corner, and tt and ss were clean on release too.

The start-up device M23 pulls the PTAT source gate to `vss` until M22 sees
`vref`. On release the amplifier tail waits for `vbn` to come up, so for a
short time nothing opposes M23. At -40 C M22 needs a higher `vref` to take
over, so the sources stayed fully on for longer.

We lengthened M23 to L = 12 um (a gentle kick) and widened M22 to W = 4 um. The
release run now peaks at 1.207 V at ff, 1.204 V at tt and 1.191 V at ss, and
start-up still succeeds on 2 us and 1 ms ramps at every corner. Note that
L = 20 um at W = 0.42 um falls in a bin that the ss models reject (negative
`pclm`), so we stopped at 12 um.
