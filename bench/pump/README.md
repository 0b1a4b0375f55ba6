# Pump bench

The command bench `pump` measures the UP/DN current mismatch of the charge pump over twenty mismatch samples and the reference spur that the pump's ripple on vctrl gives in lock. It runs at the corner that signoff sets, on the schematics of `bias`, `pfd`, `pump`, `pump_amp` and `filter`, and on the ring with its phase generator for the tuning gain. `signoff sim signoff/rxpll.toml pump --corner tt` runs it while designing.

## Mismatch

Every FinFET of `bias`, `pump` and `pump_amp` is given a `delvtrand` drawn from a normal distribution with a sigma of 12 mV divided by the square root of its fin count. The draw depends only on the seed, the cell and the device name, so a sample keeps its draws when other devices are added. Seeds 1 to 20 are the samples. Seed 0 has no offsets and is printed as the nominal case, which is not judged.

Each sample's bias and pump are placed three times with the same draws. In the first copy both switch pairs steer into the dummy node, so the clamp amplifier closes its loop and sets the balance gate as it does between reset pulses. The second and third copies steer UP alone or DN alone into a meter at vctrl, and their balance gates are tied to the amplifier output of the first copy. A gate draws no DC current, so each meter reads its source at exactly the balance that the clamp sets. vctrl is swept from 0.20 to 0.45 V in steps of 25 mV, and the mismatch at each point is 200 (Iup − Idn) / (Iup + Idn) percent.

## Spur

The detector, pump, clamp amplifier and filter of the sample with the largest mismatch are run in a transient at vctrl = 0.345 V, near the lock point for 4.5 GHz. The reference enters through 50 Ω with 20 ps edges into a 100 fF pad, and fb through a 4-fin inverter that stands in for the divider's output stage. A first run with aligned edges gives the net charge a cycle. A second run moves fb by that charge divided by Icp, which brings the net charge close to zero as the loop does in lock, and its vctrl ripple gives the amplitude A at 250 MHz. The straight line through the ends of the window is removed first, which leaves a periodic ripple alone.

The ring's gain is measured at the same corner, on the band that the controller's search picks there for 4.5 GHz. The bench finds the band on which the search of `rtl/rxpll_ctrl.sv` ends, on the ring at the preset voltage (0.325 V scaled with the supply). The controller's binary search over the seven band bits keeps the slowest band that runs at or above 4.5 GHz and takes the band after it, so its answer is the fastest band that runs below 4.5 GHz, and a band exactly at 4.5 GHz counts as too fast. The bench reads the binary search's first two trials, bands 64 and 32, and closes in on that answer, each next band guessed from the line of the period against the band code through the two bands read nearest 4.5 GHz, until it has read a band below 4.5 GHz and the band before it at or above. This takes four ring runs at tt in place of the controller's seven trials. The bench fails where the controller sets cal_fail (band 127 at or above 4.5 GHz, or band 0 below it), and also when a higher band of those run is no slower than a lower one. It compares frequencies rather than 256-cycle counts, so a band less than one count (0.39%) below 4.5 GHz, which the controller may count as too fast, is taken as slow here. Each trial is a 4.2 ns run of the ring with its phase generator at mid code and a divider input copy on the tap, read from 2.8 ns. The search has already run the band found at the preset voltage, and one more run on it, 50 mV above the preset, gives the fractional gain (1/f) df/dv over that chord, whose middle lies 25 mV above the preset (0.35 V at tt), inside the band step above the preset in which the loop locks. Kvco is that fraction times 4.5 GHz. The spur is 20 log10(Kvco · A / (2 · 250 MHz)), the sideband of narrow-band FM.

The detector has no operating point at ff_cold on its own, so its nodes are held at their idle levels while the operating point is found. Every transient runs at a largest step of 4 ps and again at 2 and 1 ps when it stops with too small a time step.

## Figures

| Figure | Meaning |
|---|---|
| `mismatch_pct` | Largest UP/DN mismatch magnitude over the 20 samples and the sweep, % |
| `mismatch_nominal_pct` | The same without offsets, with its sign, % |
| `icp_ua` | Mean of UP and DN at 0.35 V without offsets, µA |
| `gain_band` | Band picked by the search for 4.5 GHz at the preset voltage |
| `gain_fraction` | Fractional tuning gain on that band from the preset voltage to 50 mV above it, 1/V |
| `spur_dbc` | Reference spur in lock, dBc |
