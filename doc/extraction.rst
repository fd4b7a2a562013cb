RC extraction of flash5
=======================

Every binding row of ``flash5`` is judged on the block after RC extraction. signoff's own RC netlist keeps Magic's resistance network exactly as seen from the device terminals, which turns the ground mesh into a dense one (*CI time budget*, section "What the cost of the RC netlist is made of"). We therefore extract ``flash5``, the comparator and the ladder ourselves with ``make rc``, and give signoff the block's netlist through ``extracted`` in its ``[[cell]]`` entry of ``signoff/flash5_sky130.toml``. signoff matches that netlist against the schematic (lvs) and simulates every bench on it (pex).

Flow
----

``make rc`` does four things for each cell, sky130A only for now:

1. ``eucrest.rcx.flatten`` writes a flat copy of the built GDS with the top cell's port labels only. Labels of subcells would give unconnected pieces one name after flattening. The kit's pin shapes are left out, so Magic makes each port at the point of its label instead of over the whole pin. With the pin kept, Magic joined ``vdd`` at one end of its 372 um strap, and the DC check against signoff's netlist, which joins it at the label, differed by 0.8 mV (the reduction of the working tree before commit a933089, merging nothing, on that build).
2. Magic runs ``eucrest/rcx/rc.tcl`` on that copy: ``extract all``, then ``extresist`` with threshold 0 on every net, then ``ext2spice`` with extresist on. It writes ``CELL.ext`` (the first extraction, with every net's capacitance), ``CELL.res.ext`` (the place of every piece) and ``CELL.spice`` (devices, wiring resistors and extresist's capacitance of each piece).
3. ``signoff extract signoff/rc_reference_sky130.toml`` writes signoff's RC netlist of the same build, the reference of the DC check. It runs beside Magic.
4. ``eucrest.rcx.reduce`` solves the operating point, reduces Magic's network into ``build/sky130A/rc/CELL.spice``, and ``eucrest.rcx.check`` checks it.

Operating point
---------------

The reduction is bounded by the current that each device terminal draws at tt. ``eucrest.rcx.operating`` writes the cell with every net shorted to one node and a 0 V source in series with every device terminal, and runs ``.op`` with the kit's ``tt`` models. For ``flash5`` the stimulus is ``vdd`` at 1.8 V, 15 uA into ``ibias``, the ladder between 0.80 and 1.28 V, ``clk`` low and ``vin`` at 1.043 V. The comparator gets the same bias through a diode nfet of the tail's size and 1.043 V and 1.040 V on its inputs. Since the nets are shorted, the currents are those of the C netlist. They are written to ``currents.txt`` beside Magic's files.

Reduction
---------

Each net is reduced on its own. The reference node of a net is its port's node, or else the piece of its first device terminal. Its network is solved with the operating-point currents injected at the terminals, which gives every piece a voltage and every resistor a drop.

Merges come first. The resistors are taken in order of their drop, smallest first, and the two clusters at their ends are joined while both bounds hold:

- DC: the spread of the operating-point voltages within the joined cluster stays under the share, 20 uV to start with.
- Time: the sum of the merged resistances times the cluster's capacitance (extresist's share of each piece) stays under 1 ps. A gate net carries no DC current, so the DC bound alone would merge it whole and lose its wire delay.
- A net with two or more terminal pieces is never merged into one node, so no net becomes ideal.

Inner nodes are then eliminated exactly, fewest neighbours first, while a node has at most 8 neighbours. This is our fill-in rule: one elimination adds at most 28 resistors. An eliminated node's capacitance is moved to its neighbours in proportion to their conductances. Elimination is exact at DC, so only the merges move a terminal's voltage.

Terminals that carry no current of their own are not kept as nodes when they need not be. These are the bodies of transistors and resistors and every terminal of a device whose terminals all lie on one net (the dummies). Such a terminal is moved to the kept node nearest to it in path resistance. A terminal moved more than 40 uV is kept as a node of its own in the next try. A net whose terminals are all bodies (the ladder's substrate) keeps them.

Merged drops add up along a path. So the reduced net is solved again with the same currents, and if any terminal is more than 80 uV from the whole network, the share is halved and the net reduced again, down to no merges at all. On ``flash5`` the supplies end at a share of 1.25 uV (``vss``) and 20 uV (``vdd``) (``make rc-only`` at commit 24132c3, the run of the section "Results").

Capacitance comes from Magic's first extraction, because extresist counts coupling twice. Each net's capacitance to the substrate and each coupling capacitor is spread over the net's kept nodes by their weight (extresist's capacitance of the pieces behind each node). Capacitance to the substrate goes to the substrate net's own node, as in Magic's own netlist. A coupling capacitor under 5 fF goes whole from the heaviest node of the net with fewer nodes to the nearest node of the other. A larger one is spread over the nodes of that net, each part to the nearest node of the other. Capacitors on the same pair of nodes are added.

Each kept node of a net is named after the net as the schematic has it, read from signoff's netlist of the same build device by device (``x7_pre_p``), and its other nodes ``NET__1``, ``NET__2`` and so on. The devices keep Magic's order and names.

Checks
------

``eucrest.rcx.check`` prints one line a net and fails ``make rc`` when a limit is missed:

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
   * - DC error: the operating-point currents injected into each net of our netlist and of signoff's RC netlist, every terminal voltage against the net's port or first terminal
     - 0.1 mV
   * - a net with two or more terminals that has resistors in one netlist and none in the other
     - fails
   * - each net's total capacitance against Magic's first extraction
     - 1 %
   * - nodes, wiring resistors and non-zeros of the nodal matrix (R, C and the terminals of each device)
     - ``specs/extraction.yaml``

The size limits are the counts of the timed run below plus about 5 %. Two Magic runs on the same layout gave 14,330 resistors (``make rc-only`` at commit a933089) and 14,323 (at commit 24132c3), so the counts move slightly from one extraction to the next.

Results
-------

From ``make rc-only`` in the clone that ``EXTRACTION=own benches/trip_rc.sh tt`` made at commit 24132c3:

.. list-table::
   :header-rows: 1

   * - Cell
     - Magic's pieces
     - Magic's resistors
     - Our nodes
     - Our resistors
     - Our capacitors
     - signoff's resistors
     - Largest DC error
   * - ``comparator``
     - 2,061
     - 3,115
     - 105
     - 89
     - 205
     - 1,282
     - 42.4 uV (``vss``)
   * - ``ladder``
     - 24,796
     - 38,123
     - 1,253
     - 1,801
     - 926
     - 11,876
     - 60.9 uV (``tap17``)
   * - ``flash5``
     - 91,372
     - 138,821
     - 6,042
     - 14,323
     - 9,231
     - 136,172
     - 77.8 uV (``tap12``)

Every net's capacitance agrees with the first extraction to 0.001 %. In ``flash5``, ``vss`` keeps 9,310 resistors (123,541 in signoff's netlist) with a DC error of 38.1 uV, and ``vdd`` 638 (4,377) with 74.8 uV. ``clk_buf`` keeps 132 resistors and ``vin`` 62. The ladder's ``vss`` touches only resistor bodies, carries no current and keeps a single resistor (9,783 in signoff's netlist).

Cost
----

A 50 MS/s cycle of our ``flash5`` netlist costs 2.6 to 5.2 times one of the C netlist and an eighth of one of signoff's RC netlist. The target was twice the C netlist, and the listed miss ``misses:flash5_rc_cost`` holds the attempts. The runs, the attempts and what the benches will cost on this netlist are in *CI time budget*, section "Our own RC extraction".

Trip bench on both netlists
---------------------------

At commit 24132c3 we ran the whole trip bench at tt on both netlists of the same build, with ``benches/trip_rc.sh tt`` (signoff's RC netlist) and ``EXTRACTION=own benches/trip_rc.sh tt`` (ours), side by side outside CI. Both records are in ``tests/fixtures/trip_24132c3/``, and ``tests/test_trip.py`` compares them.

.. list-table:: Trip bench at tt, commit 24132c3
   :header-rows: 1

   * - Figure
     - signoff's RC netlist
     - ours
   * - ``signoff sim`` (start to end)
     - 110 minutes
     - 21 minutes
   * - missing codes
     - 0
     - 0
   * - largest DNL (bound)
     - 0.129 LSB
     - 0.127 LSB
   * - largest INL, mismatch-free (bound)
     - 0.156 LSB
     - 0.188 LSB
   * - L2 estimator error against the ramp
     - 0.080 LSB
     - 0.076 LSB
   * - alpha-first estimator error against the ramp
     - 0.078 LSB
     - 0.073 LSB

Every bracket is equal on both netlists or one 1/16 LSB step apart, both edges moving together. Eleven brackets are equal (comparators 2, 3, 10, 22, 24 to 29 and 31). The other 20 are one step apart in a pattern: comparators 1 and 4 to 16 (except 10) one step higher on our netlist, and comparators 17 to 21, 23 and 30 one step lower. Since a bracket is 0.94 mV wide, these transitions lie between 0 and 1.9 mV apart, closer to mid-scale on our netlist. The DC check keeps every ladder tap within 78 uV at the operating point, so a difference of that size would come from the taps' recovery after the input moves, where our placement of the coupling capacitance differs from signoff's. We have not looked into it further. The INL bound grows from 0.156 to 0.188 LSB, half a step. In CI at commit 3e99fbb the trip bench on our netlist gave the same brackets at tt as this run but for comparator 23, one step higher, and against the runs on signoff's RC netlist of commit 8495dba, whose layout is the same, every bracket was equal or one step apart at ss_hot_low too; at ff_cold_high comparators 15 and 17 were two steps apart, which stands as the listed miss ``misses:flash5_rc_brackets_ff_cold_high`` (*Static results of flash5*, section "Static figures in CI").
