"""Why a subcircuit holds one kit device a finger: the single-instance form moves at ss and ff."""

import plain_ngspice
import pytest

FINGERS = "\n".join(f"Xfinger{index} b g 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15" for index in range(8))
BODY = "\n".join(["Vgate g 0 0.9", "Vsingle a 0 0.9", "Xsingle a g 0 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=8",
                  "Vfingers b 0 0.9", FINGERS, ".control", "op", "print 100*i(Vsingle)/i(Vfingers)", ".endc"])


@pytest.mark.parametrize("corner, low, high", [("tt", 99.0, 101.0), ("ss", 120.0, 160.0), ("ff", 55.0, 85.0)])
def test_single_instance_against_fingers(tmp_path, corner, low, high):
    ratio = plain_ngspice.printed(plain_ngspice.run(tmp_path, BODY, corner), "100*i(Vsingle)/i(Vfingers)")
    assert low < ratio < high, f"{corner}: one instance carries {ratio:.1f} % of eight fingers"
