Noise sources of the ring
=========================

The jitter estimate rests on two measured inputs of the ring at its 4 GHz code: the impulse sensitivity of each node that a noise current enters, and the noise current that each device puts into that node at each point of the cycle. ``bench/noise.py`` measures both on the transistor schematic at one corner. Its entry point ``measure(corner, coarse, fine, folder)`` returns a ``NoiseData`` (``model/noise_sources.py``) and writes it to ``noise.json`` in the folder, with the run's own figures in ``measure.json``. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure below is an estimate from simulated sensitivities and ``.noise``.

Operating point
---------------

``bench/kick.sp`` holds ``dco_core`` at the given code, with every code line and the enable driven through 1 kOhm and 2 fF on each tap, as in the tuning sweep. The ring starts cold from ``.ic`` on its three nodes and runs for 10 periods with trap integration at a 1 ps step, about 250 steps a period. The next full period, from a rising crossing of node a at half supply, is sampled at K = 20 evenly spaced phases. These voltages of a, b, c, nbias, pbias and the three taps are the bias points of the noise runs.

Impulse sensitivity
-------------------

One transient of the same deck carries every kick. It repeats the operating-point run up to its end and then kicks node a, b, c, nbias and pbias at each of the 20 phases (100 kicks), and node a again with half and double charge at phases 0, 3 and 10 (6 kicks). A fixed seed shuffles all 106 kicks together, so that a slow drift does not line up with phase or node. Each kick is a PWL current pulse with 5 ps edges and 5 ps flat top, whose charge is 1% of the supply times the node's capacitance. The capacitance is read from an ac run at 1 GHz at four of the bias points, with every held node at ac ground.

A kick also disturbs the ring's amplitude for part of a period. The crossings of a, b and c at half supply, rising and falling, are fitted together as whole periods plus a common drift (a cubic spline on knots about 8 periods apart), a slow drift of each edge type against the others (knots about 32 periods apart) and one step per kick. Edges within 0.7 periods after a kick's start are left out, and the next kick comes after 0.3 periods of clean edges. The step divided by the kick's charge is the sensitivity in s/C, positive when the edges come later. Each kick's phase is read from the last rising edge of node a before it, because earlier kicks move the ring by up to a few ps from the planned phase, and the values are interpolated onto the 20 phases. The fit fails when an edge is missing, when a kick has no clean edge after it, or when its rms residual exceeds 10% of the median shift.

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

All figures are from the schematic with estimated wire loads, at the 4 GHz code of each corner's tuning table (nearest the middle of the fine range), run standalone through ``python3 -m bench.noise`` on header and cell files that ``signoff sim`` wrote. The rms sensitivity is over the 20 phases. White and flicker are the sums over each group's sources at the rising (phase 0) and falling (phase 0.5) crossing of node a, and the corner is their ratio. The white period jitter is the square root of T/2 times the cycle mean of the sum of sensitivity squared times white level over the group.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss
     - tt
     - ff
   * - Code (coarse, fine), frequency
     - 2, 185, 3.990 GHz
     - @TT_CODE@
     - @FF_CODE@
   * - Kick charge a, b, c, nbias, pbias (fC)
     - 4.33, 1.76, 1.75, 0.84, 0.89
     - @TT_Q@
     - @FF_Q@
   * - rms sensitivity a, b, c, nbias, pbias (s/C)
     - 214, 275, 233, 409, 375
     - @TT_ISF@
     - @FF_ISF@
   * - Linearity, worst of the six kicks (share of node a's rms)
     - 0.017 at half size, 0.18 at double size (phase 3)
     - @TT_LIN@
     - @FF_LIN@
   * - Fit residual (fs rms)
     - 3.3
     - @TT_RES@
     - @FF_RES@
   * - Ring white, rise and fall (A²/Hz)
     - 1.15e-21, 1.10e-21
     - @TT_RW@
     - @FF_RW@
   * - Ring flicker corner, rise and fall
     - 178 kHz, 393 kHz
     - @TT_RC@
     - @FF_RC@
   * - Mirror white, rise and fall (A²/Hz)
     - 2.42e-22, 2.43e-22
     - @TT_MW@
     - @FF_MW@
   * - Mirror flicker corner, rise and fall
     - 799 kHz, 818 kHz
     - @TT_MC@
     - @FF_MC@
   * - White period jitter, ring and mirror (fs)
     - 84, 69
     - @TT_PJ@
     - @FF_PJ@
   * - ``tap_jitter_s`` (fs)
     - 216 (tap a, falling)
     - @TT_TAP@
     - @FF_TAP@
   * - CPU and wall time of ``measure`` on one core (s)
     - 308, 318
     - @TT_CPU@
     - @FF_CPU@

The ring nodes' sensitivity averages -11 to -25 s/C over the cycle against an rms of 210 to 280, while the bias nodes' stays one-signed (nbias near -400, pbias near +360 s/C at ss). Flicker of the mirror therefore moves the ring's frequency directly, and its corner near 0.8 MHz at ss lies inside the loop bandwidth.

The sensitivity of nbias and pbias holds below the bias nodes' own pole, because a kick there decays through the mirror's diodes over a fraction of a period and the fit counts its whole effect. The CPU times were taken while other simulations shared the machine's eight cores.

Not run
-------

The bench has no ``[[bench]]`` entry of its own and no model bench calls it yet. It was not run with doubled wire loads or at the crossings of ``make crossings``.
