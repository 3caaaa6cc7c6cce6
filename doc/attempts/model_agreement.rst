Model agreement
===============

Row ``model_agreement`` of the ``loop`` bench: the settling time constant of the frequency step from a preset code 2% below 4.0 GHz, transistors against the model, at most 20% at every corner. The transistor figure is one run; the model's is the fit to the mean of eight runs from evenly spaced count phases. All figures are from schematic simulation (transistors) or the model around schematic sweeps.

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

At ff the transistor trace follows the model's codes for the first eight cycles, but runs 7 to 10 MHz (0.2 to 0.27%) below the model at the same code all the way, so its initial error is 87 MHz against 80. From about 0.3% off, the error is a fraction of a sixth a cycle and the count quantization sets the approach: the transistors sat at code 147 for three cycles and at 149 for four, and the fit window, which ends at the first sample under 10% of the initial error, closed at cycle 14 against 13 in the model. The model's single-phase runs give 15.6 to 18.2 ns, so the transistor's 20.8 ns lies outside them by the level offset, not by phase alone. The offset between the loop and the sweep at the same code, with the bleeds in place, is not explained; the sweep drives the code lines through 1 kOhm and loads each tap with 2 fF, where the loop has kit buffers, the prescaler, the sample flops and the clock buffer. A fourth attempt would sweep the model's table on ``tileclk_analog`` with the loop's loads, and start the model at the transistor's own first-sample phase. The row stays on the pending list with its figures from attempt 2.
