#!/usr/bin/env python3
# Lane bench

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "build" / "bin" / "lane_tools"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
UI = 500e-12
WORD = 4e-9
PI_STEP = 15.625e-12

# bench timing: reset release, first clk_250 edge, preamble and compared words
RAMP = 1e-9
STEP = 20e-12
RESET_FALL = 3.0e-9
FIRST_WORD = 3.45e-9
PREAMBLE_WORDS = 11
COMPARED_WORDS = 16
SEARCH_WORDS = 4
MAX_LAG = 10e-9
SETTLED = 45e-9

SUPPLIES = ["clk", "ser", "sst", "fe", "sl", "pp", "pi", "tree", "des", "bias"]
OUTPUTS = [f"{lane}{k}" for k in range(4) for lane in ("de", "do")]


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        fail("not run by signoff: " + ", ".join(missing) + " unset")
    if not TOOLS.exists():
        fail(f"{TOOLS} is missing; run make tools")
    if not STDCELLS.exists():
        fail(f"the kit's standard cells are missing at {STDCELLS}")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def pi_bits(code):
    """Weights and signs of the interpolator code, as the logic's decoder sets them."""
    quadrant, step = divmod(code % 64, 16)
    on_i = 16 - step if quadrant % 2 == 0 else step
    weights = [1 if k < on_i else 0 for k in range(16)]
    sign_i = 1 if quadrant in (0, 3) else 0
    sign_q = 1 if quadrant in (0, 1) else 0
    return weights, sign_i, sign_q


def code_bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


class Bench:
    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd

    def header(self, title, ramp=False):
        supply = f"pwl(0 0 {RAMP} {self.vdd})" if ramp else f"{self.vdd}"
        return [f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                f".include {STDCELLS}", f".include {ROOT}/top/tx.spice", f".include {ROOT}/top/rx.spice",
                f".include {ROOT}/top/lane.spice", f"vdd vdd 0 {supply}", "vss vss 0 0"]

    def controls(self, values, ramp=False):
        """Static controls, each from a kit buffer as a register would drive it."""
        lines = []
        for name, bit in values.items():
            level = f"pwl(0 0 {RAMP} {bit * self.vdd})" if ramp else f"{bit * self.vdd}"
            lines.append(f"vset_{name} set_{name} 0 {level}")
            lines.append(f"xset_{name} {name} set_{name} vdd vss sg13g2_buf_1")
        return lines

    def run(self, name, lines):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text("\n".join(lines + [".end", ""]))
        print(f"lane: running {name}", flush=True)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        text = done.stdout + done.stderr
        bad = [line for line in text.splitlines()
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|no such vector|"
                            r"Unable to open|Too (few|many) parameters|could not find", line)]
        if done.returncode != 0 or bad:
            fail(f"ngspice failed in {name}: {bad[:2] or 'exit ' + str(done.returncode)}; see {log}")
        return text

    def tool(self, *arguments):
        done = subprocess.run([str(TOOLS), *map(str, arguments)], capture_output=True, text=True)
        if done.returncode != 0:
            fail(done.stderr.strip())
        return dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))

    # transistor search for the slicer trims, one decision per step at a zero line signal
    def trim_search(self):
        slicers = ["de", "do", "ee", "eo"]
        codes = {name: 0 for name in slicers}
        for bit in reversed(range(5)):
            trial = {name: codes[name] | (1 << bit) for name in slicers}
            decided = self.trim_run(f"trim_bit{bit}", trial)
            for name in slicers:
                # a one still means the threshold lies below zero, so the bit stays
                if decided[name]:
                    codes[name] = trial[name]
            print(f"lane: trim step {bit}: " + " ".join(f"{name}={codes[name]}" for name in slicers), flush=True)
        return codes

    def trim_run(self, name, trims):
        controls = {"d": 0, "d_b": 1, "park": 0, "mid": 1, "bias_en": 1}
        for slicer, code in trims.items():
            controls |= {f"t{slicer}{k}": bit for k, bit in enumerate(code_bits(code, 5))}
        controls |= {f"l{k}": 0 for k in range(6)}
        lines = self.header(f"trim search {name}") + self.controls(controls) + [
            "xsst d d_b park mid txd_p txd_n vdd vss tx_sst",
            "xpad_txd_p txd_p vdd vss pad_esd", "xpad_txd_n txd_n vdd vss pad_esd",
            "xpad_rxd_p rxd_p vdd vss pad_esd", "xpad_rxd_n rxd_n vdd vss pad_esd",
            "xchannel txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n vss channel_12mm",
            "rtc_p txc_p vss 50", "rtc_n txc_n vss 50", "rrc_p rxc_p vss 50", "rrc_n rxc_n vss 50",
            "iiref vdd iref 50u",
            "xbias iref bias_en ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vdd vss bias",
            "xdata rxd_p rxd_n bias_en ib_fe_d ib_lvl ck_de ck_do ck_ee ck_eo",
            "+ tde0 tde1 tde2 tde3 tde4 tdo0 tdo1 tdo2 tdo3 tdo4 tee0 tee1 tee2 tee3 tee4 teo0 teo1 teo2 teo3 teo4",
            "+ l0 l1 l2 l3 l4 l5 sde sdo see seo vdd vdd vss rx_data",
            f"vclk clk_src 0 pulse(0 {self.vdd} 1n 40p 40p 460p 1n)",
            "xclk_p ck_p clk_src vdd vss sg13g2_buf_4", "xclk_n ck_n clk_src vdd vss sg13g2_inv_4",
            "xck_de ck_de ck_p vdd vss sg13g2_buf_4", "xck_ee ck_ee ck_p vdd vss sg13g2_buf_4",
            "xck_do ck_do ck_n vdd vss sg13g2_buf_4", "xck_eo ck_eo ck_n vdd vss sg13g2_buf_4",
            "xload_de q_de sde vdd vss sg13g2_inv_1", "xload_do q_do sdo vdd vss sg13g2_inv_1",
            "xload_ee q_ee see vdd vss sg13g2_inv_1", "xload_eo q_eo seo vdd vss sg13g2_inv_1",
            ".tran 10p 5n",
            ".meas tran q_de find v(sde) at=4.9n", ".meas tran q_do find v(sdo) at=4.9n",
            ".meas tran q_ee find v(see) at=4.9n", ".meas tran q_eo find v(seo) at=4.9n"]
        text = self.run(name, lines)
        decided = {}
        for slicer in trims:
            found = re.search(rf"^q_{slicer}\s*=\s*(\S+)", text, re.M)
            if not found:
                fail(f"{name}: the decision of slicer {slicer} was not measured")
            decided[slicer] = float(found[1]) > self.vdd / 2
        return decided

    # level DAC output over all codes, on transistors
    def level_curve(self):
        controls = {"bias_en": 1} | {f"l{k}": 0 for k in range(6)}
        lines = self.header("level DAC curve") + [line for line in self.controls(controls) if not line.startswith("vset_l")]
        lines += [f"vset_l{k} set_l{k} 0 {{b{k}*{self.vdd}}}" for k in range(6)]
        lines += [f".param b{k}=0" for k in range(6)]
        lines += ["iiref vdd iref 50u",
                  "xbias iref bias_en ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vdd vss bias",
                  "xlvl l0 l1 l2 l3 l4 l5 ib_lvl lv_p lv_n ref vdd vss level_dac",
                  "cl_p lv_p 0 20f", "cl_n lv_n 0 20f", ".control", "let code = 0", "while code < 64"]
        lines += [f"let bit{k} = floor(code / {2 ** k}) - 2 * floor(code / {2 ** (k + 1)})" for k in range(6)]
        lines += [f"alterparam b{k} = $&bit{k}" for k in range(6)]
        lines += ["reset", "op", "let level = v(lv_p) - v(lv_n)", "echo level_code $&code $&level", "let code = code + 1",
                  "end", ".endc"]
        text = self.run("level_curve", lines)
        curve = {int(code): float(value) for code, value in re.findall(r"^level_code (\d+) (\S+)$", text, re.M)}
        if len(curve) != 64:
            fail(f"the level DAC curve has {len(curve)} codes, not 64")
        return curve

    # lane on transistors; the searches leave out the deserialisers, which they don't read
    def lane_run(self, name, code, trims, level, words, whole):
        weights, sign_i, sign_q = pi_bits(code)
        controls = {"fwd_en": 1, "sst_park": 0, "sst_mid": 0, "bias_en": 1, "rxck_en": 1, "pi_park": 0,
                    "sign_i": sign_i, "sign_q": sign_q} | {f"w{k}": bit for k, bit in enumerate(weights)}
        for slicer, value in trims.items():
            controls |= {f"t{slicer}{k}": bit for k, bit in enumerate(code_bits(value, 5))}
        controls |= {f"l{k}": bit for k, bit in enumerate(code_bits(level, 6))}
        stimulus = self.folder / f"{name}_stimulus.spice"
        sent = self.folder / f"{name}_sent.txt"
        self.tool("stimulus", "--words", words, "--start", FIRST_WORD, "--vdd", self.vdd, "--edge", 50e-12,
                  "--out", stimulus, "--sent", sent)
        end = FIRST_WORD + words * WORD + 12e-9
        flops = [f"xflop_{lane} {lane} {lane}_b ck250 stim_{lane} tie_hi vdd vss sg13g2_dfrbp_1"
                 for lane in ("e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3")]
        supplies = [f"vsup_{group} vdd vdd_{group} 0" for group in SUPPLIES]
        # Power up from zero: the bistable clock input and the unreset dividers have no unique DC point.
        lines = self.header(f"lane {name}", ramp=True) + self.controls(controls, ramp=True) + supplies + flops + [
            f".include {stimulus}",
            "xtie tie_hi vdd vss sg13g2_tiehi",
            f"vrst set_rst 0 pwl(0 0 {RAMP} {self.vdd} {RESET_FALL} {self.vdd} {RESET_FALL + 50e-12} 0)",
            "xrst rst set_rst vdd vss sg13g2_buf_1",
            "vckp ckp_src 0 pulse(0.45 0.75 0.25n 66.7p 66.7p 433.3p 1n)",
            "vckn ckn_src 0 pulse(0.75 0.45 0.25n 66.7p 66.7p 433.3p 1n)",
            "rckp ckp_src ckref_p 50", "rckn ckn_src ckref_n 50",
            "iiref vdd iref 50u",
            "xclk_word ck125_load ck125 vdd vss sg13g2_buf_4"]
        if whole:
            # The logic's input flops load each output like a kit inverter, so a buffer stands in for each.
            lines += [f"xlogic_{out} {out}_in {out} vdd vss sg13g2_buf_1"
                      for out in [f"{lane}{k}" for lane in ("de", "do", "ee", "eo") for k in range(4)]]
            lines += [
                "xlane ckref_p ckref_n rst e0 e1 e2 e3 o0 o1 o2 o3 fwd_en sst_park sst_mid ck250 ck125",
                "+ iref bias_en rxck_en pi_park w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 sign_i sign_q",
                "+ tde0 tde1 tde2 tde3 tde4 tdo0 tdo1 tdo2 tdo3 tdo4 tee0 tee1 tee2 tee3 tee4 teo0 teo1 teo2 teo3 teo4",
                "+ l0 l1 l2 l3 l4 l5",
                "+ de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3 rclk_250 rclk_125",
                "+ txd_p txd_n rxd_p rxd_n rxc_p rxc_n",
                "+ vdd " + " ".join(f"vdd_{group}" for group in SUPPLIES) + " vss lane"]
            probes = {"dp": "v(xlane.xrx.xdata.dp)", "dn": "v(xlane.xrx.xdata.dn)", "ck": "v(xlane.xrx.ck_de)"}
        else:
            lines += [
                "xtx ckref_p ckref_n rst e0 e1 e2 e3 o0 o1 o2 o3 fwd_en sst_park sst_mid txd_p txd_n txc_p txc_n ck250 ck125",
                "+ vdd_clk vdd_ser vdd_sst vss tx"]
            lines += [f"xpad_{pin} {pin} vdd vss pad_esd" for pin in ("txd_p", "txd_n", "txc_p", "txc_n",
                                                                       "rxd_p", "rxd_n", "rxc_p", "rxc_n")]
            lines += [f"xw_{pin} {pin} vss cparasitic c=7.5f" for pin in ("rxd_p", "rxd_n", "rxc_p", "rxc_n")]
            lines += [
                "xchannel txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n vss channel_12mm",
                "xbias iref bias_en ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vdd_bias vss bias",
                "xdata rxd_p rxd_n bias_en ib_fe_d ib_lvl ck_de ck_do ck_ee ck_eo",
                "+ tde0 tde1 tde2 tde3 tde4 tdo0 tdo1 tdo2 tdo3 tdo4 tee0 tee1 tee2 tee3 tee4 teo0 teo1 teo2 teo3 teo4",
                "+ l0 l1 l2 l3 l4 l5 sde sdo see seo vdd_fe vdd_sl vss rx_data",
                "xclock rxc_p rxc_n bias_en ib_fe_c ib_pp ib_pib ib_pi ib_pob rxck_en pi_park",
                "+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 sign_i sign_q",
                "+ ck_de ck_do ck_ee ck_eo ck_div vdd_fe vdd_pp vdd_pi vdd_tree vss rx_clock"]
            # Kit buffers stand in for the deserialisers' inputs and the divider's clock.
            lines += [f"xdes_{net} {net}_in {net} vdd vss sg13g2_buf_1" for net in ("sde", "sdo", "see", "seo", "ck_div")]
            probes = {"dp": "v(xdata.dp)", "dn": "v(xdata.dn)", "ck": "v(ck_de)"}
        lines += [f".tran {STEP:.3g} {end:.4g} uic"]
        if whole:
            lines += [f".meas tran i_{group} avg i(vsup_{group}) from={SETTLED:.4g} to={end:.4g}" for group in SUPPLIES]
            lines += [f".meas tran slicer_cm avg par('({probes['dp']}+{probes['dn']})/2') from={SETTLED:.4g} to={end:.4g}"]
        lines += [".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                  f"wrdata {name}_slicer.txt {probes['dp']} {probes['dn']} {probes['ck']}"]
        if whole:
            lines += [f"wrdata {name}_deser.txt v(rclk_250) " + " ".join(f"v({out})" for out in OUTPUTS)]
        lines += [".endc"]
        text = self.run(name, lines)
        result = {"sent": sent, "slicer": self.folder / f"{name}_slicer.txt", "deser": self.folder / f"{name}_deser.txt",
                  "end": end, "probes": probes}
        if whole:
            for key in [f"i_{group}" for group in SUPPLIES] + ["slicer_cm"]:
                found = re.search(rf"^{key}\s*=\s*(\S+)", text, re.M)
                if not found:
                    fail(f"{name}: the measure {key} did not run")
                result[key] = float(found[1])
        return result

    def eye(self, run, words):
        first = 8 * PREAMBLE_WORDS
        return self.tool("eye", "--waves", run["slicer"], "--sent", run["sent"], "--pos", run["probes"]["dp"],
                         "--neg", run["probes"]["dn"], "--ui", UI, "--start", FIRST_WORD, "--max-lag", MAX_LAG,
                         "--first", first, "--last", first + 8 * words)

    def clock_phase(self, run):
        return float(self.tool("edge", "--waves", run["slicer"], "--signal", run["probes"]["ck"], "--level", self.vdd / 2,
                               "--period", 2 * UI, "--from", SETTLED, "--to", run["end"] - 1e-9)["edge_phase_ps"]) * 1e-12


def wrap(value, period):
    """Fold into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def main():
    folder, vdd = environment()
    bench = Bench(folder, vdd)
    print(f"lane: corner {os.environ['SIGNOFF_CORNER']} at {vdd} V in {folder}", flush=True)

    # find the trims at a zero line signal
    trims = bench.trim_search()

    # place the sampling phase at the eye centre, at the interpolator's nominal step
    search_total = PREAMBLE_WORDS + SEARCH_WORDS + 1
    first = bench.lane_run("search", 0, trims, 32, search_total, False)
    eye = bench.eye(first, SEARCH_WORDS)
    centre = float(eye["eye_center_ns"]) * 1e-9
    phase0 = bench.clock_phase(first)
    code = round(wrap(centre - phase0, UI) / PI_STEP) % 64
    print(f"lane: eye centre {centre * 1e9:.4f} ns, clock edge phase {phase0 * 1e12:.1f} ps, code {code}", flush=True)

    # set the error level to the mean of the ones
    curve = bench.level_curve()
    target = float(eye["eye_one_mv"]) * 1e-3
    level = min(curve, key=lambda k: abs(curve[k] - target))
    print(f"lane: level code {level} for {target * 1e3:.1f} mV", flush=True)

    # run the lane, and once more at a corrected code if the phase landed far from the centre
    total = PREAMBLE_WORDS + COMPARED_WORDS + 3
    final = bench.lane_run("lane", code, trims, level, total, True)
    phase = bench.clock_phase(final)
    offset = wrap(phase - centre, UI)
    if abs(offset) > 0.15 * UI and code != 0:
        slope = wrap(phase - phase0, 2 * UI) / wrap(code, 64)
        if abs(slope) < PI_STEP / 4:
            fail(f"the interpolator moved the clock by {slope * 1e12:.1f} ps per code")
        code = (code - round(offset / slope)) % 64
        print(f"lane: sampling {offset * 1e12:.1f} ps off centre at {slope * 1e12:.2f} ps per code, code {code}", flush=True)
        final = bench.lane_run("lane_corrected", code, trims, level, total, True)
        offset = wrap(bench.clock_phase(final) - centre, UI)
    bits = bench.tool("bits", "--waves", final["deser"], "--sent", final["sent"], "--preamble", 8 * PREAMBLE_WORDS,
                      "--window", 32, "--clock", "v(rclk_250)", "--outputs", ",".join(f"v({out})" for out in OUTPUTS),
                      "--level", vdd / 2, "--start", SETTLED - 16e-9)
    eye = bench.eye(final, COMPARED_WORDS)
    print(f"lane: eye lag {float(eye['eye_lag_ns']):.4f} ns, centre {float(eye['eye_center_ns']):.4f} ns", flush=True)
    energies = {group: vdd * final[f"i_{group}"] / 2e9 * 1e12 for group in SUPPLIES}

    print(f"lane: pi code {code}, trims " + " ".join(f"{k}={v}" for k, v in trims.items()) + f", level {level}")
    print(f"lane: alignment mismatches {bits['align_mismatches']} at offset {bits['align_offset']}")
    for group in SUPPLIES:
        print(f"energy_{group}_pj_per_bit = {energies[group]:.3f}")
    print(f"slicer_cm_v = {final['slicer_cm']:.4f}")
    print(f"sampling_offset_ps = {offset * 1e12:.1f}")
    print(f"pi_code = {code}")
    print(f"level_code = {level}")
    print(f"prbs7_errors = {bits['prbs7_errors']}")
    print(f"prbs7_bits = {bits['prbs7_bits']}")
    print(f"eye_height_mv = {eye['eye_height_mv']}")
    print(f"eye_width_ui = {eye['eye_width_ui']}")
    print(f"energy_pj_per_bit = {sum(energies.values()):.3f}")


if __name__ == "__main__":
    main()
