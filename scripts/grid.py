#!/usr/bin/env python3
"""Grid bench: monitor threshold codes, then the clock path in one transient."""

import importlib
import math
import os
import sys
import traceback
from pathlib import Path

PARTS = (("threshold", "grid_threshold"), ("interpolator", "grid_pi"))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    workdir = Path(environment("SIGNOFF_DIR"))
    workdir.mkdir(parents=True, exist_ok=True)

    figures = {}
    failed = []
    with open(workdir / "grid.log", "w") as log:
        for part, module_name in PARTS:
            try:
                module = importlib.import_module(module_name)
                result = module.measure(header, netlist, workdir / part)
                if not isinstance(result, dict) or not result:
                    raise RuntimeError(f"{module_name}.measure returned no figures")
                for name, value in result.items():
                    value = float(value)
                    if not math.isfinite(value):
                        raise RuntimeError(f"{module_name} gave {name} = {value}")
                    if name in figures:
                        raise RuntimeError(f"{name} is given by two parts")
                    figures[name] = value
                # simulator CPU time, summed over the parts so far
                times = os.times()
                log.write(f"{part}: {len(result)} figures, {times.children_user + times.children_system:.0f} CPU s\n")
            except Exception:
                failed.append(part)
                log.write(f"{part} failed\n{traceback.format_exc()}\n")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    times = os.times()
    print(f"cpu_s = {times.children_user + times.children_system:.0f}")
    if failed:
        sys.stderr.write(f"grid: {', '.join(failed)} failed, see {workdir / 'grid.log'}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
