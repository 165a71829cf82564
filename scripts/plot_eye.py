#!/usr/bin/env python3
"""Eye at the CTLE output from a lane run's waveform."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import eye  # noqa: E402
import lane  # noqa: E402
import prbs  # noqa: E402
from spice_session import read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def midpoint(values):
    """Half way between a clock's rails."""
    return float(0.5 * (np.percentile(values, 1) + np.percentile(values, 99)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a lane run (holds prbs.dat)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "eye_long_tt.png")
    parser.add_argument("--title", default="CTLE output, long channel, tt (transistors)")
    args = parser.parse_args(argv)

    table = read_table(args.run / "prbs.dat")
    time = lane.column(table, "time")
    diff = lane.column(table, f"v({lane.CTLE_P})") - lane.column(table, f"v({lane.CTLE_N})")
    before = time <= lane.RUN_END
    time, diff = time[before], diff[before]
    order, seed = lane.VICTIM
    sent = prbs.prbs(order, lane.RUN_BITS, seed=seed)
    skip = int(np.ceil((lane.SETTLE - lane.TX_START) / lane.UI))
    result = eye.eye(time, diff, sent, lane.UI, lane.TX_START, lane.TX_START + 20e-9, skip=skip)

    # where clk_d samples, against the folded eye's centre
    clock = lane.column(table, "v(xlane.clk_d)")[before]
    rises = lane.crossings(time, clock, midpoint(clock), "rise")
    rises = rises[rises > lane.SETTLE]
    offset = lane.wrap(lane.phase(rises, lane.UI) - (result["delay"] + result["centre"]), lane.UI)

    # two UI across with one whole eye in the middle
    traces = result["traces"]
    half = traces.shape[1] // 2
    joined = np.concatenate([traces[:-2, half:], traces[1:-1], traces[2:, :half]], axis=1)
    axis = 1e12 * lane.UI * (np.arange(joined.shape[1]) / traces.shape[1] - 0.5)
    centre = 1e12 * result["centre"]

    figure, axes = plt.subplots(figsize=(4.0, 2.8), dpi=80)
    axes.plot(axis, 1e3 * joined.T, color="tab:blue", linewidth=0.4, alpha=0.25)
    sampling = centre + 1e12 * offset
    axes.axvline(sampling, color="tab:red", linewidth=0.6)
    for margin in (-55, 55):
        axes.axvline(sampling + margin, color="tab:red", linewidth=0.6, linestyle=":")
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(f"{args.title}\nheight {1e3 * result['height']:.0f} mV, "
                   f"width {result['width_ui']:.2f} UI", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.xaxis.label.set_size(8)
    axes.yaxis.label.set_size(8)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
