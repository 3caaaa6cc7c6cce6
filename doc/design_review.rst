Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the specification and the plan. They worked concrete cases by arithmetic and small cycle calculations. A second reading of the plan and the specification added cases S1 to S4. The table keeps each failing case, its severity, the fix, and the test or run that covers it now. Where the part is not built yet, the case stands on the pending list (``signoff/pending``) under its own key.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 4 GHz on the slow corner the counter settles about 130 ps after the tap edge, but its early sample was trusted from ring phase 3 (125 ps). A carry from 01111 to 10000 read mid-ripple is off by 384 sixths, and the filter rails.
     - serious
     - Two late taps of the reference: ``late_p`` for the prescaler when the ring phase is 0 or 1, ``late_c`` for the counter over the whole DCO period after the q1 edge, chosen by the corrected Johnson state.
     - ``count`` bench at every corner (row ``count_coherence``), and the ``mismatch`` bench at tt over four seeds at 10 mV sigma, 96 offsets a seed placed from each seed's own pilot, those where a moving sample could decode wrong run on transistors (row ``count_coherence_mismatch``). The count bench also ran at the five crossings of ``make crossings``.
   * - R2
     - The fine step was taken as 1.5 MHz where 5% of 4 GHz over 256 codes gives 0.78 MHz, so the loop bandwidth fell to 2.6 to 3.5 MHz.
     - moderate
     - Fine range set from the band step, Kfine per corner from the DCO sweep, default Ki from the typical fine gain for g = 0.126.
     - ``dco`` bench prints ``kfine_mhz`` at each corner; ``loop`` bench ``error_pct`` at every corner.
   * - R3
     - With the coarse convention (a code up adds capacitance) the fine gain is negative, and ``-Ki*e`` diverges.
     - serious
     - A fine code up removes capacitance and raises the frequency.
     - The DCO sweep fails on a negative fine gain, the model's fit raises on one (``tests/test_model.py``), and the loop lock rows.
   * - R4
     - A 3.3:1 coarse bank reaches 2.0 to 4.0 GHz only with the R and C spread alone.
     - serious
     - Ratio set from the measured corner spread, fine range for 20% overlap, equalization on five upper bits.
     - ``dco`` rows at every corner, and ``band_overlap_mismatch`` and ``fine_gain_spread_mismatch`` over four seeds at tt. ``make crossings`` ran the dco bench at the five crossings, with every row met.
   * - R5
     - A 5% droop while locked is cancelled by the filter, the fine code rails, and the tile runs fast on recovery.
     - serious
     - Droop hold on a 2-cycle sum beyond ±3 for up to 64 cycles. A code at an end sets ``fine_limit``, not ``lol``.
     - Logic testbench cases ``droop_hold`` and ``droop_hold_limit`` at the tt, ss and ff tables, and the ``model`` bench's ``droop_recovery_fast_pct`` at every corner.
   * - R6
     - The band search's 10% guard needs 20% overlap, and the counter wait had no exit.
     - serious
     - Keep the band whose code is farther from an end, ``cal_fail`` only when every band tried saturates, 16-cycle time-out.
     - Logic testbench cases ``dead_zone``, ``top_band``, ``dead_dco``, ``unreachable_n12`` and ``unreachable_n16`` at the three tables.
   * - R7
     - Lock on a per-cycle error of 2 accepted a steady error of 2% at 4 GHz.
     - moderate
     - Lock on a 16-cycle sum within ±2, loss of lock on a 4-cycle sum beyond ±8.
     - Logic testbench case ``ki_zero`` (must not lock) at the three tables; ``loop`` bench ``hold_error_pct``.
   * - R8
     - The loop row could not run because calibration took about 414 cycles.
     - moderate
     - ``preset_en`` starts the filter from preset codes with the bias on.
     - ``loop`` bench at every corner starts from a preset.
   * - R9
     - CI time came to 56 to 140 minutes on 8 cores.
     - serious
     - CPU table per bench, short count bench preset by ``.ic``, reduced mismatch benches.
     - CI time recorded in the README from a whole run.
   * - R10
     - The mirror at 0.3 mW alone used the whole DCO share of the jitter budget.
     - moderate
     - Mirror at 1.2 mW with a degenerated pbias branch.
     - ``model`` bench ``jitter_ps`` at the slow corner (row ``jitter``), with ``jitter_mirror_ps`` beside it: 0.79 ps of the 2.68 ps total at ss, and the phase noise by source in ``doc/plots/phase_noise.png``.
   * - R11
     - The droop budget left out the swing term, so the stretch fell below 3% hot.
     - moderate
     - Diode VGS at least 0.32 V at the fast corner.
     - ``droop`` bench at every corner (row ``droop_stretch``), and once at ff, 125 °C and 0.735 V in ``make crossings`` (7.49%).

Changes since the review
------------------------

Fine-bank copies with linear weights alone left about 24% of fine gain spread in the measured ring, so every fine bit also carries a capacitor on its switched plate, 2.71 times the bit, which makes its step grow with the capacitance already switched in. The review of the first loop took this bank as built (R12, R14).

The band spacing of rule 6 is measured differently from the plan. Settling a neighbouring band at the target reaches a code only when the target lies inside that band's fine range, which at 17.6% overlap almost never holds. The search instead takes a 16-cycle count of its own band at fine 0 and at fine 255 and settles the neighbouring band against that count. The review below took this change in place of the plan's.

Review of the spacing by end counts
-----------------------------------

Read in full: ``rtl/tileclk_search.sv``, and the drift, band-step and load logic of ``rtl/tileclk_ctrl.sv`` that uses the stored spacings, on the design with two-band steps.

The search takes the error sum of 16 cycles with its own band at fine 0 (then at fine 255), loads the neighbouring band at fine 128, and lets the filter settle it against that sum for 96 updates. The code it reaches is the fine code of the neighbouring band at the frequency of this band's end, which is the landing code of a band step made at that end. Rule 6 asks for that code difference, and this measures it where a step happens, not at the target, so it holds for any overlap. Where the neighbour cannot reach that frequency its code rails, and the rail marks the pair as a gap for the step gate.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - #
     - Finding
     - Disposition
     - Covered by
   * - V1
     - The match ends after a fixed 96 updates, not at lock. At the default Ki the step time constant is 5 to 13 reference cycles (loop bench, 21.5 to 51.7 ns), so 96 updates are 7 or more time constants. With Ki written well below its default before a calibration, the match can end unsettled, and a band step then lands off by the unsettled error and relocks from there.
     - open, on the pending list as ``review_spacing_match_length``
     - not covered: no case calibrates at a reduced Ki
   * - V2
     - A step two bands from the stored band reuses the neighbour's spacing of its direction twice. The spacing changes with the band pair, so the second step lands off by the difference of the two spacings, and a DVFS drift taken two bands away is off by it too.
     - accepted: the step lands toward the slow side by the margin, then relocks, and a larger change is left to recovery
     - ``model`` bench at ss: lasting 5% rise with one band step, ``relock_supply_rise_ns`` 8; the error of a second step is not measured on its own
   * - V3
     - A pair without overlap rails the match at fine 0 or 255.
     - as designed: the rail gates the step until the clock is about 2% off the right way
     - logic bench ``dead_zone`` case at the three tables; ``model`` bench ``drift_worst_pct`` at ss (one band step, no hopping)
   * - V4
     - The end count is the sum of e over 16 cycles in a 12-bit signed register. A band end 30% off at N = 16 sums to about 460, well inside its 2047, so it does not wrap.
     - as designed
     - logic bench band-step cases at the three tables

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 25 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A fine code at an end outside a droop hold leaves the clock off frequency for good, because the four-cycle sum stays under the loss-of-lock limit and nothing changes the band.
     - serious
     - At a code end outside a hold, step one band toward the error, shift the fine code by the band spacing stored at calibration, and resume.
     - Logic testbench case ``lasting_drop_and_rise`` at the three tables (band steps each way). The ``model`` bench prints ``drift_worst_pct``: at ss one band step in the drop and one in the rise, no hopping.
   * - S2
     - A lasting 5% supply drop ends the droop hold in a loss of lock, reloads the same codes, and reruns the band search while the tile is clocked, up to 26% fast.
     - serious
     - After a hold, resume the filter from the held code, search only if it then fails to settle, and gate ``clk_out`` during a search.
     - Logic testbench cases ``second_loss`` (the rerun search holds ``clk_en`` low) and ``droop_hold_limit``.
   * - S3
     - After a preset start, a DVFS step or a loss of lock loads stored codes that were never written (zero), so the ring runs near 6 GHz.
     - serious
     - A preset start stores the preset codes for ``preset_n`` and marks every other N uncalibrated, and a step to an uncalibrated N is refused.
     - Logic testbench cases ``preset_refused_step`` and ``preset_band_step`` at the three tables.
   * - S4
     - After a DVFS step with stored codes 3% off, the first counts look like a droop, the hold freezes the loop past the 200 ns relock limit.
     - moderate
     - A step clears lock and cancels any hold. A hold starts only on an abrupt slow change of e against its recent mean, so the steady offset of stale codes is not held (R18). The relock figure is also taken with stored codes 3% off.
     - Logic testbench cases ``stale_codes`` and ``calibrated_step``, and the ``model`` bench's ``relock_ns``, the worst of exact codes, codes 3% low and high, and a 5% supply rise before the step.

Review of the first loop
------------------------

The first loop as built and the controller rules still to build were read by a reviewer who had no part in them. The cases were worked from the netlists and the measured figures.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 25 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The fine-bit inverters inside the dco were 2 fins for switches of up to 2245 fins, so bit 7 moved about 0.45 ns after bit 0 and the bank passed near code 0 or 255 on the major carry.
     - serious
     - Three inverters a bit at a fan-out of about 10, with dummy gates so that every bit sees the stage loads of bit 7.
     - ``carry`` bench at every corner: ``fine_line_skew`` (met, 7.5, 8.5 and 6.4 ps at tt, ss and ff in the whole run on c7f2fb8) and ``fine_carry`` (missed, see the pending list), and the fault ``dco_bit7_driver``, caught by ``fine_line_skew``.
   * - R13
     - The droop hold acted on the size of the error alone, so a 5% supply step up was held fast for 256 ns.
     - serious
     - Hold only on a slow clock (a 2-cycle sum below -3), end once the sum is back within ±3, and pass a fast error to the filter at once.
     - Logic testbench case ``supply_step_up`` at the three tables; the ``model`` bench's ``step_up_fast_pct`` and ``step_up_settle_ns``.
   * - R14
     - A band step shifted the fine code by one spacing, but behind the plate capacitors the spacing depends on the band pair, and after a preset start no spacing exists.
     - serious
     - Two spacings stored for every N, a margin toward the slow side, lock cleared at a step, and no step after a preset start until a calibration runs.
     - Logic testbench cases ``lasting_drop_and_rise`` and ``preset_band_step``; the ``model`` bench's ``drift_worst_pct``.
   * - R15
     - Stored codes go stale with the supply, and a step after a 5% supply rise left the clock 3% or more fast for 36 ns.
     - serious
     - The step adds the drift scaled by N_new/N_old and lands 9N·Ki/4 codes slow (4N at the reset Ki of the time), which covers stored codes 3% high, and the filter runs at 1.5 Ki until a count is not slow. The drift goes to a register of its own every 256 locked cycles, and the calibration codes are kept (R17).
     - Logic testbench cases ``stale_codes`` and ``codes_high``; the ``model`` bench's ``relock_supply_rise_ns``, ``relock_codes_low_ns`` and ``relock_codes_high_ns``.
   * - R16
     - The bandwidth was printed as g·fref/2π, which leaves out the three-cycle latency, and the agreement was taken on a phase step.
     - moderate
     - Default Ki 0x1D (1.8125) for about 5 MHz at tt, the bandwidth from the closed-loop response with the latency, and the agreement on the frequency step from the preset at every corner.
     - ``model`` bench ``bandwidth_mhz`` at every corner; ``loop`` bench ``agreement_pct`` at every corner.

Review of the controller and the noise estimate
-----------------------------------------------

The controller, the noise estimate and the CI budget as built were read by a reviewer who had no part in them. The cases were run on the RTL in Icarus around the committed corner tables, with a supply change applied as a DCO multiplier. R17 and R18 are built and their cases are in the logic bench. What is still open stands on the pending list under its own key.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 25 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Write-back sets the stored code of the present N to the present one every 256 locked cycles, so the DVFS drift reads zero about 1 µs after a lasting change. At tt, calibrated at 0.70 V and locked at N = 8, a 5% supply rise and a step to N = 16 1024 cycles later run at +9.2% for the first cycles. A drifted code past 0 is clamped in its band and lands 2.3% fast.
     - serious
     - Calibration codes stay as calibrated, the drift is held in a register of its own, and a drifted code outside 0 to 255 lands in the neighbouring band through its stored spacing, on the slow side.
     - Logic bench cases ``dvfs_rise_1024`` and ``dvfs_rise_200`` at the tt, ss and ff tables, in the row ``logic_overclock`` (worst cycle at most 1% above its target), and the testbench case ``write_back``. The ``model`` bench's row ``overclock`` at every corner, with ``overclock_dvfs_supply_rise_pct`` and ``overclock_dvfs_supply_rise_200_pct``. Whole run on 5d5a5ac: both rows met, ``overclock`` 0.05, 0.26 and 0.21% at tt, ss and ff, ``logic_overclock`` 0.48%.
   * - R18
     - The droop hold needs lock, and every step and droop clears it. A 5% droop of 25 cycles that starts 4 or 12 cycles after a step up to 4 GHz is integrated, and on recovery the clock runs +9.8% fast for 21 cycles above 1%. A second droop soon after the first gives the same.
     - serious
     - The hold is armed in every tracking state on an abrupt slow change of e against its recent mean, and a held cycle never sets lock.
     - Logic bench cases ``droop_4_after_step``, ``droop_12_after_step`` and ``second_droop_4``, ``_9`` and ``_14`` at the tt, ss and ff tables, in the row ``logic_overclock``, with ``droop_hold`` for the droop in lock. The fault ``logic_hold_locked_only`` is caught by ``logic_overclock``. The ``model`` bench's row ``overclock`` at every corner, with ``overclock_droop_after_step_4_pct``, ``_12_pct`` and ``overclock_second_droop_4_pct``, ``_9_pct`` and ``_14_pct``. Whole run on 5d5a5ac: both rows met, and the fault caught at 11.0%. Held cycles stay in the lock and loss windows, because keeping them out hid a slow excursion from loss of lock (``doc/failures.rst``).
   * - R19
     - The whole run costs about 500 CPU-minutes, so it cannot end within 120 minutes on a 2-core machine, and the transistor loop costs about 45 s of CPU a reference cycle at tt against 16 s in the first loop.
     - serious
     - A CPU budget for the whole run with every fault (now at most 100 minutes on 2 cores and 190 CPU-minutes alone on 8, held against a run of 2cc21f0 on the same machine), job counts from the cores that the run may use, time-outs that hold on 2 cores, and a cheaper loop, sweep and noise run, with no row or corner dropped.
     - partly: thread pools and the flow's threads from the cores, sweeps of only the needed bands, coarser steps where the figures allow, the noise and carry stage at ss alone, offsets resumed from snapshots, and whole runs under ``/usr/bin/time -v`` (README, CPU). On one machine 5ee7483 took 15,693 s of CPU alone on 8 cores against 15,811 s for 2cc21f0, so the cuts pay for the layout fault and the budget is still missed (``review_ci_budget``, ``doc/attempts/ci_budget.rst``)
   * - R20
     - The jitter estimate's carry step is measured at one instant after a cold start and on 127/128 only, while in lock the code changes at a ring phase set by the lock point, and the ss code lies seven codes below 191/192.
     - moderate
     - The carry step is measured at 8 phases on 63/64, 127/128 and 191/192 both ways, and the jitter takes the worst placement.
     - ``model`` bench at ss, where the row ``jitter`` is held, and at tt and ff through ``make jitter``: one timed transient a carry with 16 changes (``carry_phase_up_127`` and the other phase figures, ``carry_step_up_127_ps`` and the other worst steps), and the cycle model with the code at the table's point and on each carry (``jitter_table_ps``, ``jitter_carry_63_ps``, ``jitter_carry_127_ps``, ``jitter_carry_191_ps``), ``jitter_ps`` the worst; whole run on 5d5a5ac: 9.36, 6.51 and 9.24 ps at tt, ss and ff, so the row misses at ss on 127/128 (``tileclk:spec:jitter`` in ``signoff/pending``, the fine carry being the cause)

Review of the fine bank, the fractional mode and the CI budget
--------------------------------------------------------------

The plan's revision for a fine bank without a carry kick, the jitter bench, the layout fault and the fractional mode was read by a reviewer who had no part in it, with the specification, the plan and the repository. The reviewer ran short ngspice runs of the slow-corner ring with driven varactors on node a, a cycle model of the loop with a dithered 16-bit MASH 1-1-1, and arithmetic on the committed tables. R25 and R26 were found by running the RTL in Icarus through ``model/rtl_loop.py`` around the committed corner tables, with the supply applied as a DCO multiplier. What is not built yet stands on the pending list under its own key.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 25 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - Driven MOS varactors do not cancel at a carry. At ss, 128 and 127 units of nmos_lvt varactor on node a stepped 127 to 128 at 8 phases moved the ring by 1.6 to 33.8 fine steps with no skew between the lines, and by 110.5 steps with the 8.5 ps skew of the present drivers, because a rising and a falling line move their charge several picoseconds apart.
     - serious
     - Charge cancellation between bits is no basis for the bank. A bank or a change of timing is taken only after the carry bench's 8-phase transient with its real drivers passes at ss and ff within 2 fine steps.
     - not built: ``tileclk:spec:fine_carry`` and ``tileclk:spec:jitter`` in ``signoff/pending``
   * - R22
     - A fractional target is read as drift. Locked at N = 8 + 32/64 at tt the drift register reads +61 codes, and a step to N = 16 scales it and lands 3.2% fast (ss 3.9%, ff 2.1%), 9.8% at 8 + 63/64.
     - serious
     - The drift is taken against the fractional point's own expected code, the stored code of N moved by k/64 of the stored step from N to N + 1.
     - not built: ``review_fractional_drift``
   * - R23
     - The jitter cannot leave the model bench, because the locked rows name ``model.jitter_ps`` and ``model.relock_ns``, and a second copy of the noise stage would add about 27 CPU-minutes.
     - serious
     - The jitter stays in the model bench, whose noise and carry stage runs at ss alone, where the row is held. ``make jitter`` runs it at tt and ff.
     - ``model`` bench at ss in the whole run; ``make jitter`` on d06cc9f gave the tt and ff figures of the README to every digit shown
   * - R24
     - The layout fault does not fit the CI budget, and most slips crash. A flow rerun costs about 1,300 CPU-s, and a utilization above the placement density or congestion that global route cannot close stops the flow, which is a crash and no catch.
     - serious
     - The fault is hold repair left out of the flow's clock-tree step (``flow_hold_repair_left_out``), after which the flow completes and hold slack goes below zero. It was checked on a scratch copy first and landed after measured cuts elsewhere.
     - fault ``flow_hold_repair_left_out``, caught by ``flow_hold_slack`` (-0.207 ns in the whole run on 5ee7483, 1,607 s of CPU); the budget that it had to fit is still missed (``review_ci_budget``)
   * - R25
     - A DVFS step requested during a droop is not held. The load restarts the hold's running mean, the droop reads as a steady offset, and the clock runs up to 10.49% fast at tt when the supply recovers.
     - serious
     - A droop under way at a step stays held across the load, its reference scaled by N_new/N_old, or the step waits for the hold to end.
     - not built: ``review_step_during_droop``
   * - R26
     - A band step back waits for a 2% error while lock stays asserted. At ss a slow ramp down and back runs the clock up to 2.16% fast for 484 cycles, 436 of them locked.
     - serious
     - A step whose error is fast is taken as soon as the code is at its end, landing on the slow side, and lock drops when the clock has run more than 1% off its target over the lock window.
     - not built: ``review_band_step_back``
   * - R27
     - The fractional jitter was estimated without the count's quantization, which leaves a tone at fref/32 for k = 11, 21, 43 and 53 of up to -22 dBc at ff.
     - moderate
     - The estimate takes the quantized count and prints the spur and added jitter for every k. Dither is off when 6k/64 is an integer, so k = 0 is the integer loop exactly.
     - not built: ``review_fractional_quantization``
   * - R28
     - A fractional target above 4.0 GHz has no code at ss: N = 16 with k from 27 to 60 falls between bands 2 and 1.
     - moderate
     - A fractional k above 0 is refused at N = 16.
     - not built: ``review_fractional_top``

Review of the schematics' device parasitics
-------------------------------------------

The design as built was read against the rule that schematics are simulated with junction areas and estimated wire loads. Scratch runs compared the kit's schematic and extracted standard cells in ngspice, calibrated an estimate on them, and ran copies of the project's cells with it. A second reading took the fix and the work planned on it, with short scratch runs of the count chain at ss and of the logic bench's cases on the RTL.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - The schematics carry no device parasitics. No device line gives a junction perimeter or area, and the kit's cards set the source and drain fringe to zero, leaving both to extraction. A ring of five kit INVx4 runs at 42.0 GHz from the kit's schematic and 22.8 GHz from its extracted netlist (tt). With an estimate calibrated on the extracted cells, band 0 at fine 0 of the DCO fell below 4.0 GHz at ss, its fine gain halved, and the counter's carry and the sample flops slowed by about half. Doubling the 0.15 fF wire loads hid all of this.
     - serious
     - Every deck carries the estimate: both lvt cards with ``cfs = cfd = 2.1e-10`` F/m and a junction perimeter of 9 nm a fin on every device, the same at every corner. ``cap_scale`` stays on the passives and ``wire_scale`` on the net loads. The DCO is re-centred on it, the default Ki re-set from the new fine gain, and the count chain re-timed (R31).
     - not built: ``review_parasitic_estimate`` (the estimate, its tests and the re-centring so far are in ``doc/attempts/parasitics.rst``)
   * - R30
     - The DVFS landing margin (4N codes) and the band-step margin (5N/8 codes) were counts of fine codes sized from the old fine gain. On the re-centred ring the fine step in percent is about 0.63 of the old one at ss, and the ``codes_high`` case at ss with the margin cut to match ran +1.39% fast with 7 cycles over 1%.
     - serious
     - Both margins are set as a frequency through Ki, which is set from the measured fine gain.
     - built: ``logic_overclock`` and ``overclock`` on today's tables, and a testbench case that lands half the fine gain at twice the Ki as far slow; the re-centred tables wait for R29 (``review_parasitic_estimate``)
   * - R31
     - The count chain had no margin with the estimate. At ss and 4.0 GHz with the estimate 1.15 times, the counter's last bit settled 235 to 242 ps after ta on a full carry against the 250 ps that the early count allowed from j = 1, and the late taps had 5 and 40 ps to spare. The estimate is up to 35% optimistic for 1- and 2-fin logic.
     - serious
     - The decode takes the counter from the late_c sample for j = 0 and 1, and the late taps are built from the counted cells, so that they track the corner and the parasitics.
     - not built: ``review_count_chain_margin``
   * - R32
     - The estimate's test could pass a wrong estimate. The ring with the fringe and no junction term lies about 3% from the extracted ring, inside a 5% bound; at tt every scale is 1, so a deck writer that scales wrongly passes; and the kit cell exercises no hand-written device line.
     - moderate
     - A 1% bound on the ring, known deck values at the margin scale, and a check that every device line in ``spice/`` carries its perimeter in proportion to its fins. The estimate is the same at every corner, ``wire_scale`` acts on the net loads alone, and the margin run has its own column.
     - not built: ``review_parasitic_estimate`` (the tests are in the attempt's patch)
