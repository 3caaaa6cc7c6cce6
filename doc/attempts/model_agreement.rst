Model agreement
===============

Row ``model_agreement`` of the ``loop`` bench: the settling time constant of the frequency step from a preset code 2% below 4.0 GHz, transistors against the model, at most 20% at every corner. The transistor figure is one run. The model runs once from the transistor's preset code and from the ring phase at the transistor's first sample, on a table of the codes that the transistor step crossed, swept in the loop deck (attempt 4), and the bench prints beside the row the rms difference of the per-cycle frequency over cycles 0 to 40 (``agreement_rms_mhz``). Attempts 1 to 3 fitted the model to the mean of eight runs from evenly spaced count phases, on a table swept on ``dco_core`` alone. All figures are from schematic simulation (transistors) or the model around schematic sweeps.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - #
     - What was tried
     - Figure (tt, ss, ff)
     - Run
   * - 1
     - The loop deck moved from trap to gear integration (4 ps at tt and ss, 3 ps at ff), because trap collapsed at the first code change once the clock gate had its latch. On trap the first loop of the controller had given 11.7, 10.3 and 13.1%.
     - 24.8, 9.1, 14.1%
     - CI run of e378347, ``loop`` bench
   * - 2
     - A bleed on each fine plate node. In the loop the ring's fine gain was 6% below the sweep's at tt because an opened plate kept the charge of the ring phase at which it opened; with the bleeds a stepped code lands within 0.2 MHz of the static code (``doc/failures.rst``). The deck then gained a 1 Gohm shunt on every node, which ff needed to run; the tt run was made before it, the ss and ff runs with it.
     - 6.3, 15.1, 23.0% (transistors 32.3, 41.8, 20.8 ns; model 30.4, 49.2, 16.9 ns)
     - ``signoff sim signoff/tileclk.toml loop --corner C``, each alone
   * - 3
     - The model's table at ff swept with the loop deck's integration (gear at 3 ps with the shunt) in place of the sweep's trap, to take the integrator out of the comparison. The table moved by under 3 MHz and the model's time constant to 17.0 ns.
     - 22.3% at ff against the transistor run of attempt 2
     - scratch script calling ``bench.loop.loop_table`` with a patched sweep deck, outside the repository; model only
   * - 4
     - The model's table swept in the loop deck itself (the whole analog top level with its kit buffers, reference and clock load, gear at 4 ps and 3 ps at ff) over the codes that the transistor step crossed: the preset code, both codes of each major carry inside the range, a top code six above the highest code reached, and codes between them at most 12 apart (6 or 7 codes). The sweep lets the bias start for 10 ns and holds each code for 5.25 ns, measured over one whole reference cycle after 1 ns. The model runs once, from the transistor's preset code and from the ring phase at its first sample.
     - 1.6, 12.1, 9.5% (transistors 32.3, 42.6, 20.8 ns; model 31.8, 48.4, 19.0 ns; ``agreement_rms_mhz`` 2.6, 3.1, 2.7)
     - ``signoff sim signoff/tileclk.toml loop --corner C`` on commit 44d631d, the three corners at once; at tt the sweep was rerun alone with the tail of the next commit, because its last window had no closing edge

At ff the transistor trace follows the model's codes for the first eight cycles, but runs 7 to 10 MHz (0.2 to 0.27%) below the model at the same code all the way, so its initial error is 87 MHz against 80. From about 0.3% off, the error is a fraction of a sixth a cycle and the count quantization sets the approach: the transistors sat at code 147 for three cycles and at 149 for four, and the fit window, which ends at the first sample under 10% of the initial error, closed at cycle 14 against 13 in the model. The model's single-phase runs give 15.6 to 18.2 ns, so the transistor's 20.8 ns lies outside them by the level offset, not by phase alone. The offset between the loop and the sweep at the same code, with the bleeds in place, is not explained; the sweep drives the code lines through 1 kOhm and loads each tap with 2 fF, where the loop has kit buffers, the prescaler, the sample flops and the clock buffer. A fourth attempt would sweep the model's table on ``tileclk_analog`` with the loop's loads, and start the model at the transistor's own first-sample phase. After attempt 3 the row stayed on the pending list with its figures from attempt 2.

Two effects set how the loop-deck sweep measures. The reference edges pull the ring by about 10 MHz within a reference cycle (1 ns windows of the preset cycles at tt read 3.918 GHz around the rising edge and 3.899 GHz around the falling edge), so a code is measured over one whole reference cycle, with the ring phase interpolated between the clock edges at both ends of the window. The bias still settles after it is turned on: the ring ran 2.7 MHz fast at tt and 8 MHz at ss 2 to 6 ns after the start and came within 0.5 MHz after 10 ns, while the ``dco_core`` sweep measures 3 to 5 ns after a cold start. With both in place, the table at the preset code lies 0.8, 1.6 and 1.2 MHz above the mean of the transistor's first three cycles at tt, ss and ff, where the ``dco_core`` table lay 15, 18 and 7 MHz above.

At tt the model now follows the transistor codes to the same lock code (150) and the time constants agree within 2%. At ss the transistor runs ahead of the table as the step goes on: it reads 0.1 MHz over the table at code 172 (cycle 10), 2.8 MHz at 186 (cycle 18), 7.6 MHz at 193 (cycle 24), and 9 MHz at 197, where it also rose from 3.9966 to 3.9982 GHz between cycles 30 and 40 at a fixed code. The transistors therefore lock at 197 while the model climbs on to 202, and the model's time constant stays 14% long. Whether this is a drift of the ring over the run or a history of the code steps across 191/192 is not shown. At ff the table stays 1.2 to 1.6 MHz above the transistors from the preset code to the lock codes (149 and 151), and the model's time constant is 9% short, inside the 18.0 to 19.7 ns that its runs from eight start phases give. The row is met at every corner with these figures. The transistor runs read as in the whole run on 7bae799, with the same lock figures and time constants.
