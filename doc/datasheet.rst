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

The results are tabled in the README. Every figure there comes from the whole run on 5ee7483 (``.ci/run`` on a clean clone), schematic or model as the row says. Figures below name their own run.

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

The lock plot shows the typical transistor loop from a preset code 2% below 4.0 GHz, with the bias and ring started at the preset code before the filter runs, and the model from the same code. It is made by ``make lock``; the plot here is from the loop bench of the whole run on d59df53 (schematic), drawn by the plot step of ``make lock``. ``make plots`` remakes the tuning plot from a whole run.

The model is held to the transistor loop on this step (``model_agreement``). Its table is swept in the loop deck itself, with the loop's integration, kit buffers, reference and loads, over the codes that the transistor step crossed, and it starts from the ring phase at the transistor's first sample. The time constants are 32.3 and 31.8 ns at tt, 42.6 and 48.4 ns at ss and 20.8 and 19.0 ns at ff (transistors and model), 1.6, 12.1 and 9.5% apart, and the per-cycle frequency differs by 2.6, 3.1 and 2.7 MHz rms over cycles 0 to 40 (whole run on d59df53). At ss the transistors run up to 9 MHz above the table late in the step, which the model does not follow (``doc/attempts/model_agreement.rst``).

Controller
----------

After a cold start the controller enables the bias, waits for the count to move, and runs the band search for every N from 16 down to 8, storing a band, a fine code and the two band spacings of each. It then loads the codes of N = 16, raises ``clk_en`` and tracks. The stored codes stay as calibrated, and every 256 locked cycles the drift of the operating point goes to a drift register. A DVFS step loads the calibration codes of the new N, moved by that drift scaled to the new N and by 9N·Ki/4 codes toward the slow side (3.45% of the target at the loop gain that Ki is set for), and a moved code past a fine end lands in the neighbouring band. The filter then runs at 1.5 Ki until a count is not slow. In every tracking state, a clock that turns abruptly slower than its recent mean for two cycles holds the accumulator for up to 64 cycles, so a droop stretches the clock as the ring does and the code does not rail, while a steady offset is left to the filter. A fine code at an end steps the band. The sequences, their triggers and their lengths are tabled in the README.

The model bench closes ``tileclk_ctrl`` itself around the DCO table of a reduced sweep at each corner, through the same harness as the logic bench (Icarus under cocotb with the model's DCO, samplers and count). Supply changes scale the DCO by the sensitivity that the bench measures from its own sweep at vdd and 1.05·vdd. The sweep is planned as every eighth band at fine codes 0, 128 and 255 and every band between the grid bands around 2.0 and 4.0 GHz at five fine codes. The planned bands whose span, filled from the grid, comes within 10% of 2.0 to 4.0 GHz are swept first. A further planned code is swept, and the runs are repeated, wherever a run or a preset would read a frequency or a band fit that differs from the whole plan's, so the figures are those of the whole plan.

No cycle may run more than 1% above its target after a DVFS step or a droop (``overclock`` row). The bench judges each run from its first event to its end and prints the fastest cycle above target of each run and the worst of them (``overclock_pct``), whose run it names on stderr and in ``overclock.txt`` in its folder. Every run starts from lock at N = 16. A DVFS run steps to N = 8 and back to 16, either 128 cycles later with the stored codes exact, 3% low or 3% high, or after a 5% supply rise at N = 8 that lasts 200 or 1024 cycles before the step back. The rise itself is not judged. A droop is 5% of supply for 25 cycles, taken while locked, 4 or 12 cycles after the request for N = 16, or 4, 9 or 14 cycles after the end of a first droop.

.. list-table:: Fastest cycle above its target after each event (%, model around the schematic sweep of each corner), and the relock. Whole run on 5d5a5ac.
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - DVFS, codes exact
     - -0.005
     - +0.10
     - +0.04
   * - DVFS, codes 3% low
     - +0.05
     - +0.06
     - +0.21
   * - DVFS, codes 3% high
     - -0.005
     - +0.26
     - +0.07
   * - DVFS, 1024 cycles after a 5% supply rise
     - +0.04
     - +0.10
     - +0.04
   * - DVFS, 200 cycles after a 5% supply rise
     - +0.04
     - +0.10
     - +0.04
   * - Droop while locked
     - +0.05
     - +0.06
     - +0.03
   * - Droop 4 cycles after a step up
     - +0.05
     - +0.10
     - +0.04
   * - Droop 12 cycles after a step up
     - +0.05
     - +0.10
     - +0.04
   * - Second droop 4, 9 and 14 cycles after the first
     - -0.005
     - +0.06
     - +0.03
   * - Worst (``overclock_pct``, at most 1)
     - +0.05
     - +0.26
     - +0.21
   * - ``relock_ns`` (ns, at most 200, stretch 100)
     - 56
     - 72
     - 40
   * - Supply step up of 5% while locked, first cycles (``step_up_fast_pct``, not in the row)
     - +8.89
     - +8.33
     - +8.78

With the landing margins set as a share of the target (9N·Ki/4 codes for a step, 4N at the reset Ki) the worst fast cycle is 0.12, 0.22 and 0.29% and the relock 52, 72 and 44 ns at tt, ss and ff (whole run on 6320506, model around the schematic sweeps); the table above is from the 4N-code rule. A step lands 4N codes toward the slow side at the reset Ki, which covers stored codes 3% high even at the ss fine gain of the 4 GHz band (1.47 MHz a code), and the filter runs at 1.5 Ki from the step until a count is not slow, so that codes 3% low still relock within 100 ns at ss. The design before this change (5N/8 codes and no gear) landed codes 3% high 2.15, 2.44 and 2.46% fast in the model on the committed tables and 2.30% in the model bench at ss, and the margin alone relocked in 108 ns at ss (``doc/attempts/overclock.rst``). The logic before the drift register and the hold out of lock gave +9.64, +8.88 and +10.49% at tt, ss and ff after a droop that follows a step up (model on the committed tables). The logic bench holds the same rule at the three committed tables in the row ``logic_overclock`` (+0.48%, ``codes_high`` at the ss table, same run). A supply step up while locked is left out of the figure, because only the filter can take it back.

Noise and jitter
----------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise and jitter here are estimates from simulated sensitivities and device noise, through the model. The noise bench (``bench/noise.py``, decks ``bench/kick.sp`` and ``bench/noise.sp``) works on the ring at its 4 GHz code. One seeded transient kicks nodes a, b, c, nbias and pbias with small charges at 20 phases of the period and gives the impulse sensitivity of each node in s/C. ``.noise`` at the same 20 bias points, with the ring nodes held through sense sources and KLU off, gives the current noise that each device puts into the node it drives, fitted as white plus flicker. The method and the per-corner inputs are in ``doc/noise_sources.rst``.

The free-running phase noise of each source follows from the cycle mean of the sensitivity and the noise: the white part gives f0²⟨τ²W⟩/(2f²) and the flicker part f0²⟨τ√F⟩²/(2f³). The model bench then runs the loop for 2^16 reference cycles with seeded excess-time increments of that spectrum, the count in sixths of a period, the fine code as an integer, and the phase step that the ring takes whenever the applied code crosses 63/64, 127/128 or 191/192. Below half the reference rate the closed-loop spectrum comes from the phase at each reference edge, and above it the free-running spectrum is used. The loop runs with the code where the table puts it and with the ring detuned so that the code settles on each carry in turn, and the row takes the worst of the four. Reference clock noise and the clock buffer's own noise are not modelled.

The carry steps are measured on transistors at the 4 GHz band, through the kit buffers, in the carry deck (``bench/carry.sp``, trap at 1 ps). One transient a carry holds 16 changes, up and back at each of 8 phases of the period. A flop for each phase, clocked by tap ``ta`` and delayed by k/8 of the period less the select line's latency, toggles the select line that the moving fine lines follow, and each change's phase is read back from the ``ta`` edges before it. The step is the distance at the change between the line through the edges of the 1.2 ns before it and the line through the 1.2 ns that begin 1.5 ns after it, and the settled window of one change is the window before the next. Each carry's largest step up and down goes into the model. At ss a lone change at the same time in its own run gave the same step as the sequence within 0.1 ps at three changes (127/128 up at 0.25 and 0.5 of the period, down at 0.5), while a lone change 5 ns after the cold start read 0.4 ps higher, because the period is still settling then. Run alone at ss, the three transients took 438 s of ngspice CPU (147 s of wall time on three cores) against about 28 s for the single 127/128 pair run that the bench used before. In the whole run on 5d5a5ac the noise and carry stage took 540, 536 and 559 s of simulator CPU at tt, ss and ff. The whole run now takes that stage at ss alone, where the jitter row is held, and ``make jitter`` takes it at tt and ff, one ``signoff sim`` of the model bench a corner with ``TILECLK_NOISE=all``, into ``build/jitter``. Its run on d06cc9f gave every tt and ff figure of the two tables below to the digits shown, with 593 and 598 s of simulator CPU in that stage.

.. image:: plots/phase_noise.png

.. list-table:: Jitter at 4 GHz, 1 MHz to 1 GHz (whole run on 5d5a5ac, model on schematic inputs, and the same at tt and ff from ``make jitter`` on d06cc9f); the row is held at ss
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
     - Budget at ss
   * - Integrated jitter, worst placement (ps rms)
     - 9.36 (127/128)
     - 6.51 (127/128)
     - 9.24 (191/192)
     - ≤ 5
   * - Code at the table's point, on 63/64, 127/128, 191/192 (ps rms)
     - 1.92, 3.48, 9.36, 4.30
     - 2.68, 2.68, 6.51, 4.38
     - 4.03, 7.16, 8.41, 9.24
     - 
   * - Ring devices, linear loop (ps)
     - 0.64
     - 0.95
     - 0.43
     - 1.5
   * - Bias mirror, linear loop (ps)
     - 0.66
     - 0.78
     - 0.53
     - 1.2
   * - Quantization, noiseless loop, deterministic, worst placement (ps)
     - 9.31
     - 6.20
     - 9.20
     - 
   * - of which count quantization (ps)
     - 3.54
     - 2.08
     - 3.63
     - 2.5
   * - Free-running phase noise at 1 MHz (dBc/Hz)
     - -91.0
     - -90.0
     - -92.2
     - 
   * - Flicker corner (MHz)
     - 0.54
     - 0.31
     - 0.77
     - 

.. list-table:: Worst ring phase step of each carry at the 4 GHz band, up and down (ps), each at half a period after a ``ta`` edge within 0.005 (same run, schematic)
   :header-rows: 1

   * - Carry
     - tt
     - ss
     - ff
   * - 63/64
     - -5.49, -5.50
     - -3.85, -3.82
     - -6.85, -6.84
   * - 127/128
     - -11.59, -11.75
     - -7.68, -7.79
     - -14.53, -14.83
   * - 191/192
     - -6.26, -6.24
     - -3.95, -3.92
     - -8.22, -8.29

The carry sets the jitter. Every carry kicks the ring earlier both ways, most at half a period after a ``ta`` edge and least near a quarter and three quarters, where the steps are a few tenths of a ps and positive. With the code on 127/128 the row misses at ss at 6.51 ps against 5, so it stands in ``signoff/pending`` with the open fine-carry row as its cause. At the table's code, which no carry step reaches, quantization sets the figure as before, and device noise adds less than 1 ps because the mirror's flicker corner lies inside the 3 MHz loop bandwidth at ss. The noisy figure can lie a little below the noiseless one because the noise dithers the quantization pattern, and the noiseless figure is deterministic jitter, never given as random. At ff the placement on 191/192 gives the worst figure, 9.24 ps against 8.41 ps on 127/128, whose step is larger; the cause has not been examined. A planted slip, the bit-7 fine driver's taper written from the wrong end (``tests/faults/dco_bit7_taper_reversed.patch``), leaves the static tuning as it was but gives worst steps of +67.3 ps up at phase 0.00 and -43.5 ps down at 0.50 on 127/128 and 26.3 ps of jitter at ss (model bench at ss on a patched copy of 813b26b). The row misses without the slip, so signoff cannot count it as caught, and the fault stands in ``signoff/pending`` until the jitter is met. The phase noise plot is from the whole run at ss and shows the closed loop at each placement.

Matching
--------

Threshold mismatch is drawn by the mismatch bench as ``delvtrand`` with 10 mV sigma on every device, each instance of a block drawing its own values, over the fixed seeds 1 to 4 at tt. In this kit's BSIM-CMG a positive ``delvtrand`` lowers the threshold magnitude of both device types, which the bench checks at start-up (``bench/delvtrand.sp``). Each seed sweeps fine 0 and 255 of every band that meets the 2.0 to 4.0 GHz window and of one band beyond each side, found for that seed, and judges the count at the count bench's 96 reference offsets, in steps of T/48 over two periods around the carry.

Both benches place those offsets from a pilot run of their own, whose reference edge comes after every sampling instant. A sample is taken as moving while its net lies between 10% and 90% of vdd within one 10 to 90% edge time of its own clock (the reference, ``late_p`` or ``late_c``). An offset runs on transistors where some reading of its moving samples would decode more than a sixth off, and at the first settled offset either side of every stretch where a prescaler or counter sample moves and of one edge of each kind on each tap. There every settled flop must read what the pilot predicts, else the bench fails. Every other offset is decoded from the pilot, over both values of each sample that is still moving. ``--every-moving-sample`` also runs each offset where a prescaler or counter sample moves.

.. list-table:: Mismatch at tt, 4 seeds (whole run on d59df53, schematic)
   :header-rows: 1

   * - Figure
     - Worst
     - Seed
     - Limit
   * - Band overlap (%)
     - 52.5
     - 2
     - ≥ 10
   * - Fine gain spread (%)
     - 9.76
     - 1
     - ≤ 25
   * - Count glitches, 96 offsets a seed, 41 to 44 of them on transistors
     - 0
     - all
     - 0

A 10 mV draw on the mirror and starving devices moves the whole tuning range by up to 4.5% (seed 4), which calibration takes up.

Margins
-------

``make crossings`` runs each block's shortest bench once at the crossings that the ranges allow: slow and cold (ss, -40 °C), fast and hot at 0.665 V and at 0.735 V (ff, 125 °C), slow process with passives 15% low and fast process with passives 15% high. The droop bench covers the mirror, the ring and the taps, the count bench the prescaler, counter, flops and delay line, the carry bench the kit buffers on the fine lines, and the clock buffer bench (``bench/clock_buffer.sp``, a tap buffer into the clock buffer and 200 fF) the clock buffer. The dco bench ran at the five crossings as well, with every dco row met: the highest frequency is at least 4.96 GHz (ss, -40 °C), the lowest at most 1.78 GHz (ff, 125 °C, 0.735 V), the overlap at least 24.9% and the spread at most 12.1%. Every row held at every crossing except ``fine_carry``, which missed at all five (18.8 to 42.1 fine steps against 2) and stands on the pending list. The fast and hot run at 0.735 V is the droop check that the review asked for (7.49%). The droop, count, carry and clock buffer runs and the dco run at fast and hot at 0.665 V were made before the sweeps paused on an edge count, and the other four dco runs after it; the table is generated from all of them.

.. include:: crossings.rst

The clock buffer gives 49.4% duty, 36.7 ps rise and 29.4 ps fall into 200 fF and 0.44 mW at tt, and stays within 48.4 to 49.7% duty, 25 to 56 ps rise and 0.38 to 0.50 mW at the crossings.

``make wires`` runs every bench at every corner with ``wire_scale = 2``, which is the layout step on this kit because no analog block is drawn, and tables each margin at 1x and 2x wire load. Its dco, droop, count, carry and clock buffer runs have been made at tt, ss and ff (targets of ``make wires`` on 4beee00, with the 1x figures from the whole run on 9f22c7a). With every wire load doubled every dco row holds (highest 6.45, 4.45 and 9.16 GHz, lowest 1.20, 0.75 and 1.98 GHz, overlap at least 22.1%, spread at most 15.5%), the droop stretch moves by less than 0.03 points, the count keeps zero glitches, and the fine-line skew grows from 7.5, 8.5 and 6.4 ps to 10.7, 13.3 and 8.3 ps against 25. The fine carry misses at 2x as at 1x (29.7, 43.8 and 49.5 fine steps).

.. include:: wires.rst

The loop, model and mismatch runs of ``make wires`` were made on 5f17d06 at tt, ss and ff (mismatch at tt alone), and the second table takes its 1x figures from the whole run on c7f2fb8, whose benches are those of 5f17d06. With every wire load doubled the transistor loop still locks at every corner: the mean error over cycles 32 to 40 is 0.022, -0.080 and 0.002%, the worst cycle 0.072, 0.100 and 0.039%, and the power at tt 4.52 mW. The model's relock takes 64, 84 and 68 ns, and the jitter at ss is 2.66 ps against 2.67 ps at 1x. The mismatch rows hold over the four seeds (overlap at least 51.6%, spread at most 9.50%, no glitch). The model's agreement moves the most. At tt the transistor step settles in 34.7 ns against 28.9 ns in the model, so the row misses at 20.1% where the 1x run gives 6.6%, while at ff it comes to 17.7% against 23.8% at 1x. Doubling the wire loads moves the transistor time constant by up to 2.4 ns (tt, 32.3 to 34.7 ns) and the model's by up to 1.5 ns, and at tt the two move apart. The miss at tt is listed beside the open ``model_agreement`` row, and the jitter of 5.16 ps at ff is printed only, the row being held at ss.

.. include:: wires_loop.rst
