# Logic notes

## 1 Checks

The logic is checked in three ways, and the commands are listed in the following table. The logic bench and the reset test also run under `signoff sim signoff/pll.toml logic`, which prints failures and unknown_outputs.

| Command | What it runs | Result when clean |
|---|---|---|
| `make lint` | Verilator lint with -Wall on rtl/*.sv | no warning, none waived |
| `make synth-check` | flat Yosys synthesis with read_slang, latch and hierarchy assertions | about 4350 cells, no latch |
| `make reset-test` | Icarus reset test, 17 samples of the 35 output bits | unknown_outputs = 0 |
| `build/bin/logic_bench CHAR` | Verilated pll_ctrl closed around the loop model | one line a named check, then failures |

The reset test was shown to count a fault. A scratch copy of rtl/ whose pre flip-flop had no reset value gave unknown_outputs = 1. The synthesis check was shown to fail on a scratch copy whose read multiplexer had lost its default branch and used a plain always block. Neither copy is kept.

## 2 Trim constant

The first reset value of G (2300, or 8.98 counts) came from the design point, a Kvco of 1.5 GHz/V over a 120 mV trim span at N = 14, and not from the measured pump gain, R and Kvco. It set the trimmed crossover too high. The results with both values are listed in the following table. Crossovers are from `pllmodel figures` on the tt characterisation that benches/model.py wrote from the schematic cells with estimated wire loads, and the failed checks are from the logic bench on that file and on the synthetic one.

| G | Codes at N = 12 to 16 | Crossover at tt | Failed checks, tt | Failed checks, synthetic |
|---|---|---|---|---|
| 2300 (8.98 counts) | 4, 4, 4, 4, 3 | 1.97 to 2.67 MHz | n_change_12_16 (2.72 MHz), n_change_16_12 (2.67 MHz) | trim_code_n16, n_change_12_16 (2.50 MHz) |
| 2016 (7.88 counts) | 3, 3, 3, 3, 3 | 1.88 to 1.97 MHz | none | none |
| 1970 (7.70 counts) | 3, 3, 3, 3, 3 | 1.92 to 2.13 MHz | none | none |

The value 2016 was the g_recentred figure of the tt characterisation before the replica of pll_ea was lengthened. The reset value is now 1970, the figure that the model printed for the tt characterisation with the longer replica and C1 at 304 pF. For tests/cases/char_tt.txt, made with C1 at 198 pF, it prints 1975, 0.25% away, which picks the same codes, and the last row of the table comes from that file (`pllmodel figures tests/cases/char_tt.txt` and `signoff sim signoff/pll.toml logic`). It must follow that figure whenever the pump, R or the ring change. With the drawn pll_vco (150 fF fixed load) and the repaired pll_ea, tests/cases/char_tt.txt was made again by the model bench at tt, and `pllmodel figures` on it prints g_recentred = 1987, 0.9% above the reset value, about a thirtieth of a trim step. The codes stay 3 at every N, the crossover spans 1.98 to 2.16 MHz, and the logic bench on that file fails no check, so the reset value was left at 1970.

## 3 Lock loss in the bench

A step of the ring table within the reach of the band does not lose lock. With the synthetic characterisation at N = 14, steps of 0.8 and 1.2 times were corrected within 8 reference cycles, and no 32-cycle window read 3 counts from 4N. The bench therefore steps the ring to 0.7 times, which the band cannot follow. Lock is lost, the fourth bad window recalibrates, and the loop locks again about 3 us later.

The sticky lock_lost bit is set one cycle after lock falls, and the registered read data shows it one cycle later again. A read must therefore come at least two cycles after the lock pin falls.

## 4 Release paired with the reference

Until the phase-aligned start of section 5, pll_sequencer raised hold with div_rst on a rising edge of the reference and lowered it on the falling edge after div_rst fell (hand-off notes, section 8). The logic bench checked this at N = 13 (A = 1) and N = 16 (A = 0) in release_paired_nN: from a cold start it runs to the rising edge on which div_rst falls, reads hold a quarter and three quarters of a period later, and reads the model's divider edges. It passed when hold was still high at a quarter period and low at three quarters, no divider edge falls between hold falling and the next reference edge, and the first divider edge after that reference edge lags it by less than 5.5 VCO cycles at N fref.

On tests/cases/char_tt.txt the clean logic passes both (first divider edge 1.43 ns after the reference edge at N = 13, 2.85 ns at N = 16). The bench was also run, outside the repository, on a scratch copy whose pll_sequencer was that of commit 53455b3, in which hold falls with div_rst. Both checks failed there: hold was low at a quarter period and a divider edge reached the released PFD before the next reference edge, the slip of the transistor hand-off (hand-off notes, section 4).

## 5 Release with the phase-aligned start

### 5.1 Rule

With the dividers held in their start state while div_rst is high (pll_count at c = M with div low, pll_presc at 100 for A = 0 and 000 for A > 0, its clock gated by rst sampled on a rising edge of clk_loc and passed on at the falling edge after it), the first div edge follows the N-th rising clk_loc edge counted from the one that samples rst low (dividers notes, section 2). rst falls 225 ps after reference edge e in the model, so the sampling edge lies 0 to 1 ring period after it, and the first divider edge lies between the pin delay less a ring period and the pin delay after edge e + 1, less the frequency error at the release times 20 ns. The transistors add the chain's clk-to-div delay (0.38 to 0.73 ns over the corners), which the model leaves out. No divider edge can come in the period before, so hold needs no lag behind div_rst. pll_sequencer now registers hold with div_rst on the rising edge, both rise and fall together, and the falling-edge flip-flop of section 4 is gone. Opening the loop is unchanged.

The two release checks of section 4 tested the half-period rule, under which hold had to be high a quarter period after div_rst fell, and the first divider edge came up to a prescaler cycle after the next reference edge. Under the new rule hold is low at a quarter period, and the first divider edge may lead that reference edge by up to a ring period, so both expectations changed. release_paired_n13 and release_paired_n16 now pass when hold falls on the same edge as div_rst and is low for the blocks a quarter period later, no divider edge comes between the release and half a reference period before the next reference edge, and the first divider edge lies in the start's window: between the pin delay less a ring period and the pin delay (plus 2 ps either side), less the frequency error at the release times the reference period, measured from the next reference edge. A first divider edge inside that window is the PFD's first pair with the next reference edge even when it leads it, so "before the next reference edge" is read as before that window.

### 5.2 Bench cases

The logic bench adds 45 named cases, start_nN_phasePP_dutyDD, for N = 12, 13 and 16 (A > 0, A = 0 with M = 3 and with M = 4), with the ring's phase at the reference edge on which div_rst falls moved to 0.1, 0.3, 0.5, 0.7 and 0.9 of a ring period after a rising clk_loc edge, and with the reference at 40, 50 and 60% duty. Each case runs a cold start of the Verilated logic to that edge. Its known answer is the first divider edge at t_e + (floor(x + f 225 ps) + N - x)/f, with x the phase set at the edge and f the ring frequency there. A case passes when the model gives that edge within 10 ps, the first error lies within 1.5 ns plus the frequency error at the release times 20 ns, the second divider period is N VCO cycles (the model's phase at each divider edge, within 1e-6 cycle), and no divider edge comes before the first pair. A copy of the model without the retimer, counting from the first rising edge after rst falls, failed 18 of the 45 cases. Four more checks read the trim pins on each reference edge from the release: start_code_reset (the reset value, off), start_code_written (code 2 for 10 pairs), start_code_long (code 0 for 96 pairs) and start_code_off (0 pairs, code 5 written) pass when the start code holds for exactly the number of pairs asked and the calibrated code follows on the next edge. A copy of the RTL that switched one edge early, with code 0 for 96 pairs as its reset value, failed start_code_reset and start_code_written. Neither copy is kept.

On tests/cases/char_tt.txt every case passed. The results are listed in the following table (logic bench on commit aed5a34 with the rising-edge sampling of section 8, model with the Verilated logic, tt characterisation). The duty cycle changed no figure, since only the rising reference edge moves a pin.

| N | Ring frequency error at the release | First divider edge after the next reference edge, over the five phases (ns) | Largest distance from the known answer (ps) |
|---|---:|---:|---:|
| 12 | -0.3% | -1.104 to +0.234 | 0.1 |
| 13 | -1.2% | -0.847 to +0.398 | 0.1 |
| 16 | +3.0% | -1.435 to -0.464 | 0.1 |

release_paired_n13 and release_paired_n16 gave their first divider edges 0.243 ns after and 0.586 ns before the next reference edge, 0.556 and 0.399 ns from the middle of the window, whose half width is 0.779 and 0.607 ns. On tests/cases/char_synthetic.txt every check passed as well.

### 5.3 Other checks

`make lint` gave no warning, `make synth-check` 4346 cells and no latch, and `make reset-test` unknown_outputs = 0, each on commit e149525. tests/faults/logic_n_change_keeps_lock.patch still applies to that pll_sequencer (`patch --dry-run -p1`, hunk at an offset of 22 lines). Applied to a scratch copy of the commit outside the repository, built and run on tests/cases/char_tt.txt, the bench failed n_change_12_16 and n_change_16_12 with lock not cleared, as it should. The flow bench on the changed logic (`signoff sim signoff/pll.toml flow -j 1` on commit e149525, 8.71 CPU minutes) gave setup_slack 0.9689 ns, hold_slack 0.0958 ns and 0 route violations, all met. `signoff sim signoff/pll.toml logic -j 1` on the same commit gave failures = 0 and unknown_outputs = 0.

## 6 Start code

### 6.1 Register

START (address 0x7) holds start_code (2:0) and start_cycles (15:8). pll_sequencer drives trim with start_code from the entry to acquire, through the first start_cycles pairs after hold falls, and with the calibrated code from the reference edge after them. start_cycles = 0 applies the calibrated code on the entry to acquire. The start code is applied at every entry to acquire and dropped on the edge after the sequencer leaves it. The reset value is 0x0000, which turns the start code off.

### 6.2 Choice from the model

The excursion is how far vctrl goes outside the span from its released level to its settled level (C1 at the end of the run), the figure vctrl_excursion_mv of `pllmodel handoff`. The hand-off runs started from the end of the characterised precharge (0.5987 V, ring 1.2% slow at N = 13 and 3.0% fast at N = 16) with the calibrated code 3, `--hold-delay 2.25e-10` and 1000 cycles, and with `--start-code C --start-cycles K` added (model, tests/cases/char_tt.txt, commit 97836ae, whose hand-off command is that of ffc09fb). Lock is the first reference edge from which the error stays within 100 ps for 20 cycles, counted from the edge on which rst falls, as benches/handoff.py takes it. The results are listed in the following table, as excursion in mV and lock in us at N = 13, then at N = 16.

| Start code | Held 16 pairs | Held 96 pairs |
|---|---|---|
| 0 | 11.8, 2.22; 25.2, 2.78 | 5.0, 2.14; 9.9, 2.56 |
| 1 | 9.3, 2.22; 20.2, 2.78 | 5.3, 2.16; 10.6, 2.68 |
| 2 | 6.9, 2.24; 15.4, 2.80 | 5.8, 2.20; 11.3, 2.76 |
| 3 (none) | 7.3, 2.24; 12.0, 2.80 | 7.3, 2.24; 12.0, 2.80 |
| 4 | 9.8, 2.26; 12.7, 2.82 | 9.8, 2.28; 12.7, 2.84 |
| 5 | 12.7, 2.26; 13.4, 2.82 | 12.7, 2.32; 13.4, 2.88 |

With the phase-aligned start the first error is under about 1.2 ns, and even code 5 stays well inside 30 mV at tt. A low code held for only 16 or 32 pairs is worse than none. The phase error keeps growing under the frequency error while the slow code acts, and the calibrated code then meets a larger error and gives a larger step through R (25.2 mV against 12.0 at N = 16 with code 0 over 16 pairs). Held for 96 pairs, code 0 gives the least excursion and the shortest lock at both N. The same runs with vctrl released 30 mV either side of the lock point, at both N, gave 20.9 mV at code 3 and 15.2 to 15.3 mV with code 0 over 96 pairs, but 39 to 43 mV with code 0 over 16 or 32 pairs, past the 30 mV. The calibrated code alone keeps the excursion within 30 mV in every case run, 20.9 mV at the worst with vctrl released 30 mV from the lock point, so the reset value turns the start code off, and a cold start needs no gain records of a code other than the calibrated one. Code 0 for 96 pairs is the setting to use where a closure starts further from the lock point. These are tt figures of the model alone; the excursion at fast_hot_low, where Icp x R is largest, was not run here, and the transistor hand-off table (hand-off notes) is the check of the reset value.

With the start code on, every model run with the logic would need the gain records of the start code as well as those of the calibrated code, and the characterisation would add two gain decks a characterisation for it. With the reset value off it needs none.

## 7 Model figures before and after

The figures before come from commit e896b1d, whose model is that of 490b64f with the excursion figure added: free-running prescaler, first divider edge on its next pout edge, hold half a period after div_rst. The figures after come from commit ffc09fb. Both are model figures on tests/cases/char_tt.txt (tt) and tests/cases/char_synthetic.txt, from `pllmodel figures CHAR --seed 1`, `build/bin/logic_bench CHAR` and `pllmodel handoff tests/cases/char_tt.txt --n N --band B --code 3 --vctrl 0.598679 --tap vctrl --hold-delay H --cycles 1000 --series OUT` with band 2 at N = 13 and band 5 at N = 16, H = 10.225 ns before and 0.225 ns after, and `--start-code 0 --start-cycles 96` for the start code rows. Each command took about 1 s of CPU time. The figures are listed in the following table.

| Figure | Before | After |
|---|---:|---:|
| lock_time_us, tt | 13.78 | 13.78 |
| lock_time_us, synthetic | 14.86 | 14.82 |
| monitor_error_counts, tt and synthetic | 0, 1 | 0, 0 |
| monitor_missed, tt and synthetic | 0, 0 | 0, 0 |
| bw_min_mhz to bw_max_mhz, tt | 2.025 to 2.081 | 2.025 to 2.081 |
| pm_min_deg, bw3db_max_mhz, tt | 67.44, 3.389 | 67.44, 3.389 |
| logic bench failures, tt and synthetic | 0, 0 | 0, 0 |
| frequency_step relock, tt and synthetic (us) | 15.02, 3.20 | 13.74, 3.20 |
| hand-off first phase error, N = 13 and 16 (ns) | +5.69, +3.93 | +1.14, -0.88 |
| hand-off lock, N = 13 and 16 (us) | 1.66, 2.96 | 2.24, 2.80 |
| hand-off lock with code 0 for 96 pairs, N = 13 and 16 (us) | | 2.14, 2.56 |
| hand-off excursion of vctrl, N = 13 and 16 (mV) | 41.7, 32.6 | 7.3, 12.0 |
| hand-off excursion with code 0 for 96 pairs, N = 13 and 16 (mV) | | 5.0, 9.9 |

The tt lock times stay on the 32-cycle grid of the lock flag, and the synthetic ones move where the phase re-enters the 100 ps window after the flag. At N = 13 the hand-off locks 0.58 us later than before although its first error is a fifth as large. The ring is 1.2% slow at the release. Before, the first divider edge came 5.7 ns late, and the up pulses of the first cycles (5.7, 4.9, 4.0 and 3.2 ns) charged C1 most of the way to the lock point, so the error fell from the first cycle on. Now the error grows from 1.1 to 1.6 ns over the first 0.2 us while the loop takes out the frequency error, and then settles at the loop's own rate. That gain came from the sign of the old start's lag, which a ring fast at the release would have reversed. The excursion, which is what the 30 mV bound is on, fell from 41.7 to 7.3 mV.

## 8 Start sampled on the rising edge

The dividers' first design retimed rst on the falling clk_loc edge, which put the first error at the pin delay plus the clk-to-div delay, within half a ring period, and missed 1.5 ns at ss (dividers notes, section 8.5). rst is now sampled on the rising edge and the prescaler is held one clock later, so the window is the pin delay plus the clk-to-div delay less 0 to 1 ring period. The model follows it in model/src/divider.cpp, and sections 5.1 and 5.2 give the new rule. On tests/cases/char_tt.txt (commit aed5a34, model) the 45 start cases put the first divider edge 1.435 ns before to 0.398 ns after the next reference edge, each within 1 ps of its known answer, release_paired_n13 and _n16 gave 0.243 ns after and 0.586 ns before it, and the logic bench failed no check on either characterisation. `pllmodel figures` gave the same lock_time (13.78 us), monitor_error_counts (0) and monitor_missed (0) as in section 7. The table of section 5.2 comes from this model.
