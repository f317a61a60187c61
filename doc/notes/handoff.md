# Hand-off to lock

## 1 Design

The logic closes the loop in two steps after the last trim window. On the reference edge that ends the window at vtrim_hi (e0 below), it moves vset to vmid and spends seven cycles on the trim-code thresholds. On e7 it loads the code, moves the source to vctrl and enters ACQUIRE. hold, pre and div_rst are registered from the state, so they fall together one cycle later, on e8. The filter has been precharged to vmid by the pll_cal buffer since power-up, so when hold falls vset has followed vctrl at the precharge level for one cycle, after seven cycles on vmid. The pins around the hand-off are listed in the following table (sequencer RTL, states TRIM, TRIM_CODE and ACQUIRE).

| Reference edge | s2 s1 s0 | Source on vset | Trim code | hold, pre, div_rst |
|---|---|---|---|---|
| before e0 | 101 | vtrim_hi | 3, the reset value | high |
| e0 | 010 | vmid | 3 | high |
| e7 | 000 | vctrl, at the precharge level | the calibrated code | high |
| e8 | 000 | vctrl | the calibrated code | low |

The loop bench starts its closed run near the lock point with a 1 ns phase step (loop bring-up notes). The hand-off bench instead starts where the logic leaves the loop, so acquisition from vmid, the first divider edges after the counters leave reset and the regulator's response to the source steps are all simulated on transistors. Both cases run at N = 16, where A = 0, so the swallow count is held at zero and its start from reset is not exercised.

## 2 Bench

benches/handoff.py runs one case a corner, each in its own run folder build/runs/handoff-CASE. A case first characterises its corner with benches/lib/characterise.py (no noise runs) in the folder char, and `pllmodel calibrate` gives the band and code that the Verilated logic picks in the model. The characterisations run one after the other with two ngspice workers each, and the whole-PLL runs of both cases then run side by side, one ngspice process each.

The deck instantiates pll_top unchanged, with 0.5 pF on clk_out and 10 fF on mon8. The reference is a 50 MHz pulse with 100 ps edges through 100 ohm, first rising at 10 ns. Every control pin is driven through 1 kohm, and each pin that the logic moves steps 200 ps after its reference edge with a 50 ps edge. e0 is the ninth reference edge (170 ns), so the ring starts and the regulator settles on vtrim_hi for eight cycles first. hold falls on e8 at 330 ns, and every time below is counted from that edge. N is 16 (M = 4, A = 0).

The operating point is taken with the pins in their state before e0, so rst, hold and pre are high, the pump is idle, the precharge buffer holds the filter and the dividers hold their start state. Both bias cores and pll_div8 are held by .ic for the operating point only, it starts from gmin stepping, and it carries no node shunt (power-up notes, section 3, and section 11 below). No current pulse starts the ring, and gmin is left at its default. The ring starts by itself from the operating point. The time step is at most 1/(50 x 816 MHz).

The model runs the same start with `pllmodel handoff`. Both filter nodes are preset to a given vctrl, the regulator starts settled on the given source, and hold and div_rst fall on the first reference edge, with the PFD held for a further 225 ps (the logic's pin delay to the middle of the pin edge). A first run from the end of the characterised precharge, with the first divider edge 1 ns after hold falls, sets the stop time of the transistor run to the model's lock point plus 25 reference cycles, cut at 6 us after hold falls. The run that is compared starts from the transistor's vctrl at hold falling and from its first divider edge after hold falls (`--first-divider`), with vctrl as the source, since the logic has selected vctrl one cycle before.

The phase error is t_div - t_ref at each reference edge after hold falls (`pllmeas phase`, rising edges at vdd/2, an edge without a divider edge within half a period left out). The lock point is the first reference edge from which the error stays within 100 ps for 20 consecutive reference cycles, and a missing cycle breaks the run. A series that never does so fails the bench, as does a missing or garbled series. The lock difference is (t_model - t_transistor) / t_transistor. The lock point is tested in benches/lib/test_handoff.py, and the model command in model/tests/test_handoff.cpp.

## 3 Runs

The tt case was run by `make handoff` on commit 8bd2208, which extracts pll_vco with `signoff extract signoff/pll_vco.toml pll_vco` and then runs `benches/handoff.py --extracted build/extracted/pll_vco.spice --shunt slow_cold`. In that commit the stop time came from the model's own divider release, which puts the first divider edge N VCO cycles after hold falls. The counters give it within a prescaler cycle instead (section 5.2), and from that start the model locked about 0.5 us later at slow_cold (4.36 against 3.88 us), so the slow_cold run of that command would have ended before the 20 held cycles. It was stopped at 1.6 us, and slow_cold was run again by `benches/handoff.py --cases slow_cold --extracted build/extracted/pll_vco.spice --shunt slow_cold --kept-char` on commit 996b4e8, with the stop time at 4.86 us after hold falls. That run took the characterisation that the first command had made in the same folder, through an option that has since been removed, so every case now characterises its own corner in its own run. Section 6 gives a complete slow_cold run of a later commit.

The figures of section 4 were then read from both run folders by `benches/handoff.py --report` on commit 431c4c0, which runs no ngspice, calibrates again from each folder's char.txt, repeats both model runs with the hand-off timing of section 5.2, and reads the regulator figures and cycle slips from the saved waveform. The deck that commit writes differs from the two runs only in its stop time.

pll_vco is simulated from its extracted layout (build/extracted/pll_vco.spice), and every other cell from its schematic with the wire loads of pll_top. The cases are listed in the following table.

| Case | MOS and diodes | R, C, HBT | vdd (V) | vaux (V) | Temperature (C) | Run folder |
|---|---|---|---|---|---|---|
| slow_cold | ss | wcs | 1.14 | 2.375 | -40 | build/runs/handoff-slow_cold |
| tt | tt | typ | 1.20 | 2.500 | 27 | build/runs/handoff-tt |

The slow_cold header is the crossing header of benches/crossings.py. The phase errors quoted at given times in section 4 are read from each folder's phase_error.txt (transistors) and model_phase_error.txt (model), and the final vctrl from its saved waveform. Both runs shared the 8 cores with other work at a load of about 18.

## 4 Results

The figures of both cases are listed in the following table. Lock times are counted from the reference edge on which hold falls. Every transistor figure comes from the schematic cells with the extracted pll_vco, and the model figures from `pllmodel handoff` on the case's own characterisation.

| Figure | slow_cold | tt |
|---|---|---|
| band, code | 6, 4 | 5, 3 |
| vtrim_hi, vmid from the characterisation (V) | 0.6085, 0.5679 | 0.6571, 0.5975 |
| vctrl at hold falling (V) | 0.5682 | 0.5994 |
| vset at hold falling (V) | 0.5687 | 0.6000 |
| first divider edge after hold falls (ns) | 3.39 | 0.93 |
| lowest vctrl after hold falls (V), at (us) | 0.4922, 0.041 | 0.4910, 0.040 |
| vring - vset before e0 (V) | 0.4201 | 0.3981 |
| largest move of vring - vset in 2 ns windows after e0 (mV) | 6.5 | 16.1 |
| the same after hold falls (mV) | 17.5 | 15.3 |
| highest gate voltage after hold falls (V) | 1.868 | 1.768 |
| largest move of vset, and of vring against it, between 2 ns windows in the first 100 ns (mV) | 15.2, 5.0 | 15.4, 4.9 |
| cycle slips, transistor and model | 1, 1 | 1, 1 |
| transistor lock (us) | not reached in the run (section 5.3) | 2.100 |
| model lock (us) | 4.660 | 1.880 |
| model against transistor | none | -10.5% |
| cycles within 100 ps at the end of the run | 14 | 87 |
| model's cold start to the lock flag (us) | 13.98 | 13.78 |
| CPU minutes, characterisation and whole-PLL run | 12.4, 51.1 | 10.1, 44.6 |

At tt the counters' first edge comes 0.93 ns after hold falls, so the PFD sees the divider almost a period ahead of the next reference edge and pumps down for about 19 ns. vctrl falls by 108 mV through R within 40 ns and the ring slows, the divider falls behind by up to 9.5 ns and slips one cycle at 80 ns, and the error then decays with the filter zero's slow tail: -2.1 ns at 0.22 us, -0.67 ns at 0.62 us and -0.12 ns at 2.02 us. The model follows the same path (one slip, -1.7 ns, -0.46 ns and -0.08 ns at the same times), but its tail is about 30% smaller over the whole decay, so it reaches 100 ps 0.22 us earlier. vctrl ends at 0.5830 V against the model's lock point of 0.5849 V.

At slow_cold the first divider edge comes 3.39 ns after hold falls, and the start is the same: a down pulse of about 17 ns, vctrl 76 mV low at 41 ns, one slip, and then an overshoot to +4.35 ns at 0.32 us. The error decays from +2.4 ns at 1.02 us to +0.96 ns at 2.02 us and +0.16 ns at 4.02 us. The model's series lies within 30 ps of the transistors' at every one of these times (+2.43, +0.97 and +0.17 ns), with one slip as well. The transistor error first came within 100 ps at 4.58 us and stayed there for the last 14 cycles of the run, falling to 80 ps, so the 20 held cycles were not reached before the run ended at 4.86 us (section 5.3). vctrl ends at 0.5849 V against the model's lock point of 0.5866 V.

The regulator follows vset at tt. After the 59 mV step from vtrim_hi to vmid, vring - vset moves by at most 16 mV and settles within about 30 ns, and during acquisition it stays within 15 mV of its settled value. At slow_cold vring - vset moves by at most 6.5 mV after the same step and by 17.5 mV during acquisition, and the gate reaches 1.87 V against vaux = 2.375 V. Between successive 2 ns windows in the first 100 ns after hold falls, vset moves by up to 15.2 mV at slow_cold and 15.4 mV at tt, and vring moves against it by at most 5.0 and 4.9 mV. The slew of the error amplifier that the design review reports for a 10 ns code-7 pulse did not break acquisition here, at code 4, and the model with its first-order regulator tracks the transistor error to within 30 ps.

## 5 Failures

### 5.1 Operating point at slow_cold

At ss, -40 C, 1.14 V the operating point of the whole PLL has no solution in ngspice without node shunts. Dynamic and true gmin stepping, source stepping and the pseudo-transient operating point all fail, the last with 'timestep too small', and the node voltages end as NaN. The changes below were each tried on the deck with band 5 and code 3, one at a time. Those marked diagnostic are not allowed in the bench and were run only to find the cause.

| Change | Result |
|---|---|
| gmin 1e-15 | fails |
| noopiter, alone or with gmin 1e-15 | gmin and source stepping fail, and the pseudo-transient was stopped after about 2 CPU minutes |
| KLU solver | fails, singular matrix reported at xdut.xea.tmr and xdut.xcal.vclamp |
| pd held high through the operating point | fails |
| every bank bit set (band 7), so no bank plate floats | fails |
| .ic or .nodeset of clk_loc at 0 V (diagnostic) | fails |
| .nodeset of every node from the shunted solution | fails |
| pll_bias and pll_top without the ib_ugb output (diagnostic copies) | fails |
| supply-ramped pseudo-transient operating point (`optran 0 0 0 10n 20u 2u`) | stopped after 4 CPU minutes, since it simulates the ring's start |
| 1 Tohm on every node (`rshunt=1e12`) | converges by source stepping in a few CPU seconds |

The blocks were then added one at a time in operating-point decks at slow_cold. pll_bias, pll_cal with pll_lf, pll_ea, pll_vco (extracted) and pll_outbuf converge together, and so does pll_pfd beside them. Adding pll_cp, idle and on the filter node that the precharge buffer drives, makes the operating point fail. A deck of pll_bias and pll_cp alone, with vctrl driven from a source at the precharge level, converges. The cause therefore lies between the idle pump's dump buffer and the precharged filter node at -40 C, and it was not traced further. The characterisation's decks carry the same shunts at every corner, and so do the supply bench's decks (crossing notes, section 5).

The slow_cold case is therefore run with `--shunt slow_cold`, which adds `.options rshunt=1e12` to its deck and nothing else. This is the one way in which that run departs from a start from the reset alone. The shunts draw at most about 1.3 pA a node. The tt case runs without them.

At tt the operating point of the deck with band 5 and code 3 now fails every gmin and source step as well, and ngspice falls back to the transient operating point. The cause is the TSPC prescaler, whose output nodes are held by leakage alone while clk_loc rests low in the operating point, and not pll_cal's tap ladder, which ngspice names only because the diverged iterate stops there (bias and calibration notes, section 9). At slow_cold the prescaler does not explain the failure, and the smallest deck that fails there is pll_bias with the idle pump, without pll_cal (same notes, section 9.3).

### 5.2 The first divider edge and the model's hand-off edge

pll_count leaves reset on the first pout edge after rst falls, so its first output edge comes within a prescaler cycle (0.93 ns at tt), not N VCO cycles after hold falls. The reference edge on which hold falls reaches the PFD before hold does, since the pin moves 200 ps after that edge, and is missed. The divider edge is therefore the first event that the PFD sees, and the loop starts with a down pulse of nearly a whole reference period (section 4).

The first model command released hold exactly on the reference edge. Its PFD shift then delayed that reference edge past the release, so the model counted it against the early divider edge, gave a pulse of under 1 ns, and started without the long down pulse. It reached lock at tt in 2.92 us, 39% later than the transistors, and had no cycle slip. `pllmodel handoff --hold-delay` now keeps the PFD held for the logic's pin delay (225 ps to the middle of the pin edge), which misses that edge as the circuit does, and the model's slip, its first errors (+2.8 and +7.0 ns against +2.0 and +5.9 ns) and its lock time then follow the transistors. The stop time of the first command was taken from the model's own release as well (3.88 us at slow_cold), and that is why slow_cold was run again (section 3).

### 5.3 slow_cold stopped before the held cycles

The slow_cold run of commit 996b4e8 took its stop time from the model before the hand-off edge was corrected (4.36 us to lock, plus 25 cycles), while the corrected model locks at 4.66 us from the transistor's start. The transistor error entered 100 ps at 4.58 us and held for the 14 cycles that remained, so the bench printed no lock time for slow_cold and exited non-zero. If the error stays inside for 6 more cycles, as its steady fall from 102 to 80 ps over the last 16 cycles suggests, the lock point is 4.58 us, 1.7% before the model's, but the run does not show it. The bench now sets the stop time from the corrected model (4.74 us plus 25 cycles at slow_cold) and cuts it at 6 us. The slow_cold case was not run again with that stop time. At the measured rate (51.1 CPU minutes for 5.19 us) it would take about 55 CPU minutes.

## 6 slow_cold on the real bias

slow_cold was run again, whole, by `benches/handoff.py --cases slow_cold --extracted build/extracted/pll_vco.spice --shunt slow_cold` on commit 59bd136, which holds pll_bias without its unused output and the decks without bias seeds (loop bring-up notes, section 9), and the model of that commit without the wide pump gain (agreement notes). Its figures were read by `benches/handoff.py --report --cases slow_cold` on the next commit, because the run's report step stopped on a renamed pllmeas helper after the simulation had ended. The run characterised its own corner, and its operating point needed the 1 Tohm node shunts as before (section 5). pll_vco is extracted and every other cell schematic. The figures are given in the following table.

| Figure | slow_cold |
|---|---|
| band, code | 6, 4 |
| vctrl, vset at hold falling (V) | 0.5682, 0.5682 |
| first divider edge after hold falls (ns) | 2.00 |
| cycle slips, transistor and model | 1, 1 |
| lowest vctrl after hold falls (V), at (us) | 0.4878, 0.041 |
| largest move of vring against vset in the first 100 ns (mV) | 5.4 |
| transistor lock (us) | 4.580 |
| model lock (us) | 4.680 |
| model against transistor | +2.2% |
| cycles held within 100 ps at the end of the run | 33 |

The transistors lock 4.58 us after hold falls, 0.10 us before the model. The regulator did not break acquisition at code 4, with vring moving at most 5.4 mV against vset.

## 7 slow_cold after the regulator, pump bias and buffer repairs

slow_cold was run again, whole, by `benches/handoff.py --cases slow_cold --extracted build/extracted/pll_vco.spice --shunt slow_cold` on commit 3f77b1a, after `signoff extract signoff/pll_vco.toml pll_vco` in a clean clone of that commit (run folder build/runs/handoff-slow_cold). That commit holds pll_ea with its second stage at twice the tail current, the pump bias that follows the ring's gain over temperature, and the output buffer's filtered rail (regulator slew, temperature hold and supply notes). The case characterised its own corner, and its operating point needed the 1 Tohm node shunts as before (section 5). pll_vco is extracted and every other cell schematic. The model ran beside it with `pllmodel handoff` on the case's own characterisation, as in section 2. The figures are given in the following table beside those of section 6.

| Figure | slow_cold, section 6 | slow_cold, now |
|---|---:|---:|
| band, code | 6, 4 | 6, 3 |
| vctrl, vset at hold falling (V) | 0.5682, 0.5682 | 0.5681, 0.5685 |
| first divider edge after hold falls (ns) | 2.00 | 5.24 |
| cycle slips, transistor and model | 1, 1 | 1, 1 |
| lowest vctrl after hold falls (V), at (us) | 0.4878, 0.041 | 0.5085, 0.041 |
| highest gate voltage after hold falls (V) | | 1.866 |
| largest move of vset between 2 ns windows in the first 100 ns (mV) | | 9.3 |
| largest move of vring against vset in the first 100 ns (mV) | 5.4 | 3.7 |
| transistor lock (us) | 4.580 | 4.640 |
| model lock (us) | 4.680 | 4.740 |
| model against transistor | +2.2% | +2.2% |
| cycles held within 100 ps at the end of the run | 33 | 34 |
| CPU minutes, characterisation and whole-PLL run | | 9.2, 107.4 |

The transistors lock 4.64 us after hold falls and the model 0.10 us later, the same difference as before the repairs. The trim now picks code 3 where it picked code 4, because the pump's unit current follows the ring's gain. vring moved at most 3.7 mV against vset during acquisition, against 5.4 mV before. The first edges after hold falls still make one cycle slip on transistors and in the model, which drops vctrl to 0.5085 V 41 ns after hold falls. The run shared the 8 cores with three to five other simulators.

## 8 Release paired with the reference

### 8.1 Cause

hold, pre and rst fell on the same reference edge, about 200 ps after it. pll_count leaves reset on the first pout edge after rst falls and gives div on that edge, so its first div edge comes up to one prescaler cycle after the release (0.93 to 5.24 ns in the runs above), while the reference edge on which the pins moved had already passed. The released PFD therefore saw the divider first and pumped down until the next reference edge, 15 to 19 ns later. That pulse dropped vctrl by 60 to 135 mV, the ring slowed, and one cycle slipped at every closure of the loop (design review, H1). The model's cold start had started its divider N VCO cycles after the release, so lock_time and the logic bench never saw the slip.

### 8.2 Fix

The divider's first edge cannot be placed near a reference edge without resetting the free-running prescaler, so the release pairs the edges instead. pll_sequencer now lowers hold on the reference's falling edge after the rising edge on which div_rst falls. The first div edge, at most one prescaler cycle after the release (five ring cycles, 7.7 ns at 650 MHz, 8.3 ns at 600 MHz), reaches a PFD that is still held. The PFD's first pair is then the next reference edge and the divider edge one count after that first one, which lags it by the first edge's delay, so the loop starts with an up pulse of at most about one prescaler cycle and no slip. hold still rises with div_rst on a rising edge, so opening the loop is unchanged. The logic bench checks the release (logic notes, section 4), and the flow bench on the changed logic (`signoff sim signoff/pll.toml flow -j 1` on commit 7a30862) gave setup_slack 1.171 ns, hold_slack 0.0994 ns and 0 route violations, all met.

The model now keeps the prescaler running while rst holds the count at c = 1 (by 5 when A > 0 and by 4 otherwise) and gives the first divider edge on its next pout edge, and it moves hold alone on the falling edge, so every model command releases the divider as the circuit does. `pllmodel handoff --hold-delay` accepts up to a whole period, and handoff.py passes half a period plus the pin delay.

### 8.3 Runs

The first pair of edges was run on transistors at tt in a short deck of the whole PLL, `benches/handoff.py --cases tt --probe 420 --band 5 --code 3 --shunt tt --extracted build/extracted/pll_vco.spice`, on commit 7a30862 and, for comparison, on commit 53455b3, whose hold fell with rst. pll_vco was extracted and every other cell schematic. Both decks needed the 1 Tohm node shunts, since the operating point at tt also failed without them (singular matrix at pll_cal's ladder node lad21, then ngspice's transient operating point, which was stopped after 22 minutes). rst falls 330.2 ns into the run, the reference edges follow at 350, 370, 390 and 410 ns, and vctrl and the divider edges were as follows.

| Figure | 53455b3, hold with rst | 7a30862, hold half a period later |
|---|---:|---:|
| first div edge (ns) | 334.42 | 334.42 |
| later div edges (ns) | 355.47, 378.46, 401.16 | 353.65, 372.33, 391.05, 410.00 |
| divider against the reference (ns) | +5.47, +8.46, +11.16, growing | +3.65, +2.33, +1.05, 0.00 |
| vctrl at 330 ns and 420 ns (V) | 0.5994, 0.5581 | 0.5994, 0.6013 |
| largest move of vctrl after rst falls (mV) | 41.3 at the end, still falling | 27.4, during the first up pulse |

With hold falling with rst the PFD counted the first div edge against the missed reference edge, pumped down, and the divider fell further behind each cycle towards the slip of section 4. With the new release the first pair lags by 3.65 ns, the lag falls by about 1.3 ns a cycle, and vctrl returns to within 2 mV of its level at the release within three cycles. Its largest move, 27.4 mV through the filter resistor during the first up pulse, is inside the 30 mV that the design review (H1) sets for the first edges. The lag of the first pair is the delay of the first pout edge after rst falls, which depends on the ring's phase at the release and reaches one prescaler cycle, 5 ns at 800 MHz. A release at the end of that range gives a larger first pulse than this run, roughly in proportion, so the 30 mV is not shown for every phase by this run; the whole hand-off runs of section 9 each start from the phase that their own calibration leaves.

The model on tests/cases/char_tt.txt (`pllmodel figures --seed 1`) gave the same figures before and after the change, lock_time among them (13.78 us at N = 16), since the lock flag rises on a 32-cycle window. The logic bench on the same file passed every check before and after. Its frequency_step check relocked 15.02 us after the step, against 16.94 us before.

## 9 Hand-off with the paired release

Three cases were run whole on commit 7a30862's release, by `benches/handoff.py --cases CASE --n N --shunt CASE --extracted build/extracted/pll_vco.spice` (commit 644ffde's script with `--n` and the characterisation at that N, as in 8bbc291), each in its own run folder after `signoff extract signoff/pll_vco.toml pll_vco`: slow_cold and fast_hot_low at N = 16, and tt at N = 13 (M = 3, A = 1), the first hand-off on transistors with the swallow counter running. slow_cold and fast_hot_low ran with the 1 Tohm node shunts; tt at N = 13 was written after the dividers' operating-point state was added (power-up notes, section 3) and ran without them. Each case characterised its own corner at its own N, and the model ran beside it with `pllmodel handoff` from the transistor's filter state and first divider edge. pll_vco is extracted and every other cell schematic. The runs shared the 8 cores with four to seven other simulators. Times are counted from the reference edge on which rst falls; hold falls 10.2 ns later.

| Figure | slow_cold, N = 16 | fast_hot_low, N = 16 | tt, N = 13 |
|---|---:|---:|---:|
| band, code | 6, 3 | 3, 3 | 2, 3 |
| vctrl at the release (V) | 0.5681 | 0.5714 | 0.5994 |
| first divider edge after rst falls (ns) | 5.24 | 1.87 | 5.04 |
| first phase error, and the largest (divider lag, ns) | 6.00, 6.05 | 2.09, 2.09 | 5.01, 5.01 |
| cycle slips, transistor and model | 0, 0 | 0, 0 | 0, 0 |
| largest move of vctrl over the first two periods after hold falls (mV) | 32.6 | 29.5 | 39.9 |
| largest move of vctrl in the run (mV) | 34.0 | 29.5 | 39.9 |
| largest move of vring against vset (mV) | 3.5 | 5.8 | 5.4 |
| transistor lock (us) | 4.200 | 1.980 | 0.380 |
| model lock (us) | 4.360 | 2.140 | 1.540 |
| model against transistor | +3.8% | +8.1% | +305% |
| cycles held within 100 ps at the end | 39 | 37 | 118 |
| CPU minutes, characterisation and whole-PLL run | 7.0, 102.3 | 6.9, 54.8 | 6.1, 54.0 |

No case slipped, on transistors or in the model, and every case locked. The first pair now lags by the delay of the first pout edge after the release, 2.1 to 6.0 ns here, and the loop pulls it in with an up pulse and no slip. At slow_cold the transistors lock 4.20 us after the release against 4.64 us with the slip (section 7); the slow tail of the filter zero, not the start, sets that time there. vctrl moved by 29.5 mV at fast_hot_low, whose first lag was 2.1 ns, and by 32.6 and 39.9 mV at slow_cold and at tt with N = 13, whose first lags were 6.0 and 5.0 ns. The move follows the first lag, as section 8.3 expected, and exceeds the 30 mV that the design review (H1) sets for the first edges in two of the three cases. Meeting it at every phase of the ring needs the first divider edge placed within about 3 ns of its reference edge, which a free-running prescaler does not give; a prescaler held in a known state during rst would, at the cost of reset devices in its fastest loop. That is not built, and the 30 mV stays unmet in those two cases.

At tt with N = 13 the model follows the transistors' first errors (5.16, 4.41, 3.60 ns against 5.01, 4.24, 3.36 ns), but its tail decays more slowly: 506 ps against 168 ps at 0.3 us after the release, 175 ps against 36 ps at 1.0 us. The transistor error settles near 30 to 50 ps within 0.4 us, and the model's reaches 100 ps at 1.54 us. This difference was not traced. At N = 16 the model lies within 4 to 8% of the transistors, as in earlier runs.

N = 13 at slow_cold was started and stopped during its whole-PLL run for time; its first attempt, before the dividers' operating-point state, found no operating point even with the node shunts (gmin and source stepping failed, and the transient operating point stopped on a too-small step at xbias.vbn). N = 16 at tt and ff, and N = 13 at fast_hot_low and ff, were not run whole. The short probes of section 8.3 and of the power-up notes, section 3, cover the first edges at tt and the operating point at ff only.

## 10 Model hand-off with the phase-aligned start

`pllmodel handoff` now releases the dividers as the phase-aligned start does (logic notes, section 5). They are held with no edge while div_rst is high, rst reaches them 225 ps after the hand-off edge and is sampled on the next rising edge of clk_loc, and the first divider edge follows the N-th rising edge counted from that one (the falling-edge retiming of the first design is in the dividers notes, section 8.5). hold falls on the same edge after the same delay, and the released PFD never counts the hand-off edge. `--first-divider S` still places the first divider edge S after the hand-off edge instead, and `--hold-delay` keeps the PFD held for that long after the edge, on top of the pins' own delay. `--start-code C --start-cycles K` runs the pump at code C for the first K pairs, as pll_sequencer's START register does, and the command prints vctrl_excursion_mv, the excursion of vctrl past the span from its released level to its settled one.

benches/handoff.py must pass the following. `--hold-delay` is the lag of its deck's hold step behind its rst step plus 225 ps (HOLD_LAG + PIN_DELAY + PIN_EDGE/2). The deck still steps hold half a period after rst, so the present call line still describes it, and once the deck steps hold with rst, as pll_sequencer now does, HOLD_LAG is 0 and the same line passes 225 ps. The run that sets the stop time passes no `--first-divider`, so that the model's own start is used, and its call line was changed to do so. The run that is compared with the transistors passes the transistor's first divider edge after the hand-off edge with `--first-divider`, unchanged. The START register is off at reset, so the deck holds trim at the calibrated code and the call passes neither `--start-code` nor `--start-cycles`.

From the end of the characterised precharge at tt (model, tests/cases/char_tt.txt, commit ffc09fb), the first phase error at N = 13 fell from +5.69 to +1.14 ns and at N = 16 from +3.93 to -0.88 ns, and the excursion of vctrl from 41.7 to 7.3 mV and from 32.6 to 12.0 mV, with the calibrated code throughout. With code 0 for the first 96 pairs the excursion is 5.0 and 9.9 mV and the lock 2.14 and 2.56 us after the hand-off edge. The logic notes, section 7, give the commands and the figures before and after. No transistor run was made with the new release; the cells of the phase-aligned start are not yet in this tree.

## 11 Hand-off deck with the phase-aligned start

The deck now starts as the logic and the divider cells of the phase-aligned start do. hold, pre and rst step together 200 ps after e8 (HOLD_LAG = 0, as pll_sequencer registers hold with div_rst), and both model runs pass `--hold-delay` 225 ps, the pin delay to the middle of the pin edge. The divider .ic of clk_loc is gone, since rst holds pll_presc and pll_count in their start state through the operating point. Both bias cores and pll_div8 are held by .ic for the operating point only, with the core voltages of pll_bias alone in the case's own run folder and header, and the point starts from gmin stepping (power-up notes, section 3). The `--shunt` option is removed, so every case, slow_cold included, runs without node shunts, and `make handoff` gives none. The deck now prints the bias nodes at its first point and the bench stops unless they are live (benches/lib/opcheck.py, without a control preset, since the filter follows the precharge buffer).

The operating point was checked with 420 ns probes, `benches/handoff.py --cases CASE --n N --probe 420 --band B --code C --extracted build/extracted/pll_vco.spice` on commit 9365394, one case a command and two commands at a time, after `signoff extract signoff/pll_vco.toml pll_vco`. pll_vco is extracted and every other cell schematic. The band and code were given rather than calibrated (from the runs of section 9 and the agreement notes, and band 3 at slow_cold with N = 13 estimated), so the ring is not at N times 50 MHz in every probe, and the probes show the operating point and the shape of the start only. Every probe solved its operating point by dynamic gmin stepping and passed the bias check. The release is at 330.2 ns and the next reference edges at 350, 370, 390 and 410 ns. The results are given in the following table.

| Case, N | Band, code | First clk_out edge (ns) | Divider edges (ns) | Divider period against 20 ns | vctrl move over the first pair, in all (mV) | CPU minutes |
|---|---|---:|---|---:|---|---:|
| tt, 16 | 5, 3 | 6.70 | 350.24, 369.50, 388.88, 408.41 | -3.7% | 3.3, 16.2 | 3.48 |
| tt, 13 | 2, 3 | 9.26 | 350.46, 370.50, 390.52, 410.54 | +0.2% | 4.4, 5.4 | 2.78 |
| ff, 16 | 0, 4 | 7.07 | 350.52, 370.46, 390.40, 410.36 | -0.3% | 6.8, 6.8 | 3.43 |
| ff, 13 | 0, 3 | 7.33 | 347.20, 363.95, 381.38, 399.43, 418.04 | -16.3% | 50.4, 84.9 | 3.32 |
| slow_cold, 16 | 6, 3 | 13.12 | 351.55, 372.23, 392.74, 413.14 | +3.4% | 7.9, 18.5 | 3.29 |
| slow_cold, 13 | 3, 3 | 15.62 | 354.01, 376.06, 397.62, 418.75 | +10.3% | 18.1, 44.5 | 2.71 |

No divider edge came before the release, and in the four probes whose ring lay within 4% of N times 50 MHz the first divider edge came 0.24 to 1.55 ns after the next reference edge, so the PFD's first pair was that reference edge and that divider edge. Where the given band was far off (ff and slow_cold with N = 13), the first edge moved by the frequency error, as the logic notes, section 5.1, expect, and the vctrl figures show the loop pulling in a large frequency error rather than the start. The divider cells of this commit retime rst on the falling clk_loc edge. The cells that sample it on the rising edge will move the first edge by half a ring period and change no deck, and the whole hand-off cases are left to be run on them.

## 12 Hand-off table on the phase-aligned start

### 12.1 Runs

Four cases were run whole with the dividers of the phase-aligned start, each by `python3 benches/handoff.py --cases CASE --n N --extracted build/extracted/pll_vco.spice` in its own run folder after `signoff extract signoff/pll_vco.toml pll_vco`, with the code that the model picks there: slow_cold, ff and tt at N = 13 and tt at N = 16. pll_vco is extracted and every other cell schematic, and no deck carries a node shunt. The first three ran on the cells and characterisation library of commit 3d6a883 with the bench of fea7a14, four at a time with up to four other simulators beside them. Their model figures were then read again by `python3 benches/handoff.py --cases CASE --n 13 --report --correct` on commit 6d1e903, which simulates one more ring deck in the case's folder and leaves the whole-PLL run as it was (section 12.3). tt at N = 16 stopped 16 held cycles short of lock in its first run, since its transistors were slower than the model's lock time by more than the 25 spare cycles of the stop time, and it was run again whole on 6d1e903, whose stop leaves room for transistors a quarter slower than the model. Times are counted from the reference edge on which hold, pre and rst fall.

| Figure | slow_cold, N = 13 | ff, N = 13 | tt, N = 13 | tt, N = 16 |
|---|---:|---:|---:|---:|
| band, code | 4, 3 | 0, 2 | 2, 3 | 5, 3 |
| vctrl at the release (V) | 0.5681 | 0.6290 | 0.5994 | 0.5994 |
| ring at the release (MHz), against N x 50 MHz | 625.5, -3.8% | 795.1, +22.3% | 644.5, -0.8% | 827.0, +3.4% |
| first phase error (ns), and its bound | +0.97, 2.25 | -3.50, 5.96 | -0.24, 1.67 | -0.88, 2.18 |
| cycle slips, transistor and model | 0, 0 | 2, 2 | 0, 0 | 0, 0 |
| vctrl past its path from release to settled level (mV) | 7.9 | 27.0 | 2.7 | 12.2 |
| largest move of vctrl over the first two periods (mV) | 5.6 | 44.9 | 3.3 | 9.6 |
| transistor lock (us) | 4.080 | 3.520 | 1.820 | 2.940 |
| model lock, ramped curve (us), against transistor | 4.26, +4.4% | 3.52, 0.0% | 2.24, +23.1% | 2.82, -4.1% |
| model lock, curve scaled at the lock point (us), against transistor | 4.12, +1.0% | 3.52, 0.0% | 1.86, +2.2% | 2.90, -1.4% |
| settled vctrl (V), transistor | 0.58152 | 0.54145 | 0.60241 | 0.58288 |
| model lock point, scaled curve (V), and the difference (mV) | 0.58163, -0.10 | 0.54224, -0.78 | 0.60267, -0.26 | 0.58351, -0.63 |
| curve scale at the lock point | 1.00520 | 1.00108 | 1.00387 | 1.00343 |
| cycles held within 100 ps at the end | 37 | 24 | 52 | 57 |
| CPU minutes, characterisation and whole-PLL run | 3.4, 53.9 | 4.0, 48.6 | 3.3, 31.5 | 4.7, 57.8 |

The first phase error is the first divider edge less its reference edge, read from the phase series of the run, and its bound is 1.5 ns plus the ring's frequency error at the release times 20 ns, the bound of the edge decks (dividers notes, section 7). The ring's frequency at the release is the mean of clk_out's rising edges over the reference period before hold falls. vctrl's excursion past its path is how far vctrl went above or below the span from its level at the release to its settled level, the mean over the last 10 reference periods. The model's lock point is the vctrl at which the band's curve gives N x 50 MHz.

At slow_cold and tt with N = 13 and at tt with N = 16, the first divider edge lay within its bound of its reference edge, no cycle slipped, vctrl went at most 12.2 mV past its path, and the model with the scaled curve came within 2.2% of the transistors' lock time and within 0.63 mV of their settled vctrl. The ramped figure at tt with N = 16 is the model's lock time in the first run of that case, whose release and first divider edge were the same to the printed digit. The first edges moved vctrl by 3.3 to 5.6 mV at N = 13 and 9.6 mV at N = 16, against 32.6 to 39.9 mV with the paired release (section 9).

### 12.2 ff, N = 13: released 22% fast

At ff (-40 C, 1.26 V), 650 MHz lies below every band at the precharge level: band 0, the lowest, ran at 795 MHz at the released level of 0.629 V (vmid 0.625 V) and locks at 0.5415 V, 88 mV below it. The calibration picks band 0 as the nearest, the filter is precharged to vmid, and the loop is released with the ring 22.3% fast. The first divider edge came 3.50 ns early, inside its bound of 5.96 ns for that frequency error, and the loop pulled the frequency in with two cycle slips on transistors and the same two in the model, vctrl falling 115 mV to 0.514 V before it settled at 0.5415 V. The model gave the transistors' lock time to the sampled step (3.52 us). This is a miss of the hand-off table, which asks for no slip, and it does not come from the start of the dividers: the first edge is where the frequency error puts it. Its cause is the precharge level, which is the vmid tap whatever the lock point of the chosen band, so a lock point far from vmid is reached only by pulling in the whole frequency error. A precharge to the tap nearest the lock point, or a closure that waits for a mon8 count at vctrl within 1 of 2N before rst falls (design review, K2), would remove it. Neither is built, and the case stays as run.

The model gives the size of the first fix. `pllmodel handoff char_lock.txt --n 13 --band 0 --code 2 --vctrl V --tap vctrl --hold-delay 2.25e-10 --cycles 600` on the case's scaled characterisation, with no first divider edge given, slipped twice from 0.629 V, the released level of the run, with vctrl 27.9 mV past its path, and did not slip from vtrim_lo (0.5645 V), 0.553 V or the lock point, with 19.9, 11.9 and 7.1 mV past the path. These were model runs only, made on commit 7c667b3; the logic still precharges to vmid.

### 12.3 Model lock point and the curve deck

At tt with N = 13, the model's lock time with the characterisation as the benches write it was 2.24 us against the transistors' 1.82 us (+23%), and its lock point 0.60448 V lay 2.06 mV above the transistors' settled vctrl of 0.60241 V. The band's curve, not the model's loop, caused the difference. Each level of the curve deck is reached by a 10 ns ramp and read 12 ns later, and at tt, band 2 the levels so read were 0.39 to 0.43% below the same levels held from the start of a deck: vmid 640.39 against 642.96 MHz, vtrim_hi 723.45 against 726.53 MHz. A deck held at the transistors' settled vset of 0.60241 V ran at 649.76 MHz at 36 ns and 649.64 MHz at 390 ns, within 0.06% of the closed loop's 650.01 MHz there. The step of the transient does not explain it: the curve deck at 30.17 ps, the whole-PLL deck's step, read 0.05% below its own 22.53 ps, and at 10 ps 0.04% above. These decks were scratch copies of the case's ring_b2.sp, run on 3d6a883 and not kept. The curves of the sign-off benches are ramped in the same way and were not changed.

The bench now holds vctrl at the model's lock point from the start of one more ring deck (lock_bB.sp in the case's char folder), requires its vset within 0.5 mV of the lock point, and scales every point of the band's curve by the ratio of the held level's frequency to the curve's at that vset. The scaled characterisation is char_lock.txt beside char.txt; the calibration on it must give the same band and code, and the model runs from it. The ratio was 1.00387 at tt, 1.00520 at slow_cold and 1.00108 at ff with N = 13, and 1.00343 at tt with N = 16.
