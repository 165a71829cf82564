#!/usr/bin/env python3
"""Plot the board channel's insertion loss and far-end crosstalk into doc/plots/channel_loss.png."""

import shutil
import subprocess
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from channel_measure import read_wrdata, transfer

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "channel.sp"
FOLDER = ROOT / "build" / "channel_plot"
OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"


def run_deck():
    if shutil.which("ngspice") is None:
        raise SystemExit("ngspice is not on PATH")
    FOLDER.mkdir(parents=True, exist_ok=True)
    deck = FOLDER / "channel.sp"
    deck.write_text(DECK.read_text().replace("$ROOT", str(ROOT)))
    (FOLDER / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, capture_output=True,
                            text=True, timeout=600)
    (FOLDER / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed, see {FOLDER / 'run.log'}")
    return read_wrdata(FOLDER / "channel_ac.txt")


def main(output=OUTPUT):
    frequency, vectors = run_deck()
    gigahertz = frequency / 1e9

    def level(name):
        return 20 * np.log10(np.abs(transfer(vectors[name], 1.0)))

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.plot(gigahertz, level("thru_short"), label="short trace, through")
    axis.plot(gigahertz, level("thru_long"), label="long trace, through")
    axis.plot(gigahertz, level("fext_a1"), label="long trace, FEXT aggressor 1")
    axis.plot(gigahertz, level("fext_a2"), "--", label="long trace, FEXT aggressor 2")
    axis.axvline(1.0, color="grey", linewidth=0.8)
    axis.set_xlim(0, 3)
    axis.set_ylim(-70, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("differential response (dB)")
    axis.set_title("Board channel model, Sdd21 and FEXT (benches/channel.sp)")
    axis.grid(True, linewidth=0.4)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()

    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
