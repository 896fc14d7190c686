Primitive library: devices and guard rings
==========================================

Every primitive is a Python function that draws one cell in a klayout.db layout and writes
its SPICE subcircuit beside it. Layer numbers and rule values live only in
``cedprim/tech.py``, each under the rule name of the kit's KLayout deck or, where that deck
has no such rule, Magic's tech file. All shapes sit on the 5 nm grid in a 1 nm database
unit.

Multi-finger devices
--------------------

``cedprim.mos.mos`` draws an nfet_01v8 or pfet_01v8 as upright fingers on one diffusion
strip. The gate fingers join a contacted poly bar on one side, and the sources run through li
and met1 to a rail on the other side. Each drain strip carries a column of via1 up to a met2
bus that lies across the diffusion, so the drain crosses the source metal without a detour.
With ``gate="bottom"`` the whole cell is mirrored, which puts the gate bar below and the rail
and tap above.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - range
     - default
   * - device
     - nfet_01v8, pfet_01v8
     - nfet_01v8
   * - w (finger width)
     - 0.42 to 20 um, on the 5 nm grid
     - 0.42
   * - l
     - 0.15 to 20 um, on the 5 nm grid
     - 0.15
   * - fingers
     - 1 to 64
     - 1
   * - dummies (a side)
     - 0 to 4
     - 0
   * - gate
     - top, bottom
     - top
   * - tap
     - none, row, ring
     - row
   * - source_columns, drain_columns
     - 1 to 4 contact columns a strip
     - 2, 1

A parameter outside its range raises ``ValueError`` with the parameter's name and range, and
a kit other than sky130A is refused. The cell name is built from every parameter, so two
parameter sets never share a name (``nfet_01v8_w1_l0p15_f8_d2_gt_trow``, with ``_c31`` added
when the contact columns differ from the defaults).

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - drawn as
   * - D
     - met2
     - bus over the diffusion, via1 on every drain strip
   * - G
     - met1
     - bar over the contacted poly bar
   * - S
     - met1
     - rail beside the diffusion, joined to every source strip in li and met1
   * - B
     - met1
     - tap row beyond the rail, or the closed ring

Dummy fingers sit on the same diffusion at both ends. Their gates share a contacted poly bar
level with the source rail, and gate and both sides are tied to the end terminal beside them,
so LVS drops them as shorted devices. With an even finger count both ends are sources. With an
odd count the right end is a drain and its dummies hang on the drain, which adds their
junction capacitance to it. Use even finger counts where the drain node matters.

``tap="none"`` leaves the body open, for a device placed inside a larger ring. Every gallery
cell ties its body through a row or a ring, because it is signed off on its own.

Contacts and drive
~~~~~~~~~~~~~~~~~~

Magic extracts 185 ohm for each contact on n+ diffusion, 585 ohm on p+, and 120 ohm/sq for the
n+ diffusion between a contact and the gate. Those values set how much drain current a drawn
device loses against the bare kit device, which the library's binding row holds at 95 % or
more at VGS = VDS = 0.9 V over the gallery and the three corners. A source strip between two
fingers carries the current of both, and a source resistance degenerates the device while a
drain resistance in saturation barely matters. Source strips therefore hold two contact
columns by default and drain strips one, which keeps the drain capacitance low. In a sweep
run while the generator was written, and not kept in the project, one column on every strip
left the eight-finger nfets at 92.8 % (0.42 um fingers) and 94.3 % (1 um fingers) in the ff
corner, and a third or fourth column added no more than 0.8 %.

The worst gallery cells are the minimum-length nfets with eight fingers, at 95.4 % in the ff
corner (table below). Wider fingers lose more: 5 um fingers at L = 0.15 um keep 91.3 % at ff
(``tests/test_wide_finger.py`` on commit d5a6cc4), and in the same sweep a third or fourth contact column did
not recover it. That case is listed as the miss ``cedprim:miss:drive_wide_finger``. At
minimum length we use fingers of 1 um or less, which also keeps the gate resistance low.

One kit device a finger
~~~~~~~~~~~~~~~~~~~~~~~

The subcircuit holds one kit device for each drawn finger (``XM1`` to ``XMn``, each with the
finger's W and L and ``nf=1``), which is also how Magic extracts the layout. The kit's model
scales its corner shift of threshold by the instance width. One instance of eight 0.42 um
fingers written as ``W=3.36 nf=8`` carries the same current as eight separate fingers at tt,
but 137.8 % of it at ss and 70.1 % at ff (the deck of ``tests/test_finger_model.py``, run on
commit d5a6cc4). A schematic in
that form would disagree with its own extracted layout by that much at the extreme corners.

Note that the kit's models need ngspice's HSPICE mode (``set ngbehavior=hsa`` in
``.spiceinit``), which sign-off sets. Without it a multi-finger instance reads far off, so
every plain ngspice run in the tests sets it as well (``tests/plain_ngspice.py``).

Guard rings
-----------

``cedprim.guard`` draws closed tap rings: a p+ substrate ring in psdm, and an n-well ring of
n+ tap in nsdm with its n-well. The tap is 0.29 um wide, one contact and its enclosure, with
li and met1 over the whole loop. Contacts on each side are spread evenly over the side's
length, so neighbours are never more than 0.68 um apart, centre to centre, and the corners hold
contacts too.

``guard.surround`` places a ring around whatever a cell already holds. It finds the inner
tap edge from the clearance of every drawn layer to the ring (diffusion and tap at difftap.3,
poly at poly.4, li at li.3, met1 at m1.2, poly contacts at licon.9 or licon.14, same-type
implants at their spacing). An n-well ring is either filled, as the body of a pfet inside it,
or hollow. A hollow ring's well reaches 0.37 um inside its tap so that it is nwell.1 wide, and
n-diffusion inside keeps difftap.9 from that inner well edge. ``guard.around`` adds a ring to
a finished primitive as one more port (VSUB or VNW), and ``guard.guard_ring`` draws a ring on
its own around an empty box.

Gallery and sign-off
--------------------

``cedprim/gallery.py`` holds the parameter sets that are signed off on their own: nfets and
pfets at minimum width and length, at L = 0.5 and 1 um, with 1, 2 and 8 fingers, 0, 1 and 2
dummies a side, gate bars on both sides, tap rows and rings, and one device of each kind inside
the other kind of guard ring. ``make`` writes them to ``build/gds/primitives`` and
``build/spice/primitives``. The same list generates ``signoff/primitives.toml`` and the drive
bench ``benches/drive.sp`` (``make generate``), and a test checks that both committed files
equal the generator's output.

The drive bench places every gallery cell beside the bare kit devices, one a finger, at
VGS = VDS = 0.9 V, and its post script ``benches/drive.py`` prints the lowest ratio of drain
currents as ``ratio_min_pct``. ``tests/test_drive.py`` runs one cell again outside the bench,
from the netlist of ``signoff extract`` in plain ngspice, and requires the two ratios to agree
within 0.5 %. At tt they gave 96.6516 % and 96.652 % for nfet_01v8_w1_l0p15_f8_d2_gt_trow
(``tests/test_drive.py`` on commit d5a6cc4).

Two faults guard the generators, each a patch in ``tests/faults`` that sign-off plants in a
copy of the project:

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
   * - drain_gate_short
     - one met1 strap from a drain strip to the gate bar of nfet_01v8_w0p42_l0p15_f2_d1_gt_trow
     - lvs
   * - spacing_cut
     - the tap row's met1 of nfet_01v8_w0p42_l0p15_f1_d0_gt_trow widened to 0.10 um from the source rail
     - drc

The drive bench was also run once outside CI at the crossings that the supply and temperature
ranges allow (``signoff run tests/cases/primitives_crossings.toml --only spec`` on commit
e2ece9b). Every crossing holds the row:

.. list-table::
   :header-rows: 1

   * - crossing
     - lowest drive (%)
     - cell
   * - ss, -40 C, 1.62 V
     - 97.61
     - nfet_01v8_w1_l0p15_f8_d2_gt_trow
   * - ff, 85 C, 1.62 V
     - 95.74
     - nfet_01v8_w0p42_l0p15_f8_d2_gt_trow
   * - ss, 85 C, 1.8 V, low passives
     - 97.45
     - pfet_01v8_w2_l0p15_f8_d2_gt_trow
   * - ff, -40 C, 1.98 V, high passives
     - 95.38
     - nfet_01v8_w1_l0p15_f8_d2_gt_trow
   * - sf, 27 C, 1.8 V
     - 95.78
     - nfet_01v8_w0p42_l0p15_f8_d2_gt_trow
   * - fs, 27 C, 1.8 V
     - 96.60
     - pfet_01v8_w0p42_l0p15_f8_d2_gt_tring

The passive corners leave the figure unchanged against ss and ff, because Magic's wire
resistances do not follow the kit's resistor corner.

The table below is written by ``python3 doc/gallery_table.py`` from a whole sign-off run.

.. include:: primitives_gallery.rst
