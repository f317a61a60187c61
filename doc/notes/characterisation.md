# Block characterisation for the loop model

## 1 Design

The model bench (benches/model.py) measures the blocks of one corner with short transistor decks, writes the characterisation file char.txt into its run folder and runs `pllmodel figures` on it. The decks are written by benches/lib/characterise.py into the run folder. Under sign-off they include the corner header and the netlist that signoff supplies, so the corner and the cells are those of the run.

Each bench characterises only what its rows read. Every band is read at vmid in one scan transient, and a full curve over the five tap levels is simulated only for the bands that the logic uses, which `pllmodel search` names from the scan with the Verilated pll_ctrl. The sigma decks run in the model bench alone, because only its figures hold a jitter figure. The pump-gain decks hold vctrl at the lock point of the band in use instead of vmid.

Every deck feeds its blocks from a real pll_bias and loads them as pll_top does, with the wire capacitors of pll_top, 0.5 pF on clk_out and the prescaler and pll_div8 on clk_loc. Bias outputs that no block of a deck takes are loaded with the input diode of their consumer. No deck has a seeded bias, every node is shunted by 1 Tohm, and the ring decks start the ring with one 10 fC kick (loop bring-up notes, section 9). Control pins are driven through 1 kohm. No more than two decks of one characterisation run at a time. One worker runs the pump, filter, precharge, regulator and sigma decks in turn, and the scan, the curves and the gain decks take the other.

## 2 Measurements

Each record of the file comes from the deck and method given in the following table.

| Record | Deck | Method |
|---|---|---|
| tap | taps.sp | .op of pll_bias and pll_cal. vclamp is vset with 000 selected and 57 uA (the pump at code 7) pushed into vctrl. |
| ring, band with a curve | ring_bB.sp | one transient of band B through pll_cal, pll_ea, pll_vco and pll_outbuf, with vctrl driven through the closed-loop select to the five tap levels of the taps deck in ascending order. The first level ends at 40 ns at every temperature, after the ring's start and vset's settling on the first level (regulator slew notes, section 5), and every further level is reached by a 10 ns ramp and then gets 12 ns to settle. The frequency is taken with pllmeas freq on clk_out over the last 4 ns of the tap, or over one whole period where that is longer, and vset is averaged over the same window. |
| ring, band without a curve | scan.sp | the same chain with vctrl at vmid and the bank stepped from band 0 to band 7 in one transient, each band read over the last 4 ns of its 12 ns segment (the first segment ends with the first ring level) |
| pump | pump.sp | DC sweep of a held vctrl from 0.30 to 0.90 V in 50 mV steps, up alone and dn alone, every code, at the corner's vdd. |
| pump_gain, pump_wide, pfd, gain_vctrl | gain_delay.sp, gain.sp, gain_wide.sp | pll_pfd driving pll_cp, vctrl held at gain_vctrl in gain.sp, and pll_lf precharged to gain_vctrl and fed through a 0 V ammeter in gain_wide.sp. The reference is a pulse with 100 ps edges through 100 ohm, as in the loop bench, and div comes through a copy of the last three stages of pll_count with 30 fF of wire. |
| filter | filter.sp | admittance of pll_lf at 1 kHz, 1 MHz and 300 MHz |
| precharge | precharge.sp | pll_cal with vmid selected, pll_lf starting at 0 V and the idle pump at code 3 on vctrl, pre rising at 0.2 us |
| regulator | regulator.sp | the ring chain in band 4 with vctrl stepped by 20 mV about vmid through the closed-loop switch of pll_cal |
| sigma | pfd_jitter.sp, div_jitter.sp | the block decks of the same names, unchanged, each pump with its own pll_bias, in the model bench only |
| temperature, ring_noise, vset_noise, pump_noise | noise decks of benches/lib/noise.py and benches/lib/regnoise.py | written by the model bench only (ring noise and regulator noise notes) |

The noise records cost about 3 CPU minutes more a corner, so the benches that give no jitter figure leave them out. pll_vco is simulated from its extraction in every deck. The ring decks start their operating point from gmin stepping (noopiter), because the default start left band 5 at ff, -40 C at a point that the transient could not leave.

A curve runs at 50 steps a cycle of 1.38 times its band's frequency in the scan, since vacc_hi gives 1.31 to 1.33 times the vmid frequency at tt. A band that runs faster is run again at 1.03 times the top that it reached. The scan runs at 50 steps a cycle of 1.45 GHz (band 7 reached 1376 MHz at vmid at ff, -40 C) and again at 1.03 times band 7 where band 7 runs faster. Segments of 12 ns read every band within 0.012% of the 26 ns segments of the power bench's former scan, both at tt and at ff, -40 C, with half the time points (8,098 against 15,978 at tt). The scan's points lie 0.3 to 0.5% above the vmid points of the curves at tt (825.3 against 822.0 MHz in band 5), because a curve reads vmid 12 ns after a ramp (section 8). The full sweep of every band, which the hold bench still runs, keeps its bounds from a short top run and the bands above (CI time notes, section 3.2).

The pump gain deck runs eight reference cycles per code with a 20 ps step limit and vctrl held at gain_vctrl. The first three settle at zero error, and the others put t_div - t_ref at -200, -100, 0, +100 and +200 ps, measured at half vdd on ref and div. A one-cycle deck first measures the delay of the divider stages at the corner, so that every cycle lands within 10 ps of its nominal error. The charge of a cycle is the integral of the current into the held vctrl over the whole 20 ns, so the pump's leakage is included. The record is the least-squares slope over the five errors, because the difference of the two 100 ps points alone scattered by several percent from code to code with the time step. The static offset (pfd offset_s) is the zero crossing of that line through the charge of the zero-error cycle, averaged over the codes. pfd reset_s is the time that up and dn are both above half vdd in the zero-error cycle, averaged over the codes. The wide deck (gain_wide.sp) drives pll_lf from the same PFD and pump with both filter nodes precharged to gain_vctrl, and runs four settling cycles at zero error, the last of them measured, then errors of -1, -0.7, -0.4, +0.4, +0.7 and +1 ns, also with a 20 ps step limit. A 0 V source between the pump's output and pll_lf serves as the ammeter, and the charge of a cycle is its current integrated over the same 20 ns as in the held deck, so the vctrl wire is counted as the loop counts it. pump_wide holds the least-squares slope of q = g t + q_excess sign(t) over those errors and the break q_excess / (pump_gain - g), bounded to 0 to 400 ps.

The filter values are fitted to the three admittances. The 1 kHz point gives C1 + C2, the 300 MHz point C2 and 1/R, and the 1 MHz point R and C1 once C2 is removed. Each pass refines one branch with the others, and the fit must reproduce all three admittances within 2%.

The precharge points are spaced geometrically from 10 ns to 1.1 times the time after which vctrl stays within 1 mV of its final value, with 24 points in all. The run lasts 30 us, and vctrl must not move by more than 1 mV over its last 2 us. The regulator record samples vring at every rising crossing of ph0, where the ring's ripple repeats, and normalises it by the mean over the 10 ns before the step and the mean over the last 10 ns of the run.

The decks that hold pll_cal start their operating point from gmin stepping (noopiter), because a direct Newton start from zero runs its select logic to NaN (bias and calibration notes, section 5). The taps deck sweeps the clamp push in 3 uA steps, because 19 uA steps gave a singular Newton step in the ladder at ff, -40 C. Every deck shunts each node with 1 Tohm (under 1.3 pA a node at 1.3 V). Without it, the taps deck at ss, -40 C, 1.14 V reached its second point only through source stepping, with singular steps in the ladder, and the chain's operating point failed every gmin and source step (loop bring-up notes, section 9).

Every figure that a deck prints is checked by name, so a failed .meas stops the bench. The bench also fails on taps out of order, a band whose frequency does not rise with vset, a scan that does not rise with the band or reads vset more than 1 mV from vmid, a ring faster than the time step allows (50 steps a cycle), a gain_vctrl outside vacc_lo to vacc_hi, a pump current of the wrong sign, a cycle off its nominal error, a filter that does not fit and a waveform that has not settled. The arithmetic is tested by `make test-benches`.

## 3 Partial characterisation

The taps deck and the scan come first. Their records (corner, fref, vdd, tap and one ring point a band) form search.txt, on which `pllmodel search` runs the cold start of the logic until it leaves its band search and prints the band that it hands to the acceptance test, with that band's frequency at vmid. The bench fails when that frequency differs from the scan's by more than 0.1%. The bands so named get their full curve, and a band with a curve carries no scan point, because the two points at vmid lie a fraction of a millivolt apart at frequencies 0.3 to 0.5% apart, which the model would read as a falling curve or as a slope many times too steep.

The model can then still need a band that the search did not name, where acceptance moves to a neighbour or the monitor's test restarts the search (model README, section 8). Each bench therefore runs its first model command on the partial file and reads the failure. When pllmodel names a band that has no ring curve, that band's curve is simulated, the file is written again and the command is repeated. Any other failure, or a band named twice, stops the bench. The simulated ring decks of each bench are listed in the following table.

| Bench | Curves | Command that checks the file | Sigma decks |
|---|---|---|---|
| model | bands that `pllmodel search` gives for N = 12 to 16 | `pllmodel figures --loop-only`, before the noise runs | yes |
| loop, loop13 | the band that `pllmodel search` gives for the bench's N | `pllmodel calibrate` at that N | no |
| power | the band that `pllmodel search` gives for N = 16 | none (no model figure) | no |
| supply | the band nearest 700 MHz in the scan, or its neighbour where 700 MHz lies outside it | none | no |

The power bench takes the trim code from the curve's points at vtrim_lo and vtrim_hi with `pllmeas trim`, and the lock point from the segment of the curve about 800 MHz. The supply bench takes both from the quadratic through the three curve points nearest the target or the tap, after it has scaled the curve so that it gives the scan's frequency at vmid. Without that scaling its held PLL ran at 703.2 MHz at tt, because the curve reads vmid 0.4% low (section 8). Neither runs the pump-gain, filter, precharge or regulator decks of the characterisation, and the supply bench runs the pump's DC sweep for its trim code. The hold bench characterises each end in the same way, with the bands that the search names at that end for N = 12 and 16, and adds at each end the curves and trim codes picked at the other (temperature-hold notes).

## 4 Pump gain at the lock point

The gain decks hold vctrl at gain_vctrl, which is written as a record of that name. The model divides each code's gain by the pump's DC current at gain_vctrl and applies that ratio to the DC current at its own lock point (model README, section 8). The loop bench holds the decks at the lock point of its band, the vset at which that band's curve gives N x 50 MHz, found on the segment of the curve about it. When the calibration settles in another band than the search named, the gain decks run again at that band's lock point and calibrate is repeated.

The model bench serves N = 12 to 16 from one file, in five bands, and takes the median of the five lock points. The search puts each N in the band whose vmid frequency lies nearest N x 50 MHz, so every lock point lies within half a band step of vmid. The median is one of the measured lock points and lies near the middle of them, so the gain records are measured on the pump's real operating point for one N and the DC-current ratio that carries them to the others stays within the narrow spread. At tt the lock points were 0.6002, 0.6043, 0.6034, 0.5959 and 0.5849 V for N = 12 to 16, so gain_vctrl = 0.6002 V, 2.7 mV above vmid and at most 15.3 mV from any lock point.

### 4.1 Gain decks of the codes in use

Each code has its own held deck (gain_cK.sp) and wide deck (gain_wide_cK.sp), each with one transient, and the decks of a characterisation run side by side on its workers. The divider delay deck (gain_delay.sp) runs once. A characterisation first runs the decks of code 3 alone, the reset value of pll_registers' trim, on which every cold start of the model begins (the PFD's reference shift is read at the code that the logic holds from the first edge). When a model command then needs another code, pllmodel fails naming it (model README, section 8), its two decks run at the same gain_vctrl with the same divider delay, the file is written again and the command is repeated, as for a missing band curve. The hold bench also adds at each end the codes that the other end's calibration picked, since `pllmodel hold` reads the far end's gain at the near end's code.

pfd offset_s and reset_s are the means over the codes simulated, where they were the means over all eight. With a single transient a deck, each code starts from its own operating point in a deck of its own, where the eight-code deck started each code's operating point from the last solution of the code before it; both find the same point to the deck's tolerance, as the hold runs below show. The effect of both changes was measured as follows.

| Run | Before (all eight codes, one deck of each kind) | After (codes in use) |
|---|---|---|
| `make check-bandwidth` at tt, commit 2f22eb5 and cac0c1c | bw_min 2.023 MHz, bw_max 2.080 MHz, pm 67.45 deg; 4 min 30 s wall with four workers | bw_min 2.024 MHz, bw_max 2.080 MHz, pm 67.45 deg (code 3 only); 3 min 2 s wall with eight workers, beside an agreement run of four processes |
| the same with the pump_trim_leg_open patch | bw_min 1.35 MHz, caught | bw_min 1.351 MHz, caught ("bandwidth_low missed") |
| `signoff sim signoff/pll.toml hold --corner tt -j 4` | every figure as listed under the after column | margins 90.4, 124.5, 95.1 and 110.8 mV; crossovers after the swing 2.253, 1.485, 2.788 and 1.505 MHz (codes 2, 3 and 4 at each end) |

bandwidth_low at tt moved by 1 kHz, within the row's resolution of 0.01 MHz. The cause was not traced: the two runs differ in the held deck of code 3, which now starts from its own operating point, and in the commits between them, which changed the wide deck's hold and reset. The hold bench's figures did not move at their resolution. Its CPU minutes cannot be compared from these two runs, because the second ran beside an agreement run of five processes and its steps before the gain decks took 1.6 to 1.8 times as long as in the first; the whole CI run gives the comparison (CI time notes, section 8).

## 5 Figures before and after

Both columns come from runs at tt with pll_vco extracted from its layout (`signoff extract signoff/pll_vco.toml pll_vco`) and the other cells from their schematics. The model bench ran as `benches/agreement.py --model-bench --corner tt`, the loop bench as `benches/loop.py --corner tt --n 16 --cells build/extracted/pll_vco.spice` with its simulators bounded by pllbench.limit_ngspice as the agreement bench bounds them, and the power bench as `signoff sim signoff/pll.toml power --corner tt -j 1`. The before column is commit e96cecf and the after column commit 4cfd6c7. Other simulations shared the 8 cores throughout, so the CPU minutes carry the load of the machine (CI time notes, section 2).

The model rows of the model bench are given in the following table (model, on the characterisation of the extracted ring).

| Figure | Before | After |
|---|---|---|
| bw_min_mhz | 2.02518 | 2.02333 |
| bw_max_mhz | 2.08009 | 2.07962 |
| pm_min_deg | 67.4463 | 67.4494 |
| bw3db_max_mhz | 3.38736 | 3.38626 |
| jitter_rms_ps (estimate) | 6.33383 | 6.33471 |
| lock_time_us | 13.78 | 13.78 |
| monitor_error_counts | 1 | 0 |
| monitor_missed | 0 | 0 |
| l1hz_dbc (estimate) | -207.15 | -207.15 |
| floor_predicted_dbc (estimate) | -106.078 | -106.078 |
| floor_simulated_dbc (estimate) | -105.431 | -105.431 |
| band and code, N = 12 to 16 | 1 to 5, code 3 | 1 to 5, code 3 |
| ring decks | full sweep of 8 bands | scan and 5 curves |
| gain_vctrl (V) | vmid, 0.5975 | 0.6002 |
| cpu_minutes | 10.04 | 10.40 |

The loop bench gave the figures in the next table.

| Figure | Before | After |
|---|---|---|
| lock_cycles | 27 | 27 |
| model_error_pct | 4.5 | 4.3 |
| band, code | 5, 3 | 5, 3 |
| gain_vctrl (V) | vmid, 0.5975 | 0.5849 |
| cpu_char_min | 8.55 | 5.52 |
| cpu_minutes | 16.30 | 13.80 |

The power bench gave the figures in the next table.

| Figure | Before | After |
|---|---|---|
| total_mw | 4.337 | 4.337 |
| vdd_mw, vaux_mw | 1.348, 2.988 | 1.348, 2.988 |
| band, code | 5, 3 | 5, 3 |
| lock_cycles | 24 | 24 |
| cpu_minutes | 6.46 | 7.72 |

Three figures moved by more than the resolution to which the README gives them, and each was traced by running the present `pllmodel` on the before file with parts of the after file put in. The before file with gain_vctrl set to its vmid tap gives every before figure exactly.

- bw_min_mhz fell by 0.09%, from 2.03 to 2.02 MHz at the README's resolution. It lay at N = 14 before and lies at N = 13 after, 0.03 kHz below N = 14 (2.02336 MHz). The after gain records alone give 2.02410 MHz at N = 14, from the gain decks at 0.6002 V with the wide deck on the ammeter. The after ring records alone give 2.02441 MHz at N = 13, where Kvco fell from 1.3842 to 1.3817 GHz/V in the curve of band 2, whose time step now follows the scan. A slope moves that much when neighbouring points 60 mV apart move by 0.02% (CI time notes, section 4).
- monitor_error_counts fell from 1 count to 0, at N = 15. It follows the ring records of bands 0, 6 and 7 alone, which now hold their scan points, 0.3 to 0.5% above the curves' vmid points. The search at N = 15 passes band 6 (bands 4, 6, 5 and 4 in turn), so the ring's phase at the start of the count windows moves, and a count of 32N plus or minus 1 is the quantisation of one window. The move is the row's resolution, and the row stays met at its 3 counts.
- model_error_pct fell from 4.5 to 4.3%. The after gain records on the before transistor series give 4.35% (4.54% with the before records), and pump_wide alone gives 3.89%. The wide slope of code 3 is unchanged (22.62 uA), while its break rose from 70.7 to 88.0 ps and the other codes' breaks now lie within 85 to 98 ps against 68 to 98 ps. The static offset moved from 18.0 to 19.4 ps at the lock point. The rest of the move (4.35 to 4.28%) is the new transistor run from the new curve.

The loop bench's characterisation took 3.0 CPU minutes less. The model bench took 0.4 CPU minutes more, because it keeps five of the eight curves and the sigma decks while the wide gain deck doubled its cost with the 20 ps step (117.8 against 55.9 s of CPU for gain_wide.sp at tt, run alone). The power bench took 1.3 CPU minutes more. Its curve holds five levels where its former trim deck held three, and the lock point read from the curve (0.5849 V) lay 0.9 mV above the trim deck's, so the first open-loop run missed 800 MHz by more than 0.1% and a second one was made (6,121 time points). The ring decks of the power bench made the time points listed below.

| Run | Before | After |
|---|---|---|
| scan | 10,224 (26 ns segments at 1 GHz) | 7,378 (12 ns segments at 1.45 GHz) |
| trim_b5, three levels | 3,772 | |
| ring_b5, five levels | | 7,026 |
| open, open2 | 6,125 | 6,120, 6,121 |

The supply bench, run as `signoff sim signoff/pll.toml supply --corner tt -j 1` on e96cecf and on a88f25d, gave the figures in the next table.

| Figure | Before | After |
|---|---|---|
| jitter_pp_ps | 19.12 | 19.13 |
| f_mhz | 700.047 | 700.273 |
| band, code | 3, 3 | 3, 3 |
| vlock_v | 0.6013 | 0.6014 |
| kvco_ghz_v | 1.4907 | 1.4930 |
| cpu_minutes | 9.74 | 9.38 |

jitter_pp_ps moved by its printed resolution. The held frequency lies 0.04% above 700 MHz, against 0.007% before, because the lock point now comes from the five-level curve scaled at vmid instead of three decks that each start at their level.

The loop bench at N = 13 (loop13) was run after the change only, in the same way as the loop bench on a88f25d. It gave lock_cycles = 27, model_error_pct = 4.1, band 2, code 3 and gain_vctrl = 0.6043 V in 13.10 CPU minutes, 5.78 of them in its characterisation.

The ss and ff corners were not run after the change.

## 6 Results of the schematic runs

All figures come from the schematic with estimated wire loads. They were printed by `signoff sim signoff/pll.toml model --corner C` (run folders build/signoff/pll.sim.model/spec/model/C). The tt column comes from the run that made tests/cases/char_tt.txt.

The characterisation figures are given in the following table.

| Figure | tt | ss | ff |
|---|---|---|---|
| vacc_lo, vmid, vacc_hi (V) | 0.448, 0.598, 0.748 | 0.428, 0.571, 0.713 | 0.469, 0.625, 0.784 |
| vtrim_lo, vtrim_hi (V) | 0.537, 0.657 | 0.496, 0.645 | 0.573, 0.674 |
| clamp level with 57 uA (V) | 0.780 | 0.745 | 0.816 |
| band 0 at vacc_lo, band 7 at vacc_hi (MHz) | 376, 1281 | 232, 910 | 518, 1752 |
| Kvco between the trim taps, band 0 and band 7 (GHz/V) | 1.18, 2.04 | 0.83, 1.47 | 1.64, 2.71 |
| pump up current at 0.6 V, codes 0 and 7 (uA) | 12.5, 56.6 | 14.7, 64.4 | 11.5, 52.7 |
| pump_gain, codes 0 and 7 (uA) | 12.7, 59.5 | 14.9, 65.8 | 12.1, 53.2 |
| pfd offset_s (ps) | 12.3 | 11.9 | 22.8 |
| pfd reset_s (ps) | 275 | 401 | 187 |
| R (kohm), C1 (pF), C2 (pF) | 4.90, 304.0, 2.30 | 5.46, 334.5, 2.53 | 4.38, 273.6, 2.07 |
| precharge settled within 1 mV (us) | 12.4 | 15.4 | 10.0 |
| regulator step settled within 5% (ns) | 4.7 | 4.6 | 3.1 |
| sigma pfd, cp, div (fs) | 578, 6573, 579 | 920, 8130, 913 | 382, 5173, 367 |
| CPU minutes | 7.5 | 7.1 | 11.0 |

The model figures of the same runs are given in the next table.

| Figure | tt | ss | ff |
|---|---|---|---|
| bw_min_mhz | 1.93 | 1.87 | 1.90 |
| bw_max_mhz | 2.14 | 2.21 | 2.17 |
| pm_min_deg | 68.6 | 66.1 | 69.8 |
| bw3db_max_mhz | 3.46 | 3.83 | 3.39 |
| lock_time_us | 15.1 | 18.5 | 16.4 |
| monitor_error_counts | 0 | 0 | 1 |
| monitor_missed | 0 | 0 | 0 |
| floor_simulated_dbc | -106.0 | -104.1 | -108.1 |

The pump gain sits 1 to 6% above the DC current of its code at tt and ss, as the PFD and pump notes found with the deadzone bench, and up to 16% above it at ff (code 2), where the scatter from code to code is largest. That scatter came from the 100 ps step limit of the held deck (agreement notes, section 3). The static offset is positive, so the loop settles with the divider edge a little late, and it is largest at ff. The whole transistor loop at tt ended its run at -18 ps (loop values notes, section 5), on the other side of zero, because the run ends in the slow tail of the step response and not at the static point (agreement notes, section 4). The model bench printed no jitter_rms_ps, so the jitter rows are not measured by this revision.

## 7 Planted fault

tests/faults/pump_trim_leg_open.patch leaves the drain of the switch of the extra t1 leg in pll_cp on a node of its own. The t1 stage then always passes 7 units instead of 11 when t1 is high, so codes 2, 3, 6 and 7 give the currents of codes 0, 1, 4 and 5. The trim counts only the oscillator, so it keeps its codes while the pump gain of those codes falls to 7/11. The fault is listed in signoff/pll.toml against the row bandwidth_low.

The fault was shown on a patched copy of the project with the model bench at tt (run folder build/runs/fault-tt of the copy, schematic). The results are given in the following table beside the clean tt run.

| Figure | clean | patched |
|---|---|---|
| pump_gain, codes 2 and 3 (uA) | 20.2, 24.3 | 13.2, 15.7 |
| code picked by the trim, N = 12 to 16 | 3 | 3 |
| bw_min_mhz | 1.93 | 1.25 |
| bw_max_mhz | 2.14 | 1.39 |
| pm_min_deg | 68.6 | 73.5 |

The row bandwidth_low (at least 1.5 MHz) therefore fails at tt with the fault.

The extra leg of the t2 stage was tried first. It leaves codes 0 to 3 untouched, and the clean design picks code 3 for every N at tt, 2 and 3 at ss, and 3 and 4 at ff. In the patched copy at tt the trim still picked code 3 for every N, and bw_min_mhz stayed at 1.96. That leg can move the row only where the trim picks code 4 or above, which in the clean runs is ff at N = 15 and 16, and it was not run at ff.

## 8 Limitations

The model bench took 10.4 CPU minutes at tt (section 5). The scan and five curves cost less than the sweep of eight bands, but the wide gain deck at 20 ps steps costs about one CPU minute more, and the sigma decks take about 1.6 minutes. The ss and ff corners were not run after the change.

A curve reads its vmid point 0.3 to 0.5% below the scan at tt, because the point follows a ramp with 12 ns of settling while the scan holds vset for the whole run. The model therefore sees a small step between the bands that it knows from the scan and those it knows from a curve. A lock point read from a curve lies up to 1 mV off the one read from a deck that starts at the level, so the power bench needed a second open-loop run at tt.

The first pll_bias had a spare output, ib_ugb, which was open in pll_top. With it open, the operating point of the ring deck did not converge at ff, -40 C, and it converged at once with a diode load on ib_ugb. The output was removed from the cell, and every deck now converges without that load (loop bring-up notes, section 9).

The pump gain of a code moved by up to 4% between decks that differ only in a node that carries no current in that code (12.7 and 13.2 uA at code 0, tt, clean and with the planted fault), which is the integration error at a relative tolerance of 1e-4. Tighter tolerances took four times as long. The least-squares fit over five errors keeps the step from code to code within 1.21 to 1.30 at tt.

The pfd_jitter deck feeds each pump from its own pll_bias, so the bias noise is in sigma cp. Random jitter and the in-band floor are estimates from .noise and slopes, because ngspice devices are silent in transient. The ring settles for 12 ns after each ramp, which left its frequency 0.2 to 0.4% below the value settled over 100 ns at tt (loop bring-up notes, section 7). The regulator step is taken in band 4 only.

## 9 Run folders

The loop, power, supply and model benches of one corner each run the taps deck and the scan, and a curve of the bands that they use. The loop bench and the model bench run the other block decks as well, the loop13 bench repeats the loop bench's at tt, and the hold bench runs the full sweep at both of its temperature ends. Every bench simulates every deck it needs in its own run folder, and no bench reads another bench's folder or build/ outside its own folder, apart from the model binaries in build/bin and the drawn GDS. A planted fault therefore runs every deck of the benches it reaches. CI's time is met by shorter decks, and the CPU time of each bench is given in the CI time notes.
