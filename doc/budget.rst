CI time budget
==============

Every bench run is one single-threaded ngspice process, so the CI time of a kit is the sum over its runs of a start (models, netlist and operating point) plus clock cycles times the seconds a cycle. CI runs the two kits' configurations side by side on 8 cores, sky130A with ``-j 6`` and ihp-sg13g2 with ``-j 2`` (``JOBS_flash5_sky130`` and ``JOBS_flash5_sg13g2`` in the Makefile), and each configuration's fault check runs after its other checks, with one core a fault. The limit is 45 minutes on 8 cores, of the 60 allowed.

The cost of a cycle depends on the device count of the extracted comparator and, on sky130A, mostly on the number of ``res_high_po`` instances, because each one evaluates two voltage-dependent resistors. We therefore timed the extracted comparator itself on both kits, alone and as a block of 31.

Extracted comparator on sky130A
-------------------------------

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

Extracted comparator on ihp-sg13g2
----------------------------------

The ihp-sg13g2 layout timed here has the sizes of commit e471881 (its GDS had MD5 f92739ea8a8698ee7b3ec2f789c864a5) and was extracted by sign-off with capacitance only. It was built from the working tree shortly before those sizes were committed, while the checkout stood at ed490fb. The commits after it up to b65e0a3 change only documents.

.. list-table:: Devices in the extracted ihp-sg13g2 comparator
   :header-rows: 1

   * - Kind
     - Instances
     - Of which dummies
   * - ``sg13_lv_nmos`` and ``sg13_lv_pmos``
     - 38 (28 and 10)
     - 4 (pair dummies)
   * - ``rppd``
     - 10
     - 2

The input pair comes out as four 8 um devices a side and each load as four 15 um strips in series, and there are 157 wiring capacitors.

Measured cost on ihp-sg13g2
---------------------------

The decks are the sky130A ones with this kit's values. The sample is seed 1 at tt (1.2 V, 27 C) with the ``mos_tt_mismatch`` and ``res_typ_mismatch`` model sections that sign-off selects, and ngspice loads the kit's OSDI models as sign-off does. The bias diode is an ``sg13_lv_nmos`` of the tail's size (32 um by 3 um in four fingers) taking 13 uA. The taps are one 12.5 mV LSB apart, from 0.5625 V to 0.9375 V, and the stand-in ladder has the same 32 segments of 12 strips, here ``rppd`` strips 0.5 um wide and 1 um long, because the architecture gives no other strip count for this kit.

The input steps by 20.2 to 26.2 mV about each tap instead of 2.2 to 8.2 mV. With this sample the latch of comparator 1 held one state in every cycle at 2.2 mV, while at 20 mV a single comparator decided both ways at 0.5625, 0.75 and 0.9375 V.

.. list-table:: Seconds, ihp-sg13g2, mismatch on, two runs of the timing script
   :header-rows: 1

   * - Figure
     - Run 1
     - Run 2
   * - ngspice start, models and bias diode, operating point
     - 0.16
     - 0.15
   * - Start with one comparator and its operating point
     - 0.25
     - 0.26
   * - Start with 31 comparators and the operating point
     - 9.48
     - 9.04
   * - Start with 31 comparators, the ladder and the operating point
     - 9.87
     - 10.37
   * - One comparator, a cycle, alone
     - 0.049
     - 0.047
   * - One comparator, a cycle, 8 at once
     - 0.047
     - 0.048
   * - 31 comparators, a cycle, alone
     - 6.60
     - 6.98
   * - 31 comparators, a cycle, 8 at once
     - 10.02
     - 7.20
   * - 31 with ladder, a cycle, alone
     - 7.16
     - 6.80
   * - 31 with ladder, a cycle, 8 at once
     - 7.14
     - 8.97

The load average was 0.9 when run 1 started and 5.9 when run 2 started right after it, and about 7 at the end of both, since each run ends with 8 decks at once. This is why the 31-comparator figures taken 8 at once spread from 7.1 to 10.0 s.

The models alone start in 0.15 s, as the section "Measured cost" of *Eucrest architecture* has it, but a block deck costs far more than its 1.2 s a cycle and 2 to 3 s a start. One comparator costs 0.047 to 0.049 s a cycle, so 31 separate runs would cost about 1.5 s a cycle, a fifth of the same comparators in one deck. Both decks take about 79 time points a cycle (1571 in 20 cycles and 796 in 10), so the extra cost lies in each time point and not in the step control. With ``.option klu`` added, the run 1 deck of 31 comparators took 4.8 s for its operating point and 2.2 s a cycle (once, alone, right after run 2). The architecture saw no gain from KLU on its representative deck. We have not compared the decisions of the two solvers, so no bench uses KLU yet.

Estimate for CI
---------------

For the estimate we take, for each kit, the slower of the two runs and of alone and 8 at once. On sky130A that is 2.38 s a cycle for a block deck with its ladder, 1.80 s for the mismatch bench (31 comparators, ladder solved at the operating point and driven as sources, as *Eucrest architecture* suggests), and 4 s a start. On ihp-sg13g2 it is 8.97 s, 10.0 s and 10.4 s. The mismatch figure comes out above every ladder figure only because of the load spread, and we keep it. These measured ihp-sg13g2 figures replace the plan's 1.2 s a cycle and 3 s a start, plus 10% for mismatch and 8 at once, that the previous estimate used. The ihp-sg13g2 comparator benches have not been timed, so we scale the 1.0 core-minutes of sky130A by the one-comparator cycle (0.049 s against 0.027 s). The power bench is taken as 20 cycles, a number the architecture does not fix.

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
     - 72.3
   * - ``mc``
     - 40 samples at 4 corners
     - 10
     - 58.7
     - 294.8
   * - ``speed``
     - 3 corners
     - 160 + 248 (+ 248 at 100 MS/s on ihp-sg13g2)
     - 48.7
     - 294.7
   * - ``power``
     - 3 corners
     - 20
     - 2.6
     - 9.5
   * - comparator benches (preamp, offset, speed_comparator, noise)
     - about 50
     - 1 to 400 of one comparator
     - 1.0
     - 1.8
   * - fault runs (``dnl_tt``, ``missing_codes_tt``)
     - 2 at tt
     - 160
     - 12.8
     - 48.2
   * - Total
     -
     -
     - 143
     - 721

On 8 cores, with ``-j 4`` a configuration and the two fault runs last in parallel, the benches take about 39 minutes for sky130A and 192 for ihp-sg13g2. With the plan's figures ihp-sg13g2 came to 107 core-minutes and 29 minutes, and sky130A set the time. Now ihp-sg13g2 sets it, well over the 45-minute limit and over the 120 minutes that CI allows a run. Its longest single runs are a speed run (98 minutes, which is over the 30 minutes sign-off allows a run unless the bench raises ``minutes``) and a fault run (24 minutes). On sky130A they stay at 16 and 6.4 minutes.

The first cut we would make is to let the speed bench take the trip bench's transitions at the same corner instead of repeating the 160-cycle search, which saves 19 core-minutes on sky130A (about 5 minutes of CI) and 72 on ihp-sg13g2. Keeping the ladder out of the mismatch transient matters too, since with the ladder in the transient ``mc`` rises from 59 to 73 core-minutes on sky130A. On ihp-sg13g2 even this cut, moving the 100 MS/s stretch run out of CI (111 core-minutes) and running the mismatch samples at tt only (221) would leave 317 core-minutes, or about 91 minutes on 8 cores. The solver is therefore the first thing to settle on this kit. If the KLU figures above (2.2 s a cycle and 4.8 s a start) held for every ihp-sg13g2 bench, the kit would need about 176 core-minutes and 47 minutes of CI without any cut.

On 2 cores the 864 core-minutes of both kits take about 430 minutes, well over the 60 allowed, and the cuts above on both kits would still leave 397 core-minutes, or about 200 minutes. A 2-core machine therefore needs the mismatch or speed work moved out of CI, which changes the locked limits and is decided there.

Extracted flash5 block on sky130A
---------------------------------

The block is now drawn, so we timed the netlist that sign-off extracts from it, with ``benches/timing/flash5_tran.sh``, which runs outside CI. The deck holds the block at tt with 1.28 V and 0.80 V on the ladder, 15 uA into ``ibias``, a 50 MS/s clock and ``vin`` stepping 1 ns after each rising edge between 0.81 V and 1.27 V, so every comparator decides both ways every cycle. It runs the operating point alone (the start) and then 10 cycles with ``.tran 50p 200n 0 500p``, one thread each. The seconds a cycle are the difference over 10.

.. list-table:: Instances in the extracted block, from ``signoff run signoff/flash5_sky130.toml`` at commit 8786721
   :header-rows: 1

   * - Kind
     - RC netlist (``parasitics = "rc"``, as configured)
     - C netlist (the default, ``signoff extract`` in a private configuration)
   * - ``nfet_01v8`` and ``pfet_01v8``
     - 1086
     - 1086
   * - ``res_high_po_0p35``
     - 698 (388 ladder strips, 310 preamp load strips)
     - 698
   * - wiring resistors
     - 136172 (123541 on ``vss``, 4377 on ``vdd``, 824 on the buffered clock)
     - 0
   * - capacitors
     - 16371 (4754 fF of wiring)
     - 4364

The extraction keeps every strip as its own instance. Each ladder segment comes out as 12 strips in parallel and the four dummies stay, so the ladder alone gives 388 resistor instances, against the 450 of the plan's whole representative deck.

.. list-table:: Seconds at tt, one thread
   :header-rows: 1

   * - Figure
     - RC netlist
     - C netlist
     - Plan, representative deck
   * - start (models, netlist, operating point)
     - 987
     - 9.1
     - 17 to 20
   * - one 50 MS/s cycle
     - 861 to 921
     - 5.7
     - 4.6 to 4.9

**The RC netlist of the block cannot be simulated in CI.** Its operating point took 16.5 minutes, and a cycle about 15 minutes, so the 10-cycle run would have taken about 2.7 hours. We stopped it after 62 ns, 67 minutes into the transient run. The cycle figures come from the transient's progress, read every 20 s: 41 ns to 61 ns took 861 s and 22.8 ns to 42.8 ns took 921 s. The C netlist ran all 10 cycles with every sampled decision right (``d1`` and ``d31`` high after a step to 1.27 V, ``d16`` low after a step to 0.81 V). Other single-thread ngspice jobs ran on the machine during both runs.

The C netlist costs about what the plan measured, so the estimate above still holds for it. The RC netlist is about 150 times slower a cycle, and a trip run of 160 cycles would take about 40 hours a corner. Nine tenths of its wiring resistors sit on ``vss``, where they matter least to the figures, so the ``vss`` network of the layout is where we would look first. The first-metal joints between the comparators' rails are not the cause: a build without them (not committed) extracted to 119059 wiring resistors, 107279 of them on ``vss``. The parts extracted alone with ``rc`` in a private configuration have 1026 on ``vss`` a comparator, 9783 in the ladder, 235 in the mirror and 258 in the clock buffer, about 42000 in all, so the block has more than twice the sum of its parts. In the comparator's own ``rc`` netlist (a private configuration at commit 2663558), 705 of the 1026 ``vss`` resistors are above 10 kOhm and 55 above 1 GOhm, and most of them end on transistor body terminals. Both come from the way the netlist is reduced, not from the substrate (section "What the cost of the RC netlist is made of").

The RC netlist with KLU
-----------------------

The figures above use ngspice's default solver, Sparse 1.3. With ``.option klu`` the same kind of netlist runs about twenty times faster, and the trip bench asks for it. In the extraction of commit 5571d18 (the ``cells.spice`` of a trip run), 123,541 resistors join the 3996 pieces of ``vss``, 44,697 resistors are above 10 MOhm and the largest is 1.0e15 Ohm, so the matrix holds one dense mesh on the ground net.

.. list-table:: Cost of the RC-extracted block at tt, one ngspice thread
   :header-rows: 1

   * - Run
     - Figure
   * - Operating point, Sparse 1.3
     - not finished after 19 minutes, when the run was stopped
   * - Operating point, KLU
     - 43 s, 391 iterations, 33.7 s of it in LU factoring
   * - Transient of 3 cycles, KLU, ``.tran 50p 61n 0 500p``
     - 253 accepted and 9 rejected time points, 123 s (41 s a cycle), 100 s of it in LU factoring
   * - The trip run at tt (``benches/trip.sp``, KLU)
     - 159 cycles in 122 minutes with the extraction and operating point, about 44 s a cycle

Each Newton iteration factors the whole matrix again, which takes about 86 ms with KLU, and a cycle needs about 390 of them. The first three rows used the extraction of commit d12c4b8, before the clock buffer joined the block, and the last the extraction of commit 5571d18. The load average of the machine was 3.5 to 7 during all of them, since other work ran beside.

A full trip run of 159 cycles thus takes about two hours a corner. The three binding corners and the two fault runs come to about 10 core-hours, against 6 core-hours for the whole of CI (45 minutes on 8 cores), and every single run is longer than those 45 minutes. Fewer bisection rounds do not close the gap. The staircase alone is 34 cycles, or about 30 minutes a run with the operating point, and leaves brackets 1 LSB wide. Two rounds (97 cycles, brackets of 1/4 LSB) took 68 minutes at ss_hot_low.

What the cost of the RC netlist is made of
------------------------------------------

The netlist that the benches get is not Magic's resistance extraction as Magic writes it. In the clean-clone CI run at commit 8495dba, Magic's own netlist of ``flash5`` (``cells/flash5/rc/flat.spice`` of the run) joins 57,047 pieces of ``vss`` by 90,589 resistors as a sparse mesh: most pieces have three neighbours, and only 5 of the resistors are above 1 kOhm. The netlist in ``netlists/flash5.spice`` keeps the 2,092 device terminals on ``vss`` and 1,903 of the other pieces, and joins them by 123,541 resistors, 63,262 of them above 1 MOhm. The resistor names and the device terminals of the two files match, so the other 53,051 pieces were eliminated and their resistors folded into meshes between the pieces that stay. The values above 10 kOhm noted for the comparator are products of that elimination, not wiring or substrate.

To see where the time goes, we ran the same 2-cycle transient on variants of that netlist, each with ``.option klu``, ``.tran 50p 40n 0 500p``, the tt header of the run, one thread, and ``vin`` stepping from 0.81 V to 1.27 V and back 1 ns after the edges. Every variant took 197 to 205 accepted time points and 855 to 899 Newton iterations, so the differences lie in the matrix. The load average was 2 to 5.

.. list-table:: 2 cycles of the RC-extracted block at tt, from the CI run at commit 8495dba
   :header-rows: 1

   * - Netlist
     - Equations
     - Transient (s)
     - LU factoring (s)
   * - ``netlists/flash5.spice``, as the benches get it
     - 16,637
     - 84.3
     - 66.0
   * - Magic's own ``flat.spice``, its port nets driven by the same sources
     - 96,809
     - 51.7
     - 28.5
   * - ``netlists/flash5.spice`` with every piece of ``vss`` joined into one node
     - 12,642
     - 19.4
     - 11.0
   * - the same with ``vdd`` joined too
     - 11,789
     - 15.7
     - 8.5
   * - the C netlist (``signoff extract`` without the ``[[cell]]`` entry)
     - 6,735
     - 2.50
     - 0.45

Joining the ``vss`` pieces of one band of the block only, the transient took 55.9 s for the ladder (below 16 um), 73.6 s for the band from 16 to 40 um, 70.2 s for the preamps (40 to 81.5 um) and 46.6 s for the latches (above 81.5 um), so the cost is spread over the whole ground net and no single structure carries it.

We tried two layout changes that thin the ground mesh, in scratch builds that are not committed, with the tap bars of every cell drawn as before but with fewer cuts. They ran while six trip runs shared the machine (load about 7), where the netlist as built took 93.7 s.

.. list-table:: Layout attempts on the ground mesh, 2 cycles at tt, load about 7
   :header-rows: 1

   * - Attempt
     - Wiring resistors on ``vss``
     - Transient (s)
   * - as built (commit 8495dba)
     - 123,541
     - 93.7
   * - mcons of every tap bar at a 3 um pitch instead of 0.36 um
     - 100,881
     - 94.4
   * - the same, and licons at a 1.5 um pitch instead of 0.34 um
     - 37,129
     - 71.4

The second attempt saves a quarter of the time, at the price of a tap resistance about four times higher along every ring and rail, and we did not keep it. No thinning of the ground mesh can close the gap: with ``vss`` at no cost at all a cycle takes about 9.7 s, so a trip run of 159 cycles takes about 26 minutes alone. A CI run has two trip runs in series, one in the main run and one in the fault runs that follow it, which is about 52 minutes before any load, against 45. The C netlist, at about 1.25 s a cycle with KLU, gives a full trip run of 4 to 8 minutes (*Static results of flash5*, section "The same bench on the capacitance-only extraction"), so the three corners in the main run and the two fault runs after it would add about 16 minutes to CI. The locked limits ask for the rows after RC extraction, so that choice is not the project's; the RC netlist would have to come close to the C netlist's cost instead.

We therefore keep the trip bench out of ``signoff/flash5_sky130.toml``. Its rows stay in ``signoff/pending`` with the figures of the runs made outside CI (see *Static results of flash5*), and the two block faults stay listed as not built, with their patches in ``tests/faults/``. The mesh on ``vss`` sets the cost, and we have found no change to the bench that keeps the search and fits the budget.

Our own RC extraction
---------------------

Since commit a933089 the block is signed off on our own reduction of Magic's network (*RC extraction of flash5*), which keeps every terminal voltage within 0.1 mV of signoff's RC netlist at the tt operating point. We timed a 50 MS/s cycle of it beside the C netlist and signoff's RC netlist with ``benches/timing/rc_cycle.sh``: one ngspice thread each, all started together, KLU, the tt models, and ``vin`` stepping across the range 1 ns after each rising edge for 2.5 cycles. The figure is ngspice's own transient analysis time over 2.5, because the start (mostly the parsing of the model library) moved by 15 s between runs of one deck.

.. list-table:: Seconds a 50 MS/s cycle at tt, one thread, side by side
   :header-rows: 1

   * - Netlist
     - Nodes
     - Wiring resistors
     - Run 1 (load 1.1)
     - Run 2 (load 3.5)
   * - C netlist (``signoff extract`` without ``parasitics``)
     - 600
     - 0
     - 1.18
     - 2.20
   * - ours (run 2's netlist; run 1's had 14,331 resistors)
     - 5,344
     - 14,323
     - 6.12 (5.2 times the C netlist)
     - 5.67 (2.6 times)
   * - signoff's RC netlist
     - 10,502
     - 136,172
     - 46.1
     - 48.4

Run 1 timed the netlist of the reduction settings that were then committed in a933089, reduced from the working tree just before. Run 2 timed the netlists of commit 24132c3 (from the clone of ``EXTRACTION=own benches/trip_rc.sh tt``) while two trip runs shared the machine. The decisions read at the end of each run (``d1``, ``d16`` and ``d31``) were the same on all three netlists. Our netlist is 8 times faster than signoff's RC netlist, but 2.6 to 5.2 times the C netlist against the target of 2. Three more runs of our netlist and the C netlist of run 2 alone, one after another at a load of about 3.4, gave 5.21, 5.21 and 5.02 s against 1.70, 1.45 and 1.33 s (3.1, 3.6 and 3.8 times). The C netlist's cycle moved by a factor of 1.9 with the load while ours moved by 20 %, so the ratio is not a stable figure, which is why ``make rc`` gates on the counts instead (review finding R22).

Most of the cost is the factoring of the matrix: 3.2 to 3.3 s of our 5.7 to 6.1 s a cycle against 0.2 to 0.35 s for the C netlist, with the same number of time points and Newton iterations. ``vss`` holds two thirds of our resistors. With ``vss`` joined into one node, which the DC check does not allow, a cycle cost 1.7 to 2.2 times the C netlist (the last two rows of the list below), so the ground mesh that the 0.1 mV bound keeps is what stands between us and the target. The attempts are in ``misses:flash5_rc_cost`` and in the list below. Each is a netlist reduced by a scratch form of ``eucrest/rcx/reduce.py`` in the working tree before commit a933089 (or, for the pruning row, of commit ec243c3's parent with the pruning added) from the extraction in the working tree's build, timed by ``benches/timing/rc_cycle.sh`` beside the C netlist, with the DC check passing unless said.

The first two rows, the second figure of the row before last and the last row were timed by an earlier form of the script, which took the start off the whole run instead of reading ngspice's analysis time, so they carry the start's spread.

.. list-table:: Attempts at the reduction, seconds a cycle over the C netlist's in the same run
   :header-rows: 1

   * - Attempt
     - Resistors
     - Capacitors
     - Ratio
   * - merges bounded by the summed drop along the cluster, 10 uV; every coupling capacitor spread over the nodes of the smaller net, each part to the nearest node of the other; capacitance to the substrate to the nearest ``vss`` node
     - 24,043
     - 29,787
     - 8.2
   * - the same with every capacitor between the nets' own nodes (not kept, it loses where the coupling lies)
     - 24,043
     - 5,764
     - 3.7
   * - merges bounded by the voltage spread in the cluster, smallest drop first, 20 uV, eliminations up to 16 neighbours on ``vss`` and ``vdd`` and 8 elsewhere, substrate capacitance to the ``vss`` node, every coupling whole
     - 16,416
     - 8,871
     - 3.4 and 5.0 in two runs
   * - as committed: the same with 8 neighbours everywhere and couplings of 5 fF and more spread
     - 14,323
     - 9,231
     - 2.6 and 5.2 in two runs
   * - as committed, then conductances under 1 % of either node's total dropped on ``vss`` and ``vdd`` (``vss`` from 9,310 to 5,728 resistors, its DC error still 38 uV; 3 % took it to 248 uV)
     - 10,686
     - 9,231
     - 3.5, against 3.6 for the committed form in the same run
   * - eliminations up to 16 neighbours everywhere and couplings of 1 fF and more spread
     - 19,375
     - 12,740
     - 4.2
   * - ``vss`` joined into one node (not allowed, for comparison)
     - 4,331
     - 9,141
     - 1.7 and 2.2 in two runs
   * - ``vss`` and ``vdd`` joined (not allowed, for comparison)
     - 3,620
     - 8,592
     - 2.0

More eliminations on ``vss`` (up to 32 or 64 neighbours) kept fewer nodes but more resistors and cost the same. Moving the bodies and the dummies' terminals to their nearest node left ``vss`` at about the same size, because the inner nodes of the mesh and the share of 1.25 uV, not the terminals, keep its nodes.

What the benches will cost on it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We take 6 s a cycle and 36 s a start for a run of the block (run 1, the slower), and for the mismatch bench the 1.80 s a cycle and 4 s a start of the section "Estimate for CI", since it simulates the 31 reduced comparators with the ladder driven as sources and our comparator netlist has 89 resistors. The speed bench stops its search at 1/8 LSB, so a run is 127 + 248 = 375 cycles.

.. list-table:: Core-minutes of the sky130A block work on our netlist
   :header-rows: 1

   * - Bench
     - Runs
     - Cycles a run
     - Core-minutes
     - Longest run (minutes)
   * - ``trip``
     - 3 corners
     - 160
     - 49.8
     - 16.6
   * - ``speed``
     - 3 corners
     - 375
     - 114.3
     - 38.1
   * - ``power``
     - 3 corners
     - 20
     - 7.8
     - 2.6
   * - ``mc``
     - 40 samples at 4 corners
     - 10
     - 58.7
     - 0.4
   * - comparator benches
     - about 50
     - 1 to 400 of one comparator
     - 1.0
     - 0.2
   * - fault runs (``dnl_tt``, ``missing_codes_tt``)
     - 2 at tt
     - 160
     - 33.2
     - 16.6
   * - Total
     -
     -
     - 264.8
     -

On 8 cores, with ``-j 4`` for each configuration, the main run of sky130A takes about 231 / 4 = 58 minutes and the two fault runs about 17 minutes after it, so sky130A alone needs about 75 minutes, against 45. The ihp-sg13g2 configuration (``-j 4``) runs only its comparator benches now, about 2.5 minutes. On 2 cores, with ``-j 1`` for each configuration, sky130A takes about 231 minutes and its fault runs 17 more. The speed run exceeds signoff's 30 minutes a run, so its bench must set ``minutes``. The one trip run made on our netlist so far (``EXTRACTION=own benches/trip_rc.sh tt`` at commit 24132c3, 159 cycles, beside a trip run on signoff's RC netlist and a CI run) took 20.7 minutes from the start of ``signoff sim`` to its end, about 7.5 s a cycle with the start. The trip bench alone (the next step, with its three corners and two fault runs) costs 83 core-minutes: its three corners run side by side in about 17 minutes, and the fault runs take 17 more. At the target of twice the C netlist (about 2.4 s a cycle with run 1's C figure) the total would fall to about 146 core-minutes.

CI with the trip bench
----------------------

From commit 3e99fbb the trip bench runs in CI at tt, ss_hot_low and ff_cold_high on our RC extraction, and the faults ``ladder_half_width_dnl`` and ``comparator_input_short`` each run it once more at tt on the patched block, after a build that repeats ``make build`` and ``make rc-only`` for ``flash5``. signoff starts the fault check only when every other check of the configuration has ended, so the sky130A run is two trip runs long, one after the other. The figures below are from ``.ci/run`` on a clean clone of commit 3e99fbb, with an empty HOME and a ``python3`` without the project's packages first on PATH, on 8 cores with nothing else running.

.. list-table:: Stages of .ci/run at commit 3e99fbb, 8 cores
   :header-rows: 1

   * - Stage
     - Wall time
     - Core-minutes
     - On 2 cores, sky130A ``-j 2`` and ihp-sg13g2 ``-j 1`` (estimate)
   * - apt and the venv
     - 17 s
     - 0.3
     - 17 s
   * - ``make test``
     - 56 s
     - 0.9
     - 56 s
   * - estimator and paper checks, build
     - 2 s
     - 0.0
     - 2 s
   * - ``make rc-only`` (Magic and ``signoff extract`` side by side)
     - 134 s
     - 3.0
     - 134 s
   * - ``make structure``
     - 8 s
     - 0.1
     - 8 s
   * - sky130A: drc, lvs and pex
     - 25 s
     - 1.5
     - 45 s
   * - sky130A: spec (three trip runs of 14.9, 16.6 and 17.5 minutes, and the comparator, clock buffer and ladder benches)
     - 17.8 min
     - 52
     - 33 min
   * - sky130A: faults (two builds of 1.9 minutes, trip runs of 15.4 and 9.5 minutes, and three short faults)
     - 17.6 min
     - 31
     - 18 min
   * - ihp-sg13g2: the whole run, beside sky130A
     - 3.2 min
     - 6.4
     - 6.4 min, within the sky130A spec
   * - Total
     - 39.0 min
     - 95
     - about 56 min

The total is within the 45 minutes in this run, with 6 minutes to spare. A second ``.ci/run`` of the same kind at commit 7fe4ad1, whose design, benches and configuration are those of 3e99fbb, took 44.3 minutes (``make check`` 2643 s): its trip runs took 17.0, 18.0 and 19.5 minutes, its fault builds 1.9 minutes and the faults' trip runs 18.7 and 11.3 minutes, each 10 to 20 % longer than in the first run, with the same figures and the same catches. A third run at commit 1c7e343, again with the same design, benches and configuration, took 47.1 minutes (``make check`` 2811 s), past the 45: its trip runs took 16.6, 17.8 and 19.5 minutes, its fault builds 2.5 minutes, and the ladder fault's trip run 21.1 minutes, against 15.4 in the first run. Two more runs at commit 197fcaa, whose design, benches and configuration are again those of 3e99fbb, took 50.1 minutes (a clean clone with a bare ``python3``, ``make check`` 2990 s) and 52.8 minutes (the CI run of the landing, 3168 s in all). With the preamp's tail in its pair rows, a clean-clone run at commit 11bcb94 took 46.0 minutes (``make check`` 2740 s, ``signoff run`` of sky130A 2559 s with its fault check 1248 s), again past the 45. From commit 6c3f5aa ``make check`` also runs the kit's KLayout LVS deck on the ten ihp-sg13g2 cells (``make klvs``, 10 s, four cells at a time), and a clean-clone run there took 45.3 minutes (``make check`` 2703 s, ``signoff run`` of sky130A 2480 s with its fault check 1242 s, ihp-sg13g2 229 s). A second clean-clone run at commit 6cb2f4a, the same design and benches, took 45.0 minutes (``make check`` 2685 s, ``signoff run`` of sky130A 2452 s with its fault check 1262 s, ihp-sg13g2 233 s). A third at commit f5685d3 took 48.5 minutes (``make check`` 2895 s, ``signoff run`` of sky130A 2641 s, ihp-sg13g2 257 s). A clean-clone run at commit 17c8c1b, which adds the comparator study's tests (``make test`` 96 s against 84 s at f5685d3), took 43.5 minutes (``make check`` 2591 s, ``signoff run`` of sky130A 2330 s, ihp-sg13g2 256 s), and failed only its tests, because a saved log of the kickback tests had not been committed. A clean-clone run at commit aea0bdd, with that log committed, took 51.9 minutes (``make check`` 3088 s, ``make test`` 117 s, ``signoff run`` of sky130A 2761 s, ihp-sg13g2 265 s). A clean-clone run at commit d95c548, whose design and benches are those of aea0bdd, took 86.8 minutes and failed: on that host ``benches/timing/rc_cycle.sh`` gave 12.5 s a cycle for our netlist alone against 5.67 s in the section "Our own RC extraction", ``make test`` took 193 s, and the trip runs took 16 s a cycle, so ss_hot_low finished in 30 minutes while tt and ff_cold_high passed the bench's 40-minute time-out at 146 of 159 cycles. The trip bench's time-out is 90 minutes since, twice the about 43 minutes those runs needed. The spread between runs of one deck on this machine is larger than the margin, so the 45 minutes are not held, and the row ``misses:ci_time`` lists it. The two trip runs in series are the cause, because signoff starts the fault check only after the other checks. Running ``make test`` beside the build and the extraction would save about a minute; a cheaper cycle (``misses:flash5_rc_cost``) is what would bring the run back within 45 minutes with room. The trip runs took 5.6 to 6.6 s a cycle with their start, close to the 6 s that the section above assumed. The faults' trip runs are shorter than the clean ones where the fault leaves comparators without a transition: the input short ended after 95 cycles. The estimate on 2 cores is worked from the core-minutes, not run. With ``-j 2`` the sky130A spec runs two trip runs side by side and the third after them (16.6 and 17.5 minutes, then 14.9), about 33 minutes with the ihp-sg13g2 run and the comparator benches sharing the cores at the start, and the fault check keeps its 18 minutes, because its two trip runs again run side by side. With ``-j 1`` for each configuration the sky130A spec alone would take 52 minutes and its faults about 30, one after another.

The mismatch, speed and power benches of the section above would add about 181 core-minutes to sky130A at 6 s a cycle, and the speed bench's runs of about 38 minutes a corner would set the wall time, so they need either a cheaper cycle (``misses:flash5_rc_cost``) or runs split by corner and comparator before they join CI within 45 minutes.

How the figures were made
-------------------------

.. list-table:: Runs
   :header-rows: 1

   * - Figure
     - Command
     - Netlist and corner
   * - Timing decks, sky130A
     - ``signoff sim CONFIG offset --corner tt --samples 2 --out build/signoff/NAME``, then ``benches/timing/time_decks.sh build/signoff/NAME/spec/offset/tt_sample_1``
     - extracted sky130A comparator of the layout above, tt, mismatch seed 1
   * - Timing decks, ihp-sg13g2
     - ``signoff sim signoff/dev_timing.toml hold --corner tt --samples 2``, then ``benches/timing/time_decks.sh RUN /tmp/timing/run1`` and again with ``/tmp/timing/run2``, where ``RUN`` is a copy of ``build/signoff/dev_timing.sim.hold/spec/hold/tt_sample_1``
     - extracted ihp-sg13g2 comparator with the sizes of e471881, tt, mismatch seed 1
   * - KLU check, ihp-sg13g2
     - ``ngspice -b`` on the run 1 decks of 31 comparators (operating point and transient) with ``.option klu`` added
     - as above
   * - Offset bench cost
     - ``signoff sim CONFIG offset --corner tt -j 4``
     - extracted, tt, seeds 1 to 40
   * - Speed bench cost
     - ``signoff sim CONFIG speed_comparator --corner tt,ss_hot_low,ff_cold_high --samples 0 -j 3``
     - extracted, no mismatch
   * - Block operating point and 3 cycles, Sparse 1.3 and KLU
     - ``ngspice -b`` on scratch decks of the header of a sign-off run, ``build/extracted/flash5.spice`` from ``signoff extract signoff/dev_trip.toml flash5``, and either the trip bench with 12 cycles or a fixed three-level input with ``rusage all`` after the operating point and the transient
     - RC-extracted ``flash5`` of commit d12c4b8, tt
   * - Trip runs at tt and ss_hot_low
     - ``signoff sim signoff/dev_trip.toml trip --corner tt`` (and ``ss_hot_low`` with two rounds), as *Static results of flash5* gives them
     - RC-extracted ``flash5`` of commit 5571d18
   * - 2-cycle variants of the RC netlist
     - ``ngspice -b`` on scratch decks of the tt header of the run, one variant of the netlist, the sources above and ``rusage all`` after the transient; the joined variants rename every piece ``vss__*`` (and ``vdd__*``) of ``netlists/flash5.spice`` to ``vss`` (``vdd``) and drop the resistors that then join a node to itself; the bands use the piece coordinates of Magic's ``flat.res.ext``
     - ``build/signoff/flash5_sky130`` of ``.ci/run`` on a clean clone at commit 8495dba, tt, no mismatch
   * - Layout attempts on the ground mesh
     - the cut pitch changed in ``_contacts_along`` of ``eucrest/stack.py`` in a scratch worktree, ``make build KIT=sky130A``, ``signoff extract`` of ``flash5`` with ``parasitics = "rc"`` in a private configuration, then the 2-cycle deck
     - RC-extracted ``flash5`` of commit 8495dba with the change, tt

.. list-table:: Runs of the block
   :header-rows: 1

   * - Figure
     - Command
     - Netlist and corner
   * - RC netlist
     - ``benches/timing/flash5_tran.sh RUN``, where ``RUN`` is a copy of ``build/signoff/flash5_sky130`` after ``signoff run signoff/flash5_sky130.toml`` at commit 8786721
     - ``netlists/flash5.spice`` of that run, tt, no mismatch
   * - C netlist
     - ``signoff extract`` of ``flash5`` in a private configuration without the ``[[cell]]`` entry, then the script on a folder holding that netlist and the same tt deck
     - ``build/extracted/flash5.spice``, tt, no mismatch

``CONFIG`` is a configuration that lists the ``offset`` and ``speed_comparator`` benches. ``signoff/dev_trip.toml`` was a private configuration that included the locked sky130A limits, listed ``flash5`` alone with ``parasitics = "rc"`` and the ``trip`` bench, and has since been removed. ``signoff/dev_timing.toml`` was a private copy of ``signoff/flash5_sg13g2.toml``, taken before that file listed any bench, with a single bench ``hold`` that holds the comparator 5 mV above 0.75 V behind the bias diode above. It has since been removed. The timing script finds the kit from the model paths in the run's deck and takes the bias diode and ``ibias`` from the same deck, so they follow the tail when the sizes change. It writes its decks and logs to a new scratch folder (``/tmp/eucrest_timing.*`` unless one is given), prints the device counts with their dummies and the figures above, and exits non-zero if any ngspice run fails. It takes about 2 minutes on 8 cores for sky130A and 6.5 minutes for ihp-sg13g2.
