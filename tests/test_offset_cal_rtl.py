"""offset_cal in RTL against trim_search.TrimSearch, fed the same recorded decisions."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from trim_search import FULL_SCALE, search_many

ROOT = Path(__file__).resolve().parents[1]
SLICERS = ["de", "do", "ee", "eo", "mon"]
MAXIMUM = 64
LSB_MV = 1.3


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    out = tmp_path_factory.mktemp("offset_cal") / "offset_cal_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "offset_cal_tb", "-o", str(out),
                    str(ROOT / "rtl/offset_cal.sv"), str(ROOT / "tb/offset_cal_tb.sv")],
                   check=True, capture_output=True)
    return out


def record(offsets_mv, noise_mv, seed):
    """Decisions of five comparators at every trim code, slicer by code by decision."""
    rng = np.random.default_rng(seed)
    margins = np.array(offsets_mv)[:, None] - np.arange(-31, 32)[None, :] * LSB_MV
    noise = rng.normal(0.0, noise_mv, (5, 63, MAXIMUM)) if noise_mv else np.zeros((5, 63, MAXIMUM))
    return (margins[:, :, None] + noise > 0).astype(int)


def run_rtl(bench, table, count, folder):
    path = folder / "decisions.txt"
    path.write_text("\n".join(str(b) for b in table.ravel()) + "\n")
    result = subprocess.run(["vvp", "-n", str(bench), f"+decisions={path}", f"+count={count}"],
                            capture_output=True, text=True, check=True)
    trials = {s: [] for s in range(5)}
    finals = {}
    discarded = []
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["discarded"]:
            discarded.append(int(words[1]))
        elif words[:1] == ["trial"]:
            trials[int(words[1])].append((int(words[2]), int(words[3])))
        elif words[:1] == ["final"]:
            finals[int(words[1])] = (int(words[2]), bool(int(words[3])))
    assert len(finals) == 5, result.stdout
    # the bench sets DISCARD to 3 cycles
    assert discarded and min(discarded) >= 3, discarded
    return trials, finals


def run_python(table, count):
    def measure(codes):
        return {name: int(table[SLICERS.index(name), code + 31, :count].sum())
                for name, code in codes.items()}
    return search_many(measure, SLICERS, count)


@pytest.mark.parametrize("offsets, noise, count, seed, stuck", [
    ((10.0, -20.0, 0.5, 39.0, -1.4), 0.0, 5, 1, ()),
    ((7.0, -11.0, 15.0, -4.0, 9.0), 1.5, 5, 2, ()),
    ((3.0, -2.0, 80.0, -5.0, 1.0), 1.5, 63, 3, ("ee",)),
    ((0.0, 0.3, -0.3, 60.0, -60.0), 2.0, 16, 4, ("eo", "mon")),
    ((-25.0, 31.0, 12.0, -7.5, 2.2), 3.0, 64, 5, ()),
])
def test_rtl_search_equals_trim_search(bench, tmp_path, offsets, noise, count, seed, stuck):
    table = record(offsets, noise, seed)
    trials, finals = run_rtl(bench, table, count, tmp_path)
    searches = run_python(table, count)
    for s, name in enumerate(SLICERS):
        assert trials[s] == searches[name].trials, name
        assert finals[s] == (searches[name].code, searches[name].failed), name
        assert searches[name].failed == (name in stuck)
    for name in stuck:
        assert abs(finals[SLICERS.index(name)][0]) == FULL_SCALE


def test_known_codes(bench, tmp_path):
    # 10 mV lands between codes 7 and 8, as in the search's own test
    trials, finals = run_rtl(bench, record((10.0, -20.0, 0.5, -0.5, 39.0), 0.0, 1), 5, tmp_path)
    assert [finals[s][0] for s in range(5)] == [7, -15, 0, 0, 29]
    assert [code for code, _ in trials[0]] == [0, 16, 8, 4, 6, 7]


def test_short_decision_file_fails(bench, tmp_path):
    path = tmp_path / "decisions.txt"
    path.write_text("0\n1\n" * 100)
    result = subprocess.run(["vvp", "-n", str(bench), f"+decisions={path}", "+count=5"],
                            capture_output=True, text=True)
    assert result.returncode != 0 or "final" not in result.stdout
