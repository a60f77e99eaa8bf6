#!/usr/bin/env python3
# Lane and model benches

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import measure
from measure import code_bits, pi_bits

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "build" / "bin" / "lane_tools"
MODEL = ROOT / "build" / "bin" / "lastrack_model"
UI = 500e-12
WORD = 4e-9
STEP = 20e-12

# bench timing: reset release, first ck250 edge, its latency to the slicers, bits before the compared ones
RESET_FALL = 0.9e-9
FIRST_WORD = 1.7e-9
TX_LATENCY = 6.0e-9
SETTLED = 12e-9
PREAMBLE_BITS = 8
COMPARED_BITS = 128
ALIGN_WINDOW = 8
LAG_SPAN = 3e-9
DESERIALISER_LATENCY = 12e-9
START = FIRST_WORD + TX_LATENCY - LAG_SPAN / 2
CAPTURE_MARGIN = 0.8e-9
MODEL_SEED = 1

# register outputs through about a kit flop's output resistance, and the logic's pins from the kit's Liberty
# (sg13g2_dfrbp_1 D and CLK, sg13g2_buf_4 A)
SOURCE_OHMS = 2000
DATA_EDGE = 80e-12
CLOCK_TO_Q = 150e-12
FLOP_D_FF = 1.55
FLOP_CLOCK_FF = 2.80
CLOCK_ROOT_FF = 3.70

SUPPLIES = ["clk", "ser", "sst", "fe", "sl", "pp", "pi", "tree", "des", "bias"]
OUTPUTS = [f"{lane}{k}" for k in range(4) for lane in ("de", "do")]
SLICERS = ["de", "do", "ee", "eo"]


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


def prbs7(count):
    """PRBS7 as model/prbs.cpp makes it, x^7 + x^6 + 1 from all ones."""
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        fail("not run by signoff: " + ", ".join(missing) + " unset")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def figures(text, names, source):
    values = dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.M))
    missing = [name for name in names if name not in values]
    if missing:
        fail(f"{source} printed no " + ", ".join(missing))
    return values


def command(arguments, source):
    print(f"lane: running {source}", flush=True)
    done = subprocess.run([str(part) for part in arguments], capture_output=True, text=True)
    for line in done.stdout.splitlines():
        if not re.match(r"^\w+ = ", line):
            print(line, flush=True)
    if done.returncode != 0:
        fail(f"{source} failed (exit {done.returncode}): {done.stderr.strip()[-2000:]}")
    return done.stdout


def ngspice(folder, name, lines):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines + [".end", ""]))
    print(f"lane: running {name}", flush=True)
    # time the simulator alone, its user plus system CPU
    before = os.times()
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|no such vector|"
                        r"Unable to open|Too (few|many) parameters|could not find|failed!|singular matrix|not available|"
                        r"non-existent", line)]
    if done.returncode != 0 or bad:
        fail(f"ngspice failed in {name}: {bad[:3] or 'exit ' + str(done.returncode)}; see {log}")
    print(f"lane: {name} took {cpu / 60:.1f} CPU minutes", flush=True)
    return text, cpu


def tool(*arguments):
    done = subprocess.run([str(TOOLS), *map(str, arguments)], capture_output=True, text=True)
    if done.returncode != 0:
        fail(done.stderr.strip())
    return dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))


class Lane:
    """The whole lane on transistors at fixed codes, from an operating point."""

    def __init__(self, folder, vdd, name="lane"):
        self.folder = folder
        self.vdd = vdd
        self.name = name
        self.words = math.ceil((PREAMBLE_BITS + COMPARED_BITS) / 8) + 2
        self.end = FIRST_WORD + TX_LATENCY + (PREAMBLE_BITS + COMPARED_BITS) * UI + DESERIALISER_LATENCY

    def controls(self, values):
        """Static controls, each a register output at rest: a DC level through its source resistance."""
        lines = []
        for name, bit in values.items():
            lines.append(f"vset_{name} set_{name} 0 {bit * self.vdd}")
            lines.append(f"rset_{name} set_{name} {name} {SOURCE_OHMS}")
        return lines

    def stimulus(self, bits):
        """TX gearbox outputs on ck250 rising, as PWL sources with real edges through the register's resistance."""
        lines = []
        for lane in range(8):
            name = f"{'o' if lane % 2 else 'e'}{lane // 2}"
            held = bits[lane]
            points = [f"0 {held * self.vdd}"]
            for word in range(1, self.words):
                bit = bits[8 * word + 2 * (lane // 2) + lane % 2]
                if bit == held:
                    continue
                change = FIRST_WORD + word * WORD + CLOCK_TO_Q
                points.append(f"{change:.4g} {held * self.vdd} {change + DATA_EDGE:.4g} {bit * self.vdd}")
                held = bit
            lines.append(f"vgear_{name} gear_{name} 0 pwl(" + " ".join(points) + ")")
            lines.append(f"rgear_{name} gear_{name} {name} {SOURCE_OHMS}")
        return lines

    def pins(self):
        """Nodes held during the operating point and released at time zero."""
        vdd = self.vdd
        # Break the two self-biased converters' symmetric solutions, which the op cannot reach at ss_cold.
        pins = {"xlane.xtx.xckin.x2p": 0, "xlane.xtx.xckin.x2n": vdd, "xlane.xtx.xckin.x3p": vdd, "xlane.xtx.xckin.x3n": 0,
                "xlane.xrx.xclock.xpob.c_p": 0, "xlane.xrx.xclock.xpob.c_n": vdd}
        # Hold the lines at their mean, so the clock path's AC couplings start as the running clock leaves them.
        for line in ("txd_p", "txd_n", "xlane.txc_p", "xlane.txc_n", "rxd_p", "rxd_n", "rxc_p", "rxc_n"):
            pins[line] = vdd / 2
        items = [f"v({node})={value:g}" for node, value in pins.items()]
        return [".ic " + " ".join(items[k:k + 7]) for k in range(0, len(items), 7)]

    def deck(self, codes, bits, analysis):
        weights, sign_i, sign_q = pi_bits(codes["pi_code"])
        controls = {"fwd_en": 1, "sst_park": 0, "sst_mid": 0, "bias_en": 1, "rxck_en": 1, "pi_park": 0,
                    "sign_i": sign_i, "sign_q": sign_q} | {f"w{k}": bit for k, bit in enumerate(weights)}
        for slicer in SLICERS:
            controls |= {f"t{slicer}{k}": bit for k, bit in enumerate(code_bits(codes[f"trim_{slicer}"], 5))}
        controls |= {f"l{k}": bit for k, bit in enumerate(code_bits(codes["level_code"], 6))}
        controls |= {f"offd{k}": bit for k, bit in enumerate(code_bits(codes["offset_de"], 7))}
        controls |= {f"offo{k}": bit for k, bit in enumerate(code_bits(codes["offset_do"], 7))}
        supplies = [f"vsup_{group} vdd vdd_{group} 0" for group in SUPPLIES]
        lines = [f"* lane {self.name}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                 f".include {ROOT}/top/tx.spice", f".include {ROOT}/top/rx.spice", f".include {ROOT}/top/lane.spice",
                 f"vdd vdd 0 {self.vdd}", "vss vss 0 0"]
        lines += supplies + self.controls(controls) + self.stimulus(bits)
        lines += [
            f"vrst set_rst 0 pwl(0 {self.vdd} {RESET_FALL} {self.vdd} {RESET_FALL + DATA_EDGE} 0)",
            f"rrst set_rst rst {SOURCE_OHMS}",
            # Start the bench clock at its mean, as the lines, so tx_clock_input's AC coupling starts settled.
            "vckp ckp_src 0 pwl(0 0.6 0.2167n 0.6 0.25n 0.75 0.6833n 0.75 0.75n 0.45 1.1833n 0.45 1.25n 0.75) r=0.25n",
            "vckn ckn_src 0 pwl(0 0.6 0.2167n 0.6 0.25n 0.45 0.6833n 0.45 0.75n 0.75 1.1833n 0.75 1.25n 0.45) r=0.25n",
            "rckp ckp_src ckref_p 50", "rckn ckn_src ckref_n 50",
            "iiref vdd iref 50u"]

        # logic's pins: flop D inputs, the gearbox's clock pins and the port clock's root buffer
        lines += [f"xpin_{out} {out} vss cparasitic c={FLOP_D_FF}f" for lane in SLICERS for out in
                  [f"{lane}{k}" for k in range(4)]]
        lines += [f"xpin_ck250 ck250 vss cparasitic c={8 * FLOP_CLOCK_FF:.2f}f",
                  f"xpin_ck125 ck125 vss cparasitic c={CLOCK_ROOT_FF}f"]
        lines += [
            "xlane ckref_p ckref_n rst e0 e1 e2 e3 o0 o1 o2 o3 fwd_en sst_park sst_mid ck250 ck125",
            "+ iref bias_en rxck_en pi_park w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 sign_i sign_q",
            "+ tde0 tde1 tde2 tde3 tde4 tdo0 tdo1 tdo2 tdo3 tdo4 tee0 tee1 tee2 tee3 tee4 teo0 teo1 teo2 teo3 teo4",
            "+ l0 l1 l2 l3 l4 l5 offd0 offd1 offd2 offd3 offd4 offd5 offd6",
            "+ offo0 offo1 offo2 offo3 offo4 offo5 offo6",
            "+ de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3 rclk_250 rclk_125",
            "+ txd_p txd_n rxd_p rxd_n rxc_p rxc_n",
            "+ vdd " + " ".join(f"vdd_{group}" for group in SUPPLIES) + " vss lane"]
        return lines + self.pins() + analysis

    def probes(self):
        data, clock = "xlane.xrx.xdata", "xlane.xrx"
        slicer = {"dp": f"v({data}.dp)", "dn": f"v({data}.dn)"} | {f"ck_{s}": f"v({clock}.ck_{s})" for s in SLICERS}
        deser = {"rclk_250": "v(rclk_250)"} | {out: f"v({out})" for out in OUTPUTS}
        return slicer, deser

    def run(self, codes):
        bits = prbs7(8 * self.words)
        sent = self.folder / f"{self.name}_sent.txt"
        sent.write_text("".join(map(str, bits)) + "\n")
        slicer, deser = self.probes()
        currents = [f"i(vsup_{group})" for group in SUPPLIES]
        measures = [f".meas tran i_{group} avg i(vsup_{group}) from={SETTLED:.4g} to={self.end:.4g}" for group in SUPPLIES]
        measures += [f".meas tran {side}_mean avg {slicer[side]} from={SETTLED:.4g} to={self.end:.4g}" for side in ("dp", "dn")]
        measures += [f".meas tran ck250_fall when v(ck250)={self.vdd / 2:g} fall=2"]
        # The .control block ends in quit, or batch mode would run the transient a second time for the .meas lines.
        # With the clock tree's offset lines the operating point at ss_cold found no solution by gmin, source or
        # transient stepping. Stepping from the start with 1 Gohm from every node to ground finds it at the four
        # corners. ngspice tries gmin stepping first, which fails at ff_cold before source stepping finds the point,
        # so source stepping alone takes a sixth of the iterations there and a quarter at tt.
        analysis = [".option noopiter gminsteps=0 rshunt=1e9", f".tran {STEP:.3g} {self.end:.4g}"] + measures + [
            ".control", "set num_threads=1",
            "save " + " ".join(list(slicer.values()) + list(deser.values()) + currents + ["v(ck250)"]),
            "run",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            f"wrdata {self.name}_slicer.txt " + " ".join(slicer.values()),
            f"wrdata {self.name}_deser.txt " + " ".join(deser.values()),
            "rusage all", "quit", ".endc"]
        text, cpu = ngspice(self.folder, self.name, self.deck(codes, bits, analysis))
        times = {key: float(value) for key, value in re.findall(
            r"^(Netlist loading|Subckt and Param expansion|Netlist parsing|Total analysis|Transient analysis) time"
            r"(?: \(seconds\))? = (\S+)", text, re.M)}
        if len(times) == 5:
            loading = times["Netlist loading"] + times["Subckt and Param expansion"] + times["Netlist parsing"]
            print(f"lane: {loading:.0f} s reading the deck, {times['Total analysis'] - times['Transient analysis']:.0f} s "
                  f"to the operating point, {times['Transient analysis']:.0f} s of transient", flush=True)
        result = {"sent": sent, "slicer": self.folder / f"{self.name}_slicer.txt",
                  "deser": self.folder / f"{self.name}_deser.txt", "probes": slicer, "cpu": cpu}
        for key in [f"i_{group}" for group in SUPPLIES] + ["dp_mean", "dn_mean", "ck250_fall"]:
            found = re.search(rf"^{key}\s*=\s*(\S+)", text, re.M)
            if not found:
                fail(f"{self.name}: the measure {key} did not run")
            result[key] = float(found[1])
        result["slicer_cm"] = (result["dp_mean"] + result["dn_mean"]) / 2

        # check that the serialisers capture the gearbox bits away from their changes
        change = FIRST_WORD + CLOCK_TO_Q + DATA_EDGE / 2
        margin = (result["ck250_fall"] - change) % WORD
        print(f"lane: serialisers capture {margin * 1e9:.2f} ns after the gearbox bits change", flush=True)
        if not CAPTURE_MARGIN <= margin <= WORD - CAPTURE_MARGIN:
            fail(f"ck250 falls {margin * 1e9:.2f} ns after the gearbox bits change, closer than {CAPTURE_MARGIN * 1e9:.1f} ns")
        return result


def measured_parameters(folder, vdd, corner):
    """Block measurements of the corner, written as the model's parameter file."""
    try:
        return Path(measure.write_parameters(folder, vdd, corner))
    except measure.MeasureError as error:
        fail(f"block measurements failed: {error}")


def transistor_figures(folder, vdd, codes, decision_lag_ps=None):
    """Run the lane at the codes, compare its bits and measure its eyes and energy."""
    lane = Lane(folder, vdd)
    run = lane.run(codes)
    first = PREAMBLE_BITS
    last = first + COMPARED_BITS
    bits = tool("bits", "--waves", run["deser"], "--sent", run["sent"], "--preamble", first, "--window", ALIGN_WINDOW,
                "--clock", "v(rclk_250)", "--outputs", ",".join(f"v({out})" for out in OUTPUTS),
                "--level", vdd / 2, "--start", SETTLED)
    shared = ["--waves", run["slicer"], "--sent", run["sent"], "--pos", run["probes"]["dp"], "--neg", run["probes"]["dn"],
              "--ui", UI, "--start", START, "--max-lag", LAG_SPAN, "--first", first, "--last", last]
    eye = tool("eye", *shared)
    print(f"lane: eye lag {float(eye['eye_lag_ns']):.4f} ns, centre {float(eye['eye_center_ns']):.4f} ns", flush=True)
    edges = {slicer: tool("eye-edges", *shared, "--clock", run["probes"][f"ck_{slicer}"], "--level", vdd / 2)
             for slicer in SLICERS}
    # the eye where each slicer decides, its decision lag after its clock edge
    decisions = {}
    if decision_lag_ps is not None:
        decisions = {slicer: tool("eye-edges", *shared, "--clock", run["probes"][f"ck_{slicer}"], "--level", vdd / 2,
                                  "--lag-ps", decision_lag_ps) for slicer in SLICERS}
    print(f"lane: alignment mismatches {bits['align_mismatches']} at offset {bits['align_offset']}", flush=True)
    energies = {group: vdd * run[f"i_{group}"] / 2e9 * 1e12 for group in SUPPLIES}
    return {"run": run, "bits": bits, "eye": eye, "edges": edges, "decisions": decisions, "energies": energies,
            "first": first, "last": last}


def print_transistor(codes, found):
    for name in ["pi_code", "trim_de", "trim_do", "trim_ee", "trim_eo", "level_code", "offset_de", "offset_do"]:
        print(f"lane_{name} = {codes[name]}")
    for group, energy in found["energies"].items():
        print(f"energy_{group}_pj_per_bit = {energy:.3f}")
    print(f"slicer_cm_v = {found['run']['slicer_cm']:.4f}")
    for slicer, edge in found["edges"].items():
        print(f"eye_edge_{slicer}_mv = {edge['eye_edge_height_mv']}")
        print(f"eye_edge_{slicer}_position_ui = {edge['eye_edge_position_ui']}")
    for slicer, decision in found["decisions"].items():
        print(f"eye_decision_{slicer}_mv = {decision['eye_edge_height_mv']}")
    print(f"lane_cpu_min = {found['run']['cpu'] / 60:.2f}")
    print(f"prbs7_errors = {found['bits']['prbs7_errors']}")
    print(f"prbs7_bits = {found['bits']['prbs7_bits']}")
    print(f"eye_height_mv = {found['eye']['eye_height_mv']}")
    print(f"eye_width_ui = {found['eye']['eye_width_ui']}")
    print(f"energy_pj_per_bit = {sum(found['energies'].values()):.3f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        fail("usage: lane.py model|lane")
    mode = sys.argv[1]
    folder, vdd = environment()
    corner = os.environ["SIGNOFF_CORNER"]
    print(f"lane: {mode} bench at {corner}, {vdd} V, in {folder}", flush=True)
    if not MODEL.exists():
        fail(f"{MODEL} is missing; run make model")
    if mode == "lane" and not TOOLS.exists():
        fail(f"{TOOLS} is missing; run make tools")

    # measure the blocks, then run the model at the corner
    params = measured_parameters(folder, vdd, corner)
    if mode == "model":
        # A figure that the model could not give (no wake after a failed bring-up) is left out, so its row fails
        text = command([MODEL, "all", "--params", params], "lastrack_model all")
        values = dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.M))
        for name in ["jtol_uipp", "bringup_uipp", "centre_distance_ps", "wake_words", "level_margin_codes"]:
            if name in values:
                print(f"{name} = {values[name]}")
            else:
                print(f"lane: lastrack_model all printed no {name}", flush=True)
        return

    # train the logic on the model and take the codes it settled to
    names = ["pi_code", "trim_de", "trim_do", "trim_ee", "trim_eo", "level_code", "offset_de", "offset_do"]
    text = command([MODEL, "train", "--params", params, "--seed", MODEL_SEED], "lastrack_model train")
    codes = {name: int(figures(text, names, "lastrack_model train")[name]) for name in names}
    print("lane: codes from the model: " + ", ".join(f"{name} {value}" for name, value in codes.items()), flush=True)

    # run the lane on transistors at those codes
    lag = re.search(r"^decision_lag_ps\s+(\S+)", params.read_text(), re.M)
    if not lag:
        fail(f"{params} gives no decision_lag_ps")
    found = transistor_figures(folder, vdd, codes, float(lag[1]))

    # the model's eye over the same bits
    text = command([MODEL, "eye", "--params", params, "--sent", found["run"]["sent"], "--first", found["first"],
                    "--last", found["last"], "--pi-code", codes["pi_code"], "--trim-de", codes["trim_de"],
                    "--trim-do", codes["trim_do"], "--offset-de", codes["offset_de"], "--offset-do", codes["offset_do"]],
                   "lastrack_model eye")
    model = figures(text, ["eye_height_mv", "eye_width_ui"], "lastrack_model eye")
    print_transistor(codes, found)
    print(f"model_eye_height_mv = {model['eye_height_mv']}")
    print(f"model_eye_width_ui = {model['eye_width_ui']}")
    for name, key in [("height", "eye_height_mv"), ("width", "eye_width_ui")]:
        transistor = float(found["eye"][key])
        if transistor <= 0:
            fail(f"the transistor eye's {name} is {transistor}, so the model's error is undefined")
        print(f"eye_{name}_error_pct = {abs(float(model[key]) - transistor) / transistor * 100:.2f}")


def cpu_minutes():
    """CPU of this bench and every process it waited for, user plus system."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


if __name__ == "__main__":
    main()
    print(f"lane: the {sys.argv[1]} bench took {cpu_minutes():.1f} CPU minutes in all", flush=True)
