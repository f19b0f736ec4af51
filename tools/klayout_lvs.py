"""Run the kit's KLayout LVS deck on one drawn cell against its schematic without the wire loads.

usage: klayout_lvs.py GDS CELL RUN_DIR
Exits 0 only when the deck ran to its end and reported a match.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
ELEMENT = {"sg13_hv_nmos": "M", "sg13_hv_pmos": "M", "cap_cmim": "C", "rppd": "R"}
PARTS = {"igf_output": ["igf_output"], "igf_summing": ["igf_summing"], "igf_input": ["igf_input"],
         "igf_opamp": ["igf_input", "igf_summing", "igf_output", "igf_opamp"]}


def stripped(cell):
    """the subcircuits of cell without includes, comments or estimated wire loads (cparasitic). The
    deck's reader knows kit devices only by their element letter and takes an inline ';' comment
    for parameters, so both are rewritten."""
    lines = []
    for part in PARTS[cell]:
        for line in (ROOT / "cells" / f"{part}.spice").read_text().splitlines():
            line = line.split(";")[0].rstrip()
            words = line.split()
            if words and words[0].startswith("*"):
                continue
            if words and (words[0].lower() == ".include" or "cparasitic" in (word.lower() for word in words)):
                continue
            model = next((word for word in words if word.lower() in ELEMENT), None)
            if words[:1] and words[0][0] in "xX" and model:
                line = ELEMENT[model.lower()] + line
            lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    gds, cell, run_dir = Path(sys.argv[1]).resolve(), sys.argv[2], Path(sys.argv[3]).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        print(f"klayout-lvs: {gds} is missing")
        return 2
    netlist = run_dir / f"{cell}.spice"
    netlist.write_text(stripped(cell))
    log = run_dir / "lvs.log"
    command = [os.environ.get("PYTHON_EXE", sys.executable), str(DECK), f"--layout={gds}", f"--netlist={netlist}",
               f"--topcell={cell}", f"--run_dir={run_dir}"]
    with log.open("w") as out:
        finished = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=run_dir)
    code, message = verdict(finished.returncode, log.read_text(errors="replace"), log)
    print(message)
    return code


def verdict(status, text, log):
    """(exit code, message) from the deck's exit status and log text: 0 only for a reported match"""
    found = re.findall(r"^.*\bOutcome\b.*$", text, re.M)
    if status != 0 or not found:
        return 2, "\n".join([f"klayout-lvs: the deck did not finish (exit {status}); see {log}"] + text.splitlines()[-15:])
    if not re.search(r"Comparison mode: PASS \(netlists match\)", found[-1]):
        return 1, f"{found[-1].strip()}\nklayout-lvs: the layout does not match its schematic; see {log}"
    return 0, found[-1].strip()


if __name__ == "__main__":
    sys.exit(main())
