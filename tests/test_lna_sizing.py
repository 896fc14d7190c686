"""The LNA's small-signal model, its closed forms and the budget rules, on numbers worked by hand."""

import math
import tomllib

import pytest
import sympy as sp

from design.lna import sizing
from design.lna.schematic import SIZES

IDEAL = ("gds1", "gds1c", "gds2", "gds4", "gmb1", "gmb1c")


@pytest.fixture(scope="module")
def half():
    return sizing.low_frequency_half()


def ideal(expression, half):
    return sp.simplify(expression.subs({half["symbols"][name]: 0 for name in IDEAL}))


def test_pin_conductance_is_twice_gm1_less_gm2(half):
    s = half["symbols"]
    assert sp.simplify(ideal(half["conductance"], half) - (2 * s["gm1"] - s["gm2"])) == 0


def test_gain_adds_both_paths(half):
    s = half["symbols"]
    expected = -(2 * s["gm1"] * s["gm5"] / s["gm4"] + s["gm3"]) / s["gl"]
    assert sp.simplify(ideal(half["gain"], half) - expected) == 0


def test_cancellation_needs_n_times_gs_less_gm2(half):
    s = half["symbols"]
    condition = ideal(sizing.cancellation_condition(), half)
    expected = s["gm5"] / s["gm4"] * (sizing.GS - s["gm2"])
    assert float(sp.simplify(condition - expected).subs({s["gm5"]: 4e-3, s["gm4"]: 1e-3, s["gm2"]: 2e-3})) \
        == pytest.approx(0, abs=1e-12)


def test_sum_rule_holds_at_match_with_full_cancellation():
    # g = Gs + gm2 from M1 (match with M2's negative share), g3 = N (Gs - gm2), I3 = N I1
    gm2, i1, mirror = 2e-3, 0.7e-3, 4
    left, right = sizing.sum_rule(sizing.GS + gm2, i1, mirror * (sizing.GS - gm2), mirror * i1)
    assert left == pytest.approx(right, rel=1e-12)
    left, right = sizing.sum_rule(sizing.GS + gm2, i1, 0.9 * mirror * (sizing.GS - gm2), mirror * i1)
    assert left < right


def test_model_agrees_with_the_closed_forms_at_mid_band():
    model = sizing.Model()
    values = {name: 0.0 for name in model.names}
    values.update(gm_m1=10e-3, gm_m1c=10e-3, gm_m2=2e-3, gm_m3=30e-3, gm_m3c=30e-3, gm_m4=2.5e-3, gm_m5=10e-3,
                  gds_m1=1e-6, gds_m1c=1e-6, gds_m2=1e-6, gds_m3=1e-6, gds_m3c=1e-6, gds_m4=1e-6, gds_m5=1e-6,
                  gds_trim=1e-9, cc1=1e-6, cc2=1e-6, cc3=1e-6, rb1=1e9, rb2=1e9, rb3=1e9, rsense=1e9)
    figures = model.figures(values, 100e6)
    # differential impedance, two halves of 1 / (2 gm1 - gm2)
    assert figures["zin"].real == pytest.approx(2 / (2 * 10e-3 - 2e-3), rel=0.02)
    # pin to output: (2 gm1 N + gm3) over the output conductance, with the 100 ohm load
    assert abs(figures["gain"]) == pytest.approx((2 * 10e-3 * 4 + 30e-3) * 100, rel=0.02)


def test_model_refuses_missing_values():
    model = sizing.Model()
    with pytest.raises(KeyError, match="needs"):
        model.figures({"gm_m1": 1e-3}, 100e6)


@pytest.mark.parametrize("conductance, limit_pf", [(19.1e-3, 2.35), (17e-3, 1.88), (1 / 37.5, 3.21)])
def test_capacitance_limit_of_the_plan(conductance, limit_pf):
    assert sizing.capacitance_limit(conductance, reference=37.5) * 1e12 == pytest.approx(limit_pf, abs=0.01)


def test_capacitance_just_past_the_limit_fails_s11():
    conductance, reference = 19.1e-3, 37.5
    limit = sizing.capacitance_limit(conductance, reference=reference)
    for capacitance, met in ((limit * 0.99, True), (limit * 1.01, False)):
        admittance = complex(conductance, 2 * math.pi * 882e6 * capacitance)
        z = 1 / admittance
        s11 = 20 * math.log10(abs((z - reference) / (z + reference)))
        assert (s11 <= -10) is met


def test_capacitance_limit_refuses_no_conductance():
    with pytest.raises(ValueError, match="conductance"):
        sizing.capacitance_limit(0.0)
    assert sizing.capacitance_limit(1e-4, reference=37.5) == 0.0


def op_of(vds, switch=0.01):
    op = {"m2_switch.vds": switch}
    for name, (drain_source, saturation) in vds.items():
        op[f"{name}.vds"], op[f"{name}.vdsat"] = drain_source, saturation
    return op


def test_headroom_floor_and_margin():
    floor = sizing.HEADROOM_FLOOR + sizing.PIN_SWING + sizing.HEADROOM_MARGIN
    rows, left = sizing.headroom(op_of({"m2": (0.5, 0.35), "m1": (floor + 0.001, 0.05), "m1c": (0.2, 0.08),
                                        "m4": (0.8, 0.45)}), 1.62)
    assert rows["m1"][2] > 0
    assert rows["m2"][1] == pytest.approx(0.35 + sizing.PIN_SWING + sizing.HEADROOM_MARGIN)
    assert left == pytest.approx(1.62 - 0.5 - floor - 0.001 - 0.2 - 0.8 - 0.01)
    rows, _ = sizing.headroom(op_of({"m2": (0.5, 0.35), "m1": (floor - 0.001, 0.05), "m1c": (0.2, 0.08),
                                     "m4": (0.8, 0.45)}), 1.62)
    assert rows["m1"][2] < 0


def test_headroom_needs_every_device():
    with pytest.raises(KeyError):
        sizing.headroom(op_of({"m2": (0.5, 0.35), "m1": (0.2, 0.05)}), 1.62)
    whole = op_of({"m2": (0.5, 0.35), "m1": (0.2, 0.05), "m1c": (0.2, 0.08), "m4": (0.8, 0.45)})
    del whole["m2_switch.vds"]
    with pytest.raises(KeyError, match="m2_switch"):
        sizing.headroom(whole, 1.62)


def test_sizes_file_is_the_generators():
    text = SIZES.read_text()
    assert text.startswith("# generated by python3 -m design.lna.sizing")
    sizes = tomllib.loads(text)
    expected = sizing.initial_sizes()
    sizing.set_cs_path(expected, sizes["m3"]["fingers"])
    assert sizes == expected


def test_toml_writer_reads_back():
    table = {"a": {"model": "nfet_01v8", "w": 1.0, "fingers": 3}, "b": {"c": {"units": 2, "l": 0.5}}}
    assert tomllib.loads(sizing.toml_text(table, ["header"])) == table


def test_cs_path_refuses_a_width_off_the_replica_grid():
    with pytest.raises(ValueError, match="m3_fingers"):
        sizing.set_cs_path(sizing.initial_sizes(), 505)


@pytest.mark.parametrize("currents", [{"tt": 7.9, "ss": 8.05, "ff": 7.6}, {"tt": 7.9, "ss": 7.6, "ff": 8.05}])
def test_supply_budget_takes_the_greatest_corner(currents):
    allowed, met = sizing.supply_budget(currents)
    assert allowed == pytest.approx(8 * 7.9 / 8.05)
    assert not met
    allowed, met = sizing.supply_budget({"tt": 7.9, "ss": 7.9 * 8 / 7.99, "ff": 7.0})
    assert met


def test_supply_budget_just_past_the_limit():
    assert sizing.supply_budget({"tt": 7.99, "ss": 7.99, "ff": 7.99})[1]
    assert not sizing.supply_budget({"tt": 8.01, "ss": 8.01, "ff": 8.01})[1]


@pytest.mark.parametrize("currents", [{"ss": 7.0}, {"tt": 0.0, "ss": 7.0}, {"tt": 7.0, "ss": float("nan")}])
def test_supply_budget_refuses_missing_or_garbled_figures(currents):
    with pytest.raises(ValueError, match="currents"):
        sizing.supply_budget(currents)


def test_mirror_pole_by_hand():
    values = {"gm_m4": 2.5e-3, "cgs_m4": 60e-15, "cgs_m5": 240e-15, "cgd_m5": 50e-15, "cdb_m4": 20e-15,
              "cdb_m1c": 30e-15}
    assert sizing.mirror_pole(values) == pytest.approx(2.5e-3 / (2 * math.pi * 400e-15))
