# CDR limit cycle with six stages

## Failure

The clean-clone CI run of 8cb13e2 failed one sign-off row: the model's
monitor scan at ff was 31.7 % narrower than the transistor eye
(`agreement_scan_width`, at most 20 %; 10.2 % at tt). The transistor eye had
not changed. The model's scan had: with the same ff characterisation, the
scan's open width at threshold 0 was 0.75 UI on the logic before the
six-stage CDR loop and 0.53 UI on 8cb13e2.

## Cause

The CDR code in traffic, read from the model's trace, dithered over ±4 codes
(standard deviation 2.2 codes) at ff on the long channel, against ±1 (0.5
codes) before. A word's votes reach the code at the sixth edge, and at a
proportional shift of 4 one word can move the code by up to one code, so the
loop overshoots by several codes before its own correction arrives: a limit
cycle. The monitor's code is the CDR code plus the roam, so the monitor moves
with the data sample and each grid point near the eye's edge sees the edge
for part of its bits, and the open region shrinks. The same limit cycle
appeared on the short channel at tt (±5 codes). The transistor lane runs at
one fixed code, so no transistor figure showed it; a customer's lane would
carry the ±62 ps in its timing margin.

## Fix

The proportional shift at reset is now 5 (CDR_GAIN 0x00C5), halving the
largest move a word can make: the code stays within two codes of its mean
in traffic at tt, ss and ff on both channels. The integral shift stays 12.

## Runs

Model runner with each corner's characterisation from the lane benches of
this tree (`signoff sim signoff/saascan.toml lane --corner tt`, `ss`, `ff`
parameters; the CTLE extracted), `+cdr_gain` set for each row, seed fixed.
Dither is the spread of the CDR code in the power-up trace's traffic samples
about their circular mean; the scan is the host-paced scan of every roam and
threshold code, 512 bits a point, as the lane bench runs it; jitter tolerance
is the largest of 0.3, 0.4, 0.5, 0.6, 0.7 and 0.8 UIpp at 1 MHz whose
Gaussian estimate stays under 1e-12 (1.5 mV noise and 2 ps random jitter
assumed). Every row locked from ±300 and ±600 ppm.

| Corner | CDR_GAIN | Code in traffic, long | Code in traffic, short | Scan width | Jitter tolerance |
|---|---|---|---|---|---|
| ff | 0x00C4 | −4 to +4 | −4 to +4 | 0.53 UI | 0.7 UIpp |
| ff | 0x00C5 | −2 to +1 | −2 to +2 | 0.75 UI | 0.6 UIpp |
| ff | 0x00C6 | −1 to 0 | −1 to +1 | 0.78 UI | 0.5 UIpp |
| ff | 0x00B5 | −1 to +1 | −2 to +2 | 0.75 UI | 0.5 UIpp |
| ff | 0x00B6 | −1 to 0 | −1 to +1 | 0.72 UI | 0.3 UIpp |
| ff | 0x00D5 | no traffic | no traffic | none | 0.6 UIpp |
| tt | 0x00C4 | −1 to +1 | −5 to +4 | 0.72 UI | 0.7 UIpp |
| tt | 0x00C5 | −1 to +1 | −2 to +2 | 0.75 UI | 0.5 UIpp |
| tt | 0x00C6 | −1 to 0 | −1 to +1 | 0.75 UI | 0.5 UIpp |
| tt | 0x00B5 | −1 to +1 | −2 to +2 | 0.75 UI | 0.3 UIpp |
| tt | 0x00B6 | −1 to +1 | −1 to +1 | 0.75 UI | 0.3 UIpp |
| tt | 0x00D5 | no traffic | no traffic | none | 0.5 UIpp |
| ss | 0x00C5 | 0 to +1 | −2 to +2 | 0.66 UI | 0.4 UIpp |
| ss | 0x00C6 | 0 to +1 | −1 to +1 | 0.63 UI | 0.4 UIpp |
| ss | 0x00B5 | 0 to +1 | −2 to +2 | 0.63 UI | 0.3 UIpp |
| ss | 0x00B6 | 0 to +1 | −1 to +1 | 0.66 UI | 0.3 UIpp |

The code columns give the lowest and highest traffic code, rounded, about
the circular mean. 0.4 UIpp was run only for 0x00C5 and 0x00C6, so a row of 0.3 UIpp passed
0.3 and failed 0.5, and 0x00C4 was not run at ss. An integral shift of 13 (0x00D5) locks in the lock runs but leaves the
power-up without traffic. A proportional shift of 6 dithers less on the short
channel but gives up 0.1 UIpp at ff and about 10 mV of margin at 0.3 UIpp;
shift 5 keeps the largest tolerance at every corner (margin at 0.3 UIpp 64,
60 and 66 mV at tt, ff and ss) with the code within two of its mean.
The specification asks for 0.3 UIpp.
