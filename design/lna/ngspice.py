"""Plain ngspice runs for the LNA's sizing and tests, with the corner header that sign-off writes."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from cedprim.tech import technology


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rescap: str = "typical"


# the locked corners, and the crossings that the budgets name
CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27),
    "ss": Corner("ss", "ss", 1.62, 85, "high"),
    "ff": Corner("ff", "ff", 1.98, -40, "low"),
    "ss_cold": Corner("ss_cold", "ss", 1.62, -40, "high"),
    "ss_hot_low": Corner("ss_hot_low", "ss", 1.8, 85, "low"),
    "ff_hot": Corner("ff_hot", "ff", 1.62, 85, "low"),
    "ff_high": Corner("ff_high", "ff", 1.98, -40, "high"),
    "sf": Corner("sf", "sf", 1.8, 27),
    "fs": Corner("fs", "fs", 1.8, 27),
}


def corner(name, vdd=None, temp=None):
    base = CORNERS[name]
    return Corner(base.name, base.process, base.vdd if vdd is None else vdd, base.temp if temp is None else temp,
                  base.rescap)


def header(point):
    """Model lines as sign-off writes them: process, resistor and capacitor corners, temperature, supply."""
    libs = technology().root / "libs.tech" / "combined"
    continuous = libs / "continuous"
    # the kit names its typical resistor and capacitor files "nom" in one folder and "typical" in the other
    parameters = "nom" if point.rescap == "typical" else point.rescap
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {continuous / f'parameters_fet_{point.process}.spice'}",
             f".include {continuous / f'parameters_res_{parameters}.spice'}",
             f".include {continuous / f'parameters_cap_{parameters}.spice'}"]
    for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous / f'models_{kind}.spice'}")
    rescap = f"res_{point.rescap}__cap_{point.rescap}"
    lines += [f".include {libs / 'corners' / f'{point.process}.spice'}",
              f".include {libs / 'corners' / point.process / 'specialized_cells.spice'}",
              f".include {libs / 'rescap' / f'{rescap}.spice'}",
              f".include {libs / 'rescap' / f'{rescap}__lin.spice'}"]
    lines += [f".temp {point.temp:g}", f".param vdd={point.vdd:g}", ".option noopiter"]
    missing = [line.split()[1] for line in lines if line.startswith(".include") and not Path(line.split()[1]).is_file()]
    if missing:
        raise FileNotFoundError(f"the kit has no {missing[0]}")
    return "\n".join(lines)


def run(folder, body, point, title="plain run"):
    """Runs body under the corner header in its own folder, one thread; returns standard output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = folder / "run.sp"
    deck.write_text(f"* {title} at {point.name}, {point.vdd:g} V, {point.temp:g} C\n{header(point)}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    # source stepping can pass a singular matrix on its first steps; that fails the run only
    # where the stepping did not complete
    singular = re.search(r"singular matrix", text, re.I) and not re.search(r"(gmin|source) stepping completed", text, re.I)
    if result.returncode or singular or re.search(r"^Error|Timestep too small", text, re.M | re.I):
        raise RuntimeError(f"ngspice failed in {folder}:\n{text[-3000:]}")
    return result.stdout


def printed(text, name):
    """The value of a line 'name = number' that ngspice printed; a missing or garbled line raises."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise RuntimeError(f"ngspice printed no {name}")
    return float(match[1])
