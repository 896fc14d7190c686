"""Headroom margins over mismatch: the statistics, the reading of the bench, and the margins themselves."""

import pytest

from design.lna import headroom, sizing

FLOOR = sizing.HEADROOM_FLOOR + sizing.PIN_SWING + sizing.HEADROOM_MARGIN


def values(**changes):
    printed = {f"{name}_vds": 0.3 for name in ("m2", "m1", "m1c", "m4")}
    printed.update({f"{name}_vdsat": 0.05 for name in ("m2", "m1", "m1c", "m4")})
    printed.update({"m2_switch_vds": 0.006, "supply_v": 1.62})
    printed.update({f"{level}_v": 0.5 for level in headroom.LEVELS})
    printed.update(changes)
    return printed


def test_margin_is_the_voltage_over_its_floor():
    margins = headroom.margins(values(m1_vds=FLOOR + 0.02, m2_vdsat=0.35))
    assert margins["m1"] == pytest.approx(0.02)
    assert margins["m2"] == pytest.approx(0.3 - (0.35 + sizing.PIN_SWING + sizing.HEADROOM_MARGIN))


@pytest.mark.parametrize("nominal, sigma, met", [(0.0301, 0.01, True), (0.0299, 0.01, False), (-0.001, 0.0, False)])
def test_a_margin_holds_only_past_three_sigmas(nominal, sigma, met):
    assert headroom.holds({"nominal": nominal, "sigma": sigma}) is met


def test_sigma_and_least_over_samples_in_either_order():
    samples = [{"m1": 0.01}, {"m1": 0.03}, {"m1": 0.02}]
    for order in (samples, samples[::-1]):
        row = headroom.statistics({"m1": 0.02}, order)["m1"]
        assert row["sigma"] == pytest.approx(0.01) and row["least"] == pytest.approx(0.01)
        assert row["ratio"] == pytest.approx(2.0)
    with pytest.raises(headroom.HeadroomError, match="give no sigma"):
        headroom.statistics({"m1": 0.02}, samples[:1])


def test_a_missing_or_garbled_figure_fails(tmp_path):
    text = "\n".join(f"{key} = {value}" for key, value in values().items())
    assert headroom.printed(text, "run")["m1_vds"] == 0.3
    with pytest.raises(headroom.HeadroomError, match="no m1c_vdsat"):
        headroom.printed(text.replace("m1c_vdsat", "m1c_other"), "run")
    with pytest.raises(headroom.HeadroomError, match="not a number"):
        headroom.printed(text.replace("m1_vds = 0.3", "m1_vds = high"), "run")
    with pytest.raises(headroom.HeadroomError, match="no run log"):
        headroom.read_run(tmp_path, "ss", 2)


@pytest.fixture(scope="module")
def studies():
    return {corner: headroom.study(corner, cores=4) for corner in headroom.CORNERS}


@pytest.mark.parametrize("corner", headroom.CORNERS)
@pytest.mark.parametrize("device", headroom.DEVICES)
def test_each_margin_is_larger_than_three_sigmas(studies, corner, device, known_miss):
    rows, _levels, _values = studies[corner]
    row = rows[device]
    known_miss(f"headroom_sigma_{corner}_{device}", headroom.holds(row),
               f"{device} at {corner}, 1.62 V: margin {row['nominal'] * 1e3:+.1f} mV, sigma {row['sigma'] * 1e3:.1f} mV "
               f"over {headroom.SAMPLES} samples, least {row['least'] * 1e3:+.1f} mV")


# the pin target and the two cascode references, on which the stack's margins rest
LEVEL_SIGMA_MV = 5.0


@pytest.mark.parametrize("corner", headroom.CORNERS)
@pytest.mark.parametrize("level", ["vpin", "vc1", "vc3"])
def test_each_level_under_five_millivolts_of_sigma(studies, corner, level, known_miss):
    _rows, levels, _values = studies[corner]
    known_miss(f"level_sigma_{corner}_{level}", levels[level] * 1e3 < LEVEL_SIGMA_MV,
               f"{level} at {corner}, 1.62 V: sigma {levels[level] * 1e3:.1f} mV over {headroom.SAMPLES} samples, "
               f"against {LEVEL_SIGMA_MV} mV")
