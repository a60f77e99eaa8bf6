#!/usr/bin/env python3
# Logic bench

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run(command, what):
    """Run a command from the project root, echo its output, and return (exit code, output)."""
    print(f"logic: {what}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    for line in output.splitlines():
        # Echo the tools' own figures as "name: value", so that only the bench's totals read as figures
        if "sorry: constant selects" not in line:
            print("  " + re.sub(r"^(\s*\w+) = ", r"\1: ", line))
    return result.returncode, output


def figure(output, name):
    match = re.search(rf"^{name} = (\d+)\s*$", output, re.MULTILINE)
    return int(match.group(1)) if match else None


def main():
    parser = argparse.ArgumentParser(description="lint, synthesis, the reset test and the cases on the link model")
    parser.add_argument("--build", default="build", help="build folder passed to make")
    parser.add_argument("--params", action="append", help="one parameter file (default: every tests/cases/model_*.params)")
    parser.add_argument("--exit-on-failure", action="store_true", help="exit 1 when any case fails")
    args = parser.parse_args()
    make = ["make", "-s", "-j2", f"BUILD={args.build}"]
    bench = Path(args.build) / "bin" / "logic_bench"
    if args.params:
        params = [(ROOT / name).resolve() for name in args.params]
    else:
        params = sorted((ROOT / "tests" / "cases").glob("model_*.params"))

    failures = 0
    cases = 0
    broken = []

    # Build the bench and the reset test
    code, _ = run(make + [str(bench), str(Path(args.build) / "logic" / "reset_tb.vvp")], "building")
    if code != 0:
        broken.append("build")

    # Lint
    code, _ = run(make + ["logic-lint"], "verilator lint with -Wall")
    cases += 1
    failures += code != 0

    # Synthesis without latches
    code, output = run(make + ["logic-synth"], "yosys synthesis to the kit's standard cells")
    cases += 1
    if figure(output, "latches") is None:
        broken.append("synthesis")
    failures += code != 0

    # Reset test
    reset_x = None
    if "build" not in broken:
        code, output = run(["vvp", "-n", str(Path(args.build) / "logic" / "reset_tb.vvp")], "Icarus reset test")
        reset_x = figure(output, "reset_x")
        cases += 1
        failures += code != 0 or reset_x != 0
    if reset_x is None:
        broken.append("reset test")

    # Cases on each parameter file
    if not params:
        broken.append("no model parameters in tests/cases")
    for path in params if "build" not in broken else []:
        code, output = run([str(bench), str(path.relative_to(ROOT))], f"cases on {path.name}")
        run_failures, run_cases = figure(output, "failures"), figure(output, "cases")
        if code != 0 or run_failures is None or run_cases is None:
            broken.append(f"cases on {path.name}")
            continue
        failures += run_failures
        cases += run_cases

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    if reset_x is not None:
        print(f"reset_x = {reset_x}")
    if broken:
        print(f"logic: could not run: {', '.join(broken)}")
        return 1
    if args.exit_on_failure and failures:
        print(f"logic: {failures} cases failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
