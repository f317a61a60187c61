# Crossing corners

## 1 Conditions

CI runs three corners. ss pairs slow transistors with 105 C, the low supplies and wcs passives, and ff pairs fast transistors with -40 C, the high supplies and bcs passives. The specification's ranges also allow the crossings of these, which CI does not run. Each block bench was run once at four crossing conditions, given in the following table.

| Crossing | MOS and diodes | R, C, HBT | vdd (V) | vaux (V) | Temperature (C) |
|---|---|---|---|---|---|
| slow_cold | ss | wcs | 1.14 | 2.375 | -40 |
| fast_hot_low | ff | bcs | 1.14 | 2.375 | 105 |
| ss_bcs | ss | bcs | 1.14 | 2.375 | 105 |
| ff_wcs | ff | wcs | 1.26 | 2.625 | -40 |

slow_cold keeps the passives of the ss corner and fast_hot_low those of the ff corner. ss_bcs and ff_wcs keep the supply and temperature of their own corner and swap the passives. Every row of the table is built from the ss and ff rows of the corner table in benches/lib/pllbench.py, so each .lib call names a section of the kit's cornerMOSlv, cornerMOShv, cornerRES, cornerCAP, cornerHBT and cornerDIO libraries. benches/crossings.py checks every section against the kit's library before a run and fails on a section the kit does not hold.

## 2 Runs

`make crossings` extracts pll_vco with `signoff extract signoff/pll_vco.toml pll_vco` (build/extracted/pll_vco.spice) and then runs benches/crossings.py. The script writes one netlist per crossing with every leaf cell once, pll_vco taken from the extracted netlist and every other cell from its schematic with estimated wire loads. Each bench is started as signoff starts a command bench, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST pointing at its own run folder (build/runs/crossings-NAME/BENCH), the crossing's header and the crossing's netlist. Block decks run through benches/block.py, which replaces the decks' cell includes with that netlist. Every ngspice run uses one thread, the seed is fixed in the header, and at most two benches run at once. The script prints the figures of every run and judges none of them. It writes them to build/runs/crossings-report.txt, and `benches/crossings.py --report` reads the run folders again without simulating. It exits non-zero while any run has failed or not run, or a finished run has left out one of the figures that the script names for its bench. The figures are compared with the specification and the plan's budgets by reading them against the table below, and the comparison is written down in sections 3 and 4. The runs of section 3 were made while a deck whose text and inputs were unchanged could still be taken from a kept run. The benches now simulate every deck in their own run folder.

The benches and the blocks they simulate are listed in the following table. osc, regulator and supply simulate the extracted pll_vco. The other benches contain no pll_vco, so their figures come from the schematic.

| Bench | Run by | Blocks | pll_vco |
|---|---|---|---|
| cal | block.py cal | pll_cal, pll_bias | none |
| deadzone | block.py deadzone | pll_pfd, pll_cp | none |
| bias | block.py bias | pll_bias, start-up from pd and from supply ramps | none |
| pump_iv | block.py pump_iv | pll_cp, every trim code | none |
| osc | benches/osc.py | pll_cal, pll_ea, pll_vco, pll_outbuf, bands 0 to 7 at vacc_lo and vacc_hi | extracted |
| regulator | block.py regulator | pll_ea, pll_vco, pll_outbuf | extracted |
| div_clamp | block.py div_clamp | pll_presc, pll_count, pll_div8 at 2.0 GHz | none |
| divider | block.py divider | pll_presc, pll_count, pll_div8 | none |
| supply | benches/supply.py | every block except pll_count, held at 700 MHz | extracted |

Each figure is read against the specification row or the plan's budget that bears on it, as the following table gives. The dead-zone bounds are those of the dead-zone check (benches/check_deadzone). Five figures are formed by the script from printed ones: select_error_mv is the largest difference between vset and the tap that its select code names (codes 001 to 111), clamp_headroom_mv is vclamp_ref less vacc_hi, select_settle_ns is the slowest of the four settling times, reset_margin_ps is the reset pulse less the pump's switching time, and ea_ugf_min_mhz is the lower crossover of bands 0 and 7. The 1 mV bound of select_error_mv is the settling band that the cal bench itself uses.

| Bench | Figure | Limit | Source |
|---|---|---|---|
| cal | select_error_mv | 1 at most | cal bench settling band |
| cal | clamp_headroom_mv | above 0 | plan, vacc_hi below the vset clamp |
| cal | select_settle_ns | 160 at most | plan, 8 reference cycles of settling before a count |
| deadzone | deadzone_gain_ratio | 0.8 to 1.25 | dead-zone check |
| deadzone | reset_margin_ps | above 0 | dead-zone check |
| bias | startup_pd_us | 1.28 at most | plan, power-up wait of 64 reference cycles |
| pump_iv | icp_var_max_pct | 5 at most | plan, pump current over vctrl 0.40 to 0.80 V |
| pump_iv | icp_mismatch_max_pct | 5 at most | plan, pump mismatch assumed by the spur budget |
| osc | cover_low_mhz | 600 at most | specification, coverage |
| osc | cover_high_mhz | 800 or more | specification, coverage |
| osc | overlap_pct | 10 or more | specification, band overlap |
| regulator | ea_bw_mhz | 40 or more | plan, regulator closed-loop bandwidth |
| regulator | ea_ugf_min_mhz | 40 or more | plan, regulator crossover |
| regulator | ea_pm_deg | 60 or more | plan, regulator phase margin |
| regulator | gate_spare_v | 0.15 or more | plan, gate drive headroom |
| div_clamp | clamp_errors | 0 | plan, dividers at the clamp frequency |
| divider | divider_errors | 0 | plan, divider counting |
| supply | jitter_pp_ps | 30 at most (stretch 20) | specification, supply-induced jitter |

## 3 Results

Every figure below except the supply bench at slow_cold (section 5) comes from one run of benches/crossings.py (the code of commit 3864358) after `signoff extract signoff/pll_vco.toml pll_vco`, in the run folders build/runs/crossings-NAME/BENCH. The osc, regulator and supply figures simulate the extracted pll_vco, and all other figures come from the schematic. The figures are listed in the following table.

| Bench | Figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| cal | select_error_mv | 0.011 | 1.327 | 0.039 | 0.014 |
| cal | clamp_headroom_mv | 23.8 | 23.7 | 23.6 | 26.4 |
| cal | select_settle_ns | 37.2 | 59.2 | 23.2 | 27.7 |
| deadzone | deadzone_gain_ratio | 1.028 | 0.998 | 1.016 | 1.117 |
| deadzone | reset_margin_ps | 265.5 | 159.6 | 280.4 | 125.0 |
| bias | startup_pd_us | 0.036 | 0.382 | 0.376 | 0.017 |
| pump_iv | icp_var_max_pct | 0.87 | 1.22 | 1.28 | 1.03 |
| pump_iv | icp_mismatch_max_pct | 1.63 | 2.03 | 1.99 | 1.58 |
| osc | cover_low_mhz | 329.3 | 408.7 | 323.7 | 466.0 |
| osc | cover_high_mhz | 1264.2 | 1270.2 | 1067.4 | 1681.8 |
| osc | overlap_pct | 87.8 | 86.0 | 86.6 | 87.2 |
| regulator | ea_bw_mhz | 221.6 | 81.8 | 87.0 | 242.4 |
| regulator | ea_ugf_min_mhz | 114.2 | 42.4 | 43.1 | 118.4 |
| regulator | ea_pm_deg | 60.9 | 65.5 | 60.3 | 67.2 |
| regulator | gate_spare_v | 0.233 | 0.347 | 0.233 | 0.347 |
| div_clamp | clamp_errors | 0 | 0 | 0 | 0 |
| divider | divider_errors | 0 | 0 | 0 | 0 |
| supply | jitter_pp_ps | 29.02 | 17.58 | 24.61 | 16.95 |

The regulator bench takes its gate headroom at -40 C and vaux = 2.375 V whatever the header gives, so gate_spare_v depends only on the transistor corner. The supply bench held the PLL at 700 MHz in the band and at the lock point listed below, with trim code 3, which the bench then fixed (the code is now chosen by the bench, supply notes, section 1).

| Crossing | Band | vlock (V) | Kvco (GHz/V) | f (MHz) | vset ripple (mV) | vring ripple (mV) | jitter rms (ps) |
|---|---|---|---|---|---|---|---|
| slow_cold | 5 | 0.5745 | 1.818 | 701.33 | 0.350 | 0.416 | 9.63 |
| fast_hot_low | 1 | 0.5846 | 1.236 | 699.75 | 0.285 | 0.345 | 5.03 |
| ss_bcs | 4 | 0.5766 | 1.358 | 699.55 | 0.314 | 0.456 | 8.16 |
| ff_wcs | 1 | 0.6239 | 1.560 | 701.55 | 0.236 | 0.284 | 4.66 |

The CPU time of each run, as the script read it from the run's process, is given in the following table in minutes.

| Bench | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| cal | 0.21 | 0.26 | 0.24 | 0.24 |
| deadzone | 0.44 | 0.47 | 0.43 | 0.38 |
| bias | 0.13 | 0.12 | 0.12 | 0.13 |
| pump_iv | 0.05 | 0.05 | 0.03 | 0.05 |
| osc | 2.30 | 2.08 | 2.07 | 2.65 |
| regulator | 0.60 | 0.53 | 0.55 | 0.58 |
| div_clamp | 0.51 | 0.51 | 0.45 | 0.44 |
| divider | 1.36 | 2.48 | 1.16 | 1.45 |
| supply | 9.40 | 9.93 | 9.99 | 10.27 |

The runs took 55.5 CPU minutes in all. The diagnostic runs of sections 4 and 5 were not timed.

## 4 Misses

Every figure that missed its limit at a crossing in the runs of section 3, as read against the table of section 2, is listed in the following table. The supply misses were reduced by the output buffer's filtered rail (section 7), and the cal miss was repaired (section 4.1).

| Bench | Figure | Limit | Crossing | Value | Source |
|---|---|---|---|---|---|
| cal | select_error_mv | 1 mV at most | fast_hot_low | 1.327 mV (schematic), repaired in section 4.1 | cal bench settling band |
| supply | jitter_pp_ps | 20 ps at most, stretch | ss_bcs | 24.61 ps (extracted pll_vco) | specification, stretch row |
| supply | jitter_pp_ps | 20 ps at most, stretch | slow_cold | 29.02 ps (extracted pll_vco) | specification, stretch row |

The cal miss is at code 011, where vset sat at 0.71152 V against the 0.71285 V of vacc_hi. The same bench at tt, ss and ff (`benches/run_deck benches/blocks/cal.sp --corner C`, run folders build/runs/cal-tt, cal-ss and cal-ff, schematic) gave 0.010, 0.032 and 0.015 mV. vacc_hi is taken from the operating point and vset_011 from the transient with code 011 selected, so the difference is the tap's droop under the load on vset. The cal miss has since been traced and repaired (section 4.1). The supply stretch row gates nothing. With the buffer's filtered rail it is met at ss_bcs and missed by 0.32 ps at slow_cold (section 7).

### 4.1 Select error at fast_hot_low

The clamp reference sits only 23.7 mV above vacc_hi at fast_hot_low. With vacc_hi on vset, the clamp's ota is near balance and lifts its output cg to 83 mV, and the two short shunt devices, fast and hot, then draw about 40 nA through the tap. Diagnostic copies of the deck at fast_hot_low (folders under /tmp, not kept) gave the following select errors at 011: 1.327 mV as built, 0.003 mV with the shunt removed, 0.222 mV with the shunt's gates tied to vss, 1.327 mV with the closed-loop switch removed and 1.327 mV with that switch at 0.5 um length. A bleed of 0.25 to 1 uA on cg (one long device from vbnc) brought the error only to 0.8 mV and moved the clamp level by up to 6 mV, since the ota gives well under 1 uA of output current over tens of mV.

The shunt is needed only while vctrl is selected. pll_cal now holds cg at vss with a minimum device gated by sel0b, so every other source sees the shunt at zero gate drive. The cal bench after the change (commit 0bf0b22, schematic) gives the figures below, against those of the same bench before.

| Case | select_error_mv before | after | select_settle_ns before | after |
|---|---|---|---|---|
| slow_cold | 0.011 | 0.011 | 37.2 | 37.2 |
| fast_hot_low | 1.327 | 0.313 | 59.2 | 22.5 |
| ss_bcs | 0.039 | 0.010 | 23.2 | 24.0 |
| ff_wcs | 0.010 | 0.014 | 27.7 | 29.7 |

The closed-loop figures of the cal bench at tt, ss and ff are unchanged within their resolution (ishunt_ua 497.16, 463.30 and 525.47, clamp_err_075_mv -0.0001, -0.143 and 0), the load on vctrl at 0.55 V moved from 63 to 58 pA at tt and from -289 to -320 pA at ss, and `signoff sim signoff/pll.toml vring_max --corner ss,ff` gave 1.2883 V at ff, 105 C, 1.26 V, as in the last sign-off. cal-select-fast-hot-low has left the pending list.

## 5 Not run, and the repair at slow and cold

The supply bench did not run at slow_cold in the run above. It stopped in the chain deck that gives the bias nodes their starting voltages (the same deck as the loop bench uses), whose operating point failed through gmin and source stepping with a singular matrix at xea.cz. With 1 Tohm on every node of that deck, the operating point of the rippled deck failed next (timestep too small at xbias.vbp). Both decks now carry 1 Tohm shunts, as the characterisation's decks do (commit 83d7817). The bench then ran, but held the PLL at 719.4 MHz, more than 1% from 700 MHz: the ring's period still fell from 1.69 to 1.43 ns over the 24 ns of each tap run, so the lock point was read on a ring that had not reached speed. The edges 40 to 60 ns after the start of the rippled run also lay up to 8.6 ns off the line through the later ones (jitter_pp_ps = 9450). Below 0 C the tap runs and the settling before the measured window are therefore 84 ns longer, as the characterisation's first ring level is. The supply figure of section 3 comes from the run of benches/crossings.py with that change (`--crossings slow_cold --benches supply`, run folder build/runs/crossings-slow_cold/supply). The ff corner of CI is at -40 C as well, so its supply run carries the same change.

The following benches were not run at any crossing: cal_precharge, pfd_hold, pfd_jitter, div_range, div_jitter, osc_sweep, ea_off and vring_max among the block decks, and the loop, loop13, model, power and hold benches. pll_lf was therefore simulated only inside the supply bench, since its own deck is cal_precharge. vring_max runs in CI at -40 and 105 C and at both supplies at every corner, with the corner's own passives and vaux.

## 6 Other observations

No row or budget bears on the figures below, and they are given for the record. They come from the same runs, the Kvco and vring step figures with the extracted pll_vco (osc and regulator benches) and the others from the schematic (bias and cal benches).

| Figure | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| ib_cp from pll_bias (uA) | 6.30 | 15.71 | 14.86 | 7.18 |
| bias spread over vdd 1.14 to 1.26 V (%) | 6.9 | 4.7 | 7.3 | 6.0 |
| pll_bias core current with pd high (nA) | 0.03 | 191 | 32 | 0.7 |
| trim tap difference (mV) | 82.0 | 169.8 | 162.4 | 94.9 |
| load on vctrl in closed loop, pre low, vctrl at 0.55 V (pA) | -3.9 | 7148 | -279 | -32 |
| Kvco, band 0 and band 7 (GHz/V) | 1.247, 2.238 | 1.151, 1.921 | 0.998, 1.699 | 1.470, 2.574 |
| vring step overshoot, worst band (%) | 11.7 | 28.4 | 34.2 | 10.0 |
| vring step settling within 3 mV (ns) | 38.7 | 12.9 | 23.8 | 17.8 |

The regulator has the least margin of the blocks at the hot crossings. Its crossover is 42.4 MHz at fast_hot_low and 43.1 MHz at ss_bcs against 40 MHz, and its phase margin is 60.3 degrees at ss_bcs against 60 degrees, with a step overshoot of 34%. Band 0 at ss_bcs has a Kvco of 1.00 GHz/V, below the lowest value in the plan's measured range of 1.2 to 2.7 GHz/V. The bias current spans 2.5 times over the four crossings, and the trim tap difference 2.1 times, both of which feed the spread that the pump trim must cover. At ff_wcs the bias bench's 20 us supply ramp reaches 95% of ib_cp only at vdd = 1.158 V.

## 7 Supply bench with the buffer's filtered rail

The first two stages of pll_outbuf now run from a rail filtered by 0.73 kohm and 37 pF (supply notes, section 8). The supply bench was run again at the four crossings, one at a time, by `benches/crossings.py --crossings NAME --benches supply` on commit 19ad749 after `signoff extract signoff/pll_vco.toml pll_vco` (run folders build/runs/crossings-NAME/supply, extracted pll_vco, schematic elsewhere). The bench now chooses its trim code (supply notes, section 1), so the figures of section 3, made with code 3, are not a like-for-like before. The slow_cold case was therefore also run on commit 687b314, before the change, with the same command from a copy of that commit (build/base). The figures are listed in the following table.

| Figure | slow_cold before | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---:|---:|---:|---:|---:|
| jitter_pp_ps | 29.20 | 20.32 | 14.00 | 16.06 | 9.67 |
| jitter_rms_ps | 9.663 | 6.658 | 3.541 | 5.515 | 3.317 |
| band | 5 | 5 | 1 | 4 | 1 |
| code (logic_code) | 4 (4) | 4 (4) | 2 (2) | 2 (2) | 4 (4) |
| vlock_v | 0.5742 | 0.5742 | 0.5847 | 0.5773 | 0.6229 |
| kvco_ghz_v | 1.801 | 1.800 | 1.221 | 1.322 | 1.571 |
| f_mhz | 700.74 | 700.92 | 700.04 | 700.48 | 700.16 |
| vset_ripple_mv | 0.350 | 0.350 | 0.286 | 0.315 | 0.235 |
| vring_ripple_mv | 0.419 | 0.420 | 0.348 | 0.461 | 0.288 |
| cpu_minutes | 11.45 | 12.50 | 9.82 | 9.77 | 12.85 |

Every crossing meets the row (30 ps) with 9.7 ps or more to spare. The stretch aim of 20 ps is met at fast_hot_low, ss_bcs and ff_wcs and missed by 0.32 ps at slow_cold, which stays the worst case and is the figure to quote. A fit of a 20 MHz sine, a mean and a slope to the error at slow_cold gives 9.42 ps peak, and the rest spans 1.15 ps, so the remaining error is the ripple's own and not the rail's settling. The vset and vring ripple did not change, so the remainder comes through the regulator's paths and the buffer stages still on vdd. A filter of 52 pF in place of 37 pF gave 20.22 ps here (supply notes, section 8), so a larger capacitor alone does not recover the aim.

The paths were then separated at this crossing in copies of the bench's run folder (supply notes, section 8.1). The ring tap ph0 alone carries 14.86 ps and the buffer adds 5.65 ps in phase with it. Moving the third stage to the filtered rail gave 23.07 ps, and a second RC section gave 21.44 and 21.78 ps because the slower rail bows the first measured edges. A single section of 0.5 kohm and 74 pF bowed little and gave 19.50 ps at slow_cold in the bench itself (`python3 benches/crossings.py --crossings slow_cold --benches supply --extracted build/extracted/pll_vco.spice` on commit 3f368d9, band 5, code 3, run folder build/runs/crossings-slow_cold/supply), so the stretch aim is met at slow_cold with 0.50 ps to spare. The other three crossings were then run on this filter with the same command (commit ab59429, run folders build/runs/crossings-NAME/supply), side by side. Between 3f368d9 and ab59429 pll_ea was repaired (regulator slew notes), so these three crossings hold the new amplifier and slow_cold the old one. They gave the figures below, so every crossing met the 20 ps aim. Section 8 gives all four crossings on the same cells. The largest remaining path is the regulator's, outside the buffer.

| Figure | fast_hot_low | ss_bcs | ff_wcs |
|---|---:|---:|---:|
| jitter_pp_ps | 13.56 | 11.92 | 7.62 |
| band | 1 | 4 | 1 |
| code | 3 | 3 | 3 |
| f_mhz | 700.08 | 700.41 | 700.15 |
| cpu_minutes | 9.11 | 9.06 | 11.65 |

## 8 Supply bench with the common window

The supply bench's rippled run now opens its window at 120 ns at every temperature, three time constants of the buffer's filtered rail after the ring's start, and its curve's first level ends at 40 ns (regulator slew notes, section 5.3). The bench was run at the four crossings by `benches/crossings.py --crossings NAME --benches supply --extracted build/extracted/pll_vco.spice` on commit c92644e, each crossing a process of its own, side by side (run folders build/runs/crossings-NAME/supply, extracted pll_vco, schematic elsewhere). slow_cold was also run with the same command on commit 3f77b1a, whose window opened there at 124 ns. Every crossing holds the repaired pll_ea. The figures are given in the following table.

| Figure | slow_cold, 3f77b1a | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---:|---:|---:|---:|---:|
| jitter_pp_ps | 14.83 | 14.93 | 9.47 | 11.52 | 7.55 |
| band | 5 | 5 | 1 | 4 | 1 |
| code | 3 | 3 | 3 | 3 | 3 |
| vlock_v | 0.574 | 0.574 | 0.5848 | 0.5773 | 0.6229 |
| f_mhz | 700.52 | 700.44 | 700.16 | 700.56 | 700.00 |
| cpu_minutes | 27.13 | 29.17 | 25.41 | 24.97 | 26.65 |

Every crossing meets the stretch aim of 20 ps, with 5.1 ps to spare at slow_cold, which stays the worst case. The 19.50 ps of section 7 at slow_cold was made before the repair of pll_ea, and the same crossing gives 14.83 ps on the repaired cell with the earlier window. The figures at fast_hot_low and ss_bcs, whose window moved from 40 to 120 ns, fell by 4.09 and 0.40 ps against section 7, and ff_wcs, whose window moved from 124 to 120 ns, by 0.07 ps. The CPU minutes were read with four to six simulators on the 8 cores.
