#!/usr/bin/env python3
# Bathtub plot: writes doc/model_bathtub_CORNER.png from the model at the codes that training found
# Usage: bathtub.py PARAMS_FILE   (the ss_hot parameters of a measure run)

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "bin" / "lastrack_model"


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bathtub.py PARAMS_FILE")
    params = Path(sys.argv[1])
    try:
        import matplotlib
    except ImportError:
        raise SystemExit("bathtub.py: matplotlib is not installed, so no plot is made")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Take the error rate against phase from the model
    corner = next(line.split()[1] for line in params.read_text().splitlines() if line.startswith("corner "))
    print(f"bathtub.py: lastrack_model bathtub on {params.name}")
    output = subprocess.run([str(MODEL), "bathtub", "--params", str(params)], check=True, capture_output=True,
                            text=True).stdout.splitlines()
    title = output[0].lstrip("# ")
    rows = [line.split(",") for line in output[2:]]
    offsets = [float(row[0]) / 500 for row in rows]
    rates = [max(float(row[1]), 1e-30) for row in rows]

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    axes.semilogy(offsets, rates, lw=1.0)
    axes.axhline(1e-12, color="gray", lw=0.6, ls="--")
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling phase from the trained point (UI)")
    axes.set_ylabel("error rate estimate")
    axes.set_title(f"Model at {corner}: {title}", fontsize=8)
    figure.tight_layout()
    out = ROOT / "doc" / f"model_bathtub_{corner}.png"
    figure.savefig(out)
    print(f"bathtub.py: wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
