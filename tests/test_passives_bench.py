"""The passives bench against hand calculations from the kit's model parameters."""

import re
import subprocess

import pytest

from cedprim import gallery
from cedprim.tech import model_library

# locked corners: process, temperature, resistor and capacitor corner
CORNERS = {"tt": ("tt", 27, "nom", "nom"), "ss": ("ss", 85, "high", "high"), "ff": ("ff", -40, "low", "low")}


def kit_parameter(name, file):
    """A kit parameter written as {base+corner_factor*shift}, with the corner factor at 1."""
    text = (model_library().parent / "continuous" / file).read_text()
    match = re.search(rf"^\.param {name} = {{([-+0-9.e]+)\+corner_factor\*([-+0-9.e]+)}}", text, re.M)
    assert match, f"{name} is not in {file}"
    return float(match[1]) + float(match[2])


def hand_capacitance_pf(cell, corner):
    """Ca (w + dw) (l + dw) a unit, as the kit's cap_mim_m3_2 model writes it."""
    cap = CORNERS[corner][3]
    area = kit_parameter("sw_cap_mim_ca", f"parameters_cap_{cap}.spice")
    growth = kit_parameter("sw_cap_mim_dw", f"parameters_cap_{cap}.spice") * 1e6
    return 1e12 * cell.rows * cell.columns * area * (cell.w + growth) * (cell.l + growth)


def hand_resistance_kohm(cell, corner):
    """Head and body of each segment, as the kit's res_high_po model writes them, body at its tnom of 30 C."""
    process, temperature, res, _ = CORNERS[corner]
    sheet = kit_parameter("sw_sky130_fd_pr__res_high_po_rs", f"parameters_res_{res}.spice")
    head = kit_parameter("sw_poly_head_res", f"parameters_res_{res}.spice")
    critical = kit_parameter("sw_polycd", f"parameters_fet_{process}.spice")
    width = 0.69 - 0.001 + critical * 2e6 + 2 * critical
    length = cell.length + 0.16
    warm = temperature - 30
    body = sheet * (length + 0.247) / width * (1 + 0.514e-3 * warm + 0.122e-5 * warm ** 2)
    return cell.segments * (345.8312 * head / (width + 0.1558) + body) / 1000


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_bench_agrees_with_the_hand_calculation(root, corner):
    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "passives", "--corner", corner],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    log = (root / "build" / "signoff" / "primitives.sim.passives" / "spec" / "passives" / corner / "run.log").read_text()
    capacitance = float(re.search(r"^mim_capacitance_pf = (\S+)$", log, re.M)[1])
    resistance = float(re.search(r"^string_resistance_kohm = (\S+)$", log, re.M)[1])
    capacitor, string = gallery.PASSIVES_BENCH
    hand_c = hand_capacitance_pf(capacitor, corner)
    hand_r = hand_resistance_kohm(string, corner)
    print(f"{corner}: capacitance {capacitance:.4f} pF against {hand_c:.4f} pF by hand, "
          f"resistance {resistance:.3f} kohm against {hand_r:.3f} kohm by hand")
    # the extracted array adds its plate wiring, a few percent, to the kit's devices
    assert 1.0 <= capacitance / hand_c < 1.08
    assert resistance / hand_r == pytest.approx(1.0, abs=0.01)


def test_hand_calculations_match_the_kit_nominal_values():
    nominal = gallery.Capacitor(10.0, 10.0, 4, 4, False)
    assert hand_capacitance_pf(nominal, "tt") == pytest.approx(16 * 2e-3 * 10.15 ** 2)
    one = gallery.String(10.0, 1, True)
    assert hand_resistance_kohm(one, "tt") * 1000 == pytest.approx(
        345.8312 / (0.689 + 0.1558) + 325 * (10.16 + 0.247) / 0.689 * (1 - 3 * 0.514e-3 + 9 * 0.122e-5), rel=1e-6)
