"""Gate resistance of MOS cells as drawn: the fit to sign-off's extraction and its evaluation.

Magic joins each finger's gate at one node in its middle, so a finger of W/L carries
W/L x sheet / share, with share 4 when it is gated at both ends (wide) and 2 at one end
(rail), and its ends add a term in 1/L. For n fingers in rows of f, with c contact rows a
gate end, the fit is

    R = (W sheet / share + end[c]) / (L n) + bar[c] f + connector W          one row
    R = ... + shared / (L n)                                                two rows on one bar
    R = (W sheet / 2 + end[c]) / (L n) + (landing[c] + strap_bar f) / B + strap H(B)
                                                                            more rows

where B is the number of gate bars (two rows share one) and H(B) is the mean strap drop of
B evenly spaced bars fed from the middle, in units of one bar pitch.
"""

import math
import re
import tomllib
from pathlib import Path

import numpy as np

from cedprim.tech import technology

DATA = Path(__file__).with_name("gate_resistance.toml")
SHARES = {"wide": 4, "rail": 2}


def poly_sheet(kit="sky130A"):
    """Poly sheet resistance (ohm/sq) from the kit's Magic tech file."""
    tech_file = technology(kit).root / "libs.tech" / "magic" / f"{kit}.tech"
    match = re.search(r"^\s*resist \(allpolynonres\)/active\s+(\d+)\s*$", tech_file.read_text(), re.M)
    if not match:
        raise ValueError(f"{tech_file}: no poly sheet resistance")
    return int(match[1]) / 1000


def bars(rows):
    return math.ceil(rows / 2)


def strap_factor(count):
    """Mean voltage of count bars one pitch apart on a strap fed at its middle, per amp and pitch ohm."""
    centre = (count - 1) / 2
    side = [index - centre for index in range(count) if index > centre]
    voltages, voltage, last = [], 0.0, 0.0
    for position, distance in enumerate(side):
        voltage += (len(side) - position) / count * (distance - last)
        voltages.append(voltage)
        last = distance
    return 2 * sum(voltages) / count


def terms(drawing, w, l, fingers, rows, gate_contacts):
    """The sheet factor and the factor of each fitted coefficient, for one cell.

    A coefficient is named (kind, contacts) where it is fitted for each count of contact
    rows, and (kind, 0) where one value serves every count.
    """
    if drawing not in SHARES:
        raise ValueError(f"drawing: {drawing!r}, allowed: {', '.join(SHARES)}")
    count = fingers * rows
    sheet = w / (l * count * SHARES[drawing])
    factors = {("end", gate_contacts): 1 / (l * count)}
    if rows > 2:
        group = bars(rows)
        factors[("landing", gate_contacts)] = 1 / group
        factors[("strap_bar", 0)] = fingers / group
        factors[("strap", 0)] = strap_factor(group)
    else:
        factors[("bar", gate_contacts)] = fingers
    if rows == 2:
        factors[("shared", 0)] = 1 / (l * count)
    if drawing == "wide":
        factors[("connector", 0)] = w
    return sheet, factors


def fit(points, sheet):
    """Coefficients of each drawing from measured points, weighted for relative error.

    points are dicts with drawing, w, l, fingers (a row), rows, gate_contacts and ohm.
    """
    coefficients = {}
    for drawing in SHARES:
        mine = [point for point in points if point["drawing"] == drawing]
        if not mine:
            raise ValueError(f"no points of the {drawing} drawing")
        names, rows, targets = {}, [], []
        for point in mine:
            sheet_factor, factors = terms(drawing, point["w"], point["l"], point["fingers"], point["rows"],
                                          point["gate_contacts"])
            for name in factors:
                names.setdefault(name, len(names))
            rows.append(factors)
            targets.append(point["ohm"] - sheet_factor * sheet)
        matrix = np.zeros((len(mine), len(names)))
        for index, factors in enumerate(rows):
            for name, value in factors.items():
                matrix[index, names[name]] = value
        weights = np.array([1 / point["ohm"] for point in mine])
        solution, _residual, rank, _singular = np.linalg.lstsq(matrix * weights[:, None],
                                                               np.array(targets) * weights, rcond=None)
        if rank < len(names):
            raise ValueError(f"the {drawing} points fix only {rank} of {len(names)} coefficients")
        found = {}
        for (kind, contacts), index in sorted(names.items()):
            value = float(solution[index])
            if contacts:
                found.setdefault(kind, {})[str(contacts)] = value
            else:
                found[kind] = value
        coefficients[drawing] = found
    return coefficients


def load(path=DATA):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def estimate(drawing, w, l, fingers, rows=1, gate_contacts=1, data=None):
    """Gate resistance (ohm) of a cell as the fit gives it; fingers counts one row.

    A cell outside the range of the table behind the fit, or at a count of rows that the
    table does not hold, is refused with the parameter named.
    """
    data = data if data is not None else load()
    if drawing not in data["drawing"]:
        raise ValueError(f"drawing: {drawing!r}, allowed: {', '.join(data['drawing'])}")
    coefficients = data["drawing"][drawing]
    reach = data["range"][drawing]
    for label, value in (("w", w), ("l", l), ("fingers", fingers), ("gate_contacts", gate_contacts)):
        low, high = reach[label]
        if not low <= value <= high:
            raise ValueError(f"{label}: {value} is outside {low} to {high}, the {drawing} drawing's measured range")
    if rows not in reach["rows"]:
        raise ValueError(f"rows: {rows}, the {drawing} drawing is measured at {', '.join(map(str, reach['rows']))}")
    sheet_factor, factors = terms(drawing, w, l, fingers, rows, gate_contacts)
    value = sheet_factor * data["sheet"]
    for (kind, contacts), factor in factors.items():
        if kind not in coefficients:
            raise ValueError(f"rows: {rows} needs the coefficient {kind}, which the {drawing} drawing lacks")
        coefficient = coefficients[kind]
        if contacts:
            if str(contacts) not in coefficient:
                raise ValueError(f"gate_contacts: {contacts} has no {kind} coefficient in the {drawing} drawing")
            coefficient = coefficient[str(contacts)]
        value += coefficient * factor
    return value
