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

Count chain
-----------

``parasitics/count.patch`` (on 99836ec, the first two commits of the estimate) takes the counter from the ``late_c`` sample for j = 0 and 1 in ``model/decode.py`` and ``rtl/tileclk_decode.sv``, with the decode vectors regenerated, so the early counter sample is read from j = 2 on, and builds the late taps from copies of the counted cells: a tap buffer, the prescaler's q1 stage and five counter bits, each loaded as in the chain. The count bench moves its offsets over j = 3 to j = 1 and the first quarter of j = 2, prints each tap's window margins, and runs a second slice at ss with the prescaler, counter, sample flops and delay line on the margin cards (``count.glitches_fringe``, project row ``count_coherence_fringe``). The runs used a stand-in DCO (bias resistor 170 ohm, no fixed load on b and c) that reaches 4.4 GHz at ss with the estimate, not the re-centred DCO.

.. list-table:: Late taps at the 4.0 GHz code, ps from each ``ta`` edge (count bench pilot and scratch runs of the same code, schematic)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner, fringe
     - Full carry settled
     - ``late_p``
     - ``late_p`` window
     - ``late_c``
     - ``late_c`` window
     - ``late_c`` before
   * - ss, 1
     - 303.5
     - 138.3
     - 81.6 to 211.7
     - 413.1
     - 303.5 to 573.1
     - 756.8
   * - ss, 1.6
     - 364.8
     - 169.0
     - 97.9 to 217.5
     - 502.4
     - 364.8 to 586.3
     - 932.4
   * - tt, 1
     - 220.6
     - 102.0
     - 59.1 to 205.3
     - 299.1
     - 220.6 to 551.4
     - 523.6
   * - ff, 1
     - 163.5
     - 77.2
     - 44.8 to 195.7
     - 221.9
     - 163.5 to 535.3
     - 365.7

.. list-table:: Count runs on the patch (``TILECLK_JOBS=2 taskset -c 4,5 signoff sim signoff/tileclk.toml count``)
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Glitches
     - Offsets on transistors
     - ngspice CPU (s)
   * - ss
     - 0, and 0 at 1.6 times
     - 79 of 156, and 127 at 1.6 times
     - 432, and 688 for the margin slice
   * - tt
     - 0
     - 43
     - 277
   * - ff
     - 0
     - 47
     - 256

The count part of the mismatch bench gave 0 glitches at the four seeds (40 to 49 offsets on transistors each, 861 s, through a scratch configuration), and its DCO sweep stopped at seed 2 with a time step too small on ``en`` at an 8.67 ps step on the stand-in DCO, which was not pursued. The logic bench passed with the new decode (0 failures). Two costs keep the patch out of the design as it is: the delay line grew from 30 to 162 devices, which the closed loop on transistors pays at every time point (724 devices today), and the count bench at ss takes about 1,120 s of ngspice CPU against 200 to 300 s before, so the whole run would grow by more than the CPU it may take. A late tap with fewer copies (for example the counter's last stage alone behind a loaded delay of counter-like stages) is the next attempt.
   * - 2
     - The ring re-centred on the estimate (``parasitics/dco.patch`` on 99836ec, ``spice/dco.sp`` alone): ring inverters narrowed from 688 to 300 fins under the same 523-fin starving pairs and the 300-ohm mirror, the fixed 90 fF on b and c removed, the coarse bank on 18.54 fF with its upper two bits weighted up (341.1 and 800.9 fF) for the low end at ff, the fine bank on 2.3 fF with its plates, bleeds, switches and drivers in proportion, and the copies at 0.783, 1.069, 1.8, 3.453 and 9.5 of the bank. Taps balanced as before (worst sixth 0.366 of a period against 0.386 at tt), supply current 7.18 mA at the 4 GHz code at tt. Not yet through the droop, carry, count, loop, model and mismatch benches, and its two fault patches are not rebased.
     - band 0 at fine 0: 6.58, 4.63, 9.36 GHz; band 63 at fine 255: 1.04, 0.62, 1.80 GHz; overlap 48.7, 19.2, 39.4%; gain spread 13.1, 9.1, 14.4% (tt, ss, ff)
     - ``signoff sim signoff/tileclk.toml dco --corner tt`` (and ss, ff) on a copy of 99836ec with the patch, schematic

The first trials kept the coarse bank binary and scaled it and the bias: with the coarse bank 15 to 20% larger and the fine bank as it was, band 0 reached 5.1 to 5.5 GHz at ss but the least overlap fell to 1.6 to 2.1% at ss, and with the fine bank scaled too the low end at ff stayed near 1.93 to 2.15 GHz until the upper coarse bits were weighted up. The trial log and its decks are outside the project.

What is left
------------

The estimate, the re-centred DCO and the count chain land together, since the benches refuse a deck without the estimate and the rows need all three. Before that: the droop, carry, count, loop, model and mismatch benches on the re-centred DCO at every corner, the default Ki re-set from its fine gain at tt for about 5 MHz (the landing margins follow Ki), the corner tables of the logic bench regenerated and its band-step reach checked against the narrower bands (``doc/failures.rst``, Two band steps on a bank of narrow bands), the fault patches rebased, a late-tap design with fewer devices, the count bench's CPU back near today's, and the whole run's CPU at most that of 17b9cd8 on the same machine (23,767 s alone on eight cores on the machine of these runs, ``README.md``, CPU).
