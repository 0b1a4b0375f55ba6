# rxpll datasheet

rxpll is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 14 to 18 and drives eight phases at 3.5 to 4.5 GHz into the lane inputs of a four-lane receiver. Every figure below comes from a bench that signoff or a make target runs, on the schematic with 0.15 fF of wire load on each local net, unless it is marked as a model figure, and each names its bench and corner. Unmarked figures come from run P, a run of `.ci/run` on a clean clone of commit 55ca04b with an empty HOME, whose values are kept in `doc/runs/P`. Run Q (commit 4556b6c, two cores, `doc/runs/Q`) gave every value of run P again except the model's agreement at ss_hot and ff_cold, which is marked with it, and adds the pump bench's loop-gain margin. Run S (commit be1aeaf, `doc/runs/S`) gave every value of run Q again except the settling runs' locked cycles and static phase error, which its 800 ns settling runs change and which are marked with it, and adds the flow bench. No analog layout is drawn; the controller is routed by the kit's OpenROAD flow. The controller's ports and special cases are in `rtl/README.md`.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | PLL supply, 0.7 V ±5% |
| `vddl` | supply | supply of the lane-input inverters, excluded from the PLL's power |
| `ref` | input | 250 MHz reference |
| `rst` | input | divider reset, active high |
| `osc_en` | input | bias and ring enable; low holds each ring pair at opposite levels |
| `cp_en` | input | pump enable |
| `preset` | input | connects vctrl to the preset voltage (0.325 V at 0.70 V) |
| `band[6:0]` | input | capacitor band, a higher code is slower |
| `prog[2:0]`, `swallow[1:0]` | input | N = 4P + S; P = 1 to 4 (`prog2` has no load) |
| `dccK[4:0]`, K = 0 to 7 | input | duty code of path K, 16 is mid scale, a higher code gives a longer high time |
| `sel[2:0]`, `chop` | input | duty detector phase select and chop |
| `clk[7:0]` | output | lane clocks, rising edges T/8 apart |
| `fb` | output | divider output |
| `duty_hi` | output | high when the selected clock's duty is above 50%, in both chop states |
| `vctrl` | inout | control voltage, for observation |

## Devices

Every FinFET is an LVT device of the kit (`nmos_lvt`, `pmos_lvt`, BSIM-CMG through OSDI) with its source and drain junctions given by the project's symbols. Each terminal is taken as one drawn strip of diffusion between two gates, with no diffusion shared between devices and every device a single finger: area nfin × 27 nm × 34 nm (the fin pitch of FIN.S.1 times the gate spacing of GATE.S.2) and perimeter 2 × 34 nm, the two edges that face the field. The gate edges belong to the model's gate-sidewall term. The rules are those of the ASAP7 PDK Design Rule Manual, sections 3.3 (fins) and 3.4 (gates). The kit's model cards set no junction capacitances, so BSIM-CMG's defaults apply (CJS 5e-4 F/m², CJSWS 5e-10 F/m), and at 0.35 V a 1-fin drain gains about 0.03 fF, nearly all from the perimeter. Where a layout later shares a diffusion between two devices, its junction is smaller than the schematic's, so the schematic's figures err on the loaded side.

The junctions alone were simulated on commit 0beb2f7 (signoff sim, schematic, every other circuit as in run S). The later changes of run T (the bank's plate holds, the corrector's own delay stage and the pump's disabled state) moved the same figures again, and the table gives both.

| Figure | run S | junctions alone, commit 0beb2f7 | run T |
|---|---|---|---|
| band 0 at the preset, tt | 6.116 GHz | 6.006 GHz | 6.137 GHz |
| band 127 at the preset, tt | 2.108 GHz | 2.100 GHz | 2.122 GHz |
| band 0 at ss_hot, band 127 at ff_cold | 4.803, 3.252 GHz | | 4.811, 3.273 GHz |
| fractional gain, bands in use, tt | 0.410 to 0.442 per volt | 0.410 to 0.441 per volt | 0.417 to 0.448 per volt |
| largest band step in use, tt | 1.13% | 1.18% | 1.16% |
| divider power at 4.5 GHz, tt, ss_hot, ff_cold | 19.3, 17.7, 21.7 µW | 22.0, 20.2, 24.5 µW | 22.0, 20.3, 25.2 µW (run U) |
| dcc_spacing_mixed, tt, ss_hot, ff_cold | 0.085, 0.100, 0.033 ps | 0.099, 0.104, 0.053 ps | 0.184, 0.264, 0.147 ps |
| ring cycles from 2 to 4 ns after en, tt | 9 | 8 | 9 |
| random jitter estimate, tt, ss_hot, ff_cold | 2.58, 2.97, 2.07 ps | | 2.41, 2.95, 2.22 ps |
| PLL power at 4.5 GHz, tt | 3.51 mW | | 3.88 mW |

Band 0 lost 1.8% at tt to the junctions, and in run T, with the off plates held at mid-supply and the bank's capacitors trimmed for even steps, it runs 0.3% above run S. The two changes were not run apart. The divider drew 14% more with its junctions. The random jitter estimate of run S left out the phase generator and the divider, which run T adds.

## Controller

The controller `rxpll_ctrl` runs on the reference. It starts the loop, searches the band, detects lock and loss of lock and trims the eight duty codes, and its outputs drive the control ports above. Its ports, states and special cases are in `rtl/README.md`.

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | 0 `enable`, 1 `auto_recal`, 2 `band_manual`, 3 `dcc_manual` | 0x03 | read/write |
| 1 | DIV | N[4:0] | 18 | read/write, 14 to 18 only |
| 2 | BAND | band[6:0] | 127 | write sets the manual band, read gives the band in use |
| 3 to 10 | DCC0 to DCC7 | code[4:0] | 16 | write sets the manual code, read gives the code in use |
| 11 | STATUS | [2:0] state, 3 `locked`, 4 `lol`, 5 `cal_fail`, 6 `err` | | read only, `lol` and `err` clear on read |

| Step | Action | Reference cycles |
|---|---|---|
| BIAS | bias and ring enabled, divider held in reset | 64 |
| SEARCH | divider released, vctrl held at the preset, then a binary search over the seven band bits with 8 cycles of settling and a 256-cycle count window a bit | about 1,910 |
| ACQUIRE | preset released and pump enabled, until the accumulated count error stays within ±1 for 256 cycles | about 260 in the logic bench |
| TRIM | 5-bit search on each phase's duty code with chop low and then high, keeping the mean, 50 cycles of detector settling a decision | 4,240 |
| LOCKED | lock held while the count error stays within ±1 | |

From the release of reset to LOCKED takes 6,471 reference cycles (25.9 µs) at every N in the logic bench around the behavioural model, of which 2,231 to lock. The model bench's lock time, 0.50 µs at tt from a 1% frequency error, counts from the pump's enable.

The controller is routed by the kit's stock OpenROAD flow through one script, `flow/run.sh`, which signoff runs as the flow bench: synthesis against the slow Liberty corner, then floorplan, placement, clock tree, hold repair and routing with the slow and fast corners, the reference at 250 MHz with 100 ps of setup uncertainty and a 5% derate on every delay. In run S (commit be1aeaf) it routes with no violation, with a worst setup slack of 0.092 ns at the slow corner and 0.502 ns at the fast one and a worst hold slack of 0.064 and 0.016 ns. Its routed netlist, simulated in Icarus around the behavioural model with the logic bench's start-up and lock case at N = 18 (`make gate-level`, cell models without delays), locks after 6,472 cycles on band 36 with 16 checks and no failure, as the RTL does.

![routed controller, metal 1 to 5](controller_layout.png)

## Loop

| Parameter | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| UP and DN current into the filter at the lock point, no mismatch | 79.32 / 78.37 µA | 67.62 / 67.80 µA | 101.60 / 99.59 µA | model bench |
| R, C1, C2, fitted from an AC run of the filter cell | 3.600 kΩ, 43.00 pF, 1.430 pF | 4.320 kΩ, 51.60 pF, 1.716 pF | 2.880 kΩ, 34.40 pF, 1.144 pF | model bench |
| Fractional tuning gain at the lock point, N = 14 to 18 | 0.417 to 0.435 per volt | 0.365 to 0.398 per volt | 0.438 to 0.454 per volt | model bench |
| Closed-loop bandwidth over N = 14 to 18 | 6.86 to 7.16 MHz | 6.14 to 6.78 MHz | 7.57 to 7.84 MHz | model bench, model |
| Least phase margin over N | 65.9° | 66.3° | 63.0° | model bench, model |
| Loop gain spread over N | 4.1% | 9.2% | 3.7% | model bench, model |
| Lock from a 1% frequency error after band search | 0.50 µs | 0.80 µs | 0.23 µs | model bench, model with the controller in Verilator |

The pump currents are measured with the pump driving the filter cell at ±50 ps offsets. Into a held vctrl the same pump reads about 10% more, because each pulse steps vctrl on C2 and the current sources' nodes return part of that step's charge to the dummy when they switch back.

The lock transient's slow tail is the slower real pole of the overdamped closed loop (damping about 1.06 to 1.1), near 102 ns at nominal values and 112 ns with the tt values of the model bench, while the faster pole lies near 53 ns. The filter zero at R·C1 (155 ns) is not the time constant itself, but the slow pole approaches it as the damping grows. A 50 ps phase step excites the tail only weakly (the model reaches -4.7 ps at 120 ns), and a start frequency 0.05% fast, within the search's 0.1%, reproduces a dip of -15.4 ps at 96 ns that decays with a time constant of 115 ns (`make tail`, model at the tt values).

## Noise

Random jitter from 1 to 100 MHz is an estimate from simulated sensitivities and device noise, not a simulation of noise, because ngspice's devices are silent in transient. The ring's impulse sensitivity comes from 16 charge kicks on the transistor ring in one transient, fitted against that run's own edges, and the stage noise from `.noise` at 16 bias points of the cycle, fitted as white plus flicker. The input-referred noise of the V-to-I with the reference of the ring's fixed current, the pump noise weighted by the reset pulse's share of the cycle, the filter resistor's thermal noise and a -150 dBc/Hz reference floor are added, each shaped by the model's transfer functions. The phase generator and the divider with the detector are added as edge jitter. Each edge is traced back from its output through the last gate of every stage that switches it, each stage is held at its switching point for `.noise`, and the noise current over the time from the rail to that point, divided by the stage's drive, gives the stage's white and flicker jitter. The phase generator's path is path 0 at mid code on the band for 4.5 GHz, from the ring's phase node through the corrector, its buffers and RY's thermal noise to the worse of clk0's edges at the lane inputs, and it adds unfiltered. The divider and detector are traced in a 3 ns transient at N = 18, from the clock at the divider's input to DN and from the reference to UP, and they are low-passed by the loop like the reference.

| Source | tt (ps rms) | ss_hot (ps rms) | ff_cold (ps rms) |
|---|---|---|---|
| ring, thermal | 1.25 | 1.80 | 1.35 |
| ring, flicker | 0.00 | 0.00 | 0.07 |
| V-to-I and its reference | 2.01 | 2.27 | 1.72 |
| filter resistor | 0.30 | 0.34 | 0.25 |
| pump | 0.35 | 0.44 | 0.26 |
| reference floor | 0.08 | 0.08 | 0.09 |
| phase generator to the lane inputs | 0.02 | 0.03 | 0.01 |
| divider and detector | 0.06 | 0.08 | 0.04 |
| total, estimate (limit 4, stretch 3) | 2.41 | 2.95 | 2.22 |

The figures come from the model bench in run T (schematic, 0.15 fF). The whole estimate meets the limit at every corner and the 3 ps stretch at every corner, with 0.05 ps to spare at ss_hot. The phase generator and the divider with the detector add far less than the 0.8 and 0.5 ps that the plan allowed them, Each of their edges passes a few fast stages, while the ring's noise accumulates over every period until the loop corrects it. Between run S and run T, which differ by the junctions, the bank's plate holds, the corrector's new stages and the pump's disabled state, the ring's thermal term moved from 1.51 to 1.25 ps at tt and from 1.16 to 1.35 ps at ff_cold, and the estimate moved from 2.58 to 2.41 ps at tt, 2.97 to 2.95 ps at ss_hot and 2.07 to 2.22 ps at ff_cold. The cause of the ring's move was not traced beyond the kicked run's fit. The ring's fixed starving current has its own reference in the V-to-I cell, 2/7 of the supply forced across 1.096 kΩ·rscale by a 160 µA amplifier and copied 5:1, because a 4:190 mirror of the shared bias chain carried that chain's thermal noise into the ring rail and gave 6.94 of 7.08 ps at tt. The reference adds about 0.47 mA at tt.

![phase noise by source at tt](phase_noise.png)

## Blocks

| Block | Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| ring | bands for N = 14 to 18 at the preset | 52 to 26 | 21 to 4 | 113 to 67 | model bench |
| ring | band 0 and band 127 at the preset | 6.137 and 2.122 GHz | 4.811 and 1.390 GHz | 7.665 and 3.273 GHz | tuning bench, coarse runs |
| ring | bands simulated at 0.325 V, and their span | 23 to 52, 4.572 to 3.453 GHz | | | tuning bench |
| ring | largest band step, bands in use | 1.16% | 1.73% | 0.70% | tuning bench |
| ring | fractional gain over 0.20 to 0.45 V, bands in use | 0.417 to 0.448 per volt | 0.365 to 0.401 per volt | 0.430 to 0.461 per volt | tuning bench |
| bank | lowest and highest plate level at band 0, plates in steady state | 0.101 and 0.613 V | 0.095 and 0.596 V | 0.108 and 0.624 V | tuning bench |
| bank | a plate just switched off: lowest level and time to recover | -0.299 V, 3.1 ns | -0.302 V, 2.8 ns | -0.298 V, 2.1 ns | tuning bench (reported) |
| ring | cycles from 2 to 4 ns after en, and after an equal-level start | 9 and 9 | 6 and 6 | 12 and 12 | ringstart bench |
| pfd | reset pulse in lock | 84.1 ps | 120.0 ps | 58.8 ps | pump bench |
| pump | worst UP/DN mismatch, 20 samples, 0.20 to 0.45 V | 0.665% | 0.847% | 0.570% | pump bench |
| pump | reference spur | -78.0 dBc | -86.1 dBc | -81.7 dBc | pump bench |
| detector, bias, pump, amplifier | power | 275 µW | 217 µW | 369 µW | pump bench |
| loop | band for 4.5 GHz that the pump bench finds, and its ring gain | 26, 0.420 per volt | 4, 0.365 per volt | 67, 0.440 per volt | pump bench |
| loop | phase margin and bandwidth from the pump bench's current at 0.345 V, its ring gain on that band and the filter's fit | 65.9°, 7.67 MHz | 66.3°, 6.78 MHz | 63.6°, 8.36 MHz | pump bench, loop equations |
| divider | ratio at 3.5, 4.5 and 5 GHz, N = 14 to 18 | exact | exact | exact | divider bench |
| divider | power at 4.5 GHz, N = 18 | 22.0 µW | 20.2 µW | 24.5 µW | divider bench, commit 0beb2f7 |
| phase generator | rising-edge spacing error, 8 samples, worse of mid code and trimmed | 1.02 ps | 1.18 ps | 0.90 ps | phases bench |
| phase generator | sigma of one interval at mid code | 0.38 ps | 0.45 ps | 0.35 ps | phases bench |
| phase generator | mean duty at mid code, and worst duty error there, 8 samples | 50.59%, 1.67% | 52.12%, 3.40% | 48.93%, 1.94% | phases bench |
| phase generator | duty error with the trim rule replayed on the stepped tables, 8 samples; the controller's trim through the detector ends about one code (0.3%) higher | 0.35% | 0.73% | 0.46% | phases bench |
| duty corrector | mean step, least step, and least reach from mid code at codes 0 and 31 | 0.36%, 0.25%, -4.96% and +4.67% | 0.41%, 0.28%, -5.75% and +5.24% | 0.33%, 0.26%, -4.57% and +4.28% | phases bench |
| duty detector | worst offset after the chop mean | 0.015% | 0.040% | 0.015% | phases bench |

The figures come from run T (schematic, 0.15 fF). Each off plate of the bank is held at mid-supply through a resistor of 29 to 74 times its bit's reactance at 3.5 GHz and a pmos switched by its bit, and the on switches' sources sit on a level near vdd/7 that the eight banks share, so that the on plates' swing through the switch stays above ground and no switch junction is forward-biased in steady state. The mid-supply dividers (100 kΩ over 100 kΩ in each bank) draw about 28 µA in all at tt and the low-level dividers (336 kΩ over 56 kΩ) about 14 µA. The tuning bench's node rows read a plate only once five hold time constants have passed since its switch-off, and a plate that has just been switched off, which happens only in the band search, is reported beside them. The ss_hot band step exceeds the 1.5% that the bank was designed for (1.73%), because one code's capacitance against the phase node's sets it, and a smaller bank would lose the 3% margin of band 127 below 3.5 GHz at ff_cold. The pump bench finds the band for 4.5 GHz at the preset by the controller's rule, comparing frequencies where the controller compares 256-cycle counts. The reference spur at tt rose from -87.9 dBc in run S to -78.0 dBc in run T, 43 dB inside its limit. The pump bench's first run with the pump's sources kept running while disabled already read -78.15 dBc, and the cause was not traced further. The duty corrector is scaled so that its rising-edge chain and input inverter do not set the spacing: at ss_hot and 3.5 GHz the sigma of one interval is 0.48 ps, of which the corrector's chain takes 35%, its input inverter 26% and the ring 18% (`make phases-attribution`, signoff sim on a copy of commit 1fd86b4), and seeds 101 to 108 there give 1.30 ps. Its input inverter of 16 and 24 fins loads each ring phase node, which took about 5% from band 0 at every corner. The stepped table drives the codes through 15 Ω, because the 960 fF decoupling of the top code bit settled too slowly through 100 Ω. In the phases bench's stepped table a code that follows a change of a top bit or of three or more bits is held two periods and read in the second, because at ss_hot the first period read up to 3% low; the duty figures come from the confirming runs at fixed codes. The least trim step is read from the stepped tables at the fixed runs' 2 ps step, because at 4 ps one period's duty wandered by up to 0.2% and read falling steps of -0.13% on seeds 203 and 207 at tt. `make trim-seeds` on those two seeds (commit e45beb5, signoff sim, schematic) reads least steps of 0.271%, 0.281% and 0.258% at tt, ss_hot and ff_cold, against the 0.1% of the project's row. The closed trim through the transistor detector (make phases-closed-trim, commit 8ed4465, tt, seed 1, path 0 at 4.5 GHz) kept code 17, from 17 with chop low and 16 with chop high, one code above the trim rule replayed on the same sample's table, and read 50.53% duty there (schematic); it has not been run again since the corrector was scaled. The stepped tables' 15 Ω drive reads about one code above the controller's 1 kΩ drive, so the duty after the controller's own trim lies about one code (0.3%) above the replayed figure. The detector's averaging RCs must start near half the supply in a bench: started at the stopped ring's levels, their current through the 50 kΩ resistors pulled the high level of clk0 to clk3 down and the low level of clk4 to clk7 up, which made clk4 to clk7 rise 0.65 ps early and stay high 0.28% longer at ss_hot. The detector's reading of clk0 to clk3 about 0.94% low and clk4 to clk7 about 0.22% high at tt, seen before, came from runs with the same start and was not measured again after it was changed. The wait after a change of code, sel or chop is 200 ns, from the detector's slowest RC at rscale = cscale = 1.2, and the controller holds it as 50 reference cycles.

![tuning curves at tt](tuning.png)

## Power

| Block | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| ring with its V-to-I, band for 4.5 GHz at the preset voltage | 1.17 mW | 0.84 mW | 1.66 mW | tuning bench, current of the ring's supply |
| detector, bias, pump and amplifier in lock | 0.27 mW | 0.22 mW | 0.37 mW | pump bench |
| divider at 4.5 GHz, N = 18 | 0.02 mW | 0.02 mW | 0.02 mW | divider bench |
| phase generator, duty detector and the rest, by difference | 2.05 mW | 1.72 mW | 2.57 mW | whole PLL less the lines above |
| whole PLL from vdd, lane inputs excluded, run Q | 3.51 mW | 2.79 mW | 4.62 mW | loop bench, check run, transistors |
| whole PLL from vdd, lane inputs excluded, runs U and X | 3.88 mW | 3.06 mW | 5.09 mW | loop bench, check run, transistors |

The blocks are measured in their own benches at each corner, and the phase generator's line is the whole PLL's power less the others, not a measurement. Its eight duty correctors with their phase buffers take most of it, about 1.7 mW at tt. The block lines come from run Q (commit 4556b6c), before the junctions, the bank's holds and the corrector's new stages, and were not measured again. The whole PLL draws 0.37 mW more at tt in run T than in run Q, and the split of that rise between the junctions, the corrector's delay stage and its pmos capacitors, the bank's dividers (about 0.03 mW) and the pump's sources kept running was not measured. The lane inputs draw from `vddl` and are not counted. The controller's power is not simulated.

## Closed loop

The loop is judged in two runs at each corner, as the README describes: settling runs at N = 18 and N = 14 with a fitted phase integrator for the ring and divider around the transistor detector, bias, pump, amplifier and filter, and ten pumped reference cycles of the whole transistor PLL at N = 18.

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| Band and start voltage for 4.5 GHz, N = 18 | 26, 0.3466 V | 4, 0.3115 V | 67, 0.3430 V | | search |
| Band and start voltage for 3.5 GHz, N = 14 | 52, 0.3410 V | 21, 0.3394 V | 113, 0.3443 V | | search |
| Locked reference cycles at the end of 800 ns, N = 18 and 14 | 131, 129 | 182, 181 | 156, 155 | at least 10 | settling runs |
| Static phase error, N = 18 and 14 | 0.66, 0.63 ps | 1.95, 2.11 ps | 0.01, 0.03 ps | at most 10 ps | settling runs |
| Pumped cycles with the right count, of 10 | 10 | 10 | 10 | 10 | check run, transistors |
| Correction of the right sign | yes | yes | yes | | check run, transistors |
| Ring before the pump's enable, from 4.5 GHz | 0.0032% | 0.0000% | 0.0096% | within 0.02% | check run, transistors |
| Power from vdd, lane inputs excluded | 3.88 mW | 3.06 mW | 5.09 mW | at most 18 mW at tt | check run, transistors |
| Agreement of the model with the settling run, N = 18 and 14 | 6.13, 6.54% | 4.12, 3.44% | 5.93, 5.93% | at most 20% | model against settling runs |

Every column comes from run X (commit 9af22ab), whose transistor runs take a 2 ps step with ngspice's own chgtol. Run U (commit ee26b86), at a 4 ps step with chgtol 1e-16, had found the same bands, start voltages within 1.2 mV, and had read the check run 0.0012, 0.0016 and 0.0027% from 4.5 GHz. The search's oscillator runs start with the supplies up and release the divider at 2 ns, as the check run does, and with the divider held in reset the check run had started 0.0234% from 4.5 GHz at ss_hot in run T (`doc/failures.md`).

The settling runs' figures come from the transistor detector, bias, pump, amplifier and filter with the ring and divider fitted at the corner, and the check run's from the whole transistor PLL, which starts from `.ic` on the filter's nodes with nothing but the filter on vctrl. The disabled pump runs its sources into the dummy node, which the clamp holds at vctrl, so vctrl does not move before the enable. The model is fed with the pump measured once, at N = 18's start voltage, into the filter with the reference 50 ps ahead, 50 ps behind and aligned: the UP and DN currents (85.1 and 78.7 µA at tt) and the charge that each comparison adds besides them (-0.42 fC at tt, -0.58 fC at ss_hot and -0.14 fC at ff_cold), which the model takes as a steady current while the pump is enabled. That charge and the difference of the fitted currents describe how the pump's charge follows the phase error across its edges, and they do not measure a static mismatch, which the pump bench reads as 0.57 to 0.85%. The model starts from the settling run's first phase error, read at the detector's input, and from its vctrl and filter zero node at the first divider edge (0.3 mV low at tt and 2.6 mV low at ss_hot after power-up). At 480 ns the model's phase error lies within 0.8 ps of the settling run's at every corner and both N. The power includes the ring's own reference, about 0.33 mW at tt, and the scaled duty corrector, about 1.7 mW at tt. The plot comes from the loop bench at tt in run P, whose settling run lasted 1200 ns.

The loop bench was run at the four crossings of the specification's ranges by `make -j4 loop-crossings` on commit 9af22ab, whose transistor runs take a 2 ps step with ngspice's own chgtol (signoff sim, schematic, one worker each, four crossings side by side):

| Crossing | Locked cycles, N = 18 and 14 | Static phase error, N = 18 and 14 | Agreement, N = 18 and 14 | Check run: count, sign, start | Power |
|---|---|---|---|---|---|
| ss devices, -40 °C, 0.665 V | 162, 517 | 0.43, 0.44 ps | 6.59, 9.96% | 10, right, 0.0012% | 2.92 mW |
| ff devices, 110 °C, 0.665 V | 154, 153 | 1.49, 1.48 ps | 4.39, 4.68% | 10, right, 0.0002% | 4.25 mW |
| ss_hot with 0.8 passives | 133, 163 | 1.87, 1.71 ps | 2.59, 1.93% | 10, right, 0.0015% | 3.40 mW |
| ff_cold with 1.2 passives | 169, 525 | 0.79, 0.31 ps | 10.44, 8.03% | 10, right, 0.0061% | 4.50 mW |

At ss devices and -40 °C, and at ff_cold with 1.2 passives, the settling run at N = 14 failed its drift test at 800 ns (0.145 and 0.139 ps against 0.1 ps) and ran again to 2400 ns, hence its 517 and 525 locked cycles. At ff devices, 110 °C and 0.665 V, where the disabled pump's floating sources once pulled vctrl down by 2 mV before the enable, the check run starts 0.0002% from 4.5 GHz with nothing holding vctrl. On commit 5b91a5a, at a 4 ps step with chgtol 1e-16, the same crossings had read 0.0042, 0.0008, 0.0038 and 0.0056% there. With the search's oscillator runs holding the divider in reset, the check run at ss_hot with 0.8 passives had started 0.0294% from 4.5 GHz (commit e45beb5).

![settling run at tt](lock_tt.png)

## Doubled wire load

No analog block is drawn on ASAP7, so the wire-load study stands in for extraction: every local net carries 0.15 fF·cscale in the schematics and benches, and `make wireload` runs every bench of `signoff/rxpll.toml` at tt, ss_hot and ff_cold through `signoff sim` with `cwire` set to 0.30 fF. The project's parameters are included before signoff's header in every deck, so that signoff's value of `cwire` is the one that ngspice keeps (tests/test_parameters.py). The model bench and the loop bench's settling run measure the pump, filter and ring themselves in the same run, so the bandwidth, margin, lock time, jitter and agreement at 0.30 fF come from blocks at 0.30 fF.

Run W3 is `make wireload` on a clean clone of commit b1fcd16 (schematic). Its loop bench stopped at tt, and signoff then wrote no loop row at any corner, so the loop bench was run again at each corner with `make wireload-again` on the same circuits (`doc/runs/README.md`). Its 0.15 fF counterpart is run N (commit 4ce987f). Both predate the loop bench's runs at N = 14, the check run's hold of vctrl, the pump's aligned segment for the model and the band search's 256-cycle windows, so the table's loop rows and lock_time come from the earlier benches, and run P gives the present figures at 0.15 fF. The values of both runs are kept in `doc/runs`. `make doc/margins.md` now makes the margin table `doc/margins.md` from run X at 0.15 fF and run W4 at 0.30 fF (below): every row at every corner, the margin to the limit as a percentage of the limit (in the row's unit where the limit is 0), and the share of the 0.15 fF margin that the doubled load takes.

Run W4 is every bench at tt, ss_hot and ff_cold with 0.30 fF on the circuits of run T (commit e45beb5, schematic), run beside run T on the machine's other cores. Its phases bench was run again at the three corners on commit 5b91a5a, whose node rows read the runs that drive the codes through the controller's 1 kΩ and a code swing run, with the same circuits. Every row of the specification that run T meets at 0.15 fF is met at 0.30 fF except the stretch row random_jitter_stretch at ss_hot, which reads 3.047 ps against 3 ps (random_jitter itself, at most 4 ps, is met). phase_spacing, its sigma, duty_trimmed, dcc_step_min, phases_node_low and phases_node_high are met at both loads (phases_node_high -0.026 to -0.032 V at 0.30 fF). W4's loop bench ran with the search's oscillator runs holding the divider in reset, before the change that `doc/failures.md` describes, and its check run started 0.0187% from 4.5 GHz at ss_hot. tuning_hold_low and tuning_hold_high are missed at both loads and stand in `signoff/pending`, and phase_spacing_stretch is missed at tt and ss_hot at both loads. The ring still covers 3.5 to 4.5 GHz at the preset voltage at every corner with the margins that the range needs: band 0 at ss_hot runs 2.9% above 4.5 GHz with 0.30 fF (at least 2% needed) and 6.9% above with 0.15 fF (at least 5%), and band 127 at ff_cold 6.6% below 3.5 GHz with 0.30 fF and 6.5% below with 0.15 fF. The range rows read only the bands in use and one beyond each end, so their margins are a band step, not the bank's reach. The bank's ends at the preset, from the tuning bench's coarse runs, are:

| Corner | band 0, 0.15 fF | band 0, 0.30 fF | band 127, 0.15 fF | band 127, 0.30 fF |
|---|---|---|---|---|
| tt | 6.137 GHz | 5.961 GHz | 2.122 GHz | 2.119 GHz |
| ss_hot | 4.811 GHz | 4.632 GHz | 1.390 GHz | 1.388 GHz |
| ff_cold | 7.665 GHz | 7.510 GHz | 3.273 GHz | 3.269 GHz |

The fastest band loses 2.0 to 3.7% of its frequency and band 127 about 0.1%, because the wire load adds a fixed capacitance that weighs most where the bank adds least. Band overlap stays at 7.5% or more at both loads.

Rows that lose more than a quarter of their margin, and why:
- range_high at tt (4.522 to 4.515 GHz): the figure is the end of the bands simulated, one band beyond the bands in use, so it moves by up to a band step when the band for 4.5 GHz changes.
- tuning_lock_voltage at tt and ss_hot (0.366 and 0.369 V with 0.30 fF against 0.40 V): the largest band step in use grows from 1.13 to 1.78% at tt and from 1.84 to 2.41% at ss_hot. Each bank bit's switch node carries one wire load whatever the bit's weight, and the bank's capacitors (0.656, 1.196, 2.243 fF and on) are sized to give even steps with 0.15 fF there, so the doubled load moves the weights apart at the major carries, and a band picked at the preset needs a larger step of vctrl to reach its target.
- model_agreement at tt (9.85 to 12.89%): the model's static error is its UP and DN difference times the reset pulse, and the reset pulse grows from 69 to 92 ps with the wire on the detector's delay chain of 1-fin inverters, so at 480 ns the model lies 1.35 ps below the settling run where it lay 0.6 ps below at 0.15 fF.
- random_jitter_stretch at ss_hot (2.970 to 2.988 ps against 3 ps): the pump's term grows from 0.47 to 0.56 ps, because the pump noise is weighted by the reset pulse's share of the cycle and the wire on the detector's delay chain lengthens the pulse.

pump_mismatch does not move, because the pump bench reads its currents from a DC operating point, which no capacitance reaches. The reference spur at tt rises from -87.9 to -76.8 dBc, still 42 dB inside its limit.

Two earlier runs on older circuits found misses that are mended now (`doc/failures.md`). In run W1 the corrector's top codes folded over at ss_hot (duty_trimmed 2.57%) until its y2 pull-down went from 3 to 6 fins. In run W2 phase_spacing read 2.03 ps at tt and 2.84 ps at ss_hot, until the corrector was scaled, and model_agreement read 20.89% at ss_hot, until the pump was measured into the filter and the model started from the filter's own voltages.

## Known limits

A band found at one temperature extreme does not hold at the other within 0.20 to 0.45 V, because at equal current the ring runs 11 to 13% slower hot, and the ring's frequency follows the supply at about 2.3 times its tuning gain. At ss_hot with 0.8 passives, a crossing of the specification's ranges, the least tuning gain is 0.266 per volt (make tuning-crossings, commit e45beb5), because the ring's copies of the fixed and tuning currents have about 0.13 V of headroom there; the model bench gives 4.73 to 4.92 MHz and 57.4° at that crossing (make model-crossings, commit e8b30ed), and on commit e45beb5 the loop bench locks there with every loop row met but the check run's start, 0.0294% from 4.5 GHz against 0.02%. In the phases bench's stepped tables, where four code bits of a corrector rise at once through 15 Ω, the corrector's node y2 rises about 0.13 V above the supply (phases_node_high), which the fixed-code runs and the tuning bench's runs do not show. A plate of the bank that has just been switched off swings about 0.3 V below ground for 2 to 3 ns while its hold recovers, which happens only during the band search. The largest band step in use at ss_hot is 1.73%, above the 1.5% that the bank was designed for. `.ci/run` on two cores had not finished after 2 h 20 min in run T (commit e45beb5), about 260 CPU minutes into the run, against run S's 216 CPU minutes for the whole run (58.3 minutes on four cores) and CI's 120 minutes on two cores. The check run's ring before the pump's enable reads 0.0234% from 4.5 GHz at ss_hot in run T, against the project's 0.02%. `signoff run --release` on commit be1aeaf fails on tuning_hold_low and tuning_hold_high alone, as the README states. `signoff/pending` lists each open item with its figure.
