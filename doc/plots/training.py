#!/usr/bin/env python3
# Training trace plot: writes doc/model_training_CORNER.png from a model bring-up
# Usage: training.py [PARAMS_FILE]   (default tests/cases/model_tt.params)

import csv
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "bin" / "lastrack_model"


def main():
    params = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "tests" / "cases" / "model_tt.params"
    try:
        import matplotlib
    except ImportError:
        raise SystemExit("training.py: matplotlib is not installed, so no plot is made")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Run the bring-up with its trace
    corner = next(line.split()[1] for line in params.read_text().splitlines() if line.startswith("corner "))
    with tempfile.TemporaryDirectory() as folder:
        trace = Path(folder) / "trace.csv"
        print(f"training.py: lastrack_model train on {params.name}")
        done = subprocess.run([str(MODEL), "train", "--params", str(params), "--trace", str(trace)], check=True,
                              capture_output=True, text=True)
        rows = list(csv.DictReader(trace.open()))

    # Take the training conditions from the model's own line
    conditions = next(line for line in done.stdout.splitlines() if line.startswith("model: training with "))
    conditions = conditions.removeprefix("model: training with ")
    words = [int(row["word"]) for row in rows]

    # Plot the codes against word clocks
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=90, sharex=True)
    top.plot(words, [int(row["pi_code"]) for row in rows], lw=0.8, label="pi code")
    top.plot(words, [int(row["level"]) for row in rows], lw=0.8, label="level")
    top.set_ylabel("code")
    top.legend(loc="upper left", fontsize=8)
    for name in ("trim_de", "trim_do", "trim_ee", "trim_eo"):
        bottom.plot(words, [int(row[name]) for row in rows], lw=0.8, label=name)
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("word clocks (8 ns)")
    bottom.legend(loc="upper right", fontsize=8, ncol=2)
    top.set_title(f"Model bring-up at {corner}: {conditions}", fontsize=7)
    figure.tight_layout()
    out = ROOT / "doc" / f"model_training_{corner}.png"
    figure.savefig(out)
    print(f"training.py: wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
