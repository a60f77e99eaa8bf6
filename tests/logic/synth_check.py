#!/usr/bin/env python3
# Synthesis check of the logic on the kit's standard cells

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the script, log and netlist")
    parser.add_argument("sources", nargs="+")
    args = parser.parse_args()

    liberty = Path(os.environ.get("PDK_ROOT", "")) / LIBERTY
    if not liberty.is_file():
        print(f"logic-synth: liberty not found: {liberty}")
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Write the yosys script
    script = out / "synth.ys"
    script.write_text("\n".join([
        f"read_slang --top lastrack_logic {' '.join(args.sources)}",
        "synth -top lastrack_logic -flatten",
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean -purge",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr {out / 'lastrack_logic_synth.v'}",
        "",
    ]))

    # Run yosys; abc needs a short TMPDIR
    print("logic-synth: running yosys", flush=True)
    env = dict(os.environ, TMPDIR="/tmp")
    run = subprocess.run(["yosys", "-q", "-l", str(out / "synth.log"), "-s", str(script)],
                         env=env, capture_output=True, text=True)
    log = (out / "synth.log").read_text() if (out / "synth.log").exists() else ""
    if run.returncode != 0:
        print(run.stdout + run.stderr)
        print("logic-synth: yosys failed")
        return 1

    # Count cells and latches in the mapped netlist
    netlist = (out / "lastrack_logic_synth.v").read_text()
    cells = re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", netlist, re.MULTILINE)
    latches = [cell for cell in cells if cell.startswith(("sg13g2_dlh", "sg13g2_dll"))]
    flops = [cell for cell in cells if cell.startswith(("sg13g2_dfr", "sg13g2_sdf"))]
    area = re.findall(r"Chip area for (?:top )?module .*?:\s*([\d.]+)", log)
    print(f"cells = {len(cells)}")
    print(f"flops = {len(flops)}")
    print(f"latches = {len(latches)}")
    if area:
        print(f"area_um2 = {float(area[-1]):.0f}")
    if not cells:
        print("logic-synth: no cells in the netlist")
        return 1
    return 1 if latches else 0


if __name__ == "__main__":
    sys.exit(main())
