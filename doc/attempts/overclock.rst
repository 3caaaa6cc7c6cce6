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
