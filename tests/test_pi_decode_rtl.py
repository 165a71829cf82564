"""pi_decode in RTL against pi_code.decode over every code."""

import subprocess
from pathlib import Path

from pi_code import CODES, decode

ROOT = Path(__file__).resolve().parents[1]


def test_rtl_table_equals_pi_code(tmp_path):
    out = tmp_path / "pi_table_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "pi_table_tb", "-o", str(out),
                    str(ROOT / "rtl/pi_decode.sv"), str(ROOT / "tb/pi_table_tb.sv")],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, check=True)
    rows = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]
    assert len(rows) == CODES
    for code, weights, sign_i, sign_q in rows:
        expected = decode(int(code))
        assert (int(weights, 16), int(sign_i), int(sign_q)) == (expected.wi, expected.si, expected.sq), code
