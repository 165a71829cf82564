# CTLE common-mode servo

Each stage's load resistors hang from a shared top node. A kit poly resistor from `vdd` to that node keeps it defined, and an lvt pfet in parallel (the bleed) takes part of the stage current so the top node rises as far as the output common mode needs. A scaled replica of the half circuit (bleed, top resistor, load, input device and tail) is compared with `vref` through a 12/13 divider by a five-transistor OTA, and the OTA drives the bleed gates of the replica and of the stage.

A single pfet in series with the top node, with no resistor beside it, was sized first with a gate sweep and dropped. Between ss and ff it would have to work from 0.1 V to 0.35 V across it, so at ff it leaves triode and the top node becomes the meeting point of two current sources, with no replica able to hold it.

The first OTA used `pfet_01v8` loads and a `pfet_01v8` bias mirror. Their threshold near 1 V pulled the mirror node to 0.45 V and the input pair into triode, so the replica settled at 1.367 V in the tt scratch run. The loads and the bias mirror are now `pfet_01v8_lvt`.

The OTA at L = 1 um had a gain near 33, and with the bleed gate down at 0.61 V at ss the output common mode came to 1.282 V. A wider bleed keeps the gate higher and an L of 2 um raises the gain, so the `ctle` bench now gives 1.294 V (ss), 1.317 V (tt) and 1.309 V (ff).
