#!/usr/bin/env python3
# Block measurements for the link model

import argparse
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UI_PS = 500
PERIOD_PS = 1000
PULSE_SAMPLES = 12000
CODES = 64
MEASURED_CODES = CODES // 2 + 1
TRIMS = 32
TRIM_ENDS = (0, TRIMS - 1)
TRIM_WINDOW_MV = 200
TRIM_STEPS = 8
CHANNEL_DC_OHM = 4.752
LAG_TRIM = 16
LAG_RANGE_V = 0.12
THRESHOLD_STEPS = 10
LAG_STEPS = 9
LAG_STEP_V = 0.01
LEVEL_CODE = 32
# 64 is the data offset code at which the data slicers' clocks sit on the error slicers' (zero offset)
OFFSET_ZERO = 64
OFFSET_BITS = 7
OFFSET_CODES = 1 << OFFSET_BITS
# the offset deck's codes: zero, each bit alone, all bits, and a mid code that checks the superposition
OFFSET_SEQUENCE = (0, 1, 2, 4, 8, 16, 32, 64, 127, 85)
OFFSET_CHECKS = (127, 85)
OFFSET_CHECK_PS = 2
# The gate before both lines opens for OFFSET_PULSES clock pulses a code and the last pulse's rising edge
# is read. The bits change only while the gate is closed and the line is empty, and the gate opens again
# OFFSET_SETTLE_NS later, once the inverted bits on the PMOS switches have settled. The line takes up to
# OFFSET_TRANSIT_NS at code 0 and OFFSET_UNIT_PS more a code at the slow corners. At ss_hot code 0's rising
# edge leaves the line 1.96 ns after clk_pi and its falling edge 0.53 ns later.
OFFSET_PULSES = 1
OFFSET_WARM_NS = 1
OFFSET_SETTLE_NS = 0.5
OFFSET_TRANSIT_NS = 2.5
OFFSET_UNIT_PS = 15.5
OFFSET_SOURCE_OHMS = 2000
OFFSET_EDGE_PS = 80
CLOCK_AT_NS = 0.15
DECIDE_AT_NS = 0.5
NOISE_START = 1e6
NOISE_STOP = 20e9
BIAS_ENABLE_NS = 2
BIAS_RUN_NS = 150
BIAS_BAND = 0.02
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_buf_8")

# clocked pulse run: the even select edge after the eighth ck1g high phase launches the bit, and the run
# ends once the kick of the pulse's decision has passed
FIRST_EDGE_NS = 0.2
MID_RELEASE_NS = 0.3
WARM_PERIODS = 8
CLOCKED_AFTER_NS = 2.2
KICK_SAMPLES = 500
ONSET_FRACTION = 0.01
SHIFT_RANGE_PS = 15
# clean pulse run with the slicers unclocked
TAIL_SELECT_NS = 0.8
TAIL_MAX_STEP_PS = 20

# the interpolator's codes a quadrant, and the nets left out of the guess at its operating points: those that a
# code sets, and the output buffer's latch
PI_QUADRANT = CODES // 4
PI_UNGUESSED = ("xpi.xu", "xpi.sign", "xpob.")

SLICERS = ("de", "do", "ee", "eo")
BIAS_LINES = ("ib_fe_d", "ib_fe_c", "ib_pp", "ib_pib", "ib_pi", "ib_pob", "ib_lvl")
PADS = ("txd_p", "txd_n", "txc_p", "txc_n", "rxd_p", "rxd_n", "rxc_p", "rxc_n")


class MeasureError(Exception):
    pass


def code_bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def pi_bits(code):
    """Weights and signs of the interpolator code, as the logic's decoder sets them."""
    quadrant, step = divmod(code % 64, 16)
    on_i = 16 - step if quadrant % 2 == 0 else step
    weights = [1 if k < on_i else 0 for k in range(16)]
    sign_i = 1 if quadrant in (0, 3) else 0
    sign_q = 1 if quadrant in (0, 1) else 0
    return weights, sign_i, sign_q


def ties(bits):
    return " ".join("hi" if bit else "lo" for bit in bits)


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        values = line.split()
        if len(values) != len(names):
            continue
        for name, value in zip(names, values):
            columns[name].append(float(value))
    if not names or not columns[names[0]]:
        raise MeasureError(f"{path} holds no data")
    return columns


def crossings(times, values, level, rising):
    """Interpolated times where values cross level in one direction."""
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1] - level, values[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * a / (a - b))
    return found


def interpolate(values, position):
    """Linear interpolation of a uniform series at a fractional index, zero before it starts."""
    if position <= 0:
        return 0.0 if position < 0 else values[0]
    i = int(position)
    if i + 1 >= len(values):
        return values[-1]
    return values[i] + (position - i) * (values[i + 1] - values[i])


def resample(times, values, start, step, count):
    """Linear interpolation of a waveform onto a uniform grid."""
    if start < times[0] or start + (count - 1) * step > times[-1]:
        raise MeasureError("a resampled window leaves the simulated time")
    out = []
    k = 0
    for i in range(count):
        t = start + i * step
        while k + 2 < len(times) and times[k + 1] < t:
            k += 1
        t0, t1 = times[k], times[k + 1]
        out.append(values[k] + (values[k + 1] - values[k]) * (t - t0) / (t1 - t0))
    return out


class Measure:
    def __init__(self, folder, vdd, corner):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.corner = corner
        self.header_file = os.environ.get("SIGNOFF_HEADER")
        self.netlist_file = os.environ.get("SIGNOFF_NETLIST")
        if not self.header_file or not self.netlist_file:
            raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and the cells")
        self.kit_file = self.kit_cells()
        self.cpu = {}
        self.lock = threading.Lock()

    def log(self, message):
        print(f"measure: {message}", flush=True)

    def kit_cells(self):
        """Copy the few kit cells the decks use, so that no run parses the whole library."""
        library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
            "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        if not library.exists():
            raise MeasureError(f"the kit's standard cells are missing at {library}")
        text = library.read_text()
        cells = []
        for name in KIT_CELLS:
            found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
            if not found:
                raise MeasureError(f"{name} is missing from {library}")
            cells.append(found[0])
        target = self.folder / "kit_cells.spice"
        target.write_text(f"* {', '.join(KIT_CELLS)}, copied from {library} by benches/measure.py\n"
                          + "\n".join(cells) + "\n")
        return target

    def header(self, title):
        vdd = self.vdd
        return [f"* {title}", f".include {self.header_file}", f".include {self.netlist_file}",
                f".include {self.kit_file}", f".include {ROOT}/top/rx.spice",
                f"vdd vdd 0 {vdd}", "vss vss 0 0",
                "* static controls from one kit buffer each level, as a register bank drives them",
                f"vset_hi set_hi 0 {vdd}", "xset_hi hi set_hi vdd vss sg13g2_buf_4",
                "vset_lo set_lo 0 0", "xset_lo lo set_lo vdd vss sg13g2_buf_4"]

    def run(self, name, lines, block):
        """Run one batch deck, charge its CPU time to block, return its output."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        errors = self.folder / f"{name}.err"
        deck.write_text("\n".join(lines + [".end", ""]))
        self.log(f"running {name}")
        with open(log, "w") as out, open(errors, "w") as err:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=out, stderr=err)
            _, status, usage = os.wait4(process.pid, 0)
        seconds = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu[block] = self.cpu.get(block, 0.0) + seconds
        text = log.read_text()
        bad = [line for line in (text + errors.read_text()).splitlines()
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                            r"no such vector|Unable to open|Too (few|many) parameters|could not find|"
                            r"singular matrix|iteration limit reached|[Nn]o convergence|non-existent node|"
                            r"not available", line)]
        # A singular matrix at the first Newton step is harmless when gmin or source stepping then completes
        combined = text + errors.read_text()
        if combined.count("singular matrix") <= len(re.findall(r"stepping completed", combined)):
            bad = [line for line in bad if "singular matrix" not in line]
        code = os.waitstatus_to_exitcode(status)
        if code != 0 or bad:
            raise MeasureError(f"ngspice failed in {name}: {bad[:2] or 'exit ' + str(code)}; see {log}")
        self.log(f"{name} done in {seconds:.1f} CPU s")
        return text

    def figure(self, text, key, name):
        found = re.findall(rf"^{key}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise MeasureError(f"{name}: {key} was not measured")
        try:
            value = float(found[-1])
        except ValueError:
            raise MeasureError(f"{name}: {key} reads {found[-1]}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name}: {key} is {found[-1]}")
        return value

    def receiver_lines(self, data_clocks, clock_path, trims=None):
        """Bias, data path with its slicers, trims at code 16 unless given as 20 nets, level code 32, and the
        clock path."""
        trims = trims or ties(code_bits(16, 5) * 4)
        lines = ["iiref vdd iref 50u",
                 "xbias iref hi ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vdd vss bias"]
        lines += [f"xw_{net} {net} vss cparasitic c=15f" for net in BIAS_LINES]
        lines += [f"xdata rxd_p rxd_n hi ib_fe_d ib_lvl {data_clocks} {trims}",
                  f"+ {ties(code_bits(LEVEL_CODE, 6))} sde sdo see seo vdd vdd vss rx_data"]
        lines += clock_path
        lines += ["* kit buffers stand in for the deserialiser inputs"]
        lines += [f"xload_s{name} s{name}_in s{name} vdd vss sg13g2_buf_1" for name in SLICERS]
        lines.append(".nodeset " + " ".join(f"v(s{name})=0 v(xdata.s{name}_b)={self.vdd}" for name in SLICERS))
        return lines

    def line_lines(self):
        lines = [f"xw_{net} {net} vss cparasitic c=3f" for net in ("txd_p", "txd_n", "txc_p", "txc_n")]
        lines += [f"xpad_{pin} {pin} vdd vss pad_esd" for pin in PADS]
        lines += ["xchannel txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n vss channel_12mm"]
        lines += [f"xw_{pin} {pin} vss cparasitic c=7.5f" for pin in PADS[4:]]
        return lines

    # data pulse with the slicers clocked by the forwarded clock through the interpolator at code 0
    def pulse_clocked(self):
        vdd = self.vdd
        first = FIRST_EDGE_NS
        select = first + 0.5 + WARM_PERIODS
        release = first + MID_RELEASE_NS
        end = select + CLOCKED_AFTER_NS
        lines = self.header("data pulse with the slicers clocked") + [
            "* bench clock in place of ck1g, 40 ps edges, low at the operating point",
            f"vckp ckp_src 0 pulse(0 {vdd} {first}n 40p 40p 460p 1n)",
            f"vckn ckn_src 0 pulse({vdd} 0 {first}n 40p 40p 460p 1n)",
            "xckp ck1g ckp_src vdd vss sg13g2_buf_4", "xckn ck1g_b ckn_src vdd vss sg13g2_buf_4",
            "xw_ck1g ck1g vss cparasitic c=9f", "xw_ck1g_b ck1g_b vss cparasitic c=9f",
            "* one even bit at 1 among zeros",
            f"vser ser_src 0 pwl(0 0 {select - 0.3:.3f}n 0 {select - 0.26:.3f}n {vdd} {select + 0.7:.3f}n {vdd} "
            f"{select + 0.74:.3f}n 0)",
            "xser ser_e ser_src vdd vss sg13g2_buf_1", "xw_ser_e ser_e vss cparasitic c=3f",
            "* The clock lane holds mid, the running clock's mean, until a quarter period after the first",
            "* edge, so the clock path's AC couplings start near their running charge.",
            f"vmid mid_src 0 pwl(0 {vdd} {release}n {vdd} {release + 0.04:.3f}n 0)",
            "xmid mid_c mid_src vdd vss sg13g2_buf_1",
            "xmuxd ser_e lo ck1g ck1g_b dd dd_b vdd vss tx_mux2",
            "xmuxc hi vss ck1g ck1g_b cc cc_b vdd vss tx_mux2",
            "xsstd dd dd_b lo lo txd_p txd_n vdd vss tx_sst",
            "xsstc cc cc_b lo mid_c txc_p txc_n vdd vss tx_sst",
            "xw_dd dd vss cparasitic c=3f", "xw_dd_b dd_b vss cparasitic c=3f",
            "xw_cc cc vss cparasitic c=3f", "xw_cc_b cc_b vss cparasitic c=3f"]
        lines += self.line_lines()
        clock = ["* the data offset at the zero-offset code",
                 "xclock rxc_p rxc_n hi ib_fe_c ib_pp ib_pib ib_pi ib_pob hi lo " + ties(pi_bits(0)[0] + [1, 1]),
                 f"+ {ties(code_bits(OFFSET_ZERO, OFFSET_BITS) * 2)}",
                 "+ ck_de ck_do ck_ee ck_eo ck_div vdd vdd vdd vdd vss rx_clock",
                 "* kit buffers stand in for the deserialisers' clock inputs and the divider's"]
        clock += [f"xload_{net} {net}_in {net} vdd vss sg13g2_buf_1" for net in ("ck_de", "ck_do", "ck_ee", "ck_eo",
                                                                                 "ck_div")]
        clock += ["* start the bistable cells where the running clock leaves them",
                  f".nodeset v(xclock.xpob.c_p)=0 v(xclock.xpob.c_n)={vdd}",
                  ".nodeset " + " ".join(f"v(xclock.xtree.{net})={vdd}"
                                         for net in ("sync1", "sync2", "sync3", "gate_e", "gate_o"))]
        lines += self.receiver_lines("ck_de ck_do ck_ee ck_eo", clock)
        probes = "v(xdata.dp) v(xdata.dn) v(ck1g) " + " ".join(f"v(ck_{name}) v(s{name})" for name in SLICERS)
        # The direct Newton step of the operating point ends in NaN at ss_cold and ff_cold, and at ff_cold gmin
        # and source stepping fail too. Stepping from the start with 1 Gohm from every node to ground finds it
        # at the four corners (with 1 Tohm it failed at ss_cold).
        lines += [".option noopiter rshunt=1e9", ".control", "set num_threads=1", f"save {probes}",
                  f"tran 10p {end:.3f}n 0 10p",
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
                  f"wrdata pulse_clocked.txt {probes}", "echo pulse_done = 1", "quit", ".endc"]
        text = self.run("pulse_clocked", lines, "pulse")
        self.figure(text, "pulse_done", "pulse_clocked")
        return read_table(self.folder / "pulse_clocked.txt"), select

    def clocked_figures(self, columns, nominal, clean, lag_ps):
        """Clock edges, the baseline from a de clock edge, and the kick of the pulse's decision from its pair's
        clock edge, as the clocked run less the clean pulse."""
        half = self.vdd / 2
        step = 1e-12
        times = columns["time"]
        differential = [(p - n) * 1e3 for p, n in zip(columns["v(xdata.dp)"], columns["v(xdata.dn)"])]
        selects = crossings(times, columns["v(ck1g)"], half, rising=False)
        near = [t for t in selects if abs(t - nominal * 1e-9) < 0.2e-9]
        if len(near) != 1:
            raise MeasureError(f"no single select edge near {nominal} ns ({len(near)} found)")
        launch = near[0]
        rises, edges, moved = {}, {}, {}
        for name in SLICERS:
            # take the last two rising edges before the launch, wherever they fall in the period
            rises[name] = crossings(times, columns[f"v(ck_{name})"], half, rising=True)
            before = [t for t in rises[name] if t < launch]
            if len(before) < 2 or abs(before[-1] - before[-2] - PERIOD_PS * step) > 0.1 * PERIOD_PS * step:
                raise MeasureError(f"ck_{name} does not run at 1 GHz before the launch")
            edges[name] = ((before[-1] - launch) / step) % PERIOD_PS
            moved[name] = (before[-1] - before[-2]) / step - PERIOD_PS

        # take the baseline over the last whole period from a de edge before the pulse arrives
        peak = max(range(len(clean)), key=lambda i: clean[i])
        onset = next(i for i in range(len(clean)) if abs(clean[i]) > ONSET_FRACTION * clean[peak])
        start = max(t for t in rises["de"] if t + PERIOD_PS * step <= launch + onset * step)
        baseline = resample(times, differential, start, step, PERIOD_PS)
        earlier = resample(times, differential, start - PERIOD_PS * step, step, PERIOD_PS)

        # pick the data clock edge whose decision instant lies nearest the pulse's peak
        candidates = [t for name in ("de", "do") for t in rises[name] if t > launch]
        edge = min(candidates, key=lambda t: abs(t + lag_ps * step - launch - peak * step))
        pair = "de" if edge in rises["de"] else "do"
        count = int((times[-1] - launch) / step)
        response = resample(times, differential, launch, step, count)
        offset = int(round((launch - start) / step))
        clocked = [value - baseline[(i + offset) % PERIOD_PS] for i, value in enumerate(response)]
        first = int(math.ceil((edge - launch) / step))
        if first + KICK_SAMPLES > count:
            raise MeasureError(f"the clocked run ends {(first + KICK_SAMPLES - count)} ps before the kick has passed")

        # The clocked slicers load the front end and delay the pulse by a few ps against the run at rest. Move
        # the clean pulse by the delay that fits the clocked run from the pulse's onset to the kick edge.
        front = range(onset, first - 5)
        shifts = [k / 10 for k in range(-SHIFT_RANGE_PS * 10, SHIFT_RANGE_PS * 10 + 1)]
        shift = min(shifts, key=lambda d: sum((clocked[i] - interpolate(clean, i - d)) ** 2 for i in front))
        if abs(shift) >= SHIFT_RANGE_PS:
            raise MeasureError(f"the clocked pulse is more than {SHIFT_RANGE_PS} ps from the clean one")
        pulse = [interpolate(clean, i - shift) for i in range(len(clean))]
        kick_from = edge - launch
        kick = [interpolate(clocked, kick_from / step + i) - interpolate(pulse, kick_from / step + i)
                for i in range(KICK_SAMPLES)]
        residual = max(abs(clocked[i] - pulse[i]) for i in front)

        # read the pair's decisions late in the edge's period against the period before
        decisions = {}
        for name in (pair, "ee" if pair == "de" else "eo"):
            output = columns[f"v(s{name})"]
            decisions[name] = [resample(times, output, edge + shift * step, step, 1)[0] > half
                               for shift in (-PERIOD_PS + 450, 450)]
        return {"pulse": pulse, "shift_ps": shift, "baseline": baseline, "kick": kick, "edges": edges, "moved": moved,
                "pair": pair, "after_mv": max((abs(clocked[i] - pulse[i]) for i in range(first + KICK_SAMPLES, count)),
                                               default=0.0),
                "kick_edge_ps": kick_from / step, "residual_mv": residual, "decisions": decisions,
                "repeat_mv": max(abs(a - b) for a, b in zip(baseline, earlier)),
                "mean_shift_mv": sum(baseline) / PERIOD_PS - sum(earlier) / PERIOD_PS,
                "clocked_peak_mv": clocked[peak]}

    # data slicer clock delay from clk_pi at a few codes, for the bits' superposition
    def data_offset(self):
        vdd = self.vdd
        period = PERIOD_PS * 1e-3
        # Each code: open the gate in a clk_pi low phase and let OFFSET_PULSES pulses in, set every bit once the
        # last rising edge has left the line, set the code once its falling edge has left too, and open again
        # OFFSET_SETTLE_NS later.
        opens, sets, codes_at = [], [], [FIRST_EDGE_NS + OFFSET_WARM_NS - OFFSET_SETTLE_NS - period / 4]
        rise = FIRST_EDGE_NS + OFFSET_WARM_NS
        for code in OFFSET_SEQUENCE:
            opens.append(rise - period / 4)
            rise += (OFFSET_PULSES - 1) * period
            sets.append(rise + OFFSET_TRANSIT_NS + OFFSET_UNIT_PS * 1e-3 * code)
            codes_at.append(sets[-1] + period / 2)
            rise += math.ceil(codes_at[-1] + OFFSET_SETTLE_NS + period / 4 - rise - 1e-6)
        end = codes_at[-1]
        edge = OFFSET_EDGE_PS * 1e-3
        gate = ["0 0"]
        for opened in opens:
            closed = opened + OFFSET_PULSES * period
            gate.append(f"{opened:.3f}n 0 {opened + 0.05:.3f}n {vdd} {closed:.3f}n {vdd} {closed + 0.05:.3f}n 0")
        lines = self.header("data offset: one data line of the clock tree, loaded as in its block deck") + [
            "* clk_pi, 1 GHz, 40 ps 20-80 % edges, 50 ohm, 20 um of wire, into one gated phase",
            f"vsp srcp 0 pulse(0 {vdd} {FIRST_EDGE_NS}n 66.7p 66.7p 433.3p 1n)", "rsp srcp clk_pi 50",
            "xw_clk_pi clk_pi vss cparasitic c=3f",
            "vgate gate 0 pwl(" + " ".join(gate) + ")",
            "xpe clk_pi gate ae vdd vss rx_clock_tree_phase",
            f"* the code's bits from a register through {OFFSET_SOURCE_OHMS} ohm, {OFFSET_EDGE_PS} ps edges, "
            "while the gate is closed, inverted and wired as in the tree"]
        for k in range(OFFSET_BITS):
            # Set every bit before each code, so that every off switch of every code opens from on at rest: an
            # off MIM's plate keeps the voltage its switch opened at, and a code read from the operating point
            # instead read up to 2.5 ps earlier at tt.
            level = 1
            points = [f"0 {vdd}"]
            for n, code in enumerate(OFFSET_SEQUENCE):
                steps = ((1, sets[n - 1]),) if n else ()
                for bit, at in steps + ((code_bits(code, OFFSET_BITS)[k], codes_at[n]),):
                    if bit != level:
                        points.append(f"{at:.3f}n {level * vdd} {at + edge:.3f}n {bit * vdd}")
                        level = bit
            lines += [f"voff{k} set_off{k} 0 pwl(" + " ".join(points) + ")",
                      f"roff{k} set_off{k} off{k} {OFFSET_SOURCE_OHMS}",
                      f"xi{k} off{k} off_b{k} vdd vss rx_clock_tree_invert",
                      f"xw_off{k} off{k} vss cparasitic c=9f", f"xw_off_b{k} off_b{k} vss cparasitic c=9f"]
        # The offset is ck_de - ck_ee, and the error line is the same line held at code 64, so the curve is the
        # data line's delay from clk_pi less its delay at code 64. The error line is left out and its input
        # buffer (0.42u/1.05u) stands in for its load on the gated phase. The odd pair (ck_do against ck_eo) is
        # the same line and driver on the other phase, so only the even line is measured.
        lines += [
            "xlde ae lde " + " ".join(f"off{k}" for k in range(OFFSET_BITS)) + " "
            + " ".join(f"off_b{k}" for k in range(OFFSET_BITS)) + " vdd vss rx_clock_tree_line",
            "XEN ee_in ae vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u",
            "XEP ee_in ae vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u",
            "xw_ee_in ee_in vss cparasitic c=3f",
            "xde lde ck_de vdd vss rx_clock_tree_drive",
            "xdmde lde dummy_de vdd vss rx_clock_tree_drive_div",
            "* the slicer clock: a slicer with its trim at code 16, its deserialiser's 2 fF clock pin and 60 um",
            "vip sin_p 0 0.905", "vin sin_n 0 0.895", "vref sref 0 0.9"]
        lines += ["xsde sin_p sin_n sref sref ck_de xde_p xde_n qde qde_b vdd vss slicer",
                  f"xtde xde_p xde_n {ties(code_bits(16, 5))} vdd vss slicer_trim",
                  "xw_ck_de ck_de vss cparasitic c=9f", "xdes_de ck_de vss cparasitic c=2f",
                  "xw_qde qde vss cparasitic c=3f", f".nodeset v(qde)=0 v(qde_b)={vdd}"]
        probes = "v(clk_pi) v(ck_de)"
        lines += [".control", "set num_threads=1", f"save {probes}", f"tran 10p {end:.3f}n 0 10p",
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
                  f"wrdata data_offset.txt {probes}", "echo offset_done = 1", "quit", ".endc"]
        text = self.run("data_offset", lines, "offset")
        self.figure(text, "offset_done", "data_offset")
        columns = read_table(self.folder / "data_offset.txt")
        times = columns["time"]
        rises = {net: crossings(times, columns[f"v({net})"], vdd / 2, rising=True) for net in ("clk_pi", "ck_de")}
        pulses = OFFSET_PULSES * len(OFFSET_SEQUENCE)
        if len(rises["ck_de"]) != pulses:
            raise MeasureError(f"data_offset: ck_de rose {len(rises['ck_de'])} times for {pulses} pulses through the gate")

        falls = crossings(times, columns["v(ck_de)"], vdd / 2, rising=False)
        offsets = {}
        for n, (code, opened) in enumerate(zip(OFFSET_SEQUENCE, opens)):
            # take the last pulse of the code, whose edges must leave the data line before its bits change
            source = opened + period / 4 + (OFFSET_PULSES - 1) * period
            index = (n + 1) * OFFSET_PULSES - 1
            data = rises["ck_de"][index]
            reference = min(rises["clk_pi"], key=lambda rise: abs(rise - source * 1e-9))
            if abs(reference - source * 1e-9) > period / 4 * 1e-9:
                raise MeasureError(f"data_offset: no clk_pi edge near the pulse of code {code}")
            if not (reference < data and data < sets[n] * 1e-9
                    and falls[index] < codes_at[n + 1] * 1e-9):
                raise MeasureError(f"data_offset: the pulse of code {code} leaves the line after its bits change")
            offsets[code] = (data - reference) * 1e12

        # superpose the bits from code 0 and check the codes that hold several bits
        weights = [offsets[1 << k] - offsets[0] for k in range(OFFSET_BITS)]
        superposed = [offsets[0] + sum(w for k, w in enumerate(weights) if code >> k & 1) for code in range(OFFSET_CODES)]
        errors = {code: superposed[code] - offsets[code] for code in OFFSET_CHECKS}
        worst = max(errors, key=lambda code: abs(errors[code]))
        if abs(errors[worst]) > OFFSET_CHECK_PS:
            raise MeasureError(f"data_offset: the bits' superposition at code {worst} is {errors[worst]:+.2f} ps from "
                               f"its own run, more than {OFFSET_CHECK_PS} ps")
        return {"superposed": superposed, "measured": offsets, "errors": errors}

    # clean data pulse with the slicers at rest; no clock runs after the bit
    def pulse_tail(self):
        vdd = self.vdd
        select = TAIL_SELECT_NS
        end = select + PULSE_SAMPLES * 1e-3 + 0.1
        lines = self.header("data pulse with the slicers at rest") + [
            "* three bench clock edges select one even bit, then the mux holds its latched zero",
            f"vckp ckp_src 0 pwl(0 0 {select - 0.59:.3f}n 0 {select - 0.55:.3f}n {vdd} {select - 0.09:.3f}n {vdd} "
            f"{select - 0.05:.3f}n 0 {select + 0.41:.3f}n 0 {select + 0.45:.3f}n {vdd})",
            f"vckn ckn_src 0 pwl(0 {vdd} {select - 0.59:.3f}n {vdd} {select - 0.55:.3f}n 0 {select - 0.09:.3f}n 0 "
            f"{select - 0.05:.3f}n {vdd} {select + 0.41:.3f}n {vdd} {select + 0.45:.3f}n 0)",
            "xckp ck1g ckp_src vdd vss sg13g2_buf_4", "xckn ck1g_b ckn_src vdd vss sg13g2_buf_4",
            "xw_ck1g ck1g vss cparasitic c=9f", "xw_ck1g_b ck1g_b vss cparasitic c=9f",
            f"vser ser_src 0 pwl(0 0 {select - 0.3:.3f}n 0 {select - 0.26:.3f}n {vdd} {select + 0.7:.3f}n {vdd} "
            f"{select + 0.74:.3f}n 0)",
            "xser ser_e ser_src vdd vss sg13g2_buf_1", "xw_ser_e ser_e vss cparasitic c=3f",
            "* the clock lane rests at mid, the running clock's mean",
            "xmuxd ser_e lo ck1g ck1g_b dd dd_b vdd vss tx_mux2",
            "xmuxc hi vss ck1g ck1g_b cc cc_b vdd vss tx_mux2",
            "xsstd dd dd_b lo lo txd_p txd_n vdd vss tx_sst",
            "xsstc cc cc_b lo hi txc_p txc_n vdd vss tx_sst",
            "xw_dd dd vss cparasitic c=3f", "xw_dd_b dd_b vss cparasitic c=3f",
            "xw_cc cc vss cparasitic c=3f", "xw_cc_b cc_b vss cparasitic c=3f"]
        lines += self.line_lines()
        clock = ["* clock front end loaded by the polyphase driver",
                 "xfe_c rxc_p rxc_n hi ib_fe_c cp cn vdd vss rx_front_end",
                 "xw_cp cp vss cparasitic c=6f", "xw_cn cn vss cparasitic c=6f",
                 "xpp cp cn ib_pp i_p i_n q_p q_n vdd vss rx_polyphase"]
        lines += self.receiver_lines("lo lo lo lo", clock)

        # With the resized front end this run found no operating point at ss_cold by gmin stepping; source
        # stepping alone from a 1 Gohm shunt finds it, as in the lane deck.
        lines += [".option noopiter gminsteps=0 rshunt=1e9"]
        lines += [".control", "set num_threads=1", "save v(xdata.dp) v(xdata.dn) v(ck1g)",
                  f"tran 10p {end:.3f}n 0 {TAIL_MAX_STEP_PS}p",
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
                  "wrdata pulse_tail.txt v(xdata.dp) v(xdata.dn) v(ck1g)", "echo tail_done = 1", "quit", ".endc"]
        text = self.run("pulse_tail", lines, "pulse")
        self.figure(text, "tail_done", "pulse_tail")
        columns = read_table(self.folder / "pulse_tail.txt")
        times = columns["time"]
        selects = crossings(times, columns["v(ck1g)"], vdd / 2, rising=False)
        if len(selects) != 1:
            raise MeasureError(f"the tail run has {len(selects)} select edges, not one")
        differential = [(p - n) * 1e3 for p, n in zip(columns["v(xdata.dp)"], columns["v(xdata.dn)"])]
        response = resample(times, differential, selects[0], 1e-12, PULSE_SAMPLES)
        return [value - differential[0] for value in response]

    # data front end at rest: operating point, gain, output impedance and noise
    def mid_line_lines(self, ac_p="", ac_n=""):
        """The data pins driven from the line at mid, with their pads and wire."""
        vdd = self.vdd
        return ["* the line: 50 ohm per side at the driver's mid level, as a matched line looks from the pads",
                f"vlp lp 0 dc {vdd / 2}{ac_p}", f"vln ln 0 dc {vdd / 2}{ac_n}",
                "rlp lp rxd_p 50", "rln ln rxd_n 50",
                "xpad_rxd_p rxd_p vdd vss pad_esd", "xpad_rxd_n rxd_n vdd vss pad_esd",
                "xw_rxd_p rxd_p vss cparasitic c=7.5f", "xw_rxd_n rxd_n vss cparasitic c=7.5f"]

    def frontend(self):
        lines = self.header("data front end at rest") + self.mid_line_lines(" ac 0.5", " ac 0.5 180") + [
            "* a test current into the slicer inputs for the output impedance",
            "izp vss xdata.dp dc 0 ac 0", "izn vss xdata.dn dc 0 ac 0 180"]
        lines += self.receiver_lines("lo lo lo lo", [])
        lines += [
            ".control", "set num_threads=1",
            "op",
            "let cm = (v(xdata.dp) + v(xdata.dn)) / 2", "let offset = v(xdata.dp) - v(xdata.dn)",
            "let reference = v(xdata.ref)",
            "echo fe_cm_v = $&cm", "echo fe_offset_v = $&offset", "echo ref_v = $&reference",
            "* gain from the pins to the slicer inputs",
            "ac lin 3 1e7 1e9",
            "let gain = vm(xdata.dp, xdata.dn) / vm(rxd_p, rxd_n)",
            "let low = gain[0]", "let high = gain[2]", "echo gain_10m = $&low", "echo gain_1g = $&high",
            "* gain from the line's 1 V differential source",
            "let line = vm(xdata.dp, xdata.dn)", "let low = line[0]", "echo gain_line_10m = $&low",
            "* output impedance of one side",
            "alter vlp acmag = 0", "alter vln acmag = 0", "alter izp acmag = 1", "alter izn acmag = 1",
            "ac lin 3 1e7 1e9",
            "let zside = vm(xdata.dp, xdata.dn) / 2",
            "let low = zside[0]", "let high = zside[2]", "echo zout_10m = $&low", "echo zout_1g = $&high",
            "ac lin 1 2e10 2e10",
            "let zside = vm(xdata.dp, xdata.dn) / 2", "echo zout_20g = $&zside",
            "alter izp acmag = 0", "alter izn acmag = 0", "alter vlp acmag = 0.5", "alter vln acmag = 0.5",
            "* noise at the slicer inputs, the slicers at rest",
            f"noise v(xdata.dp, xdata.dn) vlp dec 20 {NOISE_START:g} {NOISE_STOP:g}",
            "let total = onoise_total", "echo noise_v = $&total", "quit", ".endc"]
        text = self.run("frontend", lines, "frontend")
        return {key: self.figure(text, key, "frontend")
                for key in ("fe_cm_v", "fe_offset_v", "ref_v", "gain_10m", "gain_1g", "gain_line_10m", "zout_10m",
                            "zout_1g", "zout_20g", "noise_v")}

    # level DAC output over all codes, loaded by the error slicers' threshold pairs
    def level_curve(self, cm):
        vdd = self.vdd
        lines = self.header("level DAC against code")
        for k in range(6):
            lines += [f"vset_l{k} set_l{k} 0 0", f"xset_l{k} l{k} set_l{k} vdd vss sg13g2_buf_1"]
        lines += [
            "iiref vdd iref 50u",
            "xbias iref hi ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vdd vss bias",
            "xw_ib_lvl ib_lvl vss cparasitic c=15f",
            "xlvl l0 l1 l2 l3 l4 l5 ib_lvl lv_p lv_n ref vdd vss level_dac",
            "xw_lv_p lv_p vss cparasitic c=9f", "xw_lv_n lv_n vss cparasitic c=9f", "xw_ref ref vss cparasitic c=9f",
            f"vin fe_cm 0 {cm:.5f}",
            "xsee fe_cm fe_cm lv_p lv_n lo xee_p xee_n see see_b vdd vss slicer",
            "* 100 Mohm from every node to ground spares most operating points the gmin stepping and moves",
            "* the level by under 0.05 mV at ss_cold",
            ".option rshunt=1e8",
            "xseo fe_cm fe_cm lv_p lv_n lo xeo_p xeo_n seo seo_b vdd vss slicer",
            ".control", "set num_threads=1"]
        for code in range(CODES):
            lines += [f"alter vset_l{k} dc = {bit * vdd}" for k, bit in enumerate(code_bits(code, 6))]
            lines += ["op", "let level = v(lv_p) - v(lv_n)", f"echo level_{code} = $&level"]
        lines += ["quit", ".endc"]
        text = self.run("level_curve", lines, "level")
        return [self.figure(text, f"level_{code}", "level_curve") for code in range(CODES)]

    def slicer_lines(self, title, slicers, cm, source_ohm, source_ff):
        """Slicers with trims, each driven from its own source through the front end's output resistance and
        capacitance, threshold pairs on a real level DAC, clocked once from rest by a kit buffer."""
        vdd = self.vdd
        lines = self.header(title) + [
            "iiref vdd iref 50u",
            "xbias iref hi ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vdd vss bias",
            "xw_ib_lvl ib_lvl vss cparasitic c=15f",
            f"xlvl {ties(code_bits(LEVEL_CODE, 6))} ib_lvl lv_p lv_n ref vdd vss level_dac",
            "xw_lv_p lv_p vss cparasitic c=9f", "xw_lv_n lv_n vss cparasitic c=9f", "xw_ref ref vss cparasitic c=9f",
            f"vck ck_src 0 pulse(0 {vdd} {CLOCK_AT_NS}n 40p 40p 1n 2n)"]
        for name, slicer in slicers.items():
            th_p, th_n = slicer["threshold"]
            kind = "pwl(0 {0} 1n {0})" if slicer.get("step") else "{0}"
            lines += [
                f"* slicer {name}",
                f"vip_{name} ip_{name} 0 " + kind.format(cm), f"vin_{name} in_{name} 0 " + kind.format(cm),
                f"rip_{name} ip_{name} sp_{name} {source_ohm:.1f}", f"rin_{name} in_{name} sn_{name} {source_ohm:.1f}",
                f"xwp_{name} sp_{name} vss cparasitic c={source_ff:.1f}f",
                f"xwn_{name} sn_{name} vss cparasitic c={source_ff:.1f}f",
                f"xck_{name} ck_{name} ck_src vdd vss sg13g2_buf_4", f"xwck_{name} ck_{name} vss cparasitic c=9f",
                f"xs_{name} sp_{name} sn_{name} {th_p} {th_n} ck_{name} xp_{name} xn_{name} q_{name} qb_{name} "
                "vdd vss slicer",
                f"xt_{name} xp_{name} xn_{name} {ties(code_bits(slicer['trim'], 5))} vdd vss slicer_trim",
                f"xq_{name} q_{name}_in q_{name} vdd vss sg13g2_buf_1", f"xwq_{name} q_{name} vss cparasitic c=3f"]
        lines.append(".nodeset " + " ".join(f"v(q_{name})=0 v(qb_{name})={vdd}" for name in slicers))
        return lines

    def bisection(self, slicers, steps, tag=""):
        """Control lines of a bisection with one decision a step for every slicer at once."""
        lines = ["let undecided = 0"]
        lines += [f"let low_{name} = {slicer['low']}" for name, slicer in slicers.items()]
        lines += [f"let high_{name} = {slicer['high']}" for name, slicer in slicers.items()]
        lines += ["let step = 0", f"while step < {steps}", "destroy all"]
        for name, slicer in slicers.items():
            lines.append(f"let middle_{name} = (low_{name} + high_{name}) / 2")
            lines += slicer["apply"]
        lines += [f"tran 5p {DECIDE_AT_NS + CLOCK_AT_NS}n 0 20p", "let last = length(time) - 1"]
        for name, slicer in slicers.items():
            # the latch nodes carry the decision's sign before the SR latch has moved
            lines += [f"let decided = v(xs_{name}.lat_n)[last] - v(xs_{name}.lat_p)[last]",
                      "if abs(decided) < 1e-3", "let undecided = undecided + 1", "end",
                      f"if decided {'>' if slicer['sense'] > 0 else '<'} 0",
                      f"let {slicer['on_one']}_{name} = middle_{name}", "else",
                      f"let {'low' if slicer['on_one'] == 'high' else 'high'}_{name} = middle_{name}", "end"]
        lines += ["let step = step + 1", "end"]
        for name, slicer in slicers.items():
            lines += [f"let found = (low_{name} + high_{name}) / 2", f"echo {tag}found_{name} = $&found",
                      f"let margin = min(high_{name} - ({slicer['low']}), ({slicer['high']}) - low_{name})",
                      f"echo {tag}margin_{name} = $&margin"]
        lines.append(f"echo {tag}undecided = $&undecided")
        return lines

    def bisection_results(self, text, slicers, steps, name, tag=""):
        found = {}
        for slicer in slicers:
            found[slicer] = self.figure(text, f"{tag}found_{slicer}", name)
            width = slicers[slicer]["high"] - slicers[slicer]["low"]
            if self.figure(text, f"{tag}margin_{slicer}", name) < width * 2 ** -(steps - 1):
                raise MeasureError(f"{name}: the search of slicer {slicer} ended at the edge of its range")
        undecided = self.figure(text, f"{tag}undecided", name)
        if undecided:
            self.log(f"{name}: {undecided:.0f} decisions had under 1 mV on the latch at the read time")
        return found

    # even data slicer's threshold at both ends of its trim, driven by the data front end as in the lane
    def threshold(self, line_gain):
        """Bisections of the line differential at which de decides 1, one code after the other, with one decision
        a step from the operating point. de and ee are clocked together and do and eo rest in precharge, both
        data slicers take the code and the error slicers code 16, and the level code is 32. Each threshold is
        the middle of the last bracket read at the slicer inputs, in mV."""
        vdd = self.vdd
        lines = self.header("data slicer threshold at the ends of the trim, through the front end") + [
            ".option noopiter",
            "* the SST at mid, 50 ohm per side, through the pads and the channel's DC resistance",
            f"vlp lp 0 {vdd / 2}", f"vln ln 0 {vdd / 2}", "rlp lp txd_p 50", "rln ln txd_n 50",
            f"rch_p txd_p rxd_p {CHANNEL_DC_OHM}", f"rch_n txd_n rxd_n {CHANNEL_DC_OHM}"]
        lines += [f"xpad_{pin} {pin} vdd vss pad_esd" for pin in ("txd_p", "txd_n", "rxd_p", "rxd_n")]
        lines += [f"xw_{pin} {pin} vss cparasitic c=7.5f" for pin in ("rxd_p", "rxd_n")]
        lines += ["* trim code of both data slicers, one register bit a net"]
        for k in range(5):
            lines += [f"vset_code{k} set_code{k} 0 0", f"xset_code{k} code{k} set_code{k} vdd vss sg13g2_buf_1"]
        lines += ["* de and ee clocked together from rest, do and eo held in precharge",
                  f"vck ck_src 0 pulse(0 {vdd} {CLOCK_AT_NS}n 40p 40p 1n 2n)",
                  "xck_de ck_de ck_src vdd vss sg13g2_buf_4", "xck_ee ck_ee ck_src vdd vss sg13g2_buf_4",
                  "xw_ck_de ck_de vss cparasitic c=9f", "xw_ck_ee ck_ee vss cparasitic c=9f"]
        codes = " ".join(f"code{k}" for k in range(5))
        lines += self.receiver_lines("ck_de lo ck_ee lo", [], f"{codes} {codes} {ties(code_bits(16, 5) * 2)}")

        # search each code over its window, converted to the line by the front end's gain
        windows = {0: (-TRIM_WINDOW_MV, 0.0), TRIMS - 1: (0.0, TRIM_WINDOW_MV)}
        lines += [".control", "set num_threads=1",
                  "save v(xdata.xsde.lat_p) v(xdata.xsde.lat_n) v(xdata.dp) v(xdata.dn)"]
        lines += [f"let {name} = 0" for name in ("undecided", "low", "high", "low_mv", "high_mv", "step")]
        for code in TRIM_ENDS:
            low, high = (edge / line_gain * 1e-3 for edge in windows[code])
            lines += [f"alter vset_code{k} dc = {bit * vdd}" for k, bit in enumerate(code_bits(code, 5))]
            lines += [f"let low = {low:.6f}", f"let high = {high:.6f}", "let low_mv = 0", "let high_mv = 0",
                      "let step = 0", f"while step < {TRIM_STEPS}", "let middle = (low + high) / 2",
                      f"let plus = {vdd / 2} + middle / 2", f"let minus = {vdd / 2} - middle / 2",
                      "alter vlp dc = $&plus", "alter vln dc = $&minus",
                      f"tran 5p {DECIDE_AT_NS + CLOCK_AT_NS}n 0 20p", "let last = length(time) - 1",
                      "let decided = v(xdata.xsde.lat_n)[last] - v(xdata.xsde.lat_p)[last]",
                      "let input_mv = (v(xdata.dp)[0] - v(xdata.dn)[0]) * 1000",
                      "if abs(decided) < 1e-3", "let undecided = undecided + 1", "end",
                      "if decided > 0", "let high = middle", "let high_mv = input_mv",
                      "else", "let low = middle", "let low_mv = input_mv", "end",
                      "destroy all", "let step = step + 1", "end",
                      "let found = (low_mv + high_mv) / 2", f"echo found_c{code} = $&found",
                      f"let margin = min(high - ({low:.6f}), {high:.6f} - low)", f"echo margin_c{code} = $&margin",
                      f"echo width_c{code} = {high - low:.6f}"]
        lines += ["echo undecided = $&undecided", "quit", ".endc"]
        text = self.run("threshold", lines, "threshold")
        found = {}
        for code in TRIM_ENDS:
            width = self.figure(text, f"width_c{code}", "threshold")
            if self.figure(text, f"margin_c{code}", "threshold") < width * 2 ** -(TRIM_STEPS - 1):
                raise MeasureError(f"threshold: the search at code {code} ended at the edge of its window")
            found[code] = self.figure(text, f"found_c{code}", "threshold")
        undecided = self.figure(text, "undecided", "threshold")
        if undecided:
            self.log(f"threshold: {undecided:.0f} decisions had under 1 mV on the latch at the read time")
        return found

    # effective sampling instant, and the threshold pair's gain at one level code
    def decision_lag(self, cm, source_ohm, source_ff):
        """Slicers driven from sources through the front end's output resistance and capacitance. Each lag
        slicer's own threshold at code 16 is found first, then a small step across it is timed around the clock
        edge. The level slicer's threshold at the same code gives the threshold pair's gain."""
        slicers = {}
        for name in ("rise", "fall"):
            slicers[name] = {"trim": LAG_TRIM, "threshold": ("ref", "ref"), "step": True,
                             "low": -LAG_RANGE_V, "high": LAG_RANGE_V}
        slicers["level"] = {"trim": LAG_TRIM, "threshold": ("lv_p", "lv_n"), "low": 0.0, "high": 0.6}
        for name, slicer in slicers.items():
            slicer |= {"sense": 1, "on_one": "high",
                       "apply": [f"let plus = {cm} + middle_{name} / 2", f"let minus = {cm} - middle_{name} / 2"]}
            if slicer.get("step"):
                slicer["apply"] += [f"alter @vip_{name}[pwl] = [ 0 $&plus 1e-9 $&plus ]",
                                    f"alter @vin_{name}[pwl] = [ 0 $&minus 1e-9 $&minus ]"]
            else:
                slicer["apply"] += [f"alter vip_{name} dc = $&plus", f"alter vin_{name} dc = $&minus"]

        # a step before the sampling instant decides for its final level
        timed = {}
        for name, sign in (("rise", 1), ("fall", -1)):
            apply = [f"let edge_start = (middle_{name} - 0.01) * 1e-9", f"let edge_end = (middle_{name} + 0.01) * 1e-9"]
            for pin, factor in (("ip", 0.5), ("in", -0.5)):
                apply += [f"let before = {cm} + {factor} * (centre_{name} - {sign * LAG_STEP_V / 2})",
                          f"let after = {cm} + {factor} * (centre_{name} + {sign * LAG_STEP_V / 2})",
                          f"alter @v{pin}_{name}[pwl] = [ 0 $&before $&edge_start $&before $&edge_end $&after ]"]
            timed[name] = {"sense": sign, "on_one": "low", "low": CLOCK_AT_NS - 0.1, "high": CLOCK_AT_NS + 0.4,
                           "apply": apply}
        lines = self.slicer_lines("slicer thresholds at code 16, then the sampling lag by bisection on the time of a "
                                  "step", slicers, cm, source_ohm, source_ff)
        lines += [".control", "set num_threads=1",
                  "save " + " ".join(f"v(xs_{name}.lat_p) v(xs_{name}.lat_n)" for name in slicers) + " " +
                  " ".join(f"v(sp_{name}) v(sn_{name}) v(ck_{name})" for name in timed) + " v(lv_p) v(lv_n)"]
        lines += [f"let centre_{name} = 0" for name in timed]
        lines += self.bisection(slicers, THRESHOLD_STEPS, "dc_")
        lines += [f"let centre_{name} = (low_{name} + high_{name}) / 2" for name in timed]
        lines += self.bisection(timed, LAG_STEPS)

        # time the input crossing and the clock edge of the last step
        for name in timed:
            lines += [f"let input_{name} = v(sp_{name}) - v(sn_{name}) - centre_{name}",
                      f"let crossed_{name} = -1", f"let clocked_{name} = -1",
                      f"meas tran crossed_{name} when input_{name}=0 cross=1",
                      f"meas tran clocked_{name} when v(ck_{name})={self.vdd / 2} rise=1",
                      f"echo crossed_{name} = $&crossed_{name}", f"echo clocked_{name} = $&clocked_{name}"]
        lines += ["op", "let level = v(lv_p) - v(lv_n)", "echo level_v = $&level", "quit", ".endc"]
        text = self.run("decision_lag", lines, "lag")
        found = self.bisection_results(text, slicers, THRESHOLD_STEPS, "decision_lag", "dc_")
        self.bisection_results(text, timed, LAG_STEPS, "decision_lag")
        result = {"centre_v": (found["rise"] + found["fall"]) / 2, "level": found["level"],
                  "level_v": self.figure(text, "level_v", "decision_lag")}
        for name in timed:
            crossed = self.figure(text, f"crossed_{name}", "decision_lag")
            clocked = self.figure(text, f"clocked_{name}", "decision_lag")
            if crossed <= 0 or clocked <= 0:
                raise MeasureError(f"decision_lag: the last {name} step was not timed")
            result[name] = (crossed - clocked) * 1e12
        return result

    # interpolator phase at 1 GHz against code, small signal
    def pi_phase(self):
        vdd = self.vdd
        pins = [f"w{k}" for k in range(16)] + ["sign_i", "sign_q"]
        lines = self.header("interpolator phase against code at 1 GHz")
        lines.append("* static code levels straight from sources: a buffer's output is the same level at DC and AC")
        lines += [f"vset_{pin} {pin} 0 {vdd}" for pin in pins]
        lines += [
            "* Off units leave their pair's sources on leakage; 100 Mohm from every node to ground, under",
            "* 10 nA, steadies their operating points.",
            ".option rshunt=1e8",
            "* the clock line: 50 ohm per side at the driver's mid level",
            f"vlp lp 0 dc {vdd / 2} ac 0.5", f"vln ln 0 dc {vdd / 2} ac 0.5 180",
            "rlp lp rxc_p 50", "rln ln rxc_n 50",
            "xpad_rxc_p rxc_p vdd vss pad_esd", "xpad_rxc_n rxc_n vdd vss pad_esd",
            "xw_rxc_p rxc_p vss cparasitic c=7.5f", "xw_rxc_n rxc_n vss cparasitic c=7.5f",
            "iiref vdd iref 50u",
            "xbias iref hi ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vdd vss bias"]
        lines += [f"xw_{net} {net} vss cparasitic c=15f" for net in ("ib_fe_c", "ib_pp", "ib_pib", "ib_pi", "ib_pob")]
        lines += [
            "* the clock path of top/rx.spice up to the output buffer, parked so its outputs rest",
            "xfe rxc_p rxc_n hi ib_fe_c cp cn vdd vss rx_front_end",
            "xpp cp cn ib_pp i_p i_n q_p q_n vdd vss rx_polyphase",
            "xpib i_p i_n q_p q_n ib_pib ai_p ai_n aq_p aq_n vdd vss pi_input_buffer",
            "xpi ai_p ai_n aq_p aq_n " + " ".join(pins) + " ib_pi pi_p pi_n vdd vss pi_core",
            "xpob pi_p pi_n hi ib_pob clk_pi clk_pi_b vdd vss pi_output_buffer",
            "xw_cp cp vss cparasitic c=6f", "xw_cn cn vss cparasitic c=6f"]
        lines += [f"xw_{net} {net} vss cparasitic c=3f" for net in ("i_p", "i_n", "q_p", "q_n", "ai_p", "ai_n", "aq_p",
                                                                     "aq_n", "pi_p", "pi_n", "clk_pi", "clk_pi_b")]
        lines.append(f".nodeset v(xpob.c_p)=0 v(xpob.c_n)={vdd}")

        # find one operating point by gmin stepping, skipping the direct Newton attempt that fails
        start = lines + [".option noopiter", ".control", "set num_threads=1", "op", "print all", "quit", ".endc"]
        text = self.run("pi_phase_op", start, "pi")
        voltages = {name: value for name, value in re.findall(r"^(\S+) = (\S+)$", text, re.M)
                    if "#" not in name and name not in pins and not name.startswith(PI_UNGUESSED)}
        if "pi_p" not in voltages:
            raise MeasureError("pi_phase_op printed no operating point")

        # Start each quadrant's codes from that point with the quadrant's sign levels, so that every operating
        # point converges directly (about 20 Newton iterations against 450 by gmin stepping). The phases agree
        # with those by gmin stepping within 0.002 ps at every code at tt.
        text = ""
        for first, last in ((0, PI_QUADRANT), (PI_QUADRANT, MEASURED_CODES)):
            _, sign_i, sign_q = pi_bits(first)
            guess = voltages | {"xpi.sign_i_t": sign_i * vdd, "xpi.sign_i_b": (1 - sign_i) * vdd,
                                "xpi.sign_q_t": sign_q * vdd, "xpi.sign_q_b": (1 - sign_q) * vdd}
            items = [f"v({name})={value}" for name, value in guess.items()]
            deck = lines + [".nodeset " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6)]
            deck += [".control", "set num_threads=1"]
            for code in range(first, last):
                weights, sign_i, sign_q = pi_bits(code)
                deck += [f"alter vset_{pin} dc = {bit * vdd}" for pin, bit in zip(pins, weights + [sign_i, sign_q])]
                deck += ["ac lin 1 1e9 1e9", "let output = v(pi_p) - v(pi_n)",
                         "let re = real(output)", "let im = imag(output)",
                         f"echo pi_re_{code} = $&re", f"echo pi_im_{code} = $&im", "destroy all"]
            deck += ["quit", ".endc"]
            text += self.run(f"pi_phase_{first}", deck, "pi")
        phases = []
        for code in range(MEASURED_CODES):
            phases.append(math.atan2(self.figure(text, f"pi_im_{code}", "pi_phase"),
                                     self.figure(text, f"pi_re_{code}", "pi_phase")))
        # a delay is a phase lag; each step is unwrapped into (-half period, half period]
        delays = [0.0]
        for code in range(1, MEASURED_CODES):
            lag = (phases[code - 1] - phases[code]) / (2 * math.pi) * PERIOD_PS
            delays.append(delays[-1] + (lag + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2)
        # Codes 32 to 63 swap both signs of codes 0 to 31, which inverts the output: the same phase plus
        # half a period. A run of all 64 codes at tt agreed within 0.001 ps.
        half = delays[CODES // 2]
        delays += [delays[code] + half for code in range(1, CODES // 2 + 1)]
        return delays

    # bias settling from bias_en with both drivers leaving park at their steady levels
    def bias_settle(self):
        vdd = self.vdd
        enable = BIAS_ENABLE_NS
        lines = self.header("bias settling at wake step 0") + [
            f"vben ben_src 0 pwl(0 0 {enable}n 0 {enable + 0.04}n {vdd})", "xben bias_en ben_src vdd vss sg13g2_buf_1",
            f"vpark park_src 0 pwl(0 {vdd} {enable}n {vdd} {enable + 0.04}n 0)",
            "xpark park park_src vdd vss sg13g2_buf_1",
            "* data lane at its steady zero, clock lane at its steady clock-low level",
            "xsstd lo hi park lo txd_p txd_n vdd vss tx_sst",
            "xsstc lo hi park lo txc_p txc_n vdd vss tx_sst"]
        lines += self.line_lines()
        lines += ["iiref vdd iref 50u",
                  "xbias iref bias_en ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vdd vss bias"]
        lines += [f"xw_{net} {net} vss cparasitic c=15f" for net in BIAS_LINES]
        lines += [
            "* both front ends and the interpolator cells, the output buffer parked as at wake step 0",
            "xfe_d rxd_p rxd_n bias_en ib_fe_d dp dn vdd vss rx_front_end",
            "xw_dp dp vss cparasitic c=9f", "xw_dn dn vss cparasitic c=9f",
            "xfe_c rxc_p rxc_n bias_en ib_fe_c cp cn vdd vss rx_front_end",
            "xpp cp cn ib_pp i_p i_n q_p q_n vdd vss rx_polyphase",
            "xpib i_p i_n q_p q_n ib_pib ai_p ai_n aq_p aq_n vdd vss pi_input_buffer",
            "xpi ai_p ai_n aq_p aq_n " + ties(pi_bits(0)[0] + [1, 1]) + " ib_pi pi_p pi_n vdd vss pi_core",
            "xpob pi_p pi_n hi ib_pob clk_pi clk_pi_b vdd vss pi_output_buffer",
            "xw_cp cp vss cparasitic c=6f", "xw_cn cn vss cparasitic c=6f"]
        lines += [f"xw_{net} {net} vss cparasitic c=3f" for net in ("i_p", "i_n", "q_p", "q_n", "ai_p", "ai_n", "aq_p",
                                                                     "aq_n", "pi_p", "pi_n", "clk_pi", "clk_pi_b")]
        lines.append(f".nodeset v(xpob.c_p)=0 v(xpob.c_n)={vdd}")
        watched = {"fe_data_cm": "(v(dp) + v(dn)) / 2", "fe_clock_cm": "(v(cp) + v(cn)) / 2",
                   "pp_bias": "v(ib_pp)", "pib_bias": "v(ib_pib)", "pi_bias": "v(ib_pi)", "pob_bias": "v(ib_pob)",
                   "pib_tail": "v(xpib.tailgate)", "pi_cm": "(v(pi_p) + v(pi_n)) / 2"}
        lines += [".control", "set num_threads=1",
                  "* final values with bias on and the drivers out of park",
                  f"alter @vben[pwl] = [ 0 {vdd} 1 {vdd} ]", "alter @vpark[pwl] = [ 0 0 1 0 ]", "op"]
        for name, expression in watched.items():
            lines += [f"let final = {expression}", f"echo final_{name} = $&final"]
        lines += [f"alter @vben[pwl] = [ 0 0 {enable}e-9 0 {enable + 0.04}e-9 {vdd} ]",
                  f"alter @vpark[pwl] = [ 0 {vdd} {enable}e-9 {vdd} {enable + 0.04}e-9 0 ]",
                  "save v(bias_en) v(dp) v(dn) v(cp) v(cn) v(ib_pp) v(ib_pib) v(ib_pi) v(ib_pob) v(xpib.tailgate) "
                  "v(pi_p) v(pi_n)",
                  f"tran 0.1n {BIAS_RUN_NS}n 0 1n",
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
        lines += [f"let {name} = {expression}" for name, expression in watched.items()]
        lines += ["wrdata bias_settle.txt v(bias_en) " + " ".join(watched), "echo bias_done = 1", "quit", ".endc"]
        text = self.run("bias_settle", lines, "bias")
        self.figure(text, "bias_done", "bias_settle")
        final = {name: self.figure(text, f"final_{name}", "bias_settle") for name in watched}
        columns = read_table(self.folder / "bias_settle.txt")
        times = columns["time"]
        start = crossings(times, columns["v(bias_en)"], vdd / 2, rising=True)
        if len(start) != 1:
            raise MeasureError("bias_en did not rise once in the settling run")
        settle = {}
        for name in watched:
            band = BIAS_BAND * abs(final[name])
            outside = [t for t, v in zip(times, columns[name]) if abs(v - final[name]) > band]
            if outside and outside[-1] >= times[-1]:
                raise MeasureError(f"bias_settle: {name} is still outside 2 % of its final value at the end")
            settle[name] = max(0.0, (outside[-1] - start[0]) * 1e9) if outside else 0.0
        return settle


def numbers(values, digits):
    return " ".join(f"{value:.{digits}f}" for value in values)


def measure(folder, vdd, corner, out=None, note=None):
    """Run every block measurement at the corner whose models and cells signoff names in SIGNOFF_HEADER and
    SIGNOFF_NETLIST, with decks in folder, and write the parameter file (out, else folder/params.txt).
    Every figure comes from operating points, .ac, .noise and short transients from an operating point.
    Return the file's path; raise MeasureError when a run or a measure fails."""
    bench = Measure(folder, vdd, corner)
    out = Path(out) if out else bench.folder / "params.txt"
    bench.log(f"corner {corner} at {vdd} V in {bench.folder}")

    # run the long clocked pulse beside the other decks, two ngspice runs at most
    clocked = {}

    def clocked_job():
        try:
            clocked["result"] = bench.pulse_clocked()
        except MeasureError as error:
            clocked["error"] = error

    worker = threading.Thread(target=clocked_job)
    worker.start()
    try:
        front = bench.frontend()
        source_ohm = front["zout_10m"]
        source_ff = 1e15 / (2 * math.pi * 20e9 * front["zout_20g"])
        bench.log(f"front end: output common mode {front['fe_cm_v']:.4f} V, gain {front['gain_10m']:.3f} at 10 MHz "
                  f"and {front['gain_1g']:.3f} at 1 GHz, output {source_ohm:.0f} ohm and {source_ff:.1f} fF a side")
        tail = bench.pulse_tail()
        level = bench.level_curve(front["fe_cm_v"])
        ends = bench.threshold(front["gain_line_10m"])
        lags = bench.decision_lag(front["fe_cm_v"], source_ohm, source_ff)
        delays = bench.pi_phase()
        settle = bench.bias_settle()
        offset = bench.data_offset()
    finally:
        worker.join()
    if "error" in clocked:
        raise clocked["error"]
    lag_ps = (lags["rise"] + lags["fall"]) / 2

    # clean pulse from the unclocked slicers, timed by the clocked run; baseline and kick from the clocked run
    pulsed = bench.clocked_figures(*clocked["result"], tail, lag_ps)
    pulse = pulsed["pulse"]
    main = max(range(PULSE_SAMPLES), key=lambda i: pulse[i])
    kick = pulsed["kick"]
    deepest = min(range(KICK_SAMPLES), key=lambda i: kick[i])
    edges = pulsed["edges"]
    baseline = pulsed["baseline"]
    mean = sum(baseline) / PERIOD_PS

    # estimate the baseline without the zero decisions' kicks, taken as half a kick of the other sign on
    # each pair's edge
    other = (edges["do"] - edges["de"]) % PERIOD_PS
    def kick_at(since):
        return kick[int(since)] if 0 <= since < KICK_SAMPLES else 0.0
    quiet = [value + kick_at(i) / 2 + kick_at((i - other) % PERIOD_PS) / 2 for i, value in enumerate(baseline)]

    # take the trim curve as a straight line between its ends, because the trim's capacitance
    # difference is linear in its code
    first, last = ends[0], ends[TRIMS - 1]
    thresholds = [first + (last - first) * code / (TRIMS - 1) for code in range(TRIMS)]

    # level referred to the slicer input by the threshold pair's gain at one code
    gain = (lags["level"] - lags["centre_v"]) / lags["level_v"]
    levels = [gain * value * 1e3 for value in level]

    # data offset against code from the bits' superposition, from its value at the zero-offset code
    superposed = offset["superposed"]
    data_offset = [value - superposed[OFFSET_ZERO] for value in superposed]
    offset_steps = [b - a for a, b in zip(data_offset, data_offset[1:])]
    offset_mean = (data_offset[-1] - data_offset[0]) / (OFFSET_CODES - 1)

    steps = [b - a for a, b in zip(delays, delays[1:])]
    inl_deg = max(abs(delays[code] - code * PERIOD_PS / CODES) for code in range(CODES)) * 360 / PERIOD_PS
    noise_mv = front["noise_v"] * 1e3
    settle_ns = max(settle.values())

    lines = [f"# block measurements at {corner} on the schematic, written by benches/measure.py"]
    if note:
        lines.append(f"# {note}")
    lines += ["source measured", f"corner {corner}", f"vdd_v {vdd:g}", f"ui_ps {UI_PS}", "pulse_dt_ps 1",
              f"pulse_mv {numbers(pulse, 4)}", f"baseline_mv {numbers(baseline, 4)}", f"kick_mv {numbers(kick, 4)}",
              "clock_edge_ps " + numbers([edges[name] for name in SLICERS], 2),
              f"decision_lag_ps {lag_ps:.2f}", f"pi_phase_ps {numbers(delays[:CODES], 3)}",
              f"threshold_mv {numbers(thresholds, 4)}", f"level_mv {numbers(levels, 4)}",
              f"noise_mv_rms {noise_mv:.4f}", f"bias_settle_ns {settle_ns:.2f}",
              f"data_offset_ps {numbers(data_offset, 2)}"]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")

    log = bench.log
    log(f"pulse: main cursor {pulse[main]:.1f} mV at {main} ps, pre {pulse[main - UI_PS]:.1f} mV, "
        f"post {pulse[main + UI_PS]:.1f} mV, next {pulse[main + 2 * UI_PS]:.1f} mV")
    log(f"pulse: the clocked run lags the run at rest by {pulsed['shift_ps']:.1f} ps; moved by that, the clean pulse is "
        f"{pulsed['residual_mv']:.2f} mV at most from the clocked run before the kick edge, "
        f"{pulsed['clocked_peak_mv'] - pulse[main]:+.1f} mV at the peak and {pulsed['after_mv']:.2f} mV at most after the kick")
    flips = ", ".join(f"{name} {int(before)} to {int(after)}" for name, (before, after) in pulsed["decisions"].items())
    log(f"kick: from the {pulsed['pair']} edge at {pulsed['kick_edge_ps']:.1f} ps after the select edge ({flips}), "
        f"{kick[deepest]:.1f} mV at {deepest} ps, {kick[int(lag_ps)]:.1f} mV at the decision lag, {kick[0]:.2f} mV at the "
        f"edge and {kick[-1]:.2f} mV at {KICK_SAMPLES - 1} ps, largest {max(kick):.1f} mV")
    log(f"baseline: from the de edge, mean {mean:.1f} mV, ripple {max(baseline) - min(baseline):.1f} mV peak to peak, "
        f"{pulsed['repeat_mv']:.1f} mV at most from the period before (mean {pulsed['mean_shift_mv']:+.2f} mV); without "
        f"the zero decisions' kicks (estimate) mean {sum(quiet) / PERIOD_PS:.1f} mV, ripple {max(quiet) - min(quiet):.1f} mV")
    log(f"clock edges at data offset code {OFFSET_ZERO}: " + ", ".join(f"{name} {edges[name]:.1f} ps (moved {pulsed['moved'][name]:+.1f} ps in the "
                                      f"last period)" for name in SLICERS))
    log(f"decision lag: {lag_ps:.1f} ps (rising step {lags['rise']:.1f}, falling step {lags['fall']:.1f})")
    log(f"interpolator: codes 0 to 32 measured, {delays[CODES // 2]:.2f} ps at code 32 (half a period is 500); "
        f"{delays[CODES - 1]:.1f} ps at code 63, {delays[CODES]:.1f} ps at code 64, largest step "
        f"{max(steps):.1f} ps, smallest {min(steps):.1f} ps, INL {inl_deg:.1f} degrees")
    if not 950 < delays[CODES] < 1050 or min(steps) <= 0:
        log("interpolator: WARNING the phase does not rise by about 1000 ps over 64 codes in single steps")
    log(f"trim: {thresholds[0]:.1f} mV at code 0 and {thresholds[31]:.1f} mV at 31 through the front end, "
        f"{(last - first) / (TRIMS - 1):.2f} mV a code; {thresholds[16]:.1f} mV at 16 on that line, "
        f"{lags['centre_v'] * 1e3:.1f} mV on the slicers driven from sources")
    log(f"level: full scale {levels[-1]:.1f} mV, {levels[1]:.2f} mV at code 1, threshold pair gain {gain:.3f} "
        f"at code {LEVEL_CODE}")
    measured = offset["measured"]
    log("data offset, ck_de from clk_pi as run: " + ", ".join(f"code {code} {measured[code]:.2f} ps"
                                                             for code in OFFSET_SEQUENCE))
    log(f"data offset: {data_offset[0]:.1f} ps at code 0 and {data_offset[-1]:.1f} ps at {OFFSET_CODES - 1} from code "
        f"{OFFSET_ZERO}, where ck_de is {measured[OFFSET_ZERO]:.2f} ps from clk_pi; steps from {min(offset_steps):.2f} to "
        f"{max(offset_steps):.2f} ps ({min(offset_steps) / offset_mean:.2f} to {max(offset_steps) / offset_mean:.2f} of "
        f"the mean {offset_mean:.2f} ps), {'monotonic' if min(offset_steps) > 0 else 'NOT monotonic'}; superposed less "
        f"run: " + ", ".join(f"code {code} {error:+.2f} ps" for code, error in offset["errors"].items()))
    log(f"noise: {noise_mv:.3f} mV rms at the slicer inputs, {NOISE_START:g} to {NOISE_STOP:g} Hz")
    log("bias settle: " + ", ".join(f"{name} {value:.1f} ns" for name, value in settle.items()))
    for block, seconds in bench.cpu.items():
        log(f"cpu {block}: {seconds:.1f} s")
    log(f"cpu total: {sum(bench.cpu.values()):.1f} s")
    log(f"wrote {out}")
    figures = {"main_cursor_mv": pulse[main], "main_cursor_ps": main, "pre_cursor_mv": pulse[main - UI_PS],
               "post_cursor_mv": pulse[main + UI_PS], "kick_mv": kick[deepest], "kick_ps": deepest,
               "baseline_ripple_mv": max(baseline) - min(baseline), "clock_edge_de_ps": edges["de"],
               "decision_lag_ps": lag_ps, "pi_max_step_ps": max(steps), "pi_inl_deg": inl_deg,
               "trim_code0_mv": thresholds[0], "trim_code31_mv": thresholds[31],
               "trim_span_mv": min(thresholds[31] - thresholds[16], thresholds[16] - thresholds[0]),
               "level_full_scale_mv": levels[-1], "noise_mv_rms": noise_mv, "bias_settle_ns": settle_ns,
               "data_offset_0_ps": data_offset[0], "data_offset_127_ps": data_offset[-1],
               "data_offset_min_step_ps": min(offset_steps), "data_offset_max_step_ps": max(offset_steps),
               "data_offset_superposition_ps": max(abs(error) for error in offset["errors"].values()),
               "cpu_s": sum(bench.cpu.values())}
    for name, value in figures.items():
        print(f"{name} = {value:.3f}", flush=True)
    return out


def write_parameters(folder, vdd, corner, out=None, note=None):
    """The call for other benches: decks in FOLDER/measure, the file at out or FOLDER/model.params."""
    folder = Path(folder)
    return measure(folder / "measure", vdd, corner, out or folder / "model.params", note)


def main():
    parser = argparse.ArgumentParser(description="Block measurements for the link model at the signoff corner")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--note", help="a comment line for the file's head")
    arguments = parser.parse_args()
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print("measure: not run by signoff: " + ", ".join(missing) + " unset", file=sys.stderr)
        sys.exit(1)
    try:
        measure(Path(os.environ["SIGNOFF_DIR"]) / "measure", float(os.environ["SIGNOFF_VDD"]),
                os.environ["SIGNOFF_CORNER"], arguments.out, arguments.note)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
