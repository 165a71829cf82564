#!/usr/bin/env python3
"""Model bench: block characterisation at the corner, then the CDR and the CTLE choice on the model."""

import fcntl
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import characterise
import eye
import lane
import model_measure
import plot_model

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "build" / "model" / "saascan_model"

UI = 500e-12

# The estimate assumes 2 ps rms of random jitter, the horizontal budget's figure.
RJ_PS = 2.0
JITTER_MHZ = 1.0
JITTER_AMPLITUDES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
LOCK_OFFSETS = (300, -300, 600, -600)
RATE_LIMIT = 1e-12
SEED = 1

# host-paced scan over every roam and threshold code, as the plots and the lane read it
SCAN_GRID = {"roam_first": -16, "roam_last": 16, "roam_step": 1,
             "thr_first": -32, "thr_last": 31, "thr_step": 1, "scan_bits": 512}

# Every run starts its transmitters where the lane's stand against the ckip source, so a
# CDR code found on the model lands at the same phase on transistors
TX_DELAY_PS = round(lane.transmitter_phase(), 3)

# eye waveforms from the model: the first bits carry the channel's start
EYE_SKIP = 20
EYE_LATEST = 8e-9


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build_runner():
    """The Verilator model around the logic, made as model/README.md says.

    Benches of all three corners start together in one tree, so the build
    is held under a lock to keep them from writing the same objects.
    """
    (ROOT / "build").mkdir(exist_ok=True)
    with open(ROOT / "build" / "model-sim.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "-s", "model-sim"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not RUNNER.exists():
        raise BenchError("make model-sim failed: " + (result.stdout + result.stderr)[-600:])
    return RUNNER


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) != 2:
            continue
        name = fields[0].strip()
        if not name or " " in name:
            continue
        try:
            figures[name] = float(fields[1])
        except ValueError:
            continue
    return figures


def run_model(runner, params, workdir, name, scenario, may_fail=False, **plusargs):
    """One run of the model; returns its figures and output folder.

    A run that exits non-zero is a failure unless `may_fail` is set, and
    even then only when it printed its figures and no failed assertion.
    """
    out = workdir / name
    out.mkdir(parents=True, exist_ok=True)
    plusargs.setdefault("tx_delay_ps", TX_DELAY_PS)
    command = [str(runner), f"+params={params}", f"+scenario={scenario}", f"+out={out}", f"+seed={SEED}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "runner.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    figures = parse_figures(result.stdout)
    if "assertion_failures" not in figures:
        raise BenchError(f"{name}: the model printed no figures (exit {result.returncode}), see {out / 'runner.log'}")
    if figures["assertion_failures"] != 0:
        raise BenchError(f"{name}: {figures['assertion_failures']:.0f} failed assertions, see {out / 'runner.log'}")
    if result.returncode != 0 and not may_fail:
        raise BenchError(f"{name}: the model exited {result.returncode}, see {out / 'runner.log'}")
    return figures, out


def read_columns(path, count):
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no model output {path}")
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[1] != count or data.shape[0] < 2 or not np.isfinite(data).all():
        raise BenchError(f"{path}: expected {count} finite columns, found {data.shape}")
    return data


def model_eye(out, setting):
    """Eye of the model's noise-free CTLE output in one setting over the bits it printed."""
    waveform = read_columns(out / f"eye_{setting}.txt", 2)
    bits = np.loadtxt(out / "eye_bits.txt", comments="#", dtype=int, ndmin=1)
    return eye.eye(waveform[:, 0] * 1e-12, waveform[:, 1], bits, UI, 0.0, EYE_LATEST, skip=EYE_SKIP)


def eye_area(result):
    """Height times width, the measure the pick is judged by."""
    return max(result["height"], 0.0) * result["width_ui"]


def pick_missed(long_chosen, eyes):
    """True when the kept setting's eye is smaller than the other setting's."""
    if long_chosen not in (0, 1):
        raise BenchError(f"CTLE choice {long_chosen!r} is neither setting")
    chosen, other = ("long", "short") if long_chosen == 1 else ("short", "long")
    return eye_area(eyes[chosen]) < eye_area(eyes[other])


def jitter_rate(out, noise_mv):
    margins = read_columns(out / "margins.txt", 5)
    return model_measure.error_rate(margins[:, 3] * 1e-3, margins[:, 4] * 1e-3 / 1e-12,
                                    noise_mv * 1e-3, RJ_PS * 1e-12), margins.shape[0]


# trace samples in traffic that the CDR code is averaged over, at least
TRAFFIC_SAMPLES = 16


def traffic_code(trace, codes=64):
    """The CDR code the loop holds in traffic, as the rounded mean of its traced codes there.

    A bang-bang loop dithers by a code or two, so its last code alone can sit
    up to two steps from where the loop holds the sample. The mean is taken on
    the circle of codes, so a loop dithering across code 0 averages right.
    """
    traffic = trace["state"] == plot_model.STATES.index("TRAFFIC")
    if np.count_nonzero(traffic) < TRAFFIC_SAMPLES:
        raise BenchError(f"only {np.count_nonzero(traffic)} trace samples in traffic, "
                         f"{TRAFFIC_SAMPLES} needed for the CDR code")
    angles = np.exp(2j * np.pi * trace["cdr_code"][traffic] / codes)
    mean = angles.mean()
    if abs(mean) < 0.5:
        raise BenchError("the CDR code wanders over more than a quarter turn in traffic")
    return int(round(np.angle(mean) / (2 * np.pi) * codes)) % codes


def train(workdir, channel, log=characterise.note):
    """Characterise the blocks at the corner and run the logic's power-up on the model.

    Returns the parameter file, the codes the logic found, the run's figures
    and the characterisation's assumptions and apertures. The lane calls this
    before its transistor run.
    """
    workdir = Path(workdir)
    params, profile, extra = characterise.characterise_shared(workdir, log=log)
    runner = build_runner()
    figures, out = run_model(runner, params, workdir, f"powerup_{channel}", "powerup", channel=channel,
                             noise_mv=extra["noise_mv"], rj_ps=RJ_PS)
    if figures.get("traffic") != 1 or figures.get("sequencer_error") != 0:
        raise BenchError(f"power-up on the {channel} channel ended without traffic, see {out}")
    cdr = traffic_code(plot_model.read_trace(out / "trace.txt"))
    log(f"model: CDR code {cdr} held on average in traffic, {figures['cdr_code']:.0f} at the end")
    codes = {"long": int(figures["ctle_long_chosen"]), "cdr": cdr,
             "trim": {name: int(figures[f"trim_{name}"]) for name in characterise.SLICERS}}
    return params, codes, figures, extra


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/model/bench")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        params, profile, extra = characterise.characterise_shared(workdir)
        figures.update({f"cpu_{part}_s": seconds for part, seconds in profile.items()})
        figures["cpu_characterise_s"] = sum(profile.values())
        noise_mv = extra["noise_mv"]
        figures["assumed_noise_mv"] = noise_mv
        figures["assumed_meta_mv"] = extra["meta_mv"]
        figures["assumed_rj_ps"] = RJ_PS

        started = cpu_seconds()
        runner = build_runner()
        figures["cpu_build_s"] = cpu_seconds() - started

        # lock from each frequency offset
        started = cpu_seconds()
        locks = {}
        for ppm in LOCK_OFFSETS:
            result, _ = run_model(runner, params, workdir, f"lock_{ppm:+d}", "lock", may_fail=True,
                                  channel="long", ppm=ppm, noise_mv=noise_mv, rj_ps=RJ_PS)
            locks[ppm] = result.get("locked") == 1
            print(f"lock at {ppm:+d} ppm: {'locked' if locks[ppm] else 'no lock'}"
                  + (f" after {result['lock_us']:.2f} us" if locks[ppm] and "lock_us" in result else ""),
                  file=sys.stderr)
        figures["lock_ppm"] = model_measure.lock_range(locks)
        figures["cpu_lock_s"] = cpu_seconds() - started

        # jitter tolerance at 1 MHz: the Gaussian estimate over every decision of the window
        started = cpu_seconds()
        rates = []
        for amplitude in JITTER_AMPLITUDES:
            result, out = run_model(runner, params, workdir, f"jtol_{amplitude:.2f}", "jtol", may_fail=True,
                                    channel="long", sj_uipp=amplitude, sj_mhz=JITTER_MHZ, noise_mv=noise_mv,
                                    rj_ps=RJ_PS)
            # a loop that never locks leaves no window to estimate, and fails the amplitude
            if result.get("locked") != 1:
                rates.append(1.0)
                print(f"jitter {amplitude:.2f} UIpp: no lock", file=sys.stderr)
                break
            rate, decisions = jitter_rate(out, noise_mv)
            rates.append(rate)
            print(f"jitter {amplitude:.2f} UIpp: estimate {rate:.3g} over {decisions} decisions, "
                  f"smallest margin {result.get('margin_min_mv', float('nan')):.1f} mV", file=sys.stderr)
            if rate > RATE_LIMIT:
                break
        figures["jtol_uipp"] = model_measure.largest_passing(JITTER_AMPLITUDES[:len(rates)], rates, RATE_LIMIT)
        figures["cpu_jtol_s"] = cpu_seconds() - started

        # power-up on both channels: the CTLE pick against the eyes of both settings
        started = cpu_seconds()
        misses = 0
        for channel in ("long", "short"):
            result, out = run_model(runner, params, workdir, f"powerup_{channel}", "powerup", may_fail=True,
                                    channel=channel, noise_mv=noise_mv, rj_ps=RJ_PS)
            eyes = {setting: model_eye(out, setting) for setting in ("long", "short")}
            # a sequence that ends without traffic has kept no setting, which counts as a miss
            running = result.get("traffic") == 1 and result.get("sequencer_error") == 0
            missed = not running or pick_missed(result.get("ctle_long_chosen"), eyes)
            misses += missed
            kept = {1: "long", 0: "short"}.get(result.get("ctle_long_chosen"), "none")
            print(f"{channel} channel: kept {kept} (a tie keeps long), scanned area long "
                  f"{result.get('area_long', 'none')} short {result.get('area_short', 'none')}; "
                  + ", ".join(f"{setting} eye {1e3 * eyes[setting]['height']:.1f} mV x "
                              f"{eyes[setting]['width_ui']:.3f} UI" for setting in ("long", "short"))
                  + ("; picked wrong" if missed else "; picked right"), file=sys.stderr)
            for setting in ("long", "short"):
                figures[f"{channel}_eye_{setting}_height_mv"] = 1e3 * eyes[setting]["height"]
                figures[f"{channel}_eye_{setting}_width_ui"] = eyes[setting]["width_ui"]
                if f"area_{setting}" in result:
                    figures[f"{channel}_area_{setting}"] = result[f"area_{setting}"]
            for name in ("ctle_long_chosen", "traffic", "sequencer_error", "powerup_us", "prbs_errors",
                         "prbs_bits", "cdr_code"):
                if name in result:
                    figures[f"{channel}_{name}"] = result[name]
            if channel == "long":
                figures["eye_height_mv"] = 1e3 * eyes["long"]["height"]
                figures["eye_width_ui"] = eyes["long"]["width_ui"]
                figures["eye_height_55ps_mv"] = 1e3 * eyes["long"]["height_margin"]
        figures["ctle_pick_misses"] = misses
        figures["cpu_powerup_s"] = cpu_seconds() - started
    except (BenchError, characterise.CharacterisationError, model_measure.MeasureError,
            ValueError, KeyError, OSError) as error:
        for name, value in figures.items():
            print(f"before the failure: {name} = {value:.6g}", file=sys.stderr)
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    (workdir / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
