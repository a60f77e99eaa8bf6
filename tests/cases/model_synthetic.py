#!/usr/bin/env python3
# Synthetic model parameters
# Writes tests/cases/model_synthetic.params: an RC-like channel with front-end peaking, a slicer kick,
# a linear interpolator, trim, level DAC and data clock offset. No simulation stands behind these numbers.

import math
from pathlib import Path

UI = 500.0
SAMPLES = 12000
DELAY = 200.0          # select edge to the slicer input, ps
DRIVER_TAU = 45.0      # driver and pad pole, ps
CHANNEL_TAU = 210.0    # dominant pole of channel and pads, ps
PEAK_TAU = 95.0        # front-end pole, ps
ZERO_TAU = 160.0       # active-inductor zero, ps
TAIL_TAU = 1800.0      # slow dielectric tail, ps
TAIL_SHARE = 0.08
MAIN_CURSOR = 300.0    # mV
DT = 0.05              # integration step, ps
CLOCK_EDGES = (130, 631, 132, 629)  # de do ee eo at code 0, ps after an even select edge
KICK_DEPTH = -40.0     # mV, the dip of a 0 to 1 decision
KICK_START = 15.0      # ps after the clock edge
KICK_TAU = 30.0        # ps
OFFSET_STEP = 6.0      # data slicers' clock offset a code, ps, zero at code 64


def step_response():
    """Unit step through the driver pole, then (1 + s Tz) / ((1 + s T1)(1 + s T2)), with a slow tail, at 1 ps."""
    driver = inner = outer = tail = 0.0
    values = []
    per_sample = round(1 / DT)
    for i in range(SAMPLES * per_sample):
        t = i * DT
        if i % per_sample == 0:
            fast = outer + ZERO_TAU * (inner - outer) / PEAK_TAU
            values.append((1.0 - TAIL_SHARE) * fast + TAIL_SHARE * tail)
        drive = 1.0 if t >= DELAY else 0.0
        driver += DT * (drive - driver) / DRIVER_TAU
        inner += DT * (driver - inner) / CHANNEL_TAU
        outer += DT * (inner - outer) / PEAK_TAU
        tail += DT * (driver - tail) / TAIL_TAU
    return values


def main():
    step = step_response()
    shift = int(UI)
    raw = [step[t] - (step[t - shift] if t >= shift else 0.0) for t in range(SAMPLES)]
    scale = MAIN_CURSOR / max(raw)
    pulse = [scale * value for value in raw]

    # Shape the kick as an alpha function that peaks at KICK_DEPTH one time constant after it starts
    def kick_at(t):
        x = (t - KICK_START) / KICK_TAU
        return KICK_DEPTH * x * math.exp(1 - x) if x > 0 else 0.0
    kick = [kick_at(t) for t in range(500)]

    # Put the zero level at minus half the swing, with 2 mV of clock-pair ripple at 1 GHz and the zero
    # decisions' kicks (half a kick of the other sign) of both pairs, referred to the de clock edge
    swing = scale
    de, do = CLOCK_EDGES[0], CLOCK_EDGES[1]
    baseline = [-swing / 2 + 2.0 * math.sin(2 * math.pi * (t + de - 120) / 1000.0)
                - kick_at(t) / 2 - kick_at((t - (do - de)) % 1000) / 2 for t in range(1000)]

    pi_phase = [15.625 * code for code in range(64)]
    threshold = [2.6 * (code - 16) + 1.2 for code in range(32)]
    level = [8.0 * code for code in range(64)]
    offset = [OFFSET_STEP * (code - 64) for code in range(128)]

    def row(values):
        return " ".join(f"{value:.4f}" for value in values)

    lines = [
        "# Synthetic model parameters, written by tests/cases/model_synthetic.py (not a measurement)",
        "source synthetic",
        "corner synthetic",
        "vdd_v 1.2",
        "ui_ps 500",
        "pulse_dt_ps 1",
        f"pulse_mv {row(pulse)}",
        f"baseline_mv {row(baseline)}",
        f"kick_mv {row(kick)}",
        "clock_edge_ps " + " ".join(str(edge) for edge in CLOCK_EDGES),
        "decision_lag_ps 20",
        f"pi_phase_ps {row(pi_phase)}",
        f"threshold_mv {row(threshold)}",
        f"level_mv {row(level)}",
        "noise_mv_rms 0.5",
        "bias_settle_ns 60",
        f"data_offset_ps {row(offset)}",
    ]
    out = Path(__file__).with_suffix(".params")
    out.write_text("\n".join(lines) + "\n")
    peak = max(range(SAMPLES), key=lambda t: pulse[t])
    cursors = [pulse[peak + k * int(UI)] for k in (-1, 1, 2)]
    print(f"wrote {out.name}: main cursor {pulse[peak]:.1f} mV at {peak} ps, "
          f"pre {cursors[0]:.1f}, post {cursors[1]:.1f} and {cursors[2]:.1f} mV, swing {swing:.1f} mV, "
          f"kick {min(kick):.1f} mV at {min(range(500), key=lambda t: kick[t])} ps")


if __name__ == "__main__":
    main()
