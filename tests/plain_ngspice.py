"""Plain ngspice runs for second simulations, outside signoff."""

import re
import subprocess
from pathlib import Path

from cedprim.tech import model_library

TEMPERATURE = {"tt": 27, "ss": 85, "ff": -40}


def run(folder, body, corner="tt"):
    """Run body at a kit corner in folder; returns ngspice's standard output.

    The kit's models need ngspice's HSPICE mode for W and nf as the kit means them,
    which sign-off sets too; without it a multi-finger instance reads far off.
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = folder / "plain.sp"
    deck.write_text("\n".join([f"* plain run at {corner}", f".lib {model_library()} {corner}",
                               f".temp {TEMPERATURE[corner]}", body, ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(result.stdout + result.stderr)
    return result.stdout


def printed(text, expression):
    match = re.search(rf"^{re.escape(expression.lower())} = (\S+)$", text, re.M)
    if not match:
        raise RuntimeError(f"ngspice printed no {expression}:\n{text}")
    return float(match[1])


def extracted_drive(root, folder, config, cell, finger_width, length, fingers, corner="tt",
                    model="sky130_fd_pr__nfet_01v8"):
    """Drain current of an nfet cell from signoff extract, in percent of bare kit devices, at VGS = VDS = 0.9 V."""
    subprocess.run(["signoff", "extract", config, cell], cwd=root, check=True, capture_output=True, text=True)
    netlist = Path(root) / "build" / "extracted" / f"{cell}.spice"
    kit = [f"Xkit{index} k g 0 0 {model} W={finger_width:g} L={length:g}" for index in range(fingers)]
    text = run(folder, "\n".join([
        f".include {netlist}", "Vgate g 0 0.9", "Vcell d 0 0.9", f"Xcell d g 0 0 {cell}", "Vkit k 0 0.9", *kit,
        ".control", "op", "print 100*i(Vcell)/i(Vkit)", ".endc"]), corner)
    return printed(text, "100*i(Vcell)/i(Vkit)")
