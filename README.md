# cedprim

cedprim is a library of SKY130 layout primitives written in Python on klayout.db, and the
blocks that we build from it for a duty-cycled VHF/UHF broadcast receiver (1.8 V devices).
Every generator writes one GDS cell and one SPICE subcircuit, and every cell is signed off on
its own. The first block, an inductorless noise-cancelling common-gate LNA, and the DLL for
the multiphase LO follow on the same library.

## Set-up

Two commands do everything:

    make          # installs the Python packages, builds every layout and netlist into build/
    make check    # unit tests, then `signoff run` on every configuration under signoff/

`make check` is what CI runs (`.ci/run`). It needs these tools on the machine, none of which
is copied into the project:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC, LVS, Magic extraction, benches at the locked corners, faults |
| ngspice 45 | benches and the tests' second simulations |
| Magic 8.3, netgen, KLayout 0.30 | called by `signoff` |
| the sky130A kit under `$PDK_ROOT` | layers, rules and models; `PDK_ROOT` must be set, and nothing falls back to a fixed folder |
| Python 3.11 | klayout, gdstk, numpy, scipy, sympy, jinja2 and pytest, installed by `make` from pyproject.toml |

CI time: `.ci/run` on a clean clone with an empty HOME took 8 min 35 s (515 s) of wall time on this
machine's 8 cores, on commit d7ffbfa; the unit tests took 2 min 49 s and the LNA's benches 291 s.
Pinned to 2 of the 8 cores with `taskset -c 0,1`, on commit 0060837, it took 23 min 47 s
(1427 s): unit tests 3 min 50 s, the LNA's benches 1044 s. During that run `make crossings` used
the other six cores. `make crossings` and `make mc N=...` are outside CI.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the open list, signoff/pending, which CI prints at the end
of every run. Read `signoff help` for what each check does.

## Layout of the repository

| path | content |
|---|---|
| cedprim/ | the primitive library: tech.py (layers and rules), draw.py, mos.py, guard.py, spice.py, gallery.py |
| design/lna/ | the LNA: its schematic template, bias reference, sizing model and loop, and the committed sizes |
| benches/ | ngspice decks that `signoff` runs, and their post scripts |
| signoff/ | the sign-off configurations, the locked limits (copied, never edited) and the open list |
| doc/ | design notes and the design review table |
| tests/ | pytest; tests/cases holds inputs that we write, tests/fixtures files taken from elsewhere, tests/faults the planted-bug patches |

Other targets: `make size` reruns the LNA's sizing loop and rewrites design/lna/sizes.toml
(commit the result), `make gallery` rebuilds the primitive gallery, and `make generate` rewrites the
files made from the gallery list (signoff/primitives.toml and benches/drive.sp), which are
committed and checked against the generator by the tests.
