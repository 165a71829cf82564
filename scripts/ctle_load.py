#!/usr/bin/env python3
"""CTLE output timing with the five slicers clocked as in the lane, against clocks held low."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

import clocks
import eye
import lane
import prbs
from clocks import bench_clocks, phase, wrap
from crossings import crossings, paired_shift
from pi_code import UNITS
from spice_session import front_end_includes, front_end_instance
from spice_session import read_table, run as run_batch

ROOT = Path(__file__).resolve().parents[1]

UI = lane.UI
BITS = 110
SETTLE = 10e-9
STOP = lane.TX_START + BITS * UI

# pi_cdr and pi_mon outputs on the front end's clock pins, as rx_lane wires them
CDR_OUTPUTS = "ck_de ck_do ck_ee ck_eo clk_ds clk_dsb clk_es clk_esb"
MONITOR_OUTPUTS = "ck_mon clk_mb"
CLOCK_PINS = ("ck_de", "ck_do", "ck_ee", "ck_eo", "ck_mon")


def deck(workdir, header, clocked, codes):
    tx, _ = lane.transmitters(workdir, BITS)
    lines = [f"* CTLE output, slicer clocks {'from the lane clock path' if clocked else 'held low'}",
             *header, *front_end_includes(), *tx, *lane.board("long"),
             "vdd_slice vdd 0 {vdd}", "vlong long 0 {vdd}"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    instance = front_end_instance("xfe", padp="vrxp", padn="vrxn", long="long", cal="0")
    levels = {f"h_{bit}": value for bit, value in zip(range(5, -1, -1), lane.threshold_word(codes["threshold"]))}
    for name in lane.SLICERS:
        levels.update({f"t_{name}_{bit}": 0 for bit in range(6)})
    lines += [f"v{net} {net} 0 {vdd * level:g}" for net, level in levels.items()]

    if clocked:
        wc = [f"wc{j}" for j in reversed(range(UNITS))] + ["sic", "sqc"]
        wm = [f"wm{j}" for j in reversed(range(UNITS))] + ["sim", "sqm"]
        for nets, code in ((wc, codes["cdr"]), (wm, codes["monitor"])):
            lines += [f"v{net} {net} 0 {vdd * level:g}" for net, level in zip(nets, clocks.weight_levels(code))]
        lines += [*bench_clocks(), "xbiasc cvbn cvref 0 vdd 0 vbnc rx_bias",
                  f"xpicdr ckip ckin ckqp ckqn {' '.join(wc)} {CDR_OUTPUTS} vbnc vdd 0 pi_cdr",
                  f"xpimon ckip ckin ckqp ckqn {' '.join(wm)} {MONITOR_OUTPUTS} vbnc vdd 0 pi_mon"]
    else:
        lines += [f"v{net} {net} 0 0" for net in CLOCK_PINS]

    probes = ["v(outp)", "v(outn)"] + (["v(ck_de)", "v(ck_do)"] if clocked else [])
    name = "clocked" if clocked else "held"
    lines += [instance, lane.OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8", "save " + " ".join(probes),
              f"tran 1p {STOP:g} 0 {lane.MAX_STEP:g}", f"wrdata {name}.dat " + " ".join(probes),
              "quit", ".endc", ".end"]
    return name, lines, probes


def library():
    paths = [os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"),
             ROOT / "spice" / "pi_cdr.spice", ROOT / "spice" / "pi_mon.spice", ROOT / "board" / "channel.spice"]
    if not all(paths) or not all(Path(path).exists() for path in paths):
        raise RuntimeError("SIGNOFF_HEADER, SIGNOFF_NETLIST and the levels must exist")
    return [f".include {path}" for path in paths]


def simulate(workdir, codes):
    header = library()
    for clocked in (False, True):
        name, lines, probes = deck(workdir, header, clocked, codes)
        run_batch(lines, workdir, name, output=f"{name}.dat", columns=probes, tolerate=lane.TOLERATE)


def analyse(workdir, vdd):
    """Both runs' eye centres and paired crossings, and where clk_d rises on the clocked eye."""
    victim = prbs.prbs(lane.VICTIM[0], BITS, seed=lane.VICTIM[1])
    waves = {}
    for name, probes in (("held", ["v(outp)", "v(outn)"]), ("clocked", ["v(outp)", "v(outn)", "v(ck_de)"])):
        table = read_table(workdir / f"{name}.dat", probes)
        if table["time"][-1] < STOP * 0.999:
            raise ValueError(f"{name} stops at {table['time'][-1]:g} s of {STOP:g} s")
        waves[name] = table

    figures = {}
    skip = int(np.ceil((SETTLE - lane.TX_START) / UI))
    centres = {}
    found = {}
    for name, table in waves.items():
        diff = table["v(outp)"] - table["v(outn)"]
        result = eye.eye(table["time"], diff, victim, UI, lane.TX_START, lane.TX_START + 20e-9, skip=skip)
        centres[name] = result["delay"] + result["centre"]
        figures[f"eye_centre_{name}_ps"] = 1e12 * (centres[name] - lane.TX_START)
        figures[f"eye_height_{name}_mv"] = 1e3 * result["height"]
        found[name] = crossings(table["time"], diff, 0.0)
    figures["eye_centre_shift_ps"] = 1e12 * float(wrap(centres["clocked"] - centres["held"], UI))
    held = found["held"][(found["held"] > SETTLE) & (found["held"] < STOP - UI)]
    mean, least, largest = paired_shift(held, found["clocked"], UI / 4)
    figures.update(crossing_shift_ps=1e12 * mean, crossing_shift_least_ps=1e12 * least,
                   crossing_shift_largest_ps=1e12 * largest, crossing_count=held.size)

    clocked = waves["clocked"]
    rises = crossings(clocked["time"], clocked["v(ck_de)"], vdd / 2, "rise")
    rises = rises[(rises > SETTLE) & (rises < STOP - UI)]
    figures["sample_offset_even_ps"] = 1e12 * float(wrap(phase(rises, UI) - centres["clocked"], UI))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("workdir", type=Path)
    parser.add_argument("--cdr", type=int, required=True, help="CDR code, the monitor's follows at roam 0")
    parser.add_argument("--threshold", type=int, default=lane.THRESHOLD_CODE)
    parser.add_argument("--read-only", action="store_true", help="analyse the runs already in workdir")
    args = parser.parse_args(argv)
    args.workdir.mkdir(parents=True, exist_ok=True)
    codes = {"cdr": args.cdr, "monitor": (args.cdr + lane.ROAM) % clocks.CODES, "threshold": args.threshold}
    workdir = args.workdir.resolve()
    if not args.read_only:
        simulate(workdir, codes)
    figures = analyse(workdir, float(os.environ["SIGNOFF_VDD"]))
    (args.workdir / "figures.json").write_text(json.dumps(figures, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
