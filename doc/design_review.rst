Design review
=============

The plan was reviewed before design work began by reviewers who had only the requirements and the
plan, and who worked concrete cases through it by reading. A second reading of the plan and the
specification added one case on start-up. This table keeps each fault, its severity, the fix and
the test or run that covers it. Unless a row names another run, its figures come from the whole
sign-off run that the README's table names, with the array extracted and the other blocks as
schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The unit source sized from the bare Pelgrom constant lands at W = 0.42 um, L = 20 um, where
       the kit's mismatch expression is 1.55 times larger. sigma_u is then 2.0%, and about one part
       in eight fails the DNL row.
     - high
     - The unit is sized with the kit's whole expression (``python/apaphasedac/sizing.py``) within
       L <= 20 um. It is W = 4 um, L = 20 um.
     - ``tests/test_sizing.py`` checks the factor of 1.548 at W = 0.42 um. The ``unit_mismatch``
       bench and the project row ``unit_sigma`` (100 samples, at most 1.1%) judge the unit.
       ``linearity`` runs 10 samples at every corner; the largest DNL of the 30 runs is 0.36 LSB
       (0.27 LSB in the run before, whose draws fell on other devices: adding two devices to
       ``dac_bias`` moved every sample's draws).
   * - R2
     - A pfet_01v8 reference mirror needs 1.05 to 1.13 V of VSG at ss, 1.62 V and 0 C, which leaves
       the pass device no drain voltage with V(TOP) up to 0.59 V. A pfet_01v8 OTA input pair at
       0.40 V leaves its tail about 0.1 V.
     - high
     - The mirror, its cascodes and the OTA input pair are pfet_01v8_lvt.
     - The ``headroom`` bench and the project row ``headroom`` (at least 50 mV at trim code 31 and at
       the trimmed code) give 63.5 mV at ss, 1.62 V, 0 C and 85.7 mV at ff, 1.62 V, 70 C. At the
       ten crossings of ``doc/crossings.rst`` (commit 601f83b) the least was 52.1 mV (fs, 1.62 V,
       70 C), after the mirror was widened and its cascode bias rebalanced (C4).
   * - R3
     - Benches at ss and ff ran at trim code 16, a state that never ships. The untrimmed ff part
       pulls IOUT below 0.5 V at code 255.
     - high
     - Every bench that judges the shipped part runs the production trim of its own corner and
       sample first (``benches/production_trim.inc``). ``function_fs`` stays at code 16 and
       ``ota_loop`` runs at codes 0, 16 and 31.
     - ``compliance`` and ``settle`` print the trim code and V(IOUT) at code 255. At ss the code is 25
       and IOUT sits at 0.497 V. At ff the code is 4 and IOUT sits at 0.511 V. Run once outside CI
       with the first circuit left at code 16, ``settle`` put IOUT at 0.540 V at ss and at 0.446 V
       at ff, below the 0.5 V that the load allows.
   * - R4
     - Equal string segments cannot give both -18% at code 0 and steps of at most 1.3%.
     - medium
     - Geometric taps, R_tap(k) = R_tap(16) x 1.0125^(16 - k), with segment lengths from the kit's
       body and head resistance (``spice/dac_trim.py``, ``python/apaphasedac/taps.py``).
     - ``tests/test_taps.py`` checks the table: -18.0% and +20.5% at the ends, every step between
       1.247% and 1.253%, monotonic. The ``trim_sweep`` bench steps all 32 codes on the whole
       circuit, with the project rows ``trim_step`` (at most 1.3%) and ``trim_monotonic`` (at least
       1.0%). Every step lies between 1.2498% and 1.2520% at tt and ss; at ff the steps shrink to
       1.2065% towards code 31, where the untrimmed ff part pulls IOUT to 0.32 V, below the
       compliance range (the design notes, "Trim sweep at the solver's default tolerance"). The
       0.35 um string of
       the first circuit had steps of 1.18% to 1.29% from code 0 to code 3 at ss. Those went away
       with the 1 um string, and their cause was not isolated.
   * - R5
     - Start-up charges every unit gate on VBN from the reference current alone, about 37 us at ss
       against the 50 us row, and a MIM on VBN makes it longer.
     - medium
     - No MIM on VBN. The start-up circuit pre-charges VBN and VBC and lets go once the replica
       conducts. With W = 4 um units VBN carries about 110 pF, far more than the plan assumed.
     - ``startup``, from 0 V on every node since C1, gives 23.8 us at tt, 27.9 us at ss and 24.9 us
       at ff, and at most 33.6 us at the crossings (commit 601f83b). VBN stays within 1% of its
       final value from 15.4 us at tt, 12.8 us at ss and 15.7 us at ff.
   * - R6
     - A 1 ms supply ramp timed from the ramp's start can never meet 50 us, and a start-up branch
       that stays on was never checked.
     - medium
     - A project row times the slow ramp from VDD reaching the corner's supply, and a second row
       bounds the current left in the start-up and pre-charge branches.
     - ``startup_slow`` with the project rows ``startup_slow`` (at most 50 us) and
       ``startup_branch`` (at most 50 nA), at ss and ff. The part is within 1% of its live current
       when VDD reaches the supply (0 us at both corners), and 13.5 nA (ss) and 33.1 nA (ff) stay in
       the branches.
   * - R7
     - 0.5 LSB is about 1 mV on a 0.5 V node, close to ngspice's default tolerance, so the settling
       time would show solver ripple.
     - medium
     - ``settle`` and ``function`` set reltol = 1e-5.
     - ``tests/test_measure.py`` runs a 0.5 V step with tau = 65 ns and expects 0.405 us within 2%.
       ``settle`` at tt gave 1.816 us with reltol = 1e-5 and 1.807 us with the default 1e-3, run
       once outside CI.
   * - R8
     - signoff gives sample k the same seed at every corner, so 30 linearity runs are 10 independent
       draws.
     - note
     - Yield is reckoned on 10 draws. The unit sizing of R1 leaves about 5 sigma at the DNL limit.
     - none needed
   * - S1
     - The start-up row compares IOUT only with its own final value. A part whose bias loop stays at
       zero, with VBN held at the edge of conduction by the pre-charge, settles at about 0.39 uA and
       still passes.
     - high
     - The measurement requires the final current to lie within 1% of the same trimmed part's live
       operating-point current at that supply and temperature, and that current to lie within 10%
       of 10 uA. The start-up benches were meant to start with every node discharged, but did not
       (C1).
     - ``tests/test_measure.py`` fails a record that settles at 0.39 uA and one whose operating
       point is dead too. ``startup`` and ``startup_slow`` print the live current they compare
       against (10.16 uA at ss).

Review of the first circuit
---------------------------

The first circuit was reviewed as built: its netlists, benches and measurements were read, and its
benches were run with inner nodes saved, at further seeds and at corners inside the specification's
ranges. The faults below came out of it. Figures come from the runs named beside them, on the
schematic unless the extracted array is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - The start-up benches did not start from zero. Under ``uic`` ngspice loads every
       ``.nodeset`` value as a starting voltage, so ``startup`` began at ss with VBN at 0.53 V and
       66 nA in the beta multiplier. From 0 V the part took 28.7 us at ss, VBC overshot to 1.32 V,
       and the node mid of the units rose to 4.9 V, above the supply.
     - high
     - The starting guess lives in ``benches/harness.inc`` only, and the start-up decks include
       ``benches/harness_from_zero.inc``. The 4.9 V is the kit model's drain share of the source
       device's channel charge, pumped into a node of about 3 fF with no way out. Each unit now
       loads mid with about 50 fF (an nfet of W = 2 um, L = 3 um). The VBC reservoir of C2 takes
       the pre-charge's current, yet VBC still overshoots (1.24 V against 0.94 V at ss, 1.62 V,
       0 C in the crossings' run), because the pre-charge lets go only once VBN is up; it comes
       down within the start-up time and stays open as a finding in the design notes.
     - The post refuses a record whose first sample of VBN, VBC, NGATE or VDD - PGATE is above
       50 mV (``tests/test_measure.py``). The project row ``startup_excursion`` (at most 0.3 V)
       judges every inner node of the extracted array at every corner.
       ``startup``, ``startup_slow`` and ``startup_branch`` run from 0 V in the whole sign-off run.
   * - C2
     - Settling hung on the bias lines. The full-scale edge kicked VBC by 25 mV at ff, 0 C and
       1.98 V, VBN overshot and recovered in about 4.6 us, and ``settle`` printed 6.6 us from a
       record whose end was still moving (9.1 us against a 30 us record).
     - high
     - 14.6 pF of MIM on VBC in ``dac_bias``, charged by the pre-charge at power-up. The settle
       measurement takes its final value from the same trimmed part's operating point at code 255
       and fails a record that ends still moving.
     - ``tests/test_measure.py`` covers a known step, a record still moving, one that settles off
       the operating point, and missing or garbled input. At ff, 0 C, 1.98 V the VBC kick fell to
       4.2 mV and settling to 3.64 us (``settle --corner ff --at temp=0``, schematic). With the
       array extracted it took 5.09 us at the crossing ff, 1.98 V, 0 C: the output's step moved
       the units' mid nodes, and the barely saturated source devices passed it into VBN. Three
       triode devices in series below VBC's diode stack now hold mid near 0.27 to 0.38 V, and
       ``settle`` gives 1.60 us at tt, 1.41 us at ss and 1.87 us at ff, and at most 2.51 us at the crossings (``doc/crossings.rst``, commit 601f83b).
   * - C3
     - The switches broke before they made on a 0 to 1 data edge, and at ff the code-0 steering
       nodes emptied into IOUT: a 54 LSB wrong-way glitch.
     - medium
     - A high crossing was tried and made it worse: IOUTB is returned to VDD, so two conducting
       switches of a unit short it into IOUT (IOUT reached 1.13 V on a 255 to 0 edge). The old
       drivers did that on every 1 to 0 edge. The drivers are now cross-coupled NORs, so both
       gates are never high together, and they are low together for under 0.5 ns. Most of the
       glitch was SW's edge coupled through the switch's overlap, so each unit has a half-switch
       on IOUT driven by SWB, which cancels it.
     - ``settle`` prints ``glitch_peak_lsb`` and ``glitch_area_pvs`` with project rows
       ``glitch_peak`` and ``glitch_area`` (at most 1 LSB and 1 pV.s). On the schematic array
       the glitch fell from 24, 19 and 63 LSB to 0.39, 0.42 and 13.0 LSB at tt, ss and ff, and
       with the array extracted it is at most 0.096 LSB and 0.104 pV.s at tt, ss and ff and at
       every crossing. ``tests/test_measure.py`` covers the glitch's peak and area in both
       directions.
   * - C4
     - At trim code 31 in the cold crossings the pass device had 8 mV (ss, res low, 0 C), and the
       trim landed one code from either end of its range at some crossings.
     - medium
     - The reference mirror is W = 20 um, L = 20 um (W/L = 1), and the PMOS cascode bias was
       rebalanced for the hot crossings. The trim string is 1 um wide, so the FET corners' poly
       CD moves it 1.1% instead of 3.4%.
     - ``headroom`` at every crossing (52 mV or more, schematic) and the crossings record,
       ``doc/crossings.rst``, with the trim code of every run, both at commit 601f83b. Every
       crossing kept at least two codes spare at both ends.
   * - C5
     - The decks' trim and the tester's could pick different codes on the same readings, and the
       deck shipped code 31 with a 41% error on a 4.9 uA reading.
     - low
     - One rule in both, with the same plausible span of 5 to 20 uA. The deck records its readings
       in ``trim.txt``.
     - Every trimmed bench's post replays the tester's rule on the deck's readings and fails unless
       it picks the same code (``measure --trimmed``). ``tests/test_measure.py`` covers agreement,
       a different code, a missing or extra reading, the 4.9 uA case and garbled records.
   * - C6
     - The loop measurement judged only the first downward 0 dB crossing.
     - low
     - Every downward crossing is judged, and a gain that ends above unity is refused.
     - ``tests/test_measure.py`` runs a record that crosses twice, with the worse crossing first
       and last.
   * - C7
     - The review table claimed a tap-step test tighter than the test, and ``make setup``
       pip-installed into whichever Python came first, which Debian's own refuses.
     - low
     - ``tests/test_taps.py`` checks -18.0% and +20.5% within 0.05% and every step between 1.247%
       and 1.253%. The Makefile keeps its packages in a virtual environment under ``build/`` for
       the tests and for every post and command in ``signoff/``, and ``make signoff`` takes JOBS.
     - ``tests/test_taps.py``; ``.ci/run`` on a clean clone.

Review of the built macro
-------------------------

The macro as first signed off was reviewed as built: the whole CI on a clean clone, the extracted
array in transients over the codes 0, 255, 0, 127, 128, 127 at ff and ss, an AC run from VDD to
IOUT, a noise run, the layout script's placement and the model. Its findings D1 to D3 and D5, and
the plan's faults P1 to P3 found when the repairs were planned, are below; the other findings of
that review are not built yet and stand in ``signoff/pending``. Unless a row names another run, its
figures come from the whole sign-off run that the README's table names (array extracted).

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - Mid-scale carry at ff with the array extracted: 127 to 128 dipped 48 LSB, then sat 20 LSB
       high and decayed with the output pole, 6.7 nV.s against the ideal one-LSB step; 128 to 127
       6.2 nV.s. With IOUTB on VDD an off unit's steering node sat at VDD minus the switch's
       threshold, and turning bit 7 on shared 128 such nodes' charge with IOUT.
     - high
     - The units' IOUTB switches join IOUTBI, which reaches the pin through the dump cascode MD;
       a slow servo holds IOUTBI at IOUT's level (``dac_dump``; design notes, "Off side: a fixed
       gate, then a two-stage servo" and "Off side: the keepers' current against the drawn
       track").
     - The edge deck (``benches/edges.sp``) at every corner, with the rows ``glitch_impulse``,
       ``glitch_error_peak``, ``offside_error`` and ``offside_settle``. In the edge runs at tt, ss
       and ff on the committed tree (``signoff sim ... edges``, array extracted) the carry edges
       read 0.99 to 1.43 nV.s against 6.2 to 6.7 nV.s before, and 127 to 128 peaks at 19.7 to
       31.3 LSB against 48. Every glitch row is still missed (0 to 255 dominates) and the off side
       settles in 3.6 to 4 us against 2 us; these rows stand in ``signoff/pending`` with their
       best figures.
   * - D2
     - 255 to 0 at ff: 43 LSB wrong way; 0 to 255 dropped 41 LSB in 3 ns. The NOR drivers lowered
       SW before SWB rose.
     - high
     - The crossing was chosen by the rows (design notes, "Drivers: crossing and strength", which
       lists the crossings tried and their figures): make before break broke the settle rows'
       wrong-way glitch (10 LSB against 1), so the cross-coupled NORs stay, with the holding
       device the size of the pulling one and each bit's pair scaled with its drawn line.
     - ``glitch_error_peak`` at every corner. 255 to 0 now peaks at 25.5 to 44.8 LSB and 0 to 255 at
       27.7 to 46.2 LSB against the aligned ideal (same runs as D1); the row stands in
       ``signoff/pending``.
   * - D3
     - Drawn array: SW7 and SWB7 shared 0.75 pF; the held line was dragged to -0.57 V (SW7) and
       -0.84 V (SWB7), SW7 rose in 6.7 ns at ff and 12.4 ns at ss; IOUT coupled 28 fF to SW7 and
       12 fF to SWB7, and 0.52 pF to IOUTB.
     - high
     - A VSS shield between every two signal tracks; the nfet that only holds a line low is the
       size of the one that pulls (design notes, "Array tracks: shields between every two
       lines").
     - ``signoff/dac_array.toml`` (DRC, LVS, the array's DNL row). In its extracted netlist IOUT
       couples 23.65 fF to SW7 and 23.93 fF to SWB7, and within 2.6% on every bit (worst bit 0,
       0.21 against 0.22 fF); SW7 to SWB7 is 23 fF and IOUT to IOUTBI 13 fF.
       ``tests/test_layout.py`` refuses two signal tracks side by side. In the edge runs SW7 and
       SWB7 stay within 32 mV of the rails, and SW7 rises in 1.23 ns at ff and 2.97 ns at ss
       (10 to 90%).
   * - D5
     - CI took 2133 s and 222 CPU-minutes on 8 cores, so a 2-core machine would need about 110 of
       the 120 minutes that CI allows. The 256-code DC sweep was 130 s of a linearity run's 154 s.
     - medium
     - The linearity rows and the array's own DNL row add the code-0 current and each bit's
       current alone, nine operating points a run on the load line. The model bench keeps the
       256-code sweep at every corner (three samples) and the project row ``superposition`` holds
       the sum to it within 0.05 LSB. The row that the swapped-data-pin fault fails reads a short
       bench without the sweep (design notes, "CI time: the linearity rows from code 0 and each
       bit").
     - ``.ci/run`` on clean clones: ``make check`` took 5063 s held to 2 cores (commit f6a15d7)
       and 1391 s on 8 cores (commit d5290c4), with each bench's time in the README.
       ``superposition`` read 0.016 to 0.026 LSB at tt, ss and ff in the 2-core run, and the
       array's own bench 0.016 to 0.019 LSB against its 256-code sweep, run once outside CI.
   * - P1
     - A fixed gate on MD cannot hold the off side at the output's level: MD's current runs from
       39 nA to 10 uA, so its VGS moves 170 to 213 mV while IOUT moves 0.5 V the other way.
     - high
     - A slow servo (symmetrical OTA, 57 nA tail) drives MD's gate; keepers, feed-forward and a
       pull-down as in D1. The supply row rose from 14.91 to 15.26 uA at tt (0.36 uA, within the
       plan's 0.4 uA; ``signoff sim ... supply --corner tt``).
     - ``offside_error`` (at most 10 mV, every corner). A static deck over codes 0, 1, 15, 16,
       127, 128, 254 and 255 on the schematic gave -4.3 to +6.6 mV at tt, ss and ff.
   * - P2
     - Make before break with the off side 0.3 V away shares IOUT's charge with IOUTBI through
       255 pairs of switches.
     - high
     - The crossing was chosen by the rows once the servo held the off side (D2): make before
       break is not used.
     - ``glitch_impulse`` and ``glitch_error_peak`` at every corner.
   * - P3
     - The glitch measure as first written started the ideal step at the measured 50% crossing,
       so an ideal DAC with 1 ns of delay read 22.5 nV.s.
     - high
     - The ideal step is shifted so that its own 50% point lands on the measured crossing (it
       starts at t50 - tau ln 2) for steps over 8 LSB; tau is the output's own capacitance over its
       conductance from an AC run at the new code's operating point.
     - ``tests/test_measure.py``: an ideal step delayed by 1 ns reads below 0.1 pV.s on the
       full-scale edges and 1.96 pV.s (one LSB for 1 ns, not aligned) on the one-LSB edges; an
       injected charge Q reads Q x 50 kOhm in both directions; a missing or short record fails.

Review of the off side and the shielded array
---------------------------------------------

The first round of the off side and the shielded array was reviewed as built: the whole CI on a
clean clone, the edge deck at tt with the steering nodes saved, the extracted netlist's couplings
for all 255 units, supply rejection and noise. E2 (the switch's charge at the edge) and E4 (an off
side that can only be pulled up) were built in the second round; the off-side rows that E4 bears
on still stand in ``signoff/pending``. The review runs named below are copies of the edge decks of
``signoff sim`` runs at commit e9e4e23, whose circuit and benches are those of the whole run, with
IOUT, IOUTBI, VBD, VBN, VBC, SW7, SWB7, SW6, SWB6, SW0, SWB0 and the steering nodes of one bit-7
unit and the bit-0 unit saved, one a corner.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - E1
     - Every unit's steering node coupled 127 aF to its own SWB line and 6 aF to its SW line: the
       poly bar joining the two SWB gates ran under the steering node's li. A unit that turns on
       was kicked down by about 0.22 fC, and both carry edges left IOUT 2.7 LSB low 20 ns after
       the edge at tt (1113 and 1172 pV.s).
     - high
     - The steering node leaves the strip downwards between the two gates, SW's gate reaches its
       pad by a poly bar below, and the SWB bar over the strip has its own pad (Design notes,
       "Steering node: coupled to SWB, not to SW").
     - The project row ``steer_coupling`` (at most 5 aF) reads every unit's couplings from the
       extracted netlist that the benches simulate: 0.14 aF at every corner, against 121 aF for the
       old drawing (``measure steering`` run by hand on its extraction). In the edge review runs IOUT
       sits 0.37 to 0.49 LSB high 20 ns after the carry edges at tt and 0.60 to 0.76 LSB high at
       ff, and 0.19 to 0.28 LSB low at ss, where it sat 2.7 LSB low; the carry areas are 262 and 280
       pV.s at tt.
   * - E2
     - With break before make every code change begins with its falling lines, and each
       half-switch came one NOR delay after the edge that it cancelled: IOUT and IOUTBI dipped about
       45 mV for 2 to 3 ns on both carry edges, and 255 to 0 went 24 LSB the wrong way.
     - high
     - The half-switch is gone. Dummy switches at the array's IOUT pin (``dac_cancel``) sit on a
       line NAND(D, SW) of each driver, whose edges come over the part of SW's edge where the
       switch's charge moves, and about one in ten on SWB (Design notes, "Switch charge at the code
       edge"). The driver's turn-on line no longer falls one inverter ahead of the turn-off line
       (Design notes, "Carry impulse: the turn-on line one inverter ahead").
     - ``glitch_error_peak`` on the carry edges and ``glitch_wrong_way`` on both full-scale edges,
       every corner, and ``glitch_impulse`` on the carry: see the edge table of the datasheet, from
       the whole run that it names. All three rows are met.
   * - E3
     - The full-scale edge rows measured their reference: a single-pole ideal with the final
       code's time constant does not follow a 0.5 V step on an output whose capacitance runs from
       2.15 to 3.20 pF over the codes.
     - high
     - ``glitch_impulse`` and ``glitch_error_peak`` judge the major carry, 127 to 128 and back,
       against the single-pole step between the two codes' operating-point levels, from the edge.
       The full-scale edges are judged by their wrong-way excursion (``glitch_wrong_way``, at most
       5 LSB) and by settling; their aligned area is printed with no row.
     - ``tests/test_measure.py`` runs a delayed ideal step, a charge in both directions on every
       edge, a wrong-way excursion of known height in each full-scale direction in both orders, an
       excursion with the step that must read no wrong way, and missing or short records. The
       rows are met (E2).
   * - E4
     - The off side could only be pulled up fast: after 0 to 255 it fell on the keepers and a weak
       pull-down at the servo's slew, and at ss it lay 96 mV off when the 4 us code ended.
     - medium
     - A standing sink of 0.23 to 0.26 uA in ``dac_dump``, the servo compensated at VBD, an lvt
       pull-down follower, feed-forward into VBD in binary steps over bits 7 to 1. Slew boosts on
       VBD and IOUTBI were built on two servos and taken out again, because their slow turn-off
       held the off side away from IOUT longer than no boost did (Design notes, "Off side after
       the five-transistor servo: boosts out, feed-forward resized").
     - ``offside_settle`` and ``offside_error`` at every corner. The off side now settles within
       10 mV in 2.13 us at ff, but at tt and ss it is not within 10 mV at the end of the 0 to 255
       code (12.0 and 91.8 mV off); both rows stand in ``signoff/pending`` with their figures.
   * - E5
     - The macro's own output capacitance, 2.15 pF at code 0 and 3.20 pF at code 255 at tt, was
       reported nowhere, although it sets the output pole and most of the settling time.
     - medium
     - The edge bench prints it at codes 0 and 255 (``cout_0_pf`` and ``cout_255_pf``, the 1 pF
       load taken off), and the datasheet gives it.
     - Whole run: 2.13 and 3.12 pF at tt, 2.10 and 3.00 pF at ss, 2.14 and 4.11 pF at ff. The old
       drawing's extraction in the same ff deck, run by hand, gave 2.16 and 4.20 pF, so the new
       strip lowered it. The servo's input pair on IOUT (Q2) added about 0.2 pF, no more than its
       gate (0.26 pF at 1 MHz for the servo alone as a follower at tt, run by hand): 2.33 and
       3.28 pF at tt, 2.31 and 3.17 pF at ss, 2.33 and 4.27 pF at ff in the whole run at
       76f3a06.
   * - E6
     - ``make check`` took 2486 s on 8 cores at commit 0a9b9ae, about 16,000 CPU-seconds, so a
       2-core machine would need some 135 minutes against CI's 120. The crossings record predates
       the dump cascode, the drivers' scaling and the shields, and the README's results came from
       a run that had not finished.
     - medium
     - As D5, with the same rows, corners and samples. The README's tables come from one finished
       run. The crossings have not been run again on this circuit; that stays open.
     - As D5 for the time: with the servo's loop bench added, 1402 s on 8 cores at 4536a11 and
       4594 s held to 2 cores at 3c70ab8 (documents only changed); with the offset bench, 1094 s
       on 8 cores at 76f3a06, whose two-core time was not measured (about 70 minutes at the
       earlier ratio of bench time to wall time). The README's tables come from the run at
       76f3a06.
   * - E7
     - At fs, 1.62 V, 70 C the servo has no loop gain at code 0: VBD stops under the pair's tail.
     - high
     - Open (design notes).
     - ``servo_loop`` and ``offside_offset`` at the crossing fs_hot: 19.8 mV off at code 0.

Review of the plan's second round
---------------------------------

One reviewer with only the specification and the plan worked cases through the second round of
the off side by hand. Each finding below is built; of the rows they bear on only the off side's
settling and settled error stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - Q1
     - An ideal step of nominal height counts any static error of the step as glitch: 0.18 LSB of
       DNL at the carry reads about 640 pV.s.
     - medium
     - Every ideal runs between the two codes' own operating-point levels in the same deck.
     - ``tests/test_measure.py`` steps cleanly by 1.3 and by 0.7 LSB at the carry and expects under
       1 pV.s and 0.01 LSB.
   * - Q2
     - Each part's tolerance would spend the carry's 200 pV.s alone: 10 mV of off-side error over
       128 units of 4.1 fF, an overlapping crossing, or 10% of a 0.127 fF coupling.
     - high
     - The budget is shared: the steering node's two couplings within 5 aF of each other, the
       crossing break-before-make, the off side within 3 mV at settled codes, and its offset at
       most 5 mV over 10 mismatch samples (``offside_offset``). The servo is a five-transistor OTA
       with one mirror, so only the pair's and one mirror's mismatch reach its input.
     - ``steer_coupling``; ``offside_offset`` is met at every corner and ``offside_error`` is
       pending (datasheet, edge table). Copies of the edge deck with an offset in series with the
       servo's input give the carry's spread over the offset (datasheet).
   * - Q3
     - Aligned edges cancel only the overlap. The switch's channel vanishes early in SW's fall and
       the half-switch's forms late in SWB's rise, about 0.36 fC a unit at full swing.
     - high
     - Cancel overlap and channel over the same part of the edge. The dummies' line rises as SW
       falls and falls once SW has risen. It carries 128 gates on every bit, so all eight lines have
       one edge, and its slow pull-down (L = 0.6 um) holds the dummies until the switches have
       taken their charge. Measured on one device, the overlap (0.104 fF a terminal) moves more
       than the channel (0.125 fC at tt, about 0.2 fC at ff).
     - With the dummies and the driver's pass gate, ``glitch_error_peak``, ``glitch_wrong_way`` and
       ``glitch_impulse`` are met at every corner (datasheet, edge table). No bench measures the
       residual a unit directly.
   * - Q5
     - The carry edge came 4 us after 0 to 127, whose tail was still moving, so about 0.3 LSB left
       at the edge read some 200 pV.s against the pre-edge level.
     - medium
     - The edge deck starts from the operating point at code 127 and runs 127, 128, 127, 0, 255, 0.
     - In the review runs the output's mean over the 100 ns before each carry edge lies within
       0.002 LSB of the code's operating point at tt, ss and ff.
   * - Q4
     - A sink at IOUTBI fights the follower MD, and a loop compensated at IOUTBI moves its
       crossover some 160-fold between codes 255 and 0; the servo, a feedback amplifier, had no
       stability row.
     - high
     - Compensated at VBD (about 0.65 pF), a standing sink of 0.23 to 0.26 uA at IOUTBI, and the
       loop shown stable: ``dac_servo`` is its own block, so ``benches/servo_loop.sp`` breaks the
       loop at VBD and injects voltage and current there (Middlebrook) at codes 0, 127 and 255, and
       the row ``servo_phase_margin`` asks for 55 degrees at every corner. The slew boost was built
       and taken out (E4).
     - ``servo_phase_margin`` is met at every corner, least at code 255 (datasheet, edge table).
