#!/usr/bin/env python3
"""Figures of the channel bench from the AC data that benches/channel.sp writes."""

import os
import sys
from pathlib import Path

from channel_measure import coupling_db, fext_picks, insertion_loss_db, read_wrdata, transfer

NYQUIST = 1e9
DRIVE = 1.0


def figures(path):
    frequency, vectors = read_wrdata(path)
    for name in ("thru_long", "thru_short", "fext_a1", "fext_a2"):
        if name not in vectors:
            raise SystemExit(f"{path}: no vector {name}")

    response = {name: transfer(value, DRIVE) for name, value in vectors.items()}
    weakest, strongest = fext_picks({
        "a1": coupling_db(frequency, response["fext_a1"], NYQUIST),
        "a2": coupling_db(frequency, response["fext_a2"], NYQUIST),
    })
    return {
        "loss_short_db": insertion_loss_db(frequency, response["thru_short"], NYQUIST),
        "loss_long_db": insertion_loss_db(frequency, response["thru_long"], NYQUIST),
        "fext_weakest_db": weakest,
        "fext_strongest_db": strongest,
    }


def main():
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise SystemExit("usage: channel_post.py [RUN_FOLDER] (or set SIGNOFF_DIR)")

    for name, value in figures(folder / "channel_ac.txt").items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
