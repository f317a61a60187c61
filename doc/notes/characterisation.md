# Block characterisation for the loop model

## 1 Design

The model bench (benches/model.py) measures the blocks of one corner with short transistor decks, writes the characterisation file char.txt into its run folder and runs `pllmodel figures` on it. The decks are written by benches/lib/characterise.py into the run folder. Under sign-off they include the corner header and the netlist that signoff supplies, so the corner and the cells are those of the run.

Every deck feeds its blocks from a real pll_bias and loads them as pll_top does, with the wire capacitors of pll_top, 0.5 pF on clk_out and the prescaler and pll_div8 on clk_loc. Bias outputs that no block of a deck takes are loaded with the input diode of their consumer. No deck has a seeded bias, every node is shunted by 1 Tohm, and the ring decks start the ring with one 10 fC kick (loop bring-up notes, section 9). Control pins are driven through 1 kohm. Two decks run at a time: the ring sweep on one side, everything else on the other.

## 2 Measurements

Each record of the file comes from the deck and method given in the following table.

| Record | Deck | Method |
|---|---|---|
| tap | taps.sp | .op of pll_bias and pll_cal. vclamp is vset with 000 selected and 57 uA (the pump at code 7) pushed into vctrl. |
| ring | ring_b0.sp to ring_b7.sp | one transient a band through pll_cal, pll_ea, pll_vco and pll_outbuf, with vctrl driven through the closed-loop select to the five tap levels of the taps deck in ascending order. The first level ends at 16 ns, or at 100 ns below 0 C, after the ring's start-up dip at -40 C (regulator noise notes, section 7), and every further level is reached by a 10 ns ramp and then gets 12 ns to settle. Bands 7 and 6 run first, then the odd and the even bands side by side. The frequency is taken with pllmeas freq on clk_out over the last 4 ns of the tap, or over one whole period where that is longer, and vset is averaged over the same window. |
| pump | pump.sp | DC sweep of a held vctrl from 0.30 to 0.90 V in 50 mV steps, up alone and dn alone, every code, at the corner's vdd. |
| pump_gain, pump_wide, pfd | gain_delay.sp, gain.sp, gain_wide.sp | pll_pfd driving pll_cp, vctrl held at vmid in gain.sp and on pll_lf in gain_wide.sp (agreement notes, section 2). The reference is a pulse with 100 ps edges through 100 ohm, as in the loop bench, and div comes through a copy of the last three stages of pll_count with 30 fF of wire. |
| filter | filter.sp | admittance of pll_lf at 1 kHz, 1 MHz and 300 MHz |
| precharge | precharge.sp | pll_cal with vmid selected, pll_lf starting at 0 V and the idle pump at code 3 on vctrl, pre rising at 0.2 us |
| regulator | regulator.sp | the ring chain in band 4 with vctrl stepped by 20 mV about vmid through the closed-loop switch of pll_cal |
| sigma | pfd_jitter.sp, div_jitter.sp | the block decks of the same names, unchanged, each pump with its own pll_bias |
| temperature, ring_noise, vset_noise, pump_noise | noise decks of benches/lib/noise.py and benches/lib/regnoise.py | written by the model bench only (ring noise and regulator noise notes) |

The noise records cost about 3 CPU minutes more a corner, so the loop, hold and power benches, which need no noise, leave them out. pll_vco is simulated from its extraction in every deck. The ring decks start their operating point from gmin stepping (noopiter), because the default start left band 5 at ff, -40 C at a point that the transient could not leave.

The ring bands run from band 7 down, each at 50 steps a cycle of a bound just above its own top: band 7's from a short coarse run at vacc_hi, and every other band's extrapolated from the bands above it (CI time notes, section 3.2).

The pump gain deck runs eight reference cycles per code with a 20 ps step limit. The first three settle at zero error, and the others put t_div - t_ref at -200, -100, 0, +100 and +200 ps, measured at half vdd on ref and div. A one-cycle deck first measures the delay of the divider stages at the corner, so that every cycle lands within 10 ps of its nominal error. The charge of a cycle is the integral of the current into the held vctrl over the whole 20 ns, so the pump's leakage is included. The record is the least-squares slope over the five errors, because the difference of the two 100 ps points alone scattered by several percent from code to code with the time step. The static offset (pfd offset_s) is the zero crossing of that line through the charge of the zero-error cycle, averaged over the codes. pfd reset_s is the time that up and dn are both above half vdd in the zero-error cycle, averaged over the codes. The wide deck (gain_wide.sp) drives pll_lf from the same PFD and pump and runs four settling cycles at zero error, the last of them measured, then errors of -1, -0.7, -0.4, +0.4, +0.7 and +1 ns with a 100 ps step limit. The charge of a cycle is read from vctrl and the C1 node with the fitted filter values. pump_wide holds the least-squares slope of q = g t + q_excess sign(t) over those errors and the break q_excess / (pump_gain - g), bounded to 0 to 400 ps.

The filter values are fitted to the three admittances. The 1 kHz point gives C1 + C2, the 300 MHz point C2 and 1/R, and the 1 MHz point R and C1 once C2 is removed. Each pass refines one branch with the others, and the fit must reproduce all three admittances within 2%.

The precharge points are spaced geometrically from 10 ns to 1.1 times the time after which vctrl stays within 1 mV of its final value, with 24 points in all. The run lasts 30 us, and vctrl must not move by more than 1 mV over its last 2 us. The regulator record samples vring at every rising crossing of ph0, where the ring's ripple repeats, and normalises it by the mean over the 10 ns before the step and the mean over the last 10 ns of the run.

The decks that hold pll_cal start their operating point from gmin stepping (noopiter), because a direct Newton start from zero runs its select logic to NaN (bias and calibration notes, section 5). The taps deck sweeps the clamp push in 3 uA steps, because 19 uA steps gave a singular Newton step in the ladder at ff, -40 C. Every deck shunts each node with 1 Tohm (under 1.3 pA a node at 1.3 V). Without it, the taps deck at ss, -40 C, 1.14 V reached its second point only through source stepping, with singular steps in the ladder, and the chain's operating point failed every gmin and source step (loop bring-up notes, section 9).

Every figure that a deck prints is checked by name, so a failed .meas stops the bench. The bench also fails on taps out of order, a band whose frequency does not rise with vset, a ring faster than the time step allows (50 steps a cycle), a pump current of the wrong sign, a cycle off its nominal error, a filter that does not fit and a waveform that has not settled. The arithmetic is tested by `make test-benches`.

## 3 Results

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

## 4 Planted fault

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

## 5 Limitations

The bench takes 7 to 11 CPU minutes a corner against the 8 aimed at, the most at ff. The ring sweep alone takes 3 to 5, because every band runs 80 ns (120 ns since the ramps) at 50 steps per cycle of a faster band, and band 7 at 2.5 GHz, above the frequency that the ring reaches with vset at the clamp at ff, -40 C. The jitter decks take about 1.6 minutes and are unchanged.

The first pll_bias had a spare output, ib_ugb, which was open in pll_top. With it open, the operating point of the ring deck did not converge at ff, -40 C, and it converged at once with a diode load on ib_ugb. The output was removed from the cell, and every deck now converges without that load (loop bring-up notes, section 9).

The pump gain of a code moved by up to 4% between decks that differ only in a node that carries no current in that code (12.7 and 13.2 uA at code 0, tt, clean and with the planted fault), which is the integration error at a relative tolerance of 1e-4. Tighter tolerances took four times as long. The least-squares fit over five errors keeps the step from code to code within 1.21 to 1.30 at tt.

The pfd_jitter deck feeds each pump from its own pll_bias, so the bias noise is in sigma cp. Random jitter and the in-band floor are estimates from .noise and slopes, because ngspice devices are silent in transient. The ring settles for 12 ns after each ramp, which left its frequency 0.2 to 0.4% below the value settled over 100 ns at tt (loop bring-up notes, section 7). The regulator step is taken in band 4 only.

## 6 Run folders

The loop, power and model benches of one corner characterise the same blocks with the same decks, the loop13 bench repeats the tt ones, and the hold bench runs them at both of its temperature ends. Every bench simulates every deck it needs in its own run folder, and no bench reads another bench's folder or build/ outside its own folder, apart from the model binaries in build/bin and the drawn GDS. A planted fault therefore runs every deck of the benches it reaches. CI's time is met by shorter decks, and the CPU time of each bench is given in the CI time notes.
