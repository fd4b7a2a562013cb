Structure check
===============

DRC and LVS pass a guard ring with a gap, a dummy tied to the tail net and a pair whose halves sit side by side, because none of these breaks a rule or changes the netlist. ``eucrest/checks/structure.py`` reads each built cell (``build/KIT/gds/CELL.gds``) with klayout.db and judges these three things. ``make structure`` runs it on every cell of the library for both kits, and ``make check`` runs it after the build.

The check takes its expectation from the schematic (``build/KIT/spice/CELL.spice``), never from the generator. Nets on which a device body sits are the rails. The schematic gives three kinds of matched group:

.. list-table:: Matched groups
   :header-rows: 1

   * - Group
     - Found in the schematic as
   * - pair
     - exactly two devices of one model and size on a shared source net that is not a rail, with different gate nets
   * - mirror
     - a diode-connected device, with every device of its model that shares its gate and source (the outputs)
   * - matched resistors
     - every resistor of one model, width and length that is not a dummy (both ends on rails), when there are two or more

The source must not be a rail, because on the rails every gate of the set-reset latch would pair with its neighbour. A device with every terminal on rails is a dummy and belongs to no group.

Layout nets
-----------

The layout is traced with ``klayout.db.LayoutToNetlist`` on the kit's layers from ``eucrest/kits/``. Nets are named from the labels on metal. A net without a label (a preamp's ``tail``, the latch nodes) is then traced through a device whose other terminals are already known. For example the tail device of the preamp has ``bias`` and ``vss`` labelled, so its third terminal in the layout is ``tail``, and from there the pair's halves follow. A net is bound only when exactly one layout net fits. Where a group still has a net that is neither labelled nor traced, the group is reported as not checkable, which is a failure.

A gate finger belongs to a device when its poly is on the device's gate net and its two diffusion sides are on the device's drain and source. On ihp-sg13g2 the taps and the transistors share the Activ layer, so a tap is Activ with pSD outside NWell or Activ in NWell without pSD.

Rules
-----

.. list-table::
   :header-rows: 1

   * - Check
     - Passes when
   * - ring
     - every ring is one polygon of tap diffusion with exactly one hole, and every device within its outline lies inside the hole. A tap polygon counts as a ring when it has a hole, or when it is not a rectangle and its bounding box holds a device, so a cut ring is still found. A pair or mirror lies wholly inside one ring or wholly outside.
   * - dummies
     - every row that holds a finger of the group (or a strip, for resistors) ends on both sides in a dummy whose gate and both diffusions, or both heads, are on rails (review finding R11). A row is every gate whose box overlaps another's in y, split wherever the next gate along it is more than 2 um away, so the same row of two cells side by side in a block counts as two rows.
   * - centroid
     - the gate-area centroids of the two halves of a pair, or of the mirror's diode devices and each output, lie within one grid step (5 nm on both kits) of each other. Each half must have as many fingers in the layout as the schematic gives it.

A cell without a group has no dummy or centroid check, and a cell without a ring has no ring check. The check prints, for every cell, the groups it found, the nets it traced and each result, so nothing passes unseen. It exits with status 1 on any failure that no row lists, a missing or unreadable GDS or schematic and a cell that is not in its file included, and with status 2 on an unknown kit or an unreadable pending row.

A failure that is known and open is listed in ``signoff/pending`` as ``misses:structure:KIT:CELL:CHECK:SUBJECT`` with its reason and figure. The subject is the first device of the group (``latch_M1`` for the comparator's latch pair) or ``ring_X_Y`` with the ring's lower left corner in nm, so a row covers one group and never a second failure of the same kind in the same cell. In a block the subject carries the instance (``16/latch_M1``), and the subject ``*/latch_M1`` covers that group in every instance and nothing else. The check prints a listed failure as a listed miss and passes. It fails when a listed row no longer fails, or names a cell that the library does not build, so the row is removed once the cell is mended.

The fault ``guard_ring_cut`` of both configurations (``tests/faults/guard_ring_cut.patch``) draws the diffpair's ring without the left side of its tap, rebuilds that kit and runs ``make structure`` on it, which must fail with "is open: its tap has no hole". An open ring breaks no rule of either deck and LVS reads the tap as a wire (review finding R9), so this check is the one that sees it.

Results
-------

``make structure`` on main at b0bcce3, both kits:

.. list-table::
   :header-rows: 1

   * - Cell
     - Groups
     - ring
     - dummies
     - centroid
   * - ``tapstrip``, ``wellstrip``
     - none
     - no ring
     - none
     - none
   * - ``guardring``
     - none
     - closed, holds its 2 gates
     - none
     - none
   * - ``diffpair``
     - pair M1/M2
     - closed, holds every device
     - 2 rows, pass
     - 0.0 nm
   * - ``preamp``
     - pair M1/M2, load strips R2 to R9
     - closed around tail and pair; the loads are outside
     - pair and load row pass
     - 0.0 nm
   * - ``latch``
     - pair M1/M2 (the StrongARM inputs)
     - no ring
     - fails: the row ends in M3 and M4
     - fails: 3680 nm on sky130A, 3800 nm on ihp-sg13g2
   * - ``comparator``
     - both pairs and the load strips
     - closed around the preamp's tail and pair
     - preamp passes, latch fails as above
     - preamp 0.0 nm, latch as above
   * - ``mirror``
     - mirror M0 with outputs M1 and M2
     - closed, holds every device
     - pass
     - 0.0 nm
   * - ``ladder``
     - matched resistors R3 to R386 (the 384 unit strips)
     - no ring
     - one row, ends in dummy strips on ``vss``
     - none (resistors)

The latch's input pair is drawn mirror-symmetric about its tail (M3, M1, MT, M2, M4 in one row), not in common centroid, and has no dummies. The 3680 nm follows from the row on sky130A: M1's island is 1850 nm long (two 780 nm pitches and 145 nm at each end), the tail's 1290 nm, and two diffusion spaces of 270 nm separate the three islands, so the centres of M1 and M2 are 1850 + 270 + 1290 + 270 = 3680 nm apart. The same sum on ihp-sg13g2 is 2060 + 210 + 1320 + 210 = 3800 nm. The latch's offset is divided by the preamp gain, so the miss is listed and not mended here.

Limits of the check
-------------------

A ring whose sides are all taken out leaves two straight bars, which look like tap bars, and the schematic does not say where a ring belongs, so no failure is reported. Resistor groups are checked for dummies but not for a common centroid. Two rows at one height that are less than 2 um apart are judged as one. A block is read with its instances flattened, and its fifth metal and via4 join nets as the lower layers do.
