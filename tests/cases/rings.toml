# Guard rings drawn alone, outside the gallery, for tests/test_ring_alone.py: sign-off's DRC
# judges them here; its LVS refuses a schematic that holds no device (signoff/pending, the
# 'tool:' row cedprim:guard:ring_alone_lvs), so the own check of cedprim.checks.guard stands in
include = "signoff/primitives.limits.toml"
name = "rings"

[library]
cells = ["guard_substrate_ring_2x2", "guard_nwell_ring_2p01x2p01", "guard_nwell_fill_2x2", "guard_substrate_ring_1x40"]
layout = "build/cases/gds/{cell}.gds"
schematic = "build/cases/spice/{cell}.spice"
parasitics = "c"
