Static results of flash5
========================

The static rows of the specification (missing codes, INL, DNL and the estimator against the ramp) all come from the 31 transitions of ``flash5`` after RC extraction. ``benches/trip.sp`` finds them on the whole block at 50 MS/s, and its post script ``eucrest.benches.trip`` turns them into figures.

Trip bench
----------

The deck drives ``refp`` and ``refn`` at 1.28 V and 0.80 V, feeds 15 uA into the block's own mirror diode and clocks the block at 50 MS/s. Each clock edge decides one input level, and ``vin`` moves to the next level 1 ns after the edge, so the ladder and the preamps have 19 ns to settle. The control loop stops the transient 9 ns after every edge, reads ``d1`` to ``d31`` and chooses a level two cycles ahead, because the level of the next cycle is already applied by then.

Each stop takes the first time step at or past the read time (``stop when time ge``). Until commit 4471739 the deck stopped at the exact time (``stop when time =``), which ngspice meets only when a step lands within a few units of the last place of it. In a trip run at tt on the layout of commit e061eb2 one stop, in cycle 114, was missed that way, and the transient ran on to its end, so every later read saw the last sample and 30 comparators came out without a transition (``signoff sim signoff/flash5_sky130.toml trip --corner tt --samples 0``, not committed). The same run with the deck of commit 4471739 found all 31 transitions (section "Static figures with the tail in the pair rows"). A read that lies more than half a period past its time now ends the loop and prints no header figures, so the post script fails the run instead of reading a frozen record. ``tests/test_trip_deck.py`` runs the deck on a block of ideal, edge-sampled comparators with known transitions, and once with a stop that is never met.

The search has two parts. A staircase of 34 levels, from half an LSB below ``refn`` to half an LSB above ``refp`` in steps of 1 LSB, brackets every transition within 1 LSB. Bisection rounds then halve every open bracket, one comparator a cycle, going down the row from comparator 31 in the first round and up from comparator 1 in the next. At each turn the first two comparators of the new round swap, so that no comparator is tested before its last decision has been read. The input therefore moves by about 1 LSB a cycle and never jumps across the range. Four rounds bring every bracket to 1/16 LSB, and the search ends when none is wider. With the hold cycle between the staircase and the first round this takes 159 cycles. Levels are whole numbers of 1/1024 LSB above ``refn``, so the bracket edges in the record are exact.

The post script forms the brackets from every decision of the run, not only those of the search. A comparator's low edge is the highest level at which it decided low, and its high edge the lowest level at which it decided high. A comparator with an undecided output (between a quarter and three quarters of the supply), with only one state over the run, or with a low decision above a high one has no transition.

.. list-table:: Figures of the post script
   :header-rows: 1

   * - Figure
     - Formed as
   * - ``missing_codes``
     - codes 1 to 30 whose smallest possible width (the next transition's low edge less this one's high edge) is zero or less, or which lack a transition, and end codes 0 and 31 whose one transition is missing; counted first
   * - ``dnl_lsb``
     - largest \|DNL\| over codes 1 to 30 in LSB of the endpoint line, over every corner of the brackets of the code's two transitions and of the first and last ones
   * - ``inl_lsb``
     - largest \|INL\| over the 31 transitions against the endpoint line, over every corner of the brackets of the transition and of the first and last ones
   * - ``bist_l2_error_lsb``, ``bist_alpha_error_lsb``
     - largest \|INL\| difference between each estimator solution and the ramp histogram, in the behavioural loop over the bracket midpoints
   * - ``bist_alpha_lsb``
     - the shift that the L2 solution finds (the loop applies 6 LSB)

Each figure is a ratio of two affine functions of the transitions, so its extremes over the box of brackets lie at its corners, and the post script takes the worst corner. The figures are therefore bounds and not midpoint estimates (review finding R17). A figure that cannot be formed, for example DNL when a transition is missing, is printed as ``nan``, which fails its row.

The behavioural loop is the one of *Code-density estimator*, with the settings of ``specs/flash5.yaml`` (shift 6 LSB, margin 2 LSB, a 2-bit RC stimulus and 32 samples a code). Its input noise is 183.2 uV, the ``input_uv`` of the noise bench on the extracted comparator at tt (sign-off run at commit cf2ee71). The generator's seed is fixed in the post script.

Static figures in CI
--------------------

Since commit 3e99fbb, ``signoff run signoff/flash5_sky130.toml`` judges the seven static rows on our own RC extraction of ``flash5`` (*RC extraction of flash5*). The table gives the figures of ``.ci/run`` on a clean clone of commit 3e99fbb, each beside the run on signoff's RC netlist of commit 8495dba, whose layout and bench are the same (next section). Every figure is without mismatch.

.. list-table:: Static figures in CI (our extraction, commit 3e99fbb) / on signoff's RC netlist (commit 8495dba)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - Limit (row)
   * - Missing codes
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 (``missing_codes``, ``missing_codes_tt``)
   * - \|DNL\|, largest bound
     - 0.127 / 0.129 LSB
     - 0.129 / 0.129 LSB
     - 0.188 / 0.127 LSB
     - 0.75 LSB (``dnl``, ``dnl_tt``)
   * - \|INL\|, largest bound, mismatch-free
     - 0.188 / 0.156 LSB
     - 0.164 / 0.158 LSB
     - 0.217 / 0.125 LSB
     - 0.5 LSB (``inl``); 0.25 LSB (``inl_quarter``, stretch)
   * - L2 estimate against the ramp
     - 0.076 / 0.071 LSB
     - 0.079 / 0.077 LSB
     - 0.060 / 0.082 LSB
     - 0.25 LSB (``bist_l2``)
   * - Alpha-first estimate against the ramp
     - 0.073 / 0.064 LSB
     - 0.078 / 0.078 LSB
     - 0.073 / 0.077 LSB
     - 0.25 LSB (``bist_alpha``)
   * - Shift found by the L2 solution
     - 6.011 / 6.000 LSB
     - 6.002 / 6.003 LSB
     - 6.005 / 6.008 LSB
     - 6 LSB applied
   * - Brackets apart from the RC run (low edges, in 1/16 LSB steps)
     - 22 by one step
     - 7 by one step
     - 28 by one step, 2 by two
     -
   * - Time of the run on one core, three runs side by side
     - 16.6 min / 124 min
     - 14.9 min / 112 min
     - 17.5 min / 148 min
     -

All seven rows are met at their corners. The INL here is mismatch-free: each comparator sees only its own systematic offset, the ladder and the wiring (review finding R18). At tt and ss_hot_low every bracket is equal or one 1/16 LSB step apart on the two netlists, as the comparison at commit 24132c3 found at tt. At ff_cold_high the brackets of comparators 15 and 17 are two steps apart, 15 up and 17 down, and the other comparators of 1 to 16 sit a step higher and those of 18 to 30 a step lower, so the transitions are drawn toward mid-scale, the DNL bound rises by 0.06 LSB and the INL bound by 0.09 LSB. The cause is not investigated; our DC check holds at the tt operating point only, and the difference stands as the listed miss ``misses:flash5_rc_brackets_ff_cold_high``. The records of the three runs are kept in ``tests/fixtures/trip_3e99fbb``, and ``tests/test_trip.py`` checks that the post script gives these figures from them and compares their brackets with the runs of commit 8495dba.

Static figures with the tail in the pair rows
---------------------------------------------

From commit e061eb2 the preamp's tail sits in the middle of its pair rows (design document, section "Comparator floorplan"), which changes every comparator of the block. The seven rows are still met. The table gives the CI run of ``.ci/run`` on a clean clone of commit 9fa909b, beside the CI run of commit 3e99fbb from the section above. Every figure is without mismatch, and the INL is mismatch-free.

.. list-table:: Static figures in CI, commit 9fa909b / commit 3e99fbb, our RC extraction
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
   * - Missing codes
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - \|DNL\|, largest bound
     - 0.127 / 0.127 LSB
     - 0.127 / 0.129 LSB
     - 0.130 / 0.188 LSB
   * - \|INL\|, largest bound, mismatch-free
     - 0.125 / 0.188 LSB
     - 0.125 / 0.164 LSB
     - 0.152 / 0.217 LSB
   * - L2 estimate against the ramp
     - 0.077 / 0.076 LSB
     - 0.082 / 0.079 LSB
     - 0.062 / 0.060 LSB
   * - Alpha-first estimate against the ramp
     - 0.074 / 0.073 LSB
     - 0.081 / 0.078 LSB
     - 0.073 / 0.073 LSB

The INL bound falls at every corner, by 0.04 to 0.06 LSB, and at ff_cold_high the DNL bound is back at the level of the other corners. Each run took 159 cycles and 17.6 to 19.9 minutes. A trip run at tt on the same layout outside CI (``signoff sim signoff/flash5_sky130.toml trip --corner tt --samples 0`` at commit 4471739) gave a DNL bound of 0.127 LSB, an INL bound of 0.125 LSB and estimator errors of 0.077 and 0.074 LSB. We did not compare these runs with signoff's RC netlist of the new layout, so whether ``misses:flash5_rc_brackets_ff_cold_high`` still holds for it is not known; the row stays listed for the layout of commit 3e99fbb.

Static figures of flash5 on sky130A
-----------------------------------

Each column is one run of the bench, in the configuration that ``benches/trip_rc.sh`` writes, on ``flash5`` of commit 8495dba, extracted with ``parasitics = "rc"`` as the specification asks, with the full search of four rounds. ss_cold_low is a crossing corner, run once for review finding R16.

.. list-table:: Static figures of the RC-extracted block, without mismatch, commit 8495dba
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - ss_cold_low
     - Limit (row)
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
     - 0 (``missing_codes``, ``missing_codes_tt``)
   * - \|DNL\|, largest bound
     - 0.129 LSB
     - 0.129 LSB
     - 0.127 LSB
     - 0.247 LSB
     - 0.75 LSB (``dnl``, ``dnl_tt``)
   * - \|INL\|, largest bound, mismatch-free
     - 0.156 LSB
     - 0.158 LSB
     - 0.125 LSB
     - 0.247 LSB
     - 0.5 LSB (``inl``); 0.25 LSB (``inl_quarter``, stretch)
   * - L2 estimate against the ramp
     - 0.071 LSB
     - 0.077 LSB
     - 0.082 LSB
     - 0.063 LSB
     - 0.25 LSB (``bist_l2``)
   * - Alpha-first estimate against the ramp
     - 0.064 LSB
     - 0.078 LSB
     - 0.077 LSB
     - 0.062 LSB
     - 0.25 LSB (``bist_alpha``)
   * - Shift found by the L2 solution
     - 6.000 LSB
     - 6.003 LSB
     - 6.008 LSB
     - 6.003 LSB
     - 6 LSB applied
   * - Widest bracket
     - 1/16 LSB
     - 1/16 LSB
     - 1/16 LSB
     - 1/16 LSB
     -
   * - Clock cycles of the search
     - 159
     - 159
     - 159
     - 159
     -
   * - Time of the run on one core, six runs on the machine
     - 124 min
     - 112 min
     - 148 min
     - 109 min
     -

The INL of the trip bench is mismatch-free. Each comparator sees only its own systematic offset, the ladder and the wiring, and the mismatch figures belong to the mismatch bench, which is not written yet (review finding R18).

Every transition at tt lies within 0.19 LSB below its tap. The bracket midpoints sit 0.03 to 0.16 LSB below the taps, -1.3 mV on average, so the converter has a common offset and little else. Comparator 16 sits lowest, in the bracket from 15.8125 to 15.875 LSB above ``refn``. The bracket midpoints give a DNL of 0.064 LSB and an INL of 0.094 LSB, so the bounds above add about one bracket to each. ss_hot_low looks the same, with the midpoints 1.5 mV below the taps on average. At ss_cold_low the midpoints of comparators 15, 16 and 30 sit 0.16 LSB below their taps and comparator 31 sits 0.03 LSB above its tap, so code 30 is the widest, with a midpoint DNL of 0.185 LSB; the bounds there are 0.003 LSB under the stretch row ``inl_quarter``.

An earlier tt run, on ``flash5`` of commit 5571d18 (``tests/fixtures/trip_tt``), gave the same DNL and INL bounds, with the brackets of 3 of the 31 comparators one step apart, and estimator errors of 0.080 and 0.078 LSB. The estimator figures come from the bracket midpoints, so a single bracket that moves by 1/16 LSB changes them by up to 0.01 LSB.

These runs are a study outside CI on signoff's RC netlist, made before the rows were judged in CI on our own extraction (previous section).

The same bench on the capacitance-only extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For comparison only, the bench ran on ``flash5`` extracted without wire resistance (``signoff extract`` without the ``[[cell]]`` entry), which is not the netlist that the specification asks for. A run took 6 to 8 minutes against about two hours.

.. list-table:: The trip bench on the C netlist of commit a462555 (the same layout as 8495dba)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - ss_cold_low
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
   * - \|DNL\|, largest bound
     - 0.129 LSB
     - 0.129 LSB
     - 0.127 LSB
     - 0.247 LSB
   * - \|INL\|, largest bound
     - 0.156 LSB
     - 0.162 LSB
     - 0.125 LSB
     - 0.247 LSB
   * - Comparators whose bracket differs from the RC run
     - 2 of 31
     - 7 of 31
     - 1 of 31
     - 5 of 31

Where a bracket differs, it is the next one up or down, 1/16 LSB away, in either direction, so at these four corners the two netlists agree to the resolution of the search. At the other four crossing corners the C netlist gave 0 missing codes, DNL bounds of 0.129 LSB (ff_hot_low, ff_hot_high, ss_passives_low) and 0.191 LSB (ff_passives_high), and INL bounds of 0.121 to 0.158 LSB; none of these four has been run on the RC netlist. Under the input short they do not agree: on the C netlist (commit 1e4299c, tt, the patch applied to a clone) comparators 8 to 16 were left without a transition and the post script counted 28 missing codes after 65 cycles, against 21 missing codes and comparator 16 alone on the RC netlist. Both fail ``missing_codes_tt``, but how far the short reaches along the ladder depends on the wire resistance.

As a second computation of the INL, ``tests/test_trip.py`` runs a linear ramp of 256 samples a code, with the comparator noise, through the behavioural loop over the bracket midpoints of the earlier tt run. Its INL agrees with the endpoint INL of the midpoints within 0.015 LSB. The same file works the DNL and INL of a few displaced transitions by hand.

Faults
------

Both block faults are ``[[fault]]`` entries of ``signoff/flash5_sky130.toml``. Each patch changes layout and schematic alike, so that LVS passes and only its row can catch it, and the fault's build repeats ``make build`` and ``make rc-only`` for ``flash5``, so that the patched block is what the bench simulates. In the fault check of ``.ci/run`` at commit 3e99fbb both were caught:

.. list-table:: Block faults in the CI run of commit 3e99fbb, tt, our extraction of the patched block
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
     - Figure
     - Cycles
   * - ``ladder_half_width_dnl``
     - segment 16 with 6 of its 12 strips between its taps, the other 6 dummies on ``vss``
     - ``spec:dnl_tt``
     - DNL bound 0.9375 LSB, INL bound 0.528 LSB, 0 missing codes
     - 159
   * - ``comparator_input_short``
     - comparator 16's inputs joined, in layout (via4 and a fifth-metal strip to the ``vin`` strap) and schematic
     - ``spec:missing_codes_tt``
     - 22 missing codes, comparator 16 without a transition
     - 95

The ladder fault gives the same DNL bound as the earlier run of the layout-only patch on signoff's RC netlist, which the design document, section "Ladder faults", works out by hand: segment 16 comes out at 1.985 times its neighbours, and the code across it at 0.92 LSB.

With the input short, tap 16 is held at ``vin``, so each tap below it is a fixed share of ``vin - refn`` above ``refn`` and each tap above it a fixed share of ``refp - vin`` below ``refp``. Comparators 1 to 15 therefore all change state close to ``refn`` and 17 to 31 close to ``refp``, and comparator 16 never does. Our extraction gave 22 missing codes, with comparators 1 to 15 between 1/16 LSB below ``refn`` and 1.56 LSB above it and 17 to 31 between 28.3 and 31.9 LSB. signoff's RC netlist (commit 8495dba, layout only, the run that ``benches/trip_rc.sh tt FOLDER comparator_input_short.patch`` repeats) gave 21 codes, comparator 15 at 1.0 LSB and 17 at 29.3 LSB, and the capacitance-only extraction (commit 1e4299c) 28 codes, with comparators 8 to 16 left without a transition. In all three the count is set by how many of the piled-up transitions share a bracket or fall outside the search, and where each one falls near ``refn`` or ``refp`` depends on the comparator's systematic offset and on drops of a fraction of a millivolt in the tap wiring, which the three extractions model differently. Between our extraction and signoff's RC netlist this moved comparator 15 by half an LSB, comparator 17 by one LSB and the count by one code. Why the C netlist leaves comparators 8 to 16 without a transition was not investigated. All three fail ``missing_codes_tt``.

With the tail in the pair rows, comparator 16's ``vss`` column runs 0.64 um beside its ``vinn`` column, and the input-short patch's via4 pad, which sat on the tap line 6 um below the ``vinn`` column, touched it, so the fault's build failed LVS with ``vin`` shorted to ``vss`` (``.ci/run`` at commit 9fa909b). The patch now puts the pad on the tap line in the channel under the row, at the height of the bias line, where no fourth metal of the comparator lies (commit b15aaad). The patched block is DRC and LVS clean and our RC extraction of it passes its checks (``signoff run --only drc,lvs`` and ``make rc-only RC_CELLS=flash5`` on a clone with the patch applied).

The records of the earlier fault runs on signoff's RC netlist and of its clean runs are kept in ``tests/fixtures/trip_8495dba``, and those of the CI fault runs in ``tests/fixtures/trip_3e99fbb``; ``tests/test_trip.py`` checks that the post script gives these figures from them. The earlier ladder fault run used the layout-only patch, which signoff's RC netlist simulates as drawn; on our extraction signoff would refuse it, because the layout no longer matches the schematic (review finding R23).

Step size
---------

``benches/trip_step.sp`` replays cycles 142 and 143 of the earlier tt run (commit 5571d18), the last tests of comparators 15 and 16 (14.9375 and 15.8125 LSB above ``refn``, each within 1/16 LSB of its transition). It starts from the operating point at the first level, moves ``vin`` 1 ns after the first edge and reads all 31 outputs 9 ns after each edge, once with the bench's ``.tran 50p 41n 0 500p`` and once with ``.tran 10p 41n 0 10p`` and reltol 1e-4. The two passes gave the same 62 decisions (``step_differ = 0``).

The replay's first decision did not agree with the run. Right after the operating point, comparator 15 decided low at 14.9375 LSB, where the run, coming from comparator 14's test one LSB lower, had decided high. The second cycle agreed with the run. A decision within 1/16 LSB of a transition therefore depends on what the comparator went through before, which fits the listed miss on the comparator's hysteresis. The brackets, and the bounds formed from them, hold for the order of the search, in which each transition is approached from about one LSB away.

Runs
----

.. list-table:: Runs behind the figures
   :header-rows: 1

   * - Figures
     - Command
     - Layout and deck
     - Time on one core
   * - Static figures in CI, three corners
     - ``.ci/run`` on a clean clone, which runs ``signoff run signoff/flash5_sky130.toml``
     - ``flash5`` of commit 3e99fbb, our RC extraction (``make rc-only``), ``benches/trip.sp`` of that commit
     - 14.9 to 17.5 min for 159 cycles, three runs side by side
   * - Block faults in CI
     - the fault check of the same run, ``signoff run --only =spec`` in a patched copy after ``make build`` and ``make rc-only``
     - the same, with ``tests/faults/ladder_half_width_dnl.patch`` or ``tests/faults/comparator_input_short.patch``
     - 15.4 min for 159 cycles and 9.5 min for 95 cycles, side by side
   * - Static figures, four corners
     - ``signoff sim CONFIG trip --corner CORNER`` in a clone of the project, with ``CONFIG`` as ``benches/trip_rc.sh`` writes it
     - ``flash5`` of commit 8495dba, RC extraction, ``benches/trip.sp`` of that commit
     - 109 to 148 min for 159 cycles, six runs side by side
   * - Input short
     - the same at tt, with ``tests/faults/comparator_input_short.patch`` of that commit (the layout part of the patch as it stands now) applied to the clone and ``flash5`` rebuilt
     - the same, with the patch
     - 70 min for 87 cycles
   * - Ladder fault
     - the same at tt, with ``tests/faults/ladder_half_width_lvs.patch``
     - the same, with the patch
     - 123 min for 159 cycles
   * - Earlier tt run (``tests/fixtures/trip_tt``)
     - ``signoff sim signoff/dev_trip.toml trip --corner tt``
     - ``flash5`` of commit 5571d18, ``benches/trip.sp`` as committed in b808134
     - 122 min for 159 cycles
   * - Step size
     - ``signoff sim signoff/dev_trip.toml trip_step --corner tt``
     - the same as the earlier tt run, ``benches/trip_step.sp`` as committed in 9cb8b6a
     - 19 min for both passes
   * - Capacitance-only comparison
     - ``signoff sim CONFIG trip --corner tt,ss_hot_low`` and ``--corner ff_cold_high,ss_cold_low``, with ``CONFIG`` as above without the ``[[cell]]`` entry
     - ``flash5`` of commit a462555 (the layout of 8495dba), C extraction
     - 6.5 and 7.8 min for each pair of corners side by side, 5.8 min for the four other crossing corners side by side (``--corner ff_hot_low,ff_hot_high,ss_passives_low,ff_passives_high``)
   * - Input short, capacitance only
     - ``signoff sim CONFIG trip --corner tt`` in a clone with ``tests/faults/comparator_input_short.patch`` applied and ``flash5`` rebuilt
     - ``flash5`` of commit 1e4299c (the layout of 8495dba) with the patch, C extraction
     - 4 min for 65 cycles
   * - Ladder fault, capacitance only
     - ``signoff sim CONFIG trip --corner tt``, once with the patch applied in a scratch copy and once without
     - ``flash5`` of commit 9cb8b6a, extracted without wire resistance
     - 6 min each

The runs of commit 8495dba were started from a scratch script that wrote the same configuration as ``benches/trip_rc.sh`` (``flash5`` alone with ``parasitics = "rc"``, the ``trip`` bench with its post script, ``minutes = 600``), before that script was committed; ``benches/trip_rc.sh CORNER FOLDER [PATCH]`` repeats any of them. ``signoff/dev_trip.toml`` was a private configuration of the same kind that also listed ``trip_step``, and has since been removed. The records of the runs of commit 8495dba are kept in ``tests/fixtures/trip_8495dba`` and those of the earlier tt run in ``tests/fixtures/trip_tt``, and ``tests/test_trip.py`` checks that the post script gives the figures above from them.
