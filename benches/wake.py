#!/usr/bin/env python3
# Wake bench

import argparse
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import measure
from lane import Lane, cpu_minutes
from measure import Measure, MeasureError, crossings, pi_bits, read_table

CODES = (8, 24, 40, 56)
WORD_NS = 8.0
RUNT_PS = 400
SWEEP_STEPS = 10
SWEEP_SPAN_NS = 1.0
SWEEP_WORKERS = 2

# wake steps in word clocks, from the wake sequence and idle entry of idle_control
FWD_ON = 13
PARK_OFF = 19
ENABLE_ON = 20
ENABLE_OFF = 21
PARK_ON = ENABLE_OFF + 2
FWD_OFF = ENABLE_OFF + 4

# the deck starts at step 13 one ns before its word instant, and every control moves a register's
# clock-to-q after the instant, which is a rising edge of the bench clock
LEAD_NS = 1.0
CLOCK_TO_Q_NS = 0.15
EDGE_NS = 0.04
TAIL_NS = 1.0
MAX_STEP_PS = 50

PINS = ("ck_de", "ck_do", "ck_ee", "ck_eo", "ck_div")
SLICERS = ("de", "do", "ee", "eo")


def fail(message):
    print(f"wake: {message}", file=sys.stderr)
    sys.exit(1)


def word(step):
    return LEAD_NS + (step - FWD_ON) * WORD_NS


def control(name, steps, start, vdd, offset=0.0):
    """A logic output from a kit buffer whose input steps at the given word instants."""
    level, points = start, [f"0 {start * vdd:g}"]
    for step in steps:
        edge = word(step) + CLOCK_TO_Q_NS + offset
        points.append(f"{edge:.3f}n {level * vdd:g} {edge + EDGE_NS:.3f}n {(1 - level) * vdd:g}")
        level = 1 - level
    return [f"v{name} {name}_src 0 pwl(" + " ".join(points) + ")",
            f"x{name} {name} {name}_src vdd vss sg13g2_buf_1", f"xw_{name} {name} vss cparasitic c=3f"]


class Wake:
    def __init__(self, folder, vdd, corner):
        self.bench = Measure(folder, vdd, corner)
        self.vdd = vdd
        self.end = word(FWD_OFF) + CLOCK_TO_Q_NS + TAIL_NS
        self.print_lock = threading.Lock()

    def say(self, message):
        with self.print_lock:
            print(f"wake: {message}", flush=True)

    def deck(self, code, offset):
        vdd = self.vdd
        weights, sign_i, sign_q = pi_bits(code)
        lines = self.bench.header(f"wake from step {FWD_ON} at interpolator code {code}, enable {offset:+.2f} ns")
        lines += [
            "* bench clock, rising at every word instant",
            f"vckp ckp_src 0 pulse(0 {vdd} {LEAD_NS - EDGE_NS / 2:.3f}n 40p 40p 460p 1n)",
            f"vckn ckn_src 0 pulse({vdd} 0 {LEAD_NS - EDGE_NS / 2:.3f}n 40p 40p 460p 1n)",
            "xckp ck1g ckp_src vdd vss sg13g2_buf_4", "xckn ck1g_b ckn_src vdd vss sg13g2_buf_4",
            "xw_ck1g ck1g vss cparasitic c=9f", "xw_ck1g_b ck1g_b vss cparasitic c=9f"]
        lines += control("fwd_en", (FWD_ON, FWD_OFF), 0, vdd)
        lines += control("pi_park", (PARK_OFF, PARK_ON), 1, vdd)
        lines += control("rxck_en", (ENABLE_ON, ENABLE_OFF), 0, vdd, offset)
        lines += Lane(self.bench.folder, vdd).controls(
            {"sign_i": sign_i, "sign_q": sign_q} | {f"w{k}": bit for k, bit in enumerate(weights)})
        lines += [
            "* clock lane, out of park since wake step 0",
            "xmuxc fwd_en vss ck1g ck1g_b cc cc_b vdd vss tx_mux2",
            "xsstc cc cc_b lo vss txc_p txc_n vdd vss tx_sst",
            "xw_cc cc vss cparasitic c=3f", "xw_cc_b cc_b vss cparasitic c=3f",
            "* The data pair is quiet, so it is terminated in rppd at both ends as in the slicer bench.",
            "* Its driver and front end would add 102 devices that only hold a DC level here."]
        lines += [f"xrt_{pin} {pin} vss vss rppd w=10u l=1.6u b=0" for pin in ("txd_p", "txd_n", "rxd_p", "rxd_n")]
        lines += self.bench.line_lines()
        lines += [
            "iiref vdd iref 50u",
            "xbias iref hi ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vdd vss bias"]
        lines += [f"xw_{net} {net} vss cparasitic c=15f" for net in measure.BIAS_LINES]
        lines += [
            "* both data offsets at 64, the zero-offset code",
            "xclock rxc_p rxc_n hi ib_fe_c ib_pp ib_pib ib_pi ib_pob rxck_en pi_park "
            + " ".join(f"w{k}" for k in range(16)) + " sign_i sign_q",
            f"+ {measure.ties(measure.code_bits(measure.OFFSET_ZERO, measure.OFFSET_BITS) * 2)}",
            "+ ck_de ck_do ck_ee ck_eo ck_div vdd vdd vdd vdd vss rx_clock",
            "* slicers deciding 10 mV through the front end's output resistance, ref from its decoupled node",
            "vfe_p fe_p 0 0.905", "vfe_n fe_n 0 0.895", "vref ref 0 0.9",
            "xrfe_p fe_p dp vss rppd w=2u l=3.7u b=0", "xrfe_n fe_n dn vss rppd w=2u l=3.7u b=0",
            "xw_dp dp vss cparasitic c=9f", "xw_dn dn vss cparasitic c=9f"]
        for name in SLICERS:
            lines += [f"xs{name} dp dn ref ref ck_{name} x{name}_p x{name}_n s{name} s{name}_b vdd vss slicer",
                      f"xw_s{name} s{name} vss cparasitic c=3f", f"xdes_{name} ck_{name} vss cparasitic c=2f"]
        lines += [
            "* divider, its outputs loaded as by the four deserialisers",
            "xdiv ck_div r500 r500_b r250 r250_b r125 vdd vss rx_clock_divider",
            "xl_r500 r500 vss cparasitic c=15f", "xl_r500_b r500_b vss cparasitic c=15f",
            "xl_r250 r250 vss cparasitic c=20f", "xl_r250_b r250_b vss cparasitic c=15f",
            "xl_r125 r125 vss cparasitic c=20f",
            "* hold the parked output buffer's latch on one side, and start every other latch closed",
            f".ic v(xclock.xpob.c_p)=0 v(xclock.xpob.c_n)={vdd}",
            ".nodeset " + " ".join(f"v(xclock.xtree.{net})=0" for net in ("sync1", "sync2", "sync3", "gate_e",
                                                                         "gate_o")),
            ".nodeset " + " ".join(f"v(xdiv.s{k})=0 v(xdiv.q{k})={vdd}" for k in (1, 2, 3)),
            ".nodeset " + " ".join(f"v(s{name})=0 v(s{name}_b)={vdd}" for name in SLICERS),
            "* reltol 5e-3 moved the gated clock edges by 13 ps at most against 2e-3, for a seventh less CPU",
            ".option reltol=5e-3"]
        return lines

    def run(self, code, offset=0.0):
        """One code from step 13 through idle entry; the pulses at every clock pin."""
        name = f"code{code}" + (f"_enable{round(offset * 1000)}" if offset else "")
        probes = " ".join(f"v({pin})" for pin in PINS) + " v(xclock.clk_pi) v(rxck_en)"
        lines = self.deck(code, offset) + [
            ".control", "set num_threads=1", f"save {probes}",
            f"tran 10p {self.end:.3f}n 0 {MAX_STEP_PS}p",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            f"wrdata {name}.txt {probes}", "echo wake_done = 1", "quit", ".endc"]
        text = self.bench.run(name, lines, name)
        self.bench.figure(text, "wake_done", name)
        return self.pulses(read_table(self.bench.folder / f"{name}.txt"), code, offset)

    def pulses(self, columns, code, offset):
        vdd = self.vdd
        times = columns["time"]
        enable = crossings(times, columns["v(rxck_en)"], vdd / 2, rising=True)
        if len(enable) != 1:
            raise MeasureError(f"code {code}: rxck_en rose {len(enable)} times")
        clock = crossings(times, columns["v(xclock.clk_pi)"], vdd / 2, rising=True)
        found = {"code": code, "offset": offset, "enable_ns": enable[0] * 1e9, "pins": {}, "runts": []}
        for pin in PINS:
            values = columns[f"v({pin})"]
            rises = crossings(times, values, vdd / 2, rising=True)
            falls = crossings(times, values, vdd / 2, rising=False)
            edges = sorted([(t, "rise") for t in rises] + [(t, "fall") for t in falls])
            widths = [(start, (stop - start) * 1e12, "high" if kind == "rise" else "low")
                      for (start, kind), (stop, _) in zip(edges, edges[1:])]
            runts = [(pin, start * 1e9, width, level) for start, width, level in widths if width < RUNT_PS]

            # A pulse that turns back before the half-supply level crosses a quarter or three quarters only.
            partial = (len(crossings(times, values, vdd / 4, rising=True)) - len(rises)
                       + len(crossings(times, values, 3 * vdd / 4, rising=False)) - len(falls))
            runts += [(pin, None, None, "partial")] * max(partial, 0)
            whole = sum(1 for _, width, level in widths if level == "high" and width >= RUNT_PS)
            found["pins"][pin] = {"whole": whole, "first_ns": rises[0] * 1e9 if rises else None,
                                  "narrowest_ps": min((width for _, width, _ in widths), default=None),
                                  "ends_high": values[-1] > vdd / 2}
            found["runts"] += runts
        first = found["pins"]["ck_de"]["first_ns"]
        if first is not None:
            found["open_cycles"] = sum(1 for t in clock if enable[0] < t < first * 1e-9)
        return found

    def report(self, found):
        pins = found["pins"]
        where = f"code {found['code']}" + (f", enable {found['offset']:+.2f} ns" if found["offset"] else "")
        counts = ", ".join(f"{pin} {pins[pin]['whole']}" for pin in PINS)
        narrowest = min((pin["narrowest_ps"] for pin in pins.values() if pin["narrowest_ps"] is not None), default=0)
        self.say(f"{where}: whole pulses {counts}; narrowest {narrowest:.0f} ps; {len(found['runts'])} runts")
        if "open_cycles" in found:
            self.say(f"{where}: rxck_en rose at {found['enable_ns']:.3f} ns, first ck_de pulse at "
                     f"{pins['ck_de']['first_ns']:.3f} ns, {found['open_cycles']} clk_pi edges later")
        for pin, start, width, level in found["runts"]:
            if start is None:
                self.say(f"{where}: RUNT on {pin}, a pulse that turns back before half the supply")
            else:
                self.say(f"{where}: RUNT on {pin}, {level} for {width:.0f} ps from {start:.3f} ns")
        for pin in PINS:
            if pins[pin]["ends_high"]:
                self.say(f"{where}: {pin} is still high at the end of the run, {self.end:.1f} ns")
        closed = [pin for pin in PINS if pins[pin]["whole"] == 0]
        if closed:
            raise MeasureError(f"{where}: no whole pulse passed on {', '.join(closed)}, so the gate never opened")


def main():
    parser = argparse.ArgumentParser(
        description="bias settling at wake, and the gated clock through wake and idle entry")
    parser.add_argument("--sweep", action="store_true",
                        help=f"every code at {SWEEP_STEPS} enable times across {SWEEP_SPAN_NS:g} ns")
    arguments = parser.parse_args()
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        fail("not run by signoff: " + ", ".join(missing) + " unset")
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    wake = Wake(os.path.join(os.environ["SIGNOFF_DIR"], "wake"), vdd, corner)
    offsets = [k * SWEEP_SPAN_NS / SWEEP_STEPS for k in range(SWEEP_STEPS)] if arguments.sweep else [0.0]

    # The CI bench runs its decks one at a time, because its CPU is over its share and parallel runs cost
    # more CPU on a loaded machine. The sweep runs two at a time, every code at one enable time before
    # the next, and stops at its first runt.
    workers = SWEEP_WORKERS if arguments.sweep else 1
    wake.say(f"{corner} at {vdd} V, codes {', '.join(map(str, CODES))}, {len(offsets)} enable "
             f"time{'s' * (len(offsets) > 1)}, {workers} ngspice run{'s' * (workers > 1)} at a time")
    jobs = [(code, offset) for offset in offsets for code in CODES]
    results = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        settling = None if arguments.sweep else pool.submit(wake.bench.bias_settle)
        runs = [pool.submit(wake.run, code, offset) for code, offset in jobs]
        try:
            for run in runs:
                results.append(run.result())
                wake.report(results[-1])
                if arguments.sweep and results[-1]["runts"]:
                    wake.say("stopping the sweep at its first runt")
                    break
            settle = settling.result() if settling else None
        except MeasureError as error:
            for run in runs:
                run.cancel()
            fail(str(error))
        for run in runs:
            run.cancel()

    for block, seconds in wake.bench.cpu.items():
        wake.say(f"{block} took {seconds / 60:.2f} CPU minutes")
    runts = sum(len(found["runts"]) for found in results)
    if settle is not None:
        for name, value in settle.items():
            wake.say(f"bias: {name} settles in {value:.1f} ns")
        print(f"settle_ns = {max(settle.values()):.2f}")
    print(f"{'sweep_runt_pulses' if arguments.sweep else 'runt_pulses'} = {runts}")


if __name__ == "__main__":
    main()
    print(f"wake: the bench took {cpu_minutes():.1f} CPU minutes in all", flush=True)
