#!/usr/bin/env python3
"""Grid bench: monitor threshold codes and the clock path in one transient, side by side."""

import argparse
import importlib
import math
import os
import resource
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

PARTS = (("threshold", "grid_threshold"), ("interpolator", "grid_pi"))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def measure_part(module_name, header, netlist, workdir):
    """One part in its own process: its figures and the CPU time of its simulator runs."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    module = importlib.import_module(module_name)
    result = module.measure(header, netlist, workdir)
    if not isinstance(result, dict) or not result:
        raise RuntimeError(f"{module_name}.measure returned no figures")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--part", action="append", choices=[part for part, _ in PARTS],
                        help="run this part only (may be given twice); both by default")
    chosen = parser.parse_args().part or [part for part, _ in PARTS]
    parts = [(part, module_name) for part, module_name in PARTS if part in chosen]

    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    workdir = Path(environment("SIGNOFF_DIR"))
    workdir.mkdir(parents=True, exist_ok=True)

    # The two parts share no circuit state, so they run side by side, one ngspice thread each.
    figures = {}
    failed = []
    total = 0.0
    with open(workdir / "grid.log", "w") as log, ProcessPoolExecutor(max_workers=len(parts)) as pool:
        jobs = [(part, pool.submit(measure_part, module_name, header, netlist, workdir / part))
                for part, module_name in parts]
        for part, job in jobs:
            try:
                result, seconds = job.result()
                for name, value in result.items():
                    value = float(value)
                    if not math.isfinite(value):
                        raise RuntimeError(f"{part} gave {name} = {value}")
                    if name in figures:
                        raise RuntimeError(f"{name} is given by two parts")
                    figures[name] = value
                total += seconds
                log.write(f"{part}: {len(result)} figures, {seconds:.0f} CPU s\n")
            except Exception:
                failed.append(part)
                log.write(f"{part} failed\n{traceback.format_exc()}\n")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {total:.0f}")
    if failed:
        sys.stderr.write(f"grid: {', '.join(failed)} failed, see {workdir / 'grid.log'}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
