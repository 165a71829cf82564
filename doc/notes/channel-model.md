# Board channel model

The channel in `board/channel.spice` is a coupled RLGC ladder of a narrow FR4 trace, with the victim pair between two aggressor pairs. One section stands for 1.2 in of trace. The long trace has 20 sections (24 in) and the short one 6 (7.2 in), so both come from the same per-unit-length model and the short trace's crosstalk follows from its length.

## Why the ladder holds only part of the delay

A lumped section must stay well under a tenth of a wavelength at 3 GHz (33 ps). Carrying the full 170 ps/in of flight time would take about 200 sections of six conductors, far too many for a lane transient. The ladder therefore carries about 20 ps a section, and a lossless 50 ohm line at the transmit end of every conductor adds the rest (3.74 ns long, 1.12 ns short). The transmit end was chosen because the 50 ohm source absorbs whatever the ladder reflects, so no echo rides on the bulk delay.

Shortening the ladder's delay raises the share of internal (skin) inductance, so the ladder's impedance rises above 50 ohm toward low frequency (78 - 20j ohm at 100 MHz, 57 - 10j ohm at 1 GHz, 50 - 5j ohm at 3 GHz, from an ABCD calculation of one section). Against a distributed line with R rising as sqrt(f), tan delta of 0.026 and 14.1 dB at 1 GHz, the long trace (bench `channel`) loses less below 1 GHz and more above it:

| frequency | ladder | distributed line |
|---|---|---|
| 100 MHz | 2.2 dB | 3.7 dB |
| 500 MHz | 8.4 dB | 9.3 dB |
| 1 GHz | 14.2 dB | 14.1 dB |
| 2 GHz | 24.0 dB | 21.7 dB |
| 3 GHz | 32.6 dB | 28.2 dB |

So the model's loss grows a little faster than a real trace's between 1 and 3 GHz, which is on the pessimistic side for the eye.

## Loss and crosstalk

| figure (bench `channel`, typical) | value | window |
|---|---|---|
| `loss_short_db` | 4.28 dB | 4.0 to 4.5 |
| `loss_long_db` | 14.23 dB | 14.0 to 14.5 |
| `fext_weakest_db` | -34.66 dB | at least -35 |
| `fext_strongest_db` | -34.30 dB | at most -34 |

Loss at DC is 0.43 dB on the long trace. The rest comes from four skin-effect cells (series R||L, corners from 60 MHz to 3.9 GHz) and two dielectric branches (series R-C at 500 MHz and 4 GHz). FEXT is the differential victim output over the differential aggressor drive, both normalised as Sdd21 (twice the received voltage over the source voltage). The first aggressor couples more strongly than the second.

The pulse response of the long trace from an ngspice transient (one 500 ps pulse, 40 ps edges) matches the inverse FFT of its S21 to 0.01% in peak value and 0.3 ps in peak time (`tests/test_channel_pulse.py`, which holds them to 0.5% and 2 ps).
