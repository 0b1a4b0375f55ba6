# rxpll datasheet

rxpll is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 14 to 18 and drives eight phases at 3.5 to 4.5 GHz into the lane inputs of a four-lane receiver. Every figure below comes from a bench that signoff or a make target runs (run L is a run of `.ci/run` on a clean clone of commit b6e8942, and unmarked figures come from run L as well), on the schematic with 0.15 fF of wire load on each local net, unless it is marked as a model figure, and each names its bench and corner. No layout is drawn. The controller's ports, registers and sequence are in `rtl/README.md`.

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

## Known limits

The phase spacing misses its limit at ss_hot (2.48 ps in run L against 2 ps), from ring and phase-generator mismatch. A band found at one temperature extreme does not hold at the other within 0.20 to 0.45 V, because at equal current the ring runs 11 to 13% slower hot. At ss_hot with 0.8 passives, a crossing of the specification's ranges, the least tuning gain is 0.259 per volt, because the ring's copies of the fixed and tuning currents have about 0.13 V of headroom there; the model bench still gives 5.26 to 5.45 MHz and 59.1° at that crossing. The doubled-wire-load study is not built. `signoff/pending` lists each open item with its figure.
