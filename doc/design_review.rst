Design review findings
======================

This table follows findings R1 to R11 of the design review of the first plan into the project as it stands after the first landing. That landing contains the skeleton, the sky130A kit rules, the primitives (mos, the diffpair with its ABBA common centroid, dummies tied to the rail and p+ guard ring, the resistor unit strip, guardring, tapstrip and wellstrip) and the preamp and latch cells, which pass DRC, LVS and parasitic extraction in ``signoff run signoff/flash5_sky130.toml`` (the run as a whole stays open while specification rows have no bench). Where the test or run for a finding is not built yet, the row names the later piece of work that will add it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - Id
     - Severity
     - Failing case
     - Fix taken
     - Test or run
   * - R1
     - high
     - An extracted block of 31 comparators takes 4 to 6 s a clock cycle, so 49 block trip runs a kit last for hours, and the fault check adds about 9 minutes a kit.
     - Mismatch has its own ``mc`` bench, in which each of the 31 extracted comparators has its own input and about 10 cycles make a sample. The block trip bench runs at the 3 binding corners within 128 cycles. The two spec faults fail single-corner rows (``dnl_tt``, ``missing_codes_tt``). The two configurations run side by side, and the build folder stays under 3 GB.
     - The trip bench runs in CI at the three binding corners in 159 cycles, and the two spec faults fail ``dnl_tt`` and ``missing_codes_tt``, in ``.ci/run`` at commit 3e99fbb (sky130A with ``-j 6`` and ihp-sg13g2 with ``-j 2``, 39.0, 44.3 and 47.1 minutes on 8 cores in three runs with the same design, the last past the 45 minutes and listed as ``misses:ci_time``; *CI time budget*, section "CI with the trip bench"). The ``mc`` bench is not written yet.
   * - R2
     - high
     - With 1 to 3 kOhm ladder units, the 31 input pairs pull charge through the taps after a full-scale step of ``vin``, and tap 16 is still 1.2 to 7 LSB off one period later.
     - Every ladder segment is at most 150 Ohm and is made of several unit strips in parallel. The trip search moves ``vin`` by about 1 LSB a cycle, up and then down, and the speed bench steps both ways.
     - The ladder has 32 segments of 12 parallel strips, 125.9 Ohm each on sky130A and 96.3 Ohm on ihp-sg13g2 at tt (extracted figures in the design document, section "Reference ladder"). ``benches/ladder_settling.sp`` steps ``vin`` full scale both ways over the extracted ladder and 31 extracted comparators. At ss_hot_low on sky130A the worst tap is 2.0 mV (up) and 8.1 mV (down) off at the next sampling edge, against 1/16 LSB (0.94 mV), now set by the comparators' input charge rather than the ladder, and stands as the listed miss ``misses:ladder_settling``. The trip search order and the speed bench come with the flash5 block and its benches.
   * - R3
     - high
     - A minimum StrongARM pair behind a preamp gain of 4 gives 7.7 mV (sky130A) and 4.1 mV (ihp-sg13g2) of offset against budgets of 1.8 and 1.1 mV. A diode PMOS load gives a gain of 0.57 on ihp-sg13g2 and leaves no headroom on sky130A.
     - The offset budget is written per kit as pair, load and latch-over-gain terms from the kit mismatch parameters. The preamp has resistor loads and a gain of at least 8, and the latch input devices are sized to fit. The ihp-sg13g2 reference range is widened to 0.55 to 0.95 V.
     - The budget for each kit is written in the design document, section "Offset budget", and the extracted sky130A preamp gain at tt, ss_hot_low and ff_cold_high is recorded there. The rows ``preamp_gain`` (binding on sky130A, met) and ``offset_sigma`` (binding on both kits, met) run in every sign-off. On ihp-sg13g2 the gain is 3.25 at ss_passives_low, so this finding is still open there and stands as the listed miss ``misses:sg13g2_preamp_gain``. The DNL yield row is not built yet and comes with the flash5 block and its benches.
   * - R4
     - high
     - At ss_hot_low with a gain of about 4, the preamp output crosses zero 11.6 ns (sky130A) and 14.2 ns (ihp-sg13g2) after a full-scale step at 1/4 LSB overdrive, which is longer than half a period.
     - The speed test changes ``vin`` 1 ns after a sampling edge, and the next decision must be right at 1/4 LSB overdrive after a full-scale step in either direction. The preamp time constant is budgeted at 2.5 ns or less at ss_hot_low, and power is split again and checked at ff_cold_high.
     - Not built yet. The speed and power benches come with the flash5 block and its benches.
   * - R5
     - high
     - Dropping the width terms in the alpha-first solution makes a code of width 1.2 LSB read as +1.67 LSB DNL at a 10 LSB shift, with INL errors of 3.9 to 12.7 LSB on 5 bits.
     - We use the exact per-code form W(i-1)(1 - gamma(i)) = alpha, with both counts of gamma taken from code i-1, which gives alpha = (M-2) / sum of 1/(1 - gamma(i)) and the recursion for Psi.
     - ``alpha_first`` in ``eucrest/bist/estimator.py`` uses the exact form, derived in the estimator document. ``tests/test_estimator.py`` matches it to a 3-bit case worked by hand, and ``make check-estimator`` holds it within 0.25 LSB of the ramp INL on a saved 5-bit case with a largest INL of 0.40 LSB.
   * - R6
     - high
     - The paper's equation 4 gives M-2 equations for M-2 unknowns, so least squares averages nothing, and the planned width index needs Psi(32), which 5 bits lack (the 29 by 30 matrix has rank 29).
     - The L2 system is made truly overdetermined, and the estimator derivation states its equation count, unknowns and rank. The 5-bit shift is fixed between 2 and 10 LSB with a stimulus margin at both ends, and ``paper_l2`` runs on a seed fixed in advance.
     - ``l2`` in ``eucrest/bist/estimator.py`` fits equations 2 and 3 of every transition with a Chebyshev model of the stimulus: 62 equations and 39 unknowns of rank 39 on 5 bits, checked in ``tests/test_estimator.py``. The 5-bit shift is fixed at 6 LSB from the sweep in the estimator document. The paper study's seed was committed before its first run. signoff cannot run the ``paper`` command bench, so ``paper_l2`` is pending under ``tool:`` and ``make check-paper`` judges it (0.0387 LSB against 0.05).
   * - R7
     - high
     - A transient carries no device noise, so a ``trnoise`` source sized from ``.noise`` only measures itself again, and one share of high decisions cannot tell sigma from 2 sigma.
     - The ``.noise`` figure is compared with a hand calculation from the operating point. A tt noise bench on one extracted comparator drives two input levels a known distance apart with at least 200 decisions each and takes sigma from the two shares. Nothing random goes into the trip bench.
     - Not built yet. It comes with the comparator and noise bench.
   * - R8
     - medium
     - Shorting the inputs of comparator 16 removes every transition, and a post script that raises or an unlisted failed measure voids the run instead of failing it.
     - Missing codes are counted from the brackets first. Figures that cannot be formed are printed as non-finite values, which signoff judges as a fail. The measures that can fail are listed in ``may_fail``, and the post script has a test with no transitions.
     - ``tests/test_trip.py`` runs the post script on records with no transition at one comparator, and on the saved record of the input short, which give ``nan`` and missing codes. The ``comparator_input_short`` fault joins the inputs in layout and schematic, and the fault check of ``.ci/run`` at commit 3e99fbb caught it by ``spec:missing_codes_tt`` (22 missing codes at tt, comparator 16 without a transition).
   * - R9
     - medium
     - A half-width unit at either end of the ladder leaves the taps evenly spaced, so DNL stays 0. An open p+ ring breaks no rule of either deck and passes LVS as a tap wire.
     - The ladder fault halves interior unit 16. The ``guard_ring_cut`` fault is judged by the structure check alone.
     - The ``guard_ring_cut`` fault in both configurations takes the left side out of the diffpair ring's tap and runs ``make structure`` on that kit, which reports the ring as open. ``signoff run --only faults`` caught it on sky130A and ihp-sg13g2. On sky130A both ladder faults change interior segment 16: ``ladder_half_width_lvs`` is caught by lvs and ``ladder_half_width_dnl`` by ``spec:dnl_tt`` (0.9375 LSB at tt) in the fault check of ``.ci/run`` at commit 3e99fbb. Neither is planted on ihp-sg13g2, whose block is not drawn yet.
   * - R10
     - medium
     - Exchanging the counts C' and C'' only turns alpha into -alpha, so the INL moves by at most 0.011 LSB and the fault goes unseen.
     - The estimator check compares the signed alpha with the shift of the generator, with the sign fixed by equation 3, and the fault patch swaps the running sums.
     - ``make check-estimator`` compares the signed alpha of both solutions with the generator's shift. The fault ``gamma_counts_swapped`` in both configurations swaps the running sums, and the check fails on alpha (-6.02 LSB against 6.00).
   * - R11
     - medium
     - The primitive table let the dummies of a pair tie to the common source, which is the tail net, and the structure check then fails a correct pair because its dummies sit on a signal net.
     - Dummies tie to the rail only. The diffpair primitive meets this by construction.
     - ``make structure`` (in ``make check``) finds every row of a pair or mirror and requires a dummy with its gate and diffusions on a rail at both ends. The diffpair, preamp, comparator pair and mirror pass on both kits. The latch input pair has no dummies and is a listed miss (see the structure check document). ``tests/test_structure.py`` has a pair with one dummy on the tail net, at either end, which fails.

Second review
-------------

Two cases of the second review of the plan were read against the plan and the locked limits, and both hold for the plan as first written. Neither can be simulated yet, because the speed and mismatch benches and the flash5 block do not exist. Each stands as a ``review:`` row in ``signoff/pending`` until its bench covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - Id
     - Severity
     - Failing case
     - Fix taken
     - Test or run
   * - R12
     - high
     - A step from ``refn`` to 1/4 LSB above transition 31 puts only comparator 31 at 1/4 LSB, while comparator 16 sees more than 15 LSB. The ladder settles slowest in its middle (a half-sine mode), so a ladder whose tap 16 is 1.2 LSB off after one period leaves tap 31 only about 0.12 LSB off, and every tested decision is right although comparator 16 would decide wrongly.
     - The speed bench finds all 31 transitions first, then tests every comparator at 1/4 LSB above and below its own transition, each after a step from ``refn`` and from ``refp`` (248 cycles a rate). ``rate_msps`` counts a rate only when all of these decisions are right.
     - Not built yet. The block is laid out and signed off in drc, lvs and pex (commit 3cd43e0), but the speed bench that tests every comparator is not written. Pending row ``review:speed_every_comparator``.
   * - R13
     - high
     - Mismatch sampled at tt alone passes while the preamp gain falls at the slow corners. On ihp-sg13g2 an 8 mV latch offset adds 1 mV at a gain of 8 but about 2.7 mV at a gain of 3, so the total offset reaches 0.23 LSB and about half the samples exceed 0.75 LSB of DNL, yet every row passes.
     - The ``dnl_yield`` row binds at tt, ss_hot_low, ff_cold_high and ss_passives_low in both limits files, so the mismatch bench runs 40 samples at each. The offset budget is worked at ss_passives_low, where the gain is lowest.
     - The budget at ss_passives_low is in the design document, section "Offset budget". The mismatch bench is not built yet and comes with the flash5 block and its benches. Pending row ``review:mismatch_every_corner``.

Review of the revised plan
--------------------------

Five more cases came from a review of the revised plan. R14 and R17 are covered by the CI run now. The others wait for the mismatch and speed benches, and each stands as a row in ``signoff/pending`` until its bench covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - Id
     - Severity
     - Failing case
     - Fix taken
     - Test or run
   * - R14
     - high
     - A segment of n parallel strips with one strip at half width rises only by n/(n - 0.5), so its code moves by at most 1/(2n - 1) LSB (0.04 LSB at n = 12), and a half-width ladder fault would pass ``dnl_tt``.
     - The ladder's unit is the whole segment. The LVS fault halves the body of every strip of segment 16 in the layout only, and the DNL fault keeps 6 of the segment's 12 strips in both views (R23). The extracted unit must be at least 1.86 times its neighbours.
     - The fault ``ladder_half_width_lvs`` is caught by lvs in ``signoff run signoff/flash5_sky130.toml``. The design document, section "Ladder faults", works segment 16 of ``ladder_half_width_dnl`` out at 1.96 to 1.99 times its neighbours from the extraction, and an operating point of our RC extraction of the patched ladder gives 1.985, or 0.92 LSB of DNL on that code. The fault check of ``.ci/run`` at commit 3e99fbb caught it by ``spec:dnl_tt`` with a DNL bound of 0.9375 LSB at tt.
   * - R15
     - high
     - Without mismatch the trip bench's INL is a few hundredths of an LSB, so an estimator that returns a straight line meets ``bist_l2`` and ``bist_alpha`` although it misses at the mismatch samples' INL of about 0.33 LSB.
     - Rows ``bist_l2_mc`` and ``bist_alpha_mc`` hold both solutions in every mismatch sample, and the estimator check keeps a saved 5-bit case with a largest INL of about 0.4 LSB.
     - ``make check-estimator`` runs both solutions on ``tests/cases/flash5_transitions.txt``. The two mismatch rows wait for the mismatch bench. Pending row ``review:estimator_every_sample``.
   * - R16
     - high
     - With ``ibias`` fixed, the preamp gain falls with the load resistance, which is lowest at ss_passives_low, so mismatch held at ss_hot_low passes where ss_passives_low fails. Comparator 1's tail node is lowest at ss_cold_low.
     - The mismatch rows also hold at ss_passives_low and the offset budget is worked there. Comparator 1's tail must stay saturated at ss_cold_low, and the crossing study runs the trip and speed benches there.
     - The budget at ss_passives_low and comparator 1's tail headroom at ss_cold_low (107 mV against a saturation voltage of 73 mV, schematic) are in the design document. The mismatch samples at ss_passives_low are row ``review:mismatch_every_corner``. The trip bench ran at ss_cold_low on the RC extraction of commit 8495dba, outside CI, with 0 missing codes and DNL and INL bounds of 0.247 LSB (*Static results of flash5*); the speed bench, not written yet, has not. Pending row ``review:cold_low_block``.
   * - R17
     - medium
     - A DNL read at the bracket midpoints hides up to a bracket: with 1/16 LSB brackets a DNL of 0.80 reads 0.74, and 128 cycles give only 1/8 LSB brackets.
     - The trip figures are bounds over the bracket edges, a code is missing when its smallest possible width is zero or less, and the search is budgeted at about 160 cycles.
     - ``eucrest.benches.trip`` takes DNL and INL at the worst corner of the brackets and counts missing codes from the brackets first, and ``tests/test_trip.py`` places a case 1/64 LSB past and one 1/64 LSB inside each limit at the worst point of its bracket. The search of ``benches/trip.sp`` takes 159 cycles to 1/16 LSB. The bench is in the CI configuration on our own RC extraction, and ``.ci/run`` at commit 3e99fbb judged ``missing_codes``, ``inl``, ``dnl``, ``bist_l2`` and ``bist_alpha`` at tt, ss_hot_low and ff_cold_high with these bounds (*Static results of flash5*).
   * - R18
     - medium
     - At the offset budget most mismatch samples exceed 0.25 LSB of INL, yet ``inl_quarter`` reads as met from the mismatch-free trip bench.
     - The datasheet labels the trip-bench INL as mismatch-free, and the stretch row ``inl_quarter_mismatch`` holds 0.25 LSB in every mismatch sample.
     - The stretch row is in the locked limits and prints as not measured until the mismatch bench exists. *Static results of flash5* labels the trip bench's INL as mismatch-free. The datasheet is not written yet. Pending row ``review:inl_without_mismatch``.

Review of the extraction change
-------------------------------

Five cases came from a review of the plan's change to our own RC extraction of ``flash5``. Each is covered by a test or a run now, R19 only in part: its cost target is a listed miss and the speed bench is not written yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - Id
     - Severity
     - Failing case
     - Fix taken
     - Test or run
   * - R19
     - high
     - At four times the C netlist a cycle, sky130A's block benches and fault runs pass 60 minutes on 8 cores, and a speed run passes signoff's 30 minutes a run.
     - The target is at most twice the C netlist a cycle. The speed bench stops its search at 1/8 LSB and sets ``minutes``, and ihp-sg13g2's block benches are budgeted before they join CI.
     - ``benches/timing/rc_cycle.sh`` timed our netlist at 2.6 to 5.2 times the C netlist, so the target is missed and stands as the listed miss ``misses:flash5_rc_cost``. *CI time budget*, section "CI with the trip bench", gives the stage times of ``.ci/run`` at commit 3e99fbb with the trip bench at three corners and both block faults, and what the speed, power and mismatch benches will add. The speed bench is not written yet.
   * - R20
     - high
     - Merging nodes below a resistance threshold is transitive and collapses a whole rail of 0.1 Ohm pieces into one node, so a reduction fast enough to pass fails a 0.1 mV DC bound.
     - Merges are bounded by the voltage spread of the cluster at the tt operating point and by their time constant, and the inner nodes are eliminated exactly under a stated rule of at most 8 neighbours.
     - ``eucrest/rcx/reduce.py`` as the extraction document describes it. ``make rc`` checks every terminal of every net within 0.1 mV of signoff's RC netlist on every build (largest 77.8 uV on ``flash5``). ``tests/test_rcx.py`` works a ladder and a bridge by hand, and keeps apart a cluster just past its DC share and a pair just past the 1 ps bound.
   * - R21
     - medium
     - A net that the Magic script leaves without resistance gives the same single node in the full and the reduced network, so a check against Magic's own network sees no error.
     - The DC reference is signoff's own RC netlist of the same build, and a net of two or more terminals with resistors in one netlist and none in the other fails.
     - ``eucrest/rcx/check.py`` in ``make rc``. ``tests/test_rcx.py`` fails a net left without resistance in either netlist and a net cut apart, and keeps resistance on a net of bodies alone.
   * - R22
     - medium
     - Runs of one deck differ by 12 to 61 % with the machine's load, so a gate on a time ratio passes or fails by the load of the moment.
     - The build gates on counts (nodes, resistors and matrix non-zeros) under limits fixed once from a timed run, and the time is printed, not gated.
     - ``specs/extraction.yaml`` holds the limits and names the timed run; ``make rc`` prints the counts of every cell, and ``tests/test_rcx.py`` fails each count just past its limit and a garbled limits file.
   * - R23
     - medium
     - A half-width strip of ``res_high_po_0p35`` is extracted as the generic ``res_high_po``, and the ``_0p35`` model has no width term, so the DNL fault cannot be drawn in both views by halving widths.
     - Segment 16 keeps 6 of its 12 strips between its taps, in layout and schematic, and its other 6 become dummies on ``vss``. ``ladder_half_width_lvs`` stays a layout-only patch that LVS catches.
     - ``tests/faults/ladder_half_width_dnl.patch`` and ``tests/test_faults.py``. The design document, section "Ladder faults", works the segment out at 1.96 to 1.99 times its neighbours from the extraction, and the fault check of ``.ci/run`` at commit 3e99fbb caught it by ``spec:dnl_tt``.

Review of the budget and comparator change
------------------------------------------

Five cases came from a review of the plan's change to the CI budget, the split benches and the comparator. R26 is covered by the comparator study now. R24 and R25 are the budget of both kits, which the ihp-sg13g2 block work measures, R27 comes with the split trip bench and R28 with the mismatch bench.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - Id
     - Severity
     - Failing case
     - Fix taken
     - Test or run
   * - R26
     - high
     - The levers of the resistor-loaded preamp do not reach the ``area`` row. Its pair is already in weak inversion, the load drop for a gain of 8 does not depend on the current, and 16 % more current saves about 3 um, so about 11 of the 26.3 um needed can be found. On ihp-sg13g2, 31 of its comparators take 48,100 um2 before the ladder.
     - The comparator is chosen again by a study at schematic level on both kits, which compares the preamp as built with an integrating preamp and a p-load preamp with common-mode feedback, with the kickback into the ladder, before anything is drawn. Where no candidate reaches the ``area`` row, the study is the first of its three attempts.
     - The design document, section "Comparator study", from ``make study`` at commit e7be93d: three candidates on both kits at tt, ss_hot_low, ff_cold_high and ss_passives_low, with their floorplans. No candidate reaches the row on either kit (best 31,491 um2 on sky130A and 41,636 um2 on ihp-sg13g2), so the study stands as the first attempt, and the p-load preamp is drawn next. ``tests/test_study.py``, ``tests/test_study_benches.py``, ``tests/test_floorplan.py`` and ``tests/test_kickback.py`` test the study's code and compare its gain, power and kickback figures with figures worked from the operating point.
