#!/usr/bin/env python3
"""CTLE output eye through the board channel, front end only, for the CTLE's gain."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import eye
import prbs
from spice_session import SLICERS, SpiceError, front_end_includes, front_end_instance, run

ROOT = Path(__file__).resolve().parents[1]

UI = 500e-12
PERIOD = 1e-9
VICTIM = (7, 0x5A)
AGGRESSORS = ((9, 0x0A7), (11, 0x3C5))
TX_COMMON = 0.9
TX_START = 1e-9
SETTLE = 10e-9
MARGIN = 55e-12
MAX_STEP = 10e-12

# slicer clock phases in ns, as in the lane at roam 0
PHASE_NS = {"de": 0.0, "mon": 0.0, "ee": 0.25, "do": 0.5, "eo": 0.75}
CLOCK_DELAY_NS = 0.2


def transmitters(workdir, count):
    lines = []
    victim = None
    for name, (order, seed), nodes in (("tx", VICTIM, ("vtxp", "vtxn")),
                                       ("ta", AGGRESSORS[0], ("a1txp", "a1txn")),
                                       ("tb", AGGRESSORS[1], ("a2txp", "a2txn"))):
        pattern = prbs.prbs(order, count, seed=seed)
        path = prbs.write_differential(workdir / f"{name}.pwl", pattern, *nodes,
                                       common=TX_COMMON, start=TX_START, name=name)
        lines.append(f".include {path}")
        victim = pattern if victim is None else victim
    return lines, victim


def deck_lines(header, netlist, workdir, channel, long_setting, bits, clocks):
    tx, victim = transmitters(workdir, bits)
    lines = ["* front end eye through the board channel", f".include {header}", f".include {netlist}",
             *front_end_includes(), f".include {ROOT / 'board' / 'channel.spice'}", ".option klu", *tx,
             f"xch vtxp vtxn a1txp a1txn a2txp a2txn vrxp vrxn a1rxp a1rxn a2rxp a2rxn channel_{channel}",
             "ra1p a1rxp 0 50", "ra1n a1rxn 0 50", "ra2p a2rxp 0 50", "ra2n a2rxn 0 50",
             "vdd vdd 0 {vdd}", f"vlong long 0 {'{vdd}' if long_setting else 0}", "vcal cal 0 0"]

    # slicer clocks from 50 ohm through their buffers, or held low
    for name in SLICERS:
        if clocks:
            delay = CLOCK_DELAY_NS + PHASE_NS[name]
            lines.append(f"vck_{name} cks_{name} 0 pulse(0 {{vdd}} {delay}n 40p 40p 460p 1n)")
        else:
            lines.append(f"vck_{name} cks_{name} 0 0")
        lines += [f"rck_{name} cks_{name} cka_{name} 50", f"xck_{name} cka_{name} ck_{name} vdd 0 clkbuf"]

    # every code at zero
    for name in SLICERS:
        lines += [f"vt_{name}_{bit} t_{name}_{bit} 0 0" for bit in range(6)]
    lines += [f"vh_{bit} h_{bit} 0 0" for bit in range(6)]
    lines.append(front_end_instance(padp="vrxp", padn="vrxn"))

    stop = TX_START + bits * UI
    probes = ["v(outp)", "v(outn)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              "save " + " ".join(probes), f"tran 1p {stop:g} 0 {MAX_STEP:g}",
              "wrdata front.dat " + " ".join(probes), "quit", ".endc", ".end"]
    return lines, victim, stop


def inner_edges(result):
    """Lowest one and highest zero at the eye centre, and their farthest reach over the UI."""
    traces, levels = result["traces"], result["levels"]
    top = traces[levels == 1].min(axis=0)
    bottom = traces[levels == 0].max(axis=0)
    phases = traces.shape[1]
    centre = int(round(result["centre"] / UI * phases)) % phases
    return {"top": float(top[centre]), "bottom": float(bottom[centre]),
            "top_reach": float(top.max()), "bottom_reach": float(bottom.min())}


def analyse(time, diff, common, victim, stop):
    if time[-1] < stop * 0.999:
        raise SpiceError(f"transient ends at {time[-1]:g} s of {stop:g} s")
    skip = int(np.ceil((SETTLE - TX_START) / UI))
    result = eye.eye(time, diff, victim, UI, TX_START, TX_START + 20e-9, skip=skip, margin=MARGIN)
    edges = inner_edges(result)
    first = result["delay"] + skip * UI
    window = time >= first
    return {"eye_height_mv": 1e3 * result["height"], "eye_width_ui": result["width_ui"],
            "eye_height_55ps_mv": 1e3 * result["height_margin"],
            "edge_top_mv": 1e3 * edges["top"], "edge_bottom_mv": 1e3 * edges["bottom"],
            "edge_top_reach_mv": 1e3 * edges["top_reach"], "edge_bottom_reach_mv": 1e3 * edges["bottom_reach"],
            "ctle_vcm_v": float(np.mean(common[window])), "bits_folded": result["bits"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", choices=("long", "short"), default="long")
    parser.add_argument("--bits", type=int, default=110)
    parser.add_argument("--clocks", choices=("running", "low"), default="running")
    args = parser.parse_args(argv)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            raise SpiceError(f"{key} is not set")
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    lines, victim, stop = deck_lines(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], workdir,
                                     args.channel, args.channel == "long", args.bits,
                                     args.clocks == "running")
    _, table = run(lines, workdir, "front", output="front.dat", columns=["v(outp)", "v(outn)"])
    diff = table["v(outp)"] - table["v(outn)"]
    common = 0.5 * (table["v(outp)"] + table["v(outn)"])
    for name, value in analyse(table["time"], diff, common, victim, stop).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, OSError) as error:
        print(f"front eye failed: {error}", file=sys.stderr)
        sys.exit(1)
