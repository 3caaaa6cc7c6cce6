# tileclk

tileclk is a per-tile clock generator for a many-tile accelerator, designed on the ASAP7 PDK's low-threshold FinFETs. It is a frequency-locked loop that runs a three-stage current-starved ring DCO at N times a 250 MHz reference, with N from 8 to 16 (2.0 to 4.0 GHz). The ring runs on the tile supply and takes its starving current from a resistor-referenced mirror on the same supply, so a supply droop stretches the clock period at once, before the loop responds.

The phase detector is a count. A TSPC divide-by-4 prescaler and a 5-bit ripple counter, clocked from the ring, together with the three ring nodes hold an accumulated phase in sixths of a DCO period. Sampling flops latch that count at each reference edge, and two late taps of the reference re-sample the prescaler and the counter where they may still be settling. The control logic subtracts 6N from the count's increment and integrates the error into the DCO's fine code. Because the count is never reset, the integral on frequency is proportional control on phase.

The DCO has a 6-bit binary coarse bank and an 8-bit fine bank. A ring's fine gain rises with the square of its frequency, so each of the upper five coarse bits switches in a weighted copy of the fine bank (gain equalization, after the switched varactor bank driven by the capacitor bank's upper bits in "A Design of Wideband Frequency Synthesizer for Mobile-DTV Applications", section II.3 and Table 3). The fine gain then stays near equal in every band, so one filter gain serves every operating point.

```
 ref ──┬──────────────────────────────────────────────────────────────────────┐
       │  bias_mirror ─nbias/pbias─► dco (ring, coarse, fine, equalization) ─► clock_buffer ─► clk_out (200 fF)
       │                                   │ a b c through tap_buffer           ▲ en (clk_en)
       │                         prescaler ◄┘ TSPC ÷4 ─q1─► ripple_counter (5 bit)
       ├─► sample_flop ×10: taps, prescaler, counter             early
       └─► delay_line ─late_p─► sample_flop ×2: prescaler         late
                      └late_c─► sample_flop ×5: counter           late
                                        │ 17 bits
                                        ▼
            tileclk_ctrl (SystemVerilog, 250 MHz): decode ─► e ─► integral filter ─► coarse[5:0], fine[7:0], clk_en
                   start-up, band search, stored codes, lock, droop hold, band step, DVFS, registers
```

Every analog block is a hand-written SPICE subcircuit on `nmos_lvt` and `pmos_lvt` in `spice/`, one block a file, with the levels above the leaves in `spice/dco_core.sp` and `spice/tileclk_analog.sp`. The logic is in `rtl/`, the loop model in `model/`, the benches in `bench/`.

## Results

Figures from schematic simulation or from the model around schematic sweeps; nothing is drawn. They come from the whole run on commit 5ee7483 of 2026-12-22 (`.ci/run` on a clean clone with an empty HOME, alone on eight cores, `SIGNOFF OPEN`), except the DVFS relock, the two fastest-cycle rows and the flow's slacks, which come from the whole run on 6320506 of 2026-12-23 after the landing margins were set as a share of the target. Every other figure of that run is the same as in the run on 17b9cd8 on the same machine, and those are the same as on 5ee7483. The schematics carry no device parasitics yet (`review_parasitic_estimate` in `signoff/pending`, `doc/attempts/parasitics.rst`). Every row and every other figure in the table is the same at every printed digit as in the run on 5d5a5ac, except the dco bench's, whose band ends are now stepped from the band's predicted period: the overlap moved from 53.0852 to 53.056% at tt and from 22.2512 to 22.1956% at ss, the spread from 9.644 to 9.638% and from 7.211 to 7.230%, and the 4 GHz band's fine gain from 2.218 to 2.215 and from 1.471 to 1.468 MHz a code (ff the same). The doubled-wire figures are under Margins in `doc/datasheet.rst`. The limits are the specification's, and the carry and overclock rows are the project's own.

| Row | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| DCO highest frequency, band 0 at fine 0 (GHz) | ≥ 4.0 | 6.50 | 4.49 | 9.22 |
| DCO lowest frequency, band 63 at fine 255 (GHz) | ≤ 2.0 | 1.20 | 0.75 | 1.98 |
| Band overlap (% of the wider fine range) | ≥ 10 | 53.1 | 22.2 | 74.9 |
| Fine gain spread, untrimmed (%) | ≤ 25 | 9.6 | 7.2 | 15.6 |
| Fine gain of the 4 GHz band (MHz per code) | | 2.215 | 1.468 | 3.067 |
| Count glitches around a full carry, 96 offsets | 0 | 0 | 0 | 0 |
| Period stretch after a 5% droop (%) | ≥ 3 | 9.77 | 8.71 | 9.70 |
| Fine-line skew at a carry (ps) | ≤ 25 | 7.5 | 8.5 | 6.4 |
| Worst period at a carry outside the static change (fine steps) | ≤ 2 | 54.8 | 22.95 | 42.6 (unmet) |
| Mean error, cycles 32 to 40, from 2% off, transistors (%) | ±0.5 | -0.017 | -0.056 | -0.005 |
| Worst cycle in 32 to 40, transistors (%) | ≤ 1 | 0.031 | 0.080 | 0.161 |
| Power at 4 GHz, blocks and buffer, transistors (mW) | ≤ 32 at tt | 4.52 | 3.05 | 6.86 |
| Time constant of the frequency step, transistors / model (ns) | | 32.3 / 31.8 | 42.6 / 48.4 | 20.8 / 19.0 |
| Model against transistors (%) | ≤ 20 | 1.6 | 12.1 | 9.5 |
| Rms of the per-cycle frequency, model against transistors, cycles 0 to 40 (MHz) | | 2.64 | 3.08 | 2.71 |
| DVFS relock 2.0 to 4.0 GHz, worst of four cases, model (ns) | ≤ 200 (stretch 100) | 52 | 72 | 44 |
| Fastest cycle above target after a DVFS step or a droop, model (%) | ≤ 1 | 0.12 | 0.22 | 0.29 |
| Cold start to lock at N = 16, model (ns) | | 11808 | 13704 | 11072 |
| Loop gain g and closed-loop bandwidth, model (MHz) | about 5 at tt | 0.096, 5.27 | 0.064, 3.08 | 0.137, 9.17 |
| Worst cycle of a lasting 5% supply drop or rise, model (%) | | -1.10 | -2.34 | +0.39 |
| First cycles after a 5% supply step up while locked, model (% fast) | | 8.89 | 8.33 | 8.78 |
| Integrated jitter at 4 GHz, 1 MHz to 1 GHz, code on the worst carry, model on schematic noise (ps) | ≤ 5 at ss | 9.36 | 6.51 (unmet) | 9.24 |
| Integrated jitter with the code at the table's point (ps) | | 1.92 | 2.68 | 4.03 |
| Ring phase step at 127/128, worst of 8 phases, up and down (ps) | | -11.6, -11.8 | -7.68, -7.79 | -14.5, -14.8 |
| Jitter parts: ring, mirror, quantization at the worst carry (ps) | | | 0.95, 0.78, 6.20 | |
| Free-running phase noise at 1 MHz (dBc/Hz), flicker corner (MHz) | | | -90.0, 0.31 | |
| Band overlap under mismatch, worst of 4 seeds (%) | ≥ 10 | 52.5 | | |
| Fine gain spread under mismatch, worst of 4 seeds (%) | ≤ 25 | 9.76 | | |
| Count glitches under mismatch, 4 seeds, 96 offsets a seed | 0 | 0 | | |
| Logic testbench failures, closed-loop cases, unknown outputs after reset | 0, 72, 0 | 0, 72, 0 | | |
| Fastest cycle above target in the logic bench's step and droop cases, three corner tables (%) | ≤ 1 | 0.44 | | |
| Flow setup and hold slack (ns), routing violations | ≥ 0, ≥ 0, 0 | 0.582, 0.013, 0 | | |

The jitter row is held at ss and misses there. The model bench measures the ring's phase step at 8 phases of the period on 63/64, 127/128 and 191/192 both ways and runs the loop with the code settled on each carry at its worst phase. Every carry steps the ring early both ways, most at half a period after a tap edge, and with the code on 127/128 (-7.68 and -7.79 ps at ss) the jitter comes to 6.51 ps against 5. The row stands in `signoff/pending` with the open fine carry as its cause, and the planted taper slip, which raises it to 26.3 ps, cannot be counted as caught until it is met. At tt and ff, where no row applies, the worst placement is 127/128 (9.36 ps) and 191/192 (9.24 ps). The whole run now measures the jitter at ss alone, and `make jitter` gives the tt and ff figures, the same to every digit shown in its run on d06cc9f. Mismatch is drawn with `delvtrand` at 10 mV sigma over the fixed seeds 1 to 4. At ss a lasting 5% drop now leaves the clock at most 2.34% slow after one band step.

The run ended `SIGNOFF OPEN`: 23 of 25 spec items passed, and the two that failed, `fine_carry` and `jitter`, are on the pending list, `signoff/pending`, with their reasons. Four of five planted faults were caught (logic hold armed only in lock, `logic_overclock` 11.0%; logic filter sign, 91 logic failures; fine-line skew 634 ps at ss; hold repair left out of the flow's clock-tree step, hold slack -0.207 ns), and the fifth, the taper slip, is listed because its row misses without it (26.3 ps under the slip in the same run). The model's agreement has been met at every corner since its table is swept in the loop deck (`doc/attempts/model_agreement.rst`, attempt 4). `make crossings` ran every block's shortest bench, and the dco bench, at the five crossings of the ranges, and every row held except the fine carry. `make wires` has run every bench at tt, ss and ff with every wire load doubled, and every row held except the fine carry, as at 1x, and the model's agreement at tt (20.1%), which was then taken from the `dco_core` table that the loop bench no longer uses; neither margin run has been repeated on the present controller or jitter measurement. Both are in `doc/datasheet.rst`, Margins.

A DVFS step lands 9N·Ki/4 codes toward the slow side, 3.45% of the target at the loop gain that Ki is set for (4N codes at the reset Ki of 1.8125 before the estimate), and the filter runs at 1.5 Ki until a count is not slow, so that no cycle runs more than 1% fast even with the stored codes 3% high (`overclock` row). The step with 5N/8 codes and no gear landed those codes 2.15, 2.44 and 2.46% fast at tt, ss and ff (model on the committed tables, `doc/attempts/overclock.rst`).

## Ports

### Analog top level (`tileclk_analog`)

| Port | Direction | Meaning |
| --- | --- | --- |
| vdd, vss | supply | tile supply, 0.7 V ±5% |
| en | in | bias enable |
| clk_en | in | clock gate; taken only while the clock is low, so `clk_out` never shows a partial pulse, and while it is low `clk_out` stays low |
| ref | in | 250 MHz reference |
| c0 to c5 | in | coarse code, c0 the LSB; a code up adds capacitance and lowers the frequency |
| f0 to f7 | in | fine code, f0 the LSB; a code up removes capacitance and raises the frequency |
| clk_out | out | tile clock, drives 200 fF |
| sa, sb, sc | out | ring taps sampled at the reference edge |
| pe0, pe1 / pl0, pl1 | out | prescaler sampled at the reference edge / at `late_p` |
| ke0 to ke4 / kl0 to kl4 | out | counter sampled at the reference edge / at `late_c` |

### Logic (`tileclk_ctrl`)

| Port | Width | Direction | Meaning |
| --- | --- | --- | --- |
| clk, rst_n | 1 | in | reference clock; reset asserted asynchronously, released synchronously |
| ring, pre_early, pre_late | 3, 2, 2 | in | sampled ring taps and prescaler: `ring` = {`sa`, `sb`, `sc`} (`sa` is bit 2), `pre_early` = {`pe1`, `pe0`}, `pre_late` = {`pl1`, `pl0`} |
| cnt_early, cnt_late | 5, 5 | in | sampled counter: `cnt_early` = {`ke4` ... `ke0`}, `cnt_late` = {`kl4` ... `kl0`} |
| preset_en, preset_coarse, preset_fine, preset_n | 1, 6, 8, 5 | in | read at reset release: start the filter from these codes with the bias on |
| coarse, fine, bias_en, clk_en | 6, 8, 1, 1 | out | DCO code, bias enable and clock gate |
| reg_addr, reg_wdata, reg_we, reg_rdata | 4, 16, 1, 16 | in, in, in, out | register block |
| dvfs_req, dvfs_n | 1, 5 | in | a cycle with `dvfs_req` high requests a step to operating point N |
| dvfs_ack, dvfs_refused | 1, 1 | out | one-cycle pulse when the new codes load; set by a refused request until the next accepted one |
| lock, lol, fine_limit, cal_done, cal_fail | 1 each | out | status |

A sample taken at reference edge n moves the code just after edge n+2. After a preset start the first sample is discarded and the second only sets the previous count.

### Registers

| Address | Name | Access | Bits | Reset |
| --- | --- | --- | --- | --- |
| 0x0 | KI | read/write | [7:0] Ki, unsigned 4.4, fine codes per sixth, which also scales the landing margins of the DVFS and band steps | 0x1D (1.8125) |
| 0x1 | N_TARGET | read | [4:0] N | 16, or `preset_n` after a preset start |
| 0x2 | STATUS | read | [0] lock, [1] lol, [2] fine_limit, [3] cal_done, [4] cal_fail, [5] clk_en, [6] dvfs_refused, [7] hold | 0 |
| 0x3 | COARSE | read | [5:0] | 0 |
| 0x4 | FINE | read | [7:0] | 128 |
| 0x5 | ACCUMULATOR | read | [13:0], 8.6 fine codes | 0x2000 |
| 0x6 | CALIBRATE | write [0] = 1 reruns the whole band search; read [0] start-up or search running | | 0 |
| 0x7 | CAL_VALID | read | [8:0] a calibrated entry for each N, bit 0 for N = 8 | 0 |
| 0x8 | CAL_FAILED | read | [8:0] a failed search for each N, bit 0 for N = 8 | 0 |
| 0x9 | DRIFT | read | [10:0] drift of the operating point in fine codes, signed, [15:11] the N it was taken at | 0x8000 |

Read data is registered and appears one clock after the address. Lock is a 16-cycle sum of e within ±2 sixths, loss of lock a 4-cycle sum beyond ±8.

### Sequences

| Sequence | Started by | What it does | Cycles |
| --- | --- | --- | --- |
| Preset start | `preset_en` at reset release | The preset codes and N load at the third edge after `rst_n` rises, with `bias_en`, `clk_en` and `cal_done` high. They are stored for `preset_n`, and every other N is uncalibrated. | first update 3 edges after the load |
| Cold start | reset release without `preset_en` | `bias_en` rises with `clk_en` low. The count must change, else `cal_fail` is set, the bias turns off and the loop halts. | at most 17 |
| Band search | cold start, or a write to CALIBRATE | For N = 16 down to 8: six coarse trials at fine 128, each bit kept when the four-cycle count exceeds 24N; the fine code settled by the loop, up to 128 updates, ending at lock. A code within 25 of an end settles the band toward the centre once and keeps the code farther from an end. The spacings come from 16-cycle counts at fine 0 and 255, against which each neighbouring band is settled. | about 280 to 540 per N |
| Landing | end of the search | The codes of N_TARGET load and `clk_en` rises. If that N failed, `cal_fail` is set and the loop halts with `clk_en` low. | 1 |
| DVFS step | `dvfs_req` to a calibrated N | One edge after the request the calibration codes of the new N load, moved by the drift scaled by N_new/N_old and by a margin toward the slow side of 9/4·N·Ki codes, rounded down. Because Ki is set from the measured typical fine gain for a loop gain g, that margin is 3g/8 of N f_ref whatever the fine gain, 3.45% at g = 0.092 (4N codes at the reset Ki, 4N + 1 from N = 13), so that stored codes up to 3% high still land slow at tt. At another corner it scales with that corner's fine gain in percent against the typical one (2.4% at ss on the committed tables). A Ki written for another loop gain moves the margin with it. After the two blanked counts the filter runs at 1.5 Ki until the first count that is not slow, a hold, a load or lock, and then at Ki. The gear's overshoot through the three-edge latency is at most 0.3% (ff, model). A request made in lock outside a hold takes the drift of the present point and writes it to DRIFT, and any other request takes DRIFT. A moved code below 0 or above 255 lands in the neighbouring band, up to two bands away, through the spacing stored for the new N. A code above 255 whose faster neighbour starts above it stays at 255. Lock is cleared and any hold is cancelled. A step to an uncalibrated or failed N, or during start-up or a search, is refused. | 2, then relock |
| Droop hold | in service outside the relock after a band step, a 2-cycle sum of e below -3 and more than 3 below twice the mean of e | The accumulator is held until the sum is back at -3 or above or within 3 of twice the mean, for at most 64 updates. The mean is a running average with a weight of 1/4 that starts from the first count after a load and leaves out held cycles, so a steady offset such as stale codes is not held. A fast error is never held, and a held cycle never sets lock. | at most 64 |
| Band step | fine code at an end and pushed further, outside a hold | The band moves one step, up to two bands from the stored band, and the fine code by the stored spacing of that direction less a margin of 3/8·N·Ki codes, rounded down, which is g/16 of N f_ref toward the slow side (0.58% at g = 0.092, and at the reset Ki 5N/8 codes at N = 8 and 16 and at most one more in between). A step back before lock returns, or into a band whose spacing was matched at a fine end (no overlap), waits until the 4-cycle error sum is beyond N/2 (about 2%) the right way; a code waiting so does not count toward recovery. Lock is cleared. A preset point has no spacing, so its code stays at its end with `fine_limit` set. | 1, then relock |
| Write-back | 256 locked cycles | DRIFT takes the drift of the present point, its code less the calibration code of its N, taken back to the stored band through the stored spacing. The calibration codes are never written. A search clears the drift. | every 256 |
| Recovery | loss of lock for 128 cycles outside a hold, at a searched point | The stored codes of that N reload. A second loss before 256 locked cycles reruns the search of that N with `clk_en` low. | 128, then 128 and the search |

## Sign-off

The project is judged by `signoff`, a sign-off tool installed on the design machines, which the project needs and does not contain. `signoff/tileclk.limits.toml` is an exact copy of the locked limits, and `signoff/tileclk.toml` adds the leaf cells and the benches. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which CI prints with the reason of each row.

## Use

These make targets run on a fresh machine with the PDK and the EDA tools installed:

| Command | What it does |
| --- | --- |
| `make deps` | installs the Python packages that the benches, the model and the tests import (numpy, scipy, matplotlib, pytest, cocotb); about 40 s on a machine that has none of them |
| `make lock` | `make deps`, then the typical closed loop on transistors (about 40 minutes); it always ends with the lock transient in `doc/plots/lock_tt.png` and a table of the loop's rows, and fails only when the loop did not run or a lock row is missed |
| `make test` | the unit tests of the measurement code, then `signoff run signoff/tileclk.toml`, whole; fails unless the verdict is `SIGNOFF PASS` or `SIGNOFF OPEN` |
| `make crossings` | each block's shortest bench once at the five crossings of the ranges, into `build/crossings/margins.rst` |
| `make wires` | every bench at every corner with `wire_scale = 2`, beside the 1x figures of a whole run in `BASE`, into `build/wires/margins.rst` |
| `make noise-plot` | the phase noise plot `doc/plots/phase_noise.png` from a model bench run at ss |
| `make jitter` | the model bench at tt and ff with its noise and carry stage, which the whole run takes at ss alone, into `build/jitter`; it prints the jitter, phase noise and carry step figures of each corner |

`make loop-deck` prepares `build/loop`, where `ngspice ../../bench/loop.sp` runs the loop deck as it is at the typical corner. `.ci/run` checks for the tools, calls `make deps` and then `make test`. One bench runs alone with `signoff sim signoff/tileclk.toml BENCH --corner tt`.

## CPU

CI's limit is 120 minutes, and its machine may have 8 cores or only 2. The whole run, every planted fault included, must end within 100 minutes pinned to 2 cores and take at most 190 CPU-minutes alone on 8 cores, on the machine where a clean-clone run of 2cc21f0 pinned to two cores took 121.2 minutes and 14,273 s of CPU and the same commit on 8 cores took 15,284 s beside other work. The same simulation takes another CPU time on another machine of the same kind, so a run is held against a whole run of 2cc21f0 made alone on its own machine. Job counts come from the cores that the run may use, and on 2 cores signoff runs two benches at once, each with at most two ngspice runs.

| Whole run, `.ci/run` on a clean clone, empty HOME, `/usr/bin/time -v` | Machine | Cores | Wall (min) | CPU (s) | CPU (min) | Verdict |
| --- | --- | --- | --- | --- | --- | --- |
| 2cc21f0, pinned to cores 0 and 1 | budget | 2 | 121.2 | 14,273 | 238 | OPEN |
| 2cc21f0, beside other work | budget | 8 | 38.5 | 15,284 | 255 | OPEN |
| fb6137c, alone | A | 8 | 28.0 | 11,568 | 193 | OPEN, 23 of 25 spec items, 4 of 5 faults, the fifth listed |
| 2cc21f0, alone | B | 8 | 37.1 | 15,811 | 264 | OPEN, 23 of 25 spec items, 3 of 4 faults, the fourth listed |
| 5ee7483, alone | B | 8 | 39.3 | 15,693 | 262 | OPEN, 23 of 25 spec items, 4 of 5 faults, the fifth listed |
| e075a27, pinned to cores 0 and 1, alone | B | 2 | 113.6 | 13,436 | 224 | OPEN, the same items |
| 17b9cd8, alone | C | 8 | 59.9 | 23,767 | 396 | OPEN, 23 of 25 spec items, 4 of 5 faults, the fifth listed |
| 6320506, beside 4 cores of other simulation | C | 8 | 75.7 | 24,773 | 413 | OPEN, the same items |
| 699832f, the device parasitic estimate (now a patch), alone | C | 8 | 66.0 | 28,106 | 468 | OPEN, 24 of 26 spec items, 4 of 5 faults, the fifth listed |

Machine A ran the whole runs of the morning of 2026-12-22 and machine B those of the afternoon; the budget's runs of 2cc21f0 were made on neither. Machine C ran those of 2026-12-23 and takes about twice machine B's CPU for the same work. The run on 699832f is that of the device parasitic estimate with the DCO and the count chain re-centred on it, which took 18% more CPU than 17b9cd8 and is kept out of the design as a patch (`doc/attempts/parasitics.rst`, attempt 3). On machine B the run on 5ee7483 takes 15,693 s of CPU alone on 8 cores against 15,811 s for 2cc21f0, so the cuts below pay for the layout fault's flow rerun (1,607 s there) and little more. The budget asks for about a quarter less than 2cc21f0 on the same machine (190 CPU-minutes against its 255 on the budget's machine, and 100 minutes against its 121.2 on 2 cores), so it is missed, and `review_ci_budget` stays on the pending list. The loop on transistors, the flow and its fault, and the model bench with its fault take 69% of the CPU, and none of them got cheaper without moving a printed figure.

| Bench part, CPU (s) | 5ee7483, 8 cores, tt | ss | ff | e075a27, 2 cores, tt | ss | ff |
| --- | --- | --- | --- | --- | --- | --- |
| loop, transistor run | 1,067 | 912 | 1,336 | 934 | 762 | 1,160 |
| loop, loop-deck sweep for the model | 184 | 177 | 228 | 171 | 178 | 214 |
| dco | 286 | 179 | 497 | 206 | 131 | 336 |
| model, sweep | 498 | 792 | 406 | 339 | 595 | 344 |
| model, supply and controller | 45 | 33 | 26 | 38 | 28 | 25 |
| model, noise and carry steps at 8 phases |  | 575 |  |  | 574 |  |
| count | 166 | 231 | 184 | 145 | 198 | 110 |
| carry | 142 | 157 | 129 | 135 | 143 | 117 |
| mismatch, 4 seeds (sweeps 790 and 606, count 450 and 389) | 1,240 |  |  | 995 |  |  |
| flow, every step (up to 4 threads) | 1,424 |  |  | 1,397 |  |  |
| fault: driver skew, carry bench | 170 | 188 | 150 | 141 | 178 | 137 |
| fault: taper slip, model bench |  | 1,508 |  |  | 1,365 |  |
| fault: hold repair left out, flow | 1,607 |  |  | 1,471 |  |  |

Every figure of the runs on 5ee7483 and e075a27 (which changes only documents after it) is the same as in the run on fb6137c, whose figures are those of the README's table. Pinned to 2 cores the run ended in 113.6 minutes, within CI's 120 but not within the budget's 100: the spec check took 4,983 s of wall time and the fault reruns 1,804 s. The same simulations take about 14% less CPU there than beside seven others on 8 cores. The flow's CPU is the sum of the user and system times that the flow's own logs give for its steps. The fault reruns are the driver skew (the carry bench at three corners), the taper slip (the model bench at ss, which signoff reruns although its row misses without it), hold repair left out (the whole flow) and the two logic slips.

The cuts that brought the run here are recorded, each with its CPU before and after and its figures, in `doc/attempts/ci_budget.rst`, section "Cuts on a 2-core budget": the model bench's noise and carry stage at ss alone, the model sweep's first pass over the bands within 10% of 2.0 to 4.0 GHz, the mismatch and count benches' offsets resumed from ngspice snapshots, the count bench's code search at twice the step, and the dco bench's band ends stepped from each band's predicted fast-end period. The tuning sweeps keep 240 steps a slowest period elsewhere. The model sweep stepped like the dco bench moved the overclock and relock figures at every step count tried, because the fine codes that the loop settles on follow the table's last digits, and the flow's router settings moved its slacks or saved nothing. Earlier runs and their tables are in the same file. Rebuilding the kit's BSIM-CMG library at OpenVAF's highest optimization gave no gain for a generic CPU and a slower, different library for the host CPU, so with attempts 4 to 6 of that file the budget stays unmet at 113.6 minutes.

L, the loop's CPU a reference cycle (41 cycles, gear at a 4 ps step, 3 ps at ff), is 26.0, 22.3 and 32.6 s at tt, ss and ff in the run on 5ee7483 on machine B. Device evaluation takes about 91% of it, every one of the 724 devices is evaluated at every Newton iteration, and a time point takes about four iterations. Scratch runs of the loop deck over its first 40 ns traced that count to the switching blocks (3.6 iterations a point with the DCO alone, 4.35 with every block), not to the XSPICE bridges, whose events cost no measurable iterations, nor to `rshunt` or vntol. ngspice lowers trtol from 7 to 1 once a deck holds XSPICE devices, and keeping 7 gave 19% fewer iterations at tt and 16% at ff with every cycle's frequency within 0.035%, but it moves the settling time constant at ff by 4% and the agreement row with it, so the loop keeps trtol 1 (`doc/failures.rst`, XSPICE lowers trtol). Trap collapses at tt and ff even with the shunt (`doc/failures.rst`, Trap integration with the shunt), and KLU saves at most 2%. Of the 724 devices 46 serve only as loads (dummy gates in the dco, the delay line and the clock buffer) and 32 more are the kit buffers of static code lines; together they are at most 6% of the device evaluation, and a capacitor in place of a dummy gate would change the stage loads that set the fine-line skew.

The flow's detailed routing is about 85% of its CPU, and its first two iterations each reroute every one of the 7,855 nets, which none of the documented flow settings that were tried avoids. Verilator in place of Icarus in d_cosim gains nothing (287.5 s against 300.6 s for 20 ns at ff).
