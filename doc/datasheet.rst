tileclk datasheet
=================

tileclk generates the clock of one accelerator tile, 2.0 to 4.0 GHz in 250 MHz steps from a 250 MHz reference, on the tile supply. It is a frequency-locked loop around a three-stage current-starved ring DCO with a gain-equalized fine bank. Every figure here is from schematic simulation on the ASAP7 PDK's predictive models, with ideal passives scaled by the corner and 0.15 fF of wire load on every local net. Nothing is drawn. The run behind each figure is named in its table.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - typical
     - 0.700 V
     - 25 °C
     - nominal
   * - ss
     - slow
     - 0.665 V
     - 125 °C
     - +15%
   * - ff
     - fast
     - 0.735 V
     - -40 °C
     - -15%

Results
-------

Figures from the whole signoff run of 2026-12-20 (`.ci/run` on a clean clone), from schematic simulation. The limits are the specification's.

.. csv-table::
   :header-rows: 1

   "Row", "Limit", "tt", "ss", "ff", "Source"
   "DCO highest frequency, band 0 at fine 0 (GHz)", "≥ 4.0", "6.50", "4.49", "9.21", "dco bench"
   "DCO lowest frequency, band 63 at fine 255 (GHz)", "≤ 2.0", "1.16", "0.72", "1.93", "dco bench"
   "Band overlap (% of the wider fine range)", "≥ 10", "50.6", "17.6", "73.5", "dco bench"
   "Fine gain spread, untrimmed (%)", "≤ 25", "11.0", "6.2", "15.6", "dco bench"
   "Fine gain of the 4 GHz band (MHz per code)", "", "2.12", "1.41", "2.90", "dco bench"
   "Count glitches around a full carry, 96 offsets", "0", "0", "0", "0", "count bench"
   "Period stretch after a 5% droop (%)", "≥ 3", "9.80", "8.77", "9.72", "droop bench"
   "Mean error, cycles 32 to 40, from 2% off (%)", "±0.5", "-0.038", "0.032", "-0.047", "loop bench, transistors"
   "Worst cycle in 32 to 40 (%)", "≤ 1", "0.168", "0.118", "0.086", "loop bench, transistors"
   "Power at 4 GHz, blocks and buffer (mW)", "≤ 32 at tt", "4.50", "3.04", "6.83", "loop bench, transistors"
   "Settling time constant after a 0.75 ns reference phase step, transistors / model (ns)", "", "not fitted / 15.5", "26.7 / 24.5", "10.7 / 12.1", "loop bench"
   "Model against transistors (%)", "≤ 20", "not measured", "8.8", "12.0", "loop bench"
   "DVFS relock 2.0 to 4.0 GHz, codes 3% low (ns)", "≤ 200", "40", "48", "32", "model bench, model"
   "Loop gain g and bandwidth (MHz)", "", "0.152, 6.1", "0.102, 4.0", "0.214, 8.5", "model bench, model"
   "Integrated jitter at 4 GHz (ps)", "≤ 5 at ss", "not built", "not built", "not built", ""
   "Logic testbench failures, unknown outputs after reset", "0, 0", "0, 0", "", "", "logic bench, Icarus"
   "Flow setup and hold slack (ns), routing violations", "≥ 0, ≥ 0, 0", "1.664, 0.021, 0", "", "", "flow bench, routed layout of the logic"

DCO
---

The ring has three current-starved inverter stages on node a, b and c, starved from both rails by the bias mirror. The coarse bank adds binary-weighted capacitance on every node. The fine bank sits on node a and removes capacitance as its code rises, so a fine code up raises the frequency. Each of coarse bits 1 to 5 switches in a weighted copy of the fine bank, and every fine bit carries a capacitor on its switched plate that makes its step grow with the capacitance already switched in. Together they hold the fine gain near equal from the fastest band to the slowest.

.. image:: plots/tuning.png

The bias mirror forces (vdd - VGS)/R through a diode and mirrors it to both starving rails, so the ring current follows the tile supply and a droop stretches the period at once.

Loop
----

The loop gain per reference cycle is g = Ki · Kfine · 6 · Tref. With the default Ki of 3.0 it is 0.15 at the typical corner, 0.10 at the slow one and 0.21 at the fast one (model bench). A sample taken at reference edge n moves the code just after edge n+2.

.. image:: plots/lock_tt.png

The plots are made by ``make plots`` (``bench/plot_tuning.py`` and ``bench/plot_lock.py``) from the run folders of the benches. The lock plot shows the typical transistor loop from a preset code 2% below 4.0 GHz, the reference phase step of 0.75 ns at cycle 42, and the model from the same code.

Not built yet
-------------

These parts are specified and stand on the pending list (``signoff/pending``). Their rules are given here so that the parts are built to them.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Rule
   * - start-up sequencer
     - Enable the bias and wait up to 16 cycles for the counter to move, else set ``cal_fail``.
   * - band search
     - Set the six coarse bits from the top with the fine code at 128, comparing a four-cycle count with 24N as an unsigned value, then let the loop settle the fine code. A settled code within 10% of either end moves the band one step toward the code's centre, and the band whose code lies farther from an end is kept.
   * - stored codes
     - A preset start stores the preset codes for ``preset_n`` and marks every other N uncalibrated. A DVFS step to an uncalibrated N, or to one whose calibration failed, is refused and flagged.
   * - droop hold
     - While locked, a 2-cycle sum of e beyond ±3 holds the accumulator for up to 64 cycles. After the hold the filter resumes from the held code, and reloads or a band search follow only if it then fails to settle. ``clk_out`` is gated during any search.
   * - band step in service
     - A fine code at an end outside a hold moves one band toward the error and shifts the fine code by the band spacing stored at calibration.
   * - DVFS step
     - Load the stored codes of the new N, clear lock, cancel any hold, allow no new hold until lock returns, blank one count, set the new target and resume the filter.
   * - jitter estimate
     - Integrated 1 MHz to 1 GHz at 4 GHz from ``.noise``, the ISF and count quantization through the model.

The crossings outside the corners (slow and cold, fast and hot at both supply ends, passives against transistors) and the runs with doubled wire loads have not been made, so no margin here says how it moves when wire loads double.
