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
   The sweep measured two to six periods after a ``uic`` start, while the bias nodes still settled, and read 0.6% high at 4 GHz. It now lets twelve periods pass first and measures the eight after them. The preset for the dco bench's own figure then sat too near the top of the slow corner's band 2 for 4.08 GHz, and it was moved to 3.92 GHz, the same side as the loop's preset.

Clock gate race at the fast corner
   An enable that rose just as the gate's latch closed reached the nand 8 ps after the delayed clock and cut one ``clk_out`` pulse to 117 ps. Dummy gates on the delay inverters now give the latch time to settle, and every pulse is full width at tt, ss and ff.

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

Resumed slices at the default temperature
   A run loaded from an ngspice snapshot (``snload``) and resumed ran the ring 0.12% slower than the same run resumed in place, close to its period at 27 °C. ``snload`` sets the devices up at ngspice's default temperature and only then restores the run's 25 °C, which the devices never see. Every device line of a slice that the mismatch or count bench resumes, with the cells inlined, now carries ``dtemp``, the corner temperature less 27 °C, and the mismatch bench fails at start-up unless a ring resumed from a snapshot keeps its edges within 10 fs of the same run resumed in place.

Resumed runs at the fast corner
   At ff a dco_core run from a ``uic`` start, paused at 0.5 ns and resumed, in place or from a snapshot, stopped 28 ps later on a time step too small at ``en``, and a pause at 0.4 ns stopped it at 1.32 ns. The same run unbroken, with a pause at 0.6 ns, or at 27 °C ran through, and the cause in ngspice was not found. The count bench therefore checks its resumes on its own slice, which starts from a settled ring: the pilot's slice resumed from the first snapshot must keep its tap edges within 0.3 ps of the pilot, which runs unbroken. The dco_core check stays in the mismatch bench, which runs at tt alone.

   A pause is not free either. Each one moves the ring by a few fs against an unbroken run, and the count bench's prefix, paused before each of its 42 to 55 offsets, ends up to 0.12 ps off at ff. The delays from the carry in the count log move by up to 0.2 ps, and the count error at every offset and every figure stay the same.

Closed loop
-----------

Kit buffer netlist
   The kit's buffer netlist carries its layout parasitics, with resistors down to 0.03 ohm. Fifteen of them on the code lines took the closed-loop transient from 22 s to over 14 minutes for 6 ns. The kit buffer is now taken from the kit's schematic netlist, with the project's wire load on each line.

Time step at the fast corner
   At the fast corner a 5 ps largest step collapsed (time step too small) 0.7 ns after the bias turned on, with SPARSE and KLU, trap and gear, and with tighter trtol or trap damping alike. A 4 ps or 3 ps step runs through. A rerun with a smaller step after the abort was tried first, and the abort still voids the run, so every loop run now takes a 4 ps step (62 steps a DCO period).

Glitch at the fine code's major carry (open)
   In the typical loop run the code stepped from 127 to 133 across the fine bank's major carry, and the clock ran 0.5% slow for that one reference cycle, although the static sweep is monotonic there (3.1 MHz from 127 to 128 against a 2.0 MHz step). The skew was inside the dco. Each fine bit was inverted by a 2-fin inverter that drove its switch directly, so the bit-7 gate (2245 fins, about 150 fF) crossed half supply about 370 ps after bit 0, and for that time the bank held nearly all its capacitance. The kit buffers load every line alike and were not the cause. Each line now passes three inverters at a fan-out of about 10, with dummy gates that give every bit the stage loads of bit 7, and the eight switch gates cross half supply within 8 ps of each other at tt.

   The carry bench then showed a second cause, which is still open. A fine switch that closes pulls its floating plate node from about half the voltage of node a to ground, and the plate's charge reaches node a as one kick. At 127 to 128 bits 0 to 6 close together, and one period came out 8.7 ps short at tt (66 fine steps), and between 17 ps short and 7 ps long as the step was moved across the ring period. A fine-code change timed to a fixed ring phase, so that each plate closes at the voltage at which it opened, is the fix to try next. Thermometer-coded upper bits only shrink the closing charge at the carries.

Fine carry kick, measured
   The 127/128 carry was stepped up and back at eight ring phases at ss and ff, with node a, the plate nodes fb0 to fb7 and the switch gates fn0 to fn7 saved. The deck is ``bench/carry.sp`` timed by ``bench/carry_step.py`` as in the model bench, at coarse 2 (ss) and 18 (ff), on 946068b (scratch deck outside the repository, schematic simulation, one ngspice thread). The coarse codes and the fine steps, 96.39 fs at ss and 185.99 fs at ff, come from ``signoff sim signoff/tileclk.toml carry`` at each corner on the same commit, which gave 22.95 and 42.63 steps as before. Over the eight phases the worst period lay 2.1 to 62.7 steps outside the static range at ss and 1.4 to 59.2 at ff. The phase is where the select line changed, in periods after a rising ``ta`` edge. The switch gates crossed half supply 70 ps (ss) and 43 ps (ff) after it, all within 7 ps of each other.

   .. list-table:: Periods against the new code's static period
      :header-rows: 1

      * - Corner
        - Phase
        - Way
        - Step across the change (ps)
        - Period with the switches (ps, steps)
        - Next period (ps, steps)
        - Outside the static range (steps)
      * - ss
        - 0.50
        - 127 to 128
        - -7.69
        - -5.94, -61.7
        - -1.48, -15.3
        - 61.7
      * - ss
        - 0.50
        - 128 to 127
        - -7.78
        - -6.15, -63.8
        - -1.48, -15.3
        - 62.7
      * - ss
        - 0.75
        - 127 to 128
        - 0.39
        - 0.31, 3.2
        - 0.02, 0.2
        - 2.1
      * - ss
        - 0.75
        - 128 to 127
        - 0.27
        - 0.25, 2.6
        - 0.02, 0.2
        - 2.6
      * - ff
        - 0.50
        - 127 to 128
        - -14.62
        - -10.79, -58.0
        - -3.28, -17.6
        - 58.0
      * - ff
        - 0.50
        - 128 to 127
        - -14.87
        - -11.23, -60.4
        - -3.30, -17.7
        - 59.2
      * - ff
        - 0.25
        - 127 to 128
        - 0.59
        - 0.67, 3.6
        - -0.02, -0.1
        - 2.5
      * - ff
        - 0.25
        - 128 to 127
        - 0.29
        - 0.26, 1.4
        - -0.02, -0.1
        - 1.4

   The plates below are taken at the gate's 10% and 90% crossings. Times are from the first gate at half supply. Node a ran between 0.069 and 0.546 V (mean 0.31 V) at ss and between 0.084 and 0.625 V (mean 0.35 V) at ff.

   .. list-table:: Switches and node a
      :header-rows: 1

      * - Corner
        - Phase
        - Way
        - a at the gates (V)
        - Closing plates, before and after (mV)
        - Opening plates, before and after (mV)
        - a within 15 mV of its maximum (ps)
        - a within 15 mV of its minimum (ps)
      * - ss
        - 0.50
        - 127 to 128
        - 0.47 to 0.52
        - fb0 to fb6, 85 to 89 and -4
        - fb7, 0 and -37
        - -22 to -2, 226 to 249
        - -157 to -136, 94 to 112
      * - ss
        - 0.50
        - 128 to 127
        - 0.47 to 0.51
        - fb7, 89 and -4
        - fb0 to fb6, 0 and -37 to -39
        - -23 to -3, 226 to 248
        - -159 to -138, 93 to 111
      * - ss
        - 0.75
        - 127 to 128
        - 0.18 to 0.20
        - fb0 to fb6, -10 to -17 and -2
        - fb7, -7 and -31
        - -86 to -65, 171 to 193
        - -222 to -201, 36 to 56
      * - ss
        - 0.75
        - 128 to 127
        - 0.17 to 0.19
        - fb7, -13 and -2
        - fb0 to fb6, -6 to -7 and -30 to -31
        - -88 to -66, 170 to 191
        - -223 to -203, 35 to 54
      * - ff
        - 0.50
        - 127 to 128
        - 0.57 to 0.60
        - fb0 to fb6, 140 to 145 and 0
        - fb7, 2 and -25
        - -246 to -229, 234 to 247
        - -120 to -101, 123 to 127
      * - ff
        - 0.50
        - 128 to 127
        - 0.57 to 0.60
        - fb7, 145 and -1
        - fb0 to fb6, 2 and -27
        - -247 to -229, 233 to 247
        - -121 to -102, 123 to 126
      * - ff
        - 0.25
        - 127 to 128
        - 0.33 to 0.35
        - fb0 to fb6, -28 to -35 and 9
        - fb7, 5 and 15
        - -185 to -168, 64 to 81
        - -59 to -40, 190 to 208
      * - ff
        - 0.25
        - 128 to 127
        - 0.33 to 0.36
        - fb7, -35 and 9
        - fb0 to fb6, 5 to 6 and 12 to 15
        - -184 to -167, 64 to 80
        - -59 to -41, 189 to 207

   An open plate follows node a about ground, between -76 and 87 mV at ss and between -158 and 162 mV at ff, and a closed one stays within 7 mV. The kick is the charge of the closing plates. At the worst phase they close near the top of their swing, within 20 ps after a's peak. At ff that peak itself is cut to 0.60 V by the switches that have begun to close, so a does not come within 15 mV of its usual maximum in that period. That takes 85 to 145 mV off them through Cf, and the period comes out 6 to 11 ps short, with a further 1.5 to 3.3 ps in the next. It comes out short both ways because bit 7 closes from the same voltage on the way down. There the opening plates also fall by 27 to 39 mV as their gates fall, which adds to the loss. At the best phase the closing plates sit within 35 mV of ground, on a's falling flank 35 ps before its minimum at ss and on its rising flank near its mean at ff, and the worst period still lies 1.4 to 2.6 steps outside. A fixed closing phase therefore brings the carry near the bound but not clearly under it.

   The carry bench steps at one time, 5 ns, and at 127/128 it gave 3.9 and 1.1 steps at ss, where its 22.95 comes from 191/192, against up to 63 steps here. Its figure depends on where that time falls in the ring period.

Start transient in the step
   The loop's settling from the preset code mixed in the bias start-up, which moved the first counts, so the model was compared on a reference phase step after lock instead. The simulation wrapper now holds the bias on and the preset codes on the lines while reset is asserted, so the ring runs at the preset code for four reference cycles before the filter starts, and the comparison is on the frequency step from the preset again.

Limit cycle at the fine carry
   In the first loop's ff run (Ki 3.0) the 2-fin fine-bit inverters switched bit 7 up to 570 ps after the edge and bit 6 up to 300 ps. Each upward crossing of 127/128 held the bank near code 0 for part of a period and lost about 0.6 of a sixth, and that count moved the code back across the carry three cycles later, so the loop held a three-cycle cycle of about 1% peak to peak. A cold-start rerun on the old circuit showed it again (-0.634%, +0.404%, +0.156%), and the model shows it with the measured line delays. The drivers are now sized to their switches, and the model has per-line delays.

Fine gain in the loop against the sweep
   Over the codes that the loop crosses, the ring's fine gain was 6% lower, 5% higher and 10% lower than in the sweep at tt, ss and ff, and ``model_agreement`` missed at tt (24.8%, CI run on the gear deck). The cause was the open fine plates: a plate that opens keeps the charge of the ring phase at which it opened, for well over 100 ns, and its off capacitance follows that charge. A sweep from a ``uic`` start and a code reached by a step therefore ran at different frequencies: after a step from 114 to 161 at tt the ring ran 3.1 MHz below the static code at the same time, and after the step back 2.7 MHz below (scratch decks of dco_core, gear at 4 ps). A bleed from each plate node to ground, 0.5 ns with the bit's plates, returns an opened plate to ground within a few periods: the same steps then land within 0.2 MHz of the static codes, and ``agreement_pct`` at tt fell to 6.3% (loop bench alone at tt, schematic).

Time step at a fine-code change
   With the new fine-line drivers and the latched clock gate, trap at 4 ps collapsed at the first code change at tt (29 ns), and gear at 4 ps collapsed at ff (53.9 ns). The deck now uses gear, at 4 ps at tt and ss and 3 ps at ff. With the plate bleeds, gear at 3 ps collapsed at ff again (57 ns), and trap at 3 ps at 2.7 ns; with a 1 Gohm shunt on every node (``rshunt``) a scratch run at ff went on to 80 ns, and a looser ``abstol`` and a 2.5 ps step had passed 57 ns when they were stopped (64 and 58 ns). The deck now has the shunt.

Trap integration with the shunt
   Trap at 4 ps reads the ring within 0.006% of gear at 2 ps, where gear at 4 ps reads 0.17% slow, so the loop deck with its 1 Gohm shunt was run on trap at 4 ps at every corner. It collapsed at tt at 53.0 ns, as the code stepped from 126 to 130 across the major carry, and at ff at 0.43 ns while the bias started. Trap damped to ``xmu`` 0.4 collapsed at ff at 1.07 ns. The ss run was stopped without a collapse after 475 s of CPU. The deck stays on gear, at 4 ps at tt and ss and 3 ps at ff.

Operating point of the loop deck
   The transient's operating point failed (gmin and source stepping both gave up) once the ring sat between the d_cosim bridges. A ring has no stable operating point to start from. The loop deck now starts with ``uic`` from ``.ic`` values on the three ring nodes.

Unknown state from the input bridge
   With ``in_low`` below ``in_high`` the ``adc_bridge`` passes an unknown state for a step while its input crosses the gap, and Icarus takes 0 to x and x to 1 as two rising edges, so a counter advanced twice a clock. Both thresholds are now ``vdd/2``.

Bit order of XSPICE vectors
   The first node of a bridge or ``d_cosim`` vector is the top bit of the Verilog port, not bit 0. The loop deck lists every vector from its top bit down.

d_cosim output delay
   ``d_cosim`` delays its outputs by 1 ns unless told otherwise, which moved the bias enable and every code change by a quarter of a reference cycle. The deck sets ``delay`` to 10 ps.

Time-outs in the whole run
   In the whole run every bench starts at once, and with the carry, model and flow benches grown the load stayed near 15 on 8 cores for half an hour. The dco bench at every corner and the model bench at tt ran past their 30-minute time-outs, and the fast-corner loop needed 58 minutes of wall time for 46 minutes of CPU after waiting 26 minutes for its sweep. The time-outs are now 60 minutes for the dco and model benches and 115 for the loop, and the loop's sweep runs three jobs. The whole run is still far over its aim of 30 minutes.

Loop transients starved of a core
   signoff starts up to eight benches at once and several start three ngspice runs each, so up to 24 runs shared 8 cores and the fast-corner loop transient got 69% of a core (4181 s of wall time for 2887 s of CPU). Every ngspice run but the loop bench's own now runs at nice 10, so the loop transient, the longest single run, keeps a full core.

Sweep length set by the slow corner
   Every sweep code ran 13.5 periods of the slowest band at the slow corner, which is 40 to 65 periods at ff and about 20 s of CPU a code. The sweep now pauses each code once the tap has made its 21 rising edges and measures periods 12 to 20, which costs 6.5 to 14 s a code, and the tables stay within 0.04% of the old ones.

XSPICE lowers trtol
   ngspice sets trtol to 1 for a deck with XSPICE bridges. Keeping 7 cut the fast-corner loop's CPU by 11%, but it moved the settling time constant by 4% and the agreement row from missed to met on a simulator tolerance alone. The loop deck keeps trtol 1.

Carry kick of the closing fine switches (fix not merged)
   A closing fine switch pulls its plate from the voltage it follows to ground, and the charge kicks node a by 54.8, 22.95 and 42.6 fine steps at tt, ss and ff, even with the plate bleeds. The fix on the branch ``fine-bank-pulse`` closes every open switch by a pulse of about 45 ps at node a's bottom every period, so each open plate is reset to ground there, and takes the code into the switches only through a flop a bit that loads at the pulse, so that a switch that changes state does so where its plate already is. Two timing hazards came with it. A clock gate on ref gave the flops a runt clock when ref rose as the gate closed, and a select that followed ref's fall directly moved while a pulse sampled it, so part of the code loaded a period late (134 and 49 steps at ss). The flops now take every pulse, a rise of ref holds them at once, and the hold ends only at the fall of b, half a period from the pulse. The carry bench at 8 reference phases then gives 0.51, 0.36 and 0.10 fine steps at tt, ss and ff (``doc/attempts/fine_carry.rst``, attempt 9). The pulse of attempt 9 took about 15% of the fine gain at ss, where the band overlap fell to 9.99% against 10, because a switch that the pulse closes while a still falls loads the ring as a closed bit. Started two inverters after a falls (attempt 11, branch ``fine-bank-range``), it gives back the range (overlap 19.2% at ss) with 1.15 and 0.080 fine steps at ss and ff. Neither is merged, because of the time-step aborts below.

Sweeps abort with steps above about 4 ps (open)
   With the fine flops and the plate pulse in the dco, the carry bench's band search at ff aborted (time step too small) 0.37 to 0.43 ns after a ``uic`` start at its 4.3 ps step, the dco bench at ss aborted 1.8 ns into band 63 at its 10 ps step, and the loop deck and the count bench's code search aborted at their 4 ps step. A copy of the ff deck with the pulse chain's input tied off aborted the same way, so the pulse alone is not the cause. The node that ngspice names is only the first free node. At ss the series nodes of the new logic had no capacitance but device overlap, since the kit's model has no junction capacitance, and wire loads on them let band 63 at fine 255 run. At ff fast edges on lightly loaded logic nets set it off: with the flop clock held low four ff decks at 4 to 6 ps ran, and a 6-fin clock inverter driving only its wire aborted on its own. Diffusion loads of 0.2 fF a fin on the series nodes let the dco bench run at its own steps at ss and tt but slowed the flops, and the carry figure went to 162 steps. A 2 ps step runs through, and a smaller step costs CPU that the CI budget does not have.

Fine flops on the buffered reference
   With the fine flops' ref port on refb, a hand run of the loop deck at tt (2 ps step, 31.5 ns) started their hold 23.9 ps after the reference's rising edge and moved the code lines 24.1 ps after it, because the select and the lines each pass a kit buffer. On ref itself the hold starts 9.7 ps after the edge, 14 ps ahead of the lines, so the branch wires ref to the core in tileclk_analog.

Logic
-----

Lock cleared and set again at once
   After a loss of lock, the 16-cycle sum could still lie inside ±2 just after a phase step that came back, so lock returned in the next cycle. Lock now needs 16 fresh cycles after a loss.

First count taken with the bias off
   After a preset start the first sample was taken before the bias turned on, which gave e near -6N and sent the code to a rail. That sample is discarded and the next one only sets the previous count.

Band spacing settled at the target
   Settling the loop at the target in a neighbouring band reaches a code only when the target lies inside that band's fine range, which at 17.6% overlap almost never holds, so the spacing was only a bound and a step toward the faster band landed fast. The search now counts its own band for 16 cycles at fine 0 and at fine 255 and settles the neighbouring band against that count, which gives the spacing where a band step happens.

First coarse trial lost
   The search loads were accepted only in the SEARCH state, but the edge that starts the search is still in WAKE, so the first trial measured band 0, kept bit 5, and N = 16 failed. Loads are now accepted on the start edge too.

Function without arguments in a continuous assignment
   Icarus evaluates such a function once, not when the signals that it reads change, so recovery and write-back never fired in simulation. It is now a plain wire.

Routing time of the controller
   At about 8500 placed instances the kit's detailed routing needed three iterations and over 30 minutes on two threads. One multiplier now serves the filter, the spacing search and the DVFS drift, the stored codes and the lock history have no reset (both are written or cleared before use), core utilization is 20% and the flow runs on four threads. It routes in about 22 minutes.

Preset point left its fine end
   After a preset start, a lasting slow supply railed the fine code at 255 with ``fine_limit`` set, as it should, but 128 cycles into the loss of lock the recovery reloaded the preset code and moved it off the end. A preset point has no band spacing, so no recovery reload or search now runs for it, and its code stays at its end until a calibration runs.

Two band steps from the stored band
   A band step goes only to a neighbour of the stored band. At ss a lasting 5% supply rise at N = 8 needs two band steps from band 12, so the code rails in band 13, lock is lost, the codes reload and the search of N = 8 reruns with ``clk_en`` low for 1.27 µs. The rerun stores new codes, so the drift is lost and the later step to N = 16 lands 7.8% fast (132 ns to relock, model bench at ss). A band step may now go two bands from the stored band with the stored spacing of its direction: one band step, no gated time and 88 ns for the slowest of the four DVFS relock cases (model bench at ss on the design with that change). The whole run on c7f2fb8 gives 84 ns for the slowest case there, and 8 ns for the step after the supply rise.

Band hopping at the slow corner
   At ss, 4.0 GHz is not inside band 1, so a band step from band 2 to band 1 on a slow supply drop lands at fine 0, 3.1% fast, and the loop steps straight back. It hopped 21 times in about 100 cycles, with a worst cycle 4.0% slow (model bench at ss). A step back before lock returns, or into a band whose spacing was matched at a fine end, now waits until the clock is about 2% off the right way, so a target between two bands holds the code at one end: one band step in the drop, worst cycle -4.11% (model bench at ss), set by the gap between bands 1 and 2.

Held cycles out of the loss windows
   With the hold armed in every tracking state, held cycles were first kept out of the lock detector altogether. That also hid a slow excursion from the loss-of-lock sums, so errors of -2, -2, -2 and -3 in lock no longer cleared lock (testbench case ``loss_of_lock``). Held cycles now stay in both windows, and a held cycle never sets lock.

Holds started by the count's quantization
   A hold armed on a two-cycle sum more than 3 below twice the running mean of e took a sum of -2 against a mean of +0.75 as a droop. The model's loop with white ring noise at ss (the random-walk run of ``tests/test_jitter.py``) held 478 of 33,789 updates, where the hold that needed lock held none. The sum itself must now be below -3 too, and the same run holds none.

Model
-----

Time constant fit on quantized traces
   Ending the fit window at the last sample above 10% of the initial error made the fit fail on quantized traces at N = 8. The window now ends at the first sample below 10%.

Time constant and start phase
   Count quantization moved the fitted time constant of one run by about 12% with the start phase. The model's time constant is now fitted to the mean of eight runs from evenly spaced start phases.

Stale Ki in the model comparison
   The test that holds the model to the RTL cycle for cycle compared the model at Ki 3.0 with the RTL at its new default of 0x1D. Both now take the default.

Codes 3% high at the slow corner
   Calibrating with the ring 3% slow to get codes 3% high made the N = 16 search fail at ss, because band 2 ends at 4.09 GHz and band 1 starts at 4.24 GHz. The model bench never scales the ring below its table: codes 3% low are calibrated with the ring 3% fast and stepped at nominal, codes 3% high are calibrated at nominal and stepped with the ring 3% fast.

Stale codes ahead of the step
   The ring was scaled for codes 3% high from the request cycle on, but the logic loads N = 16 two cycles later, so the old codes ran 2.9% fast at N = 8 and the overclock figure took them for the step's landing. The scaling now begins at the cycle that loads N = 16, and the bench fails when a step loads at any other cycle.

Codes 3% high after a step
   With the stored codes of N = 16 3% high, the step from N = 8 lands 2.15, 2.44 and 2.46% fast at tt, ss and ff and stays above 1% for 9, 13 and 7 cycles (model on the committed tables). The slow margin of 5N/8 codes (about 0.5%) was the only guard, and the error does not show at N = 8, so the drift register cannot take it out. A step now lands 4N codes toward the slow side, enough for codes 3% high at the lowest fine gain (ss), and the filter runs at 1.5 Ki from the step until the first count that is not slow, so that codes 3% low relock within 100 ns at ss. The worst cycle after any step or droop is +0.16, +0.48 and +0.33% at tt, ss and ff, and ``relock_ns`` is 48, 72 and 36 ns (model on the committed tables, 77d8b8a). The margin alone gave 108 ns at ss (``doc/attempts/overclock.rst``).

Bandwidth without the latency
   The model bench printed g·fref/2π. It now prints the -3 dB point of g/(z³ - z² + g), the closed loop with the three-cycle latency.

Noise
-----

Noise deck operating point
   A cold Newton start fails on the held-node noise deck, and gmin stepping then met a singular matrix at the unused thermal node of some off switches (this also stopped the model bench on a patched copy at ss). The deck sets ``gminsteps=0`` and converges by source stepping, three times faster. At ff the first Newton try itself met the singular thermal node at one bias point, and the model bench failed there in the whole run on 9f22c7a, so the deck also sets ``noopiter`` and goes straight to source stepping; the noise data of that point came out the same.

Kick fit spline out of bounds
   The drift splines of the kick fit had their end knots at first + (last - first) / count · count, which came out one rounding step below the last edge at ff, and scipy refused the edge as out of bounds. The knots now come from linspace, which puts them exactly on the first and last edge.

Restart of the ring from a saved state
   ``.ic`` on every node from a run's last point restarted the ring 32 to 36 ps late, so the kick run repeats the operating-point run from its cold start instead of restarting from a saved state.

Settling period moved the kicks
   The ring's period keeps settling for about 170 periods after a cold start (250.6 to 251.6 ps at ss), so kicks planned on the early period landed up to a third of a period off plan and left phase gaps up to 0.19. Each node's kicks now come in one seeded block, each kick's phase is read from its own edges and interpolated onto the grid, and a gap wider than 0.15 of the period fails the run.

Edge types drift apart
   The six edge types of the ring drift against each other by up to 30 fs over a kick run, which left a 31 to 38 fs residual in the fit (10% of the median shift). A drift spline for each edge type brought it to 3 fs. Knots that only grazed the data had made the fit singular at tt, so the knots now end at the first and last edge.

Fine lines from a behavioural source
   The first timed carry run set each fine line with a B source whose expression held the line's two levels in braces and the select line, and at ss bit 7 sat at 1.0 V from the start, so the ring ran near code 255 (244 ps against 256.8 ps) and every change read about 5% of its delay late. The held lines are now plain sources and each moving line a voltage-controlled source on the select line, and the phases land within 0.005 of plan.

Count quantization dominates the jitter
   At ss the noiseless loop gives 2.75 ps of deterministic jitter, 2.47 ps of it from the count's sixths, and device noise adds less than 1 ps because the mirror's flicker corner (0.31 MHz) lies inside the 3 MHz loop bandwidth. The step that the ring takes as the code crosses 127/128 adds to this when the code settles there: at tt, where it is about 10 ps each way, an offline sum gives 5.3 ps. Its fix is the open fine-carry row.

Margins
-------

Slot wait counted as run time
   In ``make crossings`` two clock-buffer runs hit a 5-minute time-out with an empty log, having waited the whole time for an ngspice slot while the count bench held both. The clock buffer bench's time-out is now 15 minutes.

Stopped margin make lost the exit status
   Stopping a margin make kills the shell that writes ``.status`` while ``signoff sim`` runs on, so the collector reads only each run's log and ``values.csv``, and ``.status`` only marks a run as made.

Cut summary line
   ``signoff sim`` ends a long summary line with "and N more", and the margin tables took every model run of ``make wires`` as failed. The collector now drops that tail, tables the figures that the line shows, and takes every row's value from ``values.csv`` as before.

Agreement row moved by a run of doubled wire loads
   With every wire load doubled the typical loop's step settled in 34.7 ns against 28.9 ns in the model, 20.1% apart, where the 1x run gives 32.3 and 30.3 ns. The row is not mended yet and stands on the pending list beside the open agreement row.

Flow time-out on two cores
   A flow bench pinned to two cores on a loaded machine routed with no violation but was stopped by its 60-minute time-out in the slack report, after 3,201 s of CPU. On a 2-core machine signoff runs two benches at once, so the router has about one core. The flow bench's time-out is now 90 minutes.

Device parasitics
-----------------

A fringe set by altermod took one parameter
   The first estimate of the device parasitics set the fringe with ``altermod nmos_lvt cfs=2.8e-10 cfd=2.8e-10``, and ngspice 45 applies only the first parameter of such a line to the OSDI model. The kit's INVx4 ring from the ``.cdl`` ran at 31.8 GHz with ``cfs`` alone, 22.78 GHz with ``cfd`` alone and 19.9 GHz with both on separate lines, against 22.77 GHz from the kit's extracted netlist (tt), so a calibration that seemed to hold at 2.8e-10 F/m had set one side only. The estimate taken now writes both values into copies of the kit's ``nmos_lvt`` and ``pmos_lvt`` cards, recalibrated to 2.1e-10 F/m, and refuses a deck that alters either (``doc/attempts/parasitics.rst``, not yet in the benches).

Controller margins
------------------

Landing margins counted in fine codes
   A DVFS step landed its codes 4N fine codes toward the slow side and a band step 5N/8 codes, both sized from the fine gain before the device parasitic estimate. On test tables with every fine gain halved and Ki doubled to match, the same counts made ``codes_high`` at ss run +1.58% fast, with 7 cycles more than 1% fast (logic cases on 99836ec, scratch tables). Both margins are now 9/4·N·Ki and 3/8·N·Ki codes, which with Ki set from the measured fine gain are 3.45% and 0.58% of N f_ref at g = 0.092, and the same case runs +0.37% fast on the test tables and +0.44% on the committed ones (logic cases on 6bc7b2f).

Two band steps on a bank of narrow bands (open)
   The band step reaches at most two bands from the stored band, which covers a lasting 5% supply change with the committed tables. On the test tables with every band half as wide the same change needs up to five, so the code waits at an end, lock is lost and the recovery's search clears the drift, and the step to N = 16 after a 5% supply rise lands 4.2 to 7.4% fast (logic cases and model runs on 6bc7b2f, scratch tables). The reach is sized from today's fine range in percent, and the re-centred bank's tables must show whether it holds. A reach beyond two bands reuses the stored spacing farther from where it was measured, which lands off by the spread of the spacings (R14).

Snapshot path folded by ngspice
   The count bench stopped at its first resumed offset when its run folder had an upper-case letter in its path, because ngspice folds the case of a control line and ``snload`` then asked for a snapshot in a folder that does not exist. Every run before had an all lower-case path, and the first run found it in a folder named ``loopA-out``. The resumed slice now names the snapshot by its path relative to its own run folder, which the bench writes in lower case, and refuses one with an upper-case letter.
