Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that stands now.

DCO and bias
------------

Enable switch drop
   A 64-fin enable switch in the bias path dropped 65 mV, which moved the bias current and the corner spread. It is now 512 fins.

Equalization by copies alone
   Fine-bank copies with fitted linear weights left about 24% of fine gain spread, because the fast corner's window takes in the band where c5 switches. Every fine bit now also carries a capacitor on its switched plate (2.71 times the bit), so its step grows with the capacitance switched in and follows the square law of the fine gain.

Hole near 4 GHz at the slow corner
   With the plate capacitors no band at the slow corner reached 3.92 to 4.05 GHz, and the overlap figure missed it because it only counts bands inside the window. The ring current was raised about 11% and the coarse unit about 17%, and the dco bench now prints ``gap_mhz`` and fails on any unreached part of the window.

Sweep read during start-up
   The sweep measured two to six periods after a ``uic`` start, while the bias nodes still settled, and read 0.6% high at 4 GHz. It now lets eight periods pass first. The preset for the dco bench's own figure then sat too near the top of the slow corner's band 2 for 4.08 GHz, and it was moved to 3.92 GHz, the same side as the loop's preset.

Count chain
-----------

Inline comments on device lines
   ngspice takes a ``*`` after the device parameters as an unknown parameter, so size comments on device lines use ``$``.

MOS capacitors in the delay line
   Loads with drain, source and body on one rail gave a singular matrix at the fast corner. They are dummy inverter gates now.

late_p at the slow corner
   ``late_p`` reached 151 ps with 6-fin loads, and 157 ps with doubled wire loads, above its 150 ps bound. The stages are now 3 fins at 100 nm with 12- and 27-fin gate loads, so the wire is a small share of each load (125 ps, 137 ps with doubled wires).

Operating point of the count chain
   The dynamic TSPC nodes and the latches have no operating point that converges. The count bench starts with ``uic`` and ``.ic`` on every state node, from a ring that has already run alone for 4 ns, because the ring period drifts for about 2 ns after a cold start.

Closed loop
-----------

Kit buffer netlist
   The kit's buffer netlist carries its layout parasitics, with resistors down to 0.03 ohm. Fifteen of them on the code lines took the closed-loop transient from 22 s to over 14 minutes for 6 ns. The kit buffer is now taken from the kit's schematic netlist, with the project's wire load on each line.

Time step at the fast corner
   At the fast corner a 5 ps largest step collapsed (time step too small) 0.7 ns after the bias turned on, with SPARSE and KLU, trap and gear, and with tighter trtol or trap damping alike. A 4 ps or 3 ps step runs through. A rerun with a smaller step after the abort was tried first, and the abort still voids the run, so every loop run now takes a 4 ps step (62 steps a DCO period).

Glitch at the fine code's major carry (open)
   In the typical loop run the code stepped from 127 to 133 across the fine bank's major carry, and the clock ran 0.5% slow for that one reference cycle, although the static sweep is monotonic there (3.1 MHz from 127 to 128 against a 2.0 MHz step). The skew was inside the dco. Each fine bit was inverted by a 2-fin inverter that drove its switch directly, so the bit-7 gate (2245 fins, about 150 fF) crossed half supply about 370 ps after bit 0, and for that time the bank held nearly all its capacitance. The kit buffers load every line alike and were not the cause. Each line now passes three inverters at a fan-out of about 10, with dummy gates that give every bit the stage loads of bit 7, and the eight switch gates cross half supply within 8 ps of each other at tt.

   The carry bench then showed a second cause, which is still open. A fine switch that closes pulls its floating plate node from about half the voltage of node a to ground, and the plate's charge reaches node a as one kick. At 127 to 128 bits 0 to 6 close together, and one period came out 8.7 ps short at tt (66 fine steps), and between 17 ps short and 7 ps long as the step was moved across the ring period. A fine-code change timed to a fixed ring phase, so that each plate closes at the voltage at which it opened, is the fix to try next. Thermometer-coded upper bits only shrink the closing charge at the carries.

Time constant of the start transient
   The loop's settling from the preset code mixes in the bias start-up, which moves the first counts, and at the typical corner the frequency settled within four cycles, too few for a time constant. The model and the transistors are now compared on a 0.75 ns reference phase step taken after lock, at cycle 42.

Operating point of the loop deck
   The transient's operating point failed (gmin and source stepping both gave up) once the ring sat between the d_cosim bridges. A ring has no stable operating point to start from. The loop deck now starts with ``uic`` from ``.ic`` values on the three ring nodes.

Unknown state from the input bridge
   With ``in_low`` below ``in_high`` the ``adc_bridge`` passes an unknown state for a step while its input crosses the gap, and Icarus takes 0 to x and x to 1 as two rising edges, so a counter advanced twice a clock. Both thresholds are now ``vdd/2``.

Bit order of XSPICE vectors
   The first node of a bridge or ``d_cosim`` vector is the top bit of the Verilog port, not bit 0. The loop deck lists every vector from its top bit down.

d_cosim output delay
   ``d_cosim`` delays its outputs by 1 ns unless told otherwise, which moved the bias enable and every code change by a quarter of a reference cycle. The deck sets ``delay`` to 10 ps.

Logic
-----

Lock cleared and set again at once
   After a loss of lock, the 16-cycle sum could still lie inside ±2 just after a phase step that came back, so lock returned in the next cycle. Lock now needs 16 fresh cycles after a loss.

First count taken with the bias off
   After a preset start the first sample was taken before the bias turned on, which gave e near -6N and sent the code to a rail. That sample is discarded and the next one only sets the previous count.

Model
-----

Time constant fit on quantized traces
   Ending the fit window at the last sample above 10% of the initial error made the fit fail on quantized traces at N = 8. The window now ends at the first sample below 10%.

Time constant and start phase
   Count quantization moved the fitted time constant of one run by about 12% with the start phase. The model's time constant is now fitted to the mean of eight runs from evenly spaced start phases.
