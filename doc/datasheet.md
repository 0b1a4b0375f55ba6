# rxpll datasheet

rxpll is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 14 to 18 and drives eight phases at 3.5 to 4.5 GHz into the lane inputs of a four-lane receiver. This sheet gives the first transistor cut at the typical corner. Every figure comes from the schematic with 0.15 fF of wire load on each local net, and names the run that made it. Block figures were read from the block probes in `bench/*_probe` and `bench/ring_start.sp` while sizing, and are not re-run in CI unless a row of `signoff/rxpll.toml` holds them.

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
| `prog[2:0]`, `swallow[1:0]` | input | N = 4P + S; P = 1 to 4 (`prog2` is not used) |
| `dccK[4:0]`, K = 0 to 7 | input | duty code of path K, 16 is mid scale, a higher code gives a longer high time |
| `sel[2:0]`, `chop` | input | duty detector phase select and chop |
| `clk[7:0]` | output | lane clocks, rising edges T/8 apart |
| `fb` | output | divider output |
| `duty_hi` | output | high when the selected clock's duty is above 50%, in both chop states |
| `vctrl` | inout | control voltage, for observation |

## Loop

| Parameter | Value | Source |
|---|---|---|
| Icp | 80 µA, 20 µA reference from the bias mirrored 1:4 (DN) and 3:1 plus clamp trim (UP) | pump probe, tt |
| R, C1, C2 | 3.6 kΩ, 43 pF, 1.43 pF, times rscale and cscale | `xschem/filter.sch` |
| Fractional tuning gain Kvco/f | 0.37 to 0.45 per volt over 0.25 to 0.40 V, band 0 to 127 | ring probe, tt |
| Crossover, bandwidth, phase margin | 4.51 MHz, 6.66 MHz, 65.9° | model, `make equations`, nominal values |

## Blocks at tt

| Block | Figure | Value | Source |
|---|---|---|---|
| ring | slowest band at 0.20 V | 2.245 GHz | ring probe |
| ring | fastest band at 0.45 V | 6.851 GHz | ring probe |
| ring | band for 4.5 GHz at the preset, its step | 34, 0.95% | ring probe |
| ring | rail and phase swing at 4.5 GHz | 0.50 V rail, 0 to 0.51 V | ring probe |
| ring and V-to-I | power at 4.5 GHz | 0.82 mW | ring probe |
| ring | cycles from 2 to 4 ns after en rises, and after an equal-level start | 9 and 9 | `bench/ring_start.sp` |
| bias | reference currents | 20.0 µA (pump), 10.0 µA (amplifier, detector), 19.6 µA (ring) | ring probe |
| pfd | reset pulse | 69 ps | pump probe |
| pump | UP/DN mismatch, DC, 0.20 / 0.325 / 0.45 V | +0.42% / -0.05% / -0.39% | pump probe |
| pump | charge per cycle at zero phase, 0.20 / 0.325 / 0.45 V | 0.78 / 0.29 / -0.04 fC | pump probe |
| pfd, pump, amplifier | power | 95 µW | pump probe |
| divider | ratio at 3.5, 4.5 and 5 GHz, N = 14 to 18 | exact | divider probe |
| divider | power at 4.5 GHz, N = 18 | 19 µW | divider probe |
| phase generator | duty at code 0 / 16 / 31 | 42.9% / 49.0% / 53.7% | phase generator probe, ideal 15 ps ring edges |
| phase generator | rising-edge shift over the whole code range | 0.03 ps | phase generator probe |
| phase generator | power from vdd, 8 paths and 7 dummies | 0.32 mW | phase generator probe |
| duty detector | wait after a change of code, sel or chop | 200 ns | detector probe, slowest RC at rscale = cscale = 1.2 |

The stage delay is T/8 for a four-stage ring with eight phases, 27.8 ps at 4.5 GHz. The plan's window of 28 to 36 ps therefore cannot hold at 4.5 GHz itself, and is met below 4.46 GHz.

## Closed loop

The loop bench's runs are named as in the README. Runs D (tt) and E (ss_hot) are runs of the bench as it now stands, on the schematic.

| Figure | tt (D) | ss_hot (E) | Limit |
|---|---|---|---|
| Locked reference cycles at the end of 500 ns | 62 | 49 | at least 10 |
| Static phase error | 3.86 ps | 2.64 ps | at most 10 ps |
| Power from vdd, lane inputs excluded | 1.37 mW | 1.04 mW | at most 18 mW at tt |
| Band and start voltage | 34, 0.3445 V | 9, 0.3485 V | |

The loop was not measured at ff_cold, where every start of the whole PLL, from power-up or from a segment's operating point, stops with too small a time step unless the largest step is 2 ps, and the 500 ns run at 2 ps does not fit in the bench's 85 minutes. At tt the phase error overshoots to -16 ps and creeps back over about 100 ns; the slow tail is not explained yet. Random jitter is not given, because ngspice's devices are silent in transient and the noise estimate is not built yet.

## Known limits of this cut

The clamp amplifier's output range is too narrow at ss_hot and 0.45 V, where the DC mismatch reaches -3.6%. Mid-scale duty is 1% low with ideal ring edges and moves with the ring's real edge rates, so the duty corrector needs re-centring on the ring. The detector reads about 0.3% duty low in both chop states, which chop cannot remove. The ring current is not compensated for temperature or supply. No mismatch sample has been run on any block.
