# rxpll controller

The controller `rxpll_ctrl` starts the PLL, searches the capacitor band, detects lock and loss of lock, trims the duty cycle of the eight lane clocks and holds the register block. It is synthesisable SystemVerilog in `rxpll_ctrl.sv` and `rxpll_fb_counter.sv`, clocked by the 250 MHz reference. Every output but `reg_rdata` is registered on the rising edge of the reference, so no decode glitch reaches the analog switches.

The divider output fb clocks a 12-bit Gray counter of its own. The count is read on the falling edge of the reference through a two-flop synchroniser and converted to binary in the reference domain. In lock the fb and reference edges coincide, and the falling edge lies half a period away from them, so a read never races an fb edge.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref_clk` | input | 1 | reference clock, `ref` of the top level (`ref` is a keyword in SystemVerilog) |
| `rst_n` | input | 1 | asynchronous reset, active low, released through a two-flop synchroniser |
| `fb` | input | 1 | divider output |
| `duty_hi` | input | 1 | duty detector output, synchronised inside |
| `reg_addr` | input | 4 | register address |
| `reg_wdata` | input | 8 | write data |
| `reg_we` | input | 1 | write strobe, sampled on the rising edge of `ref_clk` |
| `reg_re` | input | 1 | read strobe, clears `lol` and `err` when it reads STATUS |
| `reg_rdata` | output | 8 | read data, combinational from `reg_addr` |
| `band` | output | 7 | capacitor band, a higher code is slower |
| `prog` | output | 3 | divider program count P |
| `swallow` | output | 2 | divider swallow count S |
| `rst` | output | 1 | divider reset, high in RESET and BIAS |
| `osc_en` | output | 1 | bias and ring enable, low only in RESET |
| `cp_en` | output | 1 | pump enable |
| `preset` | output | 1 | holds vctrl at the preset voltage |
| `dcc` | output | 40 | duty codes, `dcc[5*k+4:5*k]` drives `dcck_4` to `dcck_0` of phase k |
| `sel` | output | 3 | duty detector phase select |
| `chop` | output | 1 | duty detector chop |
| `locked` | output | 1 | high in TRIM and LOCKED |
| `state` | output | 3 | sequencer state, as in STATUS |

The register inputs must be synchronous to `ref_clk`. They may be tied low, and the controller then runs with the reset values below. The registers leave reset through the same two-flop synchroniser as the sequencer, so a write is taken from the third rising edge of `ref_clk` after `rst_n` is released.

## Registers

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | 0 `enable`, 1 `auto_recal`, 2 `band_manual`, 3 `dcc_manual` | 0x03 | read/write |
| 1 | DIV | N[4:0] | 18 | read/write, 14 to 18 only |
| 2 | BAND | band[6:0] | 127 | write sets the manual band, read gives the band in use |
| 3 to 10 | DCC0 to DCC7 | code[4:0] | 16 | write sets the manual code, read gives the code in use |
| 11 | STATUS | [2:0] state, 3 `locked`, 4 `lol`, 5 `cal_fail`, 6 `err` | | read only, `lol` and `err` clear on read |

Other addresses read as zero and ignore writes. The band in use is the manual value when `band_manual` is set and otherwise the search result (the trial band during SEARCH). The code in use is the manual value when `dcc_manual` is set and otherwise the trim result (the trial code of the phase under trim during TRIM).

| State | Code | Outputs |
|---|---|---|
| RESET | 0 | `osc_en` low, `rst` and `preset` high, `cp_en` low |
| BIAS | 1 | `osc_en`, `rst` and `preset` high |
| SEARCH | 2 | `preset` high, `cp_en` low |
| ACQUIRE | 3 | `cp_en` high |
| TRIM | 4 | `cp_en` and `locked` high, `sel` and `chop` move |
| LOCKED | 5 | `cp_en` and `locked` high |
| HOLD | 6 | `cp_en` high, `locked` low |
| FAIL | 7 | `preset` high, `cp_en` low |

## Start-up and calibration

After `rst_n` is released with `enable` set, BIAS enables the bias and the ring for 64 cycles while the divider is held in reset. SEARCH then releases the divider, holds vctrl at the preset voltage and waits 64 cycles for the filter to settle. The band search is a one-sided binary search over the seven band bits for the fastest band that runs below the target. Each trial band settles for 8 cycles, and then the fb edges are counted in a window of 256 cycles. A count of 256 or more marks the trial band as too fast, and the result is the band after the slowest band found too fast. When no trial is too fast, a further window on band 0 decides between band 1 and `cal_fail`. The search takes about 1,910 cycles (7.6 µs), or 2,180 cycles (8.7 µs) with the window on band 0.

The count of a window is exact to one edge, which is 0.39% of the target. A band that runs at or above the target always gives 256 edges or more, so the search never keeps it and the lock point never lies below the preset voltage. A band that runs less than 0.39% below the target can give 256 edges as well, and the search then ends one band slower. The lock point therefore lies between the preset voltage and a voltage above it by the band step plus 0.39%, divided by the fractional gain. With the behavioural model's largest step (1.1% at band 0) and gain (0.40 per volt) that is 0.362 V. Every bit uses the full window, because a decision is never revisited and a shorter window would let a faster band through.

ACQUIRE releases the preset and enables the pump. The accumulated count error is the sum of the fb count less one over every reference cycle. Lock is declared when it stays within ±1 for 256 cycles in a row. When it leaves ±1 it is clamped to ±1 and the 256 cycles start again. A frequency error above one count in 256 cycles (0.39%) therefore never reads as locked. The error is cleared at lock.

TRIM then sets the eight duty codes in turn. For each phase, `sel` selects it and a 5-bit SAR runs first with `chop` low and then with `chop` high. Each trial sets the next bit, and a high `duty_hi` clears it again. Each search ends on the last code below its crossing, about half a code short of it, so the phase keeps the mean of the two results raised by half a code, rounded to the nearer code (a half rounds up) and held at 31. The mean cancels the comparator's offset. After every change of code, `sel` or `chop` the trim waits `DETECTOR_SETTLE_CYCLES` (50 cycles, 200 ns) before the synchroniser samples `duty_hi`, because the detector needs 200 ns to settle at rscale = cscale = 1.2. The trim takes 4,240 cycles, after which the controller is LOCKED.

## Loss of lock and special cases

In TRIM and LOCKED the count error keeps accumulating from zero. When it reaches ±2, `lol` is set. With `auto_recal` set the controller returns to SEARCH and calibrates again, and otherwise it stays in HOLD with the pump on until a valid DIV write, or until `enable` is cleared and set again.

When no band brackets the target, `cal_fail` is set and the controller stops in FAIL with the pump off and vctrl at the preset. BAND then reads 127 when even the slowest band is too fast and 0 when even the fastest band is too slow. A valid DIV write starts a new search and clears `cal_fail`.

A write of N outside 14 to 18 is refused, sets `err` and changes nothing else. A valid write of N changes `prog` and `swallow` at once (N = 4P + S) and returns the controller to SEARCH from any state but RESET and BIAS, which reach SEARCH on their own. Clearing `enable` returns the controller to RESET. With `band_manual` set, SEARCH keeps only the preset wait. With `dcc_manual` set, lock leads straight to LOCKED. ACQUIRE has no time limit, so a loop that cannot lock stays in ACQUIRE.

| N | P (`prog`) | S (`swallow`) |
|---|---|---|
| 14 | 3 | 2 |
| 15 | 3 | 3 |
| 16 | 4 | 0 |
| 17 | 4 | 1 |
| 18 | 4 | 2 |

## Verification

The command bench `logic` (`bench/logic/run.py`) builds both benches from source in its own folder and prints `failures` and `reset_unknowns`. `make logic` runs it outside signoff, and `make logic-synth` synthesises the RTL with Yosys.

The Verilator bench `bench/logic/tb_logic.sv` closes the controller's loops around the behavioural model `bench/logic/pll_model.sv`. The model has a ring whose frequency follows the band and vctrl with a fractional gain of 0.40 per volt, the divider from `prog` and `swallow`, a tri-state detector, the pump and the R, C1, C2 filter with its preset switch, and a duty detector with a settable offset whose sign follows `chop`. The detector model gives the wrong answer until 200 ns after a change of code, `sel` or `chop`, so a trim that waits one cycle less fails. The band by the search rule is the fastest band that does not run above the target, or the next slower band when that band runs less than 1/256 below the target. The rings of the band-end cases are scaled to put the target halfway between the next faster band and one count above the end band, so that their searches do not depend on the phase of a window. The bench is bounded by a watchdog of 400,000 reference cycles and draws the phases' untrimmed duty errors (±4%) from a fixed seed, which `+seed=N` on the simulator's command line replaces.

| Case | Checked |
|---|---|
| lock at N = 14 to 18 | LOCKED, N = 4P + S, band by the search rule, lock point between the preset voltage and 0.37 V, 1000 ± 1 fb edges in 1000 cycles, every duty within one code of 50%, clean STATUS |
| rings scaled to end the search at band 1 and at band 127 | the same as above, band 1 through the window on band 0 |
| targets 0.2, 0.5, 0.8, 1.1 and 1.4% below the frequencies of bands 32, 64 and 96 at the preset voltage, N = 18 | lock, band by the search rule, lock point at or above the preset voltage |
| target beyond the slowest and the fastest band | FAIL with STATUS showing only `cal_fail`, BAND at the end code, pump off, then a new search that locks |
| 10% frequency step | `lol` set and cleared on read, a new search to a slower band with `auto_recal`, HOLD without it |
| DIV writes of 13, 19, 0 and 31 while locked | `err` set and cleared on read, DIV, `prog`, `swallow` and the state unchanged |
| N changed from 18 to 15 while locked | SEARCH at once, then lock at 15 |
| detector offset of +0.3%, -0.5% and +2% | every duty within one code of 50% |
| chop polarity | 53% reads high and 47% low in both chop states, as in the transistor chop bench |
| open loop 0.75% fast and slow | never reads as locked in 4,000 cycles, while an open loop on frequency locks |
| drift of ±3% while locked | stays LOCKED without `lol`, and a drift on to -8% puts vctrl on its rail and gives `lol` |
| fb edge-aligned with ref | LOCKED 256 cycles after ACQUIRE and held for 3,000 cycles |
| registers | reset values, manual band and code, `enable` low gives RESET |

The pytest `tests/test_trim.py` runs the trim in Icarus with `bench/logic/tb_trim.sv`. It takes the detector level at every code and the trip levels with `chop` low and high for four trims of eight phases from `tests/cases/trim_levels.txt`, drives `duty_hi` high where the level of the code in use is above the trip of the chop state in use, and compares every settled code with the replay `rxpll.measure.partial_trim` that gives the phases bench's duty_trimmed. The table includes codes at both ends, the hold at 31, sums of the two codes that are odd and even, trips in reverse order, a duty that falls with the code, and levels drawn at random, so that every decision depends on the exact code read.

The controller is routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts at `$FLOW_HOME`, platform asap7) through `flow/run.sh`, which signoff runs as the command bench `flow` and `make flow` runs into `build/flow`. Synthesis reads the RTL with Yosys's `read_slang` and maps to the slow Liberty corner, and every later step times the slow and fast corners (`flow/config.mk`). The constraints in `flow/constraint.sdc` are in ps and fF: ref_clk at 4000 ps with 100 ps of setup and 20 ps of hold uncertainty, fb as its own clock at 1600 ps, a 5% derate on cell and net delays, early and late, 40% of the period outside on the register port, 800 ps on the controls of the analog block, and the synchronised inputs (`rst_n`, `duty_hi` and the Gray count) bounded by a maximum delay with no hold check. Hold is repaired once the clock tree is built (`flow/post_cts.tcl`). `flow/timing.tcl` then times the routed design in its own OpenROAD session with both corners' Liberty, the SDC and the flow's extracted parasitics, and `flow/figures.py` reads the worst setup and hold slack at each corner and the violations that the detailed router left. Any failed step, missing report, unparsed value or timing warning other than the fast library's extra arcs fails the bench. The detailed router stops after five passes, one more than the block needs, and what is left is counted as violations. The flow's `make lvs` fails as installed and is not run.

`make gate-level` simulates the routed netlist of `make flow` around the behavioural model in Icarus, with the cells' own Verilog models from the flow's platform, which carry no delays. It runs the logic bench's start-up and lock case at N = 18 (`+define+GATE_LEVEL` selects it in `bench/logic/tb_logic.sv`). In that case `rst_n` falls from unknown after time zero, because four-state flip-flops hold x until a real falling edge of their reset.

The Icarus reset test `bench/logic/tb_reset.sv` drives `rst_n` low before any reference edge and counts the output bits that are unknown or floating at any sample from 1 ns later, through eight cycles in reset and 200 cycles after release.

## Results

| Figure | Value | Run |
|---|---|---|
| `logic.failures` | 0 of 289 checks | logic bench, `signoff sim`, tt, RTL with the behavioural model |
| `logic.reset_unknowns` | 0 of 72 output bits | logic bench, `signoff sim`, tt, RTL in Icarus |
| CPU time | 27 to 33 s in four runs, nearly all of it the Verilator build (simulation 1.9 s, Icarus below 1 s) | logic bench, `signoff sim` and `make logic` |
| Start of BIAS to lock, to LOCKED | 2,231 and 6,471 cycles at every N | logic bench, behavioural model |
| Synthesis | 1,264 generic cells with 306 flip-flops and no latch | `make logic-synth` |
| Trim test | 32 codes equal to the replay, about 1 s | `tests/test_trim.py` |
| Routed controller | 0 violations left by the detailed router; worst setup slack 0.092 ns at the slow corner and 0.502 ns at the fast one, worst hold slack 0.064 ns at the slow corner and 0.016 ns at the fast one, with the 5% derate | flow bench, run S (commit be1aeaf); 9.3 CPU minutes in `signoff sim` |
| Gate level | LOCKED 6,472 cycles after the start, band 36, vctrl 0.3515 V, 16 checks and no failure, as the RTL gives in Icarus | `make gate-level` on the netlist of `make flow`, commit be1aeaf |

The worst setup path runs from the Gray count's falling-edge read (`counter.gray_stable`) through the count logic to the trimmed duty code, which has half a period. The density fault (`tests/faults/flow_density.patch`, core utilisation 81% and placement density 0.99) left 2 violations on M3 after the router's five passes (a spacing and a short to VDD) in `signoff sim` on a patched copy, which took 13.3 CPU minutes. Density alone never stopped the router on this block, whose routing layers are about a fifth used: 80% utilisation at 0.95 density and 40% at 1.0 routed clean in four passes, 81% at 0.99 needed six, 81.5 and 82% failed in placement after the clock tree, and 95% was refused by global placement.

The bench passed with seeds 1 to 12 as well. It was also run on copies of the RTL with one change each, and each copy failed it.

| Change | Failed checks |
|---|---|
| band search comparison inverted (the planted fault) | 64 |
| 64-cycle windows for the upper four search bits | 20 |
| a count of exactly 256 taken as not too fast | 8 |
| `DETECTOR_SETTLE_CYCLES` = 49 | 86 |
| chop-high code kept in place of the mean | 16 |
| count error zeroed at a restart of ACQUIRE | 2 |
| `swallow` taken from N[4:3] | 11 |

The trim test was run on copies of the RTL with one change each in the trim, and each copy settled to codes other than the replay's.

| Change | Codes unlike the replay, of 32 |
|---|---|
| `duty_hi` polarity swapped | 27 |
| 1 in place of 2 added to the sum of the two codes | 15 |
| 3 in place of 2 added to the sum of the two codes | 15 |
| no hold at 31 | 1 |
| trial bit one place too high | 29 |
| chop-high search started at code 15 | 28 |
| chop-low code taken before its last decision | 5 |
| chop-high code kept in place of the mean | 22 |
