Fine carry
==========

Row ``fine_carry`` of the ``carry`` bench: the worst single DCO period while the fine code steps both ways across 127/128, 63/64 and 191/192, outside the range of the old and new static periods, in fine steps. The project's bound is 2. All figures are from schematic simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - #
     - What was tried
     - Figure (tt, ss, ff)
     - Run
   * - 1
     - Each fine bit driven by three inverters at a fan-out of about 10, with dummy gates so that every bit sees the stage loads of bit 7. The switch gates now cross half supply within 7.0 to 8.5 ps of each other, against 300 to 396 ps with the 2-fin inverters.
     - 66.5, 69.7, 67.2 steps
     - ``signoff sim signoff/tileclk.toml carry --corner tt`` (and ss, ff), schematic
   * - 2
     - The fine code retimed by a flop a bit, clocked from node a, so that every switch closes at the same ring phase. The kick no longer depended on when the step came, but stayed near -7.7 ps and -2.3 ps on the two carries measured. Not committed.
     - about 58 steps (7.7 ps) at tt
     - scratch deck at tt, outside the repository, schematic

   * - 3
     - The fine code taken into the bit drivers through latches transparent while node a is low and c high (a nor of a and inverted c, pass gates and clocked keepers, 1 to 3 fins). The switches change during a's low phase at tt but near its rising edge at ss, and plates left open since the start still kick when they close. Not committed.
     - 32.9, 74.5, 7.95 steps
     - ``signoff sim signoff/tileclk.toml carry --corner tt`` (and ss, ff) on a patched copy, schematic
   * - 4
     - A bleed from each fine plate node to ground, 0.5 ns with the bit's plates, so that an open plate rests at ground and no longer at the charge of its opening (made for the loop's fine gain, see ``doc/failures.rst``). In the design.
     - 54.8, 22.95, 42.6 steps
     - ``signoff sim signoff/tileclk.toml carry --corner tt`` (and ss, ff), schematic

The remaining cause is charge, not timing. A fine switch that closes pulls its floating plate from about half the voltage of node a to ground, and that charge reaches node a as one kick. A plate closes without a kick only at the voltage at which it opened, and node a swings only between about 0.07 and 0.59 V, so it never reaches ground. A latch fixes no phase, since a code that arrives while it is open passes straight through, and its delay grows at ss while the ring still runs at 4 GHz. With every plate opened once by the latch before the step, the kick fell to 0.30 ps at tt (about 2.3 steps) but stayed at 2.05 ps at ss (scratch deck). A further attempt needs an edge-triggered capture that lands the switches at a's minimum at every corner, and a small reset device on each plate, pulsed at a's minimum, that gives an open plate a fixed voltage whatever its history. With the bleeds of attempt 4 an open plate rests at ground, so a closing switch moves it only by the swing it follows, about 0.27 of node a's around its mean, and the kick falls but stays many steps. The row stays on the pending list as unmet with its best figures, 32.9 (tt, attempt 3, not committed), 22.95 (ss, attempt 4) and 7.95 (ff, attempt 3, not committed); the design as committed gives 54.8, 22.95 and 42.6.
