Noise-cancelling common-gate LNA
================================

The LNA is a fully differential common-gate stage whose noise is partly cancelled by a
common-source path, after the wideband DTV front-end paper (Im and Nam, "A Wideband Digital TV
Receiver Front-End With Noise and Distortion Cancellation", sections III and VI). This note
describes the schematic of ``design/lna/lna.spice.j2``, sized by ``design/lna/sizing.py`` into
``design/lna/sizes.toml``. The layout is not drawn yet, so every figure below is on the
schematic.

Circuit
-------

Each half has a common-gate device M1 whose source is the input pin. Its gate is driven from
the opposite pin through Cc1 (10 pF), so it sees twice the pin swing, and it is biased through a
215 kohm high-po string. M1c cascodes M1 into the LVT diode M4, which M5 mirrors with
N = 120/30 = 4 into the output. M2 is the current source from the pin to ground, with its gate
cross-coupled from the opposite pin through Cc2 (4 pF), as in section III-B of the paper. The
noise-cancelling path is M3, cascoded by M3c, with its gate on the same-side pin through Cc3
(4 pF). The signal reaches the output through both paths with the same sign, while M1's drain
noise reaches it with opposite signs.

.. list-table:: Devices of one half (``design/lna/sizes.toml``)
   :header-rows: 1

   * - device
     - kind
     - fingers of W/L (um)
     - role
   * - M1
     - nfet_01v8
     - 288 of 1/0.15
     - common gate, source on the pin
   * - M1c
     - nfet_01v8
     - 160 of 1/0.15
     - cascode of M1
   * - M2
     - nfet_01v8
     - 16 of 1.75/0.7
     - cross-coupled current source
   * - M4, M5
     - pfet_01v8_lvt
     - 30 and 120 of 1/0.35
     - current mirror, N = 4
   * - M3, M3c
     - nfet_01v8
     - 500 and 150 of 1/0.15
     - noise-cancelling path and its cascode
   * - trim
     - pfet_01v8
     - 20 of 1/0.5
     - common-mode trim current into the output

Every MOS device is written as one kit device of one finger's width, repeated by ``m`` with
the same ``mult``, with the junction areas that the MOS generator draws (drain 0.14 W um2,
source 0.31 W um2 on two contact columns, 0.14 W um2 for M1's source on one column, so that the
pin carries less junction). ``m`` gives exactly the currents of repeated instances, and the kit
scales each device's mismatch by 1/sqrt(W L mult), so ``mult`` keeps the spread of the repeated
fingers. ``tests/test_finger_model.py`` checks both: m = 8 against eight instances within 1 ppm
at tt, ss and ff, and the spread of the drain current over 60 groups of eight fingers, drawn
both ways, within a factor of 0.65 to 1.5. The schematic's 2,900 instances became about 170,
so one transient takes seconds instead of minutes and 140 MB instead of 2.5 GB. Fingers are 1 um wide at
minimum length, as the primitives note requires until wide fingers keep their drive. The
capacitors are arrays of sky130_fd_pr__cap_mim_m3_2 units with the top plate on the pin side,
and the resistors are strings of sky130_fd_pr__res_high_po_0p69 segments.

Bias
----

``lna_reference`` is a self-biased beta multiplier with its pair in weak inversion, so its
current is n VT ln(8)/R. The high-po string's resistance rises with temperature about as VT
does, so the current stays within 0.3 % over the locked corners at 1.8 V (9.98 uA at tt,
``python3 -m design.lna.reference_study``). Its start-up and the EN switches are part of it.
The LNA mirrors its NBIAS into a wide PMOS diode at low overdrive (PB), which feeds every
replica branch:

* The pin level is set by a loop on a replica of M1, M1c and M2 at 1/16 of their width. A
  PMOS-input OTA holds the replica's pin node at the target VPIN by M2's gate, and the main M2
  gates follow through 215 kohm. VPIN comes from the standby reference of the Enable section,
  about 0.33 uA of PTAT current in a 1.1 Mohm high-po string, so it rises with M2's saturation
  voltage over temperature (0.36, 0.41 and 0.31 V at tt, ss and ff). The same node holds the pins while
  EN is low.
* M1c's gate comes from a stacked replica: an M1c finger at L = 0.43 um on an M2 replica
  finger, which sits at the pin level, so that M1 keeps about 0.15 V across it at ss, 85 C.
* M3c's gate comes from a diode-connected finger at L = 4 um, whose gate voltage exceeds M3c's
  by about 0.3 V, so that M3 keeps 0.30 V across it at ss (0.12 V with the 2 um finger of the
  first sizing, which put M3 at the edge of triode and cost 1 dB of IIP3).
* M3 is biased from its own replica (10 fingers with a cascode finger, wide-swing style) at
  1/50 of its width, carrying N I1 plus 4 % for the trim. The replica's drain sits at M3's own
  drain voltage, because at L = 0.15 um M3's current would otherwise move by half with drain
  voltage.
* The output common mode is sensed by two 90 kohm strings and held at VDD/2 by an NMOS-input
  OTA that drives the trim PMOS at each output. VDD/2 is the middle tap of the keepers' ladder
  (Enable section). The trim can add from nothing to about 0.6 mA, so it corrects in both
  directions. A halved M3 sinks half its current and the trim runs out of range, which is how
  the width fault shows.

Enable and wake-up
------------------

EN is a 1.8 V logic input. While it is high the LNA runs as above; while it is low the LNA
draws under 1 uA, holds its pins and outputs at their operating levels and the gates of M1 and
M3 near their bias, so that the off-chip coupling capacitors keep their charge, and comes back
within 1 us of EN rising. ``lna_control`` turns EN and a power-on timer into the signals below.

.. list-table:: Signals of ``lna_control``
   :header-rows: 1

   * - signal
     - high while
     - drives
   * - POR
     - the first 23 to 27 us after VDD rises
     - the LNA runs and the trim is boosted, whatever EN does
   * - ENI, ENIB
     - EN or POR is high (ENI), its complement (ENIB)
     - the reference, M2's source switch, the mirror's supply switches, the power-down pulls
   * - RESTART
     - 0.75 to 0.87 us after every rise of ENI, and all through POR
     - switches across the 215 kohm strings of M1, M2 and M3
   * - FAST
     - 0.50 to 0.58 us after every rise of ENI
     - four times the current into M3c's gate, with a matching diode
   * - KEEP
     - ENI is low, and only once M2's switch has opened
     - the keepers

Power-down
~~~~~~~~~~

With ENI low the reference stops, so every mirror and both loops lose their current. M2 is
opened at its source by a 1200-finger switch (1/0.18 um), so its gate keeps its bias, and its
two replica fingers are switched the same way. M3c's gate is pulled to VSS, and the PMOS bias
and the trim's gate go to VDD. M1c stays on, because its drain has no current path.

The LVT mirror leaks with its gate at VDD (review L1), and even a regular pfet_01v8 finger at
L = 0.15 um leaks 0.86 nA a um at ss, 85 C and 27 nA a um at ff, 85 C in our single-finger runs.
M4 and M5 therefore get pfet_01v8 switches in their sources, 960 and 3840 fingers of
1/0.25 um, at the same density, so the mirror ratio keeps its value. At L = 0.25 um the same
finger leaks over 400 times less at ss, 85 C for 1.6 times the resistance. The plan put the switch in
M5's drain. We drew that first, and at ss, 85 C and 1.62 V a pfet whose source sits near the
output level has about 0.15 V of overdrive: with 480 fingers the output collapsed to 0.62 V
against 1.01 V, the gain at 882 MHz fell 0.7 dB and NF rose 0.43 dB. In the sources the switches
see the full supply, and in power-down M5's source floats, so the regular switch and the LVT
finger leak in series. The sources' switches cost the mirror pole a little (15.87 dB of gain at
882 MHz and ss against 16.06 dB without them).

Keepers hold five nodes while KEEP is high, each through one small switch:

.. list-table:: Keepers and their levels
   :header-rows: 1

   * - node
     - level
     - error at tt / ss / ff
   * - INP, INN
     - VPIN, the pin loop's own target
     - 0.9 / -1.6 / 0.8 mV
   * - OUTP, OUTN
     - VDD/2, through a follower on 25 nA
     - 13 / 22 / 11 mV
   * - VB1 (M1's gate string)
     - 4/6 VDD from the ladder
     - 47 / -146 / 228 mV
   * - VG2 (M2's gate string)
     - 4/6 VDD from the ladder
     - 184 / 32 / 340 mV
   * - VB3 (M3's gate string)
     - 2/6 VDD from the ladder
     - -188 / -250 / -130 mV
   * - VC1 (M1c's gate)
     - 5/6 VDD from the ladder
     - 51 / -88 / 292 mV

The errors are the EN-low operating point less the EN-high one at each corner's own supply, on
the committed sizes. ``tests/test_lna_enable.py`` holds the pins within 5 mV, the outputs within
30 mV and the gates of M1 and M3 within 0.35 V of their bias. The pins must be
exact, because a pin 100 mV off is 1 nC on 10 nF that only M1 or M2 can move. The gate levels
only need to be near, because the restart moves their charge in tens of nanoseconds.

The levels cost 0.75 to 0.87 uA at the locked corners. VPIN comes from a standby beta
multiplier (a 1:8 weak-inversion pair on a 430 kohm high-po string, about 0.17 uA a branch),
whose current is mirrored twice over into a 1.1 Mohm string. The other levels come from a ladder of six
pfet_01v8_lvt diodes (2/1 um), each in its own well, which divides VDD into sixths for some
nanoamperes. The outputs' level passes through a follower on the standby current, because at
-40 C the ladder carries picoamperes and could not hold the outputs against the leakage of the
mirror's switches. We tried xhigh-po strings for all of this first: their body model overflows
when the first Newton pass of an operating point strays, and at ss with low passives gmin
stepping then settled on a solution with a divider tap at -1 V. So the design uses no xhigh-po,
and ``signoff/lna.toml`` asks ngspice for source stepping from the start (``noopiter
gminsteps=0``), which finds the same point as the plain Newton pass where that converges.

Restart
~~~~~~~

At every rise of ENI the one-shot's capacitor (8 um square MIM) charges from a copy of the
standby current, so its length follows no supply or process corner. RESTART lasts until the
one-shot crosses the NAND's threshold, FAST until it crosses a skewed inverter's lower one. Any
power-down empties the capacitor through a minimum-length switch within nanoseconds, so a
power-down of 20 ns retriggers the full restart (``tests/test_lna_enable.py`` at tt, ss and
ff). While RESTART is high, the three bias strings of each half are shorted by transmission
gates, so M1's, M2's and M3's gates follow their bias nodes directly instead of through 2 us of
RC. While FAST is high, M3c's gate, which starts from VSS, gets four times its current with a
diode four times as wide, so its level is right when FAST ends. FAST ends first so that the
loops settle before the gates are let go. The reference starts from a capacitor that lifts its
kick node at EN, within 50 ns at ss instead of 300 ns through its long pull-up alone.

The charge that each capacitor must move at a wake, and the time that its driver takes, is
generated into ``doc/lna_wake_budget.rst`` by ``python3 -m design.lna.wake_budget`` from the
op and off points at each corner. The input coupling capacitors need 8 to 17 pC, which M2
moves in 11 to 24 ns. The gate capacitors Cc1, Cc2 and Cc3 need at most 2.0 pC a half, under
50 ns through the restart switches, and M3c's gate decoupling 1.9 to 2.8 pC, 39 to 58 ns with
FAST. The output coupling capacitors need 0.1 to 0.2 nC, which the trim moves in 0.85 to 2 us;
that charge is common-mode, so it moves the outputs' level and not the gain, as the wake bench
shows. The plan says that M2 can be boosted during the restart and review L2 asks for it; M2 is not
boosted, because its gate keeps its bias and the pins' charge is small (doc/design_review.rst,
L2).

Power-on
~~~~~~~~

After VDD rises, POR holds the LNA on for 23.8, 26.5 and 22.6 us at tt, ss and ff, timed by a
copy of the standby current through three long fingers into 2.4 pF of MIM. During that time
the restart switches stay closed, the LNA's own M1 brings the pins from 0 V to the pin level,
and a 24-finger PMOS in parallel with each trim, driven by the common-mode loop, brings the
outputs to VDD/2 through their 10 nF and 100 ohm. M1 overshoots the pins to about 0.65 V, and
M2 takes them back down at its own current, which sets the time: at the end of POR the pins
and outputs sit within 1 mV of their levels. The supply current peaks at 25, 21 and 37 mA and
stays over 10 mA for 2.7 to 4 us while the coupling capacitors charge. When POR ends the LNA
falls to power-down unless EN is high, and the keepers take over levels that are already
right. These figures come from transients of the schematic with VDD ramped in 1 us and EN low.

**The VDD-to-EN delay is 30 us**, counted from the start of a VDD ramp of at most 1 us. The
wake bench's first case raises EN then. The 10 nF coupling capacitors of the benches are the
largest for which the wake row is shown to hold.

Sizing
------

``design/lna/sizing.py`` writes the nodal model of both halves in sympy: the source and load of
the benches, Cc1, Cc2 and Cc3, the bias strings, the common-mode sense strings, and gm, gmb,
gds, Cgs, Cgd and the junctions of every device. Numbers come from an ngspice operating point
of the schematic, one finger of each device times its fingers. The capacitances are read from
one-finger AC runs at each device's operating point, because the operating point's own figures
leave out the overlaps. Each device's drain noise comes from a one-finger .noise run at its own
operating point and frequency, so channel and flicker noise are both in it. The load's noise is
left out, as in the noise bench.

At mid-band, with the coupling capacitors shorted and gds and gmb set to zero, the model's
closed forms are

* pin conductance 2 gm1 - gm2, since M2's cross-coupled gate takes conductance away,
* gain (2 gm1 N + gm3)/gL from pin to output,
* full cancellation of M1's noise at gm3 = N (Gs - gm2), with Gs = 1/37.5 S.

These are the sum rule of the plan, g/I1 + g3/I3 = 2 Gs/I1, with g = 2 gm1 + gmb1 as M1's own
current per volt at the pin and g3 = gm3. At tt the design gives 51.7 per volt on the left
against 75.9 on the right (I1 = 0.70 mA, I3 = 2.98 mA, commit 23ab7d4), so the current cannot buy matching and
full cancellation together, as the review found. We therefore cancel part of M1's noise. The
degree of cancellation is the share of M1's output noise that the M3 path removes, and the
study chose 0.39 at tt and 100 MHz. A wider M3 cancels more but adds its own channel and flicker
noise, which already make the largest share, and adds pin capacitance.

``make size`` starts from the study's choices (I1 = 0.72 mA from the replica current, M1 288
fingers, N = 4, M3 500 fingers) and moves M3 in steps of 10 fingers until the model's
cancellation at tt and 100 MHz is the chosen one within 2 %. The committed sizes reached 0.384
on the first step. In weak inversion M3's transconductance follows its current rather than its
width, so this lever is weak, and the degree of cancellation is mostly set by N I1.

The choices came from sweeps of I1, N, M1 and M3 widths on the schematic at tt, ss and ff. S11
at 882 MHz and ss set the current: the input conductance rises with I1 and not with M1's width
(M1 is in weak inversion), so I1 went from 0.56 to 0.72 mA with N down from 4.8 to 4, which
kept the supply near 7.6 mA. At that split the conductance is 20 mS a side at ss, below the
26.7 mS of a match, and S11 holds with 1 dB to spare because the pin capacitance (1.07 pF
differential) is small. The two-tone bench then moved M3's drain up and widened M2, which
the Linearity section below records.

Budgets
-------

``tests/test_lna_budgets.py`` checks the budgets of the plan on the committed sizes. The figures
are from its run on commit 5a9d917.

.. list-table::
   :header-rows: 1

   * - budget
     - rule
     - figure
   * - supply
     - at most 8 mA divided by the spread over the locked corners at 1.8 V
     - 7.67, 7.71 and 7.60 mA at tt, ss and ff; 7.96 mA allowed at tt
   * - input capacitance
     - under the limit at 882 MHz for the design's own conductance (S11 = -10 dB)
     - 1.043, 1.074 and 1.059 pF differential at tt, ss and ff, against limits of 1.403, 1.238
       and 1.523 pF at their conductances of 11.1, 9.9 and 12.2 mS
   * - headroom
     - each of M2, M1, M1c, M4 at max(VDSAT, 0.1 V) + 28 mV swing + 10 mV, at 1.62 V
     - holds at ss, 85 C (M1c 2 mV and M2 6 mV over their floors, 22 mV of the supply left)
       and at ss, -40 C (M1 1 mV over its floor, 16 mV left)
   * - mirror pole
     - above 882 MHz at ss
     - 0.92 GHz at ss
   * - gain
     - at least 16 dB at the band edges at ss
     - 16.28 dB at 882 MHz in the model, which the budget is written for; the ac bench reads
       15.87 dB, 0.13 dB under 16 dB, while the gain row's limit of 14 dB holds
   * - cancellation at 882 MHz
     - at least 80 % of its 100 MHz value at ss
     - 0.361 against 0.352

The headroom window is the one of review L4, and it is narrow. With M2's fingers at 1.4 um, M2
sat 13 mV and M1c 8 mV under their floors at ss, 85 C. Widening M2 to 2.1 um lowered its
saturation voltage by about 60 mV, and shortening the pin target's string from 80 to 70 um
handed that voltage to M1 and M1c, but the wider M2's pin capacitance took S11 at ss, -40 C
and 1.62 V to -9.96 dB. The committed sizes sit between: M2 at 1.75 um, the string at 75 um,
and M1c's reference at L = 0.45 um, which moves a little of M1's spare voltage to M1c. The
enable circuit then took about 10 mV from M1c through M4's supply switch and a few mV from M2
through its source switch; the pin target rose 2 % and M1c's reference went to L = 0.43 um to
share what was left, so the margins are now 1 to 6 mV.

Figures on the schematic
------------------------

``signoff run signoff/lna.toml`` on commit 5a9d917 holds the gain, s11, nf, idd and wake rows on
the schematic at tt, ss and ff, misses the iip3 row at ss, meets the stretch row ioff and misses
the stretch row iip2. The noise figure at the two band edges is read from the same run's noise
bench:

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
     - 3.98 / 3.75
     - 20.67 / 17.89
     - -12.12
     - -2.23
     - 7.67
     - 0.14
     - 0.80
   * - ss
     - 4.36 / 4.83
     - 19.38 / 15.87
     - -10.87
     - -7.90
     - 7.71
     - 0.78
     - 0.76
   * - ff
     - 3.68 / 2.83
     - 21.77 / 19.56
     - -12.85
     - -0.97
     - 7.60
     - 0.25
     - 0.87

The wake time at ss is set by the wake from the EN-low operating point (0.78 us; the first wake
0.72 us, the re-wake 0.33 us). The worst IIP2 over the 120 mismatch samples is 10.29 dBm at ss
(sample 29), against the stretch limit of +30 dBm; ``doc/lna_mc.rst`` gives the distribution.
The second-order product is common-mode in each half and reaches the differential output only
through mismatch, so it varies over 37 dB between samples (10.29 to 47.06 dBm, make mc N=40 on 9e5581a). We have not yet studied which
devices' mismatch sets it.

NF is worst at ss and 882 MHz, 0.17 dB under the limit, where the mirror pole (0.92 GHz) and
the pin capacitance take back part of the cancellation. At 54 MHz and ss the model
(``sizing.study`` on commit 23ab7d4) splits F - 1 = 1.67 into M3 (47 %, channel and flicker),
M2 (19 %), M1 (15 %), the diode M4 (13 %), M5 (4 %), M3's bias string (1 %) and under 1 % for
the rest. Raising M3's drain voltage moved its share up from the 36 % of the first sizing.

The acceptance test of the statement of work, ``tests/test_noise_expression.py``, compares the
noise figure from the model at the schematic's operating point with .noise of the schematic at
tt and 100 MHz: 3.44 dB against 3.52 dB on commit 5a9d917, well within 1 dB. The same test
prints the comparison at both band edges and all three corners as figures. The model reads
0.09 to 0.10 dB low at 54 MHz and 0.16 to 0.27 dB low at 882 MHz, since it leaves out the bias
circuits' noise and the common-mode loop.

Sizing faults
-------------

Two faults of the plan test the sizing, each a patch of ``design/lna/sizes.toml`` in
``tests/faults`` with a ``[[fault]]`` entry in ``signoff/lna.toml``. Before they were entered,
``python3 -m design.lna.fault_study`` predicted their effect on the schematic at both band edges
(ac and .noise at 54 and 882 MHz, on the sizes committed in d1ac741, which this commit keeps):

.. list-table::
   :header-rows: 1

   * - sizes, corner
     - gain at 54 / 882 MHz (dB)
     - NF at 54 / 882 MHz (dB)
     - S11 at 882 MHz (dB)
   * - as designed, tt / ss / ff
     - 20.25 / 17.48, 18.74 / 15.20, 21.47 / 19.28
     - 3.86 / 3.74, 4.27 / 4.84, 3.53 / 2.82
     - -12.37, -10.99, -13.06
   * - Cc1 and Cc2 at one tenth, tt / ss / ff
     - 18.87 / 16.25, 17.47 / 14.16, 19.93 / 17.86
     - 4.36 / 4.00, 4.75 / 5.10, 4.07 / 3.04
     - -10.94, -9.69, -11.82
   * - M3 at half its fingers, tt / ss / ff
     - 12.78 / 9.77, 11.44 / 7.65, 14.31 / 11.96
     - 5.15 / 5.26, 5.60 / 6.78, 4.76 / 3.88
     - -13.55, -11.92, -14.44

Cutting the coupling capacitors to a tenth moves NF by 0.3 to 0.5 dB, as review L5 expected, and
fails the nf row only at ss and 882 MHz, by 0.10 dB. The margin there is thin, so the catch is
thin too. After extraction the nf margin will shrink further, and a fault that no longer
fails will be listed as a miss; the bias resistors stay at 215 kohm either way. Halving M3
fails the gain row by 4 to 6 dB at every corner: the replica still sets M3's density, so M3 sinks
half of N I1, the trim runs out of range and the outputs rise until M5 leaves saturation (review
R3). ``signoff run signoff/lna.toml`` caught both on the schematic, on commit 0e95b3f and again
on 23ab7d4 after the linearity changes.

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

When these attempts were made every finger was its own kit instance, and each transient took
about 5 minutes on one core and 2.5 GB of memory; with m and mult it takes about 15 seconds. The
bench steps at 100 ps with ngspice's default
tolerances. At tt and -30 dBm that gave IIP3 of -3.82 and -3.99 dBm on the two sides, against
-3.85 and -4.03 dBm at 50 ps with reltol = 1e-4 (runs outside the project on the sizes of
9fd9773). One run at 100 ps with reltol = 1e-4 read -4.74 and -5.06 dBm, so the figure carries
about 1 dB of numerical spread.

IIP3 misses -4 dBm at ss, 85 C and 1.62 V. Three attempts are recorded, each measured with the
bench through ``signoff run signoff/lna.toml`` unless the row says otherwise:

.. list-table::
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
     - M2 back to 1.75 um and the target between, for S11 at ss, -40 C (Budgets)
     - -2.21 / -7.45 / -1.02
   * - 5a9d917, committed
     - the enable circuit: M2's source switch, M4's and M5's supply switches, the pin target
       2 % higher and M1c's reference at L = 0.43 um
     - -2.23 / -7.90 / -0.97

The best figure at ss is -7.31 dBm, 3.3 dB short, and the committed sizes give -7.90 dBm; the
enable circuit cost 0.45 dB at ss. We have not separated the share of its switches from that of
the higher pin target and M1c's shorter reference. The row stays printed as unmet. To see
which part sets it, the same runs saved the differential pin voltage. At ss the pin's own
third-order product corresponded to -6.1 dBm before attempt 3 and to -3.4 dBm after it, while
the output read -7.3 dBm. So after attempt 3 most of the distortion arises between the pin and
the output: in M3, which the CS path does not cancel and which runs in weak inversion at
L = 0.15 um, and in the output swing on M5 and M3c. Raising M3's drain voltage gave 1.1 dB,
consistent with M3 being the largest part. The next steps are a higher overdrive for M3 (fewer
fingers at the same current), which costs NF at 54 MHz, and a lower mirror ratio, which trades
gain for output swing. Both need the NF and gain margins at ss, which are now 0.17 dB and
1.9 dB, so they belong with the layout's first extraction, when those margins are known.

Crossings
---------

``make crossings`` runs the op, off and ac benches at the six crossings of the plan through
``signoff sim`` on ``design/lna/crossings.toml``, adds the wake bench at the two 85 C crossings,
and writes ``doc/lna_crossings.rst``; the figures below are from its run on 0060837, which has
the circuit of 5a9d917. Gain and S11 hold at all six, the
narrowest being ss at -40 C and 1.62 V (S11 -10.14 dB, gain 16.19 dB), and the wake holds at
both 85 C crossings (0.44 us at ff and 0.41 us at ss, both with low passives). The supply
current misses at the same two crossings, 10.18 mA at ff and 10.31 mA at ss: there the high-po
string is at its low corner and hot, and the PTAT-over-R reference runs about 35 % above its tt
current (the reference's own study gives 1.35 at ss process). At the locked corners the
resistor corner and the temperature move together and the two effects cancel, which is why the
locked rows hold. A reference whose current follows neither the resistor nor the temperature
needs a trimmed or off-chip resistor, which the statement of work does not give, so the miss is
listed as cedprim:miss:crossing_idd.

The current with EN low, the stretch row ioff, misses 1 uA at three crossings: 1.71 uA at ff,
85 C, 1.05 uA at ss, 85 C and 1.06 uA at fs, 27 C. We have not split it by device at these
crossings. It is listed as cedprim:miss:crossing_ioff. With EN low the keepers hold the pins
within 9 mV of their EN-high levels at every crossing (8.6 mV at ff, -40 C and 1.98 V, the
worst). The outputs sit within 70 mV, except at ff, -40 C and 1.98 V, where they sit 0.105 V
high; the output coupling capacitors carry that difference to the next wake, whose common mode
the trim moves without changing the gain.

Benches
-------

The op, off, ac, noise, iip3, iip2 and wake benches (``benches/lna_*.sp``) use the test
conditions of the plan: a
75 ohm differential source in two noiseless halves, 10 nF coupling, and each output into 10 nF,
100 ohm (noiseless) and 0.3 pF. ``benches/lna_ac.py`` and ``benches/lna_noise.py`` compute the
figures over 54 to 882 MHz, with 882 MHz run on its own because a decade sweep need not land on
it. ``tests/test_lna_benches.py`` checks them on stand-ins: 75 ohm gives S11 under -40 dB,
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
