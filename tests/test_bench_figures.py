#!/usr/bin/env python3
# Figures of the pi, trim and wake benches on signals with known answers

import math
import sys
from pathlib import Path
from types import SimpleNamespace

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pi  # noqa: E402
import trim  # noqa: E402
import wake  # noqa: E402
from measure import MeasureError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from checks import Checks  # noqa: E402

PERIOD_PS = 1000.0


def ideal_curve():
    """Delays of a mixer fed with sinusoidal I and Q: each quadrant's phase is atan of n over 16 - n."""
    delays = []
    for code in range(pi.CODES + 1):
        quadrant, step = divmod(code, 16)
        delays.append((quadrant + math.atan2(step, 16 - step) / (math.pi / 2)) * PERIOD_PS / 4)
    return delays


def clock(edges, end=20e-9, step=5e-12, vdd=1.2, rise=20e-12):
    """A waveform from a list of (time, level) steps with linear edges, on a fixed grid."""
    times, values = [], []
    t = 0.0
    while t <= end:
        level = edges[0][1]
        for at, target in edges:
            if t >= at + rise:
                level = target
            elif t > at:
                level = level + (target - level) * (t - at) / rise
                break
        times.append(t)
        values.append(level * vdd)
        t += step
    return times, values


def main():
    check = Checks("bench_figures")

    # check the interpolator figures on the ideal arctangent curve: 19.8 ps and about 4.1 degrees
    curve = ideal_curve()
    figures = pi.interpolator_figures(curve, curve[:pi.CODES])
    check("pi_ideal_step", abs(figures["max_step_ps"] - 19.8) < 0.1)
    check("pi_ideal_inl", 3.9 < figures["inl_deg"] < 4.3)
    check("pi_ideal_monotonic", figures["monotonic"] == 1)
    check("pi_ideal_model_error", figures["model_error_deg"] < 1e-9)

    # check that a step backwards is caught and that a doubled curve doubles the step
    backwards = list(curve)
    backwards[20] = backwards[19] - 0.5
    check("pi_backwards", pi.interpolator_figures(backwards, curve[:pi.CODES])["monotonic"] == 0)
    check("pi_double_step", abs(pi.interpolator_figures([2 * d for d in curve], curve[:pi.CODES])["max_step_ps"]
                                - 39.6) < 0.2)

    # check the model error in both orders, with the offset between the curves removed
    shifted = [d + 50 for d in curve]
    shifted[10] += 9
    error = 9 * 63 / 64 * 360 / PERIOD_PS
    check("pi_model_error", abs(pi.interpolator_figures(shifted, curve[:pi.CODES])["model_error_deg"] - error) < 1e-6)
    check("pi_model_error_swapped",
          abs(pi.interpolator_figures(curve, shifted[:pi.CODES])["model_error_deg"] - error) < 1e-6)

    # check unwrapping across the period: phases modulo 1 ns come back as rising delays
    check("pi_unwrap", all(abs(a - b) < 1e-9 for a, b in zip(pi.unwrap([d % PERIOD_PS for d in curve]), curve)))

    # a short or garbled curve must fail
    for name, delays in (("pi_short", curve[:40]), ("pi_empty", [])):
        try:
            pi.interpolator_figures(delays, curve[:pi.CODES])
            check(name, False)
        except MeasureError:
            check(name, True)

    # check the trim bench's search, flip reading and worst case
    check("trim_self_test", trim.self_test())

    # check the rounding step on known thresholds: the code whose threshold lies nearer zero is kept
    check("trim_round_up", trim.rounded(16, -4.0, 1.0, 1.5)[0] == 17)
    check("trim_round_down", trim.rounded(16, -1.0, 4.0, 1.5)[0] == 16)
    check("trim_round_up_reversed", trim.rounded(9, -5.5, 2.5, 0.8)[0] == 10)
    check("trim_round_down_reversed", trim.rounded(9, -2.5, 5.5, 0.8)[0] == 9)
    # check the votes' expected ones, 64 Phi(-t / sigma): 63.75 at -4 mV and 16.16 at +1 mV with 1.5 mV rms
    code, ones, upper = trim.rounded(16, -4.0, 1.0, 1.5)
    check("trim_round_votes", abs(ones - 63.755) < 0.01 and abs(upper - 16.160) < 0.01)

    # thresholds mirrored about zero fill exactly one vote, so the code found stays
    check("trim_round_tie", trim.rounded(16, -2.5, 2.5, 1.5)[0] == 16)
    check("trim_round_tie_wide_noise", trim.rounded(16, -2.5, 2.5, 10.0)[0] == 16)

    # the top code takes no second vote
    code, ones, upper = trim.rounded(31, -6.0, None, 1.5)
    check("trim_round_top", code == 31 and upper is None and ones > 63.9)
    check("trim_round_top_ignores_upper", trim.rounded(31, -6.0, -20.0, 1.5)[0] == 31)

    # garbled input must fail
    for name, arguments in (("nan", (16, float("nan"), 1.0, 1.5)), ("no_upper", (16, -4.0, None, 1.5)),
                            ("no_noise", (16, -4.0, 1.0, 0.0)), ("negative_noise", (16, -4.0, 1.0, -1.5)),
                            ("code_high", (32, -4.0, 1.0, 1.5)), ("code_low", (-1, -4.0, 1.0, 1.5)),
                            ("code_text", ("16", -4.0, 1.0, 1.5)), ("text", (16, "-4", 1.0, 1.5))):
        try:
            trim.rounded(*arguments)
            check(f"trim_round_{name}", False)
        except trim.TrimError:
            check(f"trim_round_{name}", True)

    # check runt counting: a clean 1 GHz clock, then one with a 200 ps high pulse, then a gate that never opens
    holder = SimpleNamespace(vdd=1.2)
    enable = clock([(0, 0), (3e-9, 1)])
    steps = [(0, 0)] + [(t * 1e-9 + half, level) for t in range(5, 19) for half, level in ((0, 1), (0.5e-9, 0))]
    times, values = clock(steps)
    columns = {"time": times, "v(rxck_en)": enable[1], "v(xclock.clk_pi)": values}
    columns |= {f"v({pin})": values for pin in wake.PINS}
    found = wake.Wake.pulses(holder, columns, 8, 0.0)
    check("wake_clean", not found["runts"] and found["pins"]["ck_de"]["whole"] == 14)
    runt = sorted(steps + [(2.0e-9, 1), (2.2e-9, 0)])
    columns["v(ck_do)"] = clock(runt)[1]
    found = wake.Wake.pulses(holder, columns, 8, 0.0)
    widths = [width for pin, _, width, level in found["runts"] if pin == "ck_do" and level == "high"]
    check("wake_runt", len(widths) == 1 and abs(widths[0] - 200) < 5)
    check("wake_runt_other_pins", all(pin == "ck_do" for pin, _, _, _ in found["runts"]))
    columns["v(ck_ee)"] = [0.0] * len(times)
    check("wake_closed_gate", wake.Wake.pulses(holder, columns, 8, 0.0)["pins"]["ck_ee"]["whole"] == 0)

    return check.summary()


if __name__ == "__main__":
    sys.exit(0 if main() else 1)
