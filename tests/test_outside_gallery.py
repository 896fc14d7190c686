"""Parameter sets outside the gallery, as a new user would try them: each is refused with the
parameter named, or signs off in DRC, LVS and extraction (tests/cases/outside_gallery.toml)."""

import subprocess

import pytest

from cedprim import guard, hipo, mim, mirror, mos, pair
from cedprim.checks import ring_spacing

WIDE = dict(straps="wide")

# (label, builder); every one of these is drawn
DRAWN = [
    ("wide, smallest finger", lambda: mos.mos("nfet_01v8", w=0.93, l=0.15, fingers=1, source_columns=2,
                                              drain_columns=2, **WIDE)),
    ("wide pfet in a ring", lambda: mos.mos("pfet_01v8", w=0.93, l=0.15, fingers=2, dummies=1, gate="bottom",
                                            tap="ring", source_columns=2, drain_columns=2, **WIDE)),
    ("wide, longest gate, most dummies", lambda: mos.mos("nfet_01v8", w=20.0, l=20.0, fingers=3, dummies=4,
                                                         source_columns=4, drain_columns=4, **WIDE)),
    ("wide, 16 LVT fingers", lambda: mos.mos("pfet_01v8_lvt", w=20.0, l=0.35, fingers=16, dummies=1,
                                             source_columns=3, drain_columns=3, **WIDE)),
    ("wide, 16 um in a ring", lambda: mos.mos("nfet_01v8", w=16.0, l=0.15, fingers=2, dummies=1, gate="bottom",
                                              tap="ring", source_columns=3, drain_columns=2, **WIDE)),
    ("wide, tall buses", lambda: mos.mos("pfet_01v8", w=7.3, l=0.5, fingers=5, dummies=2, gate="bottom",
                                         source_columns=2, drain_columns=3, **WIDE)),
    ("wide, 64 fingers", lambda: mos.mos("nfet_01v8", w=1.5, l=0.15, fingers=64, source_columns=2,
                                         drain_columns=2, **WIDE)),
    ("wide LVT in a ring", lambda: mos.mos("pfet_01v8_lvt", w=3.3, l=0.6, fingers=3, dummies=1, gate="bottom",
                                           tap="ring", source_columns=3, drain_columns=2, **WIDE)),
    ("wide, two tap rows", lambda: mos.mos("nfet_01v8", w=14.6, l=0.25, fingers=4, dummies=2, source_columns=2,
                                           drain_columns=2, **WIDE)),
    ("wide, odd fingers", lambda: mos.mos("nfet_01v8", w=2.45, l=0.15, fingers=7, dummies=3, source_columns=4,
                                          drain_columns=2, **WIDE)),
    ("rail nfet in a ring", lambda: mos.mos("nfet_01v8", w=13.9, l=0.15, fingers=3, gate="bottom", tap="ring")),
    ("rail LVT", lambda: mos.mos("pfet_01v8_lvt", w=5.0, l=1.0, fingers=5, dummies=3, source_columns=3,
                                 drain_columns=3)),
    ("pfet pair", lambda: pair.pair("pfet_01v8", w=3.0, l=0.35, unit_fingers=4, units=2, pattern="centroid",
                                    dummies=2)),
    ("nfet quad", lambda: pair.pair("nfet_01v8", w=1.2, l=0.2, unit_fingers=2, units=2, pattern="quad",
                                    dummies=1)),
    ("nfet mirror", lambda: mirror.mirror("nfet_01v8", w=1.5, l=0.4, unit_fingers=2, ratios=(1, 3), dummies=1)),
    ("LVT mirror", lambda: mirror.mirror("pfet_01v8_lvt", w=2.0, l=0.5, unit_fingers=2, ratios=(1, 2, 2),
                                         dummies=1)),
    ("LVT nfet start finger", lambda: mos.mos("nfet_01v8_lvt", w=4.0, l=0.15, fingers=1, dummies=0)),
    ("LVT nfet rows", lambda: mos.mos("nfet_01v8_lvt", w=1.0, l=0.25, fingers=8, dummies=1, rows=2)),
    ("LVT nfet pocket", lambda: guard.pocketed(mos.body_open("nfet_01v8_lvt", w=2.0, l=0.15, fingers=2,
                                                             dummies=1))),
    ("wide LVT nfet in a p+ ring", lambda: guard.around(
        mos.mos("nfet_01v8_lvt", w=6.0, l=0.15, fingers=4, dummies=1, source_columns=3, drain_columns=3, **WIDE),
        "substrate")),
    ("MIM array", lambda: mim.mim_array(w=7.0, l=4.0, rows=3, columns=2, dummies=True)),
    ("string", lambda: hipo.hipo_string(length=5.0, segments=3, dummies=False)),
    ("wide nfet in an n-well ring", lambda: guard.around(mos.mos("nfet_01v8", w=2.0, l=0.15, fingers=2, dummies=1,
                                                                 source_columns=2, drain_columns=2, **WIDE),
                                                         "nwell")),
    ("smallest nfet in an n-well ring", lambda: guard.around(mos.mos("nfet_01v8", w=0.42, l=0.15, fingers=1),
                                                             "nwell")),
    ("pfet in a substrate ring", lambda: guard.around(mos.mos("pfet_01v8", w=4.0, l=0.25, fingers=2, dummies=1),
                                                      "substrate")),
    ("nfet pocket", lambda: guard.pocketed(mos.body_open("nfet_01v8", w=4.0, l=0.25, fingers=4, dummies=1))),
    ("wide pfet pocket", lambda: guard.pocketed(mos.mos("pfet_01v8", w=5.0, l=0.5, fingers=2, source_columns=2,
                                                        drain_columns=2, **WIDE))),
    ("LVT pfet with a ring in a pocket", lambda: guard.pocketed(mos.mos("pfet_01v8_lvt", w=1.0, l=0.35,
                                                                        fingers=2, dummies=1, tap="ring"))),
    # rings of the body's own type
    ("smallest nfet in its p+ ring", lambda: guard.around(mos.mos("nfet_01v8", w=0.42, l=0.15, fingers=1),
                                                          "substrate")),
    ("nfet rows in a p+ ring", lambda: guard.around(mos.mos("nfet_01v8", w=1.0, l=0.25, fingers=16, dummies=2,
                                                            rows=4), "substrate")),
    ("wide nfet with two tap rows in a p+ ring", lambda: guard.around(
        mos.mos("nfet_01v8", w=16.0, l=0.18, fingers=2, dummies=1, source_columns=3, drain_columns=3, **WIDE),
        "substrate")),
    ("nfet pair in a p+ ring", lambda: guard.around(pair.pair("nfet_01v8", w=1.0, l=0.3, unit_fingers=2, units=2,
                                                              pattern="centroid", dummies=1), "substrate")),
    ("body-open nfet in a p+ ring", lambda: guard.around(mos.body_open("nfet_01v8", w=2.0, l=0.15, fingers=4,
                                                                       dummies=1), "substrate")),
    ("smallest pfet in its n-well ring", lambda: guard.around(mos.mos("pfet_01v8", w=0.42, l=0.15, fingers=1),
                                                              "nwell")),
    ("LVT pfet in an n-well ring", lambda: guard.around(mos.mos("pfet_01v8_lvt", w=3.0, l=0.5, fingers=6,
                                                                dummies=2, gate="bottom"), "nwell")),
    ("wide LVT in an n-well ring", lambda: guard.around(
        mos.mos("pfet_01v8_lvt", w=20.0, l=0.35, fingers=4, dummies=1, source_columns=3, drain_columns=3, **WIDE),
        "nwell")),
    ("wide pfet with two tap rows in an n-well ring", lambda: guard.around(
        mos.mos("pfet_01v8", w=15.0, l=0.15, fingers=2, source_columns=2, drain_columns=2, **WIDE), "nwell")),
    ("pfet rows in an n-well ring", lambda: guard.around(mos.mos("pfet_01v8", w=1.0, l=0.5, fingers=4, dummies=1,
                                                                 rows=4), "nwell")),
    ("pfet with its own ring in an n-well ring", lambda: guard.around(mos.mos("pfet_01v8", w=2.0, l=0.25,
                                                                             fingers=2, dummies=1, tap="ring"),
                                                                     "nwell")),
    ("pfet mirror in an n-well ring", lambda: guard.around(mirror.mirror("pfet_01v8", w=1.5, l=0.5, unit_fingers=2,
                                                                         ratios=(1, 2), dummies=1), "nwell")),
    ("body-open pfet in an n-well ring", lambda: guard.around(mos.body_open("pfet_01v8", w=2.0, l=0.25, fingers=2,
                                                                            dummies=1), "nwell")),
]

# (builder, parameter that the refusal names)
REFUSED = [
    (lambda: guard.pocketed(mos.body_open("pfet_01v8", w=1.0, l=0.25, fingers=2)), "body"),
    (lambda: guard.guard_ring("nwell", 2.005, 3.0), "width"),
    (lambda: mos.mos("nfet_01v8", w=0.925, l=0.15, source_columns=2, drain_columns=2, **WIDE), "w"),
    (lambda: mos.mos("nfet_01v8", w=2.0, l=0.15, source_columns=1, drain_columns=2, **WIDE), "source_columns"),
    (lambda: guard.around(mos.mos("pfet_01v8", w=2.0, l=0.25, fingers=2), "nwell", well="ring"), "well"),
    (lambda: guard.around(mos.mos("nfet_01v8", w=2.0, l=0.25, fingers=2), "nwell", well="fill"), "well"),
    (lambda: guard.around(mos.mos("nfet_01v8", w=2.0, l=0.25, fingers=2), "substrate", net="VSUB"), "net"),
    (lambda: guard.around(mos.body_open("pfet_01v8", w=2.0, l=0.25, fingers=2), "substrate"), "kind"),
    (lambda: guard.around(guard.pocketed(mos.body_open("nfet_01v8", w=2.0, l=0.25, fingers=2)), "substrate"),
     "primitive"),
]


@pytest.fixture(scope="module")
def drawn(root):
    names = []
    for folder in ("gds", "spice"):
        (root / "build" / "outside" / folder).mkdir(parents=True, exist_ok=True)
    for _label, build in DRAWN:
        cell = build()
        cell.write_gds(root / "build" / "outside" / "gds" / f"{cell.name}.gds")
        cell.write_spice(root / "build" / "outside" / "spice" / f"{cell.name}.spice")
        names.append(cell.name)
    return names


def test_the_config_lists_every_drawn_set(root, drawn):
    text = (root / "tests" / "cases" / "outside_gallery.toml").read_text()
    listed = [line.strip().strip('",') for line in text.splitlines() if line.strip().startswith('"')]
    assert listed == drawn


def test_sets_outside_the_gallery_sign_off_in_drc_lvs_and_extraction(root, drawn):
    result = subprocess.run(["signoff", "run", "tests/cases/outside_gallery.toml", "--only", "drc,lvs,pex"],
                            cwd=root, capture_output=True, text=True)
    report = result.stdout + result.stderr
    for check in ("drc", "lvs", "pex"):
        assert f"PASS  {check:<12} {len(drawn)} of {len(drawn)} items passed" in report, report


def test_rings_outside_the_gallery_keep_their_spacing(root, drawn):
    rings = [name for name in drawn if name.endswith(("_gs", "_gn"))]
    assert len(rings) == 17
    for name in rings:
        passed, lines = ring_spacing.check(root / "build" / "outside" / "gds" / f"{name}.gds")
        assert passed, "\n".join(lines)


@pytest.mark.parametrize("build, parameter", REFUSED)
def test_sets_that_cannot_be_drawn_are_refused_by_name(build, parameter):
    with pytest.raises(ValueError, match=rf"^{parameter}:"):
        build()
