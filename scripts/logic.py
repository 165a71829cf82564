"""Logic bench: the RTL around the stand-in lane and the model, and the Icarus reset test."""

import re
import subprocess
import sys
from pathlib import Path

BUILD = Path("build/logic")
PARAMS = "tests/cases/model_params_simple.txt"
STUCK_PARAMS = str(BUILD / "params_stuck.txt")

# named cases of logic_tb, and one case a run of logic_model_tb
STANDIN_CASES = 27
MODEL_RUNS = [
    ("sequence_long", PARAMS, ["+channel=long"]),
    ("sequence_short", PARAMS, ["+channel=short"]),
    ("stuck", STUCK_PARAMS, ["+channel=long"]),
    ("lock", PARAMS, ["+channel=long", "+ppm=300"]),
    ("lock", PARAMS, ["+channel=long", "+ppm=-300"]),
    ("scan", PARAMS, ["+channel=long"]),
]
EXPECTED_CASES = STANDIN_CASES + len(MODEL_RUNS)


class BenchError(RuntimeError):
    pass


def figure(text, name):
    """The one value printed as 'name = N'."""
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name}' is not a count: {values[0]!r}")
    return int(values[0])


def parse_cases(text):
    """Cases run and failed, checked against the PASS and FAIL lines."""
    passed = len(re.findall(r"^PASS \S", text, re.MULTILINE))
    failed = len(re.findall(r"^FAIL \S", text, re.MULTILINE))
    cases = figure(text, "cases")
    failures = figure(text, "failures")
    if passed + failed != cases or failed != failures:
        raise BenchError(f"{passed} PASS and {failed} FAIL lines against cases = {cases}, "
                         f"failures = {failures}")
    return cases, failures


def parse_reset(text):
    """Outputs found unknown by the reset test, which must have sampled them."""
    if figure(text, "reset_checks") == 0:
        raise BenchError("the reset test sampled no outputs")
    return figure(text, "reset_unknown_outputs")


def total(results, expected=EXPECTED_CASES):
    cases = sum(c for c, _ in results)
    failures = sum(f for _, f in results)
    if cases != expected:
        raise BenchError(f"{cases} cases run, expected {expected}")
    return cases, failures


def show(text):
    """Case lines only, so the summed figures are the only ones printed."""
    for line in text.splitlines():
        if line.startswith(("PASS ", "FAIL ", "  ", "unknown output ")):
            print(line)


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n{tail}")
    return result.stdout


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    run(["make", "-s", "logic-build"], BUILD / "build.log")

    text = run([str(BUILD / "logic_tb")], BUILD / "logic_tb.log")
    show(text)
    results = [parse_cases(text)]

    for index, (name, params, plusargs) in enumerate(MODEL_RUNS):
        out = BUILD / "model_run" / f"{index}_{name}"
        out.mkdir(parents=True, exist_ok=True)
        command = [str(BUILD / "logic_model_tb"), f"+case={name}", f"+params={params}",
                   f"+out={out}", *plusargs]
        text = run(command, out / "run.log")
        show(text)
        results.append(parse_cases(text))

    text = run(["vvp", "-n", str(BUILD / "reset_tb.vvp")], BUILD / "reset_tb.log")
    show(text)
    unknown = parse_reset(text)

    cases, failures = total(results)
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"cases = {cases}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
