#!/usr/bin/env python3
# Channel loss plot: writes doc/channel_loss.png from an ngspice AC run of cells/channel_12mm.spice

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

DECK = """* channel loss sweep for the plot
.include {root}/cells/channel_12mm.spice
vp sp 0 dc 0 ac 0.5
vn sn 0 dc 0 ac -0.5
rsp sp txd_p 50
rsn sn txd_n 50
rlp rxd_p 0 50
rln rxd_n 0 50
rcp1 txc_p 0 50
rcn1 txc_n 0 50
rcp2 rxc_p 0 50
rcn2 rxc_n 0 50
x1 txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n 0 channel_12mm
.control
set num_threads=1
ac lin 400 10e6 4e9
let s21 = 2*(v(rxd_p)-v(rxd_n))
wrdata {out} vdb(s21)
.endc
.end
"""


def main():
    with tempfile.TemporaryDirectory() as work:
        out = Path(work) / "loss.txt"
        deck = Path(work) / "loss.sp"
        deck.write_text(DECK.format(root=ROOT, out=out))
        print("running the AC sweep of the data pair")
        subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True)
        data = np.loadtxt(out)
    frequency, s21 = data[:, 0], data[:, 1]
    at_1g = np.interp(1e9, frequency, s21)

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=120)
    axes.plot(frequency / 1e9, s21, color="tab:blue", label="data pair, Sdd21")
    axes.axvline(1.0, color="gray", linestyle="--", linewidth=0.8)
    axes.plot([1.0], [at_1g], "o", color="tab:red")
    axes.annotate("%.2f dB at 1 GHz" % at_1g, (1.0, at_1g), textcoords="offset points", xytext=(8, 8))
    axes.set_xlim(0, 4)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential S21 (dB)")
    axes.set_title("channel_12mm, 100 ohm differential ports, pads excluded")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "channel_loss.png")
    print("S21 at 1 GHz: %.3f dB" % at_1g)
    return 0


if __name__ == "__main__":
    sys.exit(main())
