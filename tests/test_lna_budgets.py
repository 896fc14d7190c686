"""The plan's budgets on the committed sizes, from the schematic's operating points."""

import math

import pytest

from design.lna import sizing


def test_sum_rule_and_the_chosen_cancellation(lna_runs):
    study = lna_runs[("study", "tt")]
    left, right = study["sum_rule"]
    print(f"sum rule at tt: g/I1 + g3/I3 = {left:.2f} per volt against 2 Gs/I1 = {right:.2f} per volt, "
          f"I1 {study['i1_ma']:.3f} mA, I3 {study['i3_ma']:.3f} mA")
    # matching with full cancellation would need the right side; the design cancels part of M1's noise
    assert left < right
    assert study[100e6]["cancellation"] == pytest.approx(sizing.CHOICE["cancellation"],
                                                         rel=sizing.CANCELLATION_TOLERANCE)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_input_capacitance_within_the_limit_at_its_own_conductance(lna_runs, corner):
    simulated = lna_runs[("sim", corner, 882e6)]
    limit = sizing.capacitance_limit(simulated["conductance"])
    print(f"{corner}: {simulated['capacitance'] * 1e12:.3f} pF differential at 882 MHz, "
          f"limit {limit * 1e12:.3f} pF at {simulated['conductance'] * 1e3:.3f} mS")
    assert simulated["capacitance"] < limit


@pytest.mark.parametrize("corner", ["ss", "ss_cold"])
def test_headroom_of_the_stack_at_low_supply(lna_runs, corner, known_miss):
    study = lna_runs[("study", corner)]
    rows, left = sizing.headroom(study["op"], 1.62)
    short = {name: margin for name, (_, _, margin) in rows.items() if margin < 0}
    detail = ", ".join(f"{name} {vds:.3f} V against {floor:.3f} V" for name, (vds, floor, _) in rows.items())
    print(f"{corner}: {detail}; {left:.3f} V of the supply left")
    known_miss(f"headroom_{corner}", not short and left >= 0, f"at {corner} and 1.62 V: {detail}")


def test_supply_current_at_the_locked_corners(lna_runs):
    currents = {"tt": lna_runs[("study", "tt")]["idd_ma"]}
    currents["ss"] = -lna_runs[("op", "ss", 1.8)]["idd"] * 1e3
    currents["ff"] = -lna_runs[("op", "ff", 1.8)]["idd"] * 1e3
    allowed, met = sizing.supply_budget(currents)
    print(f"supply at 1.8 V: {currents}, {allowed:.3f} mA allowed at tt")
    assert met


def test_gain_and_cancellation_at_the_upper_edge(lna_runs, known_miss):
    study = lna_runs[("study", "ss")]
    pole = sizing.mirror_pole(study["values"])
    gain = 20 * math.log10(abs(study[882e6]["gain"]))
    kept = study[882e6]["cancellation"] / study[100e6]["cancellation"]
    print(f"ss: mirror pole {pole / 1e9:.3f} GHz, gain at 882 MHz {gain:.2f} dB, "
          f"cancellation {study[882e6]['cancellation']:.3f} against {study[100e6]['cancellation']:.3f} at 100 MHz")
    assert pole > 882e6
    assert kept > 0.8
    known_miss("gain_budget_ss", gain >= sizing.GAIN_BUDGET_DB,
               f"gain at 882 MHz and ss {gain:.2f} dB against the budget's {sizing.GAIN_BUDGET_DB} dB")
