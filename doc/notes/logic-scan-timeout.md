# Sequencer time-out shorter than the coarse scan

The first run of the logic bench set TIMEOUT to 3 units (3,072 clk_word
cycles) for its time-out cases, and every case past SHORT_SCAN stopped in
ERROR with ERROR_STEP 5. The coarse grid of the CTLE choice has 72 points,
and each takes 32 cycles of counting (256 bits), 12 of discard and a cycle
or two for the roam, so the scan needs about 3,300 cycles and no lock state
was ever left behind.

The reset value of TIMEOUT is 16 units (131 us), which holds the scan with
margin, and the time-out cases now use 6 units. A TIMEOUT below the scan
time always ends the CTLE choice in ERROR, so it is worth checking against
SCAN_BITS whenever the grid is changed.
