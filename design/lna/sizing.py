"""Sizing of the noise-cancelling LNA: its small-signal model in sympy, and the loop that writes sizes.toml."""

import argparse
import copy
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np
import sympy as sp

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from design.lna import ngspice, schematic  # noqa: E402

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_HALF = 37.5
LOAD_OHM = 100.0
LOAD_FARAD = 0.3e-12
COUPLING_FARAD = 10e-9
GS = 1 / SOURCE_HALF

# the devices of one half, with their terminals (drain, gate, source; the body is the source's rail)
DEVICES = {
    "m1": ("x1", "g1", "in", "0"),
    "m1c": ("d1", "0", "x1", "0"),
    "m2": ("in", "g2", "0", "0"),
    "m3": ("x3", "g3", "0", "0"),
    "m3c": ("out", "0", "x3", "0"),
    "m4": ("d1", "d1", "0", None),
    "m5": ("out", "d1", "0", None),
    "trim": ("x3", "0", "0", "0"),
}
NODES = ("src", "in", "g1", "x1", "d1", "g2", "g3", "x3", "out", "load")
HALVES = ("p", "n")
RESISTORS = ("rb1", "rb2", "rb3", "rsense")


# small-signal model

def parameter_symbols():
    """Symbols of every device and passive, shared by both halves."""
    names = {}
    for device in DEVICES:
        for quantity in ("gm", "gmb", "gds", "cgs", "cgd", "cdb", "csb"):
            names[f"{quantity}_{device}"] = sp.Symbol(f"{quantity}_{device}", real=True)
    for name in ("cc1", "cc2", "cc3", *RESISTORS):
        names[name] = sp.Symbol(name, positive=True)
    return names


def nodal_model():
    """Admittance matrix of both halves at complex frequency s, with the source EMF and the noise inputs.

    The differential EMF drives the two source halves with +v/2 and -v/2. Each device's drain noise
    is a unit current from drain to source, and each resistor's a unit current across it.
    """
    p = parameter_symbols()
    s = sp.Symbol("s")
    index = {(node, half): position for position, (half, node) in
             enumerate((half, node) for half in HALVES for node in NODES)}
    size = len(index)
    matrix = sp.zeros(size, size)

    def at(node, half):
        return None if node == "0" else index[(node, half)]

    def admittance(a, b, y):
        for one in (a, b):
            if one is not None:
                matrix[one, one] += y
        if a is not None and b is not None:
            matrix[a, b] -= y
            matrix[b, a] -= y

    def transconductance(out_plus, out_minus, control_plus, control_minus, g):
        # current g (v(control_plus) - v(control_minus)) from out_plus to out_minus
        for out, sign in ((out_plus, 1), (out_minus, -1)):
            if out is None:
                continue
            if control_plus is not None:
                matrix[out, control_plus] += sign * g
            if control_minus is not None:
                matrix[out, control_minus] -= sign * g

    for half in HALVES:
        other = "n" if half == "p" else "p"
        node = lambda name: at(name, half)  # noqa: E731
        admittance(node("src"), None, GS)
        admittance(node("src"), node("in"), s * COUPLING_FARAD)
        admittance(node("out"), node("load"), s * COUPLING_FARAD)
        admittance(node("load"), None, 1 / LOAD_OHM + s * LOAD_FARAD)
        admittance(at("in", other), node("g1"), s * p["cc1"])
        admittance(at("in", other), node("g2"), s * p["cc2"])
        admittance(node("in"), node("g3"), s * p["cc3"])
        admittance(node("g1"), None, 1 / p["rb1"])
        admittance(node("g2"), None, 1 / p["rb2"])
        admittance(node("g3"), None, 1 / p["rb3"])
        # the sense resistors meet at the common-mode node, which the differential signal leaves still
        admittance(node("out"), None, 1 / p["rsense"])
        for device, (drain, gate, source, body) in DEVICES.items():
            d, g, src = node(drain), node(gate), node(source)
            transconductance(d, src, g, src, p[f"gm_{device}"])
            transconductance(d, src, d, src, p[f"gds_{device}"])
            if body is not None:
                transconductance(d, src, node(body), src, p[f"gmb_{device}"])
            admittance(g, src, s * p[f"cgs_{device}"])
            admittance(g, d, s * p[f"cgd_{device}"])
            admittance(d, None, s * p[f"cdb_{device}"])
            admittance(src, None, s * p[f"csb_{device}"])

    emf = sp.zeros(size, 1)
    emf[index[("src", "p")]] = GS / 2
    emf[index[("src", "n")]] = -GS / 2
    noise = {}
    for half in HALVES:
        for device, (drain, _, source, _) in DEVICES.items():
            vector = sp.zeros(size, 1)
            if at(drain, half) is not None:
                vector[at(drain, half)] -= 1
            if at(source, half) is not None:
                vector[at(source, half)] += 1
            noise[f"{device}_{half}"] = vector
        for name, node_name in (("rb1", "g1"), ("rb2", "g2"), ("rb3", "g3"), ("rsense", "out")):
            vector = sp.zeros(size, 1)
            vector[index[(node_name, half)]] = 1
            noise[f"{name}_{half}"] = vector
    return matrix, emf, noise, index, p, s


def low_frequency_half():
    """Closed forms of one half at mid-band: coupling capacitors shorted, device capacitances left out.

    The opposite pin moves by -v, so M1's gate sees -v and M2's gate -v, while M3's gate follows +v.
    Returns the pin conductance, the gain to the output node for a rated load, and M1's noise
    transfer to the output with and without the noise-cancelling path.
    """
    gm1, gmb1, gds1, gm1c, gmb1c, gds1c = sp.symbols("gm1 gmb1 gds1 gm1c gmb1c gds1c", positive=True)
    gm2, gds2, gm3, gm4, gds4, gm5, gl = sp.symbols("gm2 gds2 gm3 gm4 gds4 gm5 gl", positive=True)
    v, vx, vd, vo, noise = sp.symbols("v vx vd vo i_n")
    # M1 current from x1 to the pin, M1c from d1 to x1
    i1 = gm1 * (-v - v) + gmb1 * (0 - v) + gds1 * (vx - v) + noise
    i1c = gm1c * (0 - vx) + gmb1c * (0 - vx) + gds1c * (vd - vx)
    equations = [
        sp.Eq(i1, i1c),
        sp.Eq(i1c + (gm4 + gds4) * vd, 0),
        sp.Eq(gm5 * vd + gm3 * v + gl * vo, 0),
    ]
    solved = sp.solve(equations, [vx, vd, vo], dict=True)[0]
    pin_current = sp.together(-(i1.subs(solved)) + gds2 * v - gm2 * v)
    conductance = sp.factor(sp.diff(pin_current, v).subs(noise, 0))
    output = sp.together(solved[vo])
    gain = sp.factor(sp.diff(output, v).subs(noise, 0))
    # with the pin driven by the noise current through the source half and the pin conductance
    pin = sp.Symbol("pin")
    driven = output.subs(v, pin)
    pin_noise = sp.solve(sp.Eq(GS * pin + sp.diff(pin_current, v).subs(noise, 0) * pin
                               + sp.diff(pin_current, noise) * noise, 0), pin)[0]
    m1_transfer = sp.factor(sp.diff(driven.subs(pin, pin_noise), noise))
    symbols = dict(gm1=gm1, gmb1=gmb1, gds1=gds1, gm1c=gm1c, gmb1c=gmb1c, gds1c=gds1c, gm2=gm2, gds2=gds2,
                   gm3=gm3, gm4=gm4, gds4=gds4, gm5=gm5, gl=gl)
    return dict(conductance=conductance, gain=gain, m1_transfer=m1_transfer,
                m1_uncancelled=m1_transfer.subs(gm3, 0), symbols=symbols)


def cancellation_condition():
    """The M3 transconductance that removes M1's noise from the output, from the closed forms."""
    half = low_frequency_half()
    gm3 = half["symbols"]["gm3"]
    return sp.factor(sp.solve(sp.numer(sp.together(half["m1_transfer"])), gm3)[0])


def sum_rule(g_per_volt, i1, g3_per_volt, i3):
    """Left and right sides of g/I1 + g3/I3 = 2 Gs/I1, which matching and full cancellation need together."""
    return g_per_volt / i1 + g3_per_volt / i3, 2 * GS / i1


class Model:
    """The nodal model, compiled for numbers."""

    def __init__(self):
        matrix, emf, noise, index, symbols, s = nodal_model()
        self.index = index
        self.names = list(symbols)
        arguments = [s] + [symbols[name] for name in self.names]
        self.matrix = sp.lambdify(arguments, matrix, "numpy")
        self.emf = np.array(emf, dtype=complex).ravel()
        self.noise = {name: np.array(vector, dtype=float).ravel() for name, vector in noise.items()}
        self.symbols = symbols

    def solve(self, values, freq):
        missing = [name for name in self.names if name not in values]
        if missing:
            raise KeyError(f"the model needs {', '.join(missing)}")
        matrix = np.array(self.matrix(2j * math.pi * freq, *[values[name] for name in self.names]), dtype=complex)
        return np.linalg.inv(matrix)

    def figures(self, values, freq, noise_density=None, temperature=300.0):
        """Gain, input impedance and, with drain noise densities (A^2/Hz a device), the noise factor."""
        inverse = self.solve(values, freq)
        i = self.index
        out = lambda vector: vector[i[("out", "p")]] - vector[i[("out", "n")]]  # noqa: E731
        pins = lambda vector: vector[i[("in", "p")]] - vector[i[("in", "n")]]  # noqa: E731
        response = inverse @ self.emf
        gain = out(response) / pins(response)
        # the EMF's current through the source halves
        source_current = (0.5 - (response[i[("src", "p")]] - response[i[("src", "n")]]) / 2) / SOURCE_HALF
        zin = pins(response) / source_current
        result = {"gain": gain, "zin": zin, "emf_to_out": out(response)}
        if noise_density is not None:
            total = 0.0
            shares = {}
            for name, vector in self.noise.items():
                device = name.rsplit("_", 1)[0]
                transfer = out(inverse @ vector)
                if device in RESISTORS:
                    density = 4 * BOLTZMANN * temperature / values[device]
                else:
                    density = noise_density[device]
                shares[device] = shares.get(device, 0.0) + abs(transfer) ** 2 * density
                total += abs(transfer) ** 2 * density
            source = 4 * BOLTZMANN * T0_KELVIN * 2 * SOURCE_HALF * abs(out(response)) ** 2
            result["factor"] = 1 + total / source
            result["shares"] = {name: value / source for name, value in shares.items()}
        return result

    def cancellation(self, values, freq):
        """The share of M1's output noise that the noise-cancelling path removes, 1 for full cancellation."""
        with_path = abs(self._transfer(values, freq, "m1_p"))
        without = dict(values, gm_m3=0.0)
        return 1 - with_path / abs(self._transfer(without, freq, "m1_p"))

    def _transfer(self, values, freq, name):
        inverse = self.solve(values, freq)
        vector = inverse @ self.noise[name]
        return vector[self.index[("out", "p")]] - vector[self.index[("out", "n")]]


# operating points from ngspice

QUANTITIES = ("gm", "gds", "gmbs", "id", "vgs", "vds", "vbs", "vdsat", "cgs", "cgd", "cgb", "capbd", "capbs")
SCALED = ("gm", "gds", "gmbs", "id", "cgs", "cgd", "cgb", "capbd", "capbs")

BENCH_DECK = ROOT / "benches" / "lna_ac.sp"


def bench_circuit():
    """The benches' test conditions: the ac deck's lines between its title and its control block."""
    lines = BENCH_DECK.read_text().splitlines()[1:]
    return "\n".join(lines[:lines.index(".control")])

# the series switches in signal branches, by their sizes under enable
SWITCHES = {"m2_switch": "source_switch", "m5_switch": "mirror_switch"}

NODE_VOLTAGES = ("inp", "outp", "xdut.vb1", "xdut.vc1", "xdut.vg2", "xdut.vb3", "xdut.vc3", "xdut.vcmfb",
                 "xdut.vpin", "xdut.xhalfp.x1", "xdut.xhalfp.d1", "xdut.xhalfp.x3")


def device_path(device, sizes):
    return f"@m.xdut.xhalfp.x{device}_0.msky130_fd_pr__{sizes[device]['model']}"


def operating_point(sizes, point, folder, reference_folders=()):
    """One finger's parameters of every device of the P half, the node voltages and the supply current."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "lna.spice"
    netlist.write_text(schematic.render(sizes, reference_folders))
    lines = [f".include {netlist}", bench_circuit(), ".control", "op", 'echo "idd = $&i(Vsupply)"']
    for device in DEVICES:
        for quantity in QUANTITIES + ("m",):
            lines.append(f'echo "{device}.{quantity} = $&{device_path(device, sizes)}[{quantity}]"')
    for name, key in SWITCHES.items():
        path = f"@m.xdut.xhalfp.x{name}_0.msky130_fd_pr__{sizes['enable'][key]['model']}"
        lines.append(f'echo "{name}.vds = $&{path}[vds]"')
        lines.append(f'echo "{name}.id = $&{path}[id]"')
    for node in NODE_VOLTAGES:
        lines.append(f'echo "v.{node} = $&v({node})"')
    lines.append(".endc")
    text = ngspice.run(folder, "\n".join(lines), point, title="lna operating point")
    values = {match[1]: float(match[2]) for match in re.finditer(r"^(\S+) = (\S+)$", text, re.M)}
    expected = [f"{device}.{quantity}" for device in DEVICES for quantity in QUANTITIES + ("m",)]
    expected += [f"{name}.{quantity}" for name in SWITCHES for quantity in ("vds", "id")]
    missing = [name for name in expected + ["idd"] if name not in values]
    if missing:
        raise RuntimeError(f"the operating point printed no {', '.join(missing[:5])}")

    # the kit device stands for all fingers through m, so currents and capacitances come per finger
    for device in DEVICES:
        fingers = values.pop(f"{device}.m")
        for quantity in SCALED:
            values[f"{device}.{quantity}"] /= fingers
    return values


_KIT_CACHE = {}


def string_resistances(res, point):
    """A high-po string's resistance from the kit's model at the corner, by an operating point of one segment."""
    key = ("string", res["length"], point)
    if key not in _KIT_CACHE:
        with tempfile.TemporaryDirectory() as folder:
            body = "\n".join([
                "Vend a 0 1", f"Xr a 0 0 sky130_fd_pr__res_high_po_0p69 l={res['length'] + 0.16:g}",
                ".control", "op", "let r = v(a) / (-i(Vend))", 'echo "r = $&r"', ".endc"])
            text = ngspice.run(folder, body, point, title="string segment")
        _KIT_CACHE[key] = ngspice.printed(text, "r")
    return _KIT_CACHE[key] * res["segments"]


def mim_farad(cap, point):
    """A MIM array's capacitance from the kit's model at the corner, by a 1 MHz AC run of one unit."""
    key = ("mim", cap["w"], cap["l"], point)
    if key not in _KIT_CACHE:
        with tempfile.TemporaryDirectory() as folder:
            body = "\n".join([
                "Vtop top 0 dc 0 ac 1", f"Xc top 0 sky130_fd_pr__cap_mim_m3_2 w={cap['w']:g} l={cap['l']:g}",
                ".control", "ac lin 1 1meg 1meg", "let c = abs(imag(i(Vtop))) / (2 * pi * 1e6)",
                'echo "c = $&c"', ".endc"])
            text = ngspice.run(folder, body, point, title="mim unit")
        _KIT_CACHE[key] = ngspice.printed(text, "c")
    return _KIT_CACHE[key] * cap["units"]


def model_values(op, sizes, point, folder):
    """Numbers for the nodal model: one finger's parameters times the fingers."""
    values = {}
    folder = Path(folder)
    for device in DEVICES:
        fingers = sizes[device]["fingers"]
        get = lambda quantity: op[f"{device}.{quantity}"] * fingers  # noqa: E731
        values[f"gm_{device}"] = get("gm")
        values[f"gmb_{device}"] = get("gmbs")
        values[f"gds_{device}"] = get("gds")
        for name, value in capacitances(op, sizes, device, point, folder / device).items():
            values[f"{name}_{device}"] = value * fingers
    for name in ("cc1", "cc2", "cc3"):
        values[name] = mim_farad(sizes[name], point)
    for name in RESISTORS:
        values[name] = string_resistances(sizes[name], point)
    return values


def terminal_voltages(op, sizes, device):
    """Gate, drain and bulk voltages against the source; ngspice reports a pfet's as magnitudes."""
    sign = -1.0 if sizes[device]["model"].startswith("p") else 1.0
    return tuple(sign * op[f"{device}.{name}"] for name in ("vgs", "vds", "vbs"))


def channel_noise(op, sizes, device, point, freq, folder):
    """Drain current noise density of one finger at the device's own operating point, in A^2/Hz.

    The drain sits on a 1 ohm noiseless resistor to its supply, so the output voltage noise there
    is the drain current noise in amperes.
    """
    model = sizes[device]["model"]
    w, l = sizes[device]["w"], sizes[device]["l"]
    vgs, vds, vbs = terminal_voltages(op, sizes, device)
    body = "\n".join([
        f"Xd d g 0 b sky130_fd_pr__{model} w={w:g} l={l:g}",
        f"Vg g 0 dc {vgs:.6g} ac 1", f"Vd supply 0 {vds:.6g}", "Rd supply d 1 noisy=0", f"Vb b 0 {vbs:.6g}",
        ".control", f"noise v(d) Vg lin 1 {freq:g} {freq:g}", "setplot noise1",
        'let density = onoise_spectrum^2', 'echo "density = $&density"', ".endc"])
    text = ngspice.run(folder, body, point, title=f"{device} drain noise")
    return ngspice.printed(text, "density")


def capacitances(op, sizes, device, point, folder):
    """Gate-source, gate-drain, drain-bulk and source-bulk capacitance of one finger at its operating point.

    The operating point's own figures leave out the overlap capacitances, so they are read from AC
    currents at 100 MHz, driving the drain and then the source.
    """
    model = sizes[device]["model"]
    w, l = sizes[device]["w"], sizes[device]["l"]
    columns = sizes[device].get("source_columns", 2)
    source_area, source_perimeter = (0.14 * w, w + 0.28) if columns == 1 else (0.31 * w, w + 0.62)
    vgs, vds, vbs = terminal_voltages(op, sizes, device)
    omega = 2 * math.pi * 1e8
    body = "\n".join([
        f"Xd d g s b sky130_fd_pr__{model} w={w:g} l={l:g} ad={0.14 * w:.4g} pd={w + 0.28:.4g} "
        f"as={source_area:.4g} ps={source_perimeter:.4g}",
        f"Vg g 0 {vgs:.6g}", f"Vd d 0 dc {vds:.6g} ac 1", "Vs s 0 dc 0 ac 0", f"Vb b 0 {vbs:.6g}",
        ".control", "ac lin 1 1e8 1e8",
        f"let cgd = abs(imag(i(Vg))) / {omega:.6g}", f"let cdb = abs(imag(i(Vb))) / {omega:.6g}",
        'echo "cgd = $&cgd"', 'echo "cdb = $&cdb"',
        "alter @Vd[acmag] = 0", "alter @Vs[acmag] = 1", "ac lin 1 1e8 1e8",
        f"let cgs = abs(imag(i(Vg))) / {omega:.6g}", f"let csb = abs(imag(i(Vb))) / {omega:.6g}",
        'echo "cgs = $&cgs"', 'echo "csb = $&csb"', ".endc"])
    text = ngspice.run(folder, body, point, title=f"{device} capacitances")
    return {name: ngspice.printed(text, name) for name in ("cgs", "cgd", "cdb", "csb")}


def noise_densities(op, sizes, point, freq, folder):
    folder = Path(folder)
    return {device: channel_noise(op, sizes, device, point, freq, folder / device) * sizes[device]["fingers"]
            for device in DEVICES}


def kelvin(point):
    return point.temp + 273.15


def toml_text(sizes, header):
    """Nested tables of numbers and strings as TOML, sections in the order given."""
    lines = [f"# {line}" for line in header]

    def emit(prefix, table):
        scalars = {key: value for key, value in table.items() if not isinstance(value, dict)}
        if scalars:
            lines.append("")
            lines.append(f"[{prefix}]")
            for key, value in scalars.items():
                if isinstance(value, str):
                    lines.append(f'{key} = "{value}"')
                elif isinstance(value, bool):
                    lines.append(f"{key} = {str(value).lower()}")
                elif isinstance(value, int):
                    lines.append(f"{key} = {value}")
                else:
                    lines.append(f"{key} = {value!r}")
        for key, value in table.items():
            if isinstance(value, dict):
                emit(f"{prefix}.{key}" if prefix else key, value)

    for key, value in sizes.items():
        emit(key, value)
    return "\n".join(lines) + "\n"


# the sizing loop

UNIT_AMPERE = 10e-6 / 8          # one um of the PMOS bias diode's width (L = 1 um)
BIAS_FINGER = 8.0                # finger width of the PMOS bias devices (um)
COPY_FINGER = 16.0               # finger width of the PMOS feed of M3's copy (um)
PB_DIODE_FINGERS = 4             # the PMOS bias diode in four 10 uA fingers, for matching
REPLICA_RATIO = 10               # each device over its bias copy
TRIM_SHARE = 0.15                # share of M5's current that the NMOS trim sinks at the centre of its range
M1C_FINGERS = 20
SIGNAL_GATE_CONTACTS = 2          # rows of poly contacts at each gate end of the signal path
M3_CELLS = 5                     # M3 is drawn as this many cells, for the gate bars' resistance
CANCELLATION_TOLERANCE = 0.02
MAX_ITERATIONS = 8

# the choices of the study (doc/lna.rst): current split, mirror ratio and degree of cancellation
CHOICE = {
    "i1_ma": 0.70,
    "m1_fingers": 100,
    "m4_fingers": 8,
    "m5_fingers": 35,
    "m3_fingers": 170,
    "cancellation": 0.35,
}


def device(model, w, l, fingers, dummies=0, cells=1):
    return {"model": model, "w": w, "l": l, "fingers": fingers, "dummies": dummies, "cells": cells}


def signal_device(model, w, l, fingers, cells=1):
    """A signal-path device: a dummy a side of each cell and two rows of poly contacts a gate end."""
    return dict(device(model, w, l, fingers, 1, cells), gate_contacts=SIGNAL_GATE_CONTACTS)


def bias_device(current, model="pfet_01v8", l=1.0, dummies=1):
    """A PMOS bias device fed from PB, in fingers of BIAS_FINGER um, for the given current (A)."""
    return device(model, BIAS_FINGER, l, max(1, round(current / UNIT_AMPERE / BIAS_FINGER)), dummies)


def initial_sizes(choice=CHOICE):
    """Every device, capacitor and resistor of the schematic, from the study's choices."""
    i1 = choice["i1_ma"] * 1e-3
    sizes = {
        "m1": signal_device("nfet_01v8", 3.0, 0.15, choice["m1_fingers"], 2),
        "m1c": signal_device("nfet_01v8", 5.0, 0.15, M1C_FINGERS),
        "m2": signal_device("nfet_01v8", 2.0, 0.5, 10),
        "m4": signal_device("pfet_01v8_lvt", 4.0, 0.35, choice["m4_fingers"]),
        "m5": signal_device("pfet_01v8_lvt", 4.0, 0.35, choice["m5_fingers"]),
        "trim": device("nfet_01v8", 10.0, 1.0, 4),
        "m1_replica": device("nfet_01v8", 3.0, 0.15, choice["m1_fingers"] // REPLICA_RATIO, 1),
        "m1c_match": device("nfet_01v8", 5.0, 0.15, M1C_FINGERS // REPLICA_RATIO, 1),
        "m2_replica": device("nfet_01v8", 2.0, 0.5, 10 // REPLICA_RATIO, 1),
        "bias": {
            "sink": device("nfet_01v8", 1.0, 1.0, 2 * PB_DIODE_FINGERS),
            "diode": bias_device(PB_DIODE_FINGERS * 10e-6),
            # the copy of M1 carries I1/10: the pin replica's feed into VB1, and three fingers into
            # VC1, whose current reaches VB1 through the cascode string
            "pin_replica": bias_device(i1 / REPLICA_RATIO - 3 * UNIT_AMPERE * BIAS_FINGER),
            "cascode1_feed": bias_device(3 * UNIT_AMPERE * BIAS_FINGER, dummies=0),
        },
        "ota_p": {"tail": bias_device(80e-6), "pair": device("pfet_01v8", 4.0, 0.5, 2, 1),
                  "load": device("nfet_01v8", 2.0, 1.0, 1)},
        "ota_n": {"tail": device("nfet_01v8", 1.0, 1.0, 4), "pair": device("nfet_01v8", 4.0, 0.5, 1),
                  "load": device("pfet_01v8", 2.0, 1.0, 1)},
        "cc1": {"w": 25.0, "l": 25.0, "units": 8},
        "cc2": {"w": 22.0, "l": 22.0, "units": 4},
        "cc3": {"w": 22.0, "l": 22.0, "units": 6},
        "loop_cap": {"w": 22.0, "l": 22.0, "units": 1},
        "decouple": {"w": 22.0, "l": 22.0, "units": 1},
        "rb1": {"length": 90.0, "segments": 5},
        "rb2": {"length": 90.0, "segments": 5},
        "rb3": {"length": 90.0, "segments": 5},
        "rsense": {"length": 95.0, "segments": 2},
        # the strings from the copies' cascode gates down to their own gates (with the switches of
        # enable.cascode_switch in series)
        "rcas1": {"length": 16.75, "segments": 1},
        "rcas3": {"length": 2.0, "segments": 1},
        # taps counted in diodes from VDD, each 1/6 of VDD
        "ladder": {"device": device("pfet_01v8_lvt", 2.0, 1.0, 1), "steps": 6,
                   "taps": {"vb1": 2, "vg2": 2, "cm": 3, "vb3": 4}},
        "keeper_amp": {"tail": device("nfet_01v8", 2.0, 4.0, 1), "pair": device("nfet_01v8", 4.0, 1.0, 1),
                       "load": device("pfet_01v8", 1.0, 4.0, 1)},
        "standby": {
            "pair": device("nfet_01v8", 8.0, 4.0, 1, 1),
            "mirror": device("pfet_01v8", 1.5, 6.0, 1, 1),
            "target": device("pfet_01v8", 1.5, 6.0, 2, 1),
            "start_pull": device("pfet_01v8", 0.5, 20.0, 1),
            "start_chain": 6,
            "start_sense": device("nfet_01v8", 8.0, 1.0, 4),
            "rs": {"length": 90.0, "segments": 10},
            "rtarget": {"length": 95.0, "segments": 25},
            "target_cap": {"w": 22.0, "l": 22.0, "units": 2},
        },
        "enable": {
            "logic_n": device("nfet_01v8", 1.0, 0.15, 1),
            "logic_p": device("pfet_01v8", 2.0, 0.15, 1),
            "slow_n": device("nfet_01v8", 0.5, 4.0, 1),
            "slow_p": device("pfet_01v8", 0.5, 4.0, 1),
            "por_charge": device("pfet_01v8", 1.5, 6.0, 1),
            "por_chain": 3,
            "por_cap": {"w": 20.0, "l": 20.0, "units": 3},
            "shot_charge": device("pfet_01v8", 1.5, 6.0, 1),
            "shot_cap": {"w": 8.0, "l": 8.0, "units": 1},
            "driver_n": device("nfet_01v8", 4.0, 0.15, 1),
            "driver_p": device("pfet_01v8", 8.0, 0.15, 1),
            "switch_driver_n": device("nfet_01v8", 8.0, 0.15, 2),
            "switch_driver_p": device("pfet_01v8", 16.0, 0.15, 2),
            "mirror_switch": device("pfet_01v8", 20.0, 0.18, 42),
            "source_switch": device("nfet_01v8", 20.0, 0.18, 6),
            "replica_switch": device("nfet_01v8", 12.0, 0.18, 1),
            "boost": device("pfet_01v8", 12.0, 0.25, 2),
            "restart_n": device("nfet_01v8", 2.0, 0.15, 1),
            "restart_p": device("pfet_01v8", 2.0, 0.15, 1),
            "keeper": device("nfet_01v8", 1.0, 0.15, 1),
            "keeper_p": device("pfet_01v8", 1.0, 0.25, 1),
            "pulldown": device("nfet_01v8", 2.0, 0.15, 1),
            "pullup": device("pfet_01v8", 2.0, 0.15, 1),
            # M3's restart switch in series with a string of about 5 kohm, which keeps its gate's
            # signal from the bias node while the switch is closed at the fast corners
            "restart3_string": {"length": 10.5, "segments": 1},
            "restart3_n": device("nfet_01v8", 10.0, 0.15, 1),
            "restart3_p": device("pfet_01v8", 10.0, 0.15, 1),
            # in the copies' cascode strings, open in power-down; in M3's copy, at 0.17 mA, it runs
            # saturated and its drop sets most of VC3 - VB3
            "cascode_switch": device("pfet_01v8", 10.0, 0.15, 4),
        },
    }
    set_cs_path(sizes, choice["m3_fingers"], choice)
    return sizes


def set_cs_path(sizes, m3_fingers, choice=CHOICE):
    """M3, its cascode and their copy at m3_fingers; the copy carries M3's share of M5's current."""
    if m3_fingers % REPLICA_RATIO:
        raise ValueError(f"m3_fingers: {m3_fingers} is no multiple of {REPLICA_RATIO}")
    i1 = choice["i1_ma"] * 1e-3
    mirror = sizes["m5"]["fingers"] / sizes["m4"]["fingers"]
    i3 = mirror * i1 * (1 - TRIM_SHARE)
    sizes["m3"] = signal_device("nfet_01v8", 3.0, 0.15, m3_fingers, M3_CELLS)
    sizes["m3c"] = signal_device("nfet_01v8", 7.5, 0.15, 20)
    sizes["m3_replica"] = device("nfet_01v8", 3.0, 0.15, m3_fingers // REPLICA_RATIO, 1)
    sizes["m3c_match"] = device("nfet_01v8", 7.5, 0.15, 2, 1)
    sizes["bias"]["cs_replica"] = device("pfet_01v8", COPY_FINGER, 1.0,
                                         max(1, round(i3 / REPLICA_RATIO / UNIT_AMPERE / COPY_FINGER)), 1)


def study(sizes, point, folder, reference_folders=(), freqs=(54e6, 100e6, 882e6)):
    """The model's figures at one corner, from the schematic's operating point."""
    folder = Path(folder)
    op = operating_point(sizes, point, folder / "op", reference_folders)
    values = model_values(op, sizes, point, folder / "capacitances")
    model = Model()
    result = {"op": op, "values": values, "idd_ma": -op["idd"] * 1e3}
    for freq in freqs:
        densities = noise_densities(op, sizes, point, freq, folder / f"noise_{freq / 1e6:g}")
        figures = model.figures(values, freq, densities, kelvin(point))
        figures["cancellation"] = model.cancellation(values, freq)
        result[freq] = figures
    i1 = op["m1.id"] * sizes["m1"]["fingers"]
    i3 = op["m3.id"] * sizes["m3"]["fingers"]
    g = (2 * op["m1.gm"] + op["m1.gmbs"]) * sizes["m1"]["fingers"]
    g3 = op["m3.gm"] * sizes["m3"]["fingers"]
    result["sum_rule"] = sum_rule(g, i1, g3, i3)
    result["i1_ma"], result["i3_ma"] = i1 * 1e3, i3 * 1e3
    return result


def size(choice=CHOICE, folder=None, reference_folders=(), log=print):
    """Sets M3 so that the degree of cancellation at 100 MHz and tt is the chosen one, within 2 %."""
    folder = Path(folder or tempfile.mkdtemp(prefix="lna_size_"))
    sizes = initial_sizes(choice)
    point = ngspice.corner("tt")
    model = Model()
    tried = {}
    m3_fingers = choice["m3_fingers"]
    for iteration in range(MAX_ITERATIONS):
        set_cs_path(sizes, m3_fingers, choice)
        op = operating_point(sizes, point, folder / f"op{iteration}", reference_folders)
        values = model_values(op, sizes, point, folder / f"capacitances{iteration}")
        degree = model.cancellation(values, 100e6)
        tried[m3_fingers] = degree
        log(f"iteration {iteration}: M3 {m3_fingers} fingers, cancellation {degree:.4f}, "
            f"supply {-op['idd'] * 1e3:.3f} mA")
        if abs(degree / choice["cancellation"] - 1) <= CANCELLATION_TOLERANCE:
            return sizes, degree
        step = REPLICA_RATIO * max(1, round(m3_fingers * (choice["cancellation"] / degree - 1) / REPLICA_RATIO))
        if abs(step) < REPLICA_RATIO:
            step = REPLICA_RATIO if degree < choice["cancellation"] else -REPLICA_RATIO
        following = m3_fingers + (abs(step) if degree < choice["cancellation"] else -abs(step))
        if following in tried:
            break
        m3_fingers = following
    raise RuntimeError(f"no M3 width sets the cancellation to {choice['cancellation']} within "
                       f"{CANCELLATION_TOLERANCE:.0%}: tried {tried}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=schematic.SIZES)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "size")
    options = parser.parse_args(argv)
    sizes, degree = size(folder=options.folder)
    header = ["generated by python3 -m design.lna.sizing (make size) from design/lna/sizing.py; do not edit",
              f"cancellation of M1's noise at 100 MHz and tt: {degree:.4f}, chosen {CHOICE['cancellation']}"]
    options.output.write_text(toml_text(sizes, header))
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


# budgets of the plan, as functions of figures

PIN_SWING = 0.028          # pin amplitude at the upper IIP3 tone level
HEADROOM_MARGIN = 0.010
HEADROOM_FLOOR = 0.1
SUPPLY_LIMIT_MA = 8.0
GAIN_BUDGET_DB = 16.0
S11_LIMIT_DB = -10.0


def capacitance_limit(conductance, freq=882e6, s11_db=S11_LIMIT_DB, reference=75.0):
    """The differential input capacitance at which S11 reaches its limit, at the design's own conductance."""
    if conductance <= 0:
        raise ValueError(f"conductance: {conductance} S is not positive")
    gamma = 10 ** (s11_db / 20)
    g = conductance * reference
    # |(1 - y)/(1 + y)| = gamma with y = g + jb, solved for b
    discriminant = gamma ** 2 * (1 + g) ** 2 - (1 - g) ** 2
    if discriminant < 0:
        return 0.0
    b_squared = discriminant / (1 - gamma ** 2)
    return math.sqrt(b_squared) / reference / (2 * math.pi * freq)


def headroom(op, vdd):
    """The four stacked devices' drain-source voltages against their floors, and what is left of VDD.

    Each floor is max(VDSAT, 0.1 V) plus the pin swing and the stated margin. M2's source switch
    sits in the stack too, so its drop counts against the supply.
    """
    rows = {}
    for name in ("m2", "m1", "m1c", "m4"):
        vds = abs(op[f"{name}.vds"])
        floor = max(abs(op[f"{name}.vdsat"]), HEADROOM_FLOOR) + PIN_SWING + HEADROOM_MARGIN
        rows[name] = (vds, floor, vds - floor)
    stack = sum(abs(op[f"{name}.vds"]) for name in ("m2", "m1", "m1c", "m4")) + abs(op["m2_switch.vds"])
    return rows, vdd - stack


def supply_budget(currents, reference="tt"):
    """The supply current allowed at the reference corner, 8 mA over the spread, and whether all hold."""
    if reference not in currents or any(not value > 0 for value in currents.values()):
        raise ValueError(f"currents: need a positive figure at {reference} and every corner, got {currents}")
    spread = max(currents.values()) / currents[reference]
    allowed = SUPPLY_LIMIT_MA / spread
    return allowed, currents[reference] <= allowed and max(currents.values()) <= SUPPLY_LIMIT_MA


def mirror_pole(values):
    """gm4 over the capacitance at the diode node: the mirror's pole, which the gain at 882 MHz must clear."""
    node = (values["cgs_m4"] + values["cgs_m5"] + values["cgd_m5"] + values["cdb_m4"] + values["cdb_m1c"])
    return values["gm_m4"] / (2 * math.pi * node)


def simulated(sizes, point, folder, freq, reference_folders=()):
    """The schematic's own ac and .noise figures at one frequency: differential admittance and NF."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "lna.spice"
    netlist.write_text(schematic.render(sizes, reference_folders))
    lines = [f".include {netlist}", bench_circuit(), ".control", f"ac lin 1 {freq:g} {freq:g}",
             "let y = (i(Vprobep) - i(Vproben)) / 2 / v(inp, inn)",
             "let conductance = real(y)", "let susceptance = imag(y)",
             "let gain = db(v(outp, outn) / v(inp, inn))",
             'echo "conductance = $&conductance"', 'echo "susceptance = $&susceptance"', 'echo "gain = $&gain"',
             f"noise v(outp, outn) Vsrc lin 1 {freq:g} {freq:g}", "setplot noise1",
             f"let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * {BOLTZMANN} * {T0_KELVIN} * {2 * SOURCE_HALF}))",
             'echo "nf = $&nf"', ".endc"]
    text = ngspice.run(folder, "\n".join(lines), point, title="lna at one frequency")
    conductance, susceptance = ngspice.printed(text, "conductance"), ngspice.printed(text, "susceptance")
    return {"conductance": conductance, "capacitance": susceptance / (2 * math.pi * freq),
            "gain_db": ngspice.printed(text, "gain"), "nf_db": ngspice.printed(text, "nf")}
