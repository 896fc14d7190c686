"""Short runs behind the second review's cases on the noise figure definition."""

import math
import re
import subprocess

import pytest


def _run(deck, root):
    result = subprocess.run(["ngspice", "-b", str(root / "tests" / "cases" / deck)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.mark.parametrize("celsius", [27, 85])
def test_matched_termination_reads_one_plus_t_over_t0(root, celsius):
    text = _run("nf_termination.sp", root)
    match = re.search(rf"^nf_termination {celsius} (\S+)$", text, re.M)
    assert match, text
    expected = 10 * math.log10(1 + (celsius + 273.15) / 290.0)
    assert float(match[1]) == pytest.approx(expected, abs=0.05)
    assert abs(float(match[1]) - 3.01) > 0.05


def test_noisy_loads_add_to_the_noise_factor(root):
    text = _run("nf_load_noise.sp", root)
    match = re.search(r"^load_noise_factor (\S+)$", text, re.M)
    assert match, text
    # two 100 ohm loads behind a gain of 3.0 from the 75 ohm source: (200 / 9) / 75
    assert float(match[1]) == pytest.approx(200 / 9 / 75, rel=0.02)
