"""The wake budget's charge and time, against figures worked by hand."""

import pytest

from design.lna import wake_budget as budget

FARADS = {"coupling": 10e-9, "cc1": 10e-12, "cc2": 4e-12, "cc3": 4e-12, "decouple": 2e-12, "loop_cap": 1e-12}
CURRENTS = {"m2": 0.72e-3, "trim": 100e-6, "pin_replica": 45e-6, "pin_loop": 80e-6, "cs_replica": 50e-6,
            "cascode1_feed": 30e-6, "cm_loop": 20e-6}


def voltages(**changes):
    base = {"inp": 0.35, "inn": 0.35, "outp": 0.9, "xdut.xhalfp.g1": 1.13, "xdut.xhalfp.g2": 1.02,
            "xdut.xhalfp.g3": 0.79, "xdut.vc1": 1.44, "xdut.vc3": 1.18, "xdut.vg2": 1.02, "xdut.vcmfb": 0.55,
            "vdd": 1.8}
    base.update(changes)
    return base


def by_part(rows):
    return {row["part"]: row for row in rows}


def test_pin_and_gate_charges_by_hand():
    on = voltages()
    off = voltages(inp=0.338, **{"xdut.xhalfp.g1": 1.2, "xdut.vc3": 0.0})
    rows = by_part(budget.rows(on, off, FARADS, CURRENTS))
    # 10 nF over 12 mV is 120 pC, which 0.72 mA moves in 167 ns
    assert rows["input coupling, off chip"]["charge"] == pytest.approx(120e-12)
    assert rows["input coupling, off chip"]["seconds"] == pytest.approx(166.7e-9, rel=1e-3)
    # Cc1 sees g1 fall 70 mV against the opposite pin: 0.7 pC at 45 uA, 15.6 ns
    assert rows["Cc1 (M1's gate)"]["step"] == pytest.approx(-0.07)
    assert rows["Cc1 (M1's gate)"]["seconds"] == pytest.approx(15.56e-9, rel=1e-3)
    # M3c's gate climbs from VSS: 2 pF over 1.18 V at 50 uA, 47.2 ns
    assert rows["M3c's gate decoupling"]["seconds"] == pytest.approx(47.2e-9, rel=1e-3)
    # Cc3 sits between g3 and the same-side pin, so the pin's own step counts against it
    assert rows["Cc3 (M3's gate)"]["step"] == pytest.approx(-0.012)


def test_the_charge_is_the_same_whichever_way_the_step_goes():
    up = by_part(budget.rows(voltages(outp=0.95), voltages(outp=0.9), FARADS, CURRENTS))
    down = by_part(budget.rows(voltages(outp=0.9), voltages(outp=0.95), FARADS, CURRENTS))
    name = "output coupling, off chip"
    assert up[name]["step"] == pytest.approx(-down[name]["step"])
    assert up[name]["charge"] == pytest.approx(down[name]["charge"]) == pytest.approx(500e-12)


def test_the_trim_capacitor_is_read_from_vss():
    # the NMOS trim's gate sits at VSS in power-down
    rows = by_part(budget.rows(voltages(), voltages(**{"xdut.vcmfb": 0.0}), FARADS, CURRENTS))
    assert rows["trim loop capacitor"]["step"] == pytest.approx(0.55)


def test_a_missing_node_fails():
    off = voltages()
    del off["xdut.xhalfp.g2"]
    with pytest.raises(budget.BudgetError, match="g2"):
        budget.rows(voltages(), off, FARADS, CURRENTS)


def test_a_missing_current_fails():
    currents = dict(CURRENTS)
    del currents["pin_loop"]
    with pytest.raises(budget.BudgetError, match="pin_loop"):
        budget.rows(voltages(), voltages(), FARADS, currents)


@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan")])
def test_a_current_that_is_not_positive_fails(current):
    with pytest.raises(budget.BudgetError, match="positive"):
        budget.rows(voltages(), voltages(), FARADS, {**CURRENTS, "m2": current})
