import subprocess
from pathlib import Path

import pytest

from pi_code import decode

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def decoder(tmp_path_factory):
    build = tmp_path_factory.mktemp("interpolator")
    command = ["verilator", "--binary", "-j", "2", "-Wno-WIDTHEXPAND", "-Wno-WIDTHTRUNC",
               "--top-module", "model_interpolator_tb", "--Mdir", str(build), "-o", "tb",
               str(ROOT / "model" / "model_parameters.sv"), str(ROOT / "model" / "interpolator.sv"),
               str(ROOT / "tests" / "cases" / "model_interpolator_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]

    def run(lines):
        words = build / "words.txt"
        words.write_text("\n".join(lines) + "\n")
        out = subprocess.run([str(build / "tb"), f"+words={words}"], capture_output=True, text=True)
        assert out.returncode == 0, out.stdout + out.stderr
        return [int(line.split()[1]) for line in out.stdout.splitlines()
                if line.startswith(("code ", "step "))]
    return run


def word(code):
    w = decode(code)
    return f"{w.wi:04x} {w.si} {w.sq}"


def test_every_code_decodes_back(decoder):
    assert decoder([f"code {word(c)}" for c in range(64)]) == list(range(64))


@pytest.mark.parametrize("text, code", [
    ("0000 0 0", 16), ("0000 1 0", 16), ("0000 1 1", 48), ("0000 0 1", 48),
    ("ffff 0 0", 0), ("ffff 0 1", 0), ("ffff 1 1", 32), ("ffff 1 0", 32),
])
def test_sign_of_an_empty_pair_is_ignored(decoder, text, code):
    assert decoder([f"code {text}"]) == [code]


@pytest.mark.parametrize("text", ["00f0 0 0", "8000 0 0", "0005 1 0", "7ffe 0 1"])
def test_no_thermometer_word_is_no_code(decoder, text):
    assert decoder([f"code {text}"]) == [-1]


def test_single_steps_keep_the_sign_rule_both_ways(decoder):
    lines = [f"step {word(c)} {word(c + 1)}" for c in range(64)]
    lines += [f"step {word(c + 1)} {word(c)}" for c in range(64)]
    assert decoder(lines) == [1] * 128


@pytest.mark.parametrize("before, after", [
    ("07ff 0 0", "07ff 1 0"),   # I sign flips under weight 11
    ("001f 1 0", "001f 1 1"),   # Q sign flips under weight 11
    (word(10), word(40)),       # a jump of 30 codes flips both
])
def test_sign_flip_on_a_loaded_pair_breaks_the_rule(decoder, before, after):
    assert decoder([f"step {before} {after}", f"step {after} {before}"]) == [0, 0]
