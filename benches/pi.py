#!/usr/bin/env python3
# Interpolator bench

import argparse
import math
import os
import sys
from pathlib import Path

from lane import DATA_EDGE, SOURCE_OHMS, cpu_minutes
from measure import (CODES, OFFSET_BITS, OFFSET_ZERO, PERIOD_PS, Measure, MeasureError, code_bits, crossings, pi_bits,
                     read_table, ties)

# bench clock and warm-up
# The clock lane holds mid until a quarter period after the first edge, so the clock path's AC couplings start
# near their running charge.
FIRST_EDGE_NS = 0.2
MID_RELEASE_NS = 0.3
WARM_NS = 20
HOLD_PERIODS = 4
MAX_STEP_PS = 20
RELTOL = 1e-3

# code changes and their checks
# A code changes 100 ps after the core's output crossing that made the previous code's last edge, so the core
# has nearly a period to settle before its next crossing. Each code's last edge must fall within EDGE_WINDOW_PS
# of where the model puts it, the warm-up must end moving less than SETTLED_PS a period, and code 0 after code
# 63 must repeat code 0 after code 63 at the start within REPEAT_PS.
CHANGE_AFTER_PS = 100
EDGE_WINDOW_PS = 150
SETTLED_PS = 1.0
REPEAT_PS = 2.0

# output buffer coupling
AC_POINTS = 10
AC_START = 1e7
AC_STOP = 1e10
LEAD_CORNER_DEG = 45

CODE_PINS = [f"w{k}" for k in range(16)] + ["sign_i", "sign_q"]
CLOCK_LOADS = ("ck_de", "ck_do", "ck_ee", "ck_eo")


def log(message):
    print(f"pi: {message}", flush=True)


def fail(message):
    print(f"pi: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def code_levels(code):
    weights, sign_i, sign_q = pi_bits(code)
    return dict(zip(CODE_PINS, weights + [sign_i, sign_q]))


def wrapped(step):
    """A phase step folded into (-half period, half period]."""
    return -((-step + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2)


def unwrap(phases):
    """Delays over code 0 from phases modulo one period, each step taken as the nearest."""
    delays = [0.0]
    for before, after in zip(phases, phases[1:]):
        delays.append(delays[-1] + wrapped(after - before))
    return delays


def interpolator_figures(delays, model):
    """Figures of 64 delays and the wrapped delay of code 0 after code 63, against the model's curve."""
    if len(delays) != CODES + 1 or len(model) < CODES:
        raise MeasureError(f"{len(delays)} delays and {len(model)} model values, not {CODES + 1} and {CODES}")
    steps = [b - a for a, b in zip(delays, delays[1:])]
    # INL against a line of exactly one period per 64 codes, its offset fitted by least squares (the mean)
    line = [code * PERIOD_PS / CODES for code in range(CODES)]
    offset = sum(d - x for d, x in zip(delays, line)) / CODES
    inl = max(abs(d - x - offset) for d, x in zip(delays, line))
    # model error with the mean offset between the two curves removed
    difference = [d - m for d, m in zip(delays, model)]
    mean = sum(difference) / CODES
    error = max(abs(value - mean) for value in difference)
    return {"monotonic": 1 if min(steps) > 0 else 0, "max_step_ps": max(steps), "min_step_ps": min(steps),
            "inl_deg": inl * 360 / PERIOD_PS, "model_error_deg": error * 360 / PERIOD_PS,
            "worst_model_code": max(range(CODES), key=lambda code: abs(difference[code] - mean))}


class Interpolator:
    def __init__(self, folder, vdd, corner):
        self.bench = Measure(folder, vdd, corner)
        self.vdd = vdd

    def clock_lane(self):
        vdd = self.vdd
        first = FIRST_EDGE_NS
        release = first + MID_RELEASE_NS
        return [
            "* bench clock through kit buffers, 40 ps edges, low at the operating point",
            f"vckp ckp_src 0 pulse(0 {vdd} {first}n 40p 40p 460p 1n)",
            f"vckn ckn_src 0 pulse({vdd} 0 {first}n 40p 40p 460p 1n)",
            "xckp ck1g ckp_src vdd vss sg13g2_buf_4", "xckn ck1g_b ckn_src vdd vss sg13g2_buf_4",
            "xw_ck1g ck1g vss cparasitic c=9f", "xw_ck1g_b ck1g_b vss cparasitic c=9f",
            f"vmid mid_src 0 pwl(0 {vdd} {release}n {vdd} {release + 0.04:.3f}n 0)",
            "xmid mid_c mid_src vdd vss sg13g2_buf_1",
            "xmuxc hi vss ck1g ck1g_b cc cc_b vdd vss tx_mux2",
            "xsstc cc cc_b lo mid_c txc_p txc_n vdd vss tx_sst",
            "xw_cc cc vss cparasitic c=3f", "xw_cc_b cc_b vss cparasitic c=3f",
            "* data lane at its steady zero, the SST's levels through 50 ohm, for the slicers' inputs alone",
            "vtxd_p txd_p_src 0 0", f"vtxd_n txd_n_src 0 {vdd}",
            "rtxd_p txd_p_src txd_p 50", "rtxd_n txd_n_src txd_n 50"]

    def clock_path(self, code_pins):
        vdd = self.vdd
        lines = ["* both data offsets at 64, the zero-offset code",
                 "xclock rxc_p rxc_n hi ib_fe_c ib_pp ib_pib ib_pi ib_pob hi lo " + " ".join(code_pins),
                 f"+ {ties(code_bits(OFFSET_ZERO, OFFSET_BITS) * 2)}",
                 "+ ck_de ck_do ck_ee ck_eo ck_div vdd vdd vdd vdd vss rx_clock",
                 "xdiv ck_div rclk_500 rclk_500_b rclk_250 rclk_250_b rclk_125 vdd vss rx_clock_divider",
                 "xw_rclk_250 rclk_250 vss cparasitic c=15f", "xw_rclk_125 rclk_125 vss cparasitic c=15f",
                 "xw_rclk_500 rclk_500 vss cparasitic c=3f", "xw_rclk_500_b rclk_500_b vss cparasitic c=3f",
                 "xw_rclk_250_b rclk_250_b vss cparasitic c=3f",
                 "* kit buffers stand in for the deserialisers' clock inputs"]
        lines += [f"xload_{net} {net}_in {net} vdd vss sg13g2_buf_1" for net in CLOCK_LOADS]
        lines += ["* start the bistable cells where the running clock leaves them",
                  f".nodeset v(xclock.xpob.c_p)=0 v(xclock.xpob.c_n)={vdd}",
                  ".nodeset " + " ".join(f"v(xclock.xtree.{net})={vdd}"
                                         for net in ("sync1", "sync2", "sync3", "gate_e", "gate_o"))]
        return lines

    def code_sources(self, changes):
        """Code pins as register outputs: each level through the register's resistance, with real edges."""
        lines = []
        for pin in CODE_PINS:
            held = code_levels(changes[0][1])[pin]
            points = [f"0 {held * self.vdd}"]
            for time, code in changes[1:]:
                bit = code_levels(code)[pin]
                if bit != held:
                    points.append(f"{time:.4g} {held * self.vdd} {time + DATA_EDGE:.4g} {bit * self.vdd}")
                    held = bit
            lines.append(f"vcode_{pin} code_{pin} 0 pwl(" + " ".join(points) + ")")
            lines.append(f"rcode_{pin} code_{pin} {pin} {SOURCE_OHMS}")
        return lines

    def sweep_deck(self, title, changes, end, max_step_ps, reltol, name):
        lines = self.bench.header(title) + self.clock_lane()
        lines += self.bench.line_lines() + self.code_sources(changes)
        lines += self.bench.receiver_lines(" ".join(CLOCK_LOADS), self.clock_path(CODE_PINS))
        probes = "v(ck1g) v(ck_de) v(xclock.pi_p) v(xclock.pi_n)"
        lines += [f".option reltol={reltol:g}", ".control", "set num_threads=1", f"save {probes}",
                  f"tran 5p {end / 1e-9:.4f}n 0 {max_step_ps}p",
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                  f"wrdata {name}.txt {probes}", f"echo {name}_done = 1", "quit", ".endc"]
        text = self.bench.run(name, lines, "sweep")
        self.bench.figure(text, f"{name}_done", name)
        columns = read_table(self.bench.folder / f"{name}.txt")
        times = columns["time"]
        reference = crossings(times, columns["v(ck1g)"], self.vdd / 2, rising=True)
        clock = crossings(times, columns["v(ck_de)"], self.vdd / 2, rising=True)
        if len(reference) < 2 or len(clock) < 2:
            raise MeasureError(f"{name}: the bench clock or ck_de does not run")
        self.core = crossings(times, [p - n for p, n in zip(columns["v(xclock.pi_p)"], columns["v(xclock.pi_n)"])],
                              0.0, rising=True)
        return reference[0], clock

    # every code in turn through the clock chain while the clock runs
    def sweep(self, codes, model, hold_periods, warm_ns, max_step_ps, reltol):
        """The ck_de rising edges of each code's hold as (ps since the code change, ps after the bench clock's
        rising edge modulo a period), the hold's last edge last."""
        period = PERIOD_PS * 1e-12

        # find the settled edge at the first code
        end = warm_ns * 1e-9
        first, clock = self.sweep_deck("interpolator clock chain at rest", [(0.0, codes[0])], end, max_step_ps,
                                       reltol, "warm")
        settled = wrapped((clock[-1] - clock[-2]) / 1e-12)
        log("warm-up: ck_de edges at " + " ".join(f"{(t - first) / 1e-12 % PERIOD_PS:.2f}" for t in clock) +
            " ps after the bench clock")
        if abs(settled) > SETTLED_PS:
            raise MeasureError(f"ck_de still moves {settled:+.2f} ps a period at the end of the warm-up")

        # Change each code just after the core's crossing that made the previous code's last edge, where the
        # model's curve puts it, so that every code's last edge comes exactly its hold less that delay after its
        # own change.
        latency = clock[-1] - max((t for t in self.core if t < clock[-1]), default=0.0)
        log(f"warm-up: core output crossing to ck_de {latency / 1e-12:.1f} ps")
        expected = [clock[-1]]
        changes = [(0.0, codes[0])]
        for before, code in zip(codes, codes[1:]):
            changes.append((expected[-1] - latency + CHANGE_AFTER_PS * 1e-12, code))
            expected.append(expected[-1] + hold_periods * period + wrapped(model[code] - model[before]) * 1e-12)
        _, clock = self.sweep_deck("interpolator codes through the clock chain", changes,
                                   expected[-1] + CHANGE_AFTER_PS * 1e-12, max_step_ps, reltol, "sweep")

        holds = []
        for k, (time, code) in enumerate(changes):
            start = max(time, expected[k - 1] + EDGE_WINDOW_PS * 1e-12) if k else expected[0] - 0.5 * period
            inside = [t for t in clock if start <= t < expected[k] + EDGE_WINDOW_PS * 1e-12]
            last = inside[-1] if inside else 0.0
            if not inside or abs(last - expected[k]) > EDGE_WINDOW_PS * 1e-12:
                raise MeasureError(f"code {code} has no ck_de edge within {EDGE_WINDOW_PS} ps of where the model "
                                   "puts it")
            holds.append([((t - time) / 1e-12 if k else None, (t - first) / 1e-12 % PERIOD_PS) for t in inside])

        # time each code's last edge from the interpolator's output crossing before it
        latency = []
        for edge in expected:
            last = min(clock, key=lambda t: abs(t - edge))
            latency.append((last - max((t for t in self.core if t < last), default=0.0)) / 1e-12)
        log("output crossing to ck_de, ps: " + " ".join(f"{value:.1f}" for value in latency))
        return holds

    # AC coupling of the output buffer, loaded by the clock tree and the slicers, at code 0
    def coupling(self):
        vdd = self.vdd
        lines = self.bench.header("output buffer AC coupling") + [
            "* both lines: 50 ohm per side at the driver's mid level, the clock pair driven",
            f"vlp lp 0 dc {vdd / 2} ac 0.5", f"vln ln 0 dc {vdd / 2} ac 0.5 180",
            "rlp lp rxc_p 50", "rln ln rxc_n 50", f"vld ld 0 {vdd / 2}", "rldp ld rxd_p 50", "rldn ld rxd_n 50"]
        lines += [f"xpad_{pin} {pin} vdd vss pad_esd" for pin in ("rxd_p", "rxd_n", "rxc_p", "rxc_n")]
        lines += [f"xw_{pin} {pin} vss cparasitic c=7.5f" for pin in ("rxd_p", "rxd_n", "rxc_p", "rxc_n")]
        levels = code_levels(0)
        lines += self.bench.receiver_lines(" ".join(CLOCK_LOADS), self.clock_path(
            ["hi" if levels[pin] else "lo" for pin in CODE_PINS]))
        lines += [".option rshunt=1e8", ".control", "set num_threads=1",
                  f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
                  "let coupled = (v(xclock.xpob.a_p) - v(xclock.xpob.a_n)) / (v(xclock.xpob.o_p) - v(xclock.xpob.o_n))",
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                  "let lead = cph(coupled) * 180 / pi", "let gain = mag(coupled)",
                  "wrdata coupling.txt lead gain", "echo coupling_done = 1", "quit", ".endc"]
        text = self.bench.run("coupling", lines, "coupling")
        self.bench.figure(text, "coupling_done", "coupling")
        columns = read_table(self.bench.folder / "coupling.txt")
        frequency, lead, gain = columns["frequency"], columns["lead"], columns["gain"]
        at = min(range(len(frequency)), key=lambda i: abs(math.log(frequency[i] / 1e9)))
        if abs(math.log10(frequency[at] / 1e9)) > 1e-6:
            raise MeasureError("the AC sweep has no point at 1 GHz")
        # the corner of a first-order high pass, where the lead falls through 45 degrees
        found = crossings([math.log(f) for f in frequency], lead, LEAD_CORNER_DEG, rising=False)
        if len(found) != 1:
            raise MeasureError(f"the coupling's lead crosses {LEAD_CORNER_DEG} degrees {len(found)} times")
        return {"pob_lead_deg": lead[at], "pob_corner_mhz": math.exp(found[0]) / 1e6,
                "pob_gain_1g": gain[at], "pob_gain_top": gain[-1]}


def main():
    parser = argparse.ArgumentParser(description="Interpolator codes through the clock chain at the signoff corner")
    parser.add_argument("--hold", type=int, default=HOLD_PERIODS, help="periods each code is held")
    parser.add_argument("--warm", type=float, default=WARM_NS, help="ns at code 0 before the sweep")
    parser.add_argument("--max-step", type=float, default=MAX_STEP_PS, help="largest time step, ps")
    parser.add_argument("--reltol", type=float, default=RELTOL, help="relative tolerance of the sweep")
    parser.add_argument("--codes", help="comma-separated codes in place of the sweep, for settling runs only")
    arguments = parser.parse_args()
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        fail("not run by signoff: " + ", ".join(missing) + " unset")
    folder, vdd, corner = Path(os.environ["SIGNOFF_DIR"]) / "pi", float(os.environ["SIGNOFF_VDD"]), \
        os.environ["SIGNOFF_CORNER"]
    log(f"corner {corner} at {vdd} V in {folder}, each code held {arguments.hold} periods")
    interpolator = Interpolator(folder, vdd, corner)

    # take the model's curve, sweep the codes where it puts their edges, then the coupling
    # The warm-up holds code 63, so code 0 is reached by one step at the start as at the end.
    codes = [int(code) for code in arguments.codes.split(",")] if arguments.codes else \
        [CODES - 1] + list(range(CODES)) + [0]
    try:
        model = interpolator.bench.pi_phase()
        holds = interpolator.sweep(codes, model, arguments.hold, arguments.warm, arguments.max_step,
                                   arguments.reltol)
        coupling = interpolator.coupling()
    except MeasureError as error:
        fail(str(error))
    for name, seconds in interpolator.bench.cpu.items():
        log(f"cpu {name}: {seconds:.1f} s")

    # settling: each edge of a hold against the hold's last, by the periods since the code change
    for since in range(arguments.hold):
        found = [abs(wrapped(phase - hold[-1][1])) for hold in holds[1:] for after, phase in hold
                 if since <= after / PERIOD_PS < since + 1]
        if found:
            log(f"edges {since} to {since + 1} periods after a code change: at most {max(found):.2f} ps from the "
                f"hold's last edge ({len(found)} edges)")
    log(f"coupling: lead {coupling['pob_lead_deg']:.1f} degrees and gain {coupling['pob_gain_1g']:.3f} at 1 GHz, "
        f"gain {coupling['pob_gain_top']:.3f} at {AC_STOP:g} Hz")
    if arguments.codes:
        for code, hold in zip(codes[1:], holds[1:]):
            log(f"code {code}: " + " ".join(f"{phase:.2f} at {after:.0f}" for after, phase in hold))
        return

    # unwrap the last edge of each hold after the warm-up, code 0 repeated after code 63
    delays = unwrap([hold[-1][1] for hold in holds[1:]])
    repeat = delays[CODES] - PERIOD_PS
    log(f"code 0 after code 63 lies {repeat:+.2f} ps from code 0 at the start")
    if abs(repeat) > REPEAT_PS:
        fail(f"code 0 moved {repeat:+.2f} ps over the sweep, so the path had not settled")
    figures = interpolator_figures(delays, model)
    steps = [b - a for a, b in zip(delays, delays[1:])]
    log("delays over code 0, ps: " + " ".join(f"{value:.2f}" for value in delays[:CODES]))
    log("model over code 0, ps: " + " ".join(f"{value:.2f}" for value in model[:CODES]))
    log(f"steps from {figures['min_step_ps']:.2f} to {figures['max_step_ps']:.2f} ps, the step from 63 to 0 "
        f"{steps[-1]:.2f} ps; model error largest at code {figures['worst_model_code']}")
    for name in ("monotonic", "max_step_ps", "inl_deg", "model_error_deg"):
        print(f"{name} = {figures[name]:.3f}" if name != "monotonic" else f"{name} = {figures[name]}", flush=True)
    for name in ("pob_lead_deg", "pob_corner_mhz"):
        print(f"{name} = {coupling[name]:.3f}", flush=True)


if __name__ == "__main__":
    main()
    print(f"pi: {cpu_minutes():.1f} CPU minutes", flush=True)
