Noise sources of the ring
=========================

The jitter estimate rests on two measured inputs of the ring at its 4 GHz code: the impulse sensitivity of each node that a noise current enters, and the noise current that each device puts into that node at each point of the cycle. ``bench/noise.py`` measures both on the transistor schematic at one corner. Its entry point ``measure(corner, coarse, fine, folder)`` returns a ``NoiseData`` (``model/noise_sources.py``) and writes it to ``noise.json`` in the folder, with the run's own figures in ``measure.json``. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure below is an estimate from simulated sensitivities and ``.noise``.

Operating point
---------------

``bench/kick.sp`` holds ``dco_core`` at the given code, with every code line and the enable driven through 1 kOhm and 2 fF on each tap, as in the tuning sweep. The ring starts cold from ``.ic`` on its three nodes and runs for 10 periods with trap integration at a 1 ps step, about 250 steps a period. The next full period, from a rising crossing of node a at half supply, is sampled at K = 20 evenly spaced phases. These voltages of a, b, c, nbias, pbias and the three taps are the bias points of the noise runs.

Impulse sensitivity
-------------------

One transient of the same deck carries every kick. It repeats the operating-point run up to its end and then kicks node a, b, c, nbias and pbias at each of the 20 phases (100 kicks), and node a again with half and double charge at phases 0, 3 and 10 (6 kicks). The kicks of each node come in one block in a seeded random order of phases, and the blocks in a seeded random order of nodes, with node a's block also holding the linearity kicks. Each kick is a PWL current pulse with 5 ps edges and 5 ps flat top, whose charge is 1% of the supply times the node's capacitance. The capacitance is read from an ac run at 1 GHz at four of the bias points, with every held node at ac ground.

A kick also disturbs the ring's amplitude for part of a period. The crossings of a, b and c at half supply, rising and falling, are fitted together as whole periods plus a common drift (a cubic spline on knots about 8 periods apart), a slow drift of each edge type against the others (knots about 32 periods apart) and one step per kick. Edges within 0.7 periods after a kick's start are left out, and the next kick comes after 0.3 periods of clean edges. The step divided by the kick's charge is the sensitivity in s/C, positive when the edges come later. The ring's period keeps settling by about 1 ps over a run of about 170 periods (250.6 to 251.6 ps at ss), so a late kick lands up to a third of a period from its planned phase. Each kick's phase is therefore read from the last rising edge of node a before it, and the values are interpolated onto the 20 phases. Within one block the phase error changes little, so each node's phases stay spread. The fit fails when an edge is missing, when a kick has no clean edge after it, when its rms residual exceeds 10% of the median shift, or when a node's kicks leave more than 0.15 of the period without a sample.

Device noise
------------

``bench/noise.sp`` holds a, b, c, nbias, pbias and the three taps at the voltages of one bias point through a 0 V source in series with a dc source, so that every device sits at its bias of that phase while the internal nodes of the stages settle to their dc point. A 1 ohm CCVS turns the current of one held node into the output of a ``.noise`` run (1 kHz to 1 GHz, two points a decade, ``sqrnoise``). Each of the 20 bias points takes five runs, one for each node. The runs use SPARSE, which the bench checks in the log, because KLU breaks ``.noise``. A cold Newton start fails on this deck and gmin stepping then meets a singular matrix at the unused thermal node of some off switches, so the deck sets ``gminsteps=0`` and converges by source stepping.

Each device's total spectrum into each node is fitted as white + flicker / f. A device enters the node that takes most of its noise, and becomes a source when it reaches 0.1% of that node's noise at some phase. The sources must carry all but 1% of every node's noise (0.015% is left out at ss), and the devices of ``dco_core`` must carry 99% of the total of every run. At two bias points every part of every device (``_id``, ``_1overf``, the gate and resistor parts) is written out, and a negative or undefined part fails the run, which catches the negative thermal noise that a fully-on switch can give.

The sources come out as the topology says: the starving and inverter devices of each stage feed the node that the stage drives (stage a to b into b, b to c into c, c to a into a), the mirror's diode, resistor and supply switch feed nbias, and its copy, pmos diode and degeneration resistor feed pbias. The fine and coarse switches, bleeds and line drivers stay below the 0.1% share. The tap buffers put no noise into the ring, because their outputs are held, so the tap group has no source.

Tap jitter
----------

The taps are sampled, so their noise does not accumulate. Each tap is held at half supply at the instant of each of its edges, with the other nodes at their voltages of that instant, and its output noise current and dc current are read. The output integrates its noise current over its own delay from the input's half-supply crossing, so the noise charge has variance white · delay / 2 plus the flicker part over the same window from 1 MHz up. ``tap_jitter_s`` is the square root of that divided by the dc current, which is the output's charge rate at the crossing, for the worst of the six tap edges. White noise over the delay sets it.

Results
-------

All figures are from the schematic with estimated wire loads, at the code that ``preset_code`` gives for 4.0 GHz from the corner's table in ``tests/cases``, run standalone through ``python3 -m bench.noise`` on header and cell files that ``signoff sim`` wrote. The rms sensitivity is over the 20 phases. White and flicker are the sums over each group's sources at the rising (phase 0) and falling (phase 0.5) crossing of node a, and the corner is their ratio. The white period jitter is the square root of T/2 times the cycle mean of the sum of sensitivity squared times white level over the group.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss
     - tt
     - ff
   * - Code (coarse, fine), frequency
     - 2, 185, 3.990 GHz
     - 8, 127, 3.963 GHz
     - 19, 123, 3.925 GHz
   * - Node capacitance a, b, c, nbias, pbias (fF)
     - 652, 265, 263, 126, 135
     - 1026, 389, 383, 158, 167
     - 1506, 577, 565, 208, 219
   * - Kick charge a, b, c, nbias, pbias (fC)
     - 4.33, 1.76, 1.75, 0.84, 0.89
     - 7.18, 2.72, 2.68, 1.11, 1.17
     - 11.07, 4.24, 4.16, 1.53, 1.61
   * - rms sensitivity a, b, c, nbias, pbias (s/C)
     - 223, 292, 217, 371, 372
     - 149, 205, 151, 380, 294
     - 96, 130, 96, 356, 198
   * - Linearity, worst kick at half and at double size (share of node a's rms)
     - 0.034, 0.007
     - 0.024, 0.033
     - 0.016, 0.019
   * - Fit residual (fs rms), widest phase gap (period)
     - 3.0, 0.118
     - 2.0, 0.085
     - 2.2, 0.073
   * - Ring white, rise and fall (A²/Hz)
     - 1.15e-21, 1.10e-21
     - 1.35e-21, 1.37e-21
     - 1.66e-21, 1.80e-21
   * - Ring flicker corner, rise and fall
     - 178 kHz, 393 kHz
     - 339 kHz, 597 kHz
     - 590 kHz, 718 kHz
   * - Mirror white, rise and fall (A²/Hz)
     - 2.42e-22, 2.43e-22
     - 2.57e-22, 2.58e-22
     - 2.87e-22, 2.88e-22
   * - Mirror flicker corner, rise and fall
     - 799 kHz, 818 kHz
     - 1.11 MHz, 1.13 MHz
     - 1.35 MHz, 1.38 MHz
   * - White period jitter, ring and mirror (fs)
     - 86, 65
     - 65, 61
     - 48, 55
   * - ``tap_jitter_s`` (fs)
     - 216 (tap a, falling)
     - 144 (tap a, falling)
     - 118 (tap a, rising)
   * - CPU and wall time of ``measure`` on one core (s)
     - 222, 228
     - 219, 224
     - 321, 342

The ring nodes' sensitivity averages -28 to -5 s/C over the cycle at ss against an rms of 217 to 292, while the bias nodes' stays one-signed (mean -357 s/C on nbias and +361 s/C on pbias at ss). Flicker of the mirror therefore moves the ring's frequency directly, and its corner near 0.8 MHz at ss lies inside the loop bandwidth.

The sensitivity of nbias and pbias holds below the bias nodes' own pole, because a kick there decays through the mirror's diodes over a fraction of a period and the fit counts its whole effect. The CPU times were taken while other simulations shared the machine's eight cores, and they move with that load: a second ss run beside the ff run took 322 s and gave a byte-identical ``noise.json``.

Standalone run
--------------

``python3 -m bench.noise`` takes the header and cell files of a ``signoff sim`` run of any bench with ``dco_core``'s cells (``spec/BENCH/CORNER/header.spice`` and ``cells.spice``), the corner's name, supply and temperature, and the code::

   python3 -m bench.noise --header H --netlist N --corner ss --vdd 0.665 --temp 125 --code 2 185 --out build/noise_ss

It prints ``f0_ghz``, ``tap_jitter_fs`` and the group figures of the table. ``--jobs 2`` splits the noise runs and the kicks over two ngspice processes, each with its own folder, which costs one more settling run.

Not run
-------

The bench has no ``[[bench]]`` entry of its own and no model bench calls it yet. It was not run with doubled wire loads (``wire_scale = 2``) or at the temperature and supply crossings.
