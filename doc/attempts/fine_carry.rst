Fine carry
==========

Row ``fine_carry`` of the ``carry`` bench: the worst single DCO period while the fine code steps both ways across 127/128, 63/64 and 191/192, outside the range of the old and new static periods, in fine steps. The project's bound is 2. All figures are from schematic simulation. Attempts 1 to 4 were measured with one step each way, the code moved by a ramp at a fixed time. From attempt 5 on, the bench as changed with the design (branch ``fine-bank-pulse``) drives a 500-ohm reference that rises at 8 phases of the ring, one change each, moves the code lines 20 ps after each rise through the kit buffers, and lowers the reference 2 ns later. Each change is judged from the code lines' move to 1.5 ns after the reference falls, so that a code taken up early also counts.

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

   * - 5
     - A plate reset pulse at node a's bottom, a nor of a and b, buffered by three inverters and applied through a nand as each bit's last stage, so that every open switch closes for about 40 ps every period. A TSPC flop a bit, clocked by the pulse through a clock gate whose enable is ref latched while the pulse is low. At the phase where ref rose just as the gate's latch closed, the flops got a runt clock and bit 7 flipped alone, so the ring ran near code 255 until the next load. Not committed.
     - ss 134.4 steps (-4.90%), 3.41 at the other phases; tt and ff not run
     - ``signoff sim signoff/tileclk.toml carry --corner ss`` on a scratch copy of 946068b with the bench of this change, schematic
   * - 6
     - As 5, with the flops clocked by every pulse and a select in front of each flop, its code line while ref is low and its own bit while ref is high, and with the flop and inverter sized at a fan-out of about 5. Ref's rise is safe, since both select inputs are equal until the code moves. At ref's fall the select moved while a pulse sampled it at two phases (63/64 at 0.36, 191/192 at 0.99), and the code loaded over two pulses. Not committed.
     - ss 49.3 steps (-1.88%), 2.26 at the other phases; tt and ff not run
     - as 5
   * - 7
     - As 6, with the hold released only at b's fall, half a period from the pulse: ref is taken by a TSPC flop clocked from b, and the select holds while ref or that flop is high. Every phase now loads the whole code at one pulse. At ss the flops' lines reached the nands only 8 to 12 ps before the pulse ended, and 128 to 127 still gave one long period. Not committed.
     - ss 2.25 steps (+0.081%), ff 0.13 (+0.0097%); tt not run
     - as 5, at ss and ff
   * - 8
     - As 7 without the plate bleeds, on 127/128 only at ss. The bleeds stay, since the figure grew.
     - ss 2.44 steps (+0.087%) on 127/128
     - ``bench.carry.run_phases`` at band 2 on a scratch copy of 946068b, step taken as 92.8 fs from attempt 7, schematic
   * - 9
     - As 7, with the pulse ended later by a nor of a and b delayed by two inverters, two inverter delays after b's own edge, so that the flops' lines have that much longer to settle at ss. Not in the design, see below.
     - tt 0.51 steps (+0.043%), ss 0.36 (+0.012%), ff 0.098 (+0.072%)
     - ``signoff sim signoff/tileclk.toml carry --corner ss`` (and ff) on a scratch copy of 946068b with the files of 28d6fc9, tt on 28d6fc9 (branch ``fine-bank-pulse``), schematic
   * - 10
     - As 9, with the fine bank, its gain copies, its bleeds and the bits' nands scaled up by 1.154 (a 1.5 fF unit), and the pulse's last inverter from 65 to 75 fins. The bank's larger off capacitance moved band 1 down by about 150 MHz at ss, while the fine range of band 1 grew only by 5% (252 to 265 MHz). Band 2 then ended at 3.920 GHz and band 1 began at 4.086 GHz, so no band reached 4 GHz. Not committed.
     - no figure, the carry bench found no band for 4 GHz at ss
     - ``signoff sim signoff/tileclk.toml carry --corner ss`` on 8a43209 with the change uncommitted, and a scratch sweep of band 1 at ss, schematic
   * - 11
     - As 9, with the pulse started by a delayed by two inverters, once a has settled near ground, and ended by b delayed by four, so that its width stays that of attempt 9. Scratch sweeps of band 2 at ss gave a fine gain of 1.276 MHz a code with the pulse of attempt 9, 1.426 with the pulse ended at b itself, 1.261 with it ended two inverters later, and 1.473 with it started two inverters later, whichever its end. A switch that the pulse closes while a still falls loads the ring as a closed bit. The series nodes of the logic also got the 0.15 fF wire load. Not in the design: on the branch ``fine-bank-range`` (7e20586), see below.
     - ss 1.15 steps (+0.043%), ff 0.080 (+0.081%); tt not run
     - ``signoff sim signoff/tileclk.toml carry --corner ss`` (and ff) on 7e20586, schematic
   * - 12
     - As 11, with a diffusion load of 0.2 fF a fin on each series node of the logic in place of its wire load, so that the sweeps run at their own steps again at ss (``doc/failures.rst``). The loads slowed the flops and selects, and at ss the moved lines spread over 2.6 to 3.0 ns. Reverted.
     - ss 162.5 steps (-5.94%), ff 139.7 (-10.6%), line skew 3,018 and 2,640 ps
     - ``signoff sim signoff/tileclk.toml carry --corner ss`` (and ff) on a scratch copy of 7e20586 with the loads of dc6d62d written as wire loads, equal at the corners' wire scale of 1, and the band search at 2 ps, schematic

The cause was charge, as attempts 1 to 4 showed: a fine switch that closes pulls its floating plate to ground, and that charge reaches node a as one kick. Attempt 9 removes the kick by giving every open plate a known voltage at a known ring phase. The pulse closes every open switch at node a's bottom, so each open plate is reset to ground there every period, and a switch that changes state does so inside the pulse, where its plate already is. The code changes only at a pulse, through a flop a bit. Attempts 5 and 6 show that the load must not be started by an asynchronous edge near the pulse: a gated clock gave runt clocks when ref rose as the gate closed, and a select that followed ref's fall directly moved while a pulse sampled it. In attempt 9 a rise of ref holds the flops at once, which is safe because the line and the held bit are equal until the code moves, and the hold ends only at the fall of b, half a period from the pulse. Attempt 7 shows that the lines must settle well inside the pulse at ss, and attempt 8 that the bleeds still help a little.

Attempts 9 and 11 are not merged, because of what follows. Attempt 9 adds 111 devices to ``dco`` (154 to 265), so the loop's deck grows from 724 to 835 devices. The carry bench's fine step near 4 GHz moved from 96.4 to 83.4 fs at ss (-13.5%, band 2) and from 186.0 to 182.5 fs at ff (-1.9%, band 18 both), against the same bench's static periods on 946068b, since the open switches are closed for part of every period and the pulse is widest against the period at ss. The band search of the carry bench needs a 2 ps time step at ff (see ``doc/failures.rst``), and with the eight phases the bench takes 1,320, 1,261 and 1,444 s of ngspice CPU at tt, ss and ff, against 144 s at ss on 946068b.

The branch ``fine-bank-wire`` (3395ec6) wires the new ``ref`` port into every other deck. ``tileclk_analog`` and the count slice take ``ref`` itself and not the buffered ``refb``, because on ``refb`` the flops' hold began 23.9 ps after a reference edge and the code lines moved at 24.1 ps, a margin of 0.2 ps, against 9.7 and 23.7 ps on ``ref`` (loop deck at tt to the first code change, 2 ps step). The static decks tie the port to ground. The loop bench's own sweep now moves the lines just after a rising reference edge and reads each code one reference cycle from 1 ns after the next falling edge, 8 ns a code against 5.25. Short runs of each deck at tt parse and start, and the count bench at tt met its row with its code search at a 2 ps step (0 glitches, 96 offsets, 231 s of ngspice CPU). The noise deck's operating point does not converge at some of its phase points with the new flops, and the model still applies a new code at the rising reference edge, where the transistors now take it half a reference cycle later. The other benches' sweeps also need a largest step of about 4 ps or less (``doc/failures.rst``). The planted ``dco_bit7_taper_reversed`` slip no longer applies to ``spice/dco.sp``, while ``dco_bit7_driver`` was moved to the inverter before the bit-7 nand. Under it the carry bench at ss gives a line skew of 92.4 ps and 50.8 fine steps (scratch copy of 28d6fc9 with the patch applied, ``signoff sim signoff/tileclk.toml carry --corner ss``), so ``fine_line_skew`` still catches it; the signoff fault run itself was not made.

The static tuning moved more than the carry bench's step shows. The dco bench at ss, on a scratch copy of 28d6fc9 with the sweep's largest step cut from 10 to 4 ps (``signoff sim signoff/tileclk.toml dco --corner ss``, schematic, 362 s of ngspice CPU), gives the figures below against the whole run on 5ee7483. With attempt 9 the band overlap misses its bound of 10% at ss, and attempt 11 wins the fine range back. tt and ff were not run.

.. list-table::
   :header-rows: 1

   * - Figure at ss
     - 5ee7483
     - Attempt 9
     - Attempt 11
     - Attempt 12
   * - Band 0 at fine 0 (GHz)
     - 4.49
     - 4.483
     - 4.484
     - 4.485
   * - Band 63 at fine 255 (GHz)
     - 0.75
     - 0.740
     - 0.739
     - 0.739
   * - Band overlap (%)
     - 22.2
     - 9.99
     - 19.2
     - 21.2
   * - Fine gain spread (%)
     - 7.2
     - 14.2
     - 9.04
     - 8.63
   * - Fine gain of the 4 GHz band (MHz per code)
     - 1.468
     - 1.254 (-14.6%)
     - 1.474
     - 1.453

Attempt 11 wins the fine range back by moving the pulse, not by a larger bank. The dco bench at ss gives the figures in the last two columns above, the column of attempt 12 measured at the sweep's own steps and that of attempt 11 at a 4 ps step. Attempt 11 was run on a scratch copy of 7e20586 with the sweep's largest step cut from 10 to 4 ps, since it still aborted at its own steps (473 s of ngspice CPU), and attempt 12 on the same scratch copy as its carry runs at the sweep's own steps (290 s). The carry bench's fine step near 4 GHz is back at 96.9 fs at ss (band 2, attempt 11) against 96.4 fs on 946068b and 83.4 fs in attempt 9, and 189.6 fs at ff (band 19). At ss every change from 127 to 128 now runs 0.57 to 0.72 fine steps outside the two static periods, where attempt 9 stayed within 0.36, so the carry figure keeps less margin to its bound. Attempt 11 adds eight devices to ``dco`` (265 to 273), the delay inverters of the pulse, and 41 wire loads, so the loop's deck grows to 843 devices. The carry bench took 1,515 and 1,724 s of ngspice CPU at ss and ff. At its own steps the dco bench still aborts at tt, ss and ff (``signoff sim signoff/tileclk.toml dco`` on 7e20586), and the carry bench's band search keeps its 2 ps step. On the loads of attempt 12 the dco bench ran at its own steps at ss and tt (290 and 559 s), with an overlap of 21.2% and 52.9%, a spread of 8.63% and 8.31% and a fine gain of 1.453 and 2.208 MHz a code, and aborted at ff. The carry bench at tt was not run on attempt 11.

The row stays on the pending list. Before either branch can be merged, the sweeps' time-step aborts must be fixed in the circuit (``doc/failures.rst``), the wiring of ``fine-bank-wire`` joined with attempt 11, the noise deck's operating point made to converge, the model given the half-cycle code delay, the taper slip rewritten for the new drivers, and every bench run at every corner. The carry bench at 8 phases also takes about ten times its CPU of today.
