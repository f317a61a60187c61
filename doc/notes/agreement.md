# Model agreement over N and corner

## 1 Design

The loop bench compares the loop model with the transistor loop after a 1 ns phase step (loop bring-up notes, section 1), and sign-off judges the row model_agreement at N = 16 on every corner. The agreement bench (benches/agreement.py, `make agreement`) runs the same loop bench at every N from 12 to 16 at tt, ss and ff outside CI. Each case has its own run folder (build/agreement/nN-CORNER) with its own characterisation, and pll_vco is taken from its extraction as sign-off gives it. The bench bounds its simulators to a count (`--processes`, 2 by default), because the characterisation runs its ring chains beside its other decks, and it appends one row a case to build/agreement/agreement.txt as each case ends. A case whose model_error_pct exceeds the limit of model_agreement, or whose lock_cycles falls below that of lock_corners, is a miss. Both limits are read from the locked limits file. A case that does not run is listed as such, and the bench then exits non-zero.

The first run at N = 14, tt, before any change (`benches/loop.py --corner tt --n 14`, commit 34a0f6a, schematic cells, run folder build/runs/loop14-tt) gave model_error_pct = 10.7 at cycle 5 and lock_cycles = 27, with the model error 15 to 35 ps below the transistors' over cycles 1 to 6. The four open points of the earlier runs were traced on that run and with short decks at one corner, and each is described below with its cause and fix.

## 2 Charge per cycle on the filter

The pump gain deck held vctrl on an ideal source and took the charge as the integral of its current. In the loop the pump drives pll_lf, and vctrl rises by about 10 mV on C2 during a 1 ns pulse. A trace deck made from the gain deck at tt, code 3, with vctrl at vmid (0.5975 V), ran the same cycles once held and once with the pump on pll_lf through a 0 V source used as an ammeter (commit 34a0f6a, schematic). The charges over t_div - t_ref are given in the following table.

| Error (ps) | Held (uA) | On pll_lf (uA) |
|---|---|---|
| +1000 | 23.00 | 21.64 |
| +700 | 22.88 | 22.06 |
| +400 | 22.56 | 21.73 |
| -400 | 24.40 | 23.62 |
| -700 | 23.66 | 22.91 |
| -1000 | 23.44 | 22.79 |

On the filter the pump delivers 4 to 6% less charge for late divider edges and about 3% less for early ones, while the zero-error charge is the same (-0.265 and -0.266 fC). The closed run at N = 14 shows the same loss. Its charge per cycle, taken from vctrl with the filter's R-C1 branch integrated from the fitted values, was 22.2 to 23.0 uA times the error over the first five cycles (1000 to 320 ps), against 24.30 uA for the pump_gain of code 3 in that run's characterisation. The model scaled the whole single-sided pulse by that small-error gain, so its loop gain over the first cycles of the step was 6 to 9% too high, and it settled faster.

The gain deck now runs twice. The held deck gives the narrow slope (pump_gain), the static offset and the reset overlap as before. A second deck drives pll_lf as pll_top does and takes the charge of each cycle from the voltages of vctrl and the C1 node with the fitted filter values, over errors of plus and minus 0.4, 0.7 and 1 ns. A least-squares fit of q = g_wide t + q_excess sign(t) gives the wide slope and the excess charge of a single-sided pulse, and the break at which the two lines meet is q_excess / (pump_gain - g_wide), bounded to 0 to 400 ps. Each code gets the record `pump_wide CODE SLOPE BREAK` (A and s). The model passes the narrow scale for the first BREAK of a pulse that opens alone and the wide scale after it, so the charge per cycle follows the narrow line near zero error and the wide line beyond the break. At tt the wide slope came out 0.957 to 0.968 times the DC current of each code and the break 67 to 121 ps (commit 10aecd8 with 100 ps steps in the held deck).

The zero-error charge read from the filter's node voltages (-0.42 fC at code 3) differed from the held deck's integral with 100 ps steps (-0.27 fC). With the 20 ps steps of section 3 the held deck gives an offset of 18.0 ps at tt, about -0.45 fC at code 3, close to the filter's reading. The offset and the reset overlap are taken from the held deck, whose source takes the charge exactly.

## 3 Steps of pump gain between codes

The narrow slope of the held deck stepped unevenly between codes where the DC currents step by 1.23 to 1.27. Two causes were found. The first measured cycle (-200 ps) followed a single settling cycle. The first cycle after the start carried 0.8 fC of its own on the filter and 0.05 fC in the held deck at tt, so both decks now wait two more cycles at zero error, which moved the narrow slope by up to 3.4% (code 0 at tt). The larger cause was the time step. The held deck at ff was run for codes 1 to 4 with a step limit of 100 ps and of 20 ps (commit 10aecd8, schematic), with the results given below.

| Figure | 100 ps | 20 ps |
|---|---|---|
| step of pump_gain, code 1 to 2 | 1.308 | 1.236 |
| code 2 to 3 | 1.225 | 1.227 |
| code 3 to 4 | 1.170 | 1.257 |
| charge at -200 ps, code 2 (fC) | -4.542 | -4.088 |
| charge at -200 ps, code 4 (fC) | -5.803 | -6.226 |

With 100 ps steps the -200 ps cycle alone moved by up to 10% between codes, and the slope of codes 2 and 3 sat 10% above the DC current against 1.5 to 7% for the others. The held deck now runs with a 20 ps limit, which about doubles its time (64 against 34 s of wall time for the four codes at ff). The wide deck kept 100 ps at first, because its errors are 2 to 5 times larger and its slopes stepped by 1.23 to 1.27 at ff with that limit. It now runs at 20 ps as well (section 10).

## 4 Static offset and the settled error

The characterised static offset was +12.3 ps at tt (18.0 ps with the finer steps of section 3), while the transistor runs end at -35 to -44 ps. The end of the run is not the static point. At N = 14 (the run of section 1) the transistor error reached -54.6 ps at cycle 20 and was still returning by about 1 ps a cycle at cycle 33, with vctrl falling by 7 to 8 uV a cycle. Its charge per cycle over cycles 16 to 25 was -1.58 fC at -54 ps, so the pump still removed charge every cycle, and the loop was in the slow tail of the type-II response, which decays with about R C1 (0.97 us). The held gain deck of that run predicts -1.58 fC there (-0.265 fC + 24.3 uA x -54 ps), and the deck with 20 ps steps -1.80 fC. The model gives the same tail from the same start (-50.0 ps at cycle 18 and -35.7 ps at cycle 33). After the change the model's error at cycle 20 lies 5 to 20 ps above the transistors' at tt and ss and 4 ps below at N = 14, ff, but 25 ps below at N = 12, ff, where the transistor tail is only -6 ps. The offset was not changed. The static point is reached only some microseconds after the step, beyond the closed run.

## 5 Kvco between the ring table's taps

The ring table holds five points a band at the tap levels, and the model reads the slope at the lock point from the monotone cubic between them. The lock band at N = 14, tt (band 3, lock point 0.5876 V) was run again with five levels 15 mV apart about the lock point, once with the table's timing and once with 72 ns of settling after each ramp (commit 34a0f6a, schematic). The results are given below.

| Figure | Value |
|---|---|
| cubic slope at 0.5876 V, from the table | 1.522 GHz/V |
| secant over 0.5726 to 0.6026 V, 15 mV levels with the table's timing | 1.526 GHz/V |
| same, 72 ns settling | 1.530 GHz/V |
| two open-loop runs of the bench, 0.58623 and 0.58756 V | 1.533 GHz/V |
| frequency at 0.5876 V, table cubic and 15 mV levels | 700.06, 702.04 MHz |

The table's slope lies 0.3 to 0.7% below the local slope, and its frequency 0.28% low, probably because each tap level follows a ramp of 60 to 90 mV where the trace's levels follow 15 mV. The trace was made on the schematic ring at tt only. The step model takes the measured f_open for the frequency, so only the slope enters the loop gain, and 0.7% is well inside the agreement. No change was made.

## 6 Model after the change

The model was run again on the transistor series of the N = 14 run with the gain records of the new decks (pump_gain, pump_wide and break from the tt decks of commit 10aecd8, the offset of that run), by `pllmodel step` and `pllmeas agreement` as the bench runs them. model_error_pct fell from 10.7 to 1.9. The largest difference over the compared cycles moved to cycle 2 (614.0 against 625.9 ps). Over cycles 6 to 12, which the metric does not compare, the model error now lies 7 to 12 ps above the transistors', where it lay between 15 ps below and 3 ps above before, so the model now settles slightly slower through the zero crossing. The cause of that difference is not traced.

The model bench was run at tt after the change (`benches/agreement.py --model-bench --corner tt --processes 1`, commit d0f8d53, pll_vco extracted, run folder build/agreement/model-tt), and its characterisation file is now tests/cases/char_tt.txt. Its rows are given in the following table beside the tt figures of the whole run of 83d7817, as the project's README gives them. Every row stays met.

| Row | Figure | Before (83d7817) | After (d0f8d53) |
|---|---|---|---|
| bandwidth_low | bw_min_mhz | 1.98 | 2.03 |
| bandwidth_high | bw_max_mhz | 2.03 | 2.08 |
| phase_margin | pm_min_deg | 67.7 | 67.4 |
| jitter (estimate) | jitter_rms_ps | 6.31 | 6.26 |
| lock_time | lock_time_us | 13.78 | 13.78 |
| monitor_error | monitor_error_counts | 0 | 0 |
| monitor_missed | monitor_missed | 0 | 0 |

The crossover rises by about 2.5% because the 20 ps steps and the settling cycles raise the narrow pump gain (24.89 against 24.30 uA at code 3). With the finer steps the static offset reads 18.0 ps at tt (12.3 ps before). The wide slopes came out 0.957 to 0.968 times the DC current of each code and the breaks 68 to 96 ps in the same run. The ss and ff corners of the model bench were not run after the change.

## 7 Agreement over N and corner

`make agreement` extracts pll_vco and runs every case in turn. For the time available the cases were run instead by the agreement bench in parts, two at a time with one simulator each, after `signoff extract signoff/pll_vco.toml pll_vco`. `benches/agreement.py --n 12 14 --corner tt ss --processes 1` ran on commit d0f8d53, and `--n 12 14 --corner ff`, `--n 15 --corner tt`, `--n 13 --corner tt` and `--n 16 --corner tt` with the same option on commits 690aa9a (with two documents edited and not yet committed), a8e88b3, 61e4758 and e9cf2da, which change only tests, documents and the bench's verdict, so their benches, characterisation and model are those of d0f8d53. The table gives each case as it ended, with pll_vco extracted and the other cells from their schematics, so every figure comes from those runs. No case missed. The column of the narrow gain alone repeats each case's model offline on its own transistor series and characterisation, with pump_wide set to pump_gain and no break (`pllmodel step`, then `pllmeas agreement`), which is the model without the wide slope.

| Case | model_error_pct (cycle) | narrow gain alone (%) | lock_cycles | band, code | Kvco (GHz/V) | final_error_ps | CPU (min) |
|---|---|---|---|---|---|---|---|
| N = 12, tt | 2.3 (5) | 14.0 | 27 | 1, 3 | 1.294 | -35.2 | 20.1 |
| N = 13, tt | 3.8 (5) | 12.5 | 27 | 2, 3 | 1.383 | -36.3 | 22.8 |
| N = 14, tt | 4.4 (5) | 11.9 | 27 | 3, 3 | 1.488 | -44.3 | 23.7 |
| N = 15, tt | 3.8 (5) | 12.7 | 27 | 4, 3 | 1.610 | -35.1 | 24.7 |
| N = 16, tt | 4.1 (5) | 12.9 | 27 | 5, 3 | 1.750 | -37.8 | 22.2 |
| N = 12, ss | 8.5 (5) | 5.6 | 27 | 5, 2 | 1.277 | -37.3 | 19.5 |
| N = 14, ss | 3.6 (5) | 6.5 | 27 | 6, 2 | 1.398 | -46.7 | 19.6 |
| N = 12, ff | 0.8 (2) | 15.6 | 24 | 0, 2 | 1.652 | -2.6 | 31.5 |
| N = 14, ff | 1.8 (1) | 10.8 | 26 | 0, 3 | 1.652 | -34.4 | 32.1 |

## 8 Remaining difference

With the wide slope the model follows the transistors within 2.1% over the first four cycles of every case run. From about cycle 4 on, where the error has fallen below 300 ps, the model error lies above the transistors' by up to 17 ps at tt, 21 ps at ss and 6 ps at ff, so the model is now slightly slower through the zero crossing. At ss this sets the worst cycle (8.5% at cycle 5 of N = 12), where the narrow gain alone gave 5.6%. In the N = 14 run of section 1 the closed run's charge per cycle at 140 and 81 ps (3.10 and 1.77 fC) lay within 4% of the two fitted lines, so the cause is likely elsewhere in the loop (the regulator lag, the loop delay or the ring's response to the fast part of vctrl are candidates), and it was not traced.

## 9 Cost and cases not run

The held gain deck now runs eight cycles a code with a 20 ps step limit, and the wide deck fourteen cycles a code, so each characterisation costs about 1.9 CPU minutes more at tt than the single held deck of six cycles. The decks of the N = 12, tt case, run alone again under /usr/bin/time on the shared machine, took 95 s (held) and 54 s (wide) against 39 s for the former held deck. The decks were not timed at ss and ff. Every bench that characterises a corner pays it, the loop bench in CI among them.

The cases not listed in the table of section 7 did not run, for lack of time: N = 13, 15 and 16 at ss and ff. The rows of the model bench were checked at tt only, and no whole sign-off run was made after the change.

## 10 Gain decks at the lock point

The wide deck's break was a small difference of two decks run at different steps and read at vmid only, while the loop runs at the lock point of its band. Both gain decks now run with a 20 ps step limit and hold vctrl at gain_vctrl, the lock point of the band in use, and the wide deck takes its charge from a 0 V source between the pump's output and pll_lf, integrated over each cycle as the held deck integrates its source (characterisation notes, sections 2 and 4). The offset and the reset overlap still come from the held deck.

The loop bench at N = 16, tt was run before and after the change (characterisation notes, section 5, commits e96cecf and 4cfd6c7, pll_vco extracted). Its gain records of code 3, which the logic picks there, are given in the following table.

| Figure | Before (vmid, 0.5975 V) | After (lock point, 0.5849 V) |
|---|---|---|
| pump_gain (uA) | 24.89 | 24.94 |
| wide slope (uA) | 22.62 | 22.62 |
| break (ps) | 70.7 | 88.0 |
| breaks of every code (ps) | 68 to 98 | 85 to 98 |
| pfd offset_s (ps) | 18.0 | 19.4 |
| model_error_pct | 4.5 | 4.3 |
| lock_cycles | 27 | 27 |

The wide slopes moved by 0.35% or less at every code, so the ammeter and the filter's node voltages agree on the slope. The break changed because the excess charge of a single-sided pulse is now read at the 20 ps step, and it now varies less from code to code. The new gain records alone, put into the before characterisation, take model_error_pct from 4.54 to 4.35% on the before transistor series.

The wide deck at 20 ps took 117.8 s of CPU at tt, run alone on the shared machine, against 55.9 s for the same deck at 100 ps. Its charge at +0.7 ns, code 3, differed by 1.2% between the two steps.

The agreement over N = 12 to 16 at tt, ss and ff was not run again after the change, so the table of section 7 still gives the decks of d0f8d53. The case of N = 12 at ss, where the wide slope made the agreement worse (8.5 against 5.6% with the narrow slope alone), was not run.

## 11 Every N and corner on the landed benches

`make agreement` was run for all fifteen cases on commit 2a82fef, each case as its own `benches/agreement.py --n N --corner C --processes 2` in its own output folder, eight cases at a time under the ngspice slots, with pll_vco extracted and every other cell schematic. Each case is the loop bench at that N and corner: its own partial characterisation (gain decks at the lock point, 20 ps step, the wide deck on the ammeter, only the trim codes that the calibration uses), the open-loop runs and the closed run after a 1 ns step, and the model from the same start. The later commits change the pending list, the documents, and the scheduling of an added code's held and wide gain decks, which now run side by side; no deck and no figure's computation changed. The table below supersedes those of sections 7 and 10, and it replaces the cases of section 9 that had not run.

| N | tt | ss | ff |
|---|---|---|---|
| 12 | 1.6% (27 cycles, band 1, code 3) | 5.4% (27, band 5, code 2) | 3.6% (25, band 0, code 2) |
| 13 | 3.9% (27, band 2, code 3) | did not run (see below) | 2.1% (28, band 0, code 3) |
| 14 | 1.9% (27, band 3, code 3) | 2.3% (27, band 6, code 2) | 3.3% (26, band 0, code 3) |
| 15 | 3.4% (27, band 4, code 3) | 5.9% (27, band 7, code 2) | 3.5% (26, band 0, code 3) |
| 16 | 4.1% (27, band 5, code 3) | 2.4% (26, band 7, code 2) | 3.6% (27, band 0, code 4) |

Each figure is model_error_pct, the largest difference of the model's and the transistors' phase errors as a share of the transistors' error over the cycles where that error is at least 20% of the step, with the reference cycles held within 100 ps in parentheses. Fourteen cases ran, every one within 6% and every one held 25 cycles or more, against 20% and 20 cycles. The worst is N = 15 at ss (5.9%, at cycle 5). Each case took 11.7 to 16.4 CPU minutes.

N = 13 at ss gave no figure. Its open-loop deck of the whole PLL (band 5, code 2, vctrl preset 0.5956 V) failed dynamic gmin, true gmin and source stepping, and the transient operating point stopped with every node at NaN ("timestep too small", trouble at the output buffer's node o2). The case also failed on commit fc183f5, before the changes of this section. It was listed in signoff/pending under its own key until the run of section 12.

One attempt was made on it. With 1 Tohm on every node of the loop decks (.options rshunt=1e12, as in the characterisation), the same deck converged by gmin stepping with vbp at 0.4928 V and vctrl at its preset, and the case gave 2.3% and 26 cycles (commit 31ceb83). But with the shunt the open-loop decks of N = 12 at tt (its second run, open2) and of N = 16 at ff, which converge without it, failed in the same way, and N = 16 at ff is the loop bench's sign-off case. The shunt was therefore taken out again, and the operating point of the whole-PLL deck was left as a finding: it converges or not with small changes of the deck, and its cause was not traced. A .nodeset of the bias from a blocks deck, or a start from a ramped supply, are the candidates that were not tried.

The tt cases of N = 12 to 15 were also run on commit 2f22eb5, with the gain decks of all eight codes in one held and one wide deck, before only the codes in use were simulated. They gave 1.8, 4.1, 2.1 and 3.6% against 1.6, 3.9, 1.9 and 3.4% here, with the same lock cycles, band, code, Kvco and gain_vctrl. The model now reads the PFD's static offset of code 3 alone, where it read the mean over eight codes (characterisation notes, section 4.1), and each case moved by 0.2 points.

## 12 N = 13 at ss with the held start

The case of section 11 that gave no figure now runs. Its decks solve their operating point with the dividers held by rst, both bias cores and pll_div8 held by .ic for the operating point and a start from gmin stepping, without node shunts (power-up notes, section 3). It was run by `make agreement AGREEMENT="--n 13 --corner ss"` on commit ea43010, which extracts pll_vco and runs the agreement bench with two simulators (run folder build/agreement/n13-ss). pll_vco is extracted and every other cell schematic. The open, open2 and closed decks each converged by dynamic gmin stepping and passed the operating-point check. The figures are given in the following table.

| Figure | N = 13, ss |
|---|---:|
| model_error_pct (worst cycle) | 2.3 (3) |
| lock_cycles | 27 |
| band, code | 5, 3 |
| vctrl preset after the open-loop runs (V) | 0.5925 |
| f_open (MHz) | 649.963 |
| Kvco (GHz/V) | 1.2721 |
| final_error_ps | -43.8 |
| CPU minutes | 11.53 |

The case is within the 20% and 20 cycles of model_agreement and lock_corners. It picks code 3 where the deck of section 11 had code 2, since the characterisation has changed since commit 2a82fef. The other fourteen cases of section 11 were not run again with the held start.
