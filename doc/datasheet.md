# rxpll datasheet

rxpll is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 14 to 18 and drives eight phases at 3.5 to 4.5 GHz into the lane inputs of a four-lane receiver. Every figure below comes from a bench that signoff or a make target runs (run L is a run of `.ci/run` on a clean clone of commit b6e8942, and unmarked figures come from run L as well), on the schematic with 0.15 fF of wire load on each local net, unless it is marked as a model figure, and each names its bench and corner. No layout is drawn. The duty corrector's y2 pull-down went from 3 to 6 fins after run L (commit 28c1735); the phases and dcc figures of this datasheet outside the doubled-load section come from run L, before that change. The controller's ports, registers and sequence are in `rtl/README.md`.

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

## Loop

| Parameter | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| UP and DN current at the lock point, no mismatch | 88.76 / 90.71 µA | 75.85 / 78.20 µA | 114.01 / 118.56 µA | model bench |
| R, C1, C2, fitted from an AC run of the filter cell | 3.600 kΩ, 43.00 pF, 1.430 pF | 4.320 kΩ, 51.60 pF, 1.716 pF | 2.880 kΩ, 34.40 pF, 1.144 pF | model bench |
| Fractional tuning gain at the lock point, N = 14 to 18 | 0.421 to 0.437 per volt | 0.365 to 0.387 per volt | 0.437 to 0.455 per volt | model bench |
| Closed-loop bandwidth over N = 14 to 18 | 7.96 to 8.30 MHz | 7.11 to 7.59 MHz | 8.72 to 9.08 MHz | model bench, model |
| Least phase margin over N | 65.7° | 65.7° | 63.7° | model bench, model |
| Loop gain spread over N | 3.9% | 5.8% | 4.0% | model bench, model |
| Lock from a 1% frequency error after band search | 0.60 µs | 0.79 µs | 0.40 µs | model bench, model with the controller in Verilator |

The lock transient's slow tail is the slower real pole of the overdamped closed loop (damping about 1.06 to 1.1), near 102 ns at nominal values and 112 ns with the tt values of the model bench, while the faster pole lies near 53 ns. The filter zero at R·C1 (155 ns) is not the time constant itself, but the slow pole approaches it as the damping grows. A 50 ps phase step excites the tail only weakly (the model reaches -4.7 ps at 120 ns), and a start frequency 0.05% fast, within the search's 0.1%, reproduces a dip of -15.4 ps at 96 ns that decays with a time constant of 115 ns (`make tail`, model at the tt values).

## Noise

Random jitter from 1 to 100 MHz is an estimate from simulated sensitivities and device noise, not a simulation of noise, because ngspice's devices are silent in transient. The ring's impulse sensitivity comes from 16 charge kicks on the transistor ring in one transient, fitted against that run's own edges, and the stage noise from `.noise` at 16 bias points of the cycle, fitted as white plus flicker. The input-referred noise of the V-to-I with the reference of the ring's fixed current, the pump noise weighted by the reset pulse's share of the cycle, the filter resistor's thermal noise and a -150 dBc/Hz reference floor are added, each shaped by the model's transfer functions. The phase generator and the divider are not in the estimate.

| Source | tt (ps rms) | ss_hot (ps rms) | ff_cold (ps rms) |
|---|---|---|---|
| ring, thermal | 1.38 | 1.75 | 1.13 |
| ring, flicker | 0.06 | 0.05 | 0.02 |
| V-to-I and its reference | 1.90 | 2.09 | 1.57 |
| filter resistor | 0.29 | 0.32 | 0.23 |
| pump | 0.35 | 0.44 | 0.26 |
| reference floor | 0.09 | 0.08 | 0.10 |
| total, estimate (limit 4) | 2.39 | 2.78 | 1.96 |

The estimate meets the limit and the 3 ps stretch at every corner, and at the four crossings of the specification's ranges (2.08 to 2.70 ps, model bench, signoff sim, commit bfdd288). The ring's fixed starving current has its own reference in the V-to-I cell, 2/7 of the supply forced across 1.096 kΩ·rscale by a 160 µA amplifier and copied 5:1, because a 4:190 mirror of the shared bias chain carried that chain's thermal noise into the ring rail and gave 6.94 of 7.08 ps at tt. The reference adds about 0.47 mA at tt.

![phase noise by source at tt](phase_noise.png)

## Blocks

| Block | Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| ring | bands for N = 14 to 18 at the preset | 55 to 29 | 23 to 7 | 117 to 72 | model bench |
| ring | bands simulated at 0.325 V, and their span | 27 to 56, 4.551 to 3.442 GHz | | | tuning bench |
| ring | largest band step, bands in use | 1.11% | 1.83% | 0.64% | tuning bench |
| ring | fractional gain over 0.20 to 0.45 V, bands in use | 0.409 to 0.440 per volt | 0.360 to 0.391 per volt | 0.428 to 0.458 per volt | tuning bench |
| ring | cycles from 2 to 4 ns after en, and after an equal-level start | 9 and 9 | 6 and 6 | 12 and 12 | ringstart bench |
| pfd | reset pulse in lock | 72.5 ps | 103.5 ps | 50.7 ps | pump bench |
| pump | worst UP/DN mismatch, 20 samples, 0.20 to 0.45 V | 0.665% | 0.846% | 0.570% | pump bench |
| pump | reference spur | -88.0 dBc | -84.8 dBc | -81.9 dBc | pump bench |
| detector, bias, pump, amplifier | power | 273 µW | 215 µW | 368 µW | pump bench |
| divider | ratio at 3.5, 4.5 and 5 GHz, N = 14 to 18 | exact | exact | exact | divider bench |
| divider | power at 4.5 GHz, N = 18 | 19.2 µW | 17.7 µW | 21.7 µW | divider bench |
| phase generator | rising-edge spacing error, 8 samples, worse of mid code and trimmed | 1.84 ps | 2.48 ps | 1.57 ps | phases bench |
| phase generator | duty error at mid code, 8 samples | 1.57% | 2.03% | 2.52% | phases bench |
| phase generator | duty error after trim, 8 samples | 0.57% | 1.00% | 0.38% | phases bench |
| duty corrector | mean step, and reach from mid code at codes 0 and 31 | 0.31%, -4.57% and +3.53% | | | phases bench |
| duty detector | worst offset after the chop mean | 0.015% | | | phases bench |

The ss_hot band step exceeds the 1.5% that the bank was designed for. In the phases bench's stepped table a code that follows a change of a top bit or of three or more bits is held two periods and read in the second, because at ss_hot the first period read up to 3% low; the duty figures come from the confirming runs at fixed codes. The closed trim through the transistor detector (make phases-closed-trim, commit 8ed4465, tt, seed 1, path 0 at 4.5 GHz) kept code 17, from 17 with chop low and 16 with chop high, one code above the trim rule replayed on the same sample's table, and read 50.53% duty there (schematic). The detector's averaging RCs must start near half the supply in a bench: started at the stopped ring's levels, their current through the 50 kΩ resistors pulled the high level of clk0 to clk3 down and the low level of clk4 to clk7 up, which made clk4 to clk7 rise 0.65 ps early and stay high 0.28% longer at ss_hot. The detector's reading of clk0 to clk3 about 0.94% low and clk4 to clk7 about 0.22% high at tt, seen before, came from runs with the same start and was not measured again after it was changed. The wait after a change of code, sel or chop is 200 ns, from the detector's slowest RC at rscale = cscale = 1.2, and the controller holds it as 50 reference cycles.

![tuning curves at tt](tuning.png)

## Closed loop

The loop is judged in two runs at each corner, as the README describes: a settling run with a fitted phase integrator for the ring and divider around the transistor detector, bias, pump, amplifier and filter, and ten pumped reference cycles of the whole transistor PLL.

| Figure | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| Band and start voltage for 4.5 GHz | 29, 0.3481 V | 7, 0.3398 V | 72, 0.3514 V | | search |
| Locked reference cycles at the end of 1200 ns | 229 | 212 | 249 | at least 10 | settling run |
| Static phase error | 1.15 ps | 0.81 ps | 1.40 ps | at most 10 ps | settling run |
| Pumped cycles with the right count, of 10 | 10 | 10 | 10 | 10 | check run, transistors |
| Correction of the right sign | yes | yes | yes | | check run, transistors |
| Power from vdd, lane inputs excluded | 1.89 mW | 1.44 mW | 2.57 mW | at most 18 mW at tt | check run, transistors |
| Agreement of the model with the settling run | 5.5% | 16.4% | 7.2% | at most 20% | model against settling run |

The figures come from run L. The settling run's figures come from the transistor detector, bias, pump, amplifier and filter with the ring and divider fitted at the corner, and the check run's from the whole transistor PLL. The model is fed with the pump measured at ±50 ps offsets, the offset that the settling run starts from, and starts from the settling run's first phase error, read at the detector's input. The power includes the ring's own reference, about 0.33 mW at tt.

![settling run at tt](lock_tt.png)

## Doubled wire load

No analog block is drawn on ASAP7, so the wire-load study stands in for extraction: every local net carries 0.15 fF·cscale in the schematics and benches, and `make wireload` runs every bench of `signoff/rxpll.toml` at tt, ss_hot and ff_cold through `signoff sim` with `cwire` set to 0.30 fF. Run W2 is `make wireload` on a clean clone of commit 28c1735 (58 minutes on 8 cores, 326 CPU minutes, schematic); its 0.15 fF counterpart is run M, `.ci/run` on a clean clone of commit 0a182d6, whose circuits are the same. In run M the phases bench stopped at ss_hot (its stepped table lost a falling edge at code 31, `doc/failures.md`), so signoff wrote no 0.15 fF value of phase_spacing, duty_trimmed or duty_untrimmed at any corner, and the table shows them as "no value"; the bench now changes a code 0.8 of a period after the rising edge, and its 0.15 fF figures with this corrector are not yet recorded. W2's phases figures come from the bench before that change (codes changed 0.7 of a period after the rising edge). The model bench and the loop bench's settling run measure the pump, filter and ring themselves in the same run, so the bandwidth, margin, lock time, jitter and agreement at 0.30 fF come from blocks at 0.30 fF. The project's parameters are included before signoff's header in every deck, so that signoff's value of `cwire` is the one that ngspice keeps (tests/test_parameters.py).

The ring still covers 3.5 to 4.5 GHz at the preset voltage at every corner with the doubled load. The range rows read only the bands in use and one beyond each end, so their margins are a band step, not the bank's reach; the bank's ends at the preset, from the tuning bench's coarse runs in run M and run W2 (schematic), are:

| Corner | band 0, 0.15 fF | band 0, 0.30 fF | band 127, 0.15 fF | band 127, 0.30 fF |
|---|---|---|---|---|
| tt | 6.447 GHz | 6.252 GHz | 2.148 GHz | 2.145 GHz |
| ss_hot | 5.051 GHz | 4.853 GHz | 1.402 GHz | 1.399 GHz |
| ff_cold | 8.075 GHz | 7.901 GHz | 3.332 GHz | 3.327 GHz |

The fastest band loses 2.2 to 3.9% of its frequency and band 127 about 0.15%, because the wire load adds a fixed capacitance that weighs most where the bank adds least. At ss_hot band 0 still runs 7.8% above 4.5 GHz, and at ff_cold band 127 runs 4.9% below 3.5 GHz. Band overlap stays at 7.0% or more.

Rows that lose more than a quarter of their margin, and why:
- range_low at ss_hot and range_high at ff_cold: the figure is the end of the bands simulated, one band beyond the bands in use, so it moves by up to a band step when the band for 3.5 or 4.5 GHz changes; the bank's reach is in the table above.
- tuning_lock_voltage at tt and ss_hot (0.369 and 0.373 V against 0.40 V): the largest band step in use grows from 1.11 to 1.86% at tt and from 1.83 to 2.50% at ss_hot, and at tt it lies at the carry from band 31 to 32, where at 0.15 fF every step in use lies within 1.07 to 1.11%. Each bank bit's switch node carries one wire load whatever the bit's weight, and the bank's capacitors (0.656, 1.196, 2.243 fF and on) are sized to give even steps with 0.15 fF there, so the doubled load moves the weights apart at the major carries. A band picked at the preset then needs up to a larger step of vctrl to reach its target.
- phase_spacing at tt (2.03 ps, missed; 1.84 ps at 0.15 fF in run L, before the corrector's change, and no value in run M): a threshold offset moves an edge by the offset over the edge's slope, and the doubled load slows the ring's and phase generator's edges; 2.84 ps at ss_hot, where it is missed at 0.15 fF too.
- model_agreement at ss_hot (20.89%, missed; 17.09% in run M): the settling run falls more slowly than the model over its first 30 cycles (40.4 against 31.5 ps at cycle 10). The detector's reset pulse grows from 99.7 to 139.2 ps there, because its delay chain of 1-fin inverters carries about as much wire as gate load, but it is not the cause: a run with that chain's wire held at 0.15 fF (signoff sim of the loop bench at ss_hot on a scratch copy, outside the make target) gave a 114.8 ps pulse and 20.36%. The pump currents move by under 1% and the fitted ring gain by 1.2%; the cause is not found.

Rows missed at 0.30 fF: phase_spacing at tt and ss_hot, model_agreement at ss_hot, and tuning_hold_low and tuning_hold_high at every corner, which are missed at 0.15 fF as well. Each stands in `signoff/pending`. pump_mismatch does not move, because the pump bench reads its currents from a DC operating point, which no capacitance reaches.

An earlier run, W1 (commit b9f389b, before the duty corrector's change), read duty_trimmed 2.57% at ss_hot: at 4.5 GHz codes 0 to 31 gave only 42.2 to 49.8% duty, because the corrector's y2 node did not reach ground before the next rise at high codes. Its pull-down is now 6 fins, and W2 reads 0.78% there (`doc/failures.md`). W1's model, loop and divider benches at ff_cold timed out, because W2 and other runs shared the machine with it.

The margin is the distance to the limit as a percentage of the limit (in the row's unit where the limit is 0), and the margin lost is the share of the 0.15 fF margin that the doubled load takes. The table, its notes and its problems are the output of `make wireload-table` for these two runs, read from copies of run M's and run W2's spec/values.csv placed in build/wireload-runs/M and build/wireload-runs/W2.

Generated by bench/margins.py (make wireload-table) from the two runs below; not edited by hand.

Runs: 0.15 fF from build/wireload-runs/M/values.csv (conditions: none); 0.30 fF from build/wireload-runs/W2/values.csv (conditions: cwire=3e-16).

| Row | Corner | Limit | 0.15 fF | Margin | 0.30 fF | Margin | Margin lost |
|---|---|---|---|---|---|---|---|
| range_low | tt | at most 3.5 | 3.47 GHz | 0.9% | 3.47 GHz | 0.9% | 0% |
| range_low | ss_hot | at most 3.5 | 3.418 GHz | 2.3% | 3.451 GHz | 1.4% | 40% |
| range_low | ff_cold | at most 3.5 | 3.479 GHz | 0.6% | 3.484 GHz | 0.5% | 24% |
| range_high | tt | at least 4.5 | 4.5 GHz | 0.0% | 4.537 GHz | 0.8% |  |
| range_high | ss_hot | at least 4.5 | 4.521 GHz | 0.5% | 4.533 GHz | 0.7% | -57% |
| range_high | ff_cold | at least 4.5 | 4.508 GHz | 0.2% | 4.501 GHz | 0.0% | 87% |
| band_overlap | tt | at least 1 | 9.751 % | 875.1% | 9.015 % | 801.5% | 8% |
| band_overlap | ss_hot | at least 1 | 7.572 % | 657.2% | 7.007 % | 600.7% | 9% |
| band_overlap | ff_cold | at least 1 | 10.8 % | 980.2% | 10.63 % | 962.9% | 2% |
| bandwidth_low | tt | at least 4 | 7.963 MHz | 99.1% | 7.886 MHz | 97.2% | 2% |
| bandwidth_low | ss_hot | at least 4 | 7.114 MHz | 77.8% | 7.248 MHz | 81.2% | -4% |
| bandwidth_low | ff_cold | at least 4 | 8.723 MHz | 118.1% | 8.841 MHz | 121.0% | -2% |
| bandwidth_high | tt | at most 12 | 8.299 MHz | 30.8% | 8.316 MHz | 30.7% | 0% |
| bandwidth_high | ss_hot | at most 12 | 7.587 MHz | 36.8% | 7.728 MHz | 35.6% | 3% |
| bandwidth_high | ff_cold | at most 12 | 9.084 MHz | 24.3% | 9.09 MHz | 24.2% | 0% |
| phase_margin | tt | at least 55 | 65.71 deg | 19.5% | 65.7 deg | 19.5% | 0% |
| phase_margin | ss_hot | at least 55 | 65.74 deg | 19.5% | 65.63 deg | 19.3% | 1% |
| phase_margin | ff_cold | at least 55 | 63.72 deg | 15.9% | 63.77 deg | 15.9% | -1% |
| lock_time | tt | at most 2 | 0.604 us | 69.8% | 0.604 us | 69.8% | 0% |
| lock_time | ss_hot | at most 2 | 0.788 us | 60.6% | 0.776 us | 61.2% | -1% |
| lock_time | ff_cold | at most 2 | 0.404 us | 79.8% | 0.404 us | 79.8% | 0% |
| random_jitter | tt | at most 4 | 2.395 ps | 40.1% | 2.435 ps | 39.1% | 3% |
| random_jitter | ss_hot | at most 4 | 2.779 ps | 30.5% | 2.807 ps | 29.8% | 2% |
| random_jitter | ff_cold | at most 4 | 1.963 ps | 50.9% | 1.953 ps | 51.2% | -1% |
| random_jitter_stretch (stretch) | tt | at most 3 | 2.395 ps | 20.2% | 2.435 ps | 18.8% | 7% |
| random_jitter_stretch (stretch) | ss_hot | at most 3 | 2.779 ps | 7.4% | 2.807 ps | 6.4% | 13% |
| random_jitter_stretch (stretch) | ff_cold | at most 3 | 1.963 ps | 34.6% | 1.953 ps | 34.9% | -1% |
| phase_spacing | tt | at most 2 | no value |  | 2.033 ps | -1.6% |  |
| phase_spacing | ss_hot | at most 2 | no value |  | 2.838 ps | -41.9% |  |
| phase_spacing | ff_cold | at most 2 | no value |  | 1.596 ps | 20.2% |  |
| phase_spacing_stretch (stretch) | tt | at most 1 | no value |  | 2.033 ps | -103.3% |  |
| phase_spacing_stretch (stretch) | ss_hot | at most 1 | no value |  | 2.838 ps | -183.8% |  |
| phase_spacing_stretch (stretch) | ff_cold | at most 1 | no value |  | 1.596 ps | -59.6% |  |
| duty_trimmed | tt | at most 2 | no value |  | 0.534 % | 73.3% |  |
| duty_trimmed | ss_hot | at most 2 | no value |  | 0.78 % | 61.0% |  |
| duty_trimmed | ff_cold | at most 2 | no value |  | 0.4916 % | 75.4% |  |
| duty_untrimmed (stretch) | tt | no limit | no value |  | 1.578 % |  |  |
| duty_untrimmed (stretch) | ss_hot | no limit | no value |  | 2.244 % |  |  |
| duty_untrimmed (stretch) | ff_cold | no limit | no value |  | 2.595 % |  |  |
| pump_mismatch | tt | at most 2 | 0.665 % | 66.8% | 0.665 % | 66.8% | 0% |
| pump_mismatch | ss_hot | at most 2 | 0.846 % | 57.7% | 0.846 % | 57.7% | 0% |
| pump_mismatch | ff_cold | at most 2 | 0.57 % | 71.5% | 0.57 % | 71.5% | 0% |
| reference_spur | tt | at most -35 | -88 dBc | 151.4% | -76.85 dBc | 119.6% | 21% |
| reference_spur | ss_hot | at most -35 | -84.77 dBc | 142.2% | -83.4 dBc | 138.3% | 3% |
| reference_spur | ff_cold | at most -35 | -81.9 dBc | 134.0% | -89.12 dBc | 154.6% | -15% |
| lock_typical | tt | at least 10 | 235 cycles | 2250.0% | 235 cycles | 2250.0% | 0% |
| lock_corners | tt | at least 10 | 235 cycles | 2250.0% | 235 cycles | 2250.0% | 0% |
| lock_corners | ss_hot | at least 10 | 220 cycles | 2100.0% | 239 cycles | 2290.0% | -9% |
| lock_corners | ff_cold | at least 10 | 249 cycles | 2390.0% | 246 cycles | 2360.0% | 1% |
| static_phase_error | tt | at most 10 | 1.145 ps | 88.6% | 1.305 ps | 87.0% | 2% |
| static_phase_error | ss_hot | at most 10 | 0.811 ps | 91.9% | 1.067 ps | 89.3% | 3% |
| static_phase_error | ff_cold | at most 10 | 1.403 ps | 86.0% | 1.588 ps | 84.1% | 2% |
| power | tt | at most 18 | 1.901 mW | 89.4% | 1.941 mW | 89.2% | 0% |
| model_agreement | tt | at most 20 | 5.2 % | 74.0% | 8.36 % | 58.2% | 21% |
| model_agreement | ss_hot | at most 20 | 17.09 % | 14.6% | 20.89 % | -4.5% | 131% |
| model_agreement | ff_cold | at most 20 | 5.72 % | 71.4% | 6.36 % | 68.2% | 4% |
| logic_bench | tt | at most 0 | 0 failures | 0 failures | 0 failures | 0 failures |  |
| logic_reset | tt | at most 0 | 0 outputs | 0 outputs | 0 outputs | 0 outputs |  |
| flow_setup_slack | | at least 0 | not measured | | not measured | | |
| flow_hold_slack | | at least 0 | not measured | | not measured | | |
| flow_route_violations | | at most 0 | not measured | | not measured | | |
| ring_start_enable | tt | at least 4 | 9 cycles | 125.0% | 8 cycles | 100.0% | 20% |
| ring_start_enable | ss_hot | at least 4 | 6 cycles | 50.0% | 6 cycles | 50.0% | 0% |
| ring_start_enable | ff_cold | at least 4 | 12 cycles | 200.0% | 12 cycles | 200.0% | 0% |
| ring_start_equal | tt | at least 4 | 9 cycles | 125.0% | 8 cycles | 100.0% | 20% |
| ring_start_equal | ss_hot | at least 4 | 6 cycles | 50.0% | 7 cycles | 75.0% | -50% |
| ring_start_equal | ff_cold | at least 4 | 12 cycles | 200.0% | 12 cycles | 200.0% | 0% |
| dcc_spacing_mixed | tt | at most 0.5 | 0.0523 ps | 89.5% | 0.0306 ps | 93.9% | -5% |
| dcc_spacing_mixed | ss_hot | at most 0.5 | 0.0801 ps | 84.0% | 0.0647 ps | 87.1% | -4% |
| dcc_spacing_mixed | ff_cold | at most 0.5 | 0.1028 ps | 79.4% | 0.054 ps | 89.2% | -12% |
| duty_chop_polarity | tt | at least 4 | 4 cases | 0.0% | 4 cases | 0.0% |  |
| duty_chop_polarity | ss_hot | at least 4 | 4 cases | 0.0% | 4 cases | 0.0% |  |
| duty_chop_polarity | ff_cold | at least 4 | 4 cases | 0.0% | 4 cases | 0.0% |  |
| divider_ratio | tt | at most 0 | 0 cases | 0 cases | 0 cases | 0 cases |  |
| divider_ratio | ss_hot | at most 0 | 0 cases | 0 cases | 0 cases | 0 cases |  |
| divider_ratio | ff_cold | at most 0 | 0 cases | 0 cases | 0 cases | 0 cases |  |
| divider_reset | tt | at most 0 | 0 cases | 0 cases | 0 cases | 0 cases |  |
| divider_reset | ss_hot | at most 0 | 0 cases | 0 cases | 0 cases | 0 cases |  |
| divider_reset | ff_cold | at most 0 | 0 cases | 0 cases | 0 cases | 0 cases |  |
| divider_power | tt | at most 1000 | 19.22 uW | 98.1% | 25.17 uW | 97.5% | 1% |
| divider_power | ss_hot | at most 1000 | 17.69 uW | 98.2% | 24.48 uW | 97.6% | 1% |
| divider_power | ff_cold | at most 1000 | 21.72 uW | 97.8% | 27.01 uW | 97.3% | 1% |
| tuning_gain_min | tt | at least 0.3 | 0.4091 1/V | 36.4% | 0.4076 1/V | 35.9% | 1% |
| tuning_gain_min | ss_hot | at least 0.3 | 0.3604 1/V | 20.1% | 0.3576 1/V | 19.2% | 5% |
| tuning_gain_min | ff_cold | at least 0.3 | 0.4282 1/V | 42.7% | 0.4282 1/V | 42.7% | 0% |
| tuning_lock_voltage | tt | at most 0.4 | 0.351 V | 12.3% | 0.3685 V | 7.9% | 36% |
| tuning_lock_voltage | ss_hot | at most 0.4 | 0.3575 V | 10.6% | 0.3734 V | 6.7% | 37% |
| tuning_lock_voltage | ff_cold | at most 0.4 | 0.3559 V | 11.0% | 0.3613 V | 9.7% | 12% |
| tuning_hold_low | tt | at least 0.2 | 0.0326 V | -83.7% | 0.0306 V | -84.7% |  |
| tuning_hold_low | ss_hot | at least 0.2 | -0.0227 V | -111.3% | -0.0274 V | -113.7% |  |
| tuning_hold_low | ff_cold | at least 0.2 | 0.053 V | -73.5% | 0.0533 V | -73.3% |  |
| tuning_hold_high | tt | at most 0.45 | 0.7983 V | -77.4% | 0.826 V | -83.6% |  |
| tuning_hold_high | ss_hot | at most 0.45 | 0.9087 V | -101.9% | 0.9417 V | -109.3% |  |
| tuning_hold_high | ff_cold | at most 0.45 | 0.749 V | -66.4% | 0.7572 V | -68.3% |  |
| loop_check_count | tt | at least 10 | 10 cycles | 0.0% | 10 cycles | 0.0% |  |
| loop_check_count | ss_hot | at least 10 | 10 cycles | 0.0% | 10 cycles | 0.0% |  |
| loop_check_count | ff_cold | at least 10 | 10 cycles | 0.0% | 10 cycles | 0.0% |  |
| loop_check_correction | tt | at least 1 | 1 runs | 0.0% | 1 runs | 0.0% |  |
| loop_check_correction | ss_hot | at least 1 | 1 runs | 0.0% | 1 runs | 0.0% |  |
| loop_check_correction | ff_cold | at least 1 | 1 runs | 0.0% | 1 runs | 0.0% |  |

Rows that lose more than a quarter of their margin: range_low at ss_hot (40%), range_high at ff_cold (87%), model_agreement at ss_hot (131%), tuning_lock_voltage at tt (36%), tuning_lock_voltage at ss_hot (37%).
Rows missed with the doubled load: phase_spacing at tt, phase_spacing at ss_hot, phase_spacing_stretch at tt, phase_spacing_stretch at ss_hot, phase_spacing_stretch at ff_cold, model_agreement at ss_hot, tuning_hold_low at tt, tuning_hold_low at ss_hot, tuning_hold_low at ff_cold, tuning_hold_high at tt, tuning_hold_high at ss_hot, tuning_hold_high at ff_cold.
Rows with no value in either run: flow_setup_slack, flow_hold_slack, flow_route_violations.
Values at corners where the configuration does not judge the row, left out: lock_typical at ff_cold, lock_typical at ss_hot, logic_bench at ff_cold, logic_bench at ss_hot, logic_reset at ff_cold, logic_reset at ss_hot, power at ff_cold, power at ss_hot.
Problem: phase_spacing at tt has no value in the 0.15 fF run.
Problem: phase_spacing at ss_hot has no value in the 0.15 fF run.
Problem: phase_spacing at ff_cold has no value in the 0.15 fF run.
Problem: phase_spacing_stretch at tt has no value in the 0.15 fF run.
Problem: phase_spacing_stretch at ss_hot has no value in the 0.15 fF run.
Problem: phase_spacing_stretch at ff_cold has no value in the 0.15 fF run.
Problem: duty_trimmed at tt has no value in the 0.15 fF run.
Problem: duty_trimmed at ss_hot has no value in the 0.15 fF run.
Problem: duty_trimmed at ff_cold has no value in the 0.15 fF run.
Problem: duty_untrimmed at tt has no value in the 0.15 fF run.
Problem: duty_untrimmed at ss_hot has no value in the 0.15 fF run.
Problem: duty_untrimmed at ff_cold has no value in the 0.15 fF run.

## Known limits

The phase spacing misses its limit at ss_hot (2.48 ps in run L against 2 ps), from ring and phase-generator mismatch. A band found at one temperature extreme does not hold at the other within 0.20 to 0.45 V, because at equal current the ring runs 11 to 13% slower hot. At ss_hot with 0.8 passives, a crossing of the specification's ranges, the least tuning gain is 0.259 per volt, because the ring's copies of the fixed and tuning currents have about 0.13 V of headroom there; the model bench still gives 5.26 to 5.45 MHz and 59.1° at that crossing. With 0.30 fF of wire load (run W2) the phase spacing is missed at tt as well (2.03 ps), and the model's agreement at ss_hot reads 20.89% against 20%, with its cause not found. `signoff/pending` lists each open item with its figure.
