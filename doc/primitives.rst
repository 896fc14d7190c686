Primitive library: devices, pairs, mirrors, passives and guard rings
====================================================================

Every primitive is a Python function that draws one cell in a klayout.db layout and writes
its SPICE subcircuit beside it. Layer numbers and rule values live only in
``cedprim/tech.py``, each under the rule name of the kit's KLayout deck or, where that deck
has no such rule, Magic's tech file. All shapes sit on the 5 nm grid in a 1 nm database
unit.

Multi-finger devices
--------------------

``cedprim.mos.mos`` draws an nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt as upright
fingers on one diffusion strip. The gate fingers join a contacted poly bar on one side, and the
sources run through li and met1 to a rail on the other side. Each drain strip carries a column
of via1 up to a met2 bus that lies across the diffusion, so the drain crosses the source metal
without a detour. With ``gate="bottom"`` the whole cell is mirrored, which puts the gate bar below and
the rail and tap above. The LVT devices get the lvtn implant over their diffusion, 0.18 um
beyond every gate (lvtn.4b).

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - range
     - default
   * - device
     - nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt
     - nfet_01v8
   * - w (finger width)
     - 0.42 to 20 um, on the 5 nm grid
     - 0.42
   * - l
     - 0.15 to 20 um (pfet_01v8_lvt from 0.35 um), on the 5 nm grid
     - 0.15
   * - fingers
     - 1 to 64 a row
     - 1
   * - dummies (a side)
     - 0 to 4
     - 0
   * - gate
     - top, bottom
     - top
   * - tap
     - row, ring
     - row
   * - source_columns, drain_columns
     - 1 to 4 contact columns a strip
     - 2, 1
   * - rows
     - 1 to 16, at least four fingers a row above 1
     - 1
   * - straps
     - rail, wide (wide: w from 0.93 um, 2 to 4 contact columns a strip, rows = 1)
     - rail
   * - gate_contacts
     - 1 to 4 rows of poly contacts in every gate bar
     - 1

A parameter outside its range raises ``ValueError`` with the parameter's name and range, and
a kit other than sky130A is refused. The kit is found under ``PDK_ROOT`` only. An unset
variable, or a folder without sky130A, stops with an error that names ``PDK_ROOT``. The cell
name is built from every parameter, so two parameter sets never share a name
(``nfet_01v8_w1_l0p15_f8_d2_gt_trow``, with ``_c31`` added when the contact columns differ
from the defaults, ``_r4`` for four rows, ``_gc4`` for four gate contact rows and ``_sw`` for
the wide drawing).

Every parameter set that ``mos`` accepts gives a cell that is DRC and LVS clean on its own.
The gallery holds every parameter at both ends of its range (below), so sign-off checks that
on every landing. ``tests/test_outside_gallery.py`` also draws 37 sets of every generator
outside the gallery, as a new user might try them (wide fingers at the ends of their range,
pairs, mirrors, a MIM array, a string, rings of both types around devices, pairs and mirrors,
and pockets with nfets and pfets), and runs sign-off's DRC, LVS and extraction on them
(``tests/cases/outside_gallery.toml``), and checks that nine sets that cannot be drawn are
refused with the parameter named. These sets are refused rather than drawn:

.. list-table::
   :header-rows: 1

   * - parameter set
     - why
   * - ``tap="none"``
     - the body port has nothing to be labelled on, and a pfet's n-well has no tap (nwell.4,
       LU.3). ``mos.body_open`` draws a single row without a tap for the pairs and mirrors,
       which tie the body themselves.
   * - rows above 1 with fewer than four fingers a row
     - the drain bus is too short for a source strap and a drain strap beside each other
   * - rows above 1 with fingers wider than about 13.9 um
     - a row reaches a tap row on one side only, and the far end of the finger would lie
       further than 15 um from it (LU.2, LU.3)
   * - ``straps="wide"`` with one contact column in a strip
     - a met2 strap over one column is 0.26 um wide, too narrow for a via2 with its met2
       enclosure (via2.4)
   * - ``straps="wide"`` with fingers under 0.93 um
     - the strips must hold a source bus and a drain bus in met3, each 0.33 um tall for a via2
       with its met3 enclosure (m3.4), 0.3 um apart (m3.2)
   * - ``straps="wide"`` with rows above 1
     - the gate bars at both ends leave no rail to share between rows

A single row with fingers wider than about 13.9 um gets a second tap row above the gate bar,
so that no diffusion lies more than 14.5 um from a tap contact. The body port is labelled on
the row below the rail, and the second row joins it through the substrate or the n-well.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer (one row)
     - layer (rows)
     - drawn as
   * - D
     - met2
     - met4
     - bus over each row's diffusion, via1 on every drain strip; with rows, met3 straps up to
       a met4 plate over the upper half
   * - G
     - met1
     - met2
     - bar over the contacted poly bar; with rows, a met2 strap left of the cell joins the bars
   * - S
     - met1
     - met4
     - rail beside the diffusion, joined to every source strip in li and met1; with rows, met3
       straps up to a met4 plate over the lower half
   * - B
     - met1
     - met1
     - tap row beyond the rail, or the closed ring

In the wide drawing (below) S and D are met3 buses across the strips and G is the met1 of the
gate bar on the gate side; B is as in one row.

Dummy fingers sit on the same diffusion at both ends. Their gates share a contacted poly bar
level with the source rail, and gate and both sides are tied to the end terminal beside them,
so LVS drops them as shorted devices. With an even finger count both ends are sources. With an
odd count the right end is a drain and its dummies hang on the drain, which adds their
junction capacitance to it. Use even finger counts where the drain node matters.

Rows
~~~~

A large device is drawn as several rows of the same fingers (``rows``). Row 1 is row 0
mirrored about the centre line of its gate bar, and row 2 is row 1 mirrored about the centre
line of its tap row, so two rows share every gate bar and every tap row and the stack repeats
every two rows. The rails of a stack are two contacts tall. Source and drain straps in met3
alternate over the drain bus, one pair about every 2.4 um. A source strap lands on every rail
through via1 and via2, a drain strap on every drain bus through via2, and each strap reaches
its met4 plate through via3. The gate bars are joined by a met2 strap to the left of the cell.
Each row keeps a tap row within reach of its fingers, so the stack needs no ring, although a
ring can be added.

Wide drawing
~~~~~~~~~~~~

``straps="wide"`` draws one row for fingers that are wide rather than many. Every strip, the
dummies' strips too, carries li, met1 and met2 over its whole length, joined by mcons and
via1s all along it, so no current has to run along the diffusion or the li. Horizontal met3
buses cross the strips, a source bus and a drain bus in turn for about every 5 um of finger
(``BUS_PAIR_PITCH``), each landing through via2s on every strip of its net. A bus stays at
most 3 um tall, more pairs being added where it would grow past that, since wider met3 takes
0.4 um of spacing (m3.3d). Each finger runs from a contacted poly bar above the diffusion to a
second one below it, and a met1 connector left of the strips joins the two bars, so the gate
is contacted at both ends. The dummy gates have bars of their own beside the lower bar, tied
in li to the dummy strips, which reach their net through the buses. The tap row lies below
the lower bar, and a second tap row above the upper bar where a finger is too wide for one
(LU.2, LU.3), as in the rail drawing. The subcircuit is the same: one kit device a finger.

Contacts and drive
~~~~~~~~~~~~~~~~~~

Magic extracts 185 ohm for each contact on n+ diffusion, 585 ohm on p+, and 120 ohm/sq for the
n+ diffusion between a contact and the gate. Those values set how much drain current a drawn
device loses against the bare kit device, which the library's binding row holds at 95 % or
more at VGS = VDS = 0.9 V over the gallery and the three corners. A source strip between two
fingers carries the current of both, and a source resistance degenerates the device while a
drain resistance in saturation barely matters. Source strips therefore hold two contact
columns by default and drain strips one, which keeps the drain capacitance low. Each finger
takes its current mostly through the column beside it, so a minimum-length nfet finger of
1 um sees about 80 ohm of source wiring in the extracted netlist, and loses about 3.5 % of its
drive at ff on that alone.

Wide fingers and large devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At minimum length, wide nfet fingers and large nfets lose more than the 5 % that the drive row
allows, in the ff corner. The study below (``doc/drive_study.py``) extracts each drawing with
``signoff extract`` and simulates it against bare kit devices. For the eight 5 um fingers it
first sets the wire resistors of all but some nets to nothing, which shows where the current
is lost. The whole loss is in the wiring, and almost all of it on the source side. The drain
wiring costs about 1 %, and the gate and body wiring and the junction areas and perimeters
that Magic writes (AS, AD, PS, PD) cost nothing at DC. In the extracted netlist each finger's
source is a single node, joined to the contacts through the resistor network, so a 5 um finger
gains little from its fourteen contacts in a row, and a third or fourth contact column helps
by about 1 %.

For the same 40 um as 1 um fingers the loss falls, and it falls further in rows, but no
drawing reached 95 % at ff. At 240 um, the size of the LNA's input device, three drawings of
the straps of a stack were tried, and the best keeps 94.2 % at ff. The generator keeps the last
of them. Both cases stay listed as misses (``cedprim:miss:drive_wide_finger`` and
``cedprim:miss:drive_rows_min_length``, ``tests/test_wide_finger.py``).

The LNA's plan (revision 3) draws its devices in few wide fingers, so each wide size that it
needs was tried in the rail drawing and in the wide drawing with two, three and, for the
nfets, four contact columns a strip, eight fingers each (the wide sizes table below, the study
run on commit 21a19ba and again on 0c679e3 with the same figures). Three contact columns beat
two by 1.2 to 5.2 % at ff for every size but the pfet_01v8 switch size, and four give nothing
more.
In Magic's netlist each finger's source and drain are one node, joined to the contacts through
the diffusion, so a wider strip with more columns lowers that path while the metal straps
only remove the rail's share. The outcome by size, at its worst corner:

.. list-table::
   :header-rows: 1

   * - size (W/L, um)
     - best drawing
     - worst drive (%)
     - outcome
   * - pfet_01v8_lvt 10/0.35
     - wide, three columns
     - 96.72 at ff
     - in the gallery under the drive row
   * - pfet_01v8_lvt 20/0.35
     - wide, three columns
     - 96.35 at ff
     - in the gallery under the drive row
   * - pfet_01v8 20/0.25
     - wide, two columns
     - 98.94 at ss
     - in the gallery under the drive row
   * - nfet_01v8 5/0.15
     - wide, three columns
     - 93.26 at ff
     - miss, ``cedprim:miss:drive_wide_5um``
   * - nfet_01v8 10/0.15
     - wide, three columns
     - 92.78 at ff
     - miss, ``cedprim:miss:drive_wide_10um``
   * - nfet_01v8 20/0.18
     - wide, three columns
     - 94.11 at ff
     - miss, ``cedprim:miss:drive_wide_20um_switch``

A size that misses the drive row stays out of the gallery, since the row is binding and met
and a gallery cell under it would fail sign-off on every landing (review V2). Each such size
carries its drawings in the table below and stands as a listed miss with its best figure in
``tests/test_wide_finger.py``; the LNA signs it off for DRC and LVS inside its own
configuration. The pfets pass partly because at 0.9 V of gate drive they carry far less
current than an nfet of the same size, so the same wiring costs them less. The pfet_01v8
switch size is close to its threshold there: its eight fingers carry 93 uA at tt in the
sign-off run on commit 21a19ba against 2.19 mA for the eight 10 um LVT fingers, so its 98.9 %
says little about its wiring at a switch's full gate drive, which the drive row does not
measure.

The LNA's signal-path fingers are in the last table below, in the wide drawing with two and
three columns, and the same run writes every eight-finger figure to a data file for the LNA's
sizing study. In the run on 0c679e3 the nfet_01v8 3/0.15 um finger of M1 and M3 keeps 94.96 %
at ff in three columns and the 5 um finger of M1c and M3c 93.26 %, under the drive row, while
M2, M4, M5 and the switch keep 96.5 % or more at every corner in both drawings.

The LNA reference's start finger, nfet_01v8_lvt 4/0.15 um as one finger, stays out for the same
reason. It keeps 94.62 % at ff in the wide drawing with three columns
(``tests/test_wide_finger.py``, cedprim:miss:drive_lvt_start), against 94.41 % in the rail
drawing with two and 93.78 % in the wide drawing with four (a sign-off run of those cells
outside the project, on the tree that adds nfet_01v8_lvt). As a start switch its drive at
0.9 V sets no figure of the LNA. ``tests/test_outside_gallery.py`` signs off the start size
and three other LVT nfet drawings in DRC, LVS and extraction.

.. include:: drive_study.rst

Gate resistance
~~~~~~~~~~~~~~~

A finger contacted at both ends has a distributed gate resistance of a twelfth of its
end-to-end poly resistance, W/L times the sheet value: 267.8 ohm for a 10/0.15 um finger at the
kit's 48.2 ohm/sq (Magic's tech file), against a third of it, 1.07 kohm, for one end only.
Magic joins a finger's gate at one node in its middle instead, so the extracted value is about
W/L x 48.2 / 4 plus the poly and contact at each end: ``tests/test_gate_resistance.py``
(run by .ci/run on commit 6543c8b) extracts 917.8 ohm for that finger in the wide drawing and 1,832.8 ohm in the rail drawing,
gated at one end, each within 25 % of that single-node hand value, and the two a factor of
about 2 apart. Against the distributed hand value the extraction is 3.4 times too high, which
the test keeps as a listed miss (``cedprim:miss:gate_resistance_distributed``): the LNA's
noise figure after extraction carries that excess gate resistance of its wide fingers, and
its noise budget states both values.

A cell of many fingers adds its gate bars and their wiring to that. ``cedprim.network`` reads
the netlist of ``signoff extract`` (kit devices, wire resistors and capacitors, any other line
refused) and solves the gate's resistor network as a conductance matrix. The gate port is
grounded, an equal current goes into the gate node of every finger, and the gate resistance
of the cell is the mean node voltage over the total current. This is the resistance whose
thermal noise the gates see together. Dummies are not fingers, so a device whose gate sits on
another port's network, or whose drain and source are one network, is left out. A node named
after the gate that no resistor joins to it, a missing port or a netlist without wire
resistors stops the reader with an error.

Eight fingers come out close to the one-finger hand value over eight: 40.24 ohm against
45.25 ohm for 3/0.15 um fingers in the wide drawing, and 40.92 ohm against 50.13 ohm for
1/0.15 um fingers in the rail drawing (``tests/test_gate_resistance.py`` on commit 2c3de7f,
which holds them within 25 %, so a factor of 2 or the ends left out would fail). At 64 fingers
the bars count. In the wide drawing with three contact columns, eight 3/0.15 um fingers extract
to 39.26 ohm and 64 to 10.76 ohm, so the resistance times the finger count grows from 314 to
688 ohm.

``gate_contacts`` adds rows of poly contacts to every gate bar, in both drawings and in
stacks of rows, with the li and met1 of the bar grown over them. One row, the default, draws
every cell as before. We compared the 101 cells of the gallery of commit 46f9d44 with the same
cells built on 060a825 by XOR in klayout.db, every layer and label, and found no difference. Note that the rows
stand 0.18 um apart, not at the 0.17 um of licon.2, and the mcon rows over them 0.20 um apart,
not at the 0.19 um of ct.2. Magic merges cuts at their least spacing into one contact, which it
joins to the net at a single node, and the bar's current then runs sideways through the li. In
trials (``signoff extract`` on the working tree before f7b6e63, not kept), two contact rows at
the least spacing raised eight 3/0.15 um wide fingers from 39.3 to 65.2 ohm, and three contact
rows kept apart but with their mcon rows at the least spacing raised 64 of them from 10.8 to
40.8 ohm. Four rows cost area, for example 220.0 um2 against 186.2 um2 for eight
10/0.35 um LVT fingers in the wide drawing (signoff run on eeb9287).

The table at the end of this section (``python3 doc/gate_resistance.py`` on commit cfac91b)
gives the gate resistance of the wide drawing at 3, 5 and 10 um and of the rail drawing at 1
and 3 um, nfet_01v8 at L = 0.15 um, each at 8 and 64 fingers, as four rows of sixteen in the rail
drawing, and with one to four contact rows. Further stacks and some pfet_01v8_lvt cells at
L = 0.35 um (the LNA's mirror) are measured with one and four rows. The extra rows take about
the same resistance off the ends whatever the finger width, so they matter most where the ends
and bars dominate, in short and many fingers:

.. list-table::
   :header-rows: 1

   * - cell
     - one row (ohm)
     - four rows (ohm)
     - removed
   * - wide, nfet_01v8, 8 x 3/0.15 um
     - 39.26
     - 34.31
     - 4.95 ohm, 13 %
   * - wide, nfet_01v8, 8 x 10/0.15 um
     - 110.25
     - 105.27
     - 4.97 ohm, 5 %
   * - wide, nfet_01v8, 64 x 3/0.15 um
     - 10.76
     - 6.07
     - 4.69 ohm, 44 %
   * - wide, nfet_01v8, 64 x 10/0.15 um
     - 22.11
     - 15.75
     - 6.36 ohm, 29 %
   * - rail, nfet_01v8, 8 x 1/0.15 um
     - 40.92
     - 28.59
     - 12.33 ohm, 30 %
   * - rail, nfet_01v8, 64 x 1/0.15 um
     - 6.47
     - 3.80
     - 2.67 ohm, 41 %
   * - rail, nfet_01v8, 4 rows of 16 x 1/0.15 um
     - 10.73
     - 7.04
     - 3.70 ohm, 34 %
   * - rail, nfet_01v8, 4 rows of 60 x 1/0.15 um
     - 8.04
     - 4.52
     - 3.52 ohm, 44 %
   * - wide, pfet_01v8_lvt, 64 x 3/0.35 um
     - 7.37
     - 3.60
     - 3.77 ohm, 51 %

The second row brings most of it (3.16 of the 4.69 ohm at 64 wide 3/0.15 um fingers). The
generated table gives every case, and every count of rows.

The fit, which the LNA's sizing study is to read through
``cedprim.gate_resistance.estimate(drawing, w, l, fingers, rows, gate_contacts)``, keeps the
single gate node's form. For n fingers in rows of f
with c contact rows a gate end,

.. code-block:: text

   R = (W x 48.2 / share + end[c]) / (L n) + bar[c] f + connector W          one row
   R = ... + shared / (L n)                                                two rows
   R = (W x 48.2 / 2 + end[c]) / (L n) + (landing[c] + strap_bar f) / B + strap H(B)

where share is 4 for the wide drawing and 2 for the rail drawing, B is the number of gate bars
(two rows share a bar) and H(B) is the mean drop of B bars on a strap fed at its middle, in bar
pitches (1/4 for two bars, 3/8 for four). The end term holds the poly between the diffusion and
the contacts and the contacts themselves. The bar term is the bar along one row, and the
connector term grows with W as the met1 that joins the wide drawing's two bars does. A stack of more than two rows
is fed from its met2 strap at one side, through a landing into each bar. The coefficients are
fitted by least squares on the relative error, per drawing, and written with the table's points
to ``cedprim/gate_resistance.toml``. With the share fitted as well it comes out at 4.07 and 1.97
(``tests/test_gate_resistance_fit.py`` on commit 060a825), so the single gate node holds for
cells of many fingers too. The fit's worst error over the table is 9.7 %, at two rows of 32
1/0.15 um fingers, and every other cell is within 6.7 %. ``estimate`` refuses a cell outside the
measured widths, lengths and finger counts of its drawing, or at a count of rows that the table
does not hold. The table was measured with two dummies a side, three contact columns a strip in
the wide drawing and the rail drawing's default columns.

.. include:: primitives_gate_resistance.rst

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

Differential pairs
------------------

``cedprim.pair.pair`` draws two matched devices, a and b, whose sources share a tail. Each
device is made of ``units`` units of ``unit_fingers`` fingers (an even count, so that a unit
starts and ends on the tail), and the units stand on one diffusion in one of three patterns:

.. list-table::
   :header-rows: 1

   * - pattern
     - order of the units
     - centroids
   * - interdigitated
     - ABAB... in one row
     - one unit pitch apart, by the pattern
   * - centroid
     - ABBA repeated in one row
     - on each other
   * - quad
     - ABAB... over BABA..., two rows about a shared tap row
     - on each other, in both directions

Each run of units of one device has its own contacted gate bar. Above the bars run two met2
gate buses, GA below GB, and every bar has a met1 riser up to the top of both, with its via1
on its own bus, so both gates see the same wiring. The drains have one met2 bus each over the
diffusion, DA in the upper slot of the strips and DB in the lower one, and both run over the
whole row. Two slots need fingers of at least 0.93 um, and a narrower finger is refused with
that figure. The tail is the source rail below the diffusion, as in a single device, and
dummy fingers at both ends hang on the tail. The quad's second row is drawn with a and b
swapped and mirrored about the tap row, its rail is bridged to the first in met2 about every
2 um, and met3 straps join the gate and drain buses of both rows at the sides (GA and DA on
the left, DB and GB on the right).

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - function
   * - DA, DB
     - met2 (met3 in the quad)
     - drains
   * - GA, GB
     - met2 (met3 in the quad)
     - gates
   * - T
     - met1
     - shared source
   * - B
     - met1
     - body, the tap row or the ring

.. figure:: pictures/pair_interdigitated.png

   Interdigitated pair, two units of four 2/0.5 um nfet fingers a side.

.. figure:: pictures/pair_centroid.png

   Common-centroid pair of the same units. The two middle units of b share one gate bar.

.. figure:: pictures/pair_quad.png

   Quad of the same units, with the met3 straps at the sides.

The LNA's cross-coupled current source M2 is such a pair with its tail on VSS, and the gallery
holds a quad at its size (16 fingers of 1.4/0.7 um a side). The LNA's input devices M1 share
no tail, since each source is an input pin, so the pair generator does not draw their quad;
the LNA layout will need a pair with split sources.

Current mirrors
---------------

``cedprim.mirror.mirror`` draws a reference and one to three outputs from one unit, with an
integer ratio list such as ``(1, 4)`` or ``(1, 2, 4)``. The reference is diode-connected. All
units share one gate bar and one source rail, and each drain net has a met2 bus over the whole
row in a slot of its own, the reference's nearest the gate bar, from where one met2 strap ties
it to the bar. The units stand in a mirror-symmetric order, so every group has its centroid in
the middle of the row. A symmetric row holds at most one group with an odd count, so with two
odd counts every count is doubled, which keeps the ratios: ``(1, 1)`` is drawn ABBA and
``(1, 4)`` as OORO O... with the reference in the middle.

.. figure:: pictures/mirror.png

   1:4 nfet mirror of 2/0.5 um fingers, two a unit, as the mirror bench measures it.

The ports are DREF (the reference's drain and the common gate), D1 to D3, S and B. The
mirror bench (``benches/mirror.sp``, generated from the gallery like the drive bench) feeds
the gallery's 1:4 nfet mirror 20 uA and holds its output at 0.9 V. Our own row
``mirror_ratio`` in ``signoff/primitives.toml`` prints the ratio error at the three corners and
is a stretch row, so it gates nothing, with a bound of 2 %. Most of the error is the mirror's
own: the reference sits at VDS = 0.76 V and the output at 0.9 V. ``tests/test_mirror_bench.py``
runs the schematic subcircuit of the same mirror in plain ngspice and requires the bench's
signed error to agree within 0.3 %. At tt they gave +1.50 % after extraction and +1.46 % on
the schematic (``tests/test_mirror_bench.py`` on commit bf66139). The three corners are in the
gallery table below.

Common-centroid check
---------------------

``cedprim/checks/centroid.py`` reads a GDS with klayout.db, extracts the MOS channels and
their nets, drops the shorted dummies, and groups the devices by gate net (a pair's GA and GB)
or by drain net (a mirror's DREF and D1 to D3, the source being the net that every device
shares). It reports each group's centroid from the drawn gates, weighted by gate area, and
fails a cell whose groups lie more than one grid step (5 nm) apart, or that cannot be read,
holds no matched device, or lacks a named group. ``make check-centroid`` runs it on every
common-centroid cell of the built gallery and ``make check`` runs that target, so an edit that
breaks a pattern fails CI although DRC and LVS stay clean. Interdigitated pairs are listed by
the check as not checked, because their pattern is not common-centroid.

MIM arrays
----------

``cedprim.mim.mim_array`` draws rows x columns units of sky130_fd_pr__cap_mim_m3_2, each a
cap2m rectangle of w x l um over one met4 bottom plate, with a packed via4 array up to a met5
plate over the unit. Met5 straps join the unit plates along every row and up the middle column,
so met5 lies over the bottom plate between units only at the straps. The bottom plate reaches
0.94 um past every cap2m, which keeps a neighbour's met4 at its own legal spacing outside Magic's
1.34 um rule (cap2m.11). The ports are TOP (met5) and BOT (met4), the top plate first in the
subcircuit, which holds one kit device a unit.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - range
   * - w, l (unit, um)
     - 1.2 to 30, on the 5 nm grid; a unit under 1.2 um leaves no room for the via4 to its top
       plate (via4.1 with cap2m.4 on each side)
   * - rows, columns
     - 1 to 8
   * - dummies
     - a ring of dummy units, each with its top plate tied to the bottom plate

With dummies, the ring leaves out the unit below the middle column, and a met5 strap takes TOP
out to the array's lower edge there, since met5 is the top metal and a closed ring would leave
TOP no way out. A lone unit's plate is grown to the met5 area rule (m5.4).

.. figure:: pictures/mim_array.png

   2x2 array of 10 um units in a dummy ring, met5 hatched over the cap2m.

Resistor strings
----------------

``cedprim.hipo.hipo_string`` draws ``segments`` equal sky130_fd_pr__res_high_po_0p69 segments
side by side, 0.21 um apart (poly.2), joined in series by met1 at alternate ends, with a dummy
segment at each end whose heads are strapped together and tied to the substrate ring. Each
segment's body is ``length`` um of 0.69 um poly between two contact heads of 2.16 um, each with
one 0.19 x 2.0 um contact slot (licon.1b, licon.1c). One rpm, psdm and npc cover the whole
string, and a closed p+ ring surrounds it. The resistor marker reaches 0.08 um into each head,
as the kit draws it, so Magic extracts l as the body plus 0.16 um, and the subcircuit writes the
same l. The ports are A and B (the ends, met1) and SUB (the ring). Body lengths run from 0.5 to
100 um and strings from 1 to 32 segments.

.. figure:: pictures/hipo_string.png

   Four segments of 2 um between two dummies, in the substrate ring.

Passives bench
~~~~~~~~~~~~~~

The passives bench (``benches/passives.sp``, generated from the gallery) measures the 4x4
array of 10 um units between its plates at 1 MHz and the string of eight 10 um segments at DC
with the supply across it, both after extraction, and our own stretch rows ``mim_capacitance`` and ``string_resistance``
in ``signoff/primitives.toml`` print them at the three corners. ``tests/test_passives_bench.py``
compares each corner with a hand calculation from the kit's model parameters, read from the
kit's parameter files: Ca (w + dw)(l + dw) a unit for the capacitor, and for each segment the
head, 345.8 ohm over (weff + 0.156 um), plus the body, rsh (l + 0.247 um)/weff with its
temperature coefficients from 30 C. The resistance must agree within 1 % and the capacitance
may lie up to 8 % above the hand figure, since the array adds its plate wiring.

.. list-table:: ``tests/test_passives_bench.py`` on commit 8a9d1d3
   :header-rows: 1

   * - corner
     - C, bench (pF)
     - C, by hand (pF)
     - R, bench (kohm)
     - R, by hand (kohm)
   * - tt
     - 3.453
     - 3.297
     - 42.67
     - 42.49
   * - ss
     - 3.901
     - 3.745
     - 49.23
     - 49.05
   * - ff
     - 3.036
     - 2.879
     - 36.08
     - 35.90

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
n-diffusion inside keeps difftap.9 from that inner well edge. The well's hole must keep the
kit's n-well spacing (nwell.2a, 1.27 um), so a hollow ring's tap encloses at least 2.01 um a
side. ``guard.guard_ring`` refuses a smaller box, naming ``width`` or ``height`` (2.005 um is
refused and 2.01 um drawn, ``tests/test_guard.py``), and ``guard.surround`` grows the ring of a
small cell to that hole. ``guard.around`` adds a ring to a finished primitive (below), and
``guard.guard_ring`` draws a ring on its own around an empty box.

Sign-off cannot sign off a ring drawn alone: its LVS refuses a schematic that holds no device
("the schematic holds no device", ``signoff run tests/cases/rings.toml --only lvs``). The
rings are therefore signed off around the gallery's devices, and the four rings of
``tests/cases/rings.toml`` (a substrate ring, an n-well ring at the smallest hole, a filled
n-well ring and a 1 by 40 um substrate ring) stand as the 'tool:' row
``cedprim:guard:ring_alone_lvs``. In its place ``tests/test_ring_alone.py`` runs sign-off's DRC
on those four, which must pass, and the own check ``python3 -m cedprim.checks.guard --alone``:
the tap, its li and its met1 are each one closed loop, every contact and mcon joins them, the
contacts keep the ring's pitch, the cell holds no diffusion or poly, and one label names the
net on the met1.

Rings around a primitive
~~~~~~~~~~~~~~~~~~~~~~~~

``guard.around(primitive, kind)`` draws the ring according to the body it surrounds. A p+
ring around nfets, whose body is the substrate, and an n-well ring around pfets are taps of
the body itself. Such a ring is labelled with the body port (B for devices, pairs and
mirrors), and the cell keeps its ports, so only the subcircuit's name changes (``_gs`` or
``_gn`` is added). The n-well ring of this kind is filled. Its well covers everything inside
the ring and merges with the pfets' own n-well, so the cell holds one well on one net. A
device drawn with its body open (``mos.body_open``) can take such a ring as its only tap.

Until commit b8e618c both cases broke (review H1). A p+ ring on a net of its own (VSUB) is joined to
B through the substrate, and LVS reports "the ports B and VSUB are shorted (that net is the
substrate's)". A hollow n-well ring around a pfet leaves its well 0.08 um from the pfet's
n-well, which fails nwell.2a in both decks and hvi.5 in Magic's (sign-off's DRC and LVS of
both drawings of a 1/0.15 um device, made by ``guard.around`` on commit 46f9d44).

A ring of the other type (an n-well ring around nfets, a p+ ring around pfets) collects
minority carriers and is not a body tap. It stays on its own net, VSUB or VNW unless ``net``
names another, which is added as the last port, and the n-well ring of this kind is hollow.

These sets are refused with the parameter named:

.. list-table::
   :header-rows: 1

   * - parameter set
     - named
     - why
   * - an n-well ring around pfets with ``well="ring"``
     - ``well``
     - a hollow well cannot keep nwell.2a from the pfets' own n-well
   * - an n-well ring around nfets with ``well="fill"``
     - ``well``
     - the nfets would sit in the ring's well
   * - a ring of the body's type with a ``net`` other than the body port
     - ``net``
     - the ring is joined to the body through the substrate or the well
   * - a ring of the other type around a device with its body open
     - ``kind``
     - nothing would tie the body
   * - a primitive in a deep n-well pocket
     - ``primitive``
     - the pocket draws its own rings
   * - a primitive with no devices, or with nfets and pfets together
     - ``primitive``
     - the ring's type cannot be told from the body
   * - a ``body`` that is not a port
     - ``body``
     - the ring has no net to take

The gallery holds an nfet and a pfet in a ring of their own type, each with its tap row, in
the rail drawing (1/0.15 um, two fingers) and in the wide drawing (nfet 5/0.5 um and pfet
10/0.25 um, four fingers each). The wide nfet stays at L = 0.5 um, since at 0.15 um the wide
drawing misses the drive row (Wide fingers and large devices). In ``signoff run
signoff/primitives.toml`` on commit c7886c2 (PASS) the rail nfet was the lowest of the four at
96.55 % of the bare devices' drive at ff. The 13 sets outside the gallery add rings around the
smallest devices, stacks of rows, wide fingers with two tap rows, a pfet that has its own
ring, a pair, a mirror and devices with their body open.

The spacing of each ring from what it holds is measured by ``cedprim/checks/ring_spacing.py``,
which ``tests/test_ring_spacing.py`` runs on every ring of the gallery and
``tests/test_outside_gallery.py`` on the rings outside it. The nearest shape on any side
counts. A p+ ring and a filled n-well ring are measured from the inner edge of their tap, and
a hollow n-well ring from the inner edge of its well:

.. list-table::
   :header-rows: 1

   * - ring
     - what is inside
     - rule
     - least
   * - p+, and filled n-well
     - diffusion, tap
     - difftap.3
     - 0.27 um
   * - p+
     - a pfet's n-well
     - difftap.11
     - 0.13 um
   * - hollow n-well
     - n-diffusion outside any well
     - difftap.9
     - 0.34 um
   * - hollow n-well
     - tap
     - difftap.11
     - 0.13 um
   * - hollow n-well
     - another n-well, and the well's own hole across
     - nwell.2a
     - 1.27 um

On the gallery's rings (``python3 -m cedprim.checks.ring_spacing --gallery build/gds/primitives``
on commit 157f968) the least distances were:

.. list-table::
   :header-rows: 1

   * - cell
     - ring
     - measured
   * - nfet_01v8_w1_l0p15_f2_d1_gt_trow_gs
     - p+, own type
     - diffusion 0.595 um, tap 0.63 um
   * - pfet_01v8_w1_l0p15_f2_d1_gt_trow_gn
     - filled n-well, own type
     - diffusion 0.595 um, tap 0.63 um
   * - nfet_01v8_w5_l0p5_f4_d1_gt_trow_c33_sw_gs
     - p+, own type
     - diffusion 0.595 um, tap 0.63 um
   * - pfet_01v8_w10_l0p25_f4_d1_gt_trow_c22_sw_gn
     - filled n-well, own type
     - diffusion 0.595 um, tap 0.63 um
   * - nfet_01v8_w1_l0p15_f2_d1_gt_trow_gn
     - hollow n-well, other type
     - n-diffusion 0.34 um, tap 0.13 um, hole 2.37 um
   * - pfet_01v8_w1_l0p15_f2_d1_gt_trow_gs
     - p+, other type
     - diffusion 0.63 um, tap 0.31 um, n-well 0.13 um

The rings of the other type stand at their rules. The rings of the body's type stand further
out than difftap.3, because their implant keeps psdm.1 or nsdm.1 (0.38 um) from the tap row's
implant at the sides and their tap keeps licon.9 or licon.14 from the gate contacts above.
The test moves each ring of the rail drawing to its rule on its nearest side, which must
pass, and one 5 nm step further, which must fail. The H1 drawing of a hollow ring around a
pfet fails the measurement at 0.08 um against nwell.2a (``tests/test_ring_spacing.py``).

Deep n-well pocket
~~~~~~~~~~~~~~~~~~

``guard.pocket`` puts everything that a cell holds into an isolated p-well. From the inside
out it draws a p+ ring on the pocket's ground (VSS), which ties the isolated p-well, the deep
n-well, an n-well ring over the deep n-well's edge with an n+ tap ring on the supply (VDD), and
a p+ substrate ring outside on its own ground (VSUB).

.. list-table::
   :header-rows: 1

   * - distance
     - value
     - rule
   * - inner p+ ring to the n-well ring
     - 0.13 um
     - difftap.11
   * - n-well ring inside the deep n-well's edge
     - 1.03 um
     - nwell.5b (Magic), nwell.6 (KLayout)
   * - n-well ring outside the deep n-well's edge
     - 0.4 um
     - nwell.5a
   * - n-well ring to the p+ substrate ring
     - 0.13 um
     - difftap.11
   * - deep n-well width, at least
     - 3 um
     - dnwell.2

``guard.pocketed`` takes an nfet drawn with its body open (``mos.body_open``), puts it in
a pocket and renames its body port to VSS, so the subcircuit reads ``D G S VSS VDD VSUB``.
Magic extracts the isolated p-well as its own net, apart from the substrate, so LVS shows the
device's body on VSS, and the gallery holds two such pockets.

A pfet goes into the pocket with its own tap row (``tap="row"``) in its own n-well. The deep
n-well joins that n-well to the pocket's n-well ring, which Magic extracts as one net, so the
pfet's body port and the label of its tap row become VDD and the subcircuit reads
``D G S VDD VSS VSUB``. The pocket's n-well ring keeps nwell.2a (1.27 um) from the pfet's
n-well, which an nfet's pocket does not need. A pfet with its body open is refused, naming
``body``, since its n-well would have no tap of its own (nwell.4, LU.3). The gallery holds two
such pockets, as the LNA's pfets sit in its pocket: four 2/0.35 um pfet_01v8_lvt fingers and
two 20/0.25 um pfet_01v8 fingers in the wide drawing (review G1 and V5). Note that extraction writes no
junction diodes for the p-well to deep n-well and deep n-well to substrate junctions, so
neither their capacitance nor their leakage reaches the benches. The pocket also takes no
part in the drive figure beyond its device, whose body the bench ties to its source.

Guard-ring check
----------------

Sign-off's extraction has no substrate model, so a missing or broken ring changes no netlist
and no bench. ``cedprim/checks/guard.py`` reads a GDS with klayout.db and checks every tap
shape: a straight row, or one closed rectangular loop whose neighbouring contacts lie no
further apart, centre to centre, than the 0.68 um that ``guard.ring`` promises. Any other tap
shape, such as a ring with a gap, fails. For every deep n-well it checks that an n-well covers
the band from 1.03 um inside its edge to 0.4 um outside, that an n+ tap loop lies in that band
around the pocket, that a p+ loop lies inside, and that a p+ loop surrounds the whole n-well
ring. A cell that cannot be read, has more than one top cell or is empty fails too.
``make check-guard`` runs it on every gallery cell, and ``make check`` runs that target.

The check judges the taps, their contacts and the pocket's order of rings, and nothing else.
It leaves to sign-off's DRC every spacing and width: the n-well ring's hole (nwell.2a), the
spacing of a pfet's n-well from the pocket's ring, an n-well without a tap (nwell.4), the deep
n-well's overlaps in numbers, the implants and the distance from any diffusion to its tap
(LU.2, LU.3). It leaves to LVS whether the ring is on the net its label names. The ring
spacing measurement (Rings around a primitive) covers the distances of a ring from what it
holds, in the tests only. The review found that the broken pfet pocket and the too-small n-well ring (G1, G2) passed this check
and failed DRC, which is where such cells are caught (review G4).

The fault ``guard_ring_removed`` (``tests/faults/guard_ring_removed.patch``) draws every pocket
without its p+ substrate ring. Its entry in ``signoff/primitives.toml`` builds the gallery from
the patched copy and runs ``make check-guard``, which must fail with "has no p+ substrate ring
around it". The LNA's pocket will get the same fault when its layout exists.

Gallery and sign-off
--------------------

``cedprim/gallery.py`` holds the parameter sets that are signed off on their own: nfets and
pfets at minimum width and length, at L = 0.5 and 1 um, with 1, 2 and 8 fingers, 0, 1 and 2
dummies a side, gate bars on both sides, tap rows and rings, one device of each kind inside
the other kind of guard ring, and four inside a ring of their own body type. Every parameter
of every device also stands at both ends of its range, one parameter at a time, with the
others at w = 1 um, L = 0.5 um, two fingers, one dummy a side, the gate on top and a tap row
(``tests/test_gallery.py`` checks that each end is there). Two stacks of rows at the LNA's
sizes, six cells of the wide drawing (three wide sizes that keep the drive row, and its range
ends) and three more cells with four gate contact rows (the LVT mirror size and the largest
wide size in the wide drawing, and four rows of sixteen 1/0.5 um fingers) complete the devices,
75 cells. nfet_01v8_lvt holds its widest finger (20 um) in the wide drawing with four contact
columns, because two such fingers at 0.5 um keep only 94.62 % at ff in the rail drawing
(``tests/test_wide_finger.py``, cedprim:miss:drive_lvt_rail_20um). With the six guarded
devices, the pairs and mirrors at three sizes each, the four pockets, the MIM arrays and the
strings the gallery holds 126 cells. ``make`` writes them to
``build/gds/primitives`` and ``build/spice/primitives``. The same list generates
``signoff/primitives.toml`` and the drive bench ``benches/drive.sp`` (``make generate``), and a
test checks that both committed files equal the generator's output.

The ends cost sign-off time. On this machine (8 cores), ``signoff run signoff/primitives.toml``
took 8.6 s of wall time and 34 s of processor time (user and system) for the 18 cells of
commit 84afbb5, and 26.5 s and 114 s for the 50 cells of commit f020977. On CI's two cores the
processor time sets the pace, so expect about a minute.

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
