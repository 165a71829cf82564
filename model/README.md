# Real-number model of the lane

The model replaces the analog lane with real-number SystemVerilog and runs the
unchanged logic (`saascan_logic`) on top of it in Verilator. It is evaluated
once per sampling instant, never on a fine time step, so a million UI take
seconds of CPU time.

The channel is held as pulse responses at the CTLE input (the through path
and both FEXT paths). At start the model runs the CTLE's pole-zero fit over
each sampled pulse, in both settings, and keeps the fit's pure delay. A
decision then sums the combined responses over the bits in flight, applies
the CTLE's output compression `vsat·tanh(v/vsat)` and compares the result
with the slicer's threshold. The victim sends PRBS7 (seed 0x5A) and the
aggressors PRBS9 (seed 0x0A7) and PRBS11 (seed 0x3C5), the same patterns
as the `lane` bench. A frequency offset and sinusoidal jitter move the
transmitter's bit times, and random jitter moves every sampling instant.

| Block | Model |
|---|---|
| Transmitters | PRBS with bit times `j·UI/(1 + ppm·1e-6)` plus sinusoidal jitter |
| Channel and CTLE | Superposition of the combined pulse responses, then compression. In `cal` every slicer sees `ctle_cal_offset_mv` |
| Slicers | Offset plus the trim code's shift (monitor also the threshold DAC), seeded Gaussian noise, random decision inside the metastability band |
| Interpolators | Measured delay of each code from the ckip source's rising crossing to the slicer's decision instant. The phase is unwrapped, so a code that wraps from 63 to 0 moves the clock by one step only |
| Deserialiser | Word layout and pairing of `doc/interfaces.rst`, monitor `monitor_lag_cycles` behind its even bit |

Time 0 is a rising crossing of the ckip source, and clk_d cycle `n` decides
at `n·1000 ps` plus the interpolator's delay of its code. The transmitters
start `+tx_delay_ps` later. A CDR code found on the model lands at the same
place on transistors only when this offset is the one of the transistor
bench, modulo one UI. The characterisation drives its interpolators with the
`lane` bench's own clock sources (`scripts/clocks.py`) and counts every delay
from the source's crossing, and `scripts/model_bench.py` passes the lane's
offset to every run it makes. In the `lane` bench the first bit starts at
1 ns and the ckip source crosses at 20 ps, so the model's transmitters start
980 ps after its time 0.

The logic's codes are read at every clk250 rising edge and used for the four
clk_d cycles of the word that the logic takes at the next edge, so a code set
by the logic reaches the slicers about one word later. The model reads
`deser_t_div_ps` only to check that it lies within one clk_d cycle, which
this fixed word timing assumes. The quiet head and tail of each combined
response are cut where the dropped parts together move the CTLE output by
about 1e-4 of the main cursor at most.

The model asserts that both interpolator words are thermometer words, that
a step of one code flips a sign bit only on a pair that carries no weight
before or after the step, that the roam is within ±16 codes and that every
trim and threshold code indexes its table. A jump of several codes (a host
load of CDR_CODE) is exempt from the sign rule. A failed assertion is
counted, printed and makes the run exit with status 1.

## Building and running

    make model-sim

builds `build/model/saascan_model` from `model/*.sv` and `rtl/*.sv`.
A run takes plusargs:

    build/model/saascan_model +params=FILE +scenario=powerup +channel=long +out=build/model/run

| Plusarg | Default | Meaning |
|---|---|---|
| `+params=FILE` | required | parameter file (format below) |
| `+scenario=NAME` | required | `powerup`, `lock`, `jtol`, `scan`, `walk` or `eye` |
| `+channel=long\|short` | `long` | board trace |
| `+setting=long\|short` | same as the channel | CTLE setting in manual mode (`lock`, `jtol`) |
| `+aggressors=0\|1` | 1 | both aggressors on or off |
| `+ppm=N` | 0 | transmitter frequency offset, positive is faster |
| `+sj_uipp=X` | 0 | sinusoidal jitter, UI peak to peak, from the start (`jtol`: from the lock) |
| `+sj_mhz=F` | 1 | sinusoidal jitter frequency |
| `+rj_ps=R` | 0 | random jitter on every sampling instant, ps rms |
| `+tx_delay_ps=T` | 0 | start of the transmitters' first bit after a ckip rising crossing (the model bench passes the lane's) |
| `+noise_mv=N` | `slicer_noise_mv` | input-referred slicer noise, mV rms |
| `+seed=N` | 1 | seed of noise, jitter and metastability |
| `+bits=N` | per scenario | UI of the scenario's measured part |
| `+lock_bits=N` | 200000 | UI allowed for lock before a `jtol` window |
| `+code=N` | 0 | CDR code at the start of manual mode |
| `+cdr=0\|1` | 1 | CDR enabled in manual mode; 0 holds `+code` |
| `+roam=N`, `+threshold=N` | 8, 5 | monitor codes in manual mode |
| `+max_ui=N` | 4000000 | UI allowed for the power-up sequence |
| `+settle=N`, `+timeout=N`, `+discard=N`, `+cal_count=N`, `+cdr_gain=N` | reset values | written to SETTLE, TIMEOUT, DISCARD, CAL_COUNT and CDR_GAIN when given |
| `+roam_first=N`, `+roam_last=N`, `+roam_step=N` | −16, 16, 2 | host-paced scan grid, roam codes |
| `+thr_first=N`, `+thr_last=N`, `+thr_step=N` | −32, 31, 1 | host-paced scan grid, threshold codes |
| `+scan_bits=N` | 512 | monitor bits compared per grid point |
| `+phases=N` | 32 | samples per UI of the eye waveforms (32 at least) |
| `+eye_bits=N` | 306 | bits of the eye waveforms |
| `+out=DIR` | `build/model/run` | output folder, created by the caller |

In manual mode (`lock`, `jtol`) the runner sets each trim to the code whose
shift best cancels that slicer's offset in the parameter file, so the CDR is
measured alone. The other scenarios start the logic's own power-up sequence.

| Scenario | What it runs | `+bits` default |
|---|---|---|
| `powerup` | the whole sequence from `CONTROL.run`, then traffic | 200000 UI of traffic |
| `lock` | manual mode from `+code` with the CDR enabled | 400000 UI |
| `jtol` | manual mode and lock, then the sinusoidal jitter is switched on, given four of its periods (at least 8,192 UI) to settle, and a window recorded | 400000 UI of window |
| `scan` | power-up, then a host-paced scan in traffic | (grid) |
| `walk` | power-up, then the roam walked from −16 to +16 and back in traffic | 20000 UI a step |
| `eye` | only the eye waveforms | none |

The CDR counts as locked when the even data sample has stayed within
±0.2 UI of where it stood at the start of a stretch of 2,048 clk_d cycles,
measured against the transmitted bits, so a loop that tracks a frequency
offset is locked while one that slips is not. Lock time is the start of
that stretch. The PRBS counters are cleared when the lock is seen, at the
end of the stretch, so `errors_after_lock` counts errors from then to the
end of the run. A bang-bang loop settles where its edge votes balance, which
need not be the main cursor's peak (`phase_offset_ui` shows how far).

## Printed figures

Every line of the form `name = number` on standard output is a figure, and
`figures.txt` in the output folder holds the same lines. The run exits with
status 1 after a failed assertion or when the scenario could not finish
(power-up error or time-out, no lock before a jitter window, a host-paced
scan that did not end). A lock run that does not lock is a result
(`locked = 0`), not a failure.

| Name | Scenarios | Meaning |
|---|---|---|
| `ui_per_cpu_second` | all | model speed, simulated UI per CPU second |
| `ui_simulated`, `cpu_seconds` | all | the two numbers behind it, CPU time counted once the parameter file is read and the eye waveforms are written |
| `assertion_failures` | all | failed code, sign, roam and range assertions |
| `noise_mv`, `rj_ps` | all | noise and random jitter that the run assumed |
| `ppm`, `sj_uipp`, `sj_mhz` | all | transmitter offset and jitter |
| `traffic`, `sequencer_state`, `sequencer_error`, `error_step` | powerup, scan, walk | STATUS fields and ERROR_STEP after the sequence |
| `powerup_us` | powerup, scan, walk | time from `CONTROL.run` to traffic |
| `ctle_long_chosen`, `area_short`, `area_long` | powerup, scan, walk | CTLE choice and both scanned areas |
| `trim_de`, `trim_do`, `trim_ee`, `trim_eo`, `trim_mon` | all but eye | trim codes, signed |
| `fail_de`, `fail_do`, `fail_ee`, `fail_eo`, `fail_mon` | powerup, scan, walk | calibration fail bits |
| `cdr_code` | all but eye | CDR code at the end |
| `model_decisions`, `model_decision_errors` | all but eye | data decisions outside `cal`, and those that differ from the decided bit (defined below), counted by the model itself |
| `phase_offset_ui` | all but eye | mean offset of the even data sample from the main cursor's peak over the last 2,048 clk_d cycles |
| `prbs_bits`, `prbs_errors`, `prbs_sync` | powerup, lock, jtol | PRBS counters at the end (powerup counts traffic only) |
| `locked`, `lock_us`, `lock_ui` | lock, jtol | lock and its time |
| `errors_after_lock`, `bits_after_lock` | lock | PRBS counters from lock to the end |
| `margin_decisions`, `margin_min_mv` | jtol | data decisions recorded and the smallest noise-free margin |
| `errors_in_window`, `bits_in_window` | jtol | PRBS counters over the window |
| `scan_points`, `eye_area` | scan | grid points read, and EYE_AREA read after the scan |
| `walk_steps`, `walk_errors`, `walk_bits` | walk | roam steps and PRBS counters over the walk |

## Files in the output folder

Every file is plain text with one header line starting with `#` that names
the columns.

| File | Scenarios | Columns |
|---|---|---|
| `figures.txt` | all | the printed figures |
| `trace.txt` | all but eye | `ui cdr_code state roam threshold prbs_errors`, every 64 clk_word cycles |
| `eye_long.txt`, `eye_short.txt` | all | `time_ps volts`: noise-free CTLE output in that setting, `+phases` samples a UI over `+eye_bits` bits, time 0 at the start of the victim's first bit |
| `eye_bits.txt` | all | the victim's bits of the eye waveforms, one a line |
| `margins.txt` | jtol | `ui stream offset_ps margin_mv slope_mv_per_ps` for every even (0) and odd (1) data decision in the window |
| `scan.txt` | scan | `roam threshold_code threshold_mv count bits` of every grid point |

The decided bit of a sampling instant is the victim bit whose combined
pulse response contributes most there. A margin is the noise-free slicer
input minus the slicer's threshold (offset and trim), signed so that a
positive margin is a correct decision, at the sampling instant without
random jitter. The slope is the derivative
of the slicer input at that instant, signed the same way, and the offset is
the instant's distance from the main cursor's peak of the decided bit.
Python turns these into the Gaussian error-rate estimate with the stated
noise and random jitter.

## Parameter file

The characterisation writes one file per corner. Every line is
`key value [value ...]`, `#` starts a comment, and vectors are written as
`key n v0 ... v(n-1)`. The fixed tables (trims, threshold, interpolators)
are written as their bare values, 63 or 64 of them, without a count, and an
interpolator table that wraps at the clock period is unwrapped when read.
The model stops with an error naming the key when a key is missing,
repeated, unknown, has the wrong number of values or a value that is not a
number.

| Key | Values |
|---|---|
| `corner` | name |
| `pulse_dt_ps` | sample spacing of every pulse |
| `pulse_long_through`, `pulse_long_fext1`, `pulse_long_fext2`, `pulse_short_through`, `pulse_short_fext1`, `pulse_short_fext2` | vectors, volts, sample 0 at the start of the transmitted UI |
| `ctle_long_dc_gain`, `ctle_short_dc_gain` | V/V |
| `ctle_long_zeros_hz`, `ctle_long_poles_hz`, `ctle_short_zeros_hz`, `ctle_short_poles_hz` | vectors, no more zeros than poles |
| `ctle_long_delay_ps`, `ctle_short_delay_ps` | pure delay of each fit |
| `ctle_vsat_mv`, `ctle_cal_offset_mv` | compression and the offset in `cal` |
| `slicer_de_offset_mv` … `slicer_mon_offset_mv` | offset at trim code 0 |
| `slicer_de_trim_mv` … `slicer_mon_trim_mv` | 63 values, codes −31 to +31 |
| `slicer_noise_mv`, `slicer_meta_mv` | rms noise and half-width of the metastability band |
| `thr_mv` | 64 values, codes −32 to +31 |
| `pi_cdr_data_rise_ps`, `pi_cdr_data_fall_ps`, `pi_cdr_edge_rise_ps`, `pi_cdr_edge_fall_ps`, `pi_mon_rise_ps` | 64 values, codes 0 to 63 |
| `deser_t_div_ps` | clk250 delay after clk_d falling, under one clk_d cycle |
| `monitor_lag_cycles` | 1 |

`tests/cases/model_params_simple.txt` is a hand-written example with round
numbers.
