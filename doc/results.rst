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

.. list-table:: Static figures of the RC-extracted block, without mismatch
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - Limit (row)
   * - Missing codes
     - 0
     - 0
     - not run
     - 0 (``missing_codes``, ``missing_codes_tt``)
   * - \|DNL\|, largest bound
     - 0.129 LSB
     - 0.261 LSB
     - not run
     - 0.75 LSB (``dnl``, ``dnl_tt``)
   * - \|INL\|, largest bound, mismatch-free
     - 0.156 LSB
     - 0.250 LSB
     - not run
     - 0.5 LSB (``inl``); 0.25 LSB (``inl_quarter``, stretch)
   * - L2 estimate against the ramp
     - 0.080 LSB
     - 0.080 LSB
     - not run
     - 0.25 LSB (``bist_l2``)
   * - Alpha-first estimate against the ramp
     - 0.078 LSB
     - 0.075 LSB
     - not run
     - 0.25 LSB (``bist_alpha``)
   * - Shift found by the L2 solution
     - 6.004 LSB
     - 6.008 LSB
     - not run
     - 6 LSB applied
   * - Widest bracket
     - 1/16 LSB
     - 1/4 LSB
     - not run
     -
   * - Clock cycles of the search
     - 159
     - 97 (two rounds)
     - not run
     -

The INL of the trip bench is mismatch-free. Each comparator sees only its own systematic offset, the ladder and the wiring, and the mismatch figures belong to the mismatch bench, which is not written yet (review finding R18).

Every transition at tt lies within 0.19 LSB below its tap. The bracket midpoints sit 0.03 to 0.16 LSB below the taps, -1.3 mV on average, so the converter has a common offset and little else. Comparator 16 sits lowest, in the bracket from 15.8125 to 15.875 LSB above ``refn``, while comparators 15 and 17 sit in the brackets from 0.125 to 0.0625 LSB below their taps. The bracket midpoints give a DNL of 0.064 LSB and an INL of 0.094 LSB, so the bounds above add about one bracket to each.

The ss_hot_low column comes from a run with two bisection rounds instead of four, because a full search at that corner would not have finished within the working session. The brackets are therefore 1/4 LSB wide and the figures are looser bounds of the same kind. Every transition there lies in the bracket from 1/4 LSB below its tap to the tap. The bracket midpoints of that run are equally spaced, so its estimator figures are those of an ideal converter with the same noise. ff_cold_high has not been run. Every run here is a study outside CI, and none of these rows is judged by ``signoff run`` (see *CI time budget*, section "The RC netlist with KLU").

As a second computation of the INL, ``tests/test_trip.py`` runs a linear ramp of 256 samples a code, with the comparator noise, through the behavioural loop over the bracket midpoints of the tt run. Its INL agrees with the endpoint INL of the midpoints within 0.015 LSB. The same file works the DNL and INL of a few displaced transitions by hand.

Faults
------

``tests/faults/comparator_input_short.patch`` joins comparator 16's tap line to the ``vin`` strap with a via4 and a fifth-metal strip, in the layout of ``flash5`` only. The extraction then has tap 16 of the ladder on ``vin``, so comparator 16 sees no input difference, and the taps below and above it follow ``vin`` too. In a run at tt with the patch applied, comparator 16 decided high at all 34 staircase levels, comparators 1 to 13 changed state between half an LSB below ``refn`` and half an LSB above it, and comparators 18 to 31 within 1.5 LSB of ``refp``. After 39 cycles, when the run was stopped to free the machine, the post script counted 29 missing codes against the limit of 0, so ``missing_codes_tt`` fails. The rest of the search could only narrow brackets, and comparator 16 has no transition whatever it does.

The fault ``ladder_half_width_dnl`` uses the patch of ``ladder_half_width_lvs``, which halves every strip of segment 16. *Comparator design*, section "Ladder fault", works segment 16 out at 2.004 times its neighbours and the code across it at a DNL of 0.94 LSB, against 0.75 LSB for ``dnl_tt``. No trip run with that patch has been made on the RC netlist. On the capacitance-only extraction (``signoff extract`` without the ``[[cell]]`` entry), the full search at tt gave a DNL bound of 0.9375 LSB and an INL bound of 0.528 LSB with the patch, against 0.129 LSB and 0.156 LSB without it, so the bench sees the fault. Without the patch that netlist gave the same brackets as the RC netlist, and each run took about 6 minutes against about two hours.

Neither fault is a ``[[fault]]`` entry yet, because the trip bench is not in the CI configuration. Both stay in ``signoff/pending`` as not built.

Step size
---------

``benches/trip_step.sp`` replays cycles 142 and 143 of the tt run, the last tests of comparators 15 and 16 (14.9375 and 15.8125 LSB above ``refn``, each within 1/16 LSB of its transition). It starts from the operating point at the first level, moves ``vin`` 1 ns after the first edge and reads all 31 outputs 9 ns after each edge, once with the bench's ``.tran 50p 41n 0 500p`` and once with ``.tran 10p 41n 0 10p`` and reltol 1e-4. The two passes gave the same 62 decisions (``step_differ = 0``).

The replay's first decision did not agree with the run. Right after the operating point, comparator 15 decided low at 14.9375 LSB, where the run, coming from comparator 14's test one LSB lower, had decided high. The second cycle agreed with the run. A decision within 1/16 LSB of a transition therefore depends on what the comparator went through before, which fits the listed miss on the comparator's hysteresis. The brackets, and the bounds formed from them, hold for the order of the search, in which each transition is approached from about one LSB away.

Runs
----

.. list-table:: Runs behind the figures
   :header-rows: 1

   * - Figures
     - Command
     - Layout and deck
     - Time on one core
   * - tt column
     - ``signoff sim signoff/dev_trip.toml trip --corner tt``
     - ``flash5`` of commit 5571d18, ``benches/trip.sp`` as committed in b808134
     - 122 min for 159 cycles
   * - ss_hot_low column
     - ``signoff sim signoff/dev_trip.toml trip --corner ss_hot_low``
     - the same, with ``let rounds = 2`` in a scratch copy of the deck
     - 68 min for 97 cycles
   * - Input short
     - ``signoff sim signoff/dev_trip.toml trip --corner tt`` in a scratch copy of the project with the patch applied and ``flash5`` rebuilt
     - the same as tt
     - stopped after 39 cycles
   * - Step size
     - ``signoff sim signoff/dev_trip.toml trip_step --corner tt``
     - the same as tt, ``benches/trip_step.sp`` as committed in 9cb8b6a
     - 19 min for both passes
   * - Ladder fault, capacitance only
     - ``signoff sim CONFIG trip --corner tt``, once with the patch applied in a scratch copy and once without
     - ``flash5`` of commit 9cb8b6a, extracted without wire resistance
     - 6 min each

``signoff/dev_trip.toml`` was a private configuration that included the locked limits of ``flash5_sky130``, listed ``flash5`` alone with ``parasitics = "rc"``, and listed the ``trip`` bench with its post script and ``trip_step``. ``CONFIG`` was the same configuration without the ``[[cell]]`` entry. Both have since been removed. The records of the tt run are kept in ``tests/fixtures/trip_tt``, and ``tests/test_trip.py`` checks that the post script gives the figures above from them.
