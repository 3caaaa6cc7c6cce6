Device parasitics
=================

The kit's model cards set the source and drain fringe to zero (``cfs = cfd = 0``), and a device line without ``psej``, ``pdej``, ``asej`` or ``adej`` has no junction capacitance, because the kit expects extraction. Nothing analog is drawn on this kit, so the schematics need an estimate of both, calibrated on the kit's own extracted cells, and the DCO and the count chain must be re-centred on it (R29 to R32 in ``doc/design_review.rst``). The estimate, the re-centred DCO and the new count chain were built together and met every row that was met before at every corner, but the whole run on them took 18% more CPU than the commit before this work on the same machine, so they are kept out of the design as one patch, ``parasitics/design.patch``, which applies with ``git apply`` to 48b0313 (attempt 3).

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

In the patch, ``bench/parasitics.py`` writes the estimate's cards, header and cell netlist into each corner's folder, ``bench/spice.py`` refuses every deck that loads no estimate card, loads a kit card, alters ``cfs`` or ``cfd``, or has a device line without its perimeter, and ``tests/test_parasitics.py`` holds the ring above and the refusals.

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

The count chain of the first build (on 99836ec, the first two commits of the estimate) takes the counter from the ``late_c`` sample for j = 0 and 1 in ``model/decode.py`` and ``rtl/tileclk_decode.sv``, with the decode vectors regenerated, so the early counter sample is read from j = 2 on, and builds the late taps from copies of the counted cells: a tap buffer, the prescaler's q1 stage and five counter bits, each loaded as in the chain. The count bench moves its offsets over j = 3 to j = 1 and the first quarter of j = 2, prints each tap's window margins, and runs a second slice at ss with the prescaler, counter, sample flops and delay line on the margin cards (``count.glitches_fringe``, project row ``count_coherence_fringe``). The runs used a stand-in DCO (bias resistor 170 ohm, no fixed load on b and c) that reaches 4.4 GHz at ss with the estimate, not the re-centred DCO.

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
     - The ring re-centred on the estimate (``spice/dco.sp`` alone, on 99836ec): ring inverters narrowed from 688 to 300 fins under the same 523-fin starving pairs and the 300-ohm mirror, the fixed 90 fF on b and c removed, the coarse bank on 18.54 fF with its upper two bits weighted up (341.1 and 800.9 fF) for the low end at ff, the fine bank on 2.3 fF with its plates, bleeds, switches and drivers in proportion, and the copies at 0.783, 1.069, 1.8, 3.453 and 9.5 of the bank. Taps balanced as before (worst sixth 0.366 of a period against 0.386 at tt), supply current 7.18 mA at the 4 GHz code at tt. Not yet through the droop, carry, count, loop, model and mismatch benches, and its two fault patches are not rebased.
     - band 0 at fine 0: 6.58, 4.63, 9.36 GHz; band 63 at fine 255: 1.04, 0.62, 1.80 GHz; overlap 48.7, 19.2, 39.4%; gain spread 13.1, 9.1, 14.4% (tt, ss, ff)
     - ``signoff sim signoff/tileclk.toml dco --corner tt`` (and ss, ff) on a copy of 99836ec with the patch, schematic

The first trials kept the coarse bank binary and scaled it and the bias: with the coarse bank 15 to 20% larger and the fine bank as it was, band 0 reached 5.1 to 5.5 GHz at ss but the least overlap fell to 1.6 to 2.1% at ss, and with the fine bank scaled too the low end at ff stayed near 1.93 to 2.15 GHz until the upper coarse bits were weighted up. The trial log and its decks are outside the project.

Attempt 3, the three together
-----------------------------

The estimate, the re-centred ring and the count chain were merged and finished together (the merge commits up to 699832f, now in ``parasitics/design.patch``):

* The fine drivers re-trimmed to one delay: every first stage 2 fins and loaded as bit 7, second-stage dummies trimmed from the carry deck's 127/128 change (the skew of attempt 2 was 28.6, 43.6 and 26.0 ps at tt, ss and ff).
* The late taps rebuilt with 64 devices in the delay line (162 in the first build): the ``ta`` and q1 copies, then stacks of minimum devices, with at least 34.3 ps of margin on ``late_p`` and 64.4 ps on ``late_c`` at every corner and at 1.6 times the fringe.
* The tables of the logic bench regenerated from 64-band sweeps, Ki 0x1A from the 4 GHz band's 2.40 MHz a code at tt, and three logic cases moved to the new band plan (``bench/logic_cases.py``).
* Each sweep code started with its fine lines and drivers at its own levels, because the ``uic`` start from 0 V stopped a code at ff with a time step too small.
* The noise bench runs each node's kicks alone, so that the jitter does not follow the job count (4.810 against 4.863 ps at ss with 1 and 3 jobs).

.. list-table:: Whole run on 699832f against 17b9cd8, ``.ci/run`` on clean clones with ``../shared`` beside, empty HOME, alone on the 8 cores of machine C
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - 17b9cd8
     - 699832f
     - Limit
   * - Verdict
     - OPEN, spec 23 of 25, faults 4 of 5
     - OPEN, spec 24 of 26, faults 4 of 5
     -
   * - Band 0 at fine 0, ss (GHz)
     - 4.49 (no estimate)
     - 4.63
     - ≥ 4.0 (aim 4.4)
   * - Band 63 at fine 255, ff (GHz)
     - 1.98 (no estimate)
     - 1.80
     - ≤ 2.0 (aim 1.9)
   * - Least overlap, worst spread (%)
     - 22.2, 15.6
     - 19.2, 14.4
     - ≥ 10, ≤ 25
   * - Count glitches, every corner, and at ss at 1.6 times the fringe
     - 0
     - 0, 0
     - 0
   * - Worst cycle in 32 to 40 on transistors, tt, ss, ff (%)
     - 0.031, 0.080, 0.161
     - 0.122, 0.260, 0.094
     - ≤ 1
   * - Power at 4 GHz, tt (mW)
     - 4.52
     - 5.52
     - ≤ 32
   * - Model against transistors, worst (%)
     - 12.1
     - 5.7
     - ≤ 20
   * - DVFS relock, worst (ns); overclock, worst (%)
     - 72; 0.26
     - 72; 0.25
     - ≤ 200; ≤ 1
   * - Logic bench overclock (%)
     - 0.48
     - 0.47
     - ≤ 1
   * - Jitter at ss (ps)
     - 6.51
     - 5.41
     - ≤ 5 (open)
   * - Wall (min)
     - 59.9
     - 66.0
     -
   * - CPU, user + system (s)
     - 23,767
     - 28,106
     - ≤ 23,767

.. list-table:: ngspice and simulator CPU of the benches in the same two runs (s, from each bench's log)
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Bench
     - tt, 17b9cd8
     - tt, 699832f
     - ss, 17b9cd8
     - ss, 699832f
     - ff, 17b9cd8
     - ff, 699832f
   * - loop, transistors and loop-deck sweep
     - 1,880
     - 1,999
     - 1,596
     - 1,816
     - 2,368
     - 2,501
   * - model
     - 709
     - 917
     - 2,095
     - 2,651
     - 662
     - 818
   * - dco
     - 378
     - 448
     - 232
     - 294
     - 610
     - 729
   * - count
     - 219
     - 226
     - 302
     - 456
     - 207
     - 261
   * - carry
     - 233
     - 297
     - 263
     - 338
     - 214
     - 273
   * - mismatch
     - 1,803
     - 1,981
     -
     -
     -
     -

Every bench took more CPU, from 3% (count at tt) to 51% (count at ss, with its new slice). The loop has 38 more devices (64 in the delay line against 30, and four more fine-driver dummies) and every other deck the same devices, so most of the rise is the estimate itself, whose fringe and junction capacitance slow every edge and add time points. Run alone on two cores beside other work, the loop bench took 1,353, 1,447 and 1,825 s at ss, tt and ff on the same patch, so the share of the whole run's rise that comes from contention among eight benches was not separated. The count bench's slice at 1.6 times the fringe adds about 300 s at ss, and the model bench's runs now start after the later of two cold starts. The CPU row of this work is therefore missed by 4,339 s (18%), and the three pieces stay out of the design until that is paid for.

Two benches were then run on both designs at the same time, each pinned to two cores of its own with two jobs (``signoff sim signoff/tileclk.toml BENCH --corner ss`` on 4b9d227, the design before the estimate, and on 699832f). The loop bench took 1,697 + 239 s before and 1,630 + 244 s on the patch, and the dco bench 318 s before (36 codes) and 287 s on the patch (34 codes). Side by side the patch is not slower, so much of the 18% may come from the machine's state between the morning run of 17b9cd8 and the afternoon run of 699832f rather than from the design. The comparison must be made again as two whole runs one after the other on the same machine before the CPU row can be judged.

What is left
------------

Whole runs of 17b9cd8 and of the patch one after the other on one machine, and, if the patch is still above, a cut with every printed figure held before it can land: candidates are the loop's time points (the estimate slows its edges, which may allow a larger step on the ring nodes at the same error), the model bench's second cold start, and the count bench's fringe slice. Then the margin runs on the estimate (``make wires``, ``make crossings``, ``make fringe``) and the datasheet's three columns, which were not run in attempt 3. Open finds of attempt 3, kept in the patch's ``doc/failures.rst``: the re-centred bank leaves 4.05 to 4.31 GHz at ss to no band, and in the model's slow 5% supply drop at ss the code hops between bands 1 and 2 (worst cycle -4.68% in the whole run, 57 cycles above 1% fast in a model bench run); the plan beside the project still describes the delay line as an inverter chain.
