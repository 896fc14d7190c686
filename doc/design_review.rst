Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases through it. The table keeps each of their findings (R1 to R8), the cases of a second
review of the plan (S1 to S5), the faults found in the plan while building the primitives (P1,
P2 and Q1), the findings of the review of the revised LNA (L1 to L5), the findings of the
review of the primitives at sizes outside the gallery (G1 to G4), those of the review of
revision 3 that the primitives answer (D5, V2 and V5), H1 and W5 of the review of revision 4,
the findings that the LNA's redrawing in wide fingers answers (D4, V1, E1 to E3, W1, W3 and W4),
those of its margins under mismatch (D1 to D3 and V3), the wake fault at the slow-and-cold
crossing (X1), and the reference's start device that no generator drew (X2). Where the part is
not built yet, the row of signoff/pending that stands for it is named, and it holds the rule
that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Matching and full cancellation of M1's noise need g/I1 + g3/I3 = 2 Gs/I1, 53 per volt at
       I1 = 1 mA, while sky130 gives about 46 at tt and 43 at ss, 85 C. The planned 17 dB gain
       was the uncancelled circuit, and M3's Miller capacitance (about 30 pF) breaks S11.
     - high
     - The sum rule fixes I1, N and the degree of cancellation before any width. M3 is
       cascoded, and the sizing model holds gmb, Cgs and Cgd.
     - tests/test_lna_sizing.py derives the closed forms and checks the sum rule on a hand
       case; tests/test_lna_budgets.py evaluates it at tt (51.1 against 76.0 per volt, so the
       design cancels part of M1's noise); the ac and noise rows hold on the schematic at three
       corners (signoff run signoff/lna.toml); after extraction: lna:spec:nf*, gain*, s11*
   * - R2
     - In power-down nothing holds INP and INN, so the 10 nF coupling capacitors discharge and
       the first wake settles in 2 to 3 us; a re-wake after 200 ns hides it.
     - high
     - Keepers hold pins and outputs at their levels while EN is low, within the 1 uA
       power-down row. The datasheet states the largest coupling capacitor.
     - The keepers of doc/lna.rst (Enable and wake-up) hold the pins within 2 mV and the
       outputs within 22 mV of their levels at tt, ss and ff; tests/test_lna_enable.py. The off
       bench and the stretch row ioff (0.76 to 0.87 uA) and the wake bench's case from the
       EN-low operating point (worst 0.78 us at ss), in signoff run signoff/lna.toml on 5a9d917.
       At the crossings the pins stay within 9 mV and ioff misses at three of them
       (cedprim:miss:crossing_ioff). The largest coupling capacitor for which the wake
       row holds, 10 nF, is stated in doc/lna.rst for the datasheet.
   * - R3
     - With the common-mode loop on M3's gate, KCL fixes I3 = N I1 whatever M3's width, so
       halving it moves gain by 0.3 to 0.5 dB and no row fails.
     - high
     - M3 is biased from a replica, and the loop trims a small PMOS current of limited range.
       The fault entry names spec:gain, and the sizing study predicts each fault's effect.
     - the cancel_width_half fault of signoff/lna.toml (fails = "spec:gain"), caught on the
       schematic with the gain 4 to 6 dB under the limit at every corner; its prediction is in
       doc/lna.rst (Sizing faults)
   * - R4
     - The worst corners were misnamed. The PMOS diode's VSG peaks at ss, -40 C, leaving
       0.32 V of a 1.62 V supply for a stack that needs 0.5 V, and a constant-gm reference at
       ss, 85 C with low passives draws about 9 mA.
     - high
     - Headroom is budgeted at ss, -40 C, 1.62 V and current at ss, 85 C with low passives.
       The crossings run the op and ac benches, and a miss becomes a crossing_* row.
     - tests/test_lna_budgets.py checks the headroom at ss, 85 C and ss, -40 C, both at
       1.62 V (both hold since M2 was widened; doc/lna.rst, Budgets) and the supply at the three
       corners at 1.8 V; make crossings runs the op, off, ac and wake benches at eight crossings
       into doc/lna_crossings.rst, where the supply misses at both 85 C crossings with low
       passives (cedprim:miss:crossing_idd)
   * - R5
     - The mirror pole fT4/(1 + N) sits near 0.32 GHz at L = 0.5 um and ss, leaving about
       8 dB of gain at 882 MHz, and 42 % of M1's noise survives cancellation there.
     - high
     - The mirror length is bound by fT4 of at least (1 + N) 1.73 GHz, with a roll-off line in
       the budget, and cancellation is checked at both band edges.
     - tests/test_lna_budgets.py on 23ab7d4: mirror pole 0.92 GHz at ss, cancellation at
       882 MHz 0.359 against 0.349 at 100 MHz, and the 16 dB gain budget at ss holds (16.37 dB
       in the model, 16.01 dB in the ac bench)
   * - R6
     - A resistor with temp=16.85 in ngspice gave noise at 317 K, so the NF bench read 0.2 to
       0.4 dB high.
     - medium
     - Source resistors are noiseless and NF = 10 log(1 + Sn/(4 k T0 75 ohm)) with T0 = 290 K.
       The expected value of its hand check is corrected by S1.
     - tests/test_review_cases.py for the formula; benches/lna_noise.py with its hand check in
       tests/test_lna_benches.py (see S1)
   * - R7
     - The wake bench took the final amplitude from the end of its own run, so a 20 % deficit
       with a 2 us time constant, which settles in 1.22 us, read 0.49 us.
     - medium
     - The final amplitude comes from a separate run with EN high throughout, and a run whose
       last 0.5 us is more than 0.1 dB from it is void.
     - benches/lna_wake.py with tests/test_lna_wake.py: the 1.22 us and 1.66 us slow tails read
       within 10 ns of the hand figures on 8 us runs, and the same tail cut at 2.5 us is void.
       The bench itself voided its first-wake runs twice while the design was being set up.
   * - R8
     - A DFF sampling the last tap at 4 ns minimum delay reads early, so the counter is told to
       shorten a delay that is already minimum, and a wrapping counter can lock at 2T.
     - medium
     - Saturating counter that counts up after EN until the detector first asks for more
       delay, with the minimum delay under T at ss and the maximum over T at ff. S2 tightens
       the hand-over.
     - not built yet: cedprim:dll:counter, cedprim:dll:counter_vectors, cedprim:dll:lock
   * - S1
     - The NF script's hand check expected 3.01 dB at 27 C and 85 C for a matched termination
       behind a noiseless source. The termination is at the simulation temperature, so the
       right values are 10 log(1 + T/290 K). A script bent to give 3.01 dB would divide by T
       and report a 5.5 dB LNA at ss, 85 C as 4.9 dB.
     - high
     - Expect 3.09 dB at 27 C and 3.49 dB at 85 C, each within 0.05 dB, and keep T0 = 290 K.
     - tests/cases/nf_termination.sp gave 3.086 dB and 3.493 dB (tests/test_review_cases.py);
       benches/lna_noise.py behind a matched termination read 3.0858 dB at 27 C and
       3.4929 dB at 85 C (tests/test_lna_benches.py), and a script that divides by T fails it
   * - S2
     - After EN falls with the detector's DFF or the last tap high, the first sample after
       re-enable is stale. It counts as the first request for more delay, the forced count-up
       ends at 0.3 T, and the saturating counter then stays at the bottom.
     - high
     - Reset the detector while EN is low, ignore it until the line has filled, and end the
       count-up only after several consecutive requests for more delay. The lock bench
       re-enables with the DFF and the last tap left high.
     - not built yet: cedprim:dll:counter:reenable
   * - S3
     - Right after VDD is applied the coupling capacitors are at 0 V. Keepers under 1 uA need
       milliseconds to charge them, and M5 needs about 2.5 us to lift an output, so the first
       wake misses 1 us. The bench's first wake starts only 100 mV off.
     - high
     - A power-on precharge brings all four pins to their levels after VDD rises. The wake
       bench starts once from 0 V, and the datasheet gives the VDD-to-EN delay.
     - The power-on timer holds the LNA on for 23 to 27 us, the pins charging through M1 and the
       outputs through a boosted trim; the VDD-to-EN delay is 30 us (doc/lna.rst, Power-on). The
       wake bench's first case ramps VDD from 0 V with every capacitor empty.
   * - S4
     - make check ran the guard-ring check only as the command that a planted fault must fail.
       An edit that opens the LNA's outer ring for a route keeps DRC, LVS and every row clean,
       and the whole-ring fault is still caught, so CI stays green.
     - medium
     - make check runs the guard-ring and centroid checks on the built, unpatched gallery and
       LNA layouts, and fails when either fails.
     - make check-centroid and make check-guard on the built gallery, both run by make check;
       the LNA's part is not built yet: cedprim:check:guard:shipped,
       cedprim:check:centroid:shipped
   * - S5
     - Only the source resistors were noiseless in the noise bench, so the two 100 ohm loads,
       which stand for the mixer, counted as the LNA's noise. At a gain of 3.0 from the source
       they add 0.30 to F, and a 4.9 dB LNA reads 5.3 dB.
     - medium
     - The noise bench sets noisy=0 on both loads, and the sympy noise factor leaves them
       out. The 5 dB limit stays.
     - tests/cases/nf_load_noise.sp gave 0.296 against 0.296 by hand
       (tests/test_review_cases.py); benches/lna_noise.sp sets noisy=0 on both loads, and a
       stand-in whose gain falls by 10 dB over the band keeps a flat 3.09 dB
       (tests/test_lna_benches.py); the sizing model has no load noise source
   * - P1
     - The plan's subcircuits use one kit device with W as the total width and nf fingers.
       The kit scales its corner shift of threshold by instance width, so eight 0.42 um
       fingers in that form carry about 138 % at ss and 70 % at ff of what the same fingers
       extracted one by one carry, and a schematic would disagree with its own layout.
     - high
     - Every subcircuit holds one kit device of one finger's width, as Magic extracts it, and
       the drive bench's reference is the same. The LNA's schematic repeats each such device by
       m with the same mult, which gives the same currents and, through the kit's
       1/sqrt(W L mult) scaling, the same mismatch spread.
     - tests/test_finger_model.py (including m and mult against repeated instances),
       tests/test_mos.py
   * - P2
     - The plan let finger width follow the layout. After extraction, 5 um fingers at
       L = 0.15 um keep 91.3 % of the bare devices' drain current at ff, against the
       library's 95 %. The loss is in the source wiring, and no drawing tried recovered it,
       nor a 240 um device in rows of 1 um fingers (94.2 %).
     - medium
     - Two contact columns on every source strip, fingers of 1 um or less at minimum length
       in the gallery, and large devices as rows of narrow fingers, which the LNA will use.
     - the drive row of signoff/primitives.toml; doc/drive_study.py and its table in
       doc/primitives.rst; tests/test_wide_finger.py, listed as
       cedprim:miss:drive_wide_finger and cedprim:miss:drive_rows_min_length
   * - Q1
     - The MOS generator accepted parameter sets that fail on their own. An nfet with one
       20 um finger and a tap row fails LU.2, and a pfet with tap none fails nwell.4 and LU.3
       and has no labelled body port, so LVS and extraction stop.
     - medium
     - Fingers beyond a tap row's reach get a second tap row, tap none is drawn only through
       the composite entry ``mos.body_open``, and every other set that cannot be drawn is
       refused with an error naming the parameter. Both ends of every range are in the
       gallery.
     - the drc and lvs checks of signoff/primitives.toml on the gallery; tests/test_mos.py
       and tests/test_gallery.py
   * - G1
     - The pocket generator accepted a pfet and drew a broken cell (nwell.2a, nwell.4, and LVS
       with the body on VDD).
     - medium
     - The plan's fix was to refuse a pfet; V5 replaced it: a pfet is drawn with its own tap
       row, its body on VDD, and the pocket's n-well ring kept nwell.2a from its n-well. A pfet
       with its body open is refused, naming ``body``.
     - the two pfet pockets of the gallery in signoff run signoff/primitives.toml;
       tests/test_guard.py (ports, labels, the refusal, the well spacing)
   * - G2
     - An n-well ring whose hole is under 2.01 um on a side fails nwell.2a (and hvi.5 at 1 by
       1 um).
     - medium
     - ``guard.guard_ring`` refuses a hollow n-well ring under 2.01 um a side, naming
       ``width`` or ``height``; ``guard.surround`` grows a small cell's ring to that hole.
     - tests/test_guard.py: 2.005 um refused for each of width and height, 2.01 um drawn with
       a well hole of exactly 1.27 um; the 2.01 um ring passes sign-off's DRC in
       tests/test_ring_alone.py
   * - G3
     - A guard ring drawn alone cannot pass sign-off's LVS, which refuses a schematic that
       holds no device, so the rings are signed off only around devices.
     - medium
     - The 'tool:' row cedprim:guard:ring_alone_lvs, with the smallest own check standing in.
     - tests/test_ring_alone.py: sign-off's DRC passes the four rings of
       tests/cases/rings.toml, its LVS still refuses them, and the own check
       ``python3 -m cedprim.checks.guard --alone`` passes them and fails an opened tap, li or
       met1, a missing contact, a device and a second label
   * - G4
     - The guard check passed G1's and G2's broken cells, because it checks only the taps and
       their contact pitch. DRC catches both, so the check's scope is right, but nothing said
       so.
     - low
     - The guard check's description names what it leaves to DRC.
     - doc/primitives.rst (Guard-ring check)
   * - L1
     - The LVT mirror leaks with its gate at VDD, 0.2 uA at ss, 85 C to 12 uA at ff, 85 C into
       each output in power-down. The outputs drift towards VDD, and at EN M3 must remove
       0.4 V on 10 nF before M5 saturates, so the wake takes over 1.5 us.
     - high
     - A pfet_01v8 switch in M5's drain opens in power-down. The off bench reports the pin and
       output voltages, and the off and wake benches run at the 85 C crossings.
     - Built in the sources of M4 and M5 instead, at L = 0.25 um, because a drain switch near the
       output level has 0.15 V of overdrive at ss, 85 C and starved M5 (doc/lna.rst, Power-down).
       M5 leaks about 2 nA in power-down (tests/test_lna_enable.py); the off bench's pin and
       output voltages; make crossings runs off and wake at every crossing
       (doc/lna_crossings.rst, run on 0be014b: wake 0.10 us at ff, 85 C and 0.11 us at ss,
       85 C, EN low 1.70 and 1.07 uA there, listed as cedprim:miss:crossing_ioff).
   * - L2
     - Wake-up must move charge that nothing is sized to move. A pin 100 mV above its level
       is 1 nC that only M2 removes (1.7 us), and the bias lines behind 200 kohm and 10 pF
       (2 us) need about 40 pC on the first wake.
     - high
     - The keeper level comes from the pin target's replica within a stated error, M2 is
       boosted during restart, the gates of M1 and M3 are held at bias in power-down, and a
       bias driver is sized for the first wake.
     - The pins are kept at the pin loop's own target, within 2 mV; M2 keeps its gate bias in
       power-down and is switched at its source, so it sinks its full current at once and needs
       no boost; the gates of M1 and M3 are held within 0.25 V; the restart switches and the
       copies' feeds move the rest (doc/lna_wake_budget.rst, generated by
       design/lna/wake_budget.py). The wake bench's three cases at tt, ss and ff, at ss, -40 C
       (row crossing_wake_ss_cold), and at every crossing of make crossings.
   * - L3
     - The supply current budget does not close. The probe drew 7.24 mA with ideal
       references, and a V/R reference on high-po rises 17 % at low passives, which is
       8.07 mA in the branches alone at the locked ff corner.
     - high
     - A reference that does not follow the resistor's spread, a tt target of 8 mA divided by
       the measured spread, and the NF study re-run at that current.
     - design/lna/reference.spice.j2, a weak-inversion beta multiplier whose current moves
       0.3 % over the locked corners at 1.8 V (tests/test_reference.py); tests/test_lna_budgets.py
       checks the supply at tt, ss and ff at 1.8 V against 8 mA over the spread (7.65, 7.69,
       7.57 mA); the idd row on the schematic; after extraction: lna:spec:idd*
   * - L4
     - The headroom row left out M1c and named the wrong corner. At ss, 85 C, 1.62 V the stack
       needs 0.97 V by the row's rule against 0.77 V available, and the pin level's window is
       about 0.14 V.
     - medium
     - All four stacked devices in the row, each with a floor of max(VDSAT, 0.1 V) plus a
       margin, at both ss temperatures, the pin target from an M2 replica and M1c's gate from
       a stacked replica.
     - tests/test_lna_budgets.py at ss, 85 C and ss, -40 C, both at 1.62 V, with a 28 mV pin
       swing and a 10 mV margin over each floor; both hold on 23ab7d4 (16 and 12 mV of the
       supply left), after M2 was widened and the pin target lowered (doc/lna.rst, Budgets)
   * - L5
     - The input capacitance budget assumed a matched conductance. At the probe's 19.1 mS,
       S11 reaches -10 dB at 2.35 pF, not 3.2 pF, so about 0.5 pF is left before junctions,
       switches, wiring and MIM plates, and the Cc/10 fault may move NF by only 0.4 to 0.5 dB
       against 0.94 dB of margin.
     - medium
     - The budget at the design's own conductance with every parasitic listed, MIM bottom
       plates on the gate side, and the Cc/10 fault's effect predicted after extraction,
       never caught by lowering the bias resistors.
     - tests/test_lna_budgets.py compares the schematic's differential input capacitance at
       882 MHz with the limit at its own conductance at tt, ss and ff (worst 1.07 pF at ss);
       MIM top plates face the pins in the template; the wiring and plates come after
       extraction; the coupling_caps_tenth fault moves NF by 0.3 to 0.5 dB and fails the nf row
       on the schematic only at ss and 882 MHz, by 0.10 dB (doc/lna.rst, Sizing faults)
   * - D5
     - The plan itself caused D4. Its rule after P2 (fingers of 1 um or less at minimum length
       until wide fingers keep 95 % drive) turned the 4,800 um of enable switches a half and
       the 500 um M3 into thousands of fingers.
     - high
     - Wide fingers strapped in met1 and met2 and gated at both ends; a wide size joins the
       gallery only if it keeps 95 % drive (see V2).
     - The wide drawing of the MOS generator (``straps="wide"``, doc/primitives.rst, Wide
       drawing; tests/test_mos.py). pfet_01v8_lvt 10/0.35 and 20/0.35 um and pfet_01v8
       20/0.25 um keep 96.72 and 96.35 % at ff and 98.94 % at ss, their worst corners, and
       stand in the gallery under the drive row (signoff run signoff/primitives.toml on
       21a19ba, PASS); the nfet sizes are listed
       misses (see V2). The LNA is drawn in wide fingers within 1,174 fingers
       (tests/test_lna_fingers.py, see D4 and W3).
   * - V2
     - A wide size placed in the gallery that misses the drive row turns the primitives
       sign-off into FAIL on every landing. Eight 5 um fingers kept 91.27 % at ff, and four
       contact columns only 92.47 %.
     - high
     - A wide size joins the gallery only when it keeps 95 %; otherwise it is signed off for
       DRC and LVS inside the LNA's configuration and listed as a miss.
     - nfet_01v8 5/0.15, 10/0.15 and 20/0.18 um keep at best 93.26, 92.78 and 94.11 % at ff,
       each in the wide drawing with three contact columns, after four recorded drawings
       (doc/drive_study.rst, run on 21a19ba); they stay out of the gallery, listed as
       cedprim:miss:drive_wide_5um, drive_wide_10um and drive_wide_20um_switch
       (tests/test_wide_finger.py). The LNA's own DRC and LVS of these sizes come with its
       layout.
   * - V5
     - The pocket rule admitted only nfets while the whole LNA, pfets included, sits in one
       pocket (and the bias copies sat in the bias block; that part is the LNA layout's).
     - medium
     - pfets sit in n-wells joined to the pocket's n-well at VDD, and the pocket primitive
       draws them so.
     - ``guard.pocketed`` takes a pfet with its own tap row; the gallery's two pfet pockets
       (pfet_01v8_lvt 2/0.35 um and pfet_01v8 20/0.25 um in the wide drawing) pass DRC, LVS
       and the drive row (signoff run on 21a19ba); tests/test_guard.py. The bias copies'
       placement comes with the LNA layout (cedprim:check:centroid:shipped).
   * - H1
     - The library could not draw a ring of the device's own body type. An nfet with its tap
       row in a p+ substrate ring failed LVS ("the ports B and VSUB are shorted (that net is the
       substrate's)"), in the rail and the wide drawing, and a pfet with its tap row in a hollow
       n-well ring failed nwell.2a and hvi.5, its well 0.08 um from the pfet's (sign-off's DRC
       and LVS of nfet_01v8 1/0.15 and 5/0.5 um and pfet_01v8 1/0.15 um drawn by
       ``guard.around`` on 46f9d44). The gallery held only rings of the other type, while the
       LNA's pocket needs a p+ ring around its nfets.
     - high
     - A ring of the body's own type is the body's tap. It is labelled with the body port and
       adds none, and an n-well ring of that type is filled, so it takes the pfets' well into
       its own. A hollow one is refused, naming ``well``. Both kinds stand in the gallery in
       the rail and the wide drawing.
     - ``signoff run signoff/primitives.toml`` on c7886c2 (PASS) with nfet_01v8 1/0.15 um and
       5/0.5 um in p+ rings and pfet_01v8 1/0.15 um and 10/0.25 um in filled n-well rings, the
       lowest at 96.55 % drive at ff. 13 same-type sets outside the gallery are clean in DRC,
       LVS and extraction and five ring sets are refused by name (tests/test_outside_gallery.py),
       with tests/test_guard.py. The ring spacing test measures each ring against difftap.3,
       difftap.9, difftap.11 and nwell.2a, and fails a ring one 5 nm step inside its rule and
       the hollow ring around a pfet (tests/test_ring_spacing.py, and Primitive library, Rings
       around a primitive).
   * - W5
     - A gate resistance taken as the one-finger value over n misses the gate bars of cells
       with many fingers. 64 wide 3/0.15 um fingers extract to 10.75 ohm, noise-equivalent,
       against 5.56 ohm from the one-finger value, and a 240-finger rail device in rows to
       9.2 ohm against 0.58. In cells of at most 64 fingers a row that puts about 0.05 dB more
       NF at ss on M3 and M1 than the one-finger model gives.
     - low
     - The noise model takes each device's gate resistance from the library's table of the
       cell as drawn (finger width, count, rows, contact rows a gate end).
     - ``cedprim.network.gate_resistance`` solves the extracted gate network with equal
       current into every finger (tests/test_network.py on hand-solved networks;
       tests/test_gate_resistance.py on 2c3de7f, eight fingers within 25 % of the one-finger
       hand value).
       The table of doc/primitives.rst, Gate resistance (``python3 doc/gate_resistance.py`` on
       cfac91b) gives 10.76 ohm for 64 wide 3/0.15 um fingers and 8.04 ohm for four rows of
       sixty 1/0.15 um fingers, and its fit, ``cedprim.gate_resistance.estimate``, is within
       9.7 % of every cell (tests/test_gate_resistance_fit.py on 060a825). Four gate contact rows
       (``gate_contacts``) take 2.7 to 6.4 ohm, 23 to 51 %, off the cells of 64 fingers in that
       table. The LNA's NF prediction reads the fit (design/lna/prediction.py, see E1).
   * - D4
     - CI could not finish on the extracted netlist of the first design: 15,379 fingers of 1 um,
       78 % of them enable switches, about 0.78 MB and 30 to 37 extracted resistors a finger.
       Written out without resistors the ac bench did not finish in 15 minutes.
     - high
     - At most 1,200 MOS fingers in wide fingers (W3), switches sized for a stated drop, KLU in
       the transient benches (E3), the project's own reduced extraction and a wake bench of at
       most 40,000 points a corner.
     - tests/test_lna_fingers.py counts the built schematic, 1,174 fingers with dummies on
       3a779b7. The reduced extraction is cedprim:lna:reduced_extraction and the wake points
       and the CI budget are cedprim:lna:ci_budget, both still open in signoff/pending.
   * - V1
     - The first budget of 300 fingers could not hold the plan's own devices, 600 of them power-down
       switches whose drop came out of the 16 mV left at ss and -40 C, and about 1,000 fingers
       with the full resistance network cost about 260 CPU minutes in the IIP2 runs alone.
     - high
     - A power-down scheme with few series switch fingers: M1c is turned off at its gate, so the
       diode M4 needs no switch, M5 keeps one pfet_01v8 switch of 48 fingers of 20/0.18 um in
       its source, and M2 one nfet_01v8 switch of 6 fingers of 20/0.18 um. The cap was raised
       to 1,200 by W3.
     - The series switches come to 108 of the 1,174 fingers against 600 in the plan's count
       (python3 -m design.lna.fingers on 3a779b7). Their drops at ss are 12.4 mV at 2.64 mA (M5)
       and 6.2 mV at 0.65 mA (M2), and the headroom of doc/lna.rst counts M2's.
   * - E1
     - Sign-off's extraction joins each finger's gate at one node in its middle, so a 10/0.15 um
       finger extracts to 917.8 ohm, three times the distributed value, and signal fingers of 5
       to 10 um fail the NF row after extraction (5.51 dB at ss with 10 um fingers).
     - high
     - Each signal-path device's gate resistance from the table of cells as drawn enters the
       NF prediction, with the drive loss that the drive study measures, and the prediction is
       at most 4.7 dB at every corner before layout.
     - ``python3 -m design.lna.prediction`` on 6dd3a22: 3.87, 4.62 and 3.55 dB at tt, ss and
       ff (doc/lna_prediction.rst). tests/test_lna_prediction.py holds M1c's resistor against
       the hand value from its finger count within 5 % and the source resistor against a second
       simulation.
   * - E2
     - The cap of 600 fingers came from a synthetic transient at too few Newton iterations a
       point, and the cap of 1,000 that replaced it from one at about 2 iterations a point.
     - medium
     - Replaced by the fix of W2 and W3.
     - The CI budget measured on the written-out netlist comes with the linearity and budget
       work (cedprim:lna:ci_budget).
   * - E3
     - KLU in [spice] options, which every bench reads, aborts the noise analysis in ngspice 45
       ("Noise simulation is not (yet) supported with 'option KLU'").
     - high
     - ``.option klu`` only in the decks of the wake, iip2 and iip3 benches.
     - The nf row runs at three corners (``signoff run signoff/lna.toml`` on 3a779b7).
       tests/test_lna_benches.py fails if [spice] options name KLU or a transient deck lacks
       it. With and without KLU the iip3 bench reads -6.03 dBm and the wake bench 0.203 us at
       ss (``signoff sim`` on 3a779b7 and on a copy of the decks without the option).
   * - W1
     - With 20 um fingers for the cascodes and M2 the worst NF at ss rose from 4.835 to
       5.149 dB, because each finger carries 1,722 ohm and there are half as many.
     - high
     - Every signal-path device takes its finger width from the NF prediction: M1 and M3 3 um,
       M4 and M5 4 um, M1c 5 um, M3c 7.5 um and M2 2 um at L = 0.5 um, each with two rows of
       poly contacts a gate end. Only switches take 20 um fingers.
     - doc/lna_prediction.rst gives each device's gate resistance and its own NF rise at ss,
       at most +0.038 dB (M5) on 3a779b7.
   * - W3
     - At the planned widths the first circuit had about 1,530 fingers before dummies, 933 of
       them outside the switches, so cutting the switches alone could not meet a cap of 1,000.
     - medium
     - A cap of 1,200 fingers, 900 the aim, with the switches and the bias, reference and
       control blocks cut: bias devices in 8 and 16 um fingers and the reference in 20 um
       fingers.
     - tests/test_lna_fingers.py: 1,174 fingers on 3a779b7, 734 of them signal fingers, 150 in
       switches and keepers, 76 dummies, 77 in other bias and loops, 62 in the reference and
       standby bias, 40 in control and 35 in bias copies. The aim of 900 is not reached.
   * - W4
     - The keeper ladder's pfet_01v8_lvt diodes have their bodies on their own taps, while every
       n-well in the pocket joins the deep n-well at VDD, so LVS would fail; tying them to VDD
       moves the ladder's middle tap from 0.90 to 1.16 V at tt.
     - medium
     - pfets whose body is not VDD sit outside the pocket, inside the substrate ring, each in an
       n-well with its own ring. Only ladder1 to ladder5 are such pfets (doc/lna.rst, Power-down).
     - LVS of the bias block and of the whole LNA, with the layout (lna:lvs:* in
       signoff/pending).
   * - D1
     - The first design's supply current failed under mismatch: 30 samples at ss drew up to
       8.88 mA, 6 of them over 8 mA, because M3's copy was 1:50 in weak inversion and the trim
       could only add current.
     - high
     - M3's copy at a tenth, and an NMOS trim under M3c instead of a PMOS trim into the output, so
       that M3 and the trim together sink what M5 sends and the supply no longer follows M3's
       mismatch; the PMOS bias diode in four fingers; a project row idd_mc over 30 samples at ss.
     - Row idd_mc of ``signoff run signoff/lna.toml`` on e7dc881: at most 7.81 mA over 30 samples at
       ss, sigma 0.20 mA, on the schematic.
   * - D2
     - S11 and gain failed under mismatch: at ss 3 of 30 samples read S11 above -10 dB and the
       gain fell to 14.37 dB; at the ss, -40 C, 1.62 V crossing 18 of 30 failed S11.
     - high
     - As D1, the pin target's mismatch cut (D3), and rows s11_mc and gain_mc over 30 samples at
       ss; ``make crossings`` runs the headroom crossing over the same 30 samples.
     - Rows s11_mc and gain_mc on e7dc881: S11 at most -10.17 dB and gain at least 15.67 dB over 30
       samples at ss. At the crossing S11 still fails some samples (doc/lna_crossings.rst,
       cedprim:miss:crossing_s11_mc).
   * - D3
     - The headroom margins of 1 to 6 mV at ss lay inside the mismatch spread: the pin level had a
       sigma of 29.5 mV, and M2 fell under its floor in 14 of 30 samples.
     - high
     - The pin target's standby bias and mirror drawn larger and the pin loop's pair doubled, M1c's
       reference tied to the pin loop's copy by a string, margins redistributed; the sizing study
       reports each margin's sigma over 30 samples at ss and at ss, -40 C, and a test fails where a
       margin is not over three sigmas.
     - tests/test_lna_headroom.py and doc/lna_headroom.rst (``python3 -m design.lna.headroom`` on
       e7dc881): the pin level's sigma is 15.6 mV, and M1 at ss holds 3.4 sigmas; M2 and M1c at ss
       and M2 and M1 at ss, -40 C do not reach three sigmas and stand as listed misses
       (cedprim:miss:headroom_sigma_*), as do the levels' 5 mV (cedprim:miss:level_sigma_*).
   * - V3
     - Copies at a tenth of the width put the supply on the limit: the M3 copy at 1:10 and the M2
       stacks at 1:10 add 0.29 mA, which gave 7.96, 8.00 and 7.89 mA, so idd_mc would fail about
       half its samples.
     - high
     - Each copy's current counted: M3's copy carries 85 % of M5's current over 10, and the trim,
       which sinks under M3c, adds no supply current; the copies' currents are in the supply at
       1.8 V. The choice between the loop on M3's gate and the copy was made by analysis by hand
       (doc/lna.rst, Bias), not to catch the halved-width fault, which stays a listed miss.
     - Row idd at 1.8 V on e7dc881: 7.53, 7.47 and 7.50 mA at tt, ss and ff; idd_mc as in D1;
       lna:faults:cancel_width_half in signoff/pending with its prediction.
   * - X1
     - At ss, -40 C, 1.62 V the wake took 4.7 us: VB3 overshot before VC3 rose.
     - high
     - Cascode gates from the copies' own feeds.
     - Row crossing_wake_ss_cold; make crossings.
   * - X2
     - The reference's start finger was nfet_01v8_lvt, which the MOS generator refused.
     - low
     - The MOS generator draws nfet_01v8_lvt, and the gallery holds the ends of its ranges.
     - tests/test_lna_drawable.py; primitives sign-off; tests/test_outside_gallery.py.
