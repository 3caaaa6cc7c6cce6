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

Figures of 2026-12-21, all from schematic simulation or from the model around schematic sweeps; nothing is drawn. They come from the whole run on commit c7f2fb8 (`.ci/run` on a clean clone with an empty HOME, `SIGNOFF OPEN`), and the whole run on 7bae799, where the count and mismatch benches place their offsets from each pilot, gave the same figure at every row. The doubled-wire figures are under Margins in `doc/datasheet.rst`. The limits are the specification's, and the carry rows are the project's own.

| Row | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| DCO highest frequency, band 0 at fine 0 (GHz) | ≥ 4.0 | 6.50 | 4.49 | 9.22 |
| DCO lowest frequency, band 63 at fine 255 (GHz) | ≤ 2.0 | 1.20 | 0.75 | 1.98 |
| Band overlap (% of the wider fine range) | ≥ 10 | 53.1 | 22.3 | 74.9 |
| Fine gain spread, untrimmed (%) | ≤ 25 | 9.6 | 7.2 | 15.6 |
| Fine gain of the 4 GHz band (MHz per code) | | 2.22 | 1.47 | 3.07 |
| Count glitches around a full carry, 96 offsets | 0 | 0 | 0 | 0 |
| Period stretch after a 5% droop (%) | ≥ 3 | 9.78 | 8.73 | 9.71 |
| Fine-line skew at a carry (ps) | ≤ 25 | 7.5 | 8.5 | 6.4 |
| Worst period at a carry outside the static change (fine steps) | ≤ 2 | 54.8 | 22.95 | 42.6 (unmet) |
| Mean error, cycles 32 to 40, from 2% off, transistors (%) | ±0.5 | -0.017 | -0.056 | -0.005 |
| Worst cycle in 32 to 40, transistors (%) | ≤ 1 | 0.031 | 0.080 | 0.161 |
| Power at 4 GHz, blocks and buffer, transistors (mW) | ≤ 32 at tt | 4.52 | 3.05 | 6.86 |
| Time constant of the frequency step, transistors / model (ns) | | 32.3 / 30.3 | 42.6 / 49.3 | 20.8 / 16.8 |
| Model against transistors (%) | ≤ 20 | 6.6 | 13.6 | 23.8 (unmet) |
| DVFS relock 2.0 to 4.0 GHz, worst of four cases, model (ns) | ≤ 200 (stretch 100) | 64 | 84 | 72 |
| Cold start to lock at N = 16, model (ns) | | 11808 | 13704 | 11072 |
| Loop gain g and closed-loop bandwidth, model (MHz) | about 5 at tt | 0.096, 5.27 | 0.064, 3.08 | 0.137, 9.17 |
| Worst cycle of a lasting 5% supply drop or rise, model (%) | | -1.10 | -4.16 | +0.39 |
| Integrated jitter at 4 GHz, 1 MHz to 1 GHz, model on schematic noise (ps) | ≤ 5 at ss | 7.34 | 2.67 | 4.69 |
| Jitter parts: ring, mirror, quantization (ps) | | | 0.94, 0.77, 2.36 | |
| Free-running phase noise at 1 MHz (dBc/Hz), flicker corner (MHz) | | | -90.1, 0.31 | |
| Band overlap under mismatch, worst of 4 seeds (%) | ≥ 10 | 52.6 | | |
| Fine gain spread under mismatch, worst of 4 seeds (%) | ≤ 25 | 9.78 | | |
| Count glitches under mismatch, 4 seeds, 96 offsets a seed (7bae799) | 0 | 0 | | |
| Logic testbench failures, closed-loop cases, unknown outputs after reset | 0, 48, 0 | 0, 48, 0 | | |
| Flow setup and hold slack (ns), routing violations | ≥ 0, ≥ 0, 0 | 0.893, 0.016, 0 | | |

The jitter row is held at ss. At tt and ff the figure is the worse of the code where the table puts it (1.92 and 4.03 ps) and the code settled on the 127/128 carry, whose phase steps are -10.4 and -5.4 ps at tt. Mismatch is drawn with `delvtrand` at 10 mV sigma over the fixed seeds 1 to 4. At ss a lasting 5% drop leaves 4.0 GHz in the gap between bands 1 and 2, and the code holds at an end 4.2% slow.

Both runs ended `SIGNOFF OPEN`: 21 of 23 spec items passed, and the two that failed, `model_agreement` at ff and `fine_carry`, are on the pending list, `signoff/pending`, with their reasons. All three planted faults were caught. `make crossings` ran every block's shortest bench, and the dco bench, at the five crossings of the ranges, and every row held except the fine carry. `make wires` has run every bench at tt, ss and ff with every wire load doubled, and every row held except the fine carry, as at 1x, and the model's agreement at tt (20.1%). Both are in `doc/datasheet.rst`, Margins.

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
| ring, pre_early, pre_late | 3, 2, 2 | in | sampled ring taps and prescaler |
| cnt_early, cnt_late | 5, 5 | in | sampled counter |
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
| 0x0 | KI | read/write | [7:0] Ki, unsigned 4.4, fine codes per sixth | 0x1D (1.8125) |
| 0x1 | N_TARGET | read | [4:0] N | 16, or `preset_n` after a preset start |
| 0x2 | STATUS | read | [0] lock, [1] lol, [2] fine_limit, [3] cal_done, [4] cal_fail, [5] clk_en, [6] dvfs_refused, [7] hold | 0 |
| 0x3 | COARSE | read | [5:0] | 0 |
| 0x4 | FINE | read | [7:0] | 128 |
| 0x5 | ACCUMULATOR | read | [13:0], 8.6 fine codes | 0x2000 |
| 0x6 | CALIBRATE | write [0] = 1 reruns the whole band search; read [0] start-up or search running | | 0 |
| 0x7 | CAL_VALID | read | [8:0] a calibrated entry for each N, bit 0 for N = 8 | 0 |
| 0x8 | CAL_FAILED | read | [8:0] a failed search for each N, bit 0 for N = 8 | 0 |

Read data is registered and appears one clock after the address. Lock is a 16-cycle sum of e within ±2 sixths, loss of lock a 4-cycle sum beyond ±8.

### Sequences

| Sequence | Started by | What it does | Cycles |
| --- | --- | --- | --- |
| Preset start | `preset_en` at reset release | The preset codes and N load at the third edge after `rst_n` rises, with `bias_en`, `clk_en` and `cal_done` high. They are stored for `preset_n`, and every other N is uncalibrated. | first update 3 edges after the load |
| Cold start | reset release without `preset_en` | `bias_en` rises with `clk_en` low. The count must change, else `cal_fail` is set, the bias turns off and the loop halts. | at most 17 |
| Band search | cold start, or a write to CALIBRATE | For N = 16 down to 8: six coarse trials at fine 128, each bit kept when the four-cycle count exceeds 24N; the fine code settled by the loop, up to 128 updates, ending at lock. A code within 25 of an end settles the band toward the centre once and keeps the code farther from an end. The spacings come from 16-cycle counts at fine 0 and 255, against which each neighbouring band is settled. | about 280 to 540 per N |
| Landing | end of the search | The codes of N_TARGET load and `clk_en` rises. If that N failed, `cal_fail` is set and the loop halts with `clk_en` low. | 1 |
| DVFS step | `dvfs_req` to a calibrated N | One edge after the request the stored codes load, moved by the drift of the present point scaled by N_new/N_old and by 5N/8 codes toward the slow side (0.5% at 2.12 MHz a code). Lock is cleared, any hold is cancelled and none starts until lock returns. A step to an uncalibrated or failed N, or during start-up or a search, is refused. | 2, then relock |
| Droop hold | locked, and a 2-cycle sum of e below -3 | The accumulator is held until the sum is back at -3 or above, for at most 64 updates. A fast error is never held. | at most 64 |
| Band step | fine code at an end and pushed further, outside a hold | The band moves one step, up to two bands from the stored band, and the fine code by the stored spacing of that direction less 5N/8 codes. A step back before lock returns, or into a band whose spacing was matched at a fine end (no overlap), waits until the 4-cycle error sum is beyond N/2 (about 2%) the right way; a code waiting so does not count toward recovery. Lock is cleared. A preset point has no spacing, so its code stays at its end with `fine_limit` set. | 1, then relock |
| Write-back | 256 locked cycles in the stored band | The stored fine code takes the present one. | every 256 |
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

`make loop-deck` prepares `build/loop`, where `ngspice ../../bench/loop.sp` runs the loop deck as it is at the typical corner. `.ci/run` checks for the tools, calls `make deps` and then `make test`. One bench runs alone with `signoff sim signoff/tileclk.toml BENCH --corner tt`.

## CPU

The whole run is budgeted in CPU time, because CI's machine may have 8 cores or only 2 and its limit is 120 minutes either way. Two whole runs were made on 2026-12-21, each `.ci/run` on a clean clone with an empty HOME under `/usr/bin/time -v`. The run on c7f2fb8 took 29,941 s of CPU (499 CPU-minutes) and 116 minutes of wall time on 8 cores, but other runs shared the cores for most of that time, so its wall time is not its own. The run on 7bae799, which adds the count and mismatch offsets placed from each pilot, thread pools no wider than the cores and the flow's threads taken from the cores, took 31,425 s of CPU (524 CPU-minutes) and 73 minutes of wall time on 8 cores, alone on the machine, with 61 minutes of spec checks and 11 of fault reruns. Both are far above the 200 CPU-minutes that a 2-core machine allows, and no run on 2 cores has been made.

| Bench, ngspice or tool CPU (s) | tt | ss | ff | Run |
| --- | --- | --- | --- | --- |
| loop, transistor loop (L) | 1851 | 1549 | 2427 | c7f2fb8 |
| loop, transistor loop (L) | 1907 | 1544 | 2471 | 7bae799 |
| count | 956 | 1131 | 1049 | c7f2fb8 |
| count | 422 | 534 | 382 | 7bae799 |
| carry | 228 | 300 | 253 | c7f2fb8 |
| carry | 286 | 387 | 333 | 7bae799 |
| model, noise and carry step | 326 | 312 | 311 | c7f2fb8 |
| model, noise and carry step | 437 | 397 | 432 | 7bae799 |
| mismatch, 4 seeds | 4054 | | | c7f2fb8 |
| mismatch, 4 seeds | 5360 | | | 7bae799 |
| flow, every step (4 threads) | 2890 | | | c7f2fb8 |
| flow, every step (4 threads) | 3603 | | | 7bae799 |

The dco, droop and logic benches and the model's sweeps print no CPU of their own. Both runs gave the same figure at every row, and the same simulations took up to a third more CPU in one run than in the other (carry, the model's noise, the flow), so a change smaller than that is not shown by one run. The count bench's cut to less than half is larger than that, while the mismatch bench, which now judges 96 offsets a seed instead of 40 on about as many transistor runs, did not get cheaper.

L is 45, 38 and 59 s of CPU a reference cycle at tt, ss and ff (41 cycles, gear at a 4 ps step, 3 ps at ff). Device evaluation takes about 91% of it, every one of the 724 devices is evaluated at every Newton iteration, and a time point takes about four iterations. Scratch runs of the loop deck over its first 40 ns traced that count to the switching blocks (3.6 iterations a point with the DCO alone, 4.35 with every block), not to the XSPICE bridges, whose events cost no measurable iterations, nor to `rshunt` or vntol. ngspice lowers trtol from 7 to 1 once a deck holds XSPICE devices, and keeping 7 gave 19% fewer iterations at tt and 16% at ff with every cycle's frequency within 0.035%, but it moves the settling time constant at ff by 4% and the agreement row with it, so the loop keeps trtol 1 (`doc/failures.rst`, XSPICE lowers trtol). KLU saves at most 2%. Scratch runs of the tuning sweep at 200 steps a slowest period, against 240 now, moved the frequency by up to 0.022%, so the sweeps keep their step. The flow's detailed routing took 2,322 and 2,865 s of CPU on 4 threads (10.6 and 13.0 minutes) in the two runs; pin access runs twice and the first full iteration reroutes all 7,855 nets, and a less crowded floorplan does not shorten either. Verilator in place of Icarus in d_cosim gains nothing (287.5 s against 300.6 s for 20 ns at ff).
