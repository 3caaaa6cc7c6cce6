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
   The first estimate of the device parasitics set the fringe with ``altermod nmos_lvt cfs=2.8e-10 cfd=2.8e-10``, and ngspice 45 applies only the first parameter of such a line to the OSDI model. The kit's INVx4 ring from the ``.cdl`` ran at 31.8 GHz with ``cfs`` alone, 22.78 GHz with ``cfd`` alone and 19.9 GHz with both on separate lines, against 22.77 GHz from the kit's extracted netlist (tt), so a calibration that seemed to hold at 2.8e-10 F/m had set one side only. The estimate taken now writes both values into copies of the kit's ``nmos_lvt`` and ``pmos_lvt`` cards, recalibrated to 2.1e-10 F/m, and refuses a deck that alters either (``bench/parasitics.py``).

What the estimate moved
   With the estimate in every deck each node carries the fringe and junction capacitance that the kit leaves to extraction, so every block slowed. The DCO as built reached only about 3.45 GHz at band 0, fine 0 at ss (the droop bench's code search on 0ed1fe2), against 4.49 GHz in the whole run on 17b9cd8, because the estimate adds capacitance on each ring node in proportion to the fins there, and the 688-fin inverters put the most on it. The ring was re-centred with 300-fin inverters (900 on the stage that drives node a), no fixed load on b and c, the coarse bank on 18.54 fF and the fine bank on 2.3 fF, and it now has margin at both ends. In the count chain the ripple counter's full carry settles 220.6, 303.5 and 163.5 ps after its ``ta`` edge at tt, ss and ff (364.8 ps at ss with the margin fringe), which at ss is past the early sample one period later, so the decode reads the counter from ``late_c`` for j = 0 and 1 and the late taps were rebuilt from copies of the counted cells (Count chain on the estimate).

   The re-centre scaled the fine bank by 1.77 and its switches and last two driver stages with it, but it kept the 1-fin first stage of every fine driver and its dummy gates. Bit 7's first stage then drove 21 fins where bits 0 to 5 drove 9, and bit 3's 1-fin second stage drove 13 fins where bits 0 to 2 drove 9, so at ss bit 7 crossed half supply up to 44 ps after the first line and bit 3 about 11 ps after its neighbours. The fine-line skew came to 28.6, 43.6 and 26.0 ps at tt, ss and ff (carry bench on ad08e6e), against 25. Every first stage is now 2 fins and carries the 21-fin load of bit 7, and the second-stage dummies were trimmed by delay from scratch runs of the carry deck's 127/128 change at each corner. The small bits need the least, because the 0.15 fF net loads are a large share of their nodes. The trim added a first-stage dummy on bit 6 and a second-stage dummy on bit 3 (four devices). The ring's static periods in the carry runs stayed within 0.006 ps, because the drivers only move the switch gates. With every wire load doubled the skew at ss is 9.2 ps (carry bench on 995b07e with ``--at wire_scale=2``).

   The droop stretch moved by 0.25 points at most. The re-centred ring keeps the starving pairs and the mirror that set its current against the supply. The carry excess is still far outside its bound at every corner, and it is now counted in the fine steps of the re-centred bank (146.9, 102.2 and 191.4 fs at tt, ss and ff). The clock buffer's 200 fF load outweighs what the estimate adds on its own nodes, so its edges moved by 1 to 2 ps and its supply power by 7 to 8%.

   .. list-table:: Figures without and with the estimate, schematic, tt, ss and ff
      :header-rows: 1

      * - Figure
        - Without the estimate
        - With the estimate
        - Run with the estimate
      * - Band 0 at fine 0 (GHz)
        - 6.50, 4.49, 9.22
        - 6.58, 4.63, 9.36
        - dco bench on a copy of 99836ec with the re-centred ring
      * - Band 63 at fine 255 (GHz)
        - 1.20, 0.75, 1.98
        - 1.04, 0.62, 1.80
        - the same
      * - Band overlap (%)
        - 53.1, 22.2, 74.9
        - 48.7, 19.2, 39.4
        - the same
      * - Fine gain spread (%)
        - 9.6, 7.2, 15.6
        - 13.1, 9.1, 14.4
        - the same
      * - Count glitches around a full carry
        - 0, 0, 0
        - 0, 0, 0, and 0 at ss with the margin fringe
        - count bench on the count chain's patch, with a stand-in DCO
      * - Droop stretch (%)
        - 9.77, 8.71, 9.70
        - 10.01, 8.96, 9.65
        - droop bench on 995b07e
      * - Fine-line skew (ps)
        - 7.5, 8.5, 6.4
        - 5.3, 7.4, 7.5
        - carry bench on 995b07e
      * - Carry excess (fine steps)
        - 54.8, 22.95, 42.6
        - 28.8, 40.4, 27.6
        - carry bench on 995b07e
      * - Clock buffer duty (%), tt and ss
        - 49.47, 48.77
        - 50.22, 50.14
        - clock buffer bench on 995b07e
      * - Clock buffer rise and fall (ps), tt and ss
        - 36.7 and 29.4, 55.8 and 41.2
        - 37.9 and 30.7, 57.4 and 43.2
        - the same
      * - Clock buffer power (mW), tt and ss
        - 0.445, 0.388
        - 0.479, 0.414
        - the same

   The figures without the estimate are those of the whole run on 17b9cd8 (``README.md``, Results), except the clock buffer's, which appear there in no table and are taken from ``make wires`` on 4beee00 (``doc/wires.rst``). Those were made at doubled wire loads, which are small against 200 fF, and measured by the deck's own measures, where ``bench/clock_buffer.py`` now averages every edge and the power over whole periods, so the duty's shift of under 1.4 points is not the estimate's alone. Each bench run with the estimate is ``signoff sim signoff/tileclk.toml BENCH --corner CORNER``.

Controller margins
------------------

Landing margins counted in fine codes
   A DVFS step landed its codes 4N fine codes toward the slow side and a band step 5N/8 codes, both sized from the fine gain before the device parasitic estimate. On test tables with every fine gain halved and Ki doubled to match, the same counts made ``codes_high`` at ss run +1.58% fast, with 7 cycles more than 1% fast (logic cases on 99836ec, scratch tables). Both margins are now 9/4·N·Ki and 3/8·N·Ki codes, which with Ki set from the measured fine gain are 3.45% and 0.58% of N f_ref at g = 0.092, and the same case runs +0.37% fast on the test tables and +0.44% on the committed ones (logic cases on 6bc7b2f).

Two band steps on a bank of narrow bands
   The band step reaches at most two bands from the stored band, which covers a lasting 5% supply change with the committed tables. On the test tables with every band half as wide the same change needs up to five, so the code waits at an end, lock is lost and the recovery's search clears the drift, and the step to N = 16 after a 5% supply rise lands 4.2 to 7.4% fast (logic cases and model runs on 6bc7b2f, scratch tables). The reach is sized from today's fine range in percent, and the re-centred bank's tables must show whether it holds. A reach beyond two bands reuses the stored spacing farther from where it was measured, which lands off by the spread of the spacings (R14).

   The re-centred bank's tables hold the reach of two. With the band search of the model on the tables at tt, ss and ff, a lasting 5% supply change at 2% per 1% needs at most two band steps from the stored band of any N, two only for a rise at N = 15 at tt and ss. In the logic bench on 64e5893 the step to N = 16 after a 5% rise at N = 8 lands in band 9 from the stored band 7 at tt, in band 3 from band 2 at ss and in band 19 from band 17 at ff, up to 4.7, 1.8 and 2.4% slow, and settles there, so the landing takes the whole reach at tt and ff. At ss no band holds N = 15 after a 5% drop, because bands 1 and 2 leave 4.05 to 4.31 GHz uncovered, and no reach mends that.

Count chain on the estimate
---------------------------

Counter read mid-carry at ss
   With the device parasitic estimate the full carry of the ripple counter settles 303.5 ps after the ``ta`` edge that clocks it at ss, and 364.8 ps with the count chain's devices at 1.6 times the fringe. The decode read the counter early from j = 1, one DCO period (about 254 ps) after that edge, so the early sample caught the carry mid-ripple. The delay line's fixed inverters had also slowed: ``late_p`` came at 194.2 ps against a window that closes at 211.7 ps, and at 236.7 ps at the margin fringe against 217.5 ps, and ``late_c`` at 757 and 932 ps, far past the window of the new rule. The decode now takes the counter from ``late_c`` for j = 0 and 1, so the early sample is read from j = 2 on, two periods after the carry's edge. ``late_c`` must then come after the full carry has settled and before the counter moves on the next q1 edge, taken from the ``ta`` edge that starts j = 2. ``late_p`` must come after the prescaler has settled from a ``ta`` edge and before it moves on the next one, taken from the rise of ``tc`` that starts rho 2.

Late taps that did not track
   The late taps are now built from copies of the counted cells. The reference passes a copy of the tap buffer and the output stage of the prescaler's flop 1 with its q1 inverter, which makes the q1 edge. Five copies of the counter bit follow, each loaded as in the counter with the input gates of its two sample flops. ``late_p`` is taken from the q1 copy through two short stages, and ``late_c`` from the copy of bit 4 through three stages at 2.5 times the minimum length. Each copy's slave keeper goes to vss, so the copy resets while its clock is low and repeats the carry's edge at every reference edge, and the reference takes the place of y1 in the prescaler copy. The taps follow the corner and the fringe with the chain they sample, and their margins bind at ff below and at ss with the margin fringe above. The delay line grew from 30 to 162 devices.

   .. list-table:: Count chain at the 4.0 GHz code, ps from each ``ta`` edge, before and after the late taps were copied
      :header-rows: 1

      * - Corner, fringe
        - Prescaler settled
        - Full carry settled
        - ``late_p`` before, now
        - ``late_p`` window
        - ``late_c`` before, now
        - ``late_c`` window
        - Sample flop clock to q, rise and fall
      * - ss, 1
        - 81.6
        - 303.5
        - 194.2, 138.3
        - 81.6 to 211.7
        - 756.8, 413.1
        - 303.5 to 573.1
        - 24.6, 31.8
      * - ss, 1.6
        - 97.9
        - 364.8
        - 236.7, 169.0
        - 97.9 to 217.5
        - 932.4, 502.4
        - 364.8 to 586.3
        - 28.0, 36.6
      * - tt, 1
        - 59.1
        - 220.6
        - 137.5, 102.0
        - 59.1 to 205.3
        - 523.6, 299.1
        - 220.6 to 551.4
        - 17.8, 22.8
      * - tt, 1.6
        - 69.6
        - 264.1
        - 165.3, 125.0
        - 69.6 to 211.2
        - 642.5, 364.2
        - 264.1 to 558.9
        - 20.3, 26.4
      * - ff, 1
        - 44.8
        - 163.5
        - 99.6, 77.2
        - 44.8 to 195.7
        - 365.7, 221.9
        - 163.5 to 535.3
        - 13.2, 16.9
      * - ff, 1.6
        - 52.7
        - 195.3
        - 117.8, 94.1
        - 52.7 to 198.6
        - 442.6, 268.9
        - 195.3 to 543.0
        - 15.0, 19.5

   Settled means the last of the moving outputs past 10% or 90% of vdd, and each window's upper bound is the first output leaving its rail. ``late_p`` and ``late_c`` are measured from the reference at the flops to each tap, at half supply. The new taps keep at least 32.4 ps from either bound of ``late_p`` (ff, below) and 58.5 ps from either bound of ``late_c`` (ff, below), and the early counter sample has at least 142.7 ps after the full carry (ss, 1.6). At the 2.0 GHz code the lower bounds stay within 4 ps of these and the upper bounds of ``late_c`` open to 1037 to 1100 ps (``late_c`` window 306.7 to 1087.6 ps at ss, 367.3 to 1100.1 ps at ss with the margin fringe, 166.5 to 1037.5 ps at ff). Driven through a tap buffer, the prescaler divides by 4 up to 8.0 GHz at ss (6.0 GHz with the margin fringe, where it divides by 6 at 8.0 GHz) and up to 12 GHz at tt and ff at both fringes, above band 0 of the ring at fine 128 (4.84, 6.59 and 9.04 GHz at ss, tt and ff).

   The figures are from the pilot of the count slice at the count bench's code (``signoff sim signoff/tileclk.toml count`` at each corner for the new taps at fringe 1, and at ss with the margin fringe), with the DCO made to reach 4.4 GHz at ss by a bias resistor of 170 ohm and no fixed load on b and c in a copy that is not part of the design. The other rows, the 2.0 GHz windows, the old delay line and the sample flop (kit BUFx2 clock into a flop with one gate on q) come from scratch runs of the bench's own pilot and deck code on the same cells. The ring in the slice runs about 1.5% slower at ss than in the settling run that picks the code (253 to 256 ps against 250.6 ps), because its period is still settling after 4 ns, and the ring of every pilot was 248 to 256 ps.

Late taps of too many devices
   The copies of the counted cells made the delay line 162 devices, and the closed loop on transistors evaluates each of them at every time point. The late taps now come from the ``ta`` copy and the q1 copy of the note above through stacks of minimum devices. A stack of three on the q1 copy gives ``d1``, from which a 4-fin inverter drives ``late_p``, and ten stacks of two follow ``d1`` to a second 4-fin inverter that drives ``late_c``. The stack of three loads the q1 copy with 6 fins of gate, about as the counter clock loads q1, so the two gates that stood for pe1 were removed. A stack of minimum devices is the small logic whose extraction sets the margin fringe, and its delay follows the corner and the fringe as the counter's does. From ss to ff the full carry settles 1.86 times faster and ``late_c`` comes 1.83 times sooner, and at ss with the margin fringe both are 1.20 and 1.21 times slower. The delay line now has 64 devices.

   .. list-table:: Count chain at the 4.0 GHz code with the stacked taps, ps from each ``ta`` edge
      :header-rows: 1

      * - Corner, fringe
        - Prescaler settled
        - Full carry settled
        - ``late_p``
        - ``late_p`` window
        - ``late_c``
        - ``late_c`` window
      * - ss, 1
        - 82.3
        - 302.7
        - 134.5
        - 82.3 to 208.1
        - 429.4
        - 302.7 to 569.9
      * - ss, 1.6
        - 95.7
        - 364.1
        - 165.7
        - 95.7 to 213.9
        - 518.8
        - 364.1 to 583.2
      * - tt, 1
        - 57.3
        - 219.4
        - 100.8
        - 57.3 to 197.6
        - 312.0
        - 219.4 to 549.9
      * - tt, 1.6
        - 71.1
        - 263.1
        - 124.2
        - 71.1 to 203.5
        - 378.0
        - 263.1 to 560.6
      * - ff, 1
        - 43.7
        - 162.4
        - 78.1
        - 43.7 to 187.7
        - 234.1
        - 162.4 to 534.6
      * - ff, 1.6
        - 51.8
        - 197.4
        - 95.5
        - 51.8 to 190.5
        - 282.8
        - 197.4 to 542.6

   The new taps keep at least 34.3 ps from either bound of ``late_p`` (ff, below) and 64.4 ps from either bound of ``late_c`` (ss with the margin fringe, above). At the 2.0 GHz code the lower bounds stay within 4 ps of these and the upper bounds open (``late_p`` 134.7 ps in 83.0 to 393.2 ps and ``late_c`` 428.5 ps in 304.3 to 1099.0 ps at ss, 165.8 and 517.6 ps in 98.9 to 398.9 and 365.1 to 1111.7 ps at ss with the margin fringe, 78.1 and 234.2 ps in 45.2 to 320.6 and 165.8 to 1037.8 ps at ff), so the least margins there are 32.9 ps for ``late_p`` and 68.4 ps for ``late_c``, both at ff. The figures are from scratch runs of the count bench's pilot on the re-centred DCO at each corner's code for 4.0 and 2.0 GHz (codes 2/148, 7/113 and 16/106 for 4.0 GHz at ss, tt and ff), schematic with the estimate, and the count bench's own pilots at 4.0 GHz gave the same figures. Before the carry the ring of the slice ran at 265.6, 257.2 and 250.2 ps (ss, tt, ff) against 249.8 ps in the settling run at ss, and about 253 ps after it at ss. The delay line of 162 devices gave ``late_p`` 138.1 ps and ``late_c`` 413.0 ps at ss in the same slice.

Offset runs past the clocks they sample
   Every offset run on transistors went on until 140 ps after ``late_c``, although most of them are chosen for the flops of the reference or of ``late_p`` alone. A run now stops 140 ps after the last clock whose flops it samples, and never before 20 ps past the carry's q1 edge. The flops of a later clock are taken from the pilot where none of their nets moves within the clock's edge time, 10 ps and two offset steps of its edge, which is wider than the rule by which the pilot clears a whole offset. At ss 27 of the 70 runs stop after the reference and 26 after ``late_p`` (27 and 53 of 116 with the margin fringe).

   .. list-table:: Count bench, ngspice CPU on this machine (``signoff sim signoff/tileclk.toml count`` at each corner, schematic)
      :header-rows: 1

      * - Corner
        - Delay line of 162 devices, every run to ``late_c``
        - Delay line of 64 devices, runs to their last clock
      * - ss, both slices
        - 1008 s (378 and 630), 65 and 110 offsets
        - 664 s (280 and 384), 70 and 116 offsets
      * - tt
        - 240 s, 36 offsets
        - 175 s, 35 offsets
      * - ff
        - 292 s, 49 offsets
        - 198 s, 51 offsets

   The runs before are of ad08e6e with one job on one core, at ss with the 3 ns settling record of the note Probe band too slow for the settling record, and those after are of 45a0101 (ss) and 0c56ba8 (tt, ff) with two jobs on two cores. Every run gave 0 glitches, and 0 at ss with the margin fringe. The count part of the mismatch bench alone (``python3 -m bench.mismatch --count-code 7 113`` through a scratch configuration, at the count bench's code for every seed, as its sweeps were not run) gave 0 glitches at its four seeds at tt on 0c56ba8, with 37 to 45 offsets on transistors and 551 s of ngspice CPU.

Offsets on transistors with slow edges
   With the estimate the reference's edge at the flops takes 33 ps at ss (40 ps at the margin fringe) and the tap edges about 30 ps, so within one edge time of the reference two taps are moving at almost every offset. Taken each on its own, as the pilot did, any such pair could decode more than a sixth off, and the count bench ran 150 of its 156 offsets on transistors (973 s of CPU at ss, every offset within one sixth). The pilot now takes the flops of one clock at one sampling instant within the clock's edge time of its edge, each flop reading its net's level there unless the net crosses half supply within 10 ps of that instant, and every transistor offset must read as at one of those instants. Checked against that run at ss, every transistor offset read so, and the offsets that the new rule clears were all within one sixth. At ss the bench now runs 79 offsets at the estimate and 127 at the margin fringe, where every sampled edge is slower still.

Slow late flop at the margin fringe
   At ss with the margin fringe a late flop that caught its counter bit 20 ps after the bit's edge passed 20% of vdd only 57 ps after ``late_c``, within the last 50 ps that the bench reads, and the bench stopped on an undecided sample. The slices now stop 140 ps after ``late_c``.

Margin netlist of the estimate's cells
   ``parasitics.margin_netlist`` adds the junction perimeter to the kit cells of the netlist it is given, so on the estimate's own cell netlist it stopped at the kit buffer, whose devices already carry it. The count bench writes the margin copy from signoff's cell netlist instead.

Bench devices without their perimeter
   The two gates that load ``tc`` in the count slice and the four devices of the mismatch bench's threshold deck had no junction perimeter, so ``spice.run`` refused both decks. They now carry 9 nm a fin.

Probe band too slow for the settling record
   On the re-centred ring the count bench stopped at ss while it searched for its code, because the ring in probe band 20 (about 1.5 GHz) crossed half supply on its way up only twice in the last 2 ns of the settling run, which the bench keeps, and the period needs three such edges. The settling runs now keep their last 3 ns, and their length stays 4 ns.

Offset runs cut before the carry had settled
   The offset runs of the count bench now stop a tail after the last clock whose flops they sample, and the first such run at ss stopped on its carry check, since a run that ended a tail after the reference still held the counter mid-ripple with bit 4 high. A run now reaches at least 20 ps past the carry's q1 edge, and it checks each counter bit that the pilot has settled 20 ps before the run's end.

DCO tables of the re-centred ring
---------------------------------

Short top band at tt
   The case that leaves N = 16 out of every band takes the first band that ends below 4.0 GHz as its top band. With the re-centred tables that is band 10 at tt, which ends at 3.752 GHz, so N = 15 lay within 1% of its fast end and the bench stopped before it ran a case. The top band is now scaled up to end at 0.97 of 4.0 GHz when it cannot hold the next N down 2% of its range from the end, as it is scaled down when it ends higher.

Second loss within the band step's reach at ss
   The case of a second loss of lock slows the ring by 20% at N = 12. At ss the stored band 5 reaches 3.75 GHz two band steps away in band 3, so the band steps took the change and no search ran. The case now slows the ring by 25% at N = 11, which lies at least three bands from the stored band at every corner, and a test holds that against the tables and the logic's reach.

End reached on target at ff
   The lasting supply case asked for a band step within 4 cycles of every arrival of the fine code at the end that the error drives it to. At ff after the 5% rise the loop stepped to band 17 and its code reached 0 with the clock 0.01% above 4.0 GHz, where the filter took 60 cycles to push past the end, so the step came late with the clock on target and locked. A step is now owed at once only when the code reaches its end with the clock at least 0.25% off the way that the error drives it.

Model runs that started before a slower search
   Every controller run of the model bench makes its own cold start and starts its events 256 cycles after the cold start at nominal locks. With the stored codes 3% low the run calibrates on a ring 3% fast, and at ss the search then took 349 cycles longer, so ``dvfs_codes_low`` was not locked at N = 16 when its step came and the bench stopped (model bench at ss on 4de2425). The bench now also makes a cold start on the faster ring and starts every run after the later of the two locks.

Smooth fine code in the jitter test
   ``test_smooth_fine_code_leaves_out_its_quantization`` held that the cycle model with a fractional fine code jitters less than with the integer code, with no device noise, at the 4 GHz code of the ss table. On the re-centred ss table that code is band 2, fine 223, and the integer loop rests on 223 and 224 with 1.23 ps, while the fractional code follows every count and gives 2.05 ps at Ki 1.625 (2.30 ps at 1.8125, so the table and not Ki moves it). With the target put half-way between two codes it is 1.13 against 2.02 ps, and at the 4 GHz code of the new tt table 1.85 against 3.15 ps. The integer code's dead band can hide count quantization that the smooth code passes on, so the premise held for the old table only. The test now checks what the smooth loop does: its fine code leaves the integers and settles on the integer loop's operating point. The model bench's ``jitter_count_quantization_ps`` is a diagnostic figure that no row judges.

Model sweep abort at ff
   The model bench at ff stopped in its sweep of the bands around 2.0 GHz: band 36 at fine 128, stepped at 6.467 ps, met "timestep too small" on node ``en`` 14.8 ps after its ``uic`` start (model bench at ff on e9973d4). The same code alone in a deck of its own aborts the same way, and at steps of 4, 5, 6, 6.4 and 6.5 ps it runs through, so the abort does not come from the sweep's chunks but from that step on the re-centred ring.

   ``en`` was only the first node that ngspice lists. With ``en`` driven straight from its source the same starts stopped on ``c0``, and with ``en`` started at the supply they still stopped on ``en``. The ``uic`` start left the fine lines and every node of the fine drivers at 0 V, so half of them swung in the first picoseconds on gates of a few fins and no wire, while ngspice raised its step to the limit. Every abort came 14 to 15 ps after the start. Starts of 0.5 ns at ff in bands 35 to 37 at fine 0, 128 and 255, each at 100 steps from 0.9 to 1.1 times the sweep's, stopped 9 times in 500, all at fine 128 between 6.13 and 6.47 ps. With the bias nodes started at their operating point 10 of 300 stopped, and with a first step ten times finer 11 of 500. An operating-point start with the ring held by ``.ic`` stopped none, but it needed gmin stepping and about 40% more CPU a code.

   Every code of a sweep now runs in a deck of its own, whose ``.ic`` holds the fine lines and every inverter that they drive at the code's levels. The sweep finds those inverters in the dco's netlist, so a change of the fine drivers needs no change there. The same 500 starts then ran through, and so did the nine aborted codes run in full at their steps. Each code keeps its step. Against the old start, 19 codes from band 0 to 63 at ff moved by about 1e-6 of their frequency and by 1.4e-4 at most (band 63 at fine 255, about a tenth of a fine step), which is what is left of the start in the settling periods.

   The model bench at ff on a507484 then ran through, with overclock 0.131% and relock 48 ns. At ss the codes moved by at most 3.7e-6 against p27 (50eeb4e), both run with ``TILECLK_JOBS=3``. The overclock and relock rows stayed at 0.2537% and 72 ns, but the cycle model is sensitive to such a move: the supply-rise DVFS case went from 0.070% to 0.006% fast, and the jitter from 4.863 to 4.914 ps from the same noise data, because the carry-127 placement crossed its carry 5134 times against 5127. The jitter also hangs on the job count, since the noise bench shares its kicks among the jobs: p27's bench gave 4.810 ps with its kicks in one deck and 4.863 ps in three.

Band hopping across the gap at ss (open)
   At ss the re-centred bank leaves 4.05 to 4.31 GHz to no band, between band 2 at fine 255 and band 1 at fine 0, against 4.09 to 4.24 GHz before. In the model bench's slow supply drop of 5% over 256 cycles (``drift_drop``) the code at 4.0 GHz reaches the top of band 2, waits until the clock is about 2% slow, steps to band 1 and lands at fine 0 up to 4.06% fast, and steps straight back. It made 11 band steps, and 57 cycles ran more than 1% fast (model bench at ss on e9973d4). The run is left out of the ``overclock`` figure, so no row shows it. The gate of N/2 on the 4-cycle sum was set for the narrower gap, and a step into a band whose slow end lies above the target cannot land slow whatever the gate.

Snapshot path folded by ngspice
   The count bench stopped at its first resumed offset when its run folder had an upper-case letter in its path, because ngspice folds the case of a control line and ``snload`` then asked for a snapshot in a folder that does not exist. Every earlier run had an all lower-case path. The resumed slice now names the snapshot by its path relative to its own run folder, which the bench writes in lower case, and refuses one with an upper-case letter.

Jitter figure that followed the job count
   The noise bench shared its phase kicks among as many ngspice runs as it had jobs, a whole node to a run, and a kick lands on whatever the earlier kicks of its run left in the ring. The same model bench at ss gave 4.810 ps with every kick in one run and 4.863 ps with three runs (``TILECLK_JOBS`` 1 and 3, on 50eeb4e), against a limit of 5. Every node now has a run of its own whatever the job count, so the figure is the same on 2 cores and on 8.
