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

The remaining cause is charge, not timing. A fine switch that closes pulls its floating plate from about half the voltage of node a to ground, and that charge reaches node a as one kick. A plate closes without a kick only at the voltage at which it opened, so a third attempt needs the switches closed at a matched ring phase together with dummy switches that cancel the channel charge. It has not been made, so the row stays on the pending list as unmet and is not yet out of reach.
