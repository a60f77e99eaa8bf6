#!/usr/bin/env python3
# Slicer offset trim bench

import argparse
import os
import resource
import sys
from pathlib import Path

import measure
from measure import Measure, MeasureError, code_bits, crossings, read_table

SLICERS = ("de", "do", "ee", "eo")
TRIM_BITS = 5
START_CODE = 16
BALANCED_CODE = 15
LEVEL_DURING_CAL = 0
PERIOD_NS = 1.0
FIRST_EDGE_NS = 0.1
READ_AFTER_NS = 0.62
DECIDED_V = 0.3
MAX_STEP = "50p"
CONTROL_OHMS = 2000

# threshold ramps, in millivolts at the slicer inputs and millivolts a clock period
# The before window is wide because a slicer's threshold moves with the other slicers' decisions, which
# all change near the same input when every trim is at the balanced code.
NOMINAL_GAIN = 0.17
RESIDUAL_WINDOW_MV = (-16.0, 10.0)
RESIDUAL_RATE_MV = 1.5
BEFORE_WINDOW_MV = (-70.0, 70.0)
BEFORE_RATE_MV = 5.0
WIDE_WINDOW_MV = (-120.0, 120.0)
WIDE_RATE_MV = 8.0
ZERO_HOLD_NS = 3.0
READ_BEFORE_EDGE_NS = 0.05
SLEW_NS = 1.5
SETTLE_NS = 1.5
SAMPLE_AFTER_NS = 0.45


class TrimError(Exception):
    pass


def progress(message):
    print(f"trim: {message}", flush=True)


def successive_approximation(decide):
    """The trim search of rtl/offset_calibration.sv for one slicer, one decision standing for each vote:
    MSB first from code 10000, the trial bit kept when the slicer decides 1 at zero input, then the
    ones-density check at the final code. Returns the final code and whether it is out of range."""
    code = START_CODE
    for bit in range(TRIM_BITS - 1, -1, -1):
        if not decide(code):
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    ones = decide(code)
    out_of_range = (code == 31 and ones) or (code == 0 and not ones)
    return code, out_of_range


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
        """Receiver data path, clock tree and line, the line driver last: every ngspice run of a sample draws
        its mismatch in instance order, so both decks must list the shared devices in the same order."""
        vdd = self.vdd
        lines = self.bench.header(title) + [".option noopiter",
                                            "iiref vdd iref 50u",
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

        # bench clock into the clock tree, 40 ps edges, clk_pi low at the operating point
        lines += [f"vck ck_src 0 pulse(0 {vdd} {FIRST_EDGE_NS}n 40p 40p 460p {PERIOD_NS}n)",
                  f"vckb ckb_src 0 pulse({vdd} 0 {FIRST_EDGE_NS}n 40p 40p 460p {PERIOD_NS}n)",
                  "xckp clk_pi ck_src vdd vss sg13g2_buf_4", "xckn clk_pi_b ckb_src vdd vss sg13g2_buf_4",
                  "xw_clk_pi clk_pi vss cparasitic c=3f", "xw_clk_pi_b clk_pi_b vss cparasitic c=3f",
                  "xtree clk_pi clk_pi_b hi ck_de ck_do ck_ee ck_eo ck_div vdd vss rx_clock_tree"]
        lines += [f"xw_ck_{name} ck_{name} vss cparasitic c=9f" for name in SLICERS + ("div",)]
        lines += ["* kit buffers stand in for the deserialisers' data and clock inputs and the divider's"]
        lines += [f"xload_s{name} s{name}_in s{name} vdd vss sg13g2_buf_1" for name in SLICERS]
        lines += [f"xload_ck_{name} ck_{name}_in ck_{name} vdd vss sg13g2_buf_1" for name in SLICERS + ("div",)]

        # pads and channel; the quiet clock pair ends in 50 ohm at mid at both ends
        lines += [f"xw_{net} {net} vss cparasitic c=3f" for net in ("txd_p", "txd_n", "txc_p", "txc_n")]
        lines += [f"xpad_{pin} {pin} vdd vss pad_esd" for pin in measure.PADS]
        lines += ["xchannel txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n vss channel_12mm"]
        lines += [f"xw_{pin} {pin} vss cparasitic c=7.5f" for pin in measure.PADS[4:]]
        lines += [f"vclock_mid clock_mid 0 {vdd / 2}"]
        lines += [f"rend_{pin} {pin} clock_mid 50" for pin in ("txc_p", "txc_n", "rxc_p", "rxc_n")]

        # Hold the gate's latches open through the operating point, as the running clock leaves them.
        lines.append(".ic " + " ".join(f"v(xtree.{net})={vdd}" for net in ("sync1", "sync2", "sync3", "gate_e",
                                                                            "gate_o")))
        return lines + line

    def schedule(self):
        """Each search step's slicer and the time its decision is read. A slicer's first trial waits a whole
        precharge after its code is set, so the trim switches settle before it integrates."""
        steps = []
        edge = FIRST_EDGE_NS
        for index, slicer in enumerate(SLICERS):
            if index:
                edge += PERIOD_NS * 1.5
            for step in range(TRIM_BITS + 1):
                steps.append((slicer, edge + READ_AFTER_NS))
                if step < TRIM_BITS:
                    edge += PERIOD_NS
        return steps

    def search(self):
        """The calibration's search on transistors: one transient with the data lane's SST at mid, stopped
        after every decision to set the next trial code."""
        vdd = self.vdd
        steps = self.schedule()
        trims = {slicer: [0.0] * TRIM_BITS for slicer in SLICERS}
        trims["de"] = [bit * vdd for bit in code_bits(START_CODE, TRIM_BITS)]
        line = ["* data lane held at mid, as during OFFSET_CAL", "xsstd lo hi lo hi txd_p txd_n vdd vss tx_sst"]
        lines = self.deck("offset calibration search with the data lane at mid", trims, line)
        probes = " ".join(f"v(xdata.xs{name}.lat_p) v(xdata.xs{name}.lat_n)" for name in SLICERS)
        control = [".control", "set num_threads=1", f"save {probes} v(iref) v(ib_lvl) v(rxd_p) v(rxd_n)"]
        control += [f"let code_{name} = {START_CODE if name == 'de' else 0}" for name in SLICERS]
        control += [f"stop when time = {read:.3f}n" for _, read in steps[:-1]]
        control += [f"tran 5p {steps[-1][1] + 0.01:.3f}n 0 {MAX_STEP}",
                    "let bias_iref = v(iref)[0]", "let bias_level = v(ib_lvl)[0]",
                    "echo bias_iref = $&bias_iref", "echo bias_level = $&bias_level",
                    "let sst_line = v(rxd_p)[0] - v(rxd_n)[0]", "echo sst_line_v = $&sst_line"]

        def apply(name):
            out = []
            for k in range(TRIM_BITS):
                out += [f"let bit = floor(code_{name} / {2 ** k}) - 2 * floor(code_{name} / {2 ** (k + 1)})",
                        f"let level = bit * {vdd}", f"alter vset_t{name}{k} dc = $&level"]
            return out

        position = 0
        for index, name in enumerate(SLICERS):
            if index:
                control += [f"let code_{name} = {START_CODE}"] + apply(name)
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
        return self.search_results(text, steps)

    def search_results(self, text, steps):
        decisions, codes = [], []
        for position, (name, read) in enumerate(steps):
            decided = self.bench.figure(text, f"decision_{position}", "search")
            code = int(round(self.bench.figure(text, f"code_{position}", "search")))
            at = self.bench.figure(text, f"time_{position}", "search") * 1e9
            if abs(at - read) > 0.02:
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

    def ramp_plan(self, codes, gain):
        """The line differential over time (ns, mV at the source): zero for the operating point, then a slow rise
        through the residuals' window at the found codes, then the codes move to the balanced code and the
        line rises through the window of the offsets before trim. Returns the points and the segments whose
        decisions count, each with its trim codes."""
        points = [(0.0, 0.0), (ZERO_HOLD_NS, 0.0)]
        segments = []

        def rise(low_mv, high_mv, rate_mv, label, code_of):
            start = points[-1][0]
            low, high = low_mv / gain, high_mv / gain
            points.append((start + SLEW_NS, low))
            points.append((start + SLEW_NS + SETTLE_NS, low))
            begin = points[-1][0]
            points.append((begin + (high_mv - low_mv) / rate_mv * PERIOD_NS, high))
            segments.append({"label": label, "start": begin, "end": points[-1][0], "codes": code_of})

        rise(*codes["residual_window"], codes["residual_rate"], "residual", codes["residual"])
        if codes["before"]:
            rise(*codes["before_window"], codes["before_rate"], "before", codes["before"])
        return points, segments

    def thresholds(self, plan_codes, gain, name):
        """Slow ramps of the line from a bench source at mid and 50 ohm a side, with the trims as planned.
        Returns each segment's (differential at the slicer inputs, decision) samples per slicer, each
        differential read just before the slicer's clock edge, and the same reading on the last edge of the
        zero line that opens the run."""
        vdd = self.vdd
        points, segments = self.ramp_plan(plan_codes, gain)
        switch = segments[0]["end"] + 0.25 if len(segments) > 1 and segments[0]["label"] == "residual" else None
        trims = {}
        for slicer in SLICERS:
            first = segments[0]["codes"][slicer]
            values = [bit * vdd for bit in code_bits(first, TRIM_BITS)]
            if switch is not None:
                later = code_bits(segments[-1]["codes"][slicer], TRIM_BITS)
                values = [f"pwl(0 {value} {switch:.3f}n {value} {switch + 0.04:.3f}n {bit * vdd})"
                          for value, bit in zip(values, later)]
            trims[slicer] = values
        end = points[-1][0] + 0.05
        half = [f"{time:.4f}n {vdd / 2 + value / 2e3:.7f}" for time, value in points]
        minus = [f"{time:.4f}n {vdd / 2 - value / 2e3:.7f}" for time, value in points]
        line = ["* bench source at mid, 50 ohm a side, in place of the SST",
                f"vline_p line_p 0 pwl({' '.join(half)})", f"vline_n line_n 0 pwl({' '.join(minus)})",
                "rline_p line_p txd_p 50", "rline_n line_n txd_n 50"]
        lines = self.deck("slicer thresholds on slow ramps of the line", trims, line)
        probes = " ".join(f"v(ck_{slicer}) v(s{slicer})" for slicer in SLICERS)
        control = [".control", "set num_threads=1",
                   f"save {probes} v(xdata.dp) v(xdata.dn) v(iref) v(ib_lvl)",
                   f"tran 5p {end:.3f}n 0 {MAX_STEP}",
                   "let zero = v(xdata.dp)[0] - v(xdata.dn)[0]", "echo zero_line_v = $&zero",
                   "let bias_iref = v(iref)[0]", "let bias_level = v(ib_lvl)[0]",
                   "echo bias_iref = $&bias_iref", "echo bias_level = $&bias_level",
                   "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                   f"wrdata {name}.txt {probes} v(xdata.dp) v(xdata.dn)", "quit", ".endc"]
        text = self.bench.run(name, lines + control, "thresholds")
        columns = read_table(self.bench.folder / f"{name}.txt")
        times = columns["time"]
        differential = [(p - n) * 1e3 for p, n in zip(columns["v(xdata.dp)"], columns["v(xdata.dn)"])]

        def at(values, when):
            k = min(range(len(times)), key=lambda i: abs(times[i] - when))
            return values[k]

        edges = {slicer: crossings(times, columns[f"v(ck_{slicer})"], vdd / 2, rising=True) for slicer in SLICERS}
        zero = {}
        for slicer in SLICERS:
            held = [t for t in edges[slicer] if t * 1e9 < ZERO_HOLD_NS]
            if len(held) < 2:
                raise TrimError(f"{name}: ck_{slicer} has {len(held)} edges on the zero line")
            zero[slicer] = at(differential, held[-1] - READ_BEFORE_EDGE_NS * 1e-9)
        found = []
        for segment in segments:
            samples = {}
            for slicer in SLICERS:
                chosen = [t for t in edges[slicer] if segment["start"] <= t * 1e9 <= segment["end"]]
                if len(chosen) < 2:
                    raise TrimError(f"{name}: ck_{slicer} has {len(chosen)} edges in a ramp")
                out = columns[f"v(s{slicer})"]
                samples[slicer] = [(at(differential, t - READ_BEFORE_EDGE_NS * 1e-9),
                                    at(out, t + SAMPLE_AFTER_NS * 1e-9) > vdd / 2) for t in chosen]
            found.append({"label": segment["label"], "samples": samples})
        bias = {key: self.bench.figure(text, key, name) for key in ("bias_iref", "bias_level")}
        operating = self.bench.figure(text, "zero_line_v", name) * 1e3
        return found, zero, operating, bias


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
    """Known answers for the search, the flip and the worst case, and a garbled codes file."""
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
    check("worst", worst([-6.0, 2.0, 5.0, -1.0]), 6.0)
    check("worst reversed", worst([-1.0, 5.0, 2.0, -6.0]), 6.0)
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


def measure_offsets(bench, codes, kinds=("residual", "before")):
    """Residual at the found codes and offset before trim at the balanced code: the differential at the slicer
    inputs where each slicer's decisions flip, less the one that the zero line gives, in mV. A slicer that
    does not flip inside its window gets a wide ramp."""
    plan = {"residual": codes, "residual_window": RESIDUAL_WINDOW_MV, "residual_rate": RESIDUAL_RATE_MV,
            "before": {slicer: BALANCED_CODE for slicer in SLICERS} if "before" in kinds else None,
            "before_window": BEFORE_WINDOW_MV, "before_rate": BEFORE_RATE_MV}
    found, zero, operating, bias = bench.thresholds(plan, NOMINAL_GAIN, "thresholds")
    result = {kind: {} for kind in kinds}
    for kind in kinds:
        for slicer in SLICERS:
            flips = [flip_point(segment["samples"][slicer]) for segment in found if segment["label"] == kind]
            flips = [flip for flip in flips if flip]
            if flips:
                result[kind][slicer] = (flips[0][0] - zero[slicer], flips[0][1])

    # a wide ramp for what the windows missed
    for kind in kinds:
        slicers = [s for s in SLICERS if s not in result[kind]]
        if not slicers:
            continue
        progress(f"{kind}: {', '.join(slicers)} did not flip in the window, so a wide ramp follows")
        wide = {"residual": codes if kind == "residual" else {s: BALANCED_CODE for s in SLICERS},
                "residual_window": WIDE_WINDOW_MV, "residual_rate": WIDE_RATE_MV, "before": None}
        more, wide_zero, _, wide_bias = bench.thresholds(wide, NOMINAL_GAIN, f"wide_{kind}")
        if wide_bias != bias:
            raise TrimError("the wide ramp's deck drew different mismatch")
        for slicer in slicers:
            flip = flip_point(more[0]["samples"][slicer])
            if flip:
                result[kind][slicer] = (flip[0] - wide_zero[slicer], flip[1])
    return result, zero, operating, bias


def main():
    parser = argparse.ArgumentParser(description="Offset calibration on transistors and the offsets it leaves")
    parser.add_argument("--codes-out", help="folder for the codes found, one file a sample; skips the thresholds")
    parser.add_argument("--codes-in", help="folder of codes found at another corner; skips the search")
    parser.add_argument("--residual-only", action="store_true", help="leave out the offsets before trim")
    parser.add_argument("--self-test", action="store_true", help="check the search, flip and worst case only")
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
            if arguments.codes_out:
                target = Path(arguments.codes_out)
                target.mkdir(parents=True, exist_ok=True)
                (target / f"codes_{seed}.txt").write_text("".join(f"{s} {codes[s]}\n" for s in SLICERS))
                progress(f"codes written to {target / f'codes_{seed}.txt'}")
                return

        kinds = ("residual",) if arguments.residual_only else ("residual", "before")
        offsets, zero, operating, bias = measure_offsets(bench, codes, kinds)
        if search_bias is not None and search_bias != bias:
            raise TrimError(f"the search and threshold decks drew different mismatch: {search_bias} against {bias}")
        progress(f"the zero line gives {operating:+.2f} mV at the slicer inputs at rest, and "
                 + ", ".join(f"{zero[s]:+.2f}" for s in SLICERS) + " mV before the de, do, ee and eo edges")

        # print each figure that was measured whole, and fail on any slicer that did not flip
        def shown(kind, slicer):
            if kind not in offsets:
                return f"{kind} not measured"
            if slicer not in offsets[kind]:
                return f"{kind} beyond {WIDE_WINDOW_MV[0]:+.0f} to {WIDE_WINDOW_MV[1]:+.0f} mV"
            value, spread = offsets[kind][slicer]
            return f"{kind} {value:+.2f} mV" + (f" (decisions overlap by {spread:.2f} mV)" if spread else "")

        for slicer in SLICERS:
            progress(f"{slicer}: code {codes[slicer]}, {shown('before', slicer)}, {shown('residual', slicer)}")
        unmeasured = []
        for kind in kinds:
            if len(offsets[kind]) == len(SLICERS):
                print(f"{kind}_mv = {worst(offsets[kind][s][0] for s in SLICERS):.3f}")
            else:
                unmeasured.append(kind)
        if unmeasured:
            raise TrimError(" and ".join(unmeasured) + " could not be measured on every slicer")
    except (MeasureError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        progress(f"{cpu_minutes():.2f} CPU minutes")


if __name__ == "__main__":
    main()
