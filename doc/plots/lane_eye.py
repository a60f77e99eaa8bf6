#!/usr/bin/env python3
# Lane eye plot: writes doc/lane_eye_CORNER.png from the waveforms of a lane bench run
# Usage: lane_eye.py RUN_FOLDER CORNER, where RUN_FOLDER holds lane_slicer.txt and lane_sent.txt

import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from lane import UI, START, PREAMBLE_BITS, COMPARED_BITS  # noqa: E402


def main():
    folder, corner = Path(sys.argv[1]), sys.argv[2]
    run = "lane"
    names = (folder / f"{run}_slicer.txt").read_text().split("\n", 1)[0].split()
    data = np.loadtxt(folder / f"{run}_slicer.txt", skiprows=1)
    time = data[:, 0]
    difference = data[:, names.index("v(xlane.xrx.xdata.dp)")] - data[:, names.index("v(xlane.xrx.xdata.dn)")]
    log = (folder / "command.log").read_text()
    lag = None
    for line in log.splitlines():
        found = re.search(r"eye lag ([\d.]+) ns", line)
        if found:
            lag = float(found[1]) * 1e-9
    if lag is None:
        raise SystemExit("the command log names no eye lag")

    # fold the compared bits over two UI around each bit's centre
    first = PREAMBLE_BITS
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    for bit in range(first, first + COMPARED_BITS):
        centre = START + (bit + 0.5) * UI + lag
        window = (time > centre - UI) & (time < centre + UI)
        axes.plot((time[window] - centre) / UI, difference[window] * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlim(-1, 1)
    axes.set_xlabel("Time from the bit centre (UI)")
    axes.set_ylabel("Slicer input, differential (mV)")
    axes.set_title(f"Lane eye at the slicer inputs, {corner}, schematic, {COMPARED_BITS} bits")
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / f"lane_eye_{corner}.png")
    print(f"wrote the eye of {run} at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
