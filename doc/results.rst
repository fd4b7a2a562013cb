Static results of flash5
========================

The static rows of the specification (missing codes, INL, DNL and the estimator against the ramp) all come from the 31 transitions of ``flash5`` after RC extraction. ``benches/trip.sp`` finds them on the whole block at 50 MS/s, and its post script ``eucrest.benches.trip`` turns them into figures.

Trip bench
----------

The deck drives ``refp`` and ``refn`` at 1.28 V and 0.80 V, feeds 15 uA into the block's own mirror diode and clocks the block at 50 MS/s. Each clock edge decides one input level, and ``vin`` moves to the next level 1 ns after the edge, so the ladder and the preamps have 19 ns to settle. The control loop stops the transient 9 ns after every edge, reads ``d1`` to ``d31`` and chooses a level two cycles ahead, because the level of the next cycle is already applied by then.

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

None of these rows is judged by ``signoff run``: every run here is a study outside CI (see *CI time budget*, sections "The RC netlist with KLU" and "What the cost of the RC netlist is made of").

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

``tests/faults/comparator_input_short.patch`` joins comparator 16's tap line to the ``vin`` strap with a via4 and a fifth-metal strip, in the layout of ``flash5`` only. The extraction then has tap 16 of the ladder on ``vin``, so comparator 16 sees no input difference, and the taps below and above it follow ``vin`` too. In the full run at tt on the RC netlist with the patch applied (commit 8495dba, the run that ``benches/trip_rc.sh tt FOLDER comparator_input_short.patch`` repeats), comparator 16 never changed state. Comparators 1 to 15 changed state within 1 LSB of ``refn`` and comparators 17 to 31 within 2.7 LSB below ``refp``, so the post script counted 21 missing codes against the limit of 0 and printed ``nan`` for DNL, INL and the estimator; ``missing_codes_tt`` fails. The search ended after 87 cycles, because the comparators without a transition need no bisection. An earlier run of the same kind, stopped after 39 cycles, had counted 29 missing codes, which the later rounds narrowed to 21.

The fault ``ladder_half_width_dnl`` uses the patch of ``ladder_half_width_lvs``, which halves every strip of segment 16. *Comparator design*, section "Ladder fault", works segment 16 out at 2.004 times its neighbours and the code across it at a DNL of 0.94 LSB, against 0.75 LSB for ``dnl_tt``. The full run at tt on the RC netlist with the patch (commit 8495dba, the run that ``benches/trip_rc.sh tt FOLDER ladder_half_width_lvs.patch`` repeats) gave 0 missing codes, a DNL bound of 0.9375 LSB and an INL bound of 0.528 LSB, against 0.129 LSB and 0.156 LSB without it, so ``dnl_tt`` fails, and ``inl`` with it. The capacitance-only extraction of commit 9cb8b6a had given the same two bounds.

The records of both fault runs and of the clean runs are kept in ``tests/fixtures/trip_8495dba``, and ``tests/test_trip.py`` checks that the post script gives these figures from them. Neither fault is a ``[[fault]]`` entry, because the trip bench is not in the CI configuration. Both stay in ``signoff/pending`` as not built, with the figures of these runs.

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
   * - Static figures, four corners
     - ``signoff sim CONFIG trip --corner CORNER`` in a clone of the project, with ``CONFIG`` as ``benches/trip_rc.sh`` writes it
     - ``flash5`` of commit 8495dba, RC extraction, ``benches/trip.sp`` of that commit
     - 109 to 148 min for 159 cycles, six runs side by side
   * - Input short
     - the same at tt, with ``tests/faults/comparator_input_short.patch`` applied to the clone and ``flash5`` rebuilt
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
