"""The mirror bench's figure against a plain run of the same mirror's schematic."""

import re
import subprocess

import plain_ngspice

from cedprim import gallery


def test_bench_agrees_with_the_schematic(root, tmp_path):
    cell = gallery.mirror_cell_name(gallery.MIRROR_BENCH)
    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "mirror", "--corner", "tt"],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    log = (root / "build" / "signoff" / "primitives.sim.mirror" / "spec" / "mirror" / "tt" / "run.log").read_text()
    bench = float(re.search(r"^ratio_error_pct = (\S+)$", log, re.M)[1])
    signed = float(re.search(r"^mirror signed error (\S+) %$", log, re.M)[1])

    # the schematic, fed and loaded the same way, with the ratio worked out here
    text = plain_ngspice.run(tmp_path, "\n".join([
        f".include {root / 'build' / 'spice' / 'primitives' / (cell + '.spice')}",
        "Vsupply vp 0 1.8", "Iref vp dref 20u", f"Xmirror dref out 0 0 {cell}", "Vout out 0 0.9",
        ".control", "op", "print -i(Vout)", ".endc"]))
    output = plain_ngspice.printed(text, "-i(Vout)")
    schematic = 100 * (output / (4 * 20e-6) - 1)
    print(f"mirror error at tt: bench {signed:+.3f} %, schematic {schematic:+.3f} %")
    assert abs(signed - schematic) < 0.3, f"bench {signed:.3f} % against schematic {schematic:.3f} %"
    assert bench == abs(signed)
    assert 0.1 < abs(schematic) < 10
