Band step in service
====================

Pending rows ``logic_band_step_two_bands`` and ``logic_band_hopping``. Both were found by the ``model`` bench at ss, which closes ``tileclk_ctrl`` around the corner's DCO table. A band step could reach only a neighbour of the stored band, so a lasting 5% supply rise at N = 8 railed the code in band 13, reloaded the codes and reran the search with ``clk_en`` low for 1.27 µs, and the later step to N = 16 took 132 ns to relock. At ss, bands 1 and 2 leave a gap from 4.09 to 4.24 GHz, so a step from band 2 to band 1 on a slow supply drop landed at fine 0, 3.1% fast, and the loop hopped between the two bands 21 times in about 100 cycles.

Each attempt was run against the ``model`` bench's scenarios rebuilt with ``model.rtl_loop.run`` on the tables of its tt, ss and ff runs (model, around schematic sweeps), with ``python3 -m bench.logic`` and the unit tests. None was run through the flow.

.. list-table::
   :header-rows: 1
   :widths: 5 50 25 20

   * - #
     - What was tried
     - Figures at ss
     - Logic bench
   * - 1
     - A band step may go up to two bands from the stored band, reusing the stored spacing of its direction. No step back before lock returns. A step into a faster band that would land below fine 0 waits until the 4-cycle sum of e is below -N/2 (about 2% slow). Three bands were tried first and failed ``second_loss`` at tt and ss, because a 20% drop was then tracked by steps and never reran the search.
     - supply rise before the step: 8 ns relock, no gated time; drift drop: 1 band step, worst cycle -4.14%
     - 0 failures (2 with three bands)
   * - 2
     - As 1, with the steps counted from the stored band in a 3-bit register instead of a coarse subtraction, which also gates the write-back (smaller).
     - as 1
     - 0 failures
   * - 3
     - As 2, with the gate compared signed (1 and 2 compared it unsigned). A step back before lock, or into a band without overlap, waits until the 4-cycle sum is beyond N/2 the right way, about 2% of hysteresis against the 3.6% gap. A code that waits so at its end does not count toward recovery, so a supply parked in the gap no longer ends in ``cal_fail``.
     - relock_supply_rise_ns 132 to 8, gated_ns 1272 to 0, drift drop 21 band steps to 1, fastest cycle +3.10% to +0.02%, worst cycle -3.96% to -4.14%; tt and ff unchanged
     - 0 failures, 48 closed-loop cases

Attempt 3 is in the design. In a generic synthesis it adds about 60 cells (5 flops, two 15-bit compares, a spacing mux). Runs on it: the logic bench (0 failures, 48 closed-loop cases, 0 unknown outputs), the model bench at ss (relock_ns 88, gated_ns 0, one band step in each of the lasting drop and rise, drift_worst_pct -4.11) and the flow (setup slack 0.893 ns, hold slack 0.016 ns, 0 violations), each by ``signoff sim`` on its own. The worst cycle of the drift at ss is set by the gap between bands 1 and 2, a matter for the DCO's band overlap at the top of the slow corner.
