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

Cuts on a 2-core budget
-----------------------

The budget is now 100 minutes on 2 cores and 190 CPU-minutes alone on 8 cores, with the layout fault in the run. A clean-clone run of 2cc21f0 pinned to two cores took 121.2 minutes and 14,273 s of CPU, of which the spec check took 6,234 s of wall time and the fault reruns 1,006 s. The cuts below were each measured with ``signoff sim`` on one bench and corner, before and after, on two to four pinned cores of one 8-core machine on 2026-12-22, and each kept every printed row figure within one unit of its last printed digit. The same unchanged sweep took 591 to 761 s from run to run there, so a single pair of runs shows a cut of a third or more but not one of a few percent.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Cut
     - CPU before and after (s)
     - Figures
   * - The model bench's noise and carry stage at ss alone, where the jitter row is; ``make jitter`` gives tt and ff
     - about 550 a corner at tt and ff in the 2-core run; 593 and 598 in the ``make jitter`` run on d06cc9f, now outside CI
     - ss unchanged; tt and ff jitter 9.355 and 9.244 ps in ``make jitter`` against 9.36 and 9.24
   * - The model sweep first takes the planned bands within 10% of 2.0 to 4.0 GHz, then only the planned codes that a run or preset reads
     - tt 505 to 454 (whole bench, alone on two cores); ss 2 of 94 codes left out; ff none left out
     - every figure at every corner the same to every digit
   * - Each of the mismatch bench's count offsets resumes from a snapshot of its seed's run taken just before its reference edge, and slices stop 100 ps after ``late_c``
     - count stage 644 to 356 and 403 (two runs), sweeps unchanged
     - every figure and the count error at all 384 offsets the same
   * - The count bench's code search probes at twice the step, with full-step reruns near the target and for every code used
     - about 8 a corner (code search alone, 37 to 29 at tt)
     - the whole count log the same line for line at every corner
   * - The dco bench steps both ends of each band at 60 steps of the band's predicted fast-end period, never finer than before
     - tt 447 to 195, ss 318 to 125, ff unchanged (its steps are already that coarse)
     - overlap 53.0852 to 53.056 (tt) and 22.2512 to 22.1956 (ss), spread 9.644 to 9.638 and 7.211 to 7.230, the 4 GHz band's fine gain 2.218 to 2.215 and 1.471 to 1.468 MHz a code; range figures and ff the same
   * - Each of the count bench's offsets resumes from a snapshot of one run of its slice and stops 100 ps after ``late_c``, as in the mismatch bench, and the pilot resumed from the first snapshot must follow the unbroken pilot within 0.3 ps
     - tt 207 to 122, ss 270 to 188, ff 187 to 114 (the bench's ngspice CPU, e929cf5 and 2149b6d run side by side on two cores each)
     - the figures, the true count and the error at all 96 offsets the same at every corner, and the count log otherwise the same except 26, 24 and 29 delays from the carry moved by 0.1 or 0.2 ps and one counter sample at ff read the other way where both readings decode alike. The mismatch bench, which shares the snapshot code, gave every figure and count error at tt as before.

Tried and dropped:

- The flow's global route with a layer adjustment of 0.5 on M2 to M7 (the kit sets 0.25) cut detailed route from 1,444 to 1,153 s but moved setup slack by +14.9 ps and hold slack by -3.2 ps. A passive OpenMP wait policy and a one-thread router saved nothing. The router settings stay.
- The dco bench with a step from each code's own period at 80 steps moved the ss overlap by +0.11 points, because the two fine ends of a band then take different steps. The mismatch sweeps at 120 steps a slowest period already give the fast ends about 42 steps a period, so a step from the period would only add CPU.
- The model sweep's band codes stepped as in the dco bench, each band at a number of steps in the fast-end period that the grid codes predict for it and never finer than before, cut the sweep stage at ss from 623 s of CPU to 373, 503 and 573 s at 60, 100 and 120 steps a period, but moved the figures at every count. The band codes moved by up to 0.086%, 0.015% and 0.0055% while the grid codes stayed the same to every digit, and still the overclock figure went from 0.258091 to 0.257198, 0.173346 and 0.183591 and the relock row from 72 ns to 68, 72 and 68 ns, because the fine codes that the loop settles on follow the table's last digits. The old step already gives the fast ends at ss 122 to 135 steps a period, so a step that keeps these figures saves nothing, and the model sweep keeps its step. The figures come from ``signoff sim signoff/tileclk.toml model --corner ss`` runs of e929cf5 and of that change on the same cores, the runs of the change stopped after the controller's figures, and tt was not run.
- The kit's BSIM-CMG model rebuilt from its Verilog-A source with OpenVAF at its highest optimization: for a generic CPU the library and its speed are those of the kit's (38.7 s against 38.2 s of CPU for the first 8 ns of the loop deck at tt, the same 11,088 Newton iterations); for the host CPU it took 45.9 s and 11,097 iterations, so it is both slower and not the same arithmetic. Device evaluation is 91% of the loop's CPU (83.4 s of 91.3 s over the first 20 ns at tt, 27,862 iterations at 3.0 ms, 15% of time points rejected), so the model's compiled code is the floor of the loop's cost at its step and tolerances. Scratch runs in a copy of the loop deck of the 5ee7483 run, one core each, 2026-12-22.
- Dropping the mismatch bench's settled border offsets, which check the pilot's prediction against clocked flops, would save about two thirds of its slices, but would lose that check.

The layout fault (hold repair left out) reruns the whole flow, 1,419 s of CPU in its check run. The single-bench cuts above come to about 1,100 s at tt and ff for the noise stage, 370 s for the dco bench, 240 to 290 s for the mismatch slices, about 50 s for the model sweep and about 24 s for the count search, about 1,800 s in all, so the fault is paid for, but the run stays near its 2-core figure of 2cc21f0.

Held against 2cc21f0 on one machine
-----------------------------------

The runs above were made on another machine than the budget's, and a whole run of 2cc21f0 was not made there, so the cuts could not be weighed against the whole run. On a third machine both commits were run alone on 8 cores, one after the other, on clean clones with an empty HOME, and then e075a27, which changes only documents after 5ee7483, alone pinned to 2 cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall (min)
     - CPU (s)
     - Spec check (s)
     - Fault reruns (s)
   * - 2cc21f0
     - 37.1
     - 15,811
     - 1,784
     - 410
   * - 5ee7483
     - 39.3
     - 15,693
     - 1,750
     - 572
   * - e075a27, pinned to cores 0 and 1
     - 113.6
     - 13,436
     - 4,983
     - 1,804

The cuts, the count snapshots among them, saved about as much as the layout fault's flow rerun costs (1,607 s of CPU in that run), and the run is no cheaper than 2cc21f0. The budget asks for about a quarter less, so it is missed, and the 2-core run ends within CI's 120 minutes but not within 100. Every figure of the three runs of 5ee7483 and e075a27 was the same as in the run on fb6137c.

Attempts on the 100-minute budget
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 50 25 20

   * - #
     - What was tried
     - Figure
     - Run
   * - 4
     - The cuts of "Cuts on a 2-core budget" with the layout fault planted
     - 113.6 minutes pinned to 2 cores, 13,436 s of CPU; 15,693 s alone on 8 cores against 15,811 s for 2cc21f0
     - whole runs of e075a27 and 5ee7483 on machine B
   * - 5
     - The model sweep stepped from each band's predicted period, and the flow's global route with a layer adjustment of 0.5
     - 250 s and 291 s of CPU less, but overclock 0.258 to 0.173, relock 72 to 68 ns, hold slack -3.2 ps
     - ``signoff sim`` of the model bench at ss and flow scratch runs
   * - 6
     - The loop's device evaluation: the kit's model rebuilt at the highest optimization, generic and host CPU
     - no gain (38.7 and 45.9 s against 38.2 s), host build not the same arithmetic
     - loop deck of 5ee7483 at tt, first 8 ns

With every printed figure held, the loop on transistors (2,856 s of CPU on 2 cores, device evaluation 91% of it, step and tolerances set by the agreement and lock rows), the flow and its fault (2,868 s, detailed route 85%) and the taper fault's rerun of the model bench at ss (1,365 s) are at their floor, and the remaining benches take their steps from the figures that they print. The budget stays on the pending list, as unmet, with its best figure of 113.6 minutes.

Earlier runs
------------

These tables stood in the README before the runs on this budget. The runs on 7bae799 and d59df53 were made on a slower machine than those on 5d5a5ac and 52ff087, so CPU figures compare only within each pair.

.. list-table::
   :header-rows: 1

   * - Whole run, ``.ci/run`` on a clean clone, empty HOME
     - Cores
     - Wall (min)
     - CPU (s)
     - CPU (min)
     - Verdict
   * - 7bae799, alone on the machine
     - 8
     - 73
     - 31,425
     - 524
     - OPEN, 21 of 23 spec items, 3 of 3 faults
   * - d59df53, ``taskset -c 2-7``, beside the next run
     - 6
     - 80
     - 26,541
     - 442
     - OPEN, 22 of 23 spec items, 3 of 3 faults
   * - d59df53, ``taskset -c 0,1``, beside the run above
     - 2
     - stopped at 110
     - about 12,500 by the bench logs
     - about 210
     - not ended: 8 of 21 bench runs
   * - 5d5a5ac, alone on the machine
     - 8
     - 54
     - 13,030
     - 217
     - OPEN, 23 of 25 spec items, 3 of 4 faults, the fourth listed
   * - 52ff087, ``taskset -c 2-7``, beside the next run
     - 6
     - 41
     - 13,945
     - 232
     - OPEN, the same items
   * - 52ff087, ``taskset -c 0,1``, beside the run above
     - 2
     - 107
     - 12,613
     - 210
     - OPEN, the same items

.. list-table::
   :header-rows: 1

   * - Bench part, CPU (s)
     - 7bae799 tt
     - ss
     - ff
     - d59df53 tt
     - ss
     - ff
   * - loop, transistor run
     - 1907
     - 1544
     - 2471
     - 2113
     - 1764
     - 2654
   * - loop, loop-deck sweep for the model
     -
     -
     -
     - 404
     - 332
     - 521
   * - dco
     -
     - 2590 (65f7225, alone)
     -
     - 768
     - 687
     - 928
   * - model, sweep
     -
     - about 1985 (65f7225, alone)
     -
     - 1068
     - 1503
     - 880
   * - model, noise and carry step
     - 437
     - 397
     - 432
     - 268
     - 279
     - 291
   * - count
     - 422
     - 534
     - 382
     - 450
     - 624
     - 397
   * - carry
     - 286
     - 387
     - 333
     - 297
     - 299
     - 245
   * - mismatch, 4 seeds
     - 5360
     -
     -
     - 2937
     -
     -
   * - flow, every step (4 threads)
     - 3603
     -
     -
     - 2605
     -
     -

.. list-table::
   :header-rows: 1

   * - Bench part, CPU (s)
     - 5d5a5ac tt
     - ss
     - ff
     - 52ff087, 2 cores, tt
     - ss
     - ff
   * - loop, transistor run
     - 834
     - 705
     - 1033
     - 931
     - 755
     - 992
   * - loop, loop-deck sweep for the model
     - 156
     - 142
     - 191
     - 192
     - 154
     - 172
   * - dco
     - 288
     - 256
     - 353
     - 280
     - 245
     - 380
   * - model, sweep
     - 453
     - 639
     - 354
     - 405
     - 570
     - 317
   * - model, noise and carry steps at 8 phases
     - 540
     - 536
     - 559
     - 475
     - 490
     - 506
   * - count
     - 205
     - 271
     - 173
     - 191
     - 247
     - 163
   * - carry
     - 123
     - 138
     - 114
     - 117
     - 135
     - 103
   * - mismatch, 4 seeds
     - 1244
     -
     -
     - 1093
     -
     -
   * - flow, every step (4 threads)
     - 1299
     -
     -
     - 1319
     -
     -

The three runs on 5d5a5ac and 52ff087 give the same figures at every row and corner. The carry steps at 8 phases on every carry took 438 s of ngspice CPU at ss, run alone, against about 28 s for the single step on 127/128 that the model bench took before. In the 2-core run the fault reruns took 15 minutes, the model bench for the taper slip among them, which signoff reruns although its row misses without it.

On the earlier machine the 2-core run on d59df53 was stopped at 110 minutes. By then the dco and count benches at every corner and the loop at tt and ss had ended, with the same figures as the 6-core run, the loop at ff had ended its transistor run (2,554 s) and was in its loop-deck sweep, and the mismatch bench had run 16 minutes; the model, carry, droop, logic and flow benches and the fault reruns had not started. At the 6-core run's CPU it would need about 220 minutes. Its time was cut with the run, so its CPU is the sum of the bench logs.

Figures without a run are not printed by that run's benches; the droop and logic benches print none. The fault reruns took 11 minutes (7bae799) and 9 minutes (d59df53) of wall time. Both runs kept most cores busy, and the same simulation takes up to a third more CPU in one run than in another (the loop's unchanged transistor runs took 7 to 14% more in the second), so a change smaller than that is not shown by one run. The dco bench sweeps both fine ends of the bands that meet 2.0 to 4.0 GHz and of one band beyond each side, 58, 36 and 100 codes at tt, ss and ff against 128, with the same figures to the last digit. The model's sweep is planned as before, a grid of every eighth band and every band between the grid bands around 2.0 and 4.0 GHz, but only the planned bands whose span, filled from the grid, comes within 10% of that range are swept first. The rest of the plan is swept, and the controller runs repeated, only where a run reads a code, or a preset takes a band, whose frequency would differ from the whole plan's, so every figure is that of the whole plan, and the grid bands beyond band 32 are still left out unless a run sets a band filled from them. The cold start calibrates every N from 8 to 16 and so reads nearly every planned band between 2.0 and 4.0 GHz over most of its fine range, which leaves 22 of 96 planned codes unswept at tt, 2 of 94 at ss and none of 105 at ff. The mismatch sweeps find their bands per seed, stop each code by its edge count and take 120 steps a slowest period, which lowers every frequency by 0.05 to 0.15% and moved the worst overlap and spread by 0.12 and 0.02 points. The count slices run at 3 ps (offsets 5.2 ps apart), the droop transient at 4 ps and the noise runs at 2 ps, each checked against the finer step at every corner before it was taken; the mismatch bench's count slices followed at 3 ps, checked only by the whole run (no glitch at any seed). The flow runs pin access once, in global route, on cells padded by one site.
