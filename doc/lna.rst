Noise-cancelling common-gate LNA
================================

The LNA is a fully differential common-gate stage whose noise is partly cancelled by a
common-source path, after the wideband DTV front-end paper (Im and Nam, "A Wideband Digital TV
Receiver Front-End With Noise and Distortion Cancellation", sections III and VI). This note
describes the schematic of ``design/lna/lna.spice.j2``, sized by ``design/lna/sizing.py`` into
``design/lna/sizes.toml``, on the sizes of commit 9d7335e; a figure from a run on an earlier
commit names that commit. Every device is drawn in wide fingers.
The layout is not drawn yet, so every figure below is on the schematic, and the noise after
extraction is a prediction made from it.

Circuit
-------

Each half has a common-gate device M1 whose source is the input pin. Its gate is driven from
the opposite pin through Cc1, so it sees twice the pin swing, and it is biased through a
215 kohm high-po string. M1c cascodes M1 into the LVT diode M4, which M5 mirrors into the output
with N = 35/8 = 4.375. M2 is the current source from the pin to ground, with its gate
cross-coupled from the opposite pin through Cc2, as in section III-B of the paper. The
noise-cancelling path is M3, cascoded by M3c, with its gate on the same-side pin through Cc3.
The signal reaches the output through both paths with the same sign, while M1's drain noise
reaches it with opposite signs. An NMOS trim from M3's drain to VSS, under M3c, sinks the part
of M5's current that M3 does not, and the output common-mode loop sets that part (Bias).

.. list-table:: Devices of one half (``design/lna/sizes.toml``)
   :header-rows: 1

   * - device
     - kind
     - fingers of W/L (um)
     - role
   * - M1
     - nfet_01v8
     - 100 of 3/0.15, drawn as 2 cells
     - common gate, source on the pin
   * - M1c
     - nfet_01v8
     - 20 of 5/0.15
     - cascode of M1
   * - M2
     - nfet_01v8
     - 10 of 2/0.5
     - cross-coupled current source
   * - M4, M5
     - pfet_01v8_lvt
     - 8 and 35 of 4/0.35
     - current mirror, N = 4.375
   * - M3
     - nfet_01v8
     - 170 of 3/0.15, drawn as 5 cells
     - noise-cancelling path
   * - M3c
     - nfet_01v8
     - 20 of 7.5/0.15
     - cascode of M3
   * - trim
     - nfet_01v8
     - 4 of 10/1
     - common-mode trim from M3's drain to VSS

.. list-table:: Passives of one half
   :header-rows: 1

   * - part
     - drawn as
     - between
   * - Cc1
     - 8 MIM units of 25 x 25 um, about 10 pF
     - opposite pin and M1's gate
   * - Cc2
     - 4 MIM units of 22 x 22 um, about 4 pF
     - opposite pin and M2's gate
   * - Cc3
     - 6 MIM units of 22 x 22 um, about 6 pF (4 units in the first design)
     - pin and M3's gate
   * - bias strings
     - 215 kohm of high-po each, for M1, M2 and M3
     - each gate and its bias node

The signal-path devices carry two rows of poly contacts at each gate end and one dummy a side
of each drawn cell. Switches use fingers of 20 um, the PMOS bias devices fingers of 8 um at
L = 1 um, and the reference fingers of 20 um. How these widths were chosen, and what they cost
in noise, is given under Drawn size and noise after extraction.

Every MOS device is written as one kit device of one finger's width, repeated by ``m`` with
the same ``mult``, with the junction areas that the MOS generator draws (drain 0.14 W um2,
source 0.31 W um2). The dummies are written the same way, as devices whose drain, gate and
source all sit on the device's source, so the schematic holds every finger that the layout
will draw. ``m`` gives exactly the currents of repeated instances, and the kit scales each
device's mismatch by 1/sqrt(W L mult), so ``mult`` keeps the spread of the repeated fingers.
``tests/test_finger_model.py`` checks both: m = 8 against eight instances within 1 ppm at tt,
ss and ff, and the spread of the drain current over 60 groups of eight fingers, drawn both
ways, within a factor of 0.65 to 1.5. The capacitors are arrays of sky130_fd_pr__cap_mim_m3_2
units with the top plate on the pin side, and the resistors are strings of
sky130_fd_pr__res_high_po_0p69 segments.

Bias
----

``lna_reference`` is a self-biased beta multiplier with its pair in weak inversion, so its
current is n VT ln(8)/R. The high-po string's resistance rises with temperature about as VT
does, and at the locked corners the resistor corner and the temperature move together, so the
current changes little between them. ``tests/test_reference.py`` holds it within 2 % of its tt
value over the locked corners at 1.8 V. The reference is drawn in wide fingers: the pair is 2
and 16 fingers of 20/1 um, the cascodes one finger of 20/0.5 um each, the LVT mirrors one finger
of 8/4 um and the feed one of 10/4 um. Its start-up and the EN switches are part of it.

The LNA mirrors NBIAS into a PMOS diode (PB, four fingers of 8/1 um at 40 uA, fed by eight
NBIAS fingers). Every PMOS bias device is fed from PB in fingers of 8 um at L = 1 um, about
1.25 uA a um, and the feed of M3's copy in fingers of 16 um. PB's own mismatch reaches every
feed at once, which is why it has four fingers rather than one. Each bias copy is a tenth of
the device that it copies, in the same finger, so that it can be placed common-centroid with it
in the signal core:

.. list-table:: Bias copies
   :header-rows: 1

   * - copy
     - fingers of W/L (um)
     - stack and feed
   * - M1, M1c and M2
     - 10 of 3/0.15, 2 of 5/0.15 and 1 of 2/0.5
     - the pin loop's stack, fed with I1/10: 4 fingers of 8/1 into VB1 and 3 into VC1, whose
       current reaches VB1 through a 16.75 um high-po string
   * - M3 and M3c
     - 17 of 3/0.15 under 2 of 7.5/0.15
     - sets M3's gate, fed with 85 % of M5's current over 10 (13 fingers of 16/1) into VC3, whose
       current reaches VB3 through a 2 um high-po string

* The pin level is set by a loop on the stack of M1, M1c and M2 copies. A PMOS-input amplifier
  (a pair of two 4/0.5 um fingers a side over a 2/1 um load) holds the stack's pin node (pin_a)
  at the target VPIN through M2's gate, and the main M2 gates follow through 215 kohm. VPIN comes
  from the standby reference of the Enable section, twice its PTAT branch current in a 1.1 Mohm
  high-po string decoupled by two 22 x 22 um MIM units, so it rises with M2's saturation voltage
  over temperature. The same node holds the pins while EN is low.
* The copies of M1 and M3 are cascoded in wide-swing style, so that each copy's drain sits at
  its device's own drain voltage; at L = 0.15 um M3's current would otherwise move by half with
  its drain voltage. Each cascode's gate is the node of the copy's own feed, a short high-po
  string above the copy's gate: VC1 = VB1 + I R and VC3 = VB3 + I R. The cascode's gate then
  never sits below its drain, so at a wake neither VB1 nor VB3 can rise past its bias while the
  feeds start, whatever the corner (Restart). In power-down VC1 and VC3 are pulled to VSS, and a
  PMOS switch of four 10/0.15 um fingers in each string opens, so that the keepers still hold
  VB1 and VB3.
* M1c's gate, VC1, sits 0.20 V above VB1 at ss and -40 C and 0.25 V at ss and 85 C, both at
  1.62 V (runs outside the project on 9d7335e's sizes), near the level that M1's headroom budget
  asks of it (Budgets). Only three of the seven fingers of M1's copy feed VC1, because that feed works with
  0.15 V across it at ss, 85 C and 1.62 V: with all seven there, its loss took 8 % off I1 and
  S11 at ss to -10.09 dB (``signoff sim`` of the ac bench on that variant of 9d7335e's sizes,
  outside the project).
* M3c's gate, VC3, sits at 1.396 V at ss and 1.424 V at ss, -40 C (``python3 -m
  design.lna.headroom`` on 77f9710), where the string's switch, whose gate is at VSS, sets it
  more than the string does; M3 keeps its drain well out of
  triode. The copy carries 85 % of M5's current over 10 (``TRIM_SHARE = 0.15`` in
  ``design/lna/sizing.py``), so the trim sinks the other 15 % at the centre of its range.
* The output common mode is sensed by two strings of about 90 kohm and held at VDD/2 by an
  NMOS-input amplifier that drives the gate of the trim in each half. VDD/2 comes from two
  pfet_01v8_lvt diodes of 2/1 um in series, each in its own well like the keepers' ladder
  (Enable and wake-up), between a PMOS and an NMOS switch that ENI closes, so that it carries
  some microamperes. The ladder's own middle tap carries picoamperes at -40 C: an amplifier's
  input there kept the kick of EN's edge, 0.12 V, for milliseconds (wake transient at ss, -40 C,
  1.62 V on 635dbc9's sizes), and after VDD rose the tap sat at 0.68 V there (first wake on
  9d7335e's sizes); both runs outside the project. The loop capacitor on the trim's gate goes to VSS.

The trim is an NMOS under M3c, where the first design had a PMOS that added current into the
output. By KCL, M3 and the trim together sink what M5 sends, so the supply current no longer
depends on how well M3 matches its copy (review D1 and V3), and the trim only moves the share
between them. The trim's current at each corner has not been recorded for the present sizes.
The first design's PMOS trim could only add current, so its outputs' level spread with M3's
mismatch.

The plan offers a second way to bias M3: a common-mode loop on M3's gate. We weighed it by
analysis by hand and did not simulate it. With the 10 nF AC-coupled loads the output pole sits
near 5 kHz, M3's gm is about 75 mS, and M3's gate sits behind 215 kohm and Cc3, a pole near
185 kHz. The loop gain is therefore high where two poles have already turned the phase. We kept
the copy and the trim, whose loop drives a gate directly.

Enable and wake-up
------------------

EN is a 1.8 V logic input. While it is high the LNA runs as above. While it is low the LNA
draws under 1 uA, holds its pins and outputs at their operating levels and the gates of M1 and
M3 near their bias, so that the off-chip coupling capacitors keep their charge. It comes back
within 1 us of EN rising at the locked corners (Figures on the schematic) and at every crossing
of ``make crossings``, ss, tt and ff at -40 C and 1.62 V among them (Crossings).
``lna_control`` turns EN and a power-on timer into the signals below.

.. list-table:: Signals of ``lna_control``
   :header-rows: 1

   * - signal
     - high while
     - drives
   * - POR
     - from VDD's rise until the power-on timer trips (Power-on)
     - the LNA runs and the outputs are precharged, whatever EN does
   * - ENI, ENIB
     - EN or POR is high (ENI), its complement (ENIB)
     - the reference, the source switches of M2 and its copy, M5's supply switch, the
       power-down pulls, the switches of the copies' cascode strings, the common-mode loop's
       transmission gate
   * - RESTART
     - for a time after every rise of ENI, and all through POR
     - switches across the 215 kohm strings of M1, M2 and M3
   * - KEEP
     - ENI is low, and only once M2's switch has opened
     - the keepers

Power-down
~~~~~~~~~~

With ENI low the reference stops, so every mirror and both loops lose their current. M1c's gate
(VC1) is pulled to VSS, so the M1 branch carries no current and the diode M4 needs no switch.
M3c's gate is pulled to VSS, PB is pulled to VDD, and the trim's gate is pulled to VSS. The
switches in the copies' cascode strings open, so that these pulls do not reach VB1 and VB3. Only
M2 and M5 keep series switches in the signal path, each in its source:

.. list-table:: Series switches of one half, drops at the operating point at ss (EN high)
   :header-rows: 1

   * - switch
     - fingers of W/L (um)
     - drop at ss
   * - M5's supply switch, pfet_01v8
     - 42 of 20/0.18
     - 13.5 mV at 2.53 mA
   * - M2's source switch, nfet_01v8
     - 6 of 20/0.18
     - 6.0 mV at 0.63 mA
   * - the M2 copy's source switch, nfet_01v8
     - 1 of 12/0.18
     - not computed

The drops come from ``design.lna.sizing.operating_point`` on e7dc881. At ss and -40 C M5's
switch drops 9.8 mV. M2's drop sits in the stack of the headroom budget and is counted there.
M5's drop lowers M5's own source, and with it M5's share of the mirror's current. M5's switch
had 48 fingers a half on 3a779b7 and was cut to 42 to keep the LNA within its finger cap (Drawn
size and noise after extraction). The first design had 960 and 3,840 fingers of 1/0.25 um in
the sources of M4 and M5 and 1,200 fingers of 1/0.18 um under M2, in each half.

M5 keeps its switch because the LVT mirror leaks with its gate at VDD (review L1). A 0.35 um
LVT finger with VGS = 0 and 0.9 V across leaks 1.9, 2.8 and 0.5 nA a um at tt, ss and ff, and
211 nA a um at ff, 85 C, in single-finger runs outside the project. The switch is a regular
pfet_01v8 at L = 0.18 um. In the same runs it has 5.5 kohm um of on resistance at ss, against
7.4 kohm um at L = 0.25 um, and leaks 14 pA a um at ss, 85 C and 0.44 nA a um at ff, 85 C with
its gate at VDD. The plan first put this switch in M5's drain. In the first design we drew it
there, and at ss, 85 C and 1.62 V a pfet whose source sits near the output level has only about
0.15 V of overdrive, which collapsed the output. In the source the switch sees the full supply.

M2 keeps a source switch, so its gate keeps its bias. We first switched M2 at its gate (VG2 to
VSS) to save the switch. The wake then took more than 3 us at tt, because VG2 came up later than
the gates of M1c and M1, M1 ran without M2, and its current through the mirror pulled the
outputs' 10 nF up by 0.4 V. With the source switch the wake takes 0.11 to 0.22 us (Figures on
the schematic).

The trim's gate (VCMFB) is cut from the common-mode amplifier's output by a transmission gate
while it is pulled down. Without the gate the amplifier's pair carries current from its load
into the pulled-down node, 67 uA at ff in a run without it. ``tests/test_lna_enable.py``
requires M2 and M3c to carry under 1 nA and M5 under 10 nA in power-down at tt, ss and ff.

Keepers hold the pins, the outputs and three gate strings while KEEP is high, each through one
small switch:

.. list-table:: Keepers and their levels
   :header-rows: 1

   * - node
     - level
   * - INP, INN
     - VPIN, the pin loop's own target
   * - OUTP, OUTN
     - VDD/2, through a follower on the standby current
   * - VB1 (M1's gate string)
     - 4/6 VDD from the ladder
   * - VG2 (M2's gate string)
     - 4/6 VDD from the ladder
   * - VB3 (M3's gate string)
     - 2/6 VDD from the ladder

M1c's gate needs no keeper, since it is pulled to VSS. ``tests/test_lna_enable.py`` compares the
EN-low operating point with the EN-high one at each corner's own supply, and requires the pins
within 5 mV, the outputs within 30 mV and the gates of M1 and M3 within 0.35 V of their bias at
tt, ss and ff. The pins must be exact, because a pin 100 mV off is 1 nC on 10 nF that only M1 or
M2 can move. The gate levels only need to be near, because the restart moves their charge in
tens of nanoseconds. ``tests/test_lna_enable.py`` on 77f9710's sizes holds the pins at ss within
3.0 mV (0.4230 V against 0.4260 V) and the outputs at tt within 25 mV (0.8722 V against
0.8971 V), and gives the following miss, listed in signoff/pending:

.. list-table:: Keeper level that misses (``tests/test_lna_enable.py`` on 77f9710's sizes)
   :header-rows: 1

   * - case
     - EN low against EN high
     - limit
     - listed as
   * - outputs at ff
     - 0.9467 V against 0.9829 V, 36 mV apart
     - 30 mV
     - cedprim:miss:keeper_output_ff

The output keeper's miss came with the redrawn standby bias (Margins under mismatch). On
e7dc881's sizes a larger follower tail, 4/4 and 8/4 um instead of 2/4 um, did not move it, so it
is the follower's own offset and not its current, and the tail stays at 2/4 um. With EN low the
LNA draws 0.80, 0.77 and 0.85 uA at tt, ss and ff (signoff run on 77f9710).

VPIN comes from a standby beta multiplier (a 1:8 weak-inversion pair of 1 and 8 fingers of
8/4 um, on a high-po string of about 430 kohm), whose current is mirrored twice over into a
1.1 Mohm string. The PMOS mirror, the pin target's two fingers and the feeds of the power-on
timer and the one-shot are all 1.5/6 um. The other levels come from a ladder of six
pfet_01v8_lvt diodes (2/1 um), each in its own well, which divides VDD into sixths for some
nanoamperes. The outputs' level passes through a follower on the standby current, because at
-40 C the ladder carries picoamperes and could not hold the outputs against the leakage of M5's
switch.

The ladder's diodes ladder1 to ladder5 and the two diodes of the common-mode reference (Bias)
are the only pfets whose body is not VDD. Every n-well
inside the LNA's deep-n-well pocket joins the pocket's n-well at VDD, so these seven must sit
outside the pocket, inside the substrate ring, each in an n-well with its own ring (review W4).
Tying their bodies to VDD instead would move the ladder's taps.

The standby bias hangs on nodes of megohms, where the first Newton pass of an operating point
can stray. The first design used xhigh-po strings here, whose body model overflows when that
pass strays, and at ss with low passives gmin stepping then settled on a point with a divider
tap at -1 V. So it asked ngspice for source stepping from the start (``noopiter gminsteps=0``).
The design now has no xhigh-po. With the wide reference, source stepping failed at ss, and
ngspice's fallback settled on a point with the power-on timer half charged (POR high, 6.34 mA at
1.8 V instead of 7.19 mA). ``signoff/lna.toml`` and ``design/lna/ngspice.py`` therefore set
``noopiter`` alone, so that ngspice tries gmin stepping and then source stepping. With it the op
and off benches converge on the physical point at all nine corners of
``design/lna/ngspice.py``.

Restart
~~~~~~~

At every rise of ENI the one-shot's capacitor (8 um square MIM) charges from a copy of the
standby current, so its length follows no supply or process corner. RESTART lasts until the
one-shot crosses the NAND's threshold. ``tests/test_lna_enable.py`` requires RESTART to last 0.4
to 1.0 us at tt, ss and ff. Any power-down empties the capacitor through a minimum-length switch within
nanoseconds, so a power-down of 20 ns retriggers the restart, which the same test requires to
last at least 80 % of the first. While RESTART is high, the three bias strings of each half are
shorted by transmission gates, so the gates of M1, M2 and M3 follow their bias nodes directly
instead of through about 2 us of RC. M3's gate sits near mid-rail, where a minimum switch
barely conducts at -40 C and 1.62 V, so its switch is 10/0.15 um in each device and works
through a string of about 5 kohm; without the string the wide switch shunts the signal that
Cc3 brings to M3's gate into VB3 while RESTART is high, which took 2.2 dB off the gain at ff,
-40 C and 1.98 V (wake transient outside the project, on a variant of 9d7335e's sizes without
the string). The reference starts from a capacitor that lifts its kick node at EN, so it
starts within nanoseconds instead of waiting for its long pull-up. The switch that holds the
kick low in power-down still conducts while the reference's own enable inverter falls, and it
takes back part of that charge. The kick therefore reaches only about 0.7 V at ss, -40 C and
1.62 V (wake transient outside the project on 9d7335e's sizes with the regular finger, and
again on c9be297's), so the start device is an LVT finger, nfet_01v8_lvt 4/0.15 um, which
``cedprim.mos.mos`` draws like the LVT pfets (doc/primitives.rst, Multi-finger devices).

The copies' gates start right because each copy's cascode gate is its own feed's node (Bias):
current reaches VB1 and VB3 only through the strings below VC1 and VC3, so the cascodes conduct
before the copies' gates can pass their bias. At ss, 85 C and 1.62 V, from the EN-low point,
VB3 peaks 5 mV over its bias and M3's gate rises to its bias without passing it. The reference's
start still overshoots there for some tens of nanoseconds: PB falls to 0.31 V against 0.50 V,
VB1 peaks at 1.29 V against 1.20 V, and the outputs rise to 0.93 V against 0.82 V for about
50 ns; the gain is within 1 dB 0.10 us after EN (runs outside the project on 9d7335e's sizes).

The charge that each capacitor must move at a wake, and the time that its driver takes, is
generated into ``doc/lna_wake_budget.rst`` by ``python3 -m design.lna.wake_budget`` from the op
and off points at each corner, with the output coupling capacitors moved by the NMOS trim. That
file names its own run. The plan says that M2 can be boosted during the restart and review L2
asks for it. M2 is not boosted, because its gate keeps its bias and the pins' charge is small
(Design review, L2).

Power-on
~~~~~~~~

After VDD rises, POR holds the LNA on, timed by a copy of the standby current through three
fingers of 1.5/6 um in series into 2.4 pF of MIM. During that time the restart switches stay
closed, the LNA's own M1 and M2 bring the pins to the pin level, and a PMOS of two 12/0.25 um
fingers at each output, whose gate follows the common-mode loop's output while POR is high,
brings the outputs to VDD/2 through their 10 nF. When POR ends the LNA falls to power-down
unless EN is high, and the keepers take over levels that are already right. In the first
design's transients of the schematic (5a9d917, VDD ramped in 1 us, EN low) POR lasted 23.8, 26.5
and 22.6 us at tt, ss and ff. The timer's feed and the standby bias that charges it have been
redrawn since (Margins under mismatch), and this transient has not been repeated on the present
design. At ss, -40 C and 1.62 V RESTART is still high 30.1 us after VDD starts to rise (wake
bench's first case in a run outside the project on 9d7335e's sizes), so POR lasts longer than
the VDD-to-EN delay there and the LNA is already on when EN rises.


**The VDD-to-EN delay is 30 us**, counted from the start of a VDD ramp of at most 1 us. The
wake bench's first case raises EN then, and it holds the wake row at tt, ss and ff (signoff run
on e7dc881). The 10 nF coupling capacitors of the benches are the largest for which the wake row
is shown to hold.

Sizing
------

``design/lna/sizing.py`` writes the nodal model of both halves in sympy: the source and load of
the benches, Cc1, Cc2 and Cc3, the bias strings, the common-mode sense strings, and gm, gmb,
gds, Cgs, Cgd and the junctions of every device, the trim included. Numbers come from an ngspice
operating point of the schematic, one finger of each device times its fingers. The capacitances
are read from one-finger AC runs at each device's operating point, because the operating point's
own figures leave out the overlaps. Each device's drain noise comes from a one-finger .noise run
at its own operating point and frequency, so channel and flicker noise are both in it. The
load's noise is left out, as in the noise bench.

At mid-band, with the coupling capacitors shorted and gds and gmb set to zero, the model's
closed forms are

* pin conductance 2 gm1 - gm2, since M2's cross-coupled gate takes conductance away,
* gain (2 gm1 N + gm3)/gL from pin to output,
* full cancellation of M1's noise at gm3 = N (Gs - gm2), with Gs = 1/37.5 S.

These are the sum rule of the plan, g/I1 + g3/I3 = 2 Gs/I1, with g = 2 gm1 + gmb1 as M1's own
current per volt at the pin and g3 = gm3. At tt the design gives 56.30 per volt on the left
against 80.10 on the right (I1 = 0.666 mA, I3 = 2.437 mA, ``tests/test_lna_budgets.py`` on
e7dc881's sizes), so the current cannot buy matching and full cancellation together, as the
review found. We therefore cancel part of M1's noise. The degree of cancellation is the share of
M1's output noise that the M3 path removes, and the design takes 0.35 at tt and 100 MHz.

``make size`` starts from the choices in ``sizing.CHOICE`` (I1 = 0.70 mA, M1 100 fingers, M4 8
and M5 35 fingers, M3 170 fingers, cancellation 0.35) and moves M3 in steps of 10 fingers until
the model's cancellation at tt and 100 MHz is the chosen one within 2 %. On 3a779b7 it reached
0.3493 on the first step. The copy gives I1 = 0.666 mA at tt against the 0.70 mA chosen. In
weak inversion M3's transconductance follows its current rather than its width, and M3's
current is set by M5 and the trim, so the model's degree of cancellation saturates near 0.358 as
M3 widens. The first design's 0.39 cannot be reached. Asked for it, ``make size`` went from 170
to 320 fingers and reached only 0.3497 to 0.3577.

At ss the pin conductance is 9.737 mS differential, under the 13.3 mS of a match, and S11 holds
(-10.70 dB at ss) because the pin capacitance (1.074 pF differential) is small. A few levers were
tried one at a time while sizing, on the schematic at ss and 882 MHz from a base of 4.67 dB NF:

.. list-table:: Levers seen while sizing
   :header-rows: 1

   * - change
     - effect
   * - Cc3 of 6 units instead of 4
     - NF 0.075 dB lower, S11 0.08 dB worse
   * - M1c of 24 fingers instead of 30
     - NF 0.11 dB lower, S11 0.15 dB worse
   * - M2 at 2.0/0.5 um instead of 2.4/0.6 um
     - S11 -10.86 dB against -10.73 dB, NF 0.03 dB higher at 54 MHz

The committed sizes take Cc3 at 6 units and M2 at 2.0/0.5 um.

The acceptance test of the statement of work, ``tests/test_noise_expression.py``, compares the
noise figure from the model at the schematic's operating point with .noise of the schematic at
tt and 100 MHz: 3.313 dB against 3.410 dB on e7dc881's sizes, well within 1 dB. The same test
prints the comparison at both band edges and all three corners as figures:

.. list-table:: NF from the model and from .noise (dB, ``tests/test_noise_expression.py`` on e7dc881's sizes)
   :header-rows: 1

   * - corner
     - 54 MHz, model / .noise
     - 882 MHz, model / .noise
   * - tt
     - 3.727 / 3.836
     - 3.347 / 3.572
   * - ss
     - 4.094 / 4.205
     - 4.213 / 4.509
   * - ff
     - 3.412 / 3.527
     - 2.563 / 2.734

The model reads 0.11 to 0.12 dB low at 54 MHz and 0.17 to 0.30 dB low at 882 MHz, since it
leaves out the bias circuits' noise and the common-mode loop.

Budgets
-------

``tests/test_lna_budgets.py`` checks the budgets of the plan on the committed sizes. The figures
are those that it printed on the sizes of commit e7dc881.

.. list-table::
   :header-rows: 1

   * - budget
     - rule
     - figure
   * - supply
     - at most 8 mA divided by the spread over the locked corners at 1.8 V
     - 7.530, 7.469 and 7.501 mA at tt, ss and ff
   * - input capacitance
     - under the limit at 882 MHz for the design's own conductance (S11 = -10 dB)
     - 1.064, 1.074 and 1.070 pF differential at tt, ss and ff, against limits of 1.433, 1.207
       and 1.571 pF at their conductances of 11.325, 9.737 and 12.833 mS
   * - headroom
     - each of M2, M1, M1c, M4 at max(VDSAT, 0.1 V) + 28 mV swing + 10 mV, at 1.62 V, with
       M2's switch counted in the stack
     - holds at ss, 85 C and at ss, -40 C (table below)
   * - mirror pole
     - above 882 MHz at ss
     - 0.920 GHz at ss
   * - gain
     - at least 16 dB at the band edges at ss
     - 16.82 dB at 882 MHz in the model, which the budget is written for; the ac bench reads
       16.17 dB (Figures on the schematic)
   * - cancellation at 882 MHz
     - at least 80 % of its 100 MHz value at ss
     - 0.346 against 0.323

.. list-table:: Headroom at 1.62 V, drain-source voltage against its floor (V)
   :header-rows: 1

   * - device
     - ss, 85 C
     - ss, -40 C
   * - M2
     - 0.417 against 0.382
     - 0.276 against 0.243
   * - M1
     - 0.176 against 0.138
     - 0.168 against 0.138
   * - M1c
     - 0.162 against 0.143
     - 0.272 against 0.138
   * - M4
     - 0.844 against 0.490
     - 0.890 against 0.310

Without mismatch the margins of M2, M1 and M1c run from 19 mV (M1c at ss, 85 C) to 134 mV (M1c
at ss, -40 C), against 1 to 6 mV in the first design (the same test on 5a9d917). The plan also
asks each margin to exceed three sigmas over 30 mismatch samples (review D3), which the next
section takes up.

Margins under mismatch
----------------------

The first design failed its supply, match and gain over mismatch at ss (review D1 and D2), so
``signoff/lna.toml`` carries three rows of our own that run the specification's idd, s11 and gain
limits over 30 fixed-seed mismatch samples at ss. Every sample must hold. The other corners run
these figures without samples, in the rows of the specification. All three hold on the
schematic:

.. list-table:: Rows over 30 mismatch samples at ss (``signoff run signoff/lna.toml`` on e7dc881)
   :header-rows: 1

   * - row
     - figure
     - specification's limit
     - worst sample
     - mean
     - sigma
   * - idd_mc
     - supply current with EN high at 1.8 V
     - at most 8 mA
     - 7.81 mA
     - 7.41 mA
     - 0.20 mA
   * - s11_mc
     - highest S11 from 54 to 882 MHz
     - at most -10 dB
     - -10.17 dB
     - -10.60 dB
     - 0.23 dB
   * - gain_mc
     - lowest gain from 54 to 882 MHz
     - at least 14 dB
     - 15.67 dB
     - 16.10 dB
     - 0.23 dB

S11 is the tightest, with its worst sample 0.17 dB inside the limit.

The 30 samples are one fixed draw, and the present design holds the supply and S11 rows on it
with little margin (7.97 mA and -10.17 dB, Figures on the schematic). A change of one device's
model moves the draws of every device after it in the netlist. With the reference's start
finger as an nfet_01v8, which leaves the nominal supply within 0.04 uA, the same bench read
8.30 mA and -9.95 dB, each with two of the 30 samples outside the limit (``signoff sim
signoff/lna.toml op ac --corner ss --schematic --samples 30`` on c9be297 with that one model
changed, outside the project). We have not yet widened these margins.

Headroom study
~~~~~~~~~~~~~~

The stack's margins are studied outside sign-off. ``python3 -m design.lna.headroom`` runs the
headroom bench (``benches/lna_headroom.sp``, an operating point with the benches' source and
loads that prints the stacked devices' drain-source and saturation voltages and the levels that
set them) through ``signoff sim design/lna/crossings.toml headroom``. It runs once without
mismatch and once over 30 fixed-seed samples, at ss and at ss, -40 C, both at 1.62 V, and takes
each margin as the Budgets section does. ``tests/test_lna_headroom.py`` fails where a margin is
not over three sigmas, or where the sigma of the pin target (VPIN) or of a cascode reference
(VC1, VC3) is not under 5 mV. The generated report follows.

.. include:: lna_headroom.rst

Only M1 at ss (4.40 sigmas) and M1c at ss, -40 C (7.33 sigmas) hold three sigmas. M2's margin
carries the pin target's spread, because the pins follow VPIN (a sigma of 15.9 mV at ss against
VPIN's own 14.0 mV). VC1 now sits a string's drop above VB1 (Bias), so it carries VB1's spread:
13.0 mV at ss and 19.0 mV at -40 C, against VB1's 18.0 and 19.0 mV. M1 at -40 C keeps only
+12.3 mV, because the string's drop is 0.20 V there against 0.25 V at 85 C. None of the three
levels is under 5 mV.

Sharing the margins differently would not close the gap while the spreads stay as they are.
The stack has about 93 mV over its floors at ss, while three sigmas of each of M2, M1 and M1c at
ss add up to about 122 mV. On e7dc881's sizes M1c's reference was a diode, and sweeps of its
width and of its length from 0.25 to 0.43 um showed that whatever it gave M1c at -40 C it took
back at 85 C; the string's drop now moves the same way.

The failing cases stay in the test as listed misses in signoff/pending:

.. list-table:: Listed misses of the headroom study (``python3 -m design.lna.headroom`` on 77f9710)
   :header-rows: 1

   * - listed as
     - case
   * - cedprim:miss:headroom_sigma_ss_m2
     - M2 at ss, +33.3 mV against a sigma of 20.2 mV (1.65 sigmas)
   * - cedprim:miss:headroom_sigma_ss_m1c
     - M1c at ss, +32.3 mV against 14.2 mV (2.28 sigmas)
   * - cedprim:miss:headroom_sigma_ss_cold_m2
     - M2 at ss, -40 C, +33.5 mV against 18.8 mV (1.78 sigmas)
   * - cedprim:miss:headroom_sigma_ss_cold_m1
     - M1 at ss, -40 C, +12.3 mV against 8.0 mV (1.54 sigmas)
   * - cedprim:miss:level_sigma_ss_vpin, cedprim:miss:level_sigma_ss_cold_vpin
     - VPIN's sigma, 14.0 and 14.2 mV
   * - cedprim:miss:level_sigma_ss_vc1, cedprim:miss:level_sigma_ss_cold_vc1
     - VC1's sigma, 13.0 and 19.0 mV
   * - cedprim:miss:level_sigma_ss_vc3, cedprim:miss:level_sigma_ss_cold_vc3
     - VC3's sigma, 15.9 and 17.8 mV

What was changed
~~~~~~~~~~~~~~~~

Against the design of 3a779b7, the changes for mismatch act on the levels that set the stack
and on the bias that feeds them:

.. list-table:: Changes for margins under mismatch
   :header-rows: 1

   * - part
     - on 3a779b7
     - on e7dc881
     - why
   * - pin target's standby pair
     - 1 and 8 fingers of 2/1 um
     - 1 and 8 fingers of 8/4 um, still in weak inversion
     - VPIN sets the pins and M2's margin
   * - standby PMOS mirror, pin target (2 fingers), feeds of the power-on timer and the one-shot
     - 1/4 um
     - 1.5/6 um
     - as above, and the feeds copy the mirror; the VPIN decoupling stays at two MIM units
   * - pin loop's amplifier
     - PMOS pair of one 4/0.5 um finger a side
     - two 4/0.5 um fingers a side, load 2/1 um as before
     - its offset adds to the pin level
   * - PMOS bias diode PB
     - one finger of 8/1 um at 10 uA
     - four fingers of 8/1 um at 40 uA, fed by 8 NBIAS fingers
     - its mismatch reaches every PMOS feed
   * - M1c's reference
     - 1.5/0.43 um diode on its own M2 copy
     - the same, with a 50 um high-po string from that copy's pin to the pin loop's
     - the feed and the copy are two current sources in series
   * - M5's supply switch
     - 48 fingers of 20/0.18 um a half
     - 42 fingers
     - the finger cap (Drawn size and noise after extraction)

Without the tie string, the mismatch of the reference's feed and its M2 copy moved VC1 with a
sigma of 56 mV at ss, -40 C, in a run of the study whose commit is not recorded. With the tie
the study read 32.0 mV on e7dc881. The reference, its M2 copy and the tie have since given way to
the cascode string of the Bias section.

The first wake
~~~~~~~~~~~~~~

We traded part of the pin target's matching for the first wake. The first try (4ede157) drew the
standby mirrors and the pin target at 2/20 um and the pair at 16/4 um, and gave the pin loop's
amplifier a pair of 8/1 um over a load of 4/2 um. The pin target's sigma came down to 5.8 mV at
ss (``python3 -m design.lna.headroom`` on 4ede157's sizes; its report, committed in e03347a,
names a338117, the commit on which the sizes of 4ede157 were still uncommitted). But in the wake bench
on 4ede157's sizes the gain after the first wake stayed 0.13 to 0.2 dB off its final value 5 us
after EN, and the bench voided the run. The standby bias then took longer than the power-on to
settle, so the keepers froze the pins at a target that was still moving, and the slower pin loop
left a tail of its own.

The mirrors were therefore shortened. A pfet_01v8 of 1/8 um (c1690a5) stops BSIM4's parameter
check at ss, where Pclm comes out not positive at W = 1 um and L of 6 um and longer, so the
mirrors are 1.5 um wide at L = 6 um, and the pair is 8/4 um. The pin loop's amplifier went back
to 4/0.5 um fingers, two a side. The price is a pin target sigma of 15.7 mV at ss instead of
5.8 mV. The first wake now holds the wake row (Figures on the schematic), and over the last
0.5 us of each run at ss the wake bench finds the amplitude at most 0.040 dB from its final value
(signoff run on e7dc881).

At the crossing over samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` also runs the op and ac benches over 30 samples at ss, -40 C and 1.62 V, the
crossing where S11 and the gain have least margin (``make crossings`` on 0be014b). There the
gain is at least 15.68 dB and the supply at 1.8 V at most 6.01 mA, but the worst sample reads
S11 of -9.19 dB, against -10.22 dB without mismatch, and misses the limit
(cedprim:miss:crossing_s11_mc). The same run's 30-sample rows at the other crossings, printed by
``design/lna/crossings.py``, miss at three more: the supply at 1.8 V reads 8.39 mA at fs and
8.19 mA at ff, -40 C (cedprim:miss:crossing_idd_mc_fs, cedprim:miss:crossing_idd_mc_ff_cold),
and S11 -9.96 dB at ff, -40 C, 1.98 V with high passives
(cedprim:miss:crossing_s11_mc_ff_high_passives), where 635dbc9 read -10.19 dB in the same run
of the op and ac benches over 30 samples; at ff, -40 C, 1.8 V 635dbc9 already read 8.01 mA. At
the two 85 C crossings with low passives the supply misses without mismatch as well.

Figures on the schematic
------------------------

``signoff run signoff/lna.toml`` on commit 77f9710 holds the gain, s11, nf, idd and wake rows on
the schematic at tt, ss and ff, the rows idd_mc, s11_mc and gain_mc at ss (Margins under
mismatch) and the row crossing_wake_ss_cold, misses the iip3 row at ss, meets the stretch row
ioff and misses the stretch row iip2. The noise figure and the gain at the two band edges are
read from the same run's noise and ac benches:

.. list-table::
   :header-rows: 1

   * - corner
     - NF at 54 / 882 MHz (dB)
     - gain at 54 / 882 MHz (dB)
     - worst S11 (dB)
     - IIP3 (dBm)
     - supply at 1.8 V (mA)
     - wake (us)
     - EN low (uA)
   * - tt
     - 3.853 / 3.554
     - 20.71 / 18.18
     - -12.06
     - -2.06
     - 7.48
     - 0.09
     - 0.80
   * - ss
     - 4.224 / 4.518
     - 19.23 / 16.08
     - -10.70
     - -5.81
     - 7.44
     - 0.13
     - 0.77
   * - ff
     - 3.564 / 2.691
     - 22.07 / 20.02
     - -12.96
     - -0.88
     - 7.45
     - 0.20
     - 0.85

NF is worst at ss and 882 MHz, 4.518 dB against the specification's 5 dB. IIP3 still misses
-4 dBm at ss (Linearity). At ss the wake bench reads 0.038 us for the first wake, 0.107 us from
the EN-low point and 0.129 us for the re-wake, and at ss, -40 C and 1.62 V (row
crossing_wake_ss_cold) 0, 0.373 and 0.144 us; over the last 0.5 us of each run the amplitude is
at most 0.076 dB from its final value. The supply over 30 samples at ss reaches 7.97 mA in
sample 1 against the 8 mA limit, S11 -10.17 dB and the gain 15.63 dB.

The worst IIP2 over the 120 mismatch samples of the same run is 18.31 dBm at ss (sample 40), and
52 of the 120 samples lie under the stretch limit of +30 dBm. The first design read 10.29 dBm,
with 75 of 120 under the limit. The second-order product is common-mode in each half and reaches
the differential output only through mismatch, so it varies widely between samples. We have not
yet studied which devices' mismatch sets it (cedprim:lna:iip2_study in signoff/pending).
``make mc N=...`` runs more samples, and its runs on the present design are regenerated in
``doc/lna_mc.rst``.

``make mc N=40`` on 65c677d gives the same worst case, 18.31 dBm at ss (sample 40), with means
of 33.68, 28.08 and 37.71 dBm and sigmas of 9.5, 9.5 and 7.9 dB at tt, ss and ff; 20, 26 and 6
of the 40 samples a corner lie under +30 dBm (LNA IIP2 over mismatch).

Drawn size and noise after extraction
-------------------------------------

The first design drew every finger 1 um wide and came to 15,379 fingers, 78 % of them enable
switches, which no extracted simulation in CI can carry (review D4). The plan now caps the LNA
at 1,200 MOS fingers, with 900 as the aim, counting dummies, switches and the bias block (review
W3). ``python3 -m design.lna.fingers`` counts ``m`` over every kit MOS device of the built
schematic, with the dummies that the schematic writes as shorted devices, and
``tests/test_lna_fingers.py`` fails when the count passes 1,200. On 77f9710 it gives 1,159
fingers, within the cap but not at the aim. The changes for mismatch added fingers to the bias,
the loops and the dummies, and M5's supply switch gave back 12; the copies' cascode strings
removed two diode references and their boost (1,183 on e7dc881).

.. list-table:: MOS fingers of both halves and the bias block (``python3 -m design.lna.fingers`` on 77f9710)
   :header-rows: 1

   * - group
     - fingers
     - of which
   * - signal
     - 734
     - M3 340, M1 200, M5 70, M1c 40, M3c 40, M2 20, M4 16, trim 8
   * - switches and keepers
     - 143
     - M5's switches 84, M2's switches 12
   * - other bias and loops
     - 76
     -
   * - dummies
     - 80
     -
   * - reference and standby
     - 62
     -
   * - control
     - 32
     -
   * - bias copies
     - 32
     -
   * - in all
     - 1,159
     - at most 1,200, aim 900

The finger widths of the signal path come from the noise figure that we predict after
extraction. Sign-off's extraction joins each finger's gate at one node in its middle, so a wide
finger carries several times its distributed gate resistance (review E1), and 20 um fingers for
the cascodes and M2 put NF at ss over 5 dB (review W1). So M1 and M3 use fingers of 3 um, M4 and
M5 of 4 um, M1c of 5 um, M3c of 7.5 um and M2 of 2 um at L = 0.5 um, each with two rows of poly
contacts at each gate end. M1 is drawn as 2 cells and M3 as 5, because the gate bars of a cell
of many fingers add to its gate resistance (review W5). Only the switches take 20 um fingers.
The sizes came in two steps, each on the schematic at ss with NF worst in the band, recorded
with ``signoff sim`` outside the project:

.. list-table:: Sizing steps at ss (dB)
   :header-rows: 1

   * - sizes
     - schematic
     - predicted after extraction
   * - first wide sizing, one contact row, M1c 10 fingers of 10/0.15 um (M1c's gate 92.7 ohm)
     - 4.518
     - 4.701
   * - two contact rows on the signal devices, M1c in 5 um fingers (3a779b7)
     - 4.481
     - 4.619

``python3 -m design.lna.prediction`` makes the prediction. It gives each signal-path device the
gate resistance that sign-off's extraction gives its cells as drawn (``cedprim.gate_resistance``)
and a source resistance that costs the device the drive that the drive study of the primitives
note measured for its finger at the corner. The noise bench then runs through ``signoff sim`` at
each corner on the schematic with those resistors written in, for all devices together and for
each device alone. The plan asks for at most 4.7 dB at every corner before layout, which leaves
0.3 dB for the wiring. The generated report follows.

.. include:: lna_prediction.rst

The prediction (``python3 -m design.lna.prediction`` on 77f9710) is 3.89, 4.65 and 3.58 dB at
tt, ss and ff, about 0.05 dB inside the plan's 4.7 dB at ss. The signal devices are drawn as on
3a779b7; the changes for mismatch moved the schematic's NF at ss from 4.481 to 4.509 dB
(e7dc881), and the copies' cascode strings to 4.518 dB. At ss, the worst corner, the resistors
add 0.137 dB. The table above gives each device's gate
resistance and its own share of the rise. M2 at L = 0.5 um lies outside the gate-resistance
table, so its cell is drawn and extracted on its own.

Sizing faults
-------------

Two faults of the plan test the sizing, each a patch of ``design/lna/sizes.toml`` in
``tests/faults`` with a ``[[fault]]`` entry in ``signoff/lna.toml``. ``python3 -m
design.lna.fault_study`` predicts their effect on the schematic at both band edges (ac and
.noise at 54 and 882 MHz) and the NF over the band with the resistors of the NF prediction. On
e7dc881's sizes it gives:

.. list-table::
   :header-rows: 1

   * - sizes, corner
     - gain at 54 / 882 MHz (dB)
     - NF at 54 / 882 MHz (dB)
     - S11 at 882 MHz (dB)
     - NF predicted after extraction (dB)
   * - as designed, tt / ss / ff
     - 20.75 / 18.21, 19.33 / 16.17, 22.05 / 20.00
     - 3.84 / 3.57, 4.20 / 4.51, 3.53 / 2.73
     - -12.19, -10.70, -13.08
     - 3.88, 4.65, 3.54
   * - Cc1 and Cc2 at one tenth, tt / ss / ff
     - 19.35 / 16.95, 18.11 / 15.15, 20.44 / 18.51
     - 4.30 / 3.80, 4.62 / 4.72, 4.06 / 2.94
     - -10.62, -9.24, -11.77
     - 4.35, 4.86, 4.08
   * - M3 at half its fingers, tt / ss / ff
     - 19.50 / 16.87, 17.98 / 14.65, 20.89 / 18.77
     - 4.04 / 3.81, 4.51 / 4.84, 3.63 / 2.91
     - -13.42, -11.60, -14.49
     - 4.09, 4.99, 3.67

Neither fault fails its named row. Cutting the coupling capacitors to a tenth leaves NF at
4.72 dB at ss, and 4.86 dB predicted after extraction, under the nf row's 5 dB. The same patch
fails S11 at ss (-9.24 dB), which a second ``[[fault]]`` entry, coupling_caps_tenth_s11, holds.
A halved M3 does not fail the gain row, because the NMOS trim takes up the current that M3 no
longer sinks, and the gain at ss and 882 MHz stays at 14.65 dB, over the row's 14 dB. Its NF
predicted after extraction at ss is 4.99 dB, 0.01 dB under the nf row's limit, and the schematic
reads 4.84 dB. Both faults are listed in signoff/pending as lna:faults:coupling_caps_tenth and
lna:faults:cancel_width_half. The bias strings stay at 215 kohm, the trim is not narrowed, and
M3's bias was not chosen to catch either fault. In the first design, whose PMOS trim could only
add current, the halved M3 drove the trim out of range and failed the gain row by 4 to 6 dB.

Linearity
---------

The iip3 bench drives two tones at 400 and 406 MHz, -30 and then -24 dBm available each, and
``benches/lna_iip3.py`` takes the FFT of the differential output over a coherent 500 ns window
after 100 ns, resampled uniformly. IIP3 is Pin + (Pfund - PIM3)/2 at the lower level, the
worse of the two third-order products, and the run is void unless both products grow 3 +/- 0.5
dB a dB and stand 10 dB over the floor. The floor is the largest bin between 380 and 430 MHz
that lies off the products' 6 MHz grid. ``tests/test_lna_iip3.py`` checks the script on cubic
sources whose intercept is known in closed form, within 0.1 dB, and the deck itself on a cubic
stand-in within 0.2 dB.

The present design reads -2.06, -5.81 and -0.88 dBm at tt, ss and ff (signoff run on 77f9710),
so the row stays unmet at ss, 1.81 dB short of -4 dBm. It also fails at ff, 85 C and 1.62 V and
at ss, 85 C and 1.62 V with low passives. The linearity study of the next issue
acts on it. We have not yet split the present design's third-order product by device.

The first design missed the row too, and three attempts on it are recorded below. The bench
stepped at 100 ps with ngspice's default tolerances. At tt and -30 dBm that gave IIP3 of -3.82
and -3.99 dBm on the two sides, against -3.85 and -4.03 dBm at 50 ps with reltol = 1e-4 (runs
outside the project on the sizes of 9fd9773). One run at 100 ps with reltol = 1e-4 read -4.74
and -5.06 dBm, so the figure carries about 1 dB of numerical spread. Each row of the table was
measured with the bench through ``signoff run signoff/lna.toml`` unless the row says otherwise.

.. list-table:: The first design's attempts on IIP3
   :header-rows: 1

   * - sizes
     - change
     - IIP3 at tt / ss / ff (dBm)
   * - 9fd9773
     - none (the sizes of LNA I)
     - -3.99 / -8.90 / -2.48
   * - c52e37c, attempt 1
     - M3's cascode reference from L = 2 to 4 um, M3's drain from 0.12 to 0.30 V at ss
     - -2.05 / -7.80 / -0.92
   * - attempt 2, not kept
     - M1's cascode reference from L = 0.5 to 1 um, M1's drain-source from 0.14 to 0.17 V
     - -8.26 at ss, from the -30 dBm level alone in a run outside the project; M1c fell to
       0.10 V, under its headroom floor
   * - 67287c5, attempt 3
     - M2 at 2.1 um fingers and the pin target 50 mV lower, which also mended the headroom
     - -2.30 / -7.31 / -1.11
   * - 23ab7d4
     - M2 back to 1.75 um and the target between, for S11 at ss, -40 C
     - -2.21 / -7.45 / -1.02
   * - 5a9d917
     - the enable circuit: M2's source switch, M4's and M5's supply switches, the pin target
       2 % higher and M1c's reference at L = 0.43 um
     - -2.23 / -7.90 / -0.97

The first design's best figure at ss was -7.31 dBm. Those attempts acted on the cascode levels
and on M3's drain voltage. Review V4 later found that M3 did not set IIP3 in that design: the
common-gate path ran at a large current modulation and only part of M1's distortion was
cancelled. The plan therefore asks the linearity study to split the third-order product at ss by
device group before any attempt, and to act on the group that dominates.

Crossings
---------

``make crossings`` runs the op, off, ac and wake benches at the six crossings of the plan and at
tt and ff with -40 C and 1.62 V, through ``signoff sim`` on ``design/lna/crossings.toml``, and the
op and ac benches over 30 samples at ss, -40 C and 1.62 V (Margins under mismatch), and writes
``doc/lna_crossings.rst``, where its runs on the present design are regenerated.

On the present design (``make crossings`` on 0be014b) gain and S11 hold at all eight crossings
without mismatch, the narrowest being ss at -40 C and 1.62 V (S11 -10.22 dB, gain 16.55 dB),
and the next for S11 is ff at -40 C and 1.98 V with high passives (-10.99 dB). The wake holds
1 us at every crossing: 0.37, 0.16 and 0.09 us with ss, tt and ff at -40 C and 1.62 V, 0.30 us
at ff, -40 C and 1.98 V with high passives, and 0.16 us or less at the others. The supply
current misses at the two 85 C crossings with low passives, 10.01 mA at ff and 9.65 mA at ss,
for the reason below, and the current with EN low misses the stretch limit of 1 uA at three,
1.70 uA at ff, 85 C, 1.07 uA at ss, 85 C and 1.08 uA at fs. Both stay listed
(cedprim:miss:crossing_idd and cedprim:miss:crossing_ioff). The iip3 row, which make crossings
does not run, also fails at ff, 85 C and 1.62 V and at ss, 85 C and 1.62 V with low passives.
The sf crossing holds every row that make crossings runs.

On the first design (``make crossings`` on 0060837) the supply current missed at the two 85 C
crossings with low passives, 10.18 mA at ff and 10.31 mA at ss. There the high-po string is at
its low corner and hot, and the PTAT-over-R reference runs about 35 % above its tt current. At
the locked corners the resistor corner and the temperature move together and the two effects
cancel, which is why the locked rows hold. A reference whose current follows neither the
resistor nor the temperature needs a trimmed or off-chip resistor, which the statement of work
does not give. The same run found the current with EN low over the stretch limit of 1 uA at
three crossings.

Benches
-------

The op, off, ac, noise, iip3, iip2 and wake benches (``benches/lna_*.sp``) use the test
conditions of the plan: a 75 ohm differential source in two noiseless halves, 10 nF coupling,
and each output into 10 nF, 100 ohm (noiseless) and 0.3 pF. ``benches/lna_ac.py`` and
``benches/lna_noise.py`` compute the figures over 54 to 882 MHz, with 882 MHz run on its own
because a decade sweep need not land on it, and the noise script also prints NF at both band
edges. ``tests/test_lna_benches.py`` checks them on stand-ins: 75 ohm gives S11 under -40 dB,
150 ohm gives -9.54 dB, and a noiseless amplifier behind a matched termination reads 3.09 dB at
27 C and 3.49 dB at 85 C with T0 = 290 K kept.

The off bench prints the supply current with EN low and the pin and output voltages. The iip2
bench drives 396 and 402 MHz at -30 dBm each and reads IIP2 = Pin + (Pfund - PIM2) at 798 MHz
from one coherent 166.7 ns window after 50 ns, at steps of 100 ps. That step and settle read
within 0.16 dB of 10 ps and 300 ns on four tt samples. Where the product stands less than 10 dB
over the floor, ``benches/lna_iip2.py`` prints the bound that the floor gives and marks it with
``iip2_bound = 1``. Sign-off runs it on 40 fixed-seed mismatch samples at each corner, and
``make mc N=...`` runs more through ``signoff sim --samples`` into ``doc/lna_mc.rst``.
``tests/test_lna_iip2.py`` checks the script on second-order polynomial sources whose intercept
is known in closed form, within 0.1 dB, either side of the +30 dBm limit.

The wake bench runs four transients with a -40 dBm tone at 400 MHz: EN high throughout, which
gives the final amplitude, EN rising at 100 ns from the EN-low operating point, a re-wake after
200 ns of power-down, and the first wake, with VDD ramped from 0 V in 1 us, every capacitor
empty and EN raised at the VDD-to-EN delay. ``benches/lna_wake.py`` demodulates the output over
8 cycles and prints the largest time from EN's 50 % point to the last time outside 1 dB of the
final amplitude, and it voids a run whose last 0.5 us strays more than 0.1 dB from it. The runs
last 5 us after EN, so that the restart's slow tails settle inside them, at steps of 200 ps,
which read the settle times of 100 ps within 1 ns at tt, ss and ff.

The three transient decks (wake, iip2 and iip3) set ``.option klu`` themselves. KLU cannot go
into the ``[spice]`` options of ``signoff/lna.toml``, which every bench reads, because ngspice 45
aborts a noise analysis under it (review E3). ``tests/test_lna_benches.py`` fails if those
options name KLU or a transient deck lacks it. At ss the iip3 bench reads -6.0301 dBm and the
wake bench 0.203 us both with and without KLU (``signoff sim`` on 3a779b7, and on a copy of the
decks without the option).
