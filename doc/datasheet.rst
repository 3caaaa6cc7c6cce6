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

The results, each with the run that made it, are tabled in the README. The DCO rows there come from the dco bench run alone, and the loop, carry, count, droop, logic and flow rows from the whole signoff run on a clean clone.

DCO
---

The ring has three current-starved inverter stages on node a, b and c, starved from both rails by the bias mirror. The coarse bank adds binary-weighted capacitance on every node. The fine bank sits on node a and removes capacitance as its code rises, so a fine code up raises the frequency. Each of coarse bits 1 to 5 switches in a weighted copy of the fine bank, and every fine bit carries a capacitor on its switched plate that makes its step grow with the capacitance already switched in. Together they hold the fine gain near equal from the fastest band to the slowest. A bleed on each fine plate node, 0.5 ns with its plates, returns an opened plate to ground within a few periods, so a code gives the same frequency whether it was reached by a step or from a start.

.. image:: plots/tuning.png

The tuning plot is from the ``dco`` bench run alone at each corner with the plate bleeds (``signoff sim signoff/tileclk.toml dco --corner C``, schematic).

The bias mirror forces (vdd - VGS)/R through a diode and mirrors it to both starving rails, so the ring current follows the tile supply and a droop stretches the period at once.

Fine bank drivers and carry
---------------------------

Each fine bit reaches its switch through three inverters at a fan-out of about 10, with dummy gates so that every bit sees the stage loads of bit 7. The eight switch gates cross half supply within 7.5, 8.5 and 6.4 ps of each other at tt, ss and ff (``carry`` bench alone at each corner with the plate bleeds, ``line_skew_ps``, schematic). A fine switch that closes still takes its plate from the swing it follows to ground, and that charge kicks node a, so one period across the major carry comes out up to 7.6 ps short at tt. The ``carry`` bench gives 54.8, 22.95 and 42.6 fine steps at tt, ss and ff against the project's bound of 2 (same runs), and the row stands on the pending list.

Clock gate
----------

``clk_out`` is gated by ``clk_en``. The enable is held in a latch that is open only while the buffer's input and a copy of it four loaded inverters later are both low, and a nand gates that delayed clock. A change of ``clk_en`` takes effect at the first rising edge after the latch has closed, so ``clk_out`` never shows a partial pulse. Stepped across the DCO period in 34 steps of 5.5 ps at tt, ss and ff, every pulse was 125 to 134 ps wide, at full swing (scratch decks of the gate, schematic; not a CI bench).

Loop
----

The loop gain per reference cycle is g = Ki · Kfine · 6 · Tref, and the code moves three edges after its count, so the phase error follows x(m) = x(m-1) - g·x(m-3) and the closed loop is g/(z³ - z² + g). The default Ki of 0x1D (1.8125) was set from the typical fine gain of 2.12 MHz per code for a closed-loop -3 dB bandwidth of about 5 MHz. With the plate bleeds the typical fine gain is 2.22 MHz per code, and the model bench gives 5.27 MHz at tt (model bench alone at tt).

.. image:: plots/lock_tt.png

The lock plot shows the typical transistor loop from a preset code 2% below 4.0 GHz, with the bias and ring started at the preset code before the filter runs, and the model from the same code. It is made by ``make lock``; the plot here is from the loop bench run alone at tt with the plate bleeds (``signoff sim signoff/tileclk.toml loop --corner tt``, schematic), drawn by the plot step of ``make lock``. ``make plots`` remakes the tuning plot from a whole run.

Controller
----------

After a cold start the controller enables the bias, waits for the count to move, and runs the band search for every N from 16 down to 8, storing a band, a fine code and the two band spacings of each. It then loads the codes of N = 16, raises ``clk_en`` and tracks. A DVFS step loads the stored codes of the new N, moved by the drift of the present point and a little toward the slow side. While locked, a slow clock for two cycles holds the accumulator for up to 64 cycles, so a droop stretches the clock as the ring does and the code does not rail. A fine code at an end steps the band. The sequences, their triggers and their lengths are tabled in the README.

The model bench closes ``tileclk_ctrl`` itself around the DCO table of a reduced sweep at each corner, through the same harness as the logic bench (Icarus under cocotb with the model's DCO, samplers and count). Supply changes scale the DCO by the sensitivity that the bench measures from its own sweep at vdd and 1.05·vdd.

Not built yet
-------------

The jitter estimate (integrated 1 MHz to 1 GHz at 4 GHz from ``.noise``, the ISF and count quantization through the model) and the mismatch bench are not built. The crossings outside the corners (slow and cold, fast and hot at both supply ends, passives against transistors) and the runs with doubled wire loads have not been made, so no margin here says how it moves when wire loads double. Each stands on the pending list (``signoff/pending``).
