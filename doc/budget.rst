CI time budget
==============

Every bench run is one single-threaded ngspice process, so the CI time of a kit is the sum over its runs of a start (models, netlist and operating point) plus clock cycles times the seconds a cycle. CI runs the two kits' configurations side by side with ``-j 4`` each on 8 cores, and the fault check runs last with one core a fault. The limit is 45 minutes on 8 cores, of the 60 allowed.

The cost of a cycle depends on the device count of the extracted comparator and, on sky130A, mostly on the number of ``res_high_po`` instances, because each one evaluates two voltage-dependent resistors. We therefore timed the extracted comparator itself, alone and as a block of 31.

Extracted comparator
--------------------

The layout timed here is an intermediate comparator of the 12 um redraw (its GDS had MD5 267016043a50e9d9a10cee4af8dd38cc), extracted by sign-off with capacitance only. It has the same device count as the comparator at commit 481bd9a, which extracts to 33 transistors and 10 resistor instances as well, so the cost per cycle should carry over. A whole ``signoff run signoff/flash5_sky130.toml`` at that commit, with the 40 offset samples, took 27 s on 8 cores.

.. list-table:: Devices in the extracted comparator
   :header-rows: 1

   * - Kind
     - Instances
     - Of which dummies
   * - ``nfet_01v8`` and ``pfet_01v8``
     - 33
     - 4 (pair dummies)
   * - ``res_high_po_0p35``
     - 10
     - 2

Every instance counts as the extraction writes it. The input pair comes out as two 8 um devices a side and each load as four strips in series, and there are 122 wiring capacitors.

Measured cost on sky130A
------------------------

All decks use the models, corner (tt) and mismatch of one sign-off sample (seed 1, mismatch on), a 50 MS/s clock with a 50 ps edge, and ``.tran 50p T 0 500p``. Each comparator has its own ``vinp`` source stepping about its own tap 1 ns after every edge, so every latch decides every cycle, and all share one clock and one bias diode. The "31 with ladder" deck adds a stand-in ladder of 32 segments of 12 parallel ``res_high_po_0p35`` strips, the strip count of the representative deck in the section "Measured cost" of *Eucrest architecture*, because the real ladder is not drawn yet. A cycle is the run time of 20 (one comparator) or 10 (31 comparators) cycles less the time of the same deck's operating point, divided by the cycle count. "8 at once" is the mean of 8 copies started together.

The machine has 8 cores and other work ran on it during both measurements (load average 0.7 to 2.7), which explains the spread between the two runs below.

.. list-table:: Seconds, sky130A, mismatch on, two runs of the timing script
   :header-rows: 1

   * - Figure
     - Run 1
     - Run 2
   * - ngspice start, models and bias diode, operating point
     - 0.23
     - 0.22
   * - Start with one comparator and its operating point
     - 0.40
     - 0.24
   * - Start with 31 comparators and the operating point
     - 3.88
     - 4.01
   * - One comparator, a cycle, alone
     - 0.017
     - 0.027
   * - One comparator, a cycle, 8 at once
     - 0.024
     - 0.023
   * - 31 comparators, a cycle, alone
     - 1.36
     - 1.21
   * - 31 comparators, a cycle, 8 at once
     - 1.50
     - 1.80
   * - 31 with ladder, a cycle, alone
     - 1.48
     - 2.38
   * - 31 with ladder, a cycle, 8 at once
     - 1.88
     - 2.08

The figures are far below those of that representative deck (13.4 s for the models alone and 4.6 to 4.9 s a cycle), although our block has more devices (1023 transistors and 310 resistors against 687 and 450). We have not re-run that deck, so the reason is not known. Thirty-one separate comparator runs would cost about 0.74 s a cycle, half of what the same comparators cost in one deck. We have not looked into why.

The two comparator benches are cheap. The offset bench takes 7 decisions a sample (40 samples in 7.3 s with ``-j 4``, 22 s of CPU), and the speed bench takes 27 short transients and 6 .ac runs (3 corners in 3.0 s with ``-j 3``). In the offset bench we rewrite the input PWL with ``alter`` between transients, which took 0.59 s a sample against 1.22 s with ``alterparam`` and ``reset``. A single long transient with a PWL written by the script cannot branch on a decision, so it would have to simulate the whole history again for every test.

Estimate for CI
---------------

For the estimate we take the slower of the two runs and of alone and 8 at once: 2.38 s a cycle for a block deck with its ladder, 1.80 s for the mismatch bench (31 comparators, ladder solved at the operating point and driven as sources, as *Eucrest architecture* suggests), and 4 s a start. For ihp-sg13g2 we use the figures of that section until the kit is measured: 3 s a start and 1.2 s a cycle, plus 10% for mismatch and 8 at once. The power bench is taken as 20 cycles, a number the architecture does not fix.

.. list-table:: Core-minutes of bench work a kit
   :header-rows: 1

   * - Bench
     - Runs
     - Cycles a run
     - sky130A
     - ihp-sg13g2
   * - ``trip``
     - 3 corners
     - 160
     - 19.2
     - 10.7
   * - ``mc``
     - 40 samples at 4 corners
     - 10
     - 58.7
     - 43.2
   * - ``speed``
     - 3 corners
     - 160 + 248 (+ 248 at 100 MS/s on ihp-sg13g2)
     - 48.7
     - 43.4
   * - ``power``
     - 3 corners
     - 20
     - 2.6
     - 1.5
   * - comparator benches (preamp, offset, speed_comparator, noise)
     - about 50
     - 1 to 400 of one comparator
     - 1.0
     - 1.0
   * - fault runs (``dnl_tt``, ``missing_codes_tt``)
     - 2 at tt
     - 160
     - 12.8
     - 7.1
   * - Total
     -
     -
     - 143
     - 107

On 8 cores, with ``-j 4`` a configuration and the two fault runs last in parallel, the benches take about 39 minutes for sky130A and 29 for ihp-sg13g2, so the sky130A configuration sets the time. The longest single runs are a speed run (16 minutes on sky130A, 15 on ihp-sg13g2) and a fault run (6.4 minutes). This is within 45 minutes, but it leaves only about 6 minutes for the build, DRC, LVS, extraction and pytest, which we have not timed. The first cut we would make is to let the speed bench take the trip bench's transitions at the same corner instead of repeating the 160-cycle search, which saves 19 core-minutes on sky130A (about 5 minutes of CI) and 11 on ihp-sg13g2. Keeping the ladder out of the mismatch transient matters too, since with the ladder in the transient ``mc`` rises from 59 to 73 core-minutes on sky130A.

On 2 cores the 250 core-minutes take about 125 minutes, well over the 60 allowed. Sharing the speed search (30 core-minutes for both kits), moving the ihp-sg13g2 100 MS/s stretch run out of CI (16) and running the mismatch samples at tt only (76) would still leave about 128 core-minutes, or 64 minutes. A 2-core machine therefore needs the mismatch or speed work moved out of CI, which changes the locked limits and is decided there.

How the figures were made
-------------------------

.. list-table:: Runs
   :header-rows: 1

   * - Figure
     - Command
     - Netlist and corner
   * - Timing decks
     - ``signoff sim CONFIG offset --corner tt --samples 2 --out build/signoff/NAME``, then ``benches/timing/time_decks.sh build/signoff/NAME/spec/offset/tt_sample_1``
     - extracted comparator of the layout above, tt, mismatch seed 1
   * - Offset bench cost
     - ``signoff sim CONFIG offset --corner tt -j 4``
     - extracted, tt, seeds 1 to 40
   * - Speed bench cost
     - ``signoff sim CONFIG speed_comparator --corner tt,ss_hot_low,ff_cold_high --samples 0 -j 3``
     - extracted, no mismatch

``CONFIG`` is a configuration that lists the ``offset`` and ``speed_comparator`` benches. The timing script writes its decks and logs to a new scratch folder (``/tmp/eucrest_timing.*`` unless one is given), prints the device counts and the figures above, and exits non-zero if any ngspice run fails. It takes about 2 minutes on 8 cores.
