#!/usr/bin/env python3
# Data front end offset, drift and headroom

import os
import re
import sys
from pathlib import Path

from measure import Measure, MeasureError

TEMPERATURES = (27, -40, 125)
# gates that make a device a current sink or source, and the gate of each kind
BIAS_GATES = {"nbias": "sink", "pbias": "source", "ota": "trim source"}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CELL = "rx_front_end"
# operating point guess for the front end's nets, inside rx_data
GUESS = {"dp": 0.9, "dn": 0.9, "xfe.gp": 0.46, "xfe.gn": 0.46, "xfe.src_p": 0.3, "xfe.src_n": 0.3, "xfe.vgate": 0.92,
         "xfe.ota": 0.7, "xfe.otb": 0.7, "xfe.cm": 0.9, "xfe.vref": 0.9, "xfe.xs_p": 0.35, "xfe.xs_n": 0.35}
SOURCE = Path(__file__).resolve().parent.parent / "cells" / f"{CELL}.spice"


def log(message):
    print(f"frontend: {message}", flush=True)


def subcircuit_devices(text):
    """MOS lines of the front end's subcircuit as (name, nodes, model, sizes), continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{CELL}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise MeasureError(f"{CELL} is missing from the netlist")
    devices = []
    for line in found[0].splitlines():
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() not in MOS_MODELS:
            continue
        sizes = tuple(word.lower() for word in words[6:] if word.lower().startswith(("w=", "l=", "ng=")))
        devices.append((words[0], [node.lower() for node in words[1:5]], words[5].lower(), sizes))
    return devices


def current_devices(netlist):
    """The front end's sinks and sources as netlist name, schematic name and kind. The schematic name is
    found by matching nodes and sizes, because signoff may renumber the devices."""
    schematic = {(tuple(nodes), model, sizes): name
                 for name, nodes, model, sizes in subcircuit_devices(SOURCE.read_text())}
    devices = []
    for name, nodes, model, sizes in subcircuit_devices(Path(netlist).read_text()):
        drain, gate = nodes[0], nodes[1]
        if gate in BIAS_GATES and drain != gate:
            devices.append((name, schematic.get((tuple(nodes), model, sizes), name), model, BIAS_GATES[gate]))
    kinds = {kind for *_, kind in devices}
    if len(devices) < 10 or kinds != set(BIAS_GATES.values()):
        raise MeasureError(f"found {len(devices)} sinks and sources in {CELL}, too few to trust the netlist")
    return devices


def deck(measure, devices, corner_temp):
    lines = measure.header("data front end offset and headroom") + measure.mid_line_lines() + [
        "* a slicer input device without mismatch, for the threshold in the overdrive proxy",
        "xvth vdd vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=5 mm_ok=0"]
    lines += measure.receiver_lines("lo lo lo lo", [])
    # Reach each temperature by a DC sweep from 27 C, so that its operating point starts from the solution at
    # 27 C: a cold operating point from zero needs source stepping and costs five times as long.
    threshold = "@n.xvth.nsg13_lv_nmos[vth]"
    probes = {label: f"@n.xdata.xfe.{name.lower()}.n{model}" for name, label, model, _ in devices}
    saved = ["v(xdata.dp)", "v(xdata.dn)", threshold] + [f"{device}[{key}]" for device in probes.values()
                                                          for key in ("vds", "vdss")]
    lines += [".nodeset " + " ".join(f"v(xdata.{net})={value}" for net, value in GUESS.items()), ".control",
              "set num_threads=1", "option noopiter", "save " + " ".join(saved)]
    ends = [temp for temp in TEMPERATURES if temp != 27]
    ends += [] if corner_temp in TEMPERATURES else [corner_temp]
    for sweep, temp in enumerate(ends):
        lines.append(f"dc temp 27 {temp:g} {temp - 27:g}")
        for at in ([0, 1] if sweep == 0 else [1]):
            tag = f"{27 if at == 0 else temp:g}".replace("-", "m")
            lines += [f"let offset = (v(xdata.dp)[{at}] - v(xdata.dn)[{at}]) * 1e3",
                      f"let cm = (v(xdata.dp)[{at}] + v(xdata.dn)[{at}]) / 2 * 1e3",
                      f"let proxy = cm - {threshold}[{at}] * 1e3",
                      f"echo offset_at_{tag} = $&offset", f"echo cm_at_{tag} = $&cm", f"echo proxy_at_{tag} = $&proxy"]
        for at in [at for at in ([0, 1] if sweep == 0 else [1]) if (27 if at == 0 else temp) == corner_temp]:
            for label, device in probes.items():
                lines += [f"let headroom = (abs({device}[vds][{at}]) - abs({device}[vdss][{at}])) * 1e3",
                          f"echo device_{label} = $&headroom"]
    lines += ["quit", ".endc"]
    return lines


def main():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        log("not run by signoff: " + ", ".join(missing) + " unset")
        sys.exit(1)
    corner = os.environ["SIGNOFF_CORNER"]
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    seed = os.environ.get("SIGNOFF_SEED", "none")
    try:
        measure = Measure(Path(os.environ["SIGNOFF_DIR"]) / "frontend", float(os.environ["SIGNOFF_VDD"]), corner)
        devices = current_devices(os.environ["SIGNOFF_NETLIST"])
        log(f"{corner}, seed {seed}: {len(devices)} sinks and sources, headroom at {corner_temp:g} C, operating points "
            f"at {', '.join(str(temp) for temp in TEMPERATURES)} C")
        text = measure.run("frontend", deck(measure, devices, corner_temp), "frontend")

        # headroom by device
        headroom = {}
        for _, label, _, kind in devices:
            headroom[label] = measure.figure(text, f"device_{label}", "frontend")
            log(f"{label} ({kind}) {headroom[label]:.1f} mV out of triode")
        worst = min(headroom, key=headroom.get)

        # offset, common mode and overdrive proxy by temperature
        values = {}
        for temp in TEMPERATURES:
            tag = f"{temp:g}".replace("-", "m")
            values[temp] = [measure.figure(text, f"{key}_at_{tag}", "frontend") for key in ("offset", "cm", "proxy")]
            log(f"{temp} C: offset {values[temp][0]:.2f} mV, common mode {values[temp][1]:.1f} mV, "
                f"overdrive proxy {values[temp][2]:.1f} mV")
    except (MeasureError, OSError) as error:
        log(f"failed: {error}")
        sys.exit(1)

    log(f"smallest headroom {headroom[worst]:.1f} mV in {worst}")
    print(f"offset_mv = {values[27][0]:.4f}")
    print(f"drift_mv = {values[125][0] - values[-40][0]:.4f}")
    print(f"headroom_mv = {headroom[worst]:.2f}")
    print(f"cm_mv = {values[27][1]:.2f}")
    print(f"proxy_swing_mv = {values[125][2] - values[-40][2]:.2f}")


if __name__ == "__main__":
    main()
