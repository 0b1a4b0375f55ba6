# Design failures

Each note gives what failed, why, and the fix. All were seen in schematic simulation at tt unless a corner is named.

## Ring and bias

- **Ring devices too small.** A ring of 4- and 6-fin inverters fed from a 1 to 4 mA starving source pushed its rail far above the supply in simulation, because the devices could not carry milliamps at a sane rail voltage. The main and cross-coupled inverters were resized to 48 and 96 fins, which holds the rail near 0.5 V.
- **Equal-level latch.** With the cross-coupled inverters at one third or one half of the main strength, a start with both nodes of every pair equal stayed latched. At 0.75 the ring started, and equal strength was chosen for margin. en low now also forces opposite levels on each pair.
- **V-to-I out of gate drive.** A 2-fin pass device with R_vi = 25 kohm ran out of gate drive, and the resistor node stuck at 0.37 V for vctrl = 0.45 V. A 4-fin pass device with 50 kohm halves the current density and tracks vctrl within 2 mV at 0.45 V. The tuning path is now 32 fins into 6.25 kohm, at the same 1.75 µA a fin and the same gain.
- **Frequency read too early.** The frequency seemed to fall as vctrl rose because it was read 2 ns after en, while the V-to-I gate was still slewing from vdd. Ring frequency is now read from 3.5 ns on.
- **Carry step too large.** With purely binary bank capacitors the 31 to 32 step was 2.15%, because the 0.15 fF wire load on each bottom plate left the LSB only 76% effective. The small capacitors are now sized above binary, and the carry step is 1.0%.
- **vpreset high.** vpreset read 0.334 V because of the enable switch's resistance. The lower divider resistor was trimmed to 12.3 kohm, which gives 0.3245 V.

- **Tuning gain read with the wrong sign.** At ss, 0.665 V and -40 °C, band 16 seemed to turn over (4.537 GHz at 0.35 V, 4.493 GHz at 0.45 V). Frequencies were read 3.5 to 5.5 ns after en, while the V-to-I's gate was still slewing from vdd, because its 5 µA tails had to move about 100 fF. Settled, band 16 with cscale 1.2 runs 4.589 GHz at 0.309 V and 4.906 GHz at 0.45 V. The tails are now 20 µA, and the gate settles within 2 ns of en at every corner.
- **V-to-I lost the low end at ff, 0.665 V, 110 °C.** With vctrl at 0.20 V the resistor node stuck at 0.246 V, because the pmos pair's output cannot rise above its tail (vctrl + Vsg, 0.44 V) while the pass gate needs about 0.43 V. The pmos pair is now 2 fins at l=40n, whose larger Vsg lifts the tail, and the node reaches 0.212 V.
- **Slowest band above 3.5 GHz at ff_cold.** Band 127 ran 3.615 GHz at 0.341 V. Every bank capacitor is now 1.15 times larger, and band 127 runs 3.326 GHz.
- **Time step too small in the tuning bench at ff_cold.** Runs stopped at a 4 ps step, first on `en` driven through 100 Ω. `en` is now driven directly, and the bands run in chunks of 8, a chunk that stops being repeated with chgtol 1e-16 and then at 2 ps.
- **Band not held over temperature.** At the same band, current and rail (ss, band 8, 0.90 mA and 0.49 V) the ring runs 13% slower at 110 °C than at -40 °C, and it needs 16% more charge a cycle when hot, so the rail voltage is not the cause. A starving current made all PTAT (the ΔVgs of a 4-fin and a 64-fin l=40n nmos across 4.6 kΩ) cut the drift to 8.1%, and 1.5 times PTAT less 10 µA cut it to 4.8% but spread the fractional gain from 0.27 per volt hot to 0.56 per volt cold. Neither was adopted, and the band-hold rows stay open.
- **Random jitter from the shared bias chain.** The estimate read 7.08 ps at tt against 4 ps, 6.94 ps of it from the V-to-I and bias. Per-device `.noise` at the lock point, weighted over 1 to 100 MHz, put 88% of that power in the bias chain that fed the ring's fixed current, almost all thermal: the shared bias master 37%, the shared `gn` mirror 24%, and the ring's own 4-fin sink and 4-fin diode 26%. A mirror copies the relative noise of its input branch whatever its ratio, and a low-pass below 1 MHz could not charge from the 20 µA sink within the ring's 1.2 ns start. The fixed current now has its own reference in the V-to-I cell, 2/7 of vdd from a 5k over 2k divider forced across 1.096 kohm by a 160 µA amplifier and copied 5:1, and the tuning path was scaled up eight times in current at the same gain. The estimate is 2.39 ps at tt, 2.78 ps at ss_hot and 1.96 ps at ff_cold (model bench, signoff sim), for 0.47 mA more at tt.
- **Ring reference amplifier short of gain.** With 8-fin l=40n nmos loads the reference amplifier's output device sat at 0.29 V, its sense node stayed 12 mV below the reference at tt and 36 mV at ss_hot, and I0 read 8.7% low at ss_hot. 32-fin l=20n loads hold the error within 0.6 mV, and I0 stays within 0.8% of the old bias chain's at every corner.
- **I0 drift over temperature from the ring reference.** The reference's pass device has about 0.5 V of headroom where the ring's mirror has 0.2 V, so I0 falls 3.1% from -40 to 110 °C at tt where the old mirror's rose 3.9%, and the band-hold rows moved further out (0.033 and 0.798 V at tt). A replica drop above the reference resistor restores 0.075 and 0.750 V at a cost of 0.48 ps of jitter, and was not adopted, because the hold rows miss either way.

## Capacitor bank

- **Off plates floating below ground.** With nothing but the switch on an off bit's bottom plate, the plate took its level from the switch's junction, which it forward-biased on every low half-cycle, and at band 0 the plates swung to -0.15 V at ss_hot and tt. Each plate now returns to a mid-supply divider in its bank through a resistor of 29 to 74 times the bit's reactance at 3.5 GHz and a pmos gated by the bit, and the off plates at band 0 stay between 0.095 and 0.60 V at ss_hot (tuning bench, signoff sim).
- **On plates swinging below ground through the switch.** With the switches' sources on vss, the ring's edges drove each on plate about 0.1 V either way through the switch's on resistance, and the lowest on plate read -0.096 V at ss_hot, -0.066 V at tt and -0.042 V at ff_cold. Halving the resistance with fins would have added about 6 fF of junction to each phase node, which band 0 at ss_hot cannot afford. The sources now sit on vlow, one seventh of the supply from a 336k over 56k divider with 250 fF in each bank, tied across the eight banks, and the lowest bank node in the bands in use reads -0.005 V at ss_hot, 0.037 V at tt and 0.056 V at ff_cold.
- **Uneven steps at ss_hot.** With the sources on vlow, bit 0 weighed about 7% less per code than bits 2 to 4 at ss_hot (3.4% at tt), because its single fin gives it the highest on resistance for its capacitance and its wire load is the largest share of its plate. The 7 to 8 carry read 1.92% there. Bits 0 and 1 were enlarged to 0.697 and 1.214 fF and bits 3 and 4 trimmed to 4.31 and 8.44 fF, and the largest step in use at ss_hot is 1.73%.

## Detector and pump

- **A plain dummy-node clamp cannot match UP and DN.** Drain-voltage sensitivity of the l=20n sources gave 9% mismatch at 0.20 V and -3.5% at 0.45 V with the dummy node held at vctrl, and l=40n still gave 4%. The clamp amplifier now drives a small trim source in parallel with UP, so that UP equals DN at a drain voltage equal to vctrl. The UP mirror is 3:1 plus a trim of 0 to 40 uA.
- **Clamp amplifier output window too narrow.** With 24-fin pairs and a 12-fin trim device, the pmos pair's output device sat in triode at 0.20 V, giving 9.4 mV of offset and 0.61% mismatch. A 9-fin trim device centred the gate voltage at tt, but at ss_hot and 0.45 V the mismatch still reached -3.6% (-2.4% in the pump bench).
- **Clamp output window at ss_hot.** The amplifier's two input pairs drove one output node directly, so at 0.20 V the pmos pair could not lift it much above 0.38 V and at 0.45 V the nmos pair could not pull it much below 0.27 V, while the pmos balance gate needed about 0.42 V at ss_hot and its 3.5 kΩ resistor dropped 140 mV. The amplifier is now mirror-coupled, each pair reaching the output only through current mirrors, and the balance source moved to the DN side as a 16-fin nmos whose gate sits near 0.3 V. At ss_hot balance sources of 4, 8, 16 and 32 fins gave +2.65, +0.94, -0.87 and -1.49% without mismatch, and the mirror-coupled amplifier then gave -0.09% (pump bench).
- **The bias's two pump currents did not match.** They came from separate 4-fin mirrors of the bias master, and with mismatch the worst tt sample drove the balance source to a rail (233 mV of clamp offset) and reached 11%. Both currents now come from one chain of 400-fin, l=40n, degenerated mirrors.
- **Amplifier offset.** Each millivolt of offset costs up to 0.09% of mismatch near the ends of the control range. With l=40n pump sources, the worst sample at ss_hot gave 2.41% with 16-fin pairs, 1.30% with 48 fins and 0.86% with 128 fins, which are used.
- **Detector with no operating point at ff_cold.** The detector alone fails its operating point at ff_cold even without mismatch, through gmin and source stepping and KLU. The cause is not found. The pump bench holds its nodes at their idle levels by `.ic` while the operating point is found.
- **PFD with no operating point.** The transient failed at its start because the output node had no DC path while idle. A 1-fin keeper gated by the first buffer stage was added.
- **Dummy node swinging.** Without a capacitor, switch kicks moved the dummy node by up to 0.3 V, which took nanoseconds to recover and left 0.66 to 0.93 fC of static charge a cycle. 10 pF on the dummy node fixed it and is also the clamp loop's dominant pole.
- **Clamp following vctrl ripple.** A 1 ns UP pulse delivered 100 fC instead of 80 fC because the clamp tracked vctrl during the pulse. The amplifier's reference input now takes vctrl through a 25 ns RC inside the pump.
- **Reset pulse short and skewed.** The reset pulse was 60 ps and upb led up by 5 ps, which gave 0.93 fC of static charge. Seven delay stages give 69 ps, and a 2-fin first stage on the complement path cut the skew to 0.6 ps.

## Divider

- **Charge sharing miscounted P = 3.** The clocked pmos of each TSPC flip-flop first sat on the vdd side of the pull-up network. While the clock was high, a changing counter input shared the charge of the pull-up nodes onto the first-stage node and lifted it to 0.4 V, so N = 14 and 15 both divided by 10. The clocked pmos now sits next to that node in every flip-flop.
- **No operating point with dynamic nodes.** The TSPC dynamic nodes have no DC path, so the operating point failed at t = 0. Every deck with the divider sets `.option rshunt=1e10`.

- **Reset edge on a clock edge.** With rst falling exactly on the falling edge of the clock source, a tt divider run stopped with too small a time step at the end of that edge, at a 1 ps largest step and with chgtol 1e-16 as well. The divider bench now places every rst and control edge 0.7 of a period after a rising clock edge.
- **No operating point for the divider bench at ff_cold.** With the duty corrector, divider and detector together, gmin and source stepping both failed at ff_cold. The divider bench powers up from zero with `uic` and a 100 ps ramp, with rst high.
- **Time step too small in the divider bench at ff_cold.** At a 4 ps largest step, runs stop at the first fb edge after release. chgtol 1e-16, a 100 fF pad on the clock source, pump-switch loads on the detector outputs, gear integration and trtol 1 did not move it, and a 2 ps step completes. The divider bench falls back to 2 ps and then 1 ps. The cause is not found.

## Phase generator and duty detector

- **Mid code low on the real ring.** The duty corrector's input inverter switched above the ring's mid swing (0 to 0.51 V), giving 47.3% duty at mid code. A 4-fin pmos and 6-fin nmos centre it.
- **Spacing of 3.6 ps.** 1-fin stages carried the rising edge. Upsizing them, with a faster falling path to hold the centre, gave 1.87 ps at tt with 8 samples.
- **No trim range at ss_hot, 4.5 GHz.** The corrector's y node rose too late through a 1-fin pull-up, so code 31 gave only 48.5%. It is now 2 fins.
- **Detector trip run.** The operating point failed with mismatch, and a `.dc` sweep failed at the trip point. The run now powers up from zero, holds the input low for 200 ns, and sets chgtol 1e-17 and reltol 1e-4.
- **Decks at tt values at every corner.** The chop and ring start decks set `.param vdd=0.7 rscale=1 cscale=1` after signoff's header, which overrode the corner's values. The lines are removed, with the absolute model includes.
- **Trim range folded over at high codes.** With 0.30 fF of wire load, ss_hot at 4.5 GHz gave 42.2% duty at code 0 and only 49.8% at code 31, the step falling from 0.38% a code near 0 to 0.08% near 31, and duty_trimmed read 2.57% in the first doubled-load run (W1, make wireload on commit b9f389b). The corrector's y2 node, loaded by the varactors, fell through a 3-fin nmos and did not reach ground before the next rise, so each larger code started its rise from higher up. Six fins let it reach ground: codes 0 to 31 now give 43.1 to 56.7% at that corner with 0.30 fF and 45.1 to 58.6% with 0.15 fF, in steps of 0.42 to 0.46% (signoff sim of a fixed-code run, one sample without mismatch).
- **Stepped table cut off at code 31.** With the corrector's wider reach, code 31 gave 60.9% duty on one sample at ss_hot and 4.5 GHz, and the phases bench stopped (run M): a code changed 0.7 of a period after the rising edge, and the falling edge that it moves had to come 0.05 of a period before the next change, while the ring's period in the stepped run was 0.4 ps longer than in the mid-code run whose edges place the changes. A code now changes 0.8 of a period after the rising edge.
- **Spacing of 2.5 ps at ss_hot.** At mid code one interval had a sigma of 1.0 ps at ss_hot and 3.5 GHz, and `make phases-attribution` put 60% of its variance in the 2-fin stages a1 to a3 and 21% in the input inverter. a1 and a3 drove the 14-fin pull-ups of the AOI, so their threshold offsets fell on slow edges. Widening the chain alone cut the sigma to 0.37 ps but raised the mid code to 61 to 64% at ss_hot, because the falling path keeps its delay: the varactor-loaded y2 node takes about 44 of its 65 ps at ss_hot and 3.5 GHz, and that delay is tied to the trim step. The corrector was scaled with its delays kept instead: the chain 8 times, the AOI pull-down and the y path with its varactors and decoupling 6 times (RY at a sixth), and the AOI pull-ups 12 times, whose gate load on a and n2 gives back the rising delay. The input inverter grew only 4 times, because each fin loads the ring's phase node. phase_spacing now reads 0.89 to 1.28 ps over the three corners at 0.15 and 0.30 fF. The sigma at ss_hot and 3.5 GHz is 0.48 ps, of which the chain takes 35%, the input inverter 26% and the ring 18%.
- **Detector reads the upper four clocks low.** At tt the detector reads clk0 to clk3 about 0.94% low and clk4 to clk7 about 0.22% high, because the high level of clk0 to clk3 sits about 12 mV below the supply and the low level of clk4 to clk7 about 6 mV above ground. The cause is not found, and it is most of the duty error after trim.
- **AOI pull-ups sized as a delay.** The corrector's three AOI pull-ups had 168 fins each, because their gate load on a and n2 set the rising delay that the falling path matched. They drove a 19-fin buffer, and their gate-drain coupling put every edge of a and n2 onto its input: clkb swung from -0.129 to 0.706 V at ss_hot and dipped to -0.206 V at ff_cold, and the inner node m reached -0.244 V. The pull-ups are now 24 fins on a and n2 and 16 fins on y, with the y device next to clkb, so that a and n2 couple only into pu. The rising delay has a stage of its own, two 32-fin inverters loaded by pmos capacitors of 98, 160 and 308 fins, which brings the mid code back within 0.6% of the old corrector's duty at every corner without mismatch, and a 6-fin nmos holds m at ground while n2 is low. The new order needed two more changes. The rise of y2 and of pu while y is high and held only through RY kicked y 45 mV above vdd at ff_cold, so y carries a 64-fin nmos capacitor for its high level beside a 96-fin pmos one for its low level. Also, the level of y during the rising edge sets how much of pu's charge reaches clkb, and at code 0 y rose only 14 ps after clkb fell, so codes 0 and 31 on alternate paths moved the rising edges by 0.19 ps at tt without mismatch. A 4-fin y0p and the pmos capacitor delay the rise of y to 27 ps after the edge at ss_hot with 0.30 fF (26 ps in the old corrector), and the move is 0.04 ps. dcc_spacing_mixed reads 0.13, 0.16 and 0.22 ps at tt, ss_hot and ff_cold, where the old corrector read 0.09, 0.10 and 0.03 ps. Over every run of the phases bench clkb, m and pu now stay within 33 mV of the rails at tt, ss_hot and ff_cold.
- **Code steps lift y2 above the supply.** In the phases bench's stepped tables y2 reaches 0.835 V at tt, 0.798 V at ss_hot and 0.871 V at ff_cold, on the paths that step down. Their first step, from the mid code 16 to 31, raises four code bits (630 fins of varactor) through 15 Ω while y2 is high and held only by the 18-fin y1p, and the varactors' gate overlap lifts y2. The 15 Ω drive is the stepped table's reading device, 67 times stiffer than the controller's 1 kΩ drive of every other run, so that a code settles within the period it is read in. The same stepped run of run T at ss_hot, seed 1 and 4.5 GHz, rerun with its codes through 1 kΩ, kept every node within 28 mV of the rails, the highest being tap1 at 0.6925 V. A stiffer y1p or more capacitance on y2 would change the trim step, so the corrector is kept, and the node rows of the phases bench now read the runs that drive the codes as the controller does, together with a run at each frequency that raises every code bit of every path at once and then drops it through 1 kΩ, the largest change that the trim can make. With one sample y2 then reached 0.762 V at ff_cold (vdd 0.735 V), and phases_node_high read -0.0344 V at ff_cold and -0.0272 V at ss_hot (work runs of `signoff sim` with PHASES_SAMPLES=1).

## Doubled wire load

- **A parameter set by signoff lost to the project's own.** Every command bench included signoff's header before `spice/params.spice`, and ngspice keeps the last value given, so a run with `--at cwire=3e-16` would have kept 0.15 fF. The project's parameters now come first (tests/test_parameters.py). The ring start-up and chop decks had no wire load on their own nets, so signoff refused to set one; each of their local nets now carries it.

## Controller

- **An open loop 0.75% off read as locked.** The lock detector zeroed the accumulated count error whenever it left ±1, and since a restart always falls just after a count step, any error up to 0.78% passed in 256 cycles. The error is now clamped to ±1 at a restart, and an error above 0.39% never locks.
- **The logic bench's detector model missed changes.** Its change detection used `always @(dcc or sel or chop)`, which Verilator 5.046 did not re-run, so a trim that waited only 10 cycles passed. Changes are now compared on every falling ref edge, and a wait of 49 cycles fails.
- **Register writes lost after reset.** The first bench writes came before the reset synchroniser released the registers. Writes are taken from the third ref edge after `rst_n` is released.
- **Band search windows.** With targets 0.2 to 1.4% below bands 32, 64 and 96, the controller kept the faster band in 5 of 15 searches and locked at 0.298 V (band 96, 1.1% fast) and 0.305 V (band 32, 0.8% fast), below the 0.325 V preset. The upper four search bits counted fb edges over 64 reference cycles, in which a band up to 1.56% fast still gives a count of 64, and the search never revisits a decision. Every bit now counts over 256 cycles, and a count equal to the window marks the band as too fast, because a band at or above the target always gives 256 edges. With 256-cycle windows and the old comparison, 3 of the 15 searches still kept a band 0.05 to 0.3% fast. The search no longer keeps a band above the target, so the lock point never lies below the preset, and a band less than 0.39% below the target can be passed over for the next slower one. The search now takes about 1,910 reference cycles (7.6 µs), or 2,180 (8.7 µs) with the window on band 0.
- **The logic bench in Icarus stayed unknown.** Run in Icarus for the gate-level case, the bench locked with `band` at x and the model's vctrl at 0 V. `rst_n` starts low at time zero, so the flip-flops never saw a falling edge of their asynchronous reset, and the fb counter counted from x, which two-state Verilator never shows. The gate-level case now drives `rst_n` from x to low after time zero, and the RTL and the routed netlist both lock in Icarus.
- **The density fault routed clean.** A planted placement density of 0.95 to 1.0 at 40 to 80% utilisation still routed without a violation in four passes of the detailed router, because the controller uses about a fifth of its routing layers, and 81.5% or more failed in placement, which signoff counts as an error of the bench and not a catch. The flow now stops the router after five passes, one more than the clean block needs, and the fault plants 81% utilisation at 0.99 density, which leaves 2 violations.
- **Verilator internal error.** Verilator stopped with "Unexpected Call" on `int'(dcc[5*phase+:5])` inside a function. A local variable avoids it.

- **Junction perimeter counted per fin.** The first junction rule gave each terminal a perimeter of 68 nm a fin, as if every fin had its own diffusion edge facing the field. The kit's model cards set no junction capacitances, so BSIM-CMG's defaults apply (CJS 5e-4 F/m², CJSWS 5e-10 F/m), and at 0.35 V a 1-fin nmos drain reads 0.011 fF alone, 0.031 fF more for 68 nm of perimeter and 0.0001 fF more for its area. Counted per fin, the perimeter cut band 0 at tt from 6.116 to 3.96 GHz, which the drawn geometry does not give: one strip of diffusion between two gates has two field edges of one gate spacing each, whatever its fin count. The symbols now give area nfin × 27 nm × 34 nm and perimeter 2 × 34 nm, and band 0 at tt runs 6.006 GHz (tuning bench, signoff sim, commit 0beb2f7).

## Behavioural model

- **Phase node singular in the operating point.** `analysis("static")` never reads true under ngspice's OSDI, which left the ring's phase node singular and the ring starting at the wrong phase. The node is now pinned through the operating point with `$abstime > 0`.
- **`idt` initial value lost.** `idt(x, ic)` dropped its initial value after the first time step in OpenVAF, so it is not used.
- **Phase error stuck at the default tolerance.** At reltol 1e-3 to 1e-4 the behavioural loop's phase error stuck near -6.35 ps for 25 cycles. reltol 1e-6 agrees with a 0.5 ps step run within 0.07 ps.

- **Stop at the end time.** Long oscillator runs of the model bench stopped with too small a time step exactly at their end time and exited with code 1 with their data complete. The bench runs 50 ps past the last window and accepts such a stop only after that point.
- **Frequency read too soon after a band or vctrl step.** The first cycles after a switch read 0.3 to 0.4% low while the ring rail settled. The guard before each reading is 0.6 ns.
- **Shadowed module.** `bench/loop.py` hides `model/loop.py` for scripts in `bench/` and for one pytest run, so the loop equations are loaded by path where both are needed.
- **Verilator timescale.** The `d_cosim` wrapper needs the RTL's timescale, or Verilator stops with TIMESCALEMOD.
- **No pump operating point in the model bench at ff_cold.** The model bench's pump deck had no operating point at ff_cold, and its power-up retry stopped with too small a time step on `ref` at 28.3 ns, so no model figure was given there. The deck now holds the detector's inner nodes and outputs at their idle levels through `.ic` while the operating point is found, as the pump bench does (`rxpll/pfd.py`), and the power-up retry is gone.
- **Pump reset width read across the change of offset.** The model bench split its pump run into its two halves by time, so the last cycle of the leading half was the first with the feedback leading, and one 375 ps DN pulse was averaged into the reset pulses: 86.7 ps where they are 71 ps. The halves are now split by cycle, with a test.
- **Pump run at a 20 ps step.** With chgtol 1e-16 the model bench's pump run at ff_cold stopped on a reference edge at 8.0 ns at a 20 ps largest step. At 10 ps it completes, and its currents agree with a 2 ps run within 0.3%.
- **Band moved by the ring's step.** At a 4 ps largest step the ring read 0.14% slower than at 2 ps, which moved N = 18 at tt from band 29 to band 28 in the model bench. Its coarse run at 4 ps now only guides the search, and every band near a target is read again at 3 ps (2 ps at ff_cold).
- **Pump run at a 10 ps step at the crossings.** At ff_cold with 1.2 passives the model bench's pump run stopped with too small a time step on `ref` at 12.0 ns, although chgtol was 1e-16. The detector's fastest edge (`xpfd.both`) rose there in 2.1 ps, five times shorter than the step. The largest step is now 2 ps. Against 10 ps the currents move by 0.2% or less at every corner and the reset pulse by about 2% at tt, which moves the tt lock time from 0.61 to 0.60 µs.
- **Model bench pump held at a fixed vctrl.** The model bench measured the pump at ±300 ps offsets into a held vctrl, which reads about 10% more current than reaches the filter in the loop (see the loop bench note on the model at ss_hot). Its pump run now drives the filter cell through a sense source at ±50 ps, as the loop bench does. At tt UP and DN went from 88.76 and 90.71 µA (run L) to 79.31 and 78.39 µA, the bandwidth from 7.96 to 8.30 MHz to 6.92 to 7.20 MHz and the jitter estimate from 2.39 to 2.52 ps (signoff sim of the model bench, schematic).
- **Extra edge from a kick.** At ss_hot with 0.8 passives one kick landed on ph0's falling edge just after it passed half the supply and lifted it back over that level for about 2 ps. A plain crossing read an extra rising edge, and the fit rejected the run as "kicks not small", though the largest step was 0.4% of a period. The kicked run now counts a rising edge only after ph0 has fallen below a quarter of the supply.

- **Divider noise deck stopped on coincident edges.** The transient that gives the divider's and detector's edges at N = 18 stopped with too small a time step where the reference edge fell on the clock edge that gives the first fb edge, because both detector inputs then switched within the same steps. The reference now rises about a third of a clock period before that clock edge, so UP and DN rise apart.
- **Edge trace cut a branch short.** A stage slower than the trace's look-back window left its trigger unfound, and the trace ended there and left the stages before it out of the sum. Every node on a traced path must now have a trigger within the window, so such a stage fails the trace, with a test.

## Top level and loop bench

- **No operating point for the whole PLL.** With the divider's dynamic nodes, the ring held by en and the pump's large nodes, the operating point of the whole PLL converged only by source stepping at tt and failed outright at ff_cold and at one control voltage at ss_hot. The loop bench now powers the PLL up from zero with `uic`, ramping the supply and every high control level over 100 ps, and starts the filter, the pump's dummy node and its averaged vctrl at the start voltage through `.ic`.
- **Time step too small at ff_cold.** With a largest step of 4 ps, runs of the whole PLL at ff_cold stopped a few hundred picoseconds after en with too small a time step, on a node that changed from run to run, and neither the solver, gmin, pivot tolerances, iteration limits nor gear integration changed it. Read at ff_cold with a 0.25 ps step, 43 full-swing nets switch in 2.6 to 4 ps (10 to 90%). The dummy taps on paths 1 to 7 drove only wire and switched in 2.5 to 2.8 ps where the divider input that they copy switches in 7 to 9 ps, and duty_hi was unloaded. ngspice's default chgtol (1e-14 C) is about a hundred times the charge on such a node, so the step control never shortened the step and Newton failed across a whole edge. Each dummy tap now copies the divider's clock buffer and its clock-gate load (8.2 and 6.7 ps edges), duty_hi drives an inverter, and the loop bench's transistor runs at ff_cold set chgtol to 1e-16. Without chgtol a 4 ps oscillator run still stopped at 0.86 ns. The step ladder and the segments of the loop bench were then removed.
- **Frequency search too slow.** A 4.5 ns ring run of the whole PLL took 87 s with a largest step of 1 ps and the default sparse solver. KLU and a largest step of 4 ps, about 55 steps a cycle, bring it to about 30 s. The frequency then reads 0.2% lower than with 1 ps, the same in the search and the loop.
- **Stand-in ring edges mislead the duty figures.** A bench with a 0.5 V ring stand-in of 15 ps edges gave duties near 10% at the lane inputs, while the real ring, which swings 0 to 0.51 V with slower edges, gives 47.7% at mid code. The duty corrector's bench now drives it from the ring itself.
- **Pump enabled before the detector was reset.** Powered up from zero, the detector woke with DN asserted, and with the pump enabled from the start vctrl fell from 0.344 V to 0.20 V before the first divider edge, so the tt loop did not lock in 500 ns. The pump is now enabled 1 ns after the first reference and divider edges, which reset the detector, and the loop's first pumped comparison is the second reference edge.
- **Time step too small at a reference edge.** A 500 ns tt run stopped at 32.9 ns, on a reference edge, with too small a time step on the reference input, whose 50 Ω source and sub-femtofarad load give a time constant far below the step. A 60 ns run of the same deck had passed. The reference input now carries a 100 fF pad, which sets a time constant of 5 ps.
- **Time step too small at a reference edge, with the pad.** With the pad, a 500 ns tt run stopped at 248.9 ns, again on a reference edge, and its repeat at 2 ps could not finish within the bench's 85 minutes. The pad did not remove the stall, so its cause is not the node's time constant alone.
- **Raced loop runs all lost.** The bench then started the loop run at once with largest steps of 4, 3.7 and 3.4 ps and kept the first that completed. In CI the 4 ps run stopped at 248.9 ns as before, and no run completed, so lock_typical gave no value. Reading the stops again: the reported step, 5e-24 s, is ngspice's smallest step (1e-11 of the largest) cut once more by 8, so Newton failed at every step down to it, and the node named differs with the solver (ref under KLU, enb under the sparse solver), so it names the first node of the matrix that failed rather than a cause. In a 5.5 ns ff_cold ring run, none of abstol 1e-10 or 1e-11, vntol 1e-5, reltol 1e-4, itl4 100, xmu 0.45 or a smaller tstep moved the stop at 408 ps, gear moved it to 372 ps, and only chgtol 1e-16, which takes about 1.6 times the steps, passed it. The loop run is now made of segments of 10 reference cycles, each ending in the low half of a reference cycle. A segment prints the voltage of every node of the netlist at its end, and the next starts from them through `.ic`, with the devices' inner nodes solved by the operating point. A segment that stops is run again from its own start at 3.7, 3.4, 2 and 1 ps, so a stop costs one segment. A 60 ns tt run in three segments gave the same phase errors as one run within 0.1 ps, and the same power within 2 ppm.
- **Segment end written to six digits.** The end time of each run went into the deck as `{stop:.6g}`, so a segment whose length rounded down ran up to 0.05 fs short of the bench's end time and was judged to have stopped short; the tt run of the segmented bench failed this way after its last segment had run to 500 ns. The deck now carries twelve digits, and the power window is taken back from the joined run's last point, which sums the segments' lengths within rounding of 500 ns.
- **Every start stops at ff_cold.** In the segmented ff_cold run every 40 ns segment stopped with too small a time step 9 to 216 ps after its start at 4, 3.7 and 3.4 ps and completed at 2 ps, as the power-up runs do a few hundred picoseconds after en. The stops come with the start, not with the loop, but a segment can't change its largest step once started in this bench; the run at 2 ps takes about 9 minutes for 40 ns and does not fit in the bench's 85 minutes.
- **The whole transistor loop too long for CI.** The 500 ns run of the whole PLL took 52 to 73 CPU minutes a corner. The loop is now judged in the two runs that the specification allows: a settling run around the transistor detector, bias, pump, amplifier and filter with a fitted phase integrator for the ring and divider, and ten pumped reference cycles of the whole transistor PLL.
- **Settling run at large steps.** A 20 or 50 ps largest step with a 100 ps supply ramp stopped during power-up, so the settling run ramps its supplies over 1 ns. At ff_cold fixed steps of 10 and 20 ps stopped during pumping, so the integrator bounds the step to 4 ps near each divider edge. At ss_hot a run without chgtol stopped 240 ps after a reference edge, so the settling run sets chgtol 1e-16 at every corner.
- **Sampled reference crossings.** At a 20 ps step the reference crossings read from the sampled node were off by up to 0.9 ps. Reference edges are now the source's edges plus the pad's delay (4.74 ps at tt), and divider edges come from the integrator's phase.
- **Slow tail of the settling run.** At tt the settling run undershoots to -8.3 ps and creeps back with a time constant near 400 ns. A 500 ns run still moved 0.39 ps in ten cycles, so the settling run lasted 1200 ns. It was later cut to 800 ns, because the settling runs of run Q, read to 800 ns, drift by at most 0.028 ps over their last 20 cycles at every corner and both N. The model first seemed not to show the tail, but that came from its pump figures: measured at ±300 ps offsets they put DN above UP, so the model settled with the feedback 1.1 ps late where the transistor loop settles 1.36 ps early. With the pump measured at ±50 ps, the offset the settling run starts from, the model shows the same tail, and its agreement at tt went from 26% to 16.6%. At ss_hot it stays at 24.8%, because the transistor loop is 11 to 14 ps behind the model at cycle 10, which fits the clamp amplifier's start.
- **Check run stopped at ss_hot in CI.** In run G the whole-PLL check run at ss_hot stopped with too small a time step 51 ns into its run, at a largest step of 4 ps without chgtol. The loop bench now sets chgtol 1e-16 at ss_hot as at ff_cold, and run H completed there.
- **Chop deck stopped at ss_hot, then at tt and ff_cold.** Once the chop deck ran at the corner's own values, its ss_hot run stopped with too small a time step on clk7 at 6.03 ns. With chgtol 1e-16 set at every corner it passed at ss_hot, but in the next `.ci/run` it stopped at tt (clk7, 478 ns) and at ff_cold (10 ns). The cause was the deck's unloaded clocks: clk6 and clk7 drove only the detector, where each clock of the PLL drives four lane inputs. Each now drives its four lane loads, and the deck passes at every corner without chgtol (4 of 4 at tt, ss_hot and ff_cold by hand, and in run J of `.ci/run`).
- **Benches over their time limits in CI.** In run G, with every bench sharing the 8 cores, the model bench did not finish within 30 minutes at any corner and the tuning bench did not finish within 60 minutes at ff_cold, where every chunk of bands stopped at a 4 ps step and ran again with chgtol. Raising the limits only moved the failure, since the spec and faults checks then took 105 minutes. Each bench was then cut to what its rows read (tuning, phases, model and loop sections below).
- **Check run at ff_cold without chgtol.** A 3 ps step without chgtol ran the oscillator decks of the whole PLL at ff_cold in half the iterations, but the closed-loop check run stopped at 4.0 ns, and with a slower enable edge at 17.7 ns. Closed-loop runs of the whole PLL at ff_cold keep 4 ps with chgtol 1e-16.
- **Settling window about rising edges only.** Holding the settling run's step at 4 ps near rising divided edges alone read the phase errors within 0.12 ps at ss_hot, but at ff_cold it stopped at 58.9 ns on a falling reference edge, which falls with fb. The window keeps both edges and is 0.03 divided cycles wide.
- **Check run at tt started off lock.** In run K the check run at tt stopped with too small a time step exactly at its end time, without chgtol, and ran again with chgtol 1e-16. The ring then ran about 0.2% faster than in the search runs without chgtol that had set the start voltage, so the phase error fell from 41 ps through zero to -34 ps in ten cycles, vctrl fell, and loop_check_correction failed. Every transistor run of the loop bench at tt now sets chgtol 1e-16, so the search and the check run share the step control.
- **Agreement compared shifted cycles.** model_agreement read 24.8% at ss_hot in run J. The model's list of phase errors began at its second reference edge, because the first edge's window opened before the run and was dropped, while the settling run's list began at its first, so cycle k of the model was set against cycle k + 1. The model's reference also led by the nominal 50 ps less the pad's delay, but the settling run's ring had run from power-up to its first divider edge slightly off 4.5 GHz, with vctrl 3 mV low after the supply ramp at ss_hot, and its first error was 53.4 ps where the model's was 46.8 ps. The model now keeps its first reference edge (its divider has no edge before the run) and its reference leads by the settling run's first error. Recomputed from run J's settling runs, the agreement is 5.3% at tt, 16.6% at ss_hot and 7.1% at ff_cold.
- **Model faster than the settling run at ss_hot.** model_agreement read 17.09% at ss_hot, 20.89% with 0.30 fF of wire load and 20.56% at N = 14, and the settling run fell more slowly than the model over its first 30 cycles (40.4 against 31.5 ps at cycle 10 with 0.30 fF). The settling run's own waveforms showed two causes. First, the pump delivered about 11% less charge per cycle than the currents the model was given, which the bench measured into a held vctrl. Each pulse steps vctrl by 2 to 4 mV on C2 (1.7 pF at ss_hot), the nodes of the current sources follow that step while they are switched to vctrl, and they take its charge to the dummy when they are switched back. Into the filter cell UP and DN read 69.24 and 68.58 µA at ss_hot with 0.30 fF, against 77.80 and 77.05 µA held, and the settling run's charge per cycle against its own UP and DN widths fits 69.1 µA. With C2 raised to 20 pF they read 75.80 and 75.11 µA. Second, powering up from zero charges the pump's inner nodes from vctrl, so vctrl stood 3.0 mV low (C1 0.07 mV) at the first divider edge, which slows the ring by 0.1%, while the model started at the searched voltage. The bench now measures the pump into the filter, and the model starts from the settling run's filter voltages at its first divider edge. The agreement is then 3.69% and 7.01% at ss_hot with 0.15 and 0.30 fF, 8.53% at N = 14 (ss_hot), 10.46% at tt and 6.77% at ff_cold. The held currents were 10% high at tt as well, and the 5.5% of run L came partly from that error offsetting the slow tail, which the model still places 1 to 2 ps low.
- **Check run stopped at the ring's enable with 0.30 fF.** After the duty corrector was scaled, the check run at tt with 0.30 fF of wire load (run W3) stopped with too small a time step 1 ps after osc_en rose, with singular-matrix warnings at the internal drain node of path 0's code-0 varactor, at 4 ps with chgtol 1e-16, where the bench had no further fallback. The same deck passed at 3 ps, at 2 ps, with chgtol 1e-17, without chgtol, with the sparse solver and with gear, and failed with gmin 1e-10 or looser pivot tolerances, so the stop is a matter of the step sequence rather than of the circuit's behaviour. A run that stops now goes down a ladder of fallbacks, 4 ps and then 3 ps with chgtol 1e-16; an oscillator deck at 3 ps ran within 0.003% of its frequency at 4 ps.
- **Check run off lock at ff_cold with 0.30 fF.** In run W3 the search at ff_cold ran the oscillator decks at 3 ps without chgtol and the check run at 4 ps with chgtol 1e-16, and the check run's ring ran about 0.07% faster than the fit, so its phase error crossed zero in the seventh cycle and vctrl fell by 0.2 mV against a positive first error (loop_check_correction 0). Every transistor run of the loop bench now takes 4 ps with chgtol 1e-16 at every corner. The start voltage at ff_cold with 0.30 fF moved from 0.34828 to 0.34660 V, vctrl rose by 0.67 mV over the check run, and the bench took 20.4 CPU minutes there against 17.6.

- **Disabled pump's sources floating.** At fast devices, 110 °C and 0.665 V the check run's ring ran 0.055% below 4.5 GHz before the pump's enable, against 0.0023% at ss_hot. With `en` low the pump turned its current sources and the clamp amplifier off at their gates, so the source drains and the dummy node floated, and their leakage through the off output switches pulled vctrl down by 2 mV in the 3 ns before the enable. The sources, the clamp amplifier and the balance branch now stay on whenever the bias is on. While `en` is low, pass gates cut the detector off the four switch gates and park devices hold them at the detector's idle levels, so both sources run into the dummy node, which the clamp holds at vctrl. With no hold on vctrl the check run then started 0.0025% from 4.5 GHz at tt, 0.0089% at ss_hot and 0.0127% at ff_cold. The crossing at ff and 110 °C has not been run again.
- **Ideal hold on vctrl hid the floating sources.** The first answer to the note above held vctrl in the check run through an ideal source and switch until half a nanosecond after the pump's enable, on the grounds that the preset gate holds vctrl in the chip. The controller drops preset on the same clock edge that raises cp_en, so nothing holds vctrl on the chip after that edge, and the hold hid both the leakage and any charge that the enable moved. The check run now starts from `.ic` on vctrl, the filter's zero node, the dummy node and vctrl_avg with the preset off, and no source stands on any node of the IP besides the supplies, the reference and the controller's outputs.
- **Check run off its start at ss_hot.** Without the hold, the check run's ring read 0.0234% above 4.5 GHz before the pump's enable at ss_hot in run T, against 0.02%. The search's oscillator runs held the divider in reset, while the check run releases it at 2 ns, as the controller's search does. Decks of run T's loop bench at ss_hot, band 4 and 0.31354 V, rerun in a work folder, read the ring 0.0058% above 4.5 GHz with the divider held and the supplies ramped over 100 ps, as the search ran it, and 0.0218% with the divider released and the supplies up, as the confirming run runs it. A loop bench with the search's supplies up but the divider still held read 0.0210%, so the divider's running load, not the supply start, moved the ring. The oscillator runs now start with the supplies up and release the divider at 2 ns, as the check run does, and the check run at ss_hot then read -0.0016%, taken from its waveforms because that run of the bench stopped in its settling run (see the next note; work runs of `signoff sim`, commits e3e7280 and 5b91a5a).
- **Settling run's repeated time points.** In that work run the settling run at ss_hot took steps of about 1e-17 s near 299 ns, which ngspice printed with ten digits as the same row three times, and the wrdata reader stopped the bench because time did not increase. The loop bench's decks now print twelve digits, and the reader drops a row that repeats the row before it in every column, while a time repeated with other values still fails.
- **Model agreement at slow devices and -40 °C.** With the loop bench at N = 14 and N = 18 at the crossings of the specification's ranges, model_agreement read 23.85% at ss devices, -40 °C and 0.665 V, where the model settled 3.2 ps below the settling run (-3.6 against -0.4 ps). The pump's UP and DN currents came from two offsets, ±50 ps, which cannot tell a difference of the currents from charge that every comparison adds besides them (switch charge and the detector's own offset), and the two place the lock point differently. A third segment with the edges aligned now gives that charge (-0.52 fC at that crossing), and the model takes it as a steady current while the pump is enabled. On the same settling runs the agreement went from 23.6 to 9.4% there, from 7.5 to 5.3% (N = 18) and from 10.5 to 5.8% (N = 14) at ss_hot, and from 3.1 to 6.4% at ff devices, 110 °C and 0.665 V.
- **Loop bench's step control held at a third of its largest step.** In run U the loop bench took 37.7, 32.6 and 58.6 CPU minutes at tt, ss_hot and ff_cold, and CI on two cores ran 2 h 49 min. Its transistor runs took a 4 ps largest step with chgtol 1e-16, which held the step near 1.3 ps and rejected about a third of the time points: an oscillator deck of run U at tt took 16,040 Newton iterations, 3,047 accepted and 1,350 rejected time points in 3.9 ns. At 2 ps with ngspice's own chgtol it took 8,083 iterations and no rejected points, and read the ring within 0.0003% of the 4 ps run at tt; against a 1 ps run with chgtol 1e-16 it read 0.028 to 0.034% slow at the three corners, where the 4 ps run read 0.005 to 0.072% slow. Every transistor run of the bench now takes 2 ps, so the search, the fit and the check run still share one step control; the bench then took 19.1, 20.3 and 20.8 CPU minutes (signoff sim with the loop bench of commit 0660ce4, ff_cold alone on four cores, tt and ss_hot together on six), with the check run 0.0032, 0.0000 and 0.0096% from 4.5 GHz.
- **One ngspice a core did not lower the CPU minutes.** On two cores signoff runs two benches at once, each with two or four ngspice, and the pump bench at tt had read 184 s in run U against 119 s alone, which pointed at time-slicing. With the command benches' runs held to one a core through lock files (commit 1146eb0; signoff runs the ringstart and chop decks itself, outside them), the two-core run V read the tuning bench at 5.5, 4.1 and 14.5 CPU minutes and the model bench at 8.9, 7.1 and 9.2, against 4.3, 3.2 and 11.9 and 7.4, 7.3 and 9.8 in run U, and the pump bench at tt alone on two other cores read 178 s. The same Python loop run on six cores at once took 1.94 to 3.79 s of CPU, and 2.47 s alone, so a core's speed on this machine moves by about ±30% from minute to minute and from core to core, and the 184 against 119 s was that spread, not the slicing. The lock files are kept, because they keep a bench's runs from sharing a core, but they cut no CPU; run V was stopped in its phases bench once the loop bench's step was found.

## Tuning bench

- **Control steps inside the measurement window.** Each band and vctrl step began 20 ps before the next window's start, so it fell in the last 20 ps of the window being read, and in the shorter windows spread the periods by up to 1.1%. The step now follows the start and falls in the settling time.
- **Band frequency depends on how the band is entered.** A band reached from above read up to 0.3% apart from the same band reached from below, and a sweep that alternated direction bent the gain of bands 31 and 32 (least gain 0.369 per volt at tt). A carry that turns several bits off (31 to 32, 47 to 48) settles with a tail of about 80 ps. Every band is now entered from the band below it, and the settling time grows by 60 ps for each bit turned off past the first.
- **Time step too small at ff_cold.** At 4 ps with chgtol 1e-15 a tuning run stopped 9 ps after a band step, and at the default chgtol run G's runs stopped after vctrl steps. A 0.15 fF load on the band and vctrl nodes did not move the stop. A 2.5 ps step with chgtol 1e-15 passes both and costs about 20% more iterations than 4 ps, while chgtol 1e-16 at 4 ps took 2.4 times the iterations, so ff_cold started on the 2.5 ps rung. It now starts at 2 ps with ngspice's own chgtol, which ran the whole bench at ff_cold (commit 9af22ab, signoff sim, 10.7 CPU minutes) and took 80% of the Newton iterations of the 2.5 ps rung on one band chunk of run U, with no rejected time points, reading its ring within 0.03% of it.
- **Coarse settling at ss_hot.** With 0.3 ns after the jump from band 64 to band 127, band 127's periods spread by 0.56% and the bench failed. It is now 0.8 ns.
- **Plates read while recovering.** A plate that has just been turned off keeps the charge of its on level, so it swings down to about -0.3 V, clamped by the switch's junction, for 2 to 3 ns, and reaches mid-supply only after several hold time constants (1.1 to 4.9 ns over the corners). The tuning bench changes band 150 ps before a window, so its node rows read these plates at -0.29 V. A band change is a search step, so the bench now leaves a plate out of a window within five hold time constants of its turn-off and reports the recovery apart, as plate_recovery_low_v (-0.30 V) and plate_recovery_ns (2.1 to 3.1 ns below -0.05 V).
- **Off plates started below their running level.** The tuning bench started each off plate at its phase's start level, which for the phases that start low is about 0.1 V under the level that the running ring gives it, and with hold time constants of up to 4.9 ns the first window at band 0 still read -0.006 V at ss_hot. The plates and the holds' midpoints now start at their running levels, within 10 mV of the level after 25 ns.

## Phases bench

- **dcc_spacing_mixed at ss_hot from the detector's start.** The row read 0.705 ps at ss_hot in run G. The eight averaging RCs of the detector (50 kΩ, 500 fF) started at the stopped ring's levels, 0 V on paths 0 to 3 and vdd on paths 4 to 7, and about 10 µA through each resistor lifted the low level of clk4 to clk7, which then rose 0.65 ps early. Every deck that starts from en now sets the RCs to half the supply through `.ic`, and the row reads 0.05 to 0.09 ps.
- **Stepped codes held two periods read duty high.** Holding each code for two periods read up to 0.5% above runs at fixed codes at tt, while the ring's period wandered by 2 ps over the run. One period a code, with even paths stepping up and odd paths down, keeps the ring's period steady.
- **Fixed-code runs at a 4 ps largest step.** The spacing read 0.3 ps high at tt, so fixed-code runs keep a 2 ps largest step.
- **Stepped table at ss_hot.** A code read in the first period after a change of a top bit or of three or more bits (16 after 15, 31 after 16, 24 after 18) read 0.7 to 3% low at ss_hot, so the replayed trim there used some wrong levels. Such a code is now held two periods and read in the second, and at seed 1 and 4.5 GHz it reads within 0.18% of fixed-code runs. At tt stepped readings lie 0.1 to 0.4% above fixed-code runs with or without the hold, an offset of the stepped method itself.
- **Trip run at ss and -40 °C.** The detector's trip run stopped with too small a time step at 425 ns with a 200 ps step and at 615 ns with 50 ps, where the comparator chain switched in 4 to 20 ps (the node named, isnk_cp, does not switch). The run now steps down to 10 ps, which gives the same trip levels as 20 ps.
- **Band search with a slower slowest band.** With the V-to-I's own ring reference band 80 ran at 1.85 to 1.92 GHz at ss_hot, only two edges fell in the window, and the bench failed. The two bands that only seed the search now need two edges.
- **Held codes read low after the corrector's resize.** The corrector's decoupling on the top code bit grew to 960 fF, and through the stepped run's 100 Ω code drive it settled with a time constant of about 140 ps at ss_hot. A held code 16 then read 1.3% below its fixed-code run, the trim replay kept code 17 on one path, and duty_trimmed read 2.07%. The stepped run now drives the codes through 15 Ω, which keeps the time constant near 20 ps as before.
- **Stepped runs at ff_cold stopped at their first step.** At ff_cold the largest step that the edge rule gives (3.1 to 3.4 ps) stopped 13 of 16 stepped runs, every search run and 6 of 8 trip runs with too small a time step, about three quarters of the way through, and each was run again at half the step, which cost about 5 CPU minutes. The three stepped runs that finished at the first step read duty up to 0.5% from the same runs at half the step, and one of them set duty_trimmed (0.455%, against 0.437% at half the step). At ff_cold the search and stepped runs now start at half the step, and the trip runs keep the ladder, since they stop early and cheaply.
- **Falling trim steps from the stepped table's time step.** On seeds 203 and 207 at tt two samples read -0.13% from code 17 to 18 and from 18 to 19, where the step from 18 to 19 changes the lowest bit alone. Fixed-code runs of the same samples step by about 0.33% a code. The stepped runs took a largest step of 0.8 of the clock edge, up to 4 ps, and at that step one period's duty wandered by up to 0.2% with a beat of five periods between the time steps and the clock, so the stepped reading was at fault, not the corrector. The stepped runs now take the fixed runs' 2 ps step, which reads within 0.02% from period to period for 1.7 times the stepped runs' CPU, and the least step is a row of the bench (make trim-seeds for seeds 203 and 207).
