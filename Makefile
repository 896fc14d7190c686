# cedprim: build every layout and netlist, then test and sign off
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES = $$($(PYTHON) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')

.PHONY: all install gallery generate size crossings mc test check-centroid check-guard signoff check clean

GALLERY := build/gds/primitives/.built

all: install $(GALLERY) build/spice/lna.spice

install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore $(PACKAGES)
	@mkdir -p build && touch $@

# the stamp keeps make check to one gallery build; make gallery always rebuilds
$(GALLERY): build/.installed $(wildcard cedprim/*.py)
	$(PYTHON) -m cedprim.gallery build
	@touch $@

gallery: install
	$(PYTHON) -m cedprim.gallery build
	@touch $(GALLERY)

build/spice/lna.spice: build/.installed design/lna/lna.spice.j2 design/lna/reference.spice.j2 design/lna/sizes.toml design/lna/schematic.py
	$(PYTHON) -m design.lna.schematic --output $@

# the LNA's sizes from its operating point, committed; takes a few minutes
size: install
	$(PYTHON) -m design.lna.sizing --output design/lna/sizes.toml

# the LNA at the crossings, outside CI; writes doc/lna_crossings.rst, committed
crossings: all
	$(PYTHON) -m design.lna.crossings

# IIP2 over N mismatch samples a corner, outside CI; writes doc/lna_mc.rst, committed
N ?= 40
mc: all
	$(PYTHON) -m design.lna.montecarlo --samples $(N)

# files made from the gallery list, committed
generate:
	$(PYTHON) -m cedprim.gallery config --output signoff/primitives.toml
	$(PYTHON) -m cedprim.gallery deck --output benches/drive.sp
	$(PYTHON) -m cedprim.gallery mirror --output benches/mirror.sp
	$(PYTHON) -m cedprim.gallery passives --output benches/passives.sp

test: all
	$(PYTHON) -m pytest -q tests

# own layout checks on every built cell that ships
check-centroid: all
	$(PYTHON) -m cedprim.checks.centroid --gallery build/gds/primitives

check-guard: all
	$(PYTHON) -m cedprim.checks.guard --gallery build/gds/primitives

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test
	$(MAKE) check-centroid
	$(MAKE) check-guard
	$(MAKE) signoff

clean:
	rm -rf build
