"""Why a subcircuit holds one kit device a finger, and why m with mult stands for repeated fingers."""

import subprocess

import numpy as np
import plain_ngspice
import pytest

from design.lna import ngspice

FINGERS = "\n".join(f"Xfinger{index} b g 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15" for index in range(8))
BODY = "\n".join(["Vgate g 0 0.9", "Vsingle a 0 0.9", "Xsingle a g 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8",
                  "Vfingers b 0 0.9", FINGERS, ".control", "op", "print 100*i(Vsingle)/i(Vfingers)", ".endc"])


@pytest.mark.parametrize("corner, low, high", [("tt", 99.0, 101.0), ("ss", 120.0, 160.0), ("ff", 55.0, 85.0)])
def test_single_instance_against_fingers(tmp_path, corner, low, high):
    ratio = plain_ngspice.printed(plain_ngspice.run(tmp_path, BODY, corner), "100*i(Vsingle)/i(Vfingers)")
    assert low < ratio < high, f"{corner}: one instance carries {ratio:.1f} % of eight fingers"


def group(name, drain, fingers, separate):
    if separate:
        return [f"X{name}_{index} {drain} g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15" for index in range(fingers)]
    return [f"X{name} {drain} g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult={fingers} m={fingers}"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_multiplier_equals_repeated_fingers(tmp_path, corner):
    body = ["Vgate g 0 0.6", "Vrepeated a 0 0.9", "Vmultiplied b 0 0.9", *group("r", "a", 8, True),
            *group("m", "b", 8, False), ".control", "op", "print 1e6*(i(Vmultiplied)/i(Vrepeated)-1)", ".endc"]
    error = plain_ngspice.printed(plain_ngspice.run(tmp_path, "\n".join(body), corner),
                                  "1e6*(i(Vmultiplied)/i(Vrepeated)-1)")
    assert abs(error) < 1, f"{corner}: m and mult differ from repeated fingers by {error:.2f} ppm"


def test_multiplier_keeps_the_mismatch_of_repeated_fingers(tmp_path):
    groups = 60
    body = ["Vgate g 0 0.5"]
    for index in range(groups):
        body += [f"Vr{index} r{index} 0 0.9", *group(f"r{index}", f"r{index}", 8, True),
                 f"Vm{index} m{index} 0 0.9", *group(f"m{index}", f"m{index}", 8, False)]
    body += [".control", "op"]
    body += [f'echo "r{index} = $&i(Vr{index})"' for index in range(groups)]
    body += [f'echo "m{index} = $&i(Vm{index})"' for index in range(groups)]
    body += [".endc"]
    point = ngspice.corner("tt")
    header = ngspice.header(point).replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset rndseed=11\n")
    deck = tmp_path / "mismatch.sp"
    deck.write_text("* mismatch of eight fingers, repeated and multiplied\n" + header + "\n" + "\n".join(body) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, check=True)
    repeated = np.array([ngspice.printed(result.stdout, f"r{index}") for index in range(groups)])
    multiplied = np.array([ngspice.printed(result.stdout, f"m{index}") for index in range(groups)])
    ratio = (np.std(multiplied) / np.mean(multiplied)) / (np.std(repeated) / np.mean(repeated))
    assert np.std(repeated) > 0, "no mismatch was drawn"
    assert 0.65 < ratio < 1.5, f"the multiplied group spreads {ratio:.2f} times the repeated fingers"
