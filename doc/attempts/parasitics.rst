Device parasitics
=================

The kit's model cards set the source and drain fringe to zero (``cfs = cfd = 0``), and a device line without ``psej``, ``pdej``, ``asej`` or ``adej`` has no junction capacitance, because the kit expects extraction. Nothing analog is drawn on this kit, so the schematics need an estimate of both, calibrated on the kit's own extracted cells, and the DCO and the count chain must be re-centred on it (R29 to R32 in ``doc/design_review.rst``). Until the DCO reaches 4.0 GHz at ss with the estimate, the estimate stays out of the benches, and the work so far is kept here and in the patches beside this file, each of which applies with ``patch -p1`` to the commit named.

The estimate
------------

Both lvt cards take ``cfs = cfd = 2.1e-10`` F/m, and every device carries ``psej = pdej`` of 9 nm a fin. The kit has one typical extraction, so the estimate is the same at every corner. ``cap_scale`` stays on the passives and ``wire_scale`` on the 0.15 fF net loads, and ``TILECLK_FRINGE_SCALE`` scales the fringe for a margin run (1.6 times, 3.36e-10 F/m). Rings of five kit cells at tt (0.7 V, 25 °C, 0.5 ps step), the kit's ``.cdl`` through the estimate against the kit's extracted ``.sp``, from ``tests/test_parasitics.py`` in the patch:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Ring of five INVx4
     - GHz
     - Against extracted
   * - extracted netlist
     - 22.789
     -
   * - estimate, both terms
     - 22.772
     - -0.075%
   * - fringe only, no junction
     - 23.472
     - +3.0%
   * - junction only, no fringe
     - 39.758
     - +74.5%
   * - neither
     - 41.945
     - +84.1%

At ss the INVx4 ring lies 1.6% fast, INVx2 within 1.4% and INVx8 6.0% fast at tt and ss. The kit's extracted NAND2xp33 runs 11 to 35% slower than the estimate gives (inputs A and B, tt and ss), and within -9 to +6% of it at 1.6 times, which is why the margin run takes that scale. These scratch ring runs (``/tmp`` decks, 27 °C) are not in the project beyond the INVx4 test.

The patch ``parasitics/estimate.patch`` (on 17b9cd8) holds ``bench/parasitics.py``, which writes the estimate's cards, header and cell netlist into each corner's folder, the hook in ``bench/spice.py`` by which every deck is refused that loads no estimate card, loads a kit card, alters ``cfs`` or ``cfd``, or has a device line without its perimeter, the perimeters on every device line of ``spice/``, the clock buffer bench as a command bench so that its deck carries the estimate, the hand-run decks, ``make fringe`` and the three-column margin tables, and ``tests/test_parasitics.py`` (49 tests). With it the unit tests passed (643, on c35fbc4).

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - #
     - What was tried
     - Figure
     - Run
   * - 1
     - The estimate in every deck with the DCO as built.
     - band 0 reaches about 3.45 GHz at ss, against 4.0
     - ``signoff sim signoff/tileclk.toml droop --corner ss`` on 0ed1fe2, schematic (the code search's sweeps)
