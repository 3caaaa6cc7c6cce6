CI budget
=========

The whole run, ``.ci/run`` on a clean clone, is budgeted at 200 CPU-minutes and 45 minutes on 8 cores, and must end within 110 minutes on 2 cores (R19 in ``doc/design_review.rst``). Every figure below is user plus system time of the whole run under ``/usr/bin/time -v``, or a bench's own log, with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - #
     - What was tried
     - Figure
     - Run
   * - 1
     - Thread pools no wider than the cores that the run may use, the flow's router threads from the same cap, and the count and mismatch offsets placed from each pilot.
     - 524 CPU-minutes, 73 minutes on 8 cores (499 CPU-minutes on c7f2fb8 before)
     - whole run on 7bae799, alone on 8 cores
   * - 2
     - The transistor loop's cost a cycle, on scratch decks and whole loop runs: trap integration (collapsed at tt at 53.0 ns and at ff at 0.43 ns, with ``xmu`` 0.4 at 1.07 ns), ngspice's trtol of 7 kept beside the XSPICE devices (19% fewer iterations at tt, but the ff time constant moved by 4%), KLU (at most 2%), a 5 ps step (collapsed), and a run ending 4 ns earlier (2%, taken). Of the 724 devices 46 serve only as loads and 32 more are kit buffers on static lines, at most 6% of the device evaluation, and a capacitor in place of a dummy gate would change the stage loads that set the fine-line skew, so none was replaced.
     - L 45, 38 and 59 s of CPU a reference cycle at tt, ss and ff, unchanged
     - ``signoff sim signoff/tileclk.toml loop --corner C`` and ``make loop-deck`` scratch runs
   * - 3
     - Sweeps of only the bands that the rows need, with one spare band each side (dco bench 58, 36 and 100 codes against 128), the model's sweep without grid bands that the controller never reaches, the mismatch sweeps per seed at 120 steps a slowest period and stopped by edge count, count slices and mismatch count slices at 3 ps, the droop transient at 4 ps, the noise runs at 2 ps, one code search for the carry and droop benches, and the flow's pin access run once on cells padded by one site.
     - 442 CPU-minutes (26,541 s), 80 minutes on 6 cores beside the 2-core run; the 2-core run had not ended after 110 minutes
     - whole runs on d59df53, one pinned to cores 2 to 7 and one to cores 0 and 1 (``taskset``), at the same time

The third run's loop also carries the model's loop-deck sweep (``doc/attempts/model_agreement.rst``, attempt 4), 404, 332 and 521 s of CPU at tt, ss and ff, which met the agreement row at every corner.

The budget is out of reach with the closed loop on transistors as the specification asks it. The locked lock window needs 41 reference cycles from the preset, a DCO period needs at least 50 steps, and gear at 4 ps (3 ps at ff, where 4 ps collapses) over 724 devices at about 4.35 Newton iterations a time point gives 5,922 s of CPU for the three corners in a run alone (99 CPU-minutes) and 6,531 s beside other runs. With the flow's 43 CPU-minutes, the loop and the flow leave under 60 CPU-minutes for the dco, model, mismatch, count, carry, droop and logic benches and the fault reruns, which took about 290 in the third run. The ff loop is one serial simulation of about 44 minutes of CPU, with about 10 more for its sweeps, so no core count brings the whole run under 45 minutes either. The specification's two-run form (a behavioural settling run and ten transistor cycles started in lock) would take the step, and with it the model's agreement, off transistors, so it is not used.

Runs on a faster machine
------------------------

The whole runs on 5d5a5ac and 52ff087 were made on another machine of the same kind, which runs the same simulations in 35 to 50% of the CPU (the dco sweeps took 280 to 380 s against 690 to 930 s on d59df53). They carry the carry steps at 8 phases on every carry and the larger controller, and no further cost cut.

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - Wall (min)
     - CPU (min)
   * - 5d5a5ac, alone
     - 8
     - 54
     - 217
   * - 52ff087, beside the next run
     - 6
     - 41
     - 232
   * - 52ff087, beside the run above
     - 2
     - 107
     - 210

The 2-core run ends within 110 minutes there, with the verdict of the others. The CPU stays above 200 minutes and the 8-core run above 45 minutes, and the transistor loop and the flow take about 73 CPU-minutes of it.
