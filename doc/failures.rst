Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that stands now.

Closed loop
-----------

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
