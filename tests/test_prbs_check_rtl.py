"""prbs_check against its earlier implementation on recorded traffic, cycle by cycle."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import prbs

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tests/cases/prbs_check_reference.sv"
BENCH = ROOT / "tb/prbs_check_compare_tb.sv"
FAULTS = sorted((ROOT / "tests/faults").glob("prbs_check_*.patch"))

# cycles the new checker's sync and counters follow the reference's
SYNC_LAG = 1
COUNT_LAG = 5

SEED7 = 0x5A
SEED31 = 0x1234567
HEAVY_WORDS = 76000
HEAVY_ERRORS = 7


def sparse(rng):
    return int(rng.choice([0, 1, 2, 3, 7, 8, 9, 16], p=[0.86, 0.06, 0.02, 0.01, 0.02, 0.015, 0.005, 0.01]))


def clean(rng):
    return 0


class Traffic:
    """clk_word cycles of valid, prbs31, clear and word."""

    def __init__(self, seed):
        self.rng = np.random.default_rng(seed)
        self.cycles = []
        self.prbs31 = 0
        self.marks = {}

    def mark(self, name):
        self.marks[name] = len(self.cycles)

    def idle(self, count=1, clear=0):
        for _ in range(count):
            self.cycles.append((0, self.prbs31, clear, int(self.rng.integers(1 << 16))))

    def words(self, bits, errors=clean, gap=0.0, clear=0.0):
        """Send `bits` 16 a word, bit 0 oldest, flipping `errors(rng)` bits of each word."""
        for start in range(0, len(bits) - 15, 16):
            while self.rng.random() < gap:
                self.idle(clear=int(self.rng.random() < clear))
            word = np.array(bits[start:start + 16], dtype=np.uint8)
            word[self.rng.choice(16, errors(self.rng), replace=False)] ^= 1
            value = int(np.dot(word.astype(np.int64), 1 << np.arange(16)))
            self.cycles.append((1, self.prbs31, int(self.rng.random() < clear), value))

    def write(self, path):
        path.write_text("".join(f"{v} {p} {c} {w:04x}\n" for v, p, c, w in self.cycles))
        return path


def stream(order, count, seed):
    period = (1 << order) - 1 if order == 7 else count
    bits = prbs.prbs(order, min(count, period), seed=seed)
    return np.resize(bits, count)


def slipped(bits, rng, spacing):
    """Drop or repeat a bit every `spacing` bits or so."""
    out = []
    position = 0
    while position < len(bits):
        step = int(rng.integers(spacing // 2, spacing * 3 // 2))
        out.extend(bits[position:position + step])
        position += step
        if rng.random() < 0.5:
            position += 1
        else:
            out.append(out[-1])
    return np.array(out, dtype=np.uint8)


def traffic():
    t = Traffic(seed=11)
    rng = np.random.default_rng(12)
    t.idle(4)

    # PRBS7 with scattered and heavy errors, gaps and clears
    t.mark("prbs7")
    t.words(stream(7, 16 * 40, SEED7))
    t.words(stream(7, 16 * 3000, 0x11), errors=sparse, gap=0.2, clear=0.01)
    t.words(slipped(stream(7, 16 * 2000, 0x23), rng, 400), errors=sparse, gap=0.1, clear=0.005)

    # zero and constant words, then a zero word inside a stream
    t.words(np.zeros(16 * 30, dtype=np.uint8))
    t.words(np.ones(16 * 10, dtype=np.uint8))
    bits = stream(7, 16 * 200, 0x33)
    bits[16 * 100:16 * 101] = 0
    t.words(bits, gap=0.1)

    # mode changes: a word or an idle cycle in the other mode while in sync, a long wrong mode
    t.mark("mode")
    for k in range(40):
        t.words(stream(7, 16 * 12, 0x40 + k), errors=sparse)
        t.prbs31 = 1
        if k % 2:
            t.idle()
        else:
            t.words(stream(7, 16, 0x40 + k))
        t.prbs31 = 0
    t.prbs31 = 1
    t.words(stream(7, 16 * 200, 0x55), gap=0.1)
    t.prbs31 = 0
    t.words(stream(7, 16 * 20, 0x56))

    # PRBS31 the same way
    t.prbs31 = 1
    t.mark("prbs31")
    t.words(stream(31, 16 * 40, SEED31))
    t.words(stream(31, 16 * 3000, 0x7654321), errors=sparse, gap=0.2, clear=0.01)
    t.words(slipped(stream(31, 16 * 1500, 0x2468ACE), rng, 400), errors=sparse, gap=0.1, clear=0.005)
    t.words(np.zeros(16 * 20, dtype=np.uint8))
    t.prbs31 = 0

    # random words never synchronise
    t.mark("random")
    t.words(rng.integers(0, 2, 16 * 500, dtype=np.uint8))

    # a long run just under the drop, counted past the segment carries
    bits = stream(7, 16 * (6 + HEAVY_WORDS), 0x77)
    t.words(bits[:16 * 6])
    t.idle(2)
    t.idle(clear=1)
    t.mark("heavy")
    t.words(bits[16 * 6:], errors=lambda rng: HEAVY_ERRORS)
    t.idle(COUNT_LAG + 3)
    return t


def build(folder, checker):
    subprocess.run(["verilator", "--binary", "--timing", "--timescale", "1ps/1ps", "--build-jobs", "1",
                    "-Mdir", str(folder / "obj"), "--top-module", "prbs_check_compare_tb", "-o", "../compare",
                    str(checker), str(REFERENCE), str(BENCH)], check=True, capture_output=True)
    return folder / "compare"


def run(bench, stimulus):
    result = subprocess.run([str(bench), f"+stimulus={stimulus}"], capture_output=True, text=True)
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    lines = result.stdout.splitlines()
    ends = [k for k, line in enumerate(lines) if line.startswith("cycles ")]
    assert len(ends) == 1, lines[-5:]
    rows = [line.split() for line in lines[:ends[0]]]
    assert rows and lines[ends[0]] == f"cycles {len(rows)}", lines[ends[0]]
    assert all(len(r) == 6 for r in rows)
    return np.array([[int(r[0]), int(r[1])] + [int(x, 16) for x in r[2:]] for r in rows], dtype=np.int64)


def mismatches(table):
    """Cycles where the new checker differs from the reference at its lag."""
    sync_ref, sync, bits_ref, bits, errors_ref, errors = table.T
    found = []
    for t in np.nonzero(sync[SYNC_LAG:] != sync_ref[:-SYNC_LAG])[0][:5]:
        found.append(f"cycle {t}: sync {sync_ref[t]} in the reference, {sync[t + SYNC_LAG]} here")
    late = slice(COUNT_LAG, None)
    early = slice(None, -COUNT_LAG)
    for name, ref, new in (("bits", bits_ref, bits), ("errors", errors_ref, errors)):
        for t in np.nonzero(new[late] != ref[early])[0][:5]:
            found.append(f"cycle {t}: {name} {ref[t]} in the reference, {new[t + COUNT_LAG]} here")
    return found


@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    folder = tmp_path_factory.mktemp("prbs_check")
    t = traffic()
    return t, t.write(folder / "stimulus.txt")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return build(tmp_path_factory.mktemp("prbs_check_new"), ROOT / "rtl/prbs_check.sv")


@pytest.fixture(scope="module")
def compared(recorded, bench):
    t, stimulus = recorded
    return t, run(bench, stimulus)


def test_new_checker_follows_reference(compared):
    t, table = compared
    assert len(table) == len(t.cycles)
    assert mismatches(table) == []


def test_traffic_reaches_every_case(compared):
    t, table = compared
    sync_ref = table[:, 0]
    rises = np.nonzero(np.diff(sync_ref) == 1)[0]
    falls = np.nonzero(np.diff(sync_ref) == -1)[0]
    assert len(rises) >= 40 and len(falls) >= 40, (len(rises), len(falls))
    # synchronised in both orders and never on random words
    prbs31 = (rises >= t.marks["prbs31"]) & (rises < t.marks["random"])
    assert prbs31.sum() >= 10
    assert not sync_ref[t.marks["random"]:t.marks["random"] + 500].any()
    # clears while counting
    cleared = [i for i, c in enumerate(t.cycles) if c[2] and table[i - 1, 2] > 0]
    assert len(cleared) >= 20


def test_heavy_run_counts_exactly(compared):
    t, table = compared
    final = table[-1]
    # the clear just before the run empties both counters, then every word counts
    assert final[2] == final[3] == 16 * HEAVY_WORDS
    assert final[4] == final[5] == HEAVY_ERRORS * HEAVY_WORDS
    assert final[5] > 1 << 19
    assert table[t.marks["heavy"]:, 0].all()


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_fault_is_caught(recorded, tmp_path, patch):
    t, stimulus = recorded
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/prbs_check.sv", tmp_path / "rtl/prbs_check.sv")
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True, capture_output=True)
    table = run(build(tmp_path, tmp_path / "rtl/prbs_check.sv"), stimulus)
    assert mismatches(table)


def test_fault_patches_exist():
    assert len(FAULTS) >= 3


def test_garbled_stimulus_fails(bench, tmp_path):
    stimulus = tmp_path / "garbled.txt"
    for text in ("1 0 0 abcd\n1 0 x 1234\n", "1 0 0 abcd\n1 0\n", "1 0 2 abcd\n", "1 0 0 wxyz\n",
                 "1 0 0 abcd 5\n", ""):
        stimulus.write_text(text)
        with pytest.raises(AssertionError):
            run(bench, stimulus)
    with pytest.raises(AssertionError):
        run(bench, tmp_path / "missing.txt")
