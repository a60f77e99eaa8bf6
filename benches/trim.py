#!/usr/bin/env python3
# Slicer offset trim bench

import argparse
import bisect
import math
import os
import resource
import sys
from pathlib import Path

import measure
from measure import Measure, MeasureError, code_bits, crossings, read_table

SLICERS = ("de", "do", "ee", "eo")
TRIM_BITS = 5
TOP_CODE = 2 ** TRIM_BITS - 1
START_CODE = 16
VOTE = 64
BALANCED_CODE = 15
LEVEL_DURING_CAL = 0
PERIOD_NS = 1.0
CLOCK_CROSS_NS = 0.25
WARM_PERIODS = 1
READ_BEFORE_FALL_NS = 0.05
DECIDED_V = 0.3
# Both decks must draw the same mismatch. A different draw moves the bias lines by millivolts, and source
# stepping from the shunt leaves them up to about 12 uV apart on the same draw.
SAME_DRAW_V = 1e-4
MAX_STEP = "50p"
CONTROL_OHMS = 2000
CHANNEL_OHMS = 4.752
CLOCK_BUFFER = "sg13g2_buf_8"
# With the resized front end 4 of 16 samples found no operating point at ss_cold by gmin stepping. Source
# stepping alone from 1 Gohm on every node finds them, as in the lane and slicer decks.
SIMULATOR_OPTIONS = "noopiter gminsteps=0 rshunt=1e9"

# threshold ramps, in millivolts at the slicer inputs and millivolts a clock period
# A ramp ends once every slicer has decided 1 on enough edges in a row, and starts again lower when a
# slicer decides 1 from its start. The ramp of the offsets before trim starts below the lowest offset that
# each slicer's code allows for, because the other slicers' decisions move a slicer's threshold by up to
# about 12 mV a code when every trim is at the balanced code.
NOMINAL_GAIN = 0.17
RESIDUAL_START_MV = -10.5
RESIDUAL_RESTART_MV = -26.0
UPPER_START_MV = -3.0
RESIDUAL_HIGH_MV = 14.0
RESIDUAL_RATE_MV = 1.5
BEFORE_RATE_MV = 8.0
BEFORE_SLOPES_MV = (2.0, 12.0)
BEFORE_MARGIN_MV = 10.0
BEFORE_RESTART_MV = 40.0
WIDE_LIMIT_MV = 120.0
WIDE_RATE_MV = 8.0
CONFIRM_EDGES = {"residual": 3, "upper": 3, "before": 2}
EARLY_EDGES = 2
# The zero reading is taken at each slicer's second edge. The hold leaves room for that edge at a slow
# corner and is a whole number of periods longer than before, so the ramps keep their phase to the clock.
ZERO_HOLD_NS = 3.05
ZERO_EDGE = 2
CHECK_AFTER_NS = 0.2
READ_BEFORE_EDGE_NS = 0.05
SLEW_NS = 0.5
SETTLE_NS = 0.5
SAMPLE_AFTER_NS = 0.45
NOISE_POINTS = 20


class TrimError(Exception):
    pass


def progress(message):
    print(f"trim: {message}", flush=True)


def successive_approximation(decide):
    """The trim search of rtl/offset_calibration.sv for one slicer, one decision standing for each vote:
    MSB first from code 10000, the trial bit kept when the slicer decides 1 at zero input, then the
    ones-density check at the code found, before the rounding step. Returns that code and whether it is out of
    range."""
    code = START_CODE
    for bit in range(TRIM_BITS - 1, -1, -1):
        if not decide(code):
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    ones = decide(code)
    out_of_range = (code == 31 and ones) or (code == 0 and not ones)
    return code, out_of_range


def vote(threshold_mv, sigma_mv):
    """Expected ones of a vote at zero input, with Gaussian noise of sigma_mv at the slicer input."""
    return VOTE * 0.5 * math.erfc(threshold_mv / (sigma_mv * math.sqrt(2)))


def rounded(code, threshold_mv, upper_mv, sigma_mv):
    """The rounding step of rtl/offset_calibration.sv after the search ends at code: the check vote at code,
    a second vote at code + 1 below the top code, and code + 1 when the two hold more than one vote of ones.
    Returns the final code and the two votes' expected ones (None where no second vote is taken)."""
    values = [threshold_mv, sigma_mv] + ([] if code == TOP_CODE else [upper_mv])
    numbers = all(isinstance(value, (int, float)) and math.isfinite(value) for value in values)
    if not isinstance(code, int) or not 0 <= code <= TOP_CODE or not numbers or sigma_mv <= 0:
        raise TrimError(f"cannot round code {code} with thresholds {threshold_mv} and {upper_mv} mV and noise "
                        f"{sigma_mv} mV")
    ones = vote(threshold_mv, sigma_mv)
    if code == TOP_CODE:
        return code, ones, None
    upper = vote(upper_mv, sigma_mv)

    # compare with a margin far below one decision, so that thresholds mirrored about zero tie as counts do
    return (code + 1 if ones + upper - VOTE > 1e-9 else code), ones, upper


def flip_point(samples):
    """Input where a slicer's decisions on a rising ramp turn from 0 to 1, as the midpoint of the
    highest input decided 0 and the lowest decided 1, with the width of any overlap; None without a flip."""
    zeros = [u for u, one in samples if not one]
    ones = [u for u, one in samples if one]
    if not zeros or not ones:
        return None
    low, high = max(zeros), min(ones)
    return (low + high) / 2, max(0.0, low - high)


class TrimBench:
    def __init__(self, folder, vdd, corner):
        self.vdd = vdd
        self.corner = corner
        self.bench = Measure(folder, vdd, corner)
        self.bench.log = lambda message: progress(message)

    def deck(self, title, trims, line):
        """Receiver data path, slicer clocks and line, the line driver last: every ngspice run of a sample draws
        its mismatch in instance order, so both decks must list the shared devices in the same order."""
        vdd = self.vdd
        lines = self.bench.header(title) + [
            f".option {SIMULATOR_OPTIONS}", "iiref vdd iref 50u",
            "xbias iref hi ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vdd vss bias"]
        lines += [f"xw_{net} {net} vss cparasitic c=15f" for net in measure.BIAS_LINES]

        # trim codes and level as register outputs through their source resistance
        pins = []
        for slicer in SLICERS:
            for k in range(TRIM_BITS):
                lines += [f"vset_t{slicer}{k} set_t{slicer}{k} 0 {trims[slicer][k]}",
                          f"rset_t{slicer}{k} set_t{slicer}{k} t{slicer}{k} {CONTROL_OHMS}"]
                pins.append(f"t{slicer}{k}")
        level = " ".join("hi" if bit else "lo" for bit in code_bits(LEVEL_DURING_CAL, 6))
        lines += [f"xdata rxd_p rxd_n hi ib_fe_d ib_lvl ck_de ck_do ck_ee ck_eo {' '.join(pins)}",
                  f"+ {level} sde sdo see seo vdd vdd vss rx_data"]

        # Drive the slicer clocks from sine sources through kit buffers, clk_pi low at the operating point. A pulse
        # source sets four breakpoints a period, and the buffers give real edges without them.
        # Kit buffers stand in for rx_clock_tree at the zero-offset code: its four offset lines switch on every
        # edge and took 70% of the transient's CPU, and it opened its gate only two periods after the operating
        # point. sg13g2_buf_8 gives 48 ps edges (20 to 80%) into a slicer clock at tt, within the tree's
        # 45 to 51 ps, and drives ck_de with ck_ee and ck_do with ck_eo at the same instant, as the tree does.
        frequency = 1 / PERIOD_NS
        lines += [f"vck ck_src 0 sin({vdd / 2} {vdd / 2} {frequency}g 0 0 -90)",
                  f"vckb ckb_src 0 sin({vdd / 2} {vdd / 2} {frequency}g 0 0 90)",
                  "xckp clk_pi ck_src vdd vss sg13g2_buf_4", "xckn clk_pi_b ckb_src vdd vss sg13g2_buf_4",
                  "xw_clk_pi clk_pi vss cparasitic c=3f", "xw_clk_pi_b clk_pi_b vss cparasitic c=3f"]
        lines += [f"xclock_{name} ck_{name} {'clk_pi' if name.endswith('e') else 'clk_pi_b'} vdd vss {CLOCK_BUFFER}"
                  for name in SLICERS]
        lines += [f"xw_ck_{name} ck_{name} vss cparasitic c=9f" for name in SLICERS]
        lines += ["* kit buffers stand in for the deserialisers' data and clock inputs"]
        lines += [f"xload_s{name} s{name}_in s{name} vdd vss sg13g2_buf_1" for name in SLICERS]
        lines += [f"xload_ck_{name} ck_{name}_in ck_{name} vdd vss sg13g2_buf_1" for name in SLICERS]

        # pads and the channel by its DC resistance; the quiet clock pair ends in 50 ohm at mid at both ends
        # The line is static in the search and moves at most 8 mV a nanosecond at the slicer inputs on the
        # ramps, which read the differential at the slicer inputs themselves, so the 24-section ladder adds
        # nothing there but a third of the transient's CPU. Its coupled inductors would also leave the noise
        # run's operating point after the transient off its DC solution.
        lines += [f"xw_{net} {net} vss cparasitic c=3f" for net in ("txd_p", "txd_n", "txc_p", "txc_n")]
        lines += [f"xpad_{pin} {pin} vdd vss pad_esd" for pin in measure.PADS]
        lines += [f"rchannel_{near[2:]} {near} {far} {CHANNEL_OHMS}"
                  for near, far in (("txd_p", "rxd_p"), ("txd_n", "rxd_n"), ("txc_p", "rxc_p"), ("txc_n", "rxc_n"))]
        lines += [f"xw_{pin} {pin} vss cparasitic c=7.5f" for pin in measure.PADS[4:]]
        lines += [f"vclock_mid clock_mid 0 {vdd / 2}"]
        lines += [f"rend_{pin} {pin} clock_mid 50" for pin in ("txc_p", "txc_n", "rxc_p", "rxc_n")]
        return lines + line

    def schedule(self):
        """Each search step's slicer and the source crossing that ends its evaluate phase, one clock period
        after the operating point. A slicer's steps take its consecutive clock edges, and the next slicer starts
        on the first edge of its own phase, which follows half a period later."""
        steps = []
        edge = CLOCK_CROSS_NS + WARM_PERIODS * PERIOD_NS
        for index, slicer in enumerate(SLICERS):
            if index:
                edge += PERIOD_NS / 2
            for step in range(TRIM_BITS + 1):
                steps.append((slicer, edge + PERIOD_NS / 2))
                if step < TRIM_BITS:
                    edge += PERIOD_NS
        return steps

    @staticmethod
    def lag_stop():
        """The halt at which each slicer clock's lag is measured: after the warm period's falling edges of
        both phases and before the first decision."""
        return CLOCK_CROSS_NS + (WARM_PERIODS + 0.5) * PERIOD_NS

    @staticmethod
    def last_fall(slicer):
        """The source's last falling crossing before the lag halt for a slicer's phase."""
        return TrimBench.lag_stop() - (PERIOD_NS if slicer.endswith("e") else PERIOD_NS / 2)

    def search(self):
        """The calibration's search on transistors: one transient with the data lane's SST at mid, stopped
        after every decision to set the next trial code. Every slicer waits at the start code until its turn,
        and a searched slicer keeps its final code."""
        vdd = self.vdd
        steps = self.schedule()
        trims = {slicer: [bit * vdd for bit in code_bits(START_CODE, TRIM_BITS)] for slicer in SLICERS}
        line = ["* data lane held at mid, as during OFFSET_CAL", "xsstd lo hi lo hi txd_p txd_n vdd vss tx_sst"]
        lines = self.deck("offset calibration search with the data lane at mid", trims, line)
        probes = " ".join(f"v(xdata.xs{name}.lat_p) v(xdata.xs{name}.lat_n)" for name in SLICERS)
        control = [".control", "set num_threads=1", f"save {probes} v(iref) v(ib_lvl) v(rxd_p) v(rxd_n)"]
        control += [f"let code_{name} = {START_CODE}" for name in SLICERS]

        # Read each decision on the latch just before the slicer clock's own falling edge, the end of the evaluate
        # phase at every corner, and set the next code there. A fixed read set at tt came before the latch had
        # resolved at ss_cold.
        lags = self.clock_lags(lines)
        reads = [fall + lags[name] - READ_BEFORE_FALL_NS for name, fall in steps]
        control += [f"stop when time = {read:.4f}n" for read in reads]
        control += [f"tran 5p {steps[-1][1] + PERIOD_NS:.3f}n 0 {MAX_STEP}"]
        control += ["let bias_iref = v(iref)[0]", "let bias_level = v(ib_lvl)[0]",
                    "echo bias_iref = $&bias_iref", "echo bias_level = $&bias_level",
                    "let sst_line = v(rxd_p)[0] - v(rxd_n)[0]", "echo sst_line_v = $&sst_line"]

        def apply(name):
            out = []
            for k in range(TRIM_BITS):
                out += [f"let bit = floor(code_{name} / {2 ** k}) - 2 * floor(code_{name} / {2 ** (k + 1)})",
                        f"let level = bit * {vdd}", f"alter vset_t{name}{k} dc = $&level"]
            return out

        position = 0
        for name in SLICERS:
            for step in range(TRIM_BITS + 1):
                if position:
                    control.append("resume")
                control += ["let last = length(time) - 1",
                            f"let decided = v(xdata.xs{name}.lat_n)[last] - v(xdata.xs{name}.lat_p)[last]",
                            "let now = time[last]", f"echo decision_{position} = $&decided",
                            f"echo code_{position} = $&code_{name}", f"echo time_{position} = $&now"]
                # drop the trial bit on a 0 and set the next; the sixth decision is the density check
                if step < TRIM_BITS:
                    bit = TRIM_BITS - 1 - step
                    control += ["if decided < 0", f"let code_{name} = code_{name} - {2 ** bit}", "end"]
                    if bit:
                        control += [f"let code_{name} = code_{name} + {2 ** (bit - 1)}"]
                    control += apply(name)
                position += 1
        control += ["quit", ".endc"]
        text = self.bench.run("search", lines + control, "search")
        return self.search_results(text, reads)

    def clock_lags(self, lines):
        """Each slicer clock's falling edge behind its source crossing, from a run of the search deck through the
        warm period. A stop added while the search's transient was paused was passed over once in the 16 samples
        at tt, so the search deck sets its read times before it starts."""
        control = [".control", "set num_threads=1", "save " + " ".join(f"v(ck_{name})" for name in SLICERS),
                   f"tran 5p {self.lag_stop():.3f}n 0 {MAX_STEP}"]
        for name in SLICERS:
            control += [f"meas tran fall_{name} when v(ck_{name})={self.vdd / 2} fall=last",
                        f"let lag_{name} = fall_{name} - {self.last_fall(name) * 1e-9:.4e}",
                        f"echo lag_{name} = $&lag_{name}"]
        text = self.bench.run("lags", lines + control + ["quit", ".endc"], "lags")
        lags = {name: self.bench.figure(text, f"lag_{name}", "lags") * 1e9 for name in SLICERS}
        for name, lag in lags.items():
            if not READ_BEFORE_FALL_NS < lag < PERIOD_NS / 2:
                raise TrimError(f"lags: ck_{name} falls {lag:.3f} ns after its source")
        progress("slicer clocks fall " + ", ".join(f"{lags[s]:.3f}" for s in SLICERS) + " ns after the source "
                 f"(de, do, ee, eo), and each decision is read {READ_BEFORE_FALL_NS} ns before its falling edge")
        return lags

    def search_results(self, text, reads):
        decisions, codes = [], []
        for position, read in enumerate(reads):
            decided = self.bench.figure(text, f"decision_{position}", "search")
            code = int(round(self.bench.figure(text, f"code_{position}", "search")))
            at = self.bench.figure(text, f"time_{position}", "search") * 1e9
            if abs(at - read) > 0.005:
                raise TrimError(f"search step {position} was read at {at:.3f} ns, not {read:.3f} ns")
            decisions.append(decided)
            codes.append(code)
        undecided = sum(abs(value) < DECIDED_V for value in decisions)

        # replay the search from the decisions and check the codes that the run applied
        results, position = {}, 0
        for name in SLICERS:
            trials = []

            def decide(code):
                nonlocal position
                trials.append(code)
                value = decisions[position] > 0
                position += 1
                return value

            code, out_of_range = successive_approximation(decide)
            applied = codes[position - len(trials):position]
            if applied != trials:
                raise TrimError(f"slicer {name}: the run tried codes {applied}, the search expects {trials}")
            results[name] = {"code": code, "out_of_range": out_of_range, "trials": trials}
        bias = {key: self.bench.figure(text, key, "search") for key in ("bias_iref", "bias_level")}
        progress(f"the SST at mid leaves {self.bench.figure(text, 'sst_line_v', 'search') * 1e3:+.2f} mV "
                 "differential at the receiver pads")
        return results, undecided, bias

    def thresholds(self, phases, name):
        """Ramps of the line from a bench source at mid and 50 ohm a side, one phase a ramp, each with its own
        trim codes. The run stops once a period to read the four decisions, ends a ramp once every slicer
        has flipped, and starts it again further down when a slicer decides 1 from its start. Returns
        each phase's (differential at the slicer inputs, decision) samples per slicer, each differential read
        just before the slicer's clock edge, and the same reading on the last edge of the zero line."""
        vdd = self.vdd
        first = phases[0]
        trims = {slicer: [bit * vdd for bit in code_bits(first["codes"][slicer], TRIM_BITS)] for slicer in SLICERS}
        opening = [(0.0, 0.0), (ZERO_HOLD_NS, 0.0)]
        opening += [(ZERO_HOLD_NS + at, value) for at, value in transition(first["profile"])]
        line = ["* bench source at mid, 50 ohm a side, in place of the SST",
                f"vline_p line_p 0 ac 0.5 pwl({pwl_text(opening, vdd, 1)})",
                f"vline_n line_n 0 ac 0.5 180 pwl({pwl_text(opening, vdd, -1)})",
                "rline_p line_p txd_p 50", "rline_n line_n txd_n 50"]
        lines = self.deck("slicer thresholds on ramps of the line", trims, line)

        # every ramp and each of its restarts may run to the wide limit
        longest = ZERO_HOLD_NS + 2 * PERIOD_NS
        for phase in phases:
            for ramp in [phase["profile"]] + phase["restarts"]:
                longest += SLEW_NS + SETTLE_NS + duration(ramp)
        checks = []
        at = CLOCK_CROSS_NS + CHECK_AFTER_NS + PERIOD_NS * math.ceil(ZERO_HOLD_NS / PERIOD_NS)
        while at < longest:
            checks.append(at)
            at += PERIOD_NS
        probes = " ".join(f"v(ck_{slicer}) v(s{slicer})" for slicer in SLICERS)
        control = [".control", "set num_threads=1",
                   f"save {probes} v(xdata.dp) v(xdata.dn) v(iref) v(ib_lvl) v(line_p) v(line_n)"]
        control += [f"stop when time = {check:.3f}n" for check in checks]
        control += [f"tran 5p {longest + 0.5:.3f}n 0 {MAX_STEP}",
                    "let zero = v(xdata.dp)[0] - v(xdata.dn)[0]", "echo zero_line_v = $&zero",
                    "let bias_iref = v(iref)[0]", "let bias_level = v(ib_lvl)[0]",
                    "echo bias_iref = $&bias_iref", "echo bias_level = $&bias_level",
                    "let phase = 0", "let restarted = 0",
                    f"let start = {(ZERO_HOLD_NS + SLEW_NS + SETTLE_NS) * 1e-9:.4e}"]
        control += self.reset_counts()
        control += ["while phase lt " + str(len(phases)), "let last = length(time) - 1", "let now = time[last]",
                    f"let level = (v(line_p)[last] - v(line_n)[last]) * {1e3 * NOMINAL_GAIN}"]

        # count each slicer's decisions made since the ramp started
        control.append(f"if now gt start + {PERIOD_NS * 1e-9:.1e}")
        for slicer in SLICERS:
            control += [f"if v(s{slicer})[last] gt {vdd / 2}", f"if seen_{slicer} gt 0",
                        f"let ones_{slicer} = ones_{slicer} + 1", "else", f"let early_{slicer} = early_{slicer} + 1",
                        "end", "else", f"let seen_{slicer} = 1", f"let ones_{slicer} = 0", "end"]
        control.append("end")
        control.append("let early = " + " + ".join(f"(early_{s} ge {EARLY_EDGES})" for s in SLICERS))
        control.append(f"let ended = (now gt {(longest - PERIOD_NS) * 1e-9:.4e}) + (level gt {WIDE_LIMIT_MV - 1})")

        # Start a ramp again lower while it has restarts left, and move on when it has ended. The later phases
        # and restarts come first, so a phase or a restart that has just begun is not judged in the same pass.
        for index, phase in reversed(list(enumerate(phases))):
            confirm = CONFIRM_EDGES[phase["label"]]
            restarts = phase["restarts"]
            control += [f"if phase eq {index}",
                        "let flipped = " + " * ".join(f"(ones_{s} ge {confirm})" for s in SLICERS),
                        f"let again = (early gt 0) * (restarted lt {len(restarts)})", "if again gt 0"]
            for number, ramp in reversed(list(enumerate(restarts))):
                control += [f"if restarted eq {number}"] + self.move_line(ramp) + ["end"]
            control += self.reset_counts() + ["let restarted = restarted + 1", "else",
                                              "if flipped + ended + early gt 0",
                                              f"echo {phase['label']}_start = $&start",
                                              f"echo {phase['label']}_end = $&now",
                                              f"echo {phase['label']}_restarted = $&restarted"]
            if index + 1 < len(phases):
                following = phases[index + 1]
                for slicer in SLICERS:
                    for k, bit in enumerate(code_bits(following["codes"][slicer], TRIM_BITS)):
                        control.append(f"alter vset_t{slicer}{k} dc = {bit * vdd}")
                control += self.move_line(following["profile"]) + self.reset_counts() + ["let restarted = 0"]
            control += [f"let phase = {index + 1}", "end", "end", "end"]
        control += [f"if phase lt {len(phases)}", "resume", "end", "end",
                    "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                    f"wrdata {name}.txt {probes} v(xdata.dp) v(xdata.dn)"]

        # Take the noise at the slicer inputs for the rounding votes, with the line back at mid and every slicer
        # clock low, as in the front end's own noise run. The operating point after the transient is sound,
        # because the channel stands as resistors.
        control += ["delete all", f"alter @vline_p[pwl] = [ 0 {vdd / 2} 1e-9 {vdd / 2} ]",
                    f"alter @vline_n[pwl] = [ 0 {vdd / 2} 1e-9 {vdd / 2} ]",
                    f"alter @vckb[sin] = [ {vdd / 2} {vdd / 2} {1 / PERIOD_NS}g 0 0 -90 ]",
                    f"noise v(xdata.dp, xdata.dn) vline_p dec {NOISE_POINTS} {measure.NOISE_START:g} "
                    f"{measure.NOISE_STOP:g}",
                    "let total = onoise_total", "echo noise_v = $&total", "quit", ".endc"]
        text = self.bench.run(name, lines + control, "thresholds")

        columns = read_table(self.bench.folder / f"{name}.txt")
        times = columns["time"]
        differential = [(p - n) * 1e3 for p, n in zip(columns["v(xdata.dp)"], columns["v(xdata.dn)"])]

        def at(values, when):
            k = bisect.bisect_left(times, when)
            if k and (k == len(times) or when - times[k - 1] < times[k] - when):
                k -= 1
            return values[k]

        edges = {slicer: crossings(times, columns[f"v(ck_{slicer})"], vdd / 2, rising=True) for slicer in SLICERS}
        zero = {}
        for slicer in SLICERS:
            held = [t for t in edges[slicer] if t * 1e9 < ZERO_HOLD_NS]
            if len(held) < ZERO_EDGE:
                raise TrimError(f"{name}: ck_{slicer} has {len(held)} edges on the zero line")
            zero[slicer] = at(differential, held[ZERO_EDGE - 1] - READ_BEFORE_EDGE_NS * 1e-9)
        found = []
        for phase in phases:
            start = self.bench.figure(text, f"{phase['label']}_start", name)
            end = self.bench.figure(text, f"{phase['label']}_end", name)
            restarted = int(self.bench.figure(text, f"{phase['label']}_restarted", name))
            if restarted:
                lowest = phase["restarts"][restarted - 1]["start"]
                progress(f"{name}: the {phase['label']} ramp started again from {lowest:+.1f} mV")
            samples = {}
            for slicer in SLICERS:
                chosen = [t for t in edges[slicer] if start <= t <= end]
                out = columns[f"v(s{slicer})"]
                samples[slicer] = [(at(differential, t - READ_BEFORE_EDGE_NS * 1e-9),
                                    at(out, t + SAMPLE_AFTER_NS * 1e-9) > vdd / 2) for t in chosen]
            found.append({"label": phase["label"], "samples": samples, "start": start, "end": end})
        bias = {key: self.bench.figure(text, key, name) for key in ("bias_iref", "bias_level")}
        operating = self.bench.figure(text, "zero_line_v", name) * 1e3
        noise = self.bench.figure(text, "noise_v", name) * 1e3
        return found, zero, operating, bias, noise

    def move_line(self, profile):
        """Control lines that take the line from its level now to the start of a ramp and along it."""
        vdd = self.vdd
        lines = ["let held_p = v(line_p)[last]", "let held_n = v(line_n)[last]"]
        points_p, points_n = ["0 $&held_p $&now $&held_p"], ["0 $&held_n $&now $&held_n"]
        for k, (at, value) in enumerate(transition(profile)):
            lines.append(f"let point_{k} = now + {at * 1e-9:.4e}")
            points_p.append(f"$&point_{k} {source_volts(value, vdd, 1):.7f}")
            points_n.append(f"$&point_{k} {source_volts(value, vdd, -1):.7f}")
        lines += [f"alter @vline_p[pwl] = [ {' '.join(points_p)} ]",
                  f"alter @vline_n[pwl] = [ {' '.join(points_n)} ]",
                  f"let start = now + {(SLEW_NS + SETTLE_NS) * 1e-9:.4e}"]
        return lines

    @staticmethod
    def reset_counts():
        return [f"let {count}_{slicer} = 0" for slicer in SLICERS for count in ("seen", "ones", "early")]


def profile(start_mv, *pieces):
    """A rising ramp: its start and each piece's end and rate, in mV at the slicer inputs and mV a period."""
    return {"start": start_mv, "pieces": list(pieces)}


def duration(ramp):
    level, total = ramp["start"], 0.0
    for end, rate in ramp["pieces"]:
        total += (end - level) / rate * PERIOD_NS
        level = end
    return total


def transition(ramp):
    """Times (ns) and levels (mV at the slicer inputs) from the moment the line leaves its level: a slew to the
    ramp's start, a short hold and the ramp itself."""
    points = [(SLEW_NS, ramp["start"]), (SLEW_NS + SETTLE_NS, ramp["start"])]
    level, at = ramp["start"], SLEW_NS + SETTLE_NS
    for end, rate in ramp["pieces"]:
        at += (end - level) / rate * PERIOD_NS
        points.append((at, end))
        level = end
    return points


def source_volts(level_mv, vdd, sign):
    """One side of the bench source for a differential at the slicer inputs of level_mv."""
    return vdd / 2 + sign * level_mv / NOMINAL_GAIN / 2e3


def pwl_text(points, vdd, sign):
    return " ".join(f"{at:.4f}n {source_volts(value, vdd, sign):.7f}" for at, value in points)


def residual_phase(codes, label="residual", start_mv=RESIDUAL_START_MV):
    """The found codes, a slow ramp through the limit's window and a fast one beyond it. A slicer that decides
    1 from the start gets the slow ramp from further down, and then a fast one from the wide limit."""
    slow, fast = (RESIDUAL_HIGH_MV, RESIDUAL_RATE_MV), (WIDE_LIMIT_MV, WIDE_RATE_MV)
    return {"label": label, "codes": codes,
            "profile": profile(start_mv, slow, fast),
            "restarts": [profile(RESIDUAL_RESTART_MV, slow, fast),
                         profile(-WIDE_LIMIT_MV, (RESIDUAL_RESTART_MV, WIDE_RATE_MV), slow, fast)]}


def upper_phase(codes):
    """Every slicer one code above the code found (the top code stays), on the residual's ramp from a little
    below zero, because a search that keeps a bit on a 1 leaves the threshold one code up at or above zero."""
    return residual_phase({slicer: min(code + 1, TOP_CODE) for slicer, code in codes.items()}, "upper",
                          UPPER_START_MV)


def before_phase(codes):
    """All four slicers at the balanced code, the ramp starting below the lowest offset their codes allow for."""
    lowest = min(min(-(code - BALANCED_CODE) * slope for slope in BEFORE_SLOPES_MV) for code in codes.values())
    start = max(lowest - BEFORE_MARGIN_MV, -WIDE_LIMIT_MV)
    rise = (WIDE_LIMIT_MV, BEFORE_RATE_MV)
    lower = sorted({max(start - BEFORE_RESTART_MV, -WIDE_LIMIT_MV), -WIDE_LIMIT_MV}, reverse=True)
    restarts = [profile(level, rise) for level in lower if level < start]
    return {"label": "before", "codes": {slicer: BALANCED_CODE for slicer in SLICERS},
            "profile": profile(start, rise), "restarts": restarts}


def read_codes(source):
    """Four trim codes from a file of 'slicer code' lines."""
    if not source.exists():
        raise TrimError(f"{source} is missing")
    codes = {}
    for row in source.read_text().split("\n"):
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != 2 or fields[0] not in SLICERS or fields[0] in codes or not fields[1].isdigit():
            raise TrimError(f"{source}: cannot read '{row}'")
        codes[fields[0]] = int(fields[1])
    if sorted(codes) != sorted(SLICERS) or not all(0 <= value <= 31 for value in codes.values()):
        raise TrimError(f"{source} does not give four codes from 0 to 31")
    return codes


def worst(values):
    return max(abs(value) for value in values)


def self_test():
    """Known answers for the search, the flip, the readings, the worst case and the ramps, the search deck's read
    times and waiting code, and a garbled codes file."""
    import tempfile
    failures = []

    def check(name, got, expected):
        if got != expected:
            failures.append(f"{name}: got {got}, expected {expected}")

    # threshold 3 mV a code from -50 mV: the largest code below zero is 16
    check("search", successive_approximation(lambda code: 3 * code - 50 < 0), (16, False))
    check("search high", successive_approximation(lambda code: 3 * code - 20 < 0), (6, False))
    check("search sign", successive_approximation(lambda code: 3 * code - 50 > 0)[0] == 16, False)
    check("search top", successive_approximation(lambda code: True), (31, True))
    check("search bottom", successive_approximation(lambda code: False), (0, True))
    rising = [(-3.0, False), (-1.0, False), (1.0, True), (3.0, True)]
    check("flip", flip_point(rising), (0.0, 0.0))
    check("flip reversed", flip_point(rising[::-1]), (0.0, 0.0))
    check("flip doubled", flip_point([(2 * u, one) for u, one in rising]), (0.0, 0.0))
    check("flip overlap", flip_point([(-1.0, False), (-0.5, True), (0.5, False), (1.0, True)]), (0.0, 1.0))
    check("no flip", flip_point([(-1.0, True), (1.0, True)]), None)

    # a flip less its zero reading, and the bound measured where a ramp ended unflipped
    check("reading", reading(rising, 1.5), {"mv": -1.5, "spread": 0.0, "bound": False})
    check("reading above", reading([(-10.0, False), (60.0, False), (120.0, False)], 2.0),
          {"mv": 118.0, "spread": 0.0, "bound": True})
    check("reading below", reading([(-90.0, True), (-120.0, True)], -1.0), {"mv": -119.0, "spread": 0.0, "bound": True})
    check("reading empty", reading([], 0.0), None)

    check("worst", worst([-6.0, 2.0, 5.0, -1.0]), 6.0)
    check("worst reversed", worst([-1.0, 5.0, 2.0, -6.0]), 6.0)

    # a ramp of 24 mV at 1.5 mV and 106 mV at 8 mV a period, and its points after a slew and a hold
    ramp = profile(-10.0, (14.0, 1.5), (120.0, 8.0))
    check("duration", duration(ramp), 29.25)
    check("transition", [(round(at, 6), level) for at, level in transition(ramp)],
          [(SLEW_NS, -10.0), (SLEW_NS + SETTLE_NS, -10.0), (SLEW_NS + SETTLE_NS + 16.0, 14.0),
           (SLEW_NS + SETTLE_NS + 29.25, 120.0)])
    check("source", [round(source_volts(17.0, 1.2, sign), 6) for sign in (1, -1)], [0.65, 0.55])

    # the lowest start over the slicers, in both orders, and the restarts below it
    codes = {"de": 20, "do": 10, "ee": 15, "eo": 17}
    check("before start", before_phase(codes)["profile"]["start"], -70.0)
    check("before start reversed", before_phase(dict(zip(SLICERS, [17, 15, 10, 20])))["profile"]["start"], -70.0)
    check("before restarts", [ramp["start"] for ramp in before_phase(codes)["restarts"]], [-110.0, -120.0])
    check("before at the limit", before_phase({s: 31 for s in SLICERS})["restarts"], [])
    check("residual restarts", [ramp["start"] for ramp in residual_phase(codes)["restarts"]],
          [RESIDUAL_RESTART_MV, -WIDE_LIMIT_MV])

    # one code up for the rounding vote, the top code staying
    upper = upper_phase({"de": 20, "do": 10, "ee": 30, "eo": 31})
    check("upper codes", upper["codes"], {"de": 21, "do": 11, "ee": 31, "eo": 31})
    check("upper start", (upper["label"], upper["profile"]["start"]), ("upper", UPPER_START_MV))
    # the lag halt after both phases' warm falling edges, and every read after it for a lag above the read's lead
    check("lag halt", (TrimBench.lag_stop(), TrimBench.last_fall("de"), TrimBench.last_fall("do")), (1.75, 0.75, 1.25))
    check("reads after the halt", min(fall for _, fall in TrimBench.schedule(None)) >= TrimBench.lag_stop(), True)
    # every slicer waits at the start code, and a slicer's trim moves only from its own first decision
    class Captured(Exception):
        pass

    class Recorder:
        def header(self, title):
            return [f"* {title}"]

        def run(self, name, lines, block):
            if name == "lags":
                return "".join(f"lag_{slicer} = 2.3e-10\n" for slicer in SLICERS)
            raise Captured(lines)

        def figure(self, text, key, name):
            return float(text.split(f"{key} = ")[1].split()[0])

    recorded = TrimBench.__new__(TrimBench)
    recorded.vdd, recorded.bench = 1.2, Recorder()
    try:
        recorded.search()
        deck = []
    except Captured as captured:
        deck = captured.args[0]
    levels = {line.split()[0]: float(line.split()[3]) for line in deck if line.startswith("vset_t")}
    check("waiting code", levels, {f"vset_t{slicer}{k}": bit * 1.2 for slicer in SLICERS
                                   for k, bit in enumerate(code_bits(START_CODE, TRIM_BITS))})
    for index, slicer in enumerate(SLICERS):
        first = deck.index(f"echo decision_{index * (TRIM_BITS + 1)} = $&decided") if deck else -1
        moved = [k for k, line in enumerate(deck) if line.startswith(f"alter vset_t{slicer}")]
        check(f"{slicer} waits", bool(moved) and min(moved) > first, True)

    with tempfile.TemporaryDirectory() as folder:
        good = Path(folder) / "good.txt"
        good.write_text("de 16\ndo 15\nee 3\neo 31\n")
        check("codes", read_codes(good), {"de": 16, "do": 15, "ee": 3, "eo": 31})
        for text in ("de 16\ndo 15\nee 3\n", "de 16\ndo x\nee 3\neo 1\n", "de 16\ndo 15\nee 3\neo 32\n", ""):
            bad = Path(folder) / "bad.txt"
            bad.write_text(text)
            try:
                read_codes(bad)
                failures.append(f"codes file {text!r} was read")
            except TrimError:
                pass
        try:
            read_codes(Path(folder) / "missing.txt")
            failures.append("a missing codes file was read")
        except TrimError:
            pass
    for failure in failures:
        print(f"trim: self-test FAILED {failure}", file=sys.stderr)
    progress(f"self-test: {len(failures)} failures")
    return not failures


def cpu_minutes():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def reading(samples, zero):
    """A slicer's offset on one ramp: its flip less its zero reading, with the width of any overlap. Where it
    never flipped, the bound that the ramp measured: its highest input decided 0, or its lowest decided 1.
    None where the ramp gave no decision at all."""
    flip = flip_point(samples)
    if flip:
        return {"mv": flip[0] - zero, "spread": flip[1], "bound": False}
    if not samples:
        return None
    inputs = [u for u, _ in samples]
    edge = min(inputs) if samples[0][1] else max(inputs)
    return {"mv": edge - zero, "spread": 0.0, "bound": True}


def measure_offsets(bench, codes, kinds=("residual", "before")):
    """Offsets at the found codes, one code above them and before trim at the balanced code: the differential at
    the slicer inputs where each slicer's decisions flip, less the one that the zero line gives, in mV."""
    phases = [residual_phase(codes)] + ([upper_phase(codes)] if "upper" in kinds else []) + \
        ([before_phase(codes)] if "before" in kinds else [])
    found, zero, operating, bias, noise = bench.thresholds(phases, "thresholds")
    result = {kind: {} for kind in kinds}
    for segment in found:
        for slicer in SLICERS:
            result[segment["label"]][slicer] = reading(segment["samples"][slicer], zero[slicer])
    return result, zero, operating, bias, noise


def shown(item):
    if item is None:
        return "no decision"
    if item["bound"]:
        return f"beyond {item['mv']:+.2f} mV"
    return f"{item['mv']:+.2f} mV" + (f" (decisions overlap by {item['spread']:.2f} mV)" if item["spread"] else "")


def main():
    parser = argparse.ArgumentParser(description="Offset calibration on transistors and the offsets it leaves")
    parser.add_argument("--codes-out", help="folder for the rounded codes, one file a sample; leaves out the offsets "
                                            "before trim")
    parser.add_argument("--codes-in", help="folder of codes found at another corner; skips the search and rounding")
    parser.add_argument("--residual-only", action="store_true", help="leave out the offsets before trim")
    parser.add_argument("--self-test", action="store_true",
                        help="check the search, flip, readings, worst case, ramps and waiting code only")
    arguments = parser.parse_args()
    if arguments.self_test:
        sys.exit(0 if self_test() else 1)
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print("trim: not run by signoff: " + ", ".join(missing) + " unset", file=sys.stderr)
        sys.exit(1)
    seed = os.environ.get("SIGNOFF_SEED", "0")
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        bench = TrimBench(Path(os.environ["SIGNOFF_DIR"]) / "trim", vdd, corner)
        progress(f"corner {corner}, sample {seed}, {vdd} V")
        rounding = not arguments.codes_in
        if arguments.codes_in:
            source = Path(arguments.codes_in) / f"codes_{seed}.txt"
            codes = read_codes(source)
            progress("codes from " + str(source) + ": " + ", ".join(f"{s} {codes[s]}" for s in SLICERS))
            search_bias = None
        else:
            results, undecided, search_bias = bench.search()
            codes = {slicer: results[slicer]["code"] for slicer in SLICERS}
            for slicer in SLICERS:
                item = results[slicer]
                trials = " ".join(f"{code:05b}" for code in item["trials"])
                flag = ", OUT OF RANGE" if item["out_of_range"] else ""
                progress(f"{slicer}: trials {trials}, code {item['code']}{flag}")
            if undecided:
                progress(f"{undecided} decisions had under {DECIDED_V} V on the latch when read")

        kinds = ("residual",) + (("upper",) if rounding else ()) + \
            (() if arguments.residual_only or arguments.codes_out else ("before",))
        offsets, zero, operating, bias, sigma = measure_offsets(bench, codes, kinds)
        progress(f"the noise at the slicer inputs is {sigma:.3f} mV rms")
        if search_bias is not None and (search_bias.keys() != bias.keys() or
                                        any(abs(search_bias[key] - bias[key]) > SAME_DRAW_V for key in bias)):
            raise TrimError(f"the search and threshold decks drew different mismatch: {search_bias} against {bias}")
        progress(f"the zero line gives {operating:+.2f} mV at the slicer inputs at rest, and "
                 + ", ".join(f"{zero[s]:+.2f}" for s in SLICERS) + " mV before the de, do, ee and eo edges")

        # round each slicer's code from its thresholds at the code found and one code up
        final = dict(codes)
        if rounding:
            offsets["rounded"] = {}
            for slicer in SLICERS:
                here, above = offsets["residual"][slicer], offsets["upper"][slicer]
                if here is None or (above is None and codes[slicer] < TOP_CODE):
                    offsets["rounded"][slicer] = None
                    progress(f"{slicer}: code {codes[slicer]} cannot be rounded, a ramp gave no decision")
                    continue
                final[slicer], ones, upper = rounded(codes[slicer], here["mv"], above and above["mv"], sigma)
                offsets["rounded"][slicer] = above if final[slicer] > codes[slicer] else here
                votes = f"{ones:.1f} ones of {VOTE} at {codes[slicer]}" + \
                    ("" if upper is None else f" and {upper:.1f} at {codes[slicer] + 1}")
                progress(f"{slicer}: code {codes[slicer]} ({shown(here)}), one code up {shown(above)}, "
                         f"{votes}, final code {final[slicer]}")
        if arguments.codes_out:
            target = Path(arguments.codes_out)
            target.mkdir(parents=True, exist_ok=True)
            (target / f"codes_{seed}.txt").write_text("".join(f"{s} {final[s]}\n" for s in SLICERS))
            progress(f"codes written to {target / f'codes_{seed}.txt'}")

        # print each figure, a bound where a ramp ended unflipped, and fail where a slicer gave no decision
        for slicer in SLICERS:
            if rounding:
                text = f"code {codes[slicer]} found and {final[slicer]} final, residual " \
                       f"{shown(offsets['rounded'][slicer])} at the final code and " \
                       f"{shown(offsets['residual'][slicer])} at the code found"
            else:
                text = f"code {codes[slicer]}, residual {shown(offsets['residual'][slicer])}"
            if "before" in offsets:
                text += f", before {shown(offsets['before'][slicer])}"
            progress(f"{slicer}: {text}")
        names = {"residual": "truncated_residual_mv" if rounding else "residual_mv", "rounded": "residual_mv",
                 "before": "before_mv"}
        unmeasured = []
        for kind, name in names.items():
            if kind not in offsets:
                continue
            if all(offsets[kind][s] is not None for s in SLICERS):
                print(f"{name} = {worst(offsets[kind][s]['mv'] for s in SLICERS):.3f}")
            else:
                unmeasured.append(name)
        if unmeasured:
            raise TrimError(" and ".join(unmeasured) + " could not be measured on every slicer")
    except (MeasureError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        progress(f"{cpu_minutes():.2f} CPU minutes")


if __name__ == "__main__":
    main()
