Device parasitics
=================

The kit's model cards set the source and drain fringe to zero (``cfs = cfd = 0``), and a device line without ``psej``, ``pdej``, ``asej`` or ``adej`` has no junction capacitance, because the kit expects extraction. Nothing analog is drawn on this kit, so every deck carries an estimate of both, calibrated on the kit's own extracted cells, and the DCO and the count chain are re-centred on it (R29 to R32 in ``doc/design_review.rst``). The estimate, the re-centred ring and the new count chain are in the design. They were first kept as patches beside this record, and those patches were removed when the three landed together (attempt 3).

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

``bench/parasitics.py`` writes the estimate's cards, header and cell netlist into each corner's folder, and ``bench/spice.py`` refuses every deck that loads no estimate card, loads a kit card, alters ``cfs`` or ``cfd``, or has a device line without its perimeter. ``tests/test_parasitics.py`` holds the ring above and the refusals.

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
   * - 2
     - The ring re-centred on the estimate (``spice/dco.sp`` alone): ring inverters narrowed from 688 to 300 fins (900 on the stage that drives node a, under 1569-fin starving pairs), the 300-ohm mirror kept, the fixed 90 fF on b and c removed, the coarse bank on 18.54 fF with its upper two bits weighted up (341.1 and 800.9 fF) for the low end at ff, the fine bank on 2.3 fF with its plates, bleeds, switches and drivers in proportion, and the copies at 0.783, 1.069, 1.8, 3.453 and 9.5 of the bank. The count chain was built on a stand-in DCO at the same time.
     - band 0 at fine 0: 6.58, 4.63, 9.36 GHz; band 63 at fine 255: 1.04, 0.62, 1.80 GHz; overlap 48.7, 19.2, 39.4%; gain spread 13.1, 9.1, 14.4% (tt, ss, ff); not through the other benches
     - ``signoff sim signoff/tileclk.toml dco`` at each corner on a copy of 99836ec, schematic
   * - 3
     - The three together: the fine drivers re-trimmed to one delay (the fine-line skew of attempt 2 was 28.6, 43.6 and 26.0 ps), the late taps rebuilt with 64 devices in the delay line, the tables of the logic bench regenerated, the default Ki re-set to 0x1A from the 4 GHz band's 2.40 MHz a code at tt, and each sweep code started at its own fine levels.
     - every row met on 17b9cd8 met at every corner (``README.md``, Results); ``jitter`` 5.37 ps at ss against 5 and ``fine_carry`` still open
     - the whole run named in ``README.md``, Results, and the bench runs named in ``doc/failures.rst``, What the estimate moved

The first trials of attempt 2 kept the coarse bank binary and scaled it and the bias: with the coarse bank 15 to 20% larger and the fine bank as it was, band 0 reached 5.1 to 5.5 GHz at ss but the least overlap fell to 1.6 to 2.1% at ss, and with the fine bank scaled too the low end at ff stayed near 1.93 to 2.15 GHz until the upper coarse bits were weighted up.

Count chain
-----------

The decode takes the counter from the ``late_c`` sample for j = 0 and 1, so the early counter sample is read from j = 2 on, and the late taps are built from copies of the counted cells so that they follow the corner and the fringe. The first build copied a tap buffer, the prescaler's q1 stage and five counter bits (162 devices in the delay line, against 30 before), and held every window, but the closed loop on transistors evaluates every device at every time point and the count bench at ss took about 1,000 s of ngspice CPU. The late taps now take the ``ta`` copy and the q1 copy, then a stack of three minimum devices and a 4-fin inverter for ``late_p``, and ten stacks of two and a second 4-fin inverter for ``late_c`` (64 devices). Their timing and margins are in ``doc/failures.rst`` (Late taps of too many devices). The count bench's offsets run over j = 3 to j = 1 and the first quarter of j = 2, and a second slice at ss puts the prescaler, counter, sample flops and delay line on the margin cards (``count.glitches_fringe``, row ``count_coherence_fringe``).

.. list-table:: Count bench, ngspice CPU (s) and glitches, schematic (``signoff sim signoff/tileclk.toml count``, two jobs, cores 4 and 5)
   :header-rows: 1
   :widths: 20 30 30 20

   * - Corner
     - 162-device taps
     - 64-device taps, shorter offset runs
     - Glitches
   * - ss, both slices
     - 1008 (378 + 630)
     - 664 (280 + 384)
     - 0, and 0 at 1.6 times
   * - tt
     - 240
     - 175
     - 0
   * - ff
     - 292
     - 198
     - 0
