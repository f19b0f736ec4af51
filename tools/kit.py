import os
import re
import shutil
import subprocess
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")

# name: (mos, res/cap, temp, vdd)
CORNERS = {
    "tt_3v3_27c": ("mos_tt", "typ", 27, 3.3),
    "ss_3v0_m40c": ("mos_ss", "wcs", -40, 3.0),
    "ff_3v6_125c": ("mos_ff", "bcs", 125, 3.6),
}


def corner_rules(corner):
    mos, passive, temp, _ = CORNERS[corner]
    return [
        (r"^\.lib cornerMOShv\.lib \S+", f".lib cornerMOShv.lib {mos}"),
        (r"^\.lib cornerRES\.lib \S+", f".lib cornerRES.lib res_{passive}"),
        (r"^\.lib cornerCAP\.lib \S+", f".lib cornerCAP.lib cap_{passive}"),
        (r"^\.temp \S+", f".temp {temp}"),
    ]


def prepare(folder):
    # the kit's .spiceinit loads the osdi models and reads PDK, which may name
    # another kit in the caller's shell
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(KIT, ".spiceinit"), os.path.join(folder, ".spiceinit"))
    return dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")


def run_deck(folder, name, text, timeout=600):
    """Write a deck into folder and run it there in batch mode."""
    environment = prepare(folder)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    return subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)


# stages inside igf_opamp, whose nets the extracted opamp names xin_csn in place of xin.csn
OPAMP_STAGES = {"xin", "xsum", "xout", "xrep"}
VOLTAGE = re.compile(r"\bv\(([^)]+)\)", re.I)


def drawn_cells(config=os.path.join(ROOT, "signoff", "igf.toml")):
    """cells that signoff simulates from their extracted layout"""
    with open(config, "rb") as handle:
        return {cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")}


def as_drawn(node, drawn):
    parts = node.split(".")
    if "igf_opamp" in drawn and len(parts) >= 2 and parts[-2] in OPAMP_STAGES:
        return ".".join(parts[:-2] + [f"{parts[-2]}_{parts[-1]}"])
    return node


def drawn_text(text, drawn):
    """every v(node) of a deck or include renamed for the extracted cells"""
    return VOLTAGE.sub(lambda match: f"v({as_drawn(match.group(1), drawn)})", text)
