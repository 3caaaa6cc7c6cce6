Overclock after a DVFS step
===========================

Row ``overclock`` of the ``model`` bench, at most 1% at every corner. With the stored codes of N = 16 3% high (the ring scaled by 1.03 from the cycle that loads N = 16), the step from N = 8 landed 2.15, 2.44 and 2.46% fast at tt, ss and ff and stayed above 1% for 9, 13 and 7 cycles. The step's slow margin of 5N/8 codes (about 0.5%) was the only guard, since the error does not show at N = 8 and the drift register cannot take it out. Every other run stayed within 0.21%. A larger margin costs relock time with codes 3% low, and the stretch row of ``relock_ns`` (at most 100 ns) is tightest at ss, where the fine gain of the 4 GHz band is lowest (1.47 MHz a code against 2.22 at tt and 3.07 at ff) and so is the loop gain.

Each attempt was measured with the controller runs of the ``model`` bench (``controller_runs`` and ``controller_figures`` of ``bench/model.py``) on the committed tables ``tests/cases/dco_table_{tt,ss,ff}.csv`` with a supply sensitivity of 1.96 %/%, called from a scratch script outside the repository as ``taskset -c 2,3 python3 dev.py REPOSITORY CORNER FOLDER`` at tt, ss and ff, about 20 s a corner (model, not a CI bench). The relock column is ``relock_ns``, the worst of exact codes, codes 3% low, codes 3% high and the step 1024 cycles after a 5% supply rise.

.. list-table::
   :header-rows: 1
   :widths: 5 12 43 20 20

   * - #
     - Commit
     - What was tried
     - ``overclock_pct`` (worst run), tt / ss / ff
     - ``relock_ns`` (worst run), tt / ss / ff
   * - 1
     - f41e760
     - The design before this work: the step lands 5N/8 codes toward the slow side, and the filter runs at Ki from the first count after the two blanked ones.
     - +2.15, +2.44, +2.46 (codes 3% high at each)
     - 56, 84, 44 (codes 3% low at each)
   * - 2
     - bcb06e7
     - The step lands 4N codes toward the slow side (64 at N = 16, 3.4% at 2.12 MHz a code). Band steps keep 5N/8.
     - +0.13 (200 cycles after a rise), +0.40 (codes 3% high), +0.20 (codes 3% low)
     - 76, 108, 56 (codes 3% low at each); the stretch row misses at ss
   * - 3
     - c073ae7
     - As 2, with the filter at 1.5 Ki from the step until the first count that is not slow, or a hold, a load or lock. The loop still overshoots at ff, by 0.28% from codes 3% low. A model with the three-edge latency gave an overshoot of +1.3% at ff with 2 Ki from 7.9% slow and +0.4% with 1.5 Ki, so 2 Ki was not run on the logic.
     - +0.16 (codes 3% low), +0.48 (codes 3% high), +0.33 (1024 cycles after a rise)
     - 48, 72, 36 (codes 3% low at each)

Attempt 3 is in the design. On 77d8b8a the gear acts on the filter's operand (24e in place of 16e), which gives exactly the updates of c073ae7 with a smaller adder, and the same runs give the same figures. Codes 3% low now land 6.7, 5.5 and 7.9% slow and exact codes 3.6, 2.5 and 5.0% slow at tt, ss and ff.

On 77d8b8a the logic bench (``signoff sim signoff/tileclk.toml logic``) has 0 failures in 72 closed-loop cases and 0 unknown outputs, with ``logic_overclock`` at +0.48% (``codes_high_ss``). Its new cases ``codes_high`` at the three tables fail on f41e760 at +2.15, +2.44 and +2.30%. The flow's synthesis step gives 1073.98 µm² and 8408 cells for ``tileclk_ctrl`` against 1073.39 µm² and 8414 cells on f41e760 (c073ae7, with the gear as an extra shifted term, gave 1130.10 µm²). The flow was not run past synthesis, and the whole model bench was not run on transistor sweeps.

Margins as a frequency
----------------------

Both landing margins were counts of fine codes, 4N for a DVFS step and 5N/8 for a band step, sized from the fine gain before the device parasitic estimate. The DCO re-centred on the estimate has a smaller fine step in percent (about 0.63 of today's at ss), so the same counts land too close to the target, and the default Ki will be raised from the new fine gain. Both margins are now c·N·Ki codes, rounded down, with Ki the register's value in fine codes per sixth, c = 9/4 for the DVFS step and c = 3/8 for the band step. Ki is set from the measured typical fine gain for a loop gain g = 6·Ki·Kfine/f_ref, so the margin is c·g/6 of N f_ref whatever the fine gain: 3g/8 and g/16, or 3.45% and 0.58% at g = 0.092. At the reset Ki of 1.8125 the DVFS margin is 4N codes up to N = 12 and one more above, and the band-step margin is 5N/8 codes at N = 8 and 16 and at most one more in between. The rule needs no new register and no change of width, and one product of N and Ki serves both margins. A Ki written for another loop gain moves both margins in proportion to it, and a Ki of 0 lands on the moved codes themselves. The stored band spacing was not taken as the measure, because it depends on the band pair and the fine code (83 and 156 codes at ss for bands 2 to 3 and 3 to 4, R14).

The first form of the rule, N·Ki·71/32 and N·Ki·11/32 codes rounded to the nearest code (7a0f262), gave exactly 4N codes at the reset Ki, but each margin had its own product and the flow's synthesis step gave 9659 cells and 1198.13 µm² for ``tileclk_ctrl`` against 8408 cells and 1073.98 µm² on 99836ec. One shared product with the same shares gave 9440 cells and 1183.46 µm². The shares of 9/4 and 3/8 need one shift and one add each after the product, and give 8712 cells and 1109.12 µm² (6bc7b2f). These are the synthesis step alone (``make synth`` of the flow through ``bench/flow.py``'s own set-up, from a scratch script, pinned with ``taskset -c 7``). The flow was not placed or routed.

Until the re-centred tables are committed, the rule was checked on the committed tables and on test tables made from them with every fine gain halved. Each test table takes the committed table of its corner in half bands from a first band on (a half band with its period linear between its two neighbours, as ``fill_bands`` takes it) and halves every fine range about the code at three quarters of it. The bank is then twice as dense, so the bands still overlap, and every N from 8 to 16 lies at least 30% of a range from the ends of its band. The first band is 0 at tt and ss and 19.5 at ff, where the whole bank is needed from 2 to 4 GHz and N = 8 lies in band 63. The fine gain at 4 GHz is 1.084, 0.733 and 1.543 MHz a code (tt, ss, ff) against 2.218, 1.467 and 3.068 in the committed tables, and Ki is 3.625 (0x3A), so the loop gain is the same. The tables and the scripts that ran the cases on them are scratch files outside the repository: the logic bench's closed-loop cases with every table and Ki replaced (``taskset -c 7 python3 run_cases.py REPOSITORY TABLES KI FOLDER``), and the model bench's controller runs as in the attempts above (``run_model.py``, the same arguments for one table, a supply sensitivity of 1.96 %/%). The logic bench itself ran as ``taskset -c 7 signoff sim signoff/tileclk.toml logic --out FOLDER``.

.. list-table::
   :header-rows: 1
   :widths: 14 14 28 44

   * - Commit
     - Tables, Ki
     - ``codes_high`` at tt / ss / ff, logic cases and model
     - Other runs
   * - 99836ec (4N and 5N/8 codes)
     - committed, 1.8125
     - +0.04 / +0.48 / +0.09, model +0.09 / +0.48 / +0.16
     - logic bench 0 failures in 72 cases, ``logic_overclock`` +0.48% (``codes_high_ss``). Model ``overclock_pct`` +0.16, +0.48 and +0.33% and ``relock_ns`` 48, 72 and 36 ns, as attempt 3.
   * - 7a0f262 (71/32 and 11/32)
     - committed, 1.8125
     - the same
     - the same
   * - 6bc7b2f (9/4 and 3/8)
     - committed, 1.8125
     - +0.04 / +0.44 / +0.09, model +0.09 / +0.44 / +0.16
     - logic bench 0 failures in 72 cases, ``logic_overclock`` +0.44% (``codes_high_ss``). Model ``overclock_pct`` +0.16 (codes 3% low), +0.44 (codes 3% high) and +0.49% (a step 1024 cycles after a supply rise), ``relock_ns`` 48, 72 and 36 ns.
   * - 99836ec (4N and 5N/8 codes)
     - test, 3.625
     - +0.96 / +1.58 / +0.32, model +0.79 / +1.66 / +0.32
     - ``codes_high_ss`` fails with 7 cycles more than 1% fast. Relock from codes 3% low 48, 92 and 36 ns (model).
   * - 7a0f262 (71/32 and 11/32)
     - test, 3.625
     - +0.04 / +0.35 / +0.16, model +0.09 / +0.35 / +0.13
     - Every model run without a supply rise at most +0.35% (``dvfs_codes_high`` at ss). Relock from codes 3% low 84, 108 and 36 ns (model).
   * - 6bc7b2f (9/4 and 3/8)
     - test, 3.625
     - +0.09 / +0.37 / +0.04, model +0.07 / +0.37 / +0.12
     - Every logic case and model run without a supply rise at most +0.37% (``codes_high`` at ss). Relock from codes 3% low 88, 108 and 36 ns (model).

The runs on the test tables that change the supply by 5% for good fail with either rule, and they are not a matter of the margins. With every band half as wide, a lasting 10% change of the ring needs up to five band steps from the stored band (three for the rise at N = 16 at tt and ss), and the controller takes at most two. The code then waits at an end, lock is lost, and the recovery's search stores fresh codes and clears the drift, so the later step to N = 16 lands 4.2 to 7.4% fast (``dvfs_rise_200`` and ``dvfs_rise_1024`` in the logic cases, the supply-rise runs of the model, at every corner), and ``lasting_drop_and_rise`` reruns the search at every corner. At ff the test bank also ends at 4.24 GHz and at band 63 for N = 8, so no band holds 4 GHz after a 5% drop or 2 GHz after a 5% rise. On the committed tables one or two band steps cover each of these changes. The relock from codes 3% low at ss is 108 ns on the test tables against 72 ns on the committed ones, because the landing crosses into the slower band, the code then needs a band step back, and that load ends the 1.5 Ki gear.

The model bench on transistor sweeps (``taskset -c 7 signoff sim signoff/tileclk.toml model --corner ss``, on 7a0f262) stopped after its grid sweep with "no coarse code brackets 4.00 GHz at mid fine code", because the DCO before the re-centre reaches only about 3.45 GHz at ss with the estimate. It was not run again, and no figure above comes from it. Every figure above is from the model: the RTL in Icarus closed around a DCO table.

The logic bench took 129.6 and 117.6 CPU-s on 99836ec and 141.9 and 109.1 CPU-s on 6bc7b2f, in two pairs of runs on one core of a shared machine, so the difference lies within the spread of the runs. The testbench's new case, two cold starts of its behavioural DCO, takes the testbench alone from 3.98 to 4.76 CPU-s.
