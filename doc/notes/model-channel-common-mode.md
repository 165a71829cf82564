# Model characterisation: channel pulse deck and the transmit common mode

The first pulse-response deck drove the bench transmitters at 0.9 V, as the
lane does, while the termination holds the receive side at 1.1 V. The six
channel rigs then carried 0.2 V across every 100 nF coupling capacitor, and
the transient took about 11 CPU minutes to reach 10 ns of the 12 ns window
at tt before it was stopped.

The transmitters now idle at 1.1 V, the termination's common mode, as the
comment in `board/channel.spice` asks. The same deck then ran the whole
window in 73 CPU s at tt (`scripts/characterise.py`, channel part, run by
hand through the `model` bench's header). A pulse response is a difference
from the level before the pulse, so the common mode does not enter it.
