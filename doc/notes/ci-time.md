# CI time

## 1 Design

Every sign-off bench simulates each deck that it needs in its own run folder, on pll_top and pll_bias as the cells give them, and nothing is kept from one bench or one run to the next. The time of .ci/run is therefore the time of the decks themselves, and it is cut only by shorter decks. Every bench prints cpu_minutes, the CPU of its own process and of every child that it waited for (resource.getrusage), so ngspice, pllmeas, pllmodel and the flow's tools are all counted.

signoff starts the benches of the spec check in the order of their first rows, and the rows of the included limits file come before those of pll.toml. The benches therefore start as osc, model, supply, pump, power, loop, logic and flow, and then loop13, hold, ea_off and vring_max. The hold bench, whose ends at -40 and 105 C no other bench runs, starts near the end, so its longest corner sets the tail of the spec check. The planted faults run after the spec check, and pump_trim_leg_open runs the model bench at every corner again.

## 2 Run before the cuts

The whole spec check was run once with the kept runs gone, `signoff run signoff/pll.toml -j 4` on commit 3a94984 (the benches of 34a0f6a, every one printing its CPU minutes), started at 01:28 on a machine that six users shared, with 12 to 16 ngspice processes on its 8 cores for most of the run. Each bench ran with the extracted pll_vco and the other cells from their schematics. The CPU minutes that the benches printed are given in the following table, with the bench's wall time in parentheses.

| Bench | tt | ss | ff |
|---|---|---|---|
| osc, at -40 and 105 C | 2.09, 1.90 (2, 2) | 2.02, 1.82 (2, 2) | 2.41, 2.20 (5, 5) |
| model | 11.05 (18) | 9.68 (15) | 21.77 (37) |
| supply | 12.66 (38) | 12.89 (35) | 17.84 (47) |
| pump, six samples | 8.15 (2 to 3 each) | 8.33 (3 to 4 each) | 13.86 (4 to 7 each) |
| power | 21.87 (45) | | |
| loop | 23.75 (49) | 21.36 (45) | 34.62 (61) |
| logic | 0.01 | | |
| flow | 9.21 (12) | | |
| hold | 29.91 (20) | 24.59 (15) | 30.31 (14) |
| loop13 | 21.93 (28) | | |
| ea_off | 0.08 | 0.07 | 0.07 |
| vring_max, four runs a corner | 1.77 | 1.40 | 1.34 |

The loop bench at tt spent 11.86 of its CPU minutes on the characterisation, 3.09 on the chain's operating point and the two open-loop runs and 8.79 on the closed run, at ss 10.12, 2.89 and 8.35, and at ff 21.54, 3.64 and 9.44. The benches of the table took 351 CPU minutes. The spec check passed all 26 of its items in 8816 s of wall time, with four benches at a time on the shared machine. The three faults had not ended when this note was written (03:57), so their CPU minutes and wall time and the run's verdict are not given here.

Every figure that the spec check printed equals the README's figure at the README's resolution: range_low 539.8 MHz, range_high 972.2 MHz, band_overlap 85.3%, bandwidth_low 1.86 MHz (tt 1.98, ff 1.92), bandwidth_high 2.17 MHz (tt 2.03, ss 2.02), phase_margin 66.3 deg (tt 67.7, ff 67.9), jitter 7.58 ps (tt 6.31, ff 6.02), supply_jitter 23.58 ps (tt 19.05, ff 17.49), lock_time 14.60 us (tt 13.78, ss 14.02), monitor_error 1 count (tt 0, ss 0), monitor_missed 0, power 4.34 mW (4.337), lock_typical 27, lock_corners 26 at ss (ff 27), model_agreement 10.2% at tt (ss 6.5, ff 3.8), logic_bench and logic_reset 0, setup_slack 0.919 ns, hold_slack 0.101 ns, route_violations 0, hold_margin 43.5 mV at ff (tt 90.4, ss 60.7), lock_n13 27, vring_max 1.288 V, vring_unbiased 3.1 mV, vring_vaux_first 37.5 mV, ref_spur -73.20 dBc (tt -73.39, ss -73.89), kvco 2.81 GHz/V, and the stretch figures of the model and hold benches (hold_bandwidth_low 1.268 MHz at ss, tt 1.451 and ff 1.663, hold_bandwidth_high 2.848 MHz at tt, ss 2.623 and ff 2.716). The kept runs therefore changed no figure of these benches.

The loop, power and model benches of one corner each characterise the same blocks, and the hold bench characterises both ends of the temperature range at its corner. Every characterisation holds the jitter decks (about 1.6 CPU minutes at tt alone), which only the model bench's figures use, because `pllmodel` reads no file without its sigma records. The ring sweep is the longest part of each, and at ff most of it is the 100 ns that every band waits at its first level below 0 C. On a loaded machine the CPU minutes of a bench are 1.5 to 2 times those of the same bench alone (loop bring-up notes, section 8), so the measure of a deck's work used below is the number of time points that ngspice reports, which the load does not change.

## 3 Cuts

### 3.1 Power bench

The power row needs only the locked 800 MHz point at tt, and the bench no longer characterises the corner. It finds the band and the preset from its own short runs of the ring chain (pll_bias, pll_cal, pll_ea, pll_vco and pll_outbuf with the prescaler and pll_div8 as load), in the steps listed below.

| Step | Run | Result |
|---|---|---|
| 1 | taps deck of the characterisation | vacc_lo to vacc_hi, the trim taps and vmid |
| 2 | one transient with vctrl at vmid and the bank stepped from band 0 to band 7, each band read at the end of its 26 ns segment (the first ends at 16 ns, or 100 ns below 0 C) | frequency of every band at vmid |
| 3 | band | the highest band at or below 800 MHz at vmid, or the one above it where that is nearer, the pair on which the logic's search ends |
| 4 | one ring deck of that band at vtrim_lo, vmid and vtrim_hi | vset for 800 MHz on the segment about it, its slope, and the trim code that `pllmeas trim` gives from the difference at the trim taps with GAIN_DEFAULT of pll_ctrl |
| 5 | the loop bench's chain operating point and open-loop runs | divider edges and f_open, the preset moved once when f_open is more than 0.1% off |
| 6 | the locked run, unchanged | supply currents averaged over 20 reference cycles after 4 more, with the loop held within 100 ps over all of them |

The scan runs at 50 steps a cycle of 1 GHz, so the bands on either side of 800 MHz are read at the tools' resolution, and a band above 1 GHz gets at least 36 steps, which is enough to place it far above the target. The bench fails if the band it picks runs above 1 GHz at vmid. The trim deck runs at 50 steps a cycle of 1.3 times the band's frequency at vmid and fails if vtrim_hi runs faster.

The bench at tt (`signoff sim signoff/pll.toml power --corner tt -j 1` on commit f5147ea, extracted pll_vco, the other cells from their schematics) read 561.0 to 1012.2 MHz from band 0 to band 7 at vmid and picked band 5 and code 3, the band and code that the model's calibration gave at N = 16 in the model bench of section 2. The first open-loop run was within 0.1% of 800 MHz, and the loop held lock over all 24 cycles of the locked run. The bench gave total_mw = 4.337 (1.348 mW from vdd and 2.988 mW from vaux), against 4.34 mW in the README, and took 10.07 CPU minutes on the loaded machine. Its ngspice runs made the numbers of time points listed below.

| Run | Circuit | Time points |
|---|---|---|
| scan | ring chain | 10,220 |
| trim_b5 | ring chain | 3,771 |
| open | whole PLL | 6,139 |
| power | whole PLL | 25,936 |

The characterisation that the bench no longer makes held about 61,000 time points of ring chain at tt, 10,000 of the regulator deck and the jitter, pump, gain and precharge decks. What remains is mostly the locked run, whose length is set by the hold period, the 4 cycles of margin and the 20 averaged cycles, all unchanged.

### 3.2 Ring sweep

The ring sweep (benches/lib/characterise.py, function ring) runs one transient a band through the five tap levels. Band 7 used to run at the step for 2.5 GHz, the clamp's frequency at ff, -40 C, and every other band at the step for the top of the band two above it. A band now runs at the step for a bound close to its own top, as follows.

1. A short run of band 7 at vacc_hi alone, at 20 steps a cycle of 2.5 GHz and with the first level's length, reads the band's top. Band 7 then runs at the step for 1.05 times that frequency.
2. Band 6 runs next at the step for band 7's top. The other bands then run in two chains side by side, bands 5, 3 and 1 and bands 4, 2 and 0. Each band's bound is the top extrapolated from the two nearest bands above it among bands 7 and 6 and those already run in its chain, with the period taken as linear in the bank code, times 1.03. It is never above the top of the nearest band above.
3. A band that runs faster than its bound is run again at 1.03 times the top that it reached, and fails if it is still faster. No band has needed that in the runs below.

Every band still gets at least 50 steps a cycle at its top level, and the levels, ramps, windows and the first level's 100 ns below 0 C are unchanged. In the model bench at ff of section 2 the period fell by 54.3 to 59.0 ps from one band to the next, and the extrapolation without margin came within -0.1 to +0.5% of the measured tops, so a margin is needed. Running band 6 alone before the chains keeps five bands in a row on the longest path, as before, after the short top run.

The model bench at ff on commit 94d3134 (`signoff sim signoff/pll.toml model --corner ff -j 1`) ran the sweep in the time points listed below, against the model bench at ff in the run of section 2.

| Run | Before | After |
|---|---|---|
| ring_top | | 5,622 |
| band 7 | 25,544 | 19,619 |
| band 6 | 18,700 | 18,700 |
| band 5 | 18,692 | 16,213 |
| band 4 | 17,067 | 15,022 |
| band 3 | 15,660 | 13,853 |
| band 2 | 14,492 | 12,981 |
| band 1 | 13,419 | 12,158 |
| band 0 | 12,549 | 11,473 |
| sweep | 136,123 | 125,641 |

The sweep at ff is therefore 7.7% shorter. Most of it is still the 100 ns first level of each band, which the cut leaves as it is. With the tops of section 2 the same bounds give 18% fewer time points at tt and 24% at ss, where band 7 had run at 1.9 and 2.5 times the step that its top needs. No band ran faster than its bound. Every ring point moved by 0.04% or less, the most at band 7's vacc_hi (1810.23 to 1809.52 MHz), and band 6, whose step did not change, gave the same points. The bench then ran past its 45-minute guard on the loaded machine during the noise runs, so it printed no model figures. The model figures of the new ring table were taken instead with `pllmodel figures` on the ff characterisation file of section 2 with only its ring records replaced by those of the new sweep (section 4).

### 3.3 Hold bench

The hold bench calibrates at each end and locks at the other, for both directions and N = 12 and 16. Each end is therefore the calibration end of one case, and `pllmodel calibrate` and `pllmodel hold` read the whole characterisation file of the end, every band with at least five ring points and every pump and pump-gain code. The far end of one case can't be cut to the chosen band and pump current without dropping the other direction, which the hold_margin row covers. The bench keeps both full characterisations and gains only the shorter ring sweep.

### 3.4 Parts not cut

The loop bench's setup was not cut. Its open-loop run is 7 reference cycles of the whole PLL (about 6,100 time points at N = 16) against about 790 ns for the closed run, and it places the reference on the divider's edges, so the phase step depends on it. A second open-loop run is made only when the first is more than 0.1% off.

The jitter decks stay in every characterisation, although only the model bench's figures read the sigma records, because `pllmodel` reads no characterisation file without them. The first ring level at 100 ns below 0 C and the regulator deck's 100 ns wait stay as well, since they are tied to the slew of pll_ea (regulator noise notes, section 7).

## 4 Figures before and after

The row figures measured before and after the cuts are given in the following table. The ff model figures after the ring cut come from `pllmodel figures` on the ff characterisation file of the run of section 2 with its ring records taken from the new sweep, so they show the ring cut alone on otherwise equal records (model, extracted pll_vco).

| Row | Corner | Before | After | Source of after |
|---|---|---|---|---|
| power (mW) | tt | 4.337 | 4.337 | power bench, section 3.1 |
| bandwidth_low (MHz) | ff | 1.918 | 1.912 | model on the new ring table |
| bandwidth_high (MHz) | ff | 2.172 | 2.173 | model on the new ring table |
| phase_margin (deg) | ff | 67.95 | 67.95 | model on the new ring table |
| jitter (ps, estimate) | ff | 6.025 | 6.026 | model on the new ring table |
| lock_time (us) | ff | 14.6 | 14.6 | model on the new ring table |
| monitor_error (counts) | ff | 1 | 0 | model on the new ring table |
| monitor_missed | ff | 0 | 0 | model on the new ring table |
| bandwidth_3db (MHz) | ff | 3.456 | 3.456 | model on the new ring table |
| floor_simulated (dBc/Hz, estimate) | ff | -108.05 | -108.05 | model on the new ring table |

bandwidth_low at ff moved by 6 kHz (0.3%) at N = 15. The model's Kvco is the slope of the ring curve at the lock point, and a 0.02% move of neighbouring points 50 to 60 mV apart moves it by 0.3% (1.679 to 1.674 GHz/V). The move is below the 0.01 MHz to which the README gives the row, and ff is not the row's worst corner. monitor_error at ff fell from 1 count to 0 at N = 15, a move of one step of the integer count, which is the row's resolution. It was not traced further. The row's worst would then be 0 at every corner, against 1 count in the README, and it stays within its 3 counts. No other row moved at ff, and the other corners and benches were not run again with the cuts.

## 5 Budget

The savings expected over a whole run are estimated in the following table, in CPU minutes of the loaded machine of section 2. The ring sweep is taken as 60% of a characterisation below 0 C and 45% above, and its saving as the drop in time points of section 3.2.

| Cut | Characterisations or runs | Saving each | Saving |
|---|---|---|---|
| ring sweep at -40 C | 6 (model and loop at ff, the three cold ends of the hold bench, model at ff in pump_trim_leg_open) | about 0.9 | about 5.5 |
| ring sweep at 27 and 105 C | 10 (model and loop at tt and ss, loop13, the three hot ends of the hold bench, model at tt and ss in pump_trim_leg_open) | about 0.8 | about 8 |
| power bench | 1 | 11.8 (21.87 to 10.07) | 11.8 |
| total | | | about 25 |

The cuts therefore save about 25 CPU minutes a run. The spec check of section 2 took 351 CPU minutes, before the faults, which run the model bench at every corner again. The saving is therefore under a tenth of a whole run, and .ci/run stays far above 40 minutes on 8 cores. The parts that could meet it are listed below with their expected savings, and none of them is made here.

| Part | Expected saving (CPU minutes a run) | Condition |
|---|---|---|
| first ring level at 16 ns below 0 C, as above it | about 30 (the sweep at -40 C falls from 204 to 120 ns a band, in 6 sweeps) | pll_ea's start-up slew repaired (regulator noise notes, section 7) |
| jitter decks only in the model bench | about 15 (7 characterisations of the loop, loop13 and hold benches) | `pllmodel` reading a file without sigma records for calibrate and hold |
| hold bench started earlier | none in CPU, up to the length of one hold corner in wall time | signoff starting benches in another order than their first rows |

CPU time also grows with the load. With .ci/run starting 8 benches at once, most of them with two or three ngspice runs side by side, the benches took 1.5 to 2 times their CPU alone (loop bring-up notes, section 8).

## 6 Whole run after the cuts

The whole .ci/run of commit 0487d97 was made on a clean clone with an empty HOME on 8 cores, beside one outside-CI hand-off run (one ngspice process). That commit holds the cuts of section 3 together with the benches on pll_bias's real currents, the spur bench's own band scan over every trim code and the pump's wide gain deck in every characterisation. The CPU minutes that each bench printed are given in the following table.

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| osc (-40 C, 105 C) | 2.84, 2.57 | 2.70, 2.51 | 2.97, 2.70 | 16.3 |
| model | 12.98 | 11.63 | 22.64 | 47.2 |
| loop | 26.70 | 23.91 | 39.99 | 90.6 |
| loop13 | 25.04 | | | 25.0 |
| hold | 33.99 | 29.52 | 40.13 | 103.6 |
| supply | 11.10 | 10.93 | 15.44 | 37.5 |
| pump, 6 samples | 17.08 | 16.29 | 26.20 | 59.6 |
| vring_max, 4 points a corner | 1.92 | 1.22 (3 points) | 1.73 | 4.9 |
| ea_off | 0.11 | 0.11 | 0.10 | 0.3 |
| flow | 9.44 | | | 9.4 |
| logic | 0.01 | | | 0.0 |

The rows took 394.5 CPU minutes without the power bench and one vring_max point, which did not measure in that run (README, section 1). The power bench took 9.59 CPU minutes at tt after its repair, run alone by `signoff sim signoff/pll.toml power --corner tt` (total_mw 4.337, as before the cut). The run therefore costs more than the run of section 2 (351 CPU minutes), although the power bench and the ring sweep were cut. The spur bench's sweep of every code adds about 37 CPU minutes (reference-spur notes), and the wide gain deck about 2 a characterisation (agreement notes). The loop and hold benches at ff are the longest single benches at 40 CPU minutes each, because their ring sweep keeps its 100 ns first level below 0 C. The whole .ci/run took 90 minutes (04:07 to 05:37). The spec check took 4212 s, and its last bench other than the stopped vring_max point (loop at ff) ended at 05:10, 63 minutes after the start. The three faults took 1165 s after it, most of it the model bench at every corner in pump_trim_leg_open. The 40 minutes aimed at are therefore missed by more than a factor of two, and the parts listed in section 5 are still the ones that can close the gap.

## 7 Simulators and cores

In the whole run of section 6, .ci/run started the runs of signoff/pll.toml and signoff/pll_vco.toml side by side, each with `-j $(nproc)`, and a bench of pll.toml starts up to three ngspice runs of its own. Between 16 and 24 simulators therefore shared 8 cores, which cost 1.5 to 2 times the CPU of each bench alone. The number of simulators is now held at nproc by slots that every ngspice run of pllbench takes.

A slot is a lock file (slot-0 to slot-N, with N one less than nproc) in the folder pll-ngspice-slots under TMPDIR. pllbench.Run.ngspice tries every slot with a non-blocking flock, waits 0.1 to 0.3 s when all are taken, and tries again, holding its slot until ngspice exits. A wait has no limit of its own, so a bench that waits does not fail, and only its `minutes` guard bounds it. A folder that can't be made, a slot file that can't be opened and a lock that fails for any other reason than being held all stop the bench. A lock is freed by the kernel when its process ends, so a killed bench leaves no slot taken. pllbench.limit_ngspice still caps the runs of one process below that, for the agreement and power-split scripts.

The ring bench of pll_vco.toml is a plain deck that signoff simulates itself, outside pllbench. .ci/run therefore takes two slots for each configuration other than pll.toml before any run starts (slot-7 and slot-6 on 8 cores), starts that configuration with `-j 2`, and leaves the locks to its run alone, so they are freed when it ends. pll.toml then ran with twice as many jobs as cores, and now runs every run at once with the slot priority of section 9. The limits of each run are listed in the following table.

| Run | Jobs | ngspice processes at most |
|---|---|---|
| signoff/pll_vco.toml | 2 | 2, in the two slots held for it |
| signoff/pll.toml | 2 nproc | nproc less two while pll_vco.toml runs, then nproc |

The job count of pll.toml was first left at nproc. signoff sets OMP_NUM_THREADS=1 for its benches, and nproc then gave one slot, so the slot count is now read with `env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc`. pll.toml then ran with twice as many jobs as cores (section 8), so that more benches waited for slots at once and the long ones started earlier, and it now starts every run at once (section 9); a bench's guard counts the time that it waits. Every script outside CI that runs its decks through pllbench (agreement, power split, crossings, the block benches of `make bench-NAME`) takes the same slots, so a machine shared by several users of the project runs at most nproc simulators from all of them. The hand-off script starts its whole-PLL deck itself and takes no slot.

The slots and the .ci/run block are covered by the bench library tests, with a stand-in for ngspice that counts the runs alive at once, and a stand-in for signoff that reports which slots are held. No whole run was made with the slots, so their effect on the CPU minutes of section 6 and on the wall time of .ci/run is not measured.

## 8 Sign-off in 30 minutes

### 8.1 Changes

Each bench now simulates only what its rows read. The changes are listed below with the notes that give their runs.

| Change | Benches | Notes |
|---|---|---|
| every band at vmid in one scan transient, a full curve only for the bands that the logic uses, the model failing on a band it lacks and the bench adding its curve | model, loop, loop13, power, supply, hold | characterisation notes, section 3 |
| sigma decks in the model bench alone | loop, loop13, hold | characterisation notes, section 1 |
| both gain decks at 20 ps, at the lock point, the wide one on an ammeter into pll_lf | model, loop, loop13, hold | characterisation notes, section 4 |
| gain decks only for the trim codes that the model's runs use, one deck of each kind a code, side by side | model, loop, loop13, hold, check-bandwidth | characterisation notes, section 4.1 |
| each hold end characterised alone, with the curves and codes picked at the other | hold | temperature-hold notes, section 4 |
| spur codes 0, 4 and 7 simulated, and any code whose quadratic estimate lies within 1 dB of the worst | pump | reference-spur notes |
| pump_trim_leg_open caught by `make check-bandwidth` (the model bench's loop rows at tt without its noise decks) in place of the whole model bench at every corner | faults | section 8.3 |
| ngspice runs held to nproc by slots, pll.toml with twice as many jobs as cores | .ci/run | section 7 |
| every band and tap of the osc bench its own deck at 50 steps a cycle of its bound, read after 100 ns below 0 C | osc | oscillator notes, section 13 |
| the operating point of every deck that holds pll_bias checked before a figure is read | every bench | bias and calibration notes, section 8 |

The osc change and the operating-point checks add CPU; the others remove it.

### 8.2 Whole run

The whole .ci/run of commit bc01afc was made on a clean clone with an empty HOME on 8 cores with nothing else running, from 22:26 to 23:13 (2798 s). Both configurations ended SIGNOFF PASS, the spec check of pll.toml passed its 26 items in 2495 s, its three faults in 219 s, and pll_vco.toml ended in about 100 s beside it. The lock check was not applicable in that clone, which has no lock folder beside it. The CPU minutes that each bench printed are given in the following table, beside those of the run of section 6 (commit 0487d97).

| Bench | tt | ss | ff | Sum | Sum in section 6 |
|---|---|---|---|---|---|
| osc (-40 C, 105 C) | 8.74, 2.46 | 6.72, 2.02 | 10.24, 2.51 | 32.7 | 16.3 |
| model | 9.37 | 8.60 | 10.33 | 28.3 | 47.2 |
| loop | 15.61 | 16.36 | 17.18 | 49.2 | 90.6 |
| loop13 | 14.11 | | | 14.1 | 25.0 |
| hold | 17.89 | 20.32 | 16.00 | 54.2 | 103.6 |
| supply | 12.92 | 12.18 | 15.97 | 41.1 | 37.5 |
| pump, 6 samples | 13.17 | 12.96 | 23.63 | 49.8 | 59.6 |
| power | 12.53 | | | 12.5 | 9.6 (run alone) |
| vring_max, 4 points a corner | 1.92 | 1.79 | 2.16 | 5.9 | 4.9 |
| ea_off | 0.10 | 0.11 | 0.12 | 0.3 | 0.3 |
| flow | 10.79 | | | 10.8 | 9.4 |
| logic | 0.01 | | | 0.0 | 0.0 |

The rows took 298.8 CPU minutes against 404 in section 6 (394.5 and the power bench), and the faults 219 s of wall time against 1165 s. The loop bench spent 3.75 CPU minutes on its characterisation at tt (section 2: 11.86), 3.95 on the open-loop runs and 7.91 on the closed run. Every characterisation ran the gain decks of code 3 first, and the model then asked for code 2 or 4 in most of them (12 additions over 13 characterisations). The benches whose decks did not change took more CPU than in section 6 (supply 41.1 against 37.5, flow 10.8 against 9.4, power 12.5 against 9.6 alone), because 8 simulators ran on 8 cores for most of the run; the CPU minutes of this table are therefore those of a loaded machine, as in section 6.

The spec check started its benches in the order of section 1. The first 16 jobs (osc, model, supply and four pump samples) took the slots from the start, and the loop, loop13 and hold benches started 1038 to 1198 s after it. They then ran 17 to 24 minutes each among the other benches, and loop at ff ended last, at 2494 s. The run therefore missed the 40 minutes of this revision by 7 minutes, and the 30 aimed at by 17. At 298.8 CPU minutes on 8 cores the rows alone need at least 37 minutes of wall time, so no order of the benches can bring .ci/run under 40 minutes with these decks. The parts that remain are:

| Part | Expected saving | Condition |
|---|---|---|
| first ring level at 16 ns below 0 C and the regulator deck's 100 ns wait, in the osc bench and every characterisation | about 25 CPU minutes (the osc bench at -40 C took 25.7 of its 32.7) | pll_ea's slew repaired (design review, D1) |
| the long benches started first, by a slot that a bench of the loop or hold takes before the others | about 5 minutes of wall time (the tail after the last short bench) | a priority among the waiting benches, since signoff starts benches in the order of their first rows |
| supply bench's decks | not estimated | its decks were not examined in this revision |

A second whole .ci/run, of commit 32afba9 (the added codes' two gain decks side by side, no deck changed), was made on a clean clone beside the project's shared folder with an empty HOME and nothing else running, from 23:20 to 00:02 (2473 s). Both configurations ended SIGNOFF PASS with their lock checks passed, the spec check took 2181 s and the faults 205 s, and every row figure equalled that of bc01afc. Its benches printed 256.4 CPU minutes: osc 31.1 (at -40 C 7.75, 7.01 and 9.83), model 27.4 (8.95, 8.36, 10.06), loop 40.9 (13.08, 12.52, 15.34), loop13 11.2, hold 43.0 (14.22, 16.39, 12.39), supply 36.6 (10.77, 11.39, 14.40), pump 43.7 (tt 12.08, ss 11.40, ff 20.19), power 9.8, vring_max 4.1, ea_off 0.3 and flow 8.4. The same decks therefore cost 14% less CPU than in the first run, which shows how much the CPU minutes depend on the machine's state; that run missed the 40 minutes by 1, and the rows alone still need at least 32 minutes on 8 cores.

### 8.3 Faults

pump_trim_leg_open opens the switch of the t1 leg of pll_cp, which moves bandwidth_low. It ran the whole model bench at every corner, and it now runs `make check-bandwidth`: the model bench at tt with `--loop-only`, on pll_vco extracted by `signoff extract` into its own folder, judging bandwidth_low, bandwidth_high and phase_margin against the locked limits. The clean check gave bw_min 2.024 MHz, bw_max 2.080 MHz and pm 67.45 deg, and the patched copy bw_min 1.351 MHz, which the check reports as "bandwidth_low missed" (characterisation notes, section 4.1). At tt every N calibrates to code 3, which holds the t1 leg, so the fault is caught at the code in use.

### 8.4 Figures before and after

Every row of the run of section 8.2 is compared here with the README's figures of the run of commit 0487d97 (section 6), with the power and vring_max figures of the commits that repaired them.

| Row | Before | After | Moved by more than the resolution |
|---|---|---|---|
| range_low | 532.1 MHz (ff, 105 C) | 531.7 MHz | yes, 0.4 MHz: the osc bench's own decks (oscillator notes, section 13) |
| range_high | 995.2 MHz (ss, 105 C) | 996.1 MHz | yes, 0.9 MHz: as range_low |
| band_overlap | 83.8% | 83.7% | yes, 0.1 point: as range_low |
| bandwidth_low | 1.77 MHz (ff) | 1.78 MHz (tt 2.02, ss 1.86) | yes, 0.01 MHz, in the rounding of 1.775 MHz; not traced at ff (at tt the partial characterisation moved it by 0.09%, characterisation notes, section 5) |
| bandwidth_high | 2.08 MHz (tt) | 2.08 MHz (tt 2.08, ss 2.02) | no |
| phase_margin | 66.2 deg (ss) | 66.4 deg (tt 67.4, ff 68.4) | yes, 0.2 deg at ss; not traced |
| jitter (estimate) | 7.52 ps (ss) | 7.53 ps (tt 6.33, ff 6.30) | no, 0.01 ps |
| supply_jitter | 23.60 ps (ss) | 23.70 ps (tt 19.13, ff 17.62) | yes, 0.1 ps at ss; not traced (the supply bench now takes its band and code from a scaled curve, characterisation notes, section 3) |
| lock_time | 14.76 us (ff) | 14.70 us (tt 13.78, ss 14.04) | yes, 0.06 us at ff; not traced |
| monitor_error | 1 count (tt, ff) | 0 counts at every corner | yes, one count, the row's step (section 4) |
| power | 4.34 mW | 4.337 mW | no |
| lock_typical, lock_corners | 27, 26 (ss) | 27, 26 (ss) | no |
| model_agreement | 4.5% (tt) | 4.1% (tt, ss 2.4, ff 3.6) | yes: gain decks at the lock point and the PFD offset of the code in use (agreement notes, sections 10 and 11) |
| lock_n13 | 27 | 27 | no |
| hold_margin | 43.6 mV (ff) | 43.6 mV (tt 90.4, ss 60.7) | no |
| ref_spur | -63.62 dBc (ss, sample 1, code 7) | -63.72 dBc (ss, sample 1) | yes, 0.1 dB; not traced (the spur bench's own run of its cheaper sweep gave -63.74 dBc, reference-spur notes) |
| vring_max | 1.288 V | 1.288 V | no |
| vring_unbiased, vring_vaux_first | 0.5 mV, 37.4 mV | 0.5 mV, 37.4 mV | no |
| setup_slack, hold_slack, route_violations | 0.919 ns, 0.101 ns, 0 | 0.919 ns, 0.101 ns, 0 | no |
| logic_bench, logic_reset | 0, 0 | 0, 0 | no |
| hold_bandwidth_low, stretch | 1.233 MHz (ss) | 1.226 MHz (tt 1.485, ff 1.536) | yes, 7 kHz at ss; not traced |
| hold_bandwidth_high, stretch | 2.795 MHz (tt) | 2.788 MHz (ss 2.620, ff 2.716) | yes, 7 kHz at tt; not traced |

## 9 Slot priority and the run of 08d8d4e

### 9.1 Order of the simulators

signoff starts the runs of a configuration in the order of the locked file's rows, and the loop, loop13 and hold benches lead no early row. With 16 jobs they started 1038 to 1198 s into the spec check of section 8.2 and ended last. .ci/run now starts pll.toml with 16 jobs a core, so every run of the file starts at once, and the ngspice slots alone hold the simulators to one a core. A run that waits for a slot announces its priority, read from PLL_SLOT_PRIORITY, by a lock file in the slot folder, and a run takes a freed slot only while no run of a higher priority waits. A file whose owner has died is not locked and is removed by the next run that reads it. The levels that pll.toml gives are listed in the following table.

| Level | Benches | Reason |
|---|---|---|
| 3 | ea_off, vring_max | smallest, with guards of 10 minutes |
| 2 | loop, loop13, hold, model, supply, power | chains of 8 to 15 CPU minutes |
| 1 | osc, ea_pulse, reg | decks of a few minutes each |
| 0 | pump | 18 independent samples that fill the end of the run |

Runs of levels 0 and 1 wait most of the run behind the chains, and a bench's guard counts its wait, so their guards are 60 minutes. The library tests hold a higher waiter ahead of a lower run, let an equal or lower waiter pass, remove a dead waiter's file, give a freed slot to the one high run among four low ones, and fail on a garbled level.

### 9.2 Whole run

The whole .ci/run of commit 08d8d4e was made on a clean clone beside the project's shared folder with an empty HOME on 8 cores with nothing else running, from 03:22:21 to 04:03:13 (2452 s). Both configurations ended SIGNOFF PASS with their lock checks passed. The build took 34 s, the spec check of pll.toml passed its 31 items in 2114 s, its three faults took 253 s, and `make test` about 50 s. The commit holds the pll_ea, pll_bias, pll_outbuf and pll_cal repairs (regulator slew notes, temperature-hold notes section 6, supply notes section 8, crossing notes section 4.1), the hold bench at N = 12 to 16, and the new benches ea_pulse and reg (regulator bench notes). The CPU minutes that each bench printed are given in the following table, beside those of the run of 32afba9 (section 8.2).

| Bench | tt | ss | ff | Sum | Sum on 32afba9 |
|---|---|---|---|---|---|
| osc (-40 C, 105 C) | 8.73, 2.34 | 7.46, 1.93 | 10.92, 2.91 | 34.3 | 31.1 |
| model | 8.22 | 6.74 | 8.75 | 23.7 | 27.4 |
| loop | 13.43 | 12.15 | 14.92 | 40.5 | 40.9 |
| loop13 | 11.14 | | | 11.1 | 11.2 |
| hold, N = 12 to 16 | 15.06 | 13.37 | 12.56 | 41.0 | 43.0 (N = 12 and 16) |
| supply | 9.99 | 9.50 | 12.41 | 31.9 | 36.6 |
| pump, 6 samples | 12.67 | 11.99 | 20.77 | 45.4 | 43.7 |
| power | 8.28 | | | 8.3 | 9.8 |
| vring_max, 4 points a corner | 1.43 | 1.37 | 1.46 | 4.3 | 4.1 |
| ea_off | 0.09 | 0.09 | 0.08 | 0.3 | 0.3 |
| ea_pulse (-40 C, 105 C) | 2.54, 2.24 | 2.54, 2.38 | 4.31, 2.47 | 16.5 | new |
| reg (-40 C, 105 C) | 1.76, 1.40 | 1.58, 1.42 | 1.83, 1.18 | 9.2 | new |
| flow | 7.37 | | | 7.4 | 8.4 |
| logic | 0.01 | | | 0.0 | 0.0 |

The rows took 273.8 CPU minutes, 17 more than on 32afba9 with 26 more for the new benches, and the spec check took 2114 s against 2181 s. At 273.8 CPU minutes on 8 cores the rows need at least 2054 s, so the priority left 60 s of idle slots. The benches of level 2 ended between 814 and 1610 s, the oscillator's cold runs at 1731 to 1956 s, and the pump's last sample at 2114 s. The run therefore missed the 40 minutes by 52 s, and the 30 aimed at by 11 minutes.

The faults took 253 s against 205 s, because signoff runs `make check-bandwidth` on the clean copy (129 s) before the patched one (124 s), and the 50 s of `make test` run after both configurations. A run of `make check-bandwidth` alone on the same clone took 111 s, of which the chain scan (42 s), the curves of bands 1 to 5 side by side (34 to 46 s) and the gain decks of code 3 (17 s) take 105 s. The parts that remain are listed in the following table.

| Part | Expected saving | Condition |
|---|---|---|
| `make test` beside the sign-off instead of after it | about 50 s | .ci/run starts it after the build and reports it after the verdicts |
| the fault check's scan and curves split into decks that run side by side | about 100 s over the clean and patched checks | the fault runs alone on the machine, so its wall time is its chain |
| first ring level of 100 ns below 0 C in the osc bench and the characterisation | about 12 CPU minutes in the osc bench alone | vset settles on its tap within about 35 ns after the pll_ea repair, so a common first level near 35 ns at both temperatures (regulator slew notes, section 5) |

### 9.3 Figures before and after

Every row of the run of 08d8d4e is compared below with the run of 32afba9 (section 8.2). The cells changed between the two, so most moves are the circuit's and not the benches'.

| Row | 32afba9 | 08d8d4e | Cause of the move |
|---|---|---|---|
| range_low | 531.7 MHz (ff, 105 C) | 531.7 MHz | none |
| range_high | 996.1 MHz (ss, 105 C) | 995.7 MHz | pll_outbuf's filtered rail (supply notes, section 8) |
| band_overlap | 83.7% | 83.8% (ff, 105 C) | as range_high |
| bandwidth_low | 1.78 MHz (ff) | 1.83 MHz (tt 2.04, ss 1.94) | pump core of pll_bias (temperature-hold notes, section 6) |
| bandwidth_high | 2.08 MHz (tt) | 2.10 MHz (ss, tt 2.09, ff 2.10) | as bandwidth_low |
| phase_margin | 66.4 deg (ss) | 65.8 deg (ss, tt 67.4, ff 68.3) | as bandwidth_low |
| jitter (estimate) | 7.53 ps (ss) | 7.60 ps (ss, tt 6.31, ff 5.86) | as bandwidth_low |
| supply_jitter | 23.70 ps (ss) | 12.93 ps (tt, ss 12.03, ff 11.01) | pll_outbuf's filtered rail |
| lock_time | 14.70 us (ff) | 14.50 us (ff, tt 13.78, ss 14.02) | as bandwidth_low |
| monitor_error | 0 counts | 1 count (ff) | not traced, within the row's step |
| power | 4.337 mW | 4.949 mW (1.369 vdd, 3.579 vaux) | pll_ea's gate drive at 32 x ib (regulator slew notes, section 1) |
| lock_typical, lock_corners | 27, 26 (ss) | 27, 26 (ff) | within one cycle |
| model_agreement | 4.1% (tt) | 2.8% (ss, tt 2.5, ff 1.8) | not traced |
| lock_n13 | 27 | 27 | none |
| hold_margin | 43.6 mV (ff) | 43.4 mV (ff, tt 78.4, ss 59.5) | N = 12 to 16 and the pump core |
| hold_bandwidth_low | 1.226 MHz (ss), stretch | 1.729 MHz (ss, tt 1.908, ff 1.904), binding | the pump core |
| hold_bandwidth_high | 2.788 MHz (tt), stretch | 2.299 MHz (ff, tt 2.197, ss 1.954), binding | the pump core |
| ref_spur | -63.72 dBc (ss, sample 1) | -67.90 dBc (ss, sample 3) | the pump core lowers the pump current at ss, 105 C by about 15% |
| vring_max | 1.288 V | 1.287 V | within 1 mV |
| vring_unbiased, vring_vaux_first | 0.5 mV, 37.4 mV | 0.5 mV, 61.8 mV (ff) | the wider gate-drive load of pll_ea; not traced further |
| setup_slack, hold_slack, route_violations | 0.919 ns, 0.101 ns, 0 | 0.919 ns, 0.101 ns, 0 | none |
| logic_bench, logic_reset | 0, 0 | 0, 0 | none |
| ea_pulse, reg_bandwidth, reg_margin | not run | 0.199 mV (tt, -40 C), 49.0 MHz (ss, -40 C), 90.3 deg (ss, -40 C) | new rows |

### 9.4 Whole run of 4083b94

Commit 4083b94 takes two of the parts of section 9.2 that change no deck: .ci/run builds with one make job a core and runs `make test` beside the sign-off (the tests run no simulator, and pass with ngspice taken off the PATH), and the osc bench waits at the chains' level 2, since its cold runs take 7 to 11 CPU minutes and ended last but one at level 1. Its whole .ci/run was made on a clean clone beside the project's shared folder with an empty HOME on 8 cores with nothing else running, from 04:15:56 to 04:52:25 (2189 s, 36.5 minutes). Both configurations ended SIGNOFF PASS with their lock checks passed, every row figure equalled that of 08d8d4e, the build took about 10 s, the spec check 1983 s, its three faults 196 s, and the tests ended 70 s after the build, beside the sign-off. The CPU minutes that each bench printed are given in the following table.

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| osc (-40 C, 105 C) | 7.28, 2.19 | 6.62, 1.93 | 9.35, 2.41 | 29.8 |
| model | 8.14 | 6.73 | 8.97 | 23.8 |
| loop | 11.63 | 11.05 | 13.80 | 36.5 |
| loop13 | 10.35 | | | 10.4 |
| hold, N = 12 to 16 | 15.08 | 12.78 | 12.32 | 40.2 |
| supply | 10.46 | 10.05 | 12.64 | 33.2 |
| pump, 6 samples | 10.95 | 10.18 | 18.33 | 39.5 |
| power | 8.84 | | | 8.8 |
| vring_max, 4 points a corner | 1.26 | 1.28 | 1.28 | 3.8 |
| ea_off | 0.08 | 0.08 | 0.08 | 0.2 |
| ea_pulse (-40 C, 105 C) | 2.14, 1.84 | 2.23, 1.85 | 3.41, 2.27 | 13.7 |
| reg (-40 C, 105 C) | 1.36, 1.17 | 1.43, 1.06 | 1.57, 1.00 | 7.6 |
| flow | 7.26 | | | 7.3 |
| logic | 0.01 | | | 0.0 |

The rows took 254.7 CPU minutes against 273.8 for the same decks on 08d8d4e, 7% less, which is again the machine's state (section 8.2). At that CPU the rows need at least 1910 s on 8 cores, and the spec check took 1983 s. The osc bench's runs ended by 1345 s, the chains by 1703 s, ea_pulse and reg by 1664 s and the pump's last sample at 1983 s. The run meets the 40 minutes by 3.5 minutes and misses the specification's 30 by 6.5. What remains towards 30 minutes is the fault check's chain (section 9.2) and the cold first level, which waits for vset's settling on its tap (regulator slew notes, section 5).

## 10 Run of d5c8397 on a slower machine

Commit d5c8397 gives every bench one first ring level of 40 ns and the supply bench a window from 120 ns at every temperature (regulator slew notes, section 5.3), and adds the planted fault ea_gate_load_narrow, which runs ea_pulse at six points (regulator bench notes, section 8). Its whole .ci/run was made on a clean clone beside the project's shared folder with an empty HOME on 8 cores with nothing else running, from 08:02:46. signoff/pll_vco.toml ended SIGNOFF PASS. In signoff/pll.toml the spec check ended after 3607 s with 30 of 31 rows passed and ref_spur as an error, because no pump sample had finished when the pump bench's guard of 60 minutes ran out. The pump's samples have the lowest slot priority, so they waited for slots behind every other bench. The guards of the benches that wait for slots are now 110 minutes (commit 48755ae). No whole run was made after that change.

The machine was slower than that of section 9.4. Benches whose decks did not change took 2.1 to 2.5 times their CPU minutes of the run of 4083b94 (flow 16.53 against 7.26, vring_max 8.14 against 3.8, ea_off 0.51 against 0.2), so the run's wall time does not compare with section 9.4. The CPU minutes that each bench printed are given in the following table, with the sum divided by 2.28, the flow bench's ratio, beside the sum of section 9.4.

| Bench | tt | ss | ff | Sum | Sum / 2.28 | 4083b94 |
|---|---|---|---|---|---|---|
| osc (-40 C, 105 C) | 8.78, 7.88 | 7.21, 6.37 | 9.94, 9.49 | 49.7 | 21.8 | 29.8 |
| model | 16.88 | 14.93 | 15.02 | 46.8 | 20.5 | 23.8 |
| loop | 26.06 | 24.12 | 27.76 | 77.9 | 34.2 | 36.5 |
| loop13 | 22.46 | | | 22.5 | 9.9 | 10.4 |
| hold, N = 12 to 16 | 26.76 | 23.34 | 21.21 | 71.3 | 31.3 | 40.2 |
| supply | 26.58 | 25.82 | 26.08 | 78.5 | 34.4 | 33.2 |
| power | 19.44 | | | 19.4 | 8.5 | 8.8 |
| vring_max, 4 points a corner | 2.59 | 2.67 | 2.88 | 8.1 | 3.6 | 3.8 |
| ea_pulse (-40 C, 105 C) | 5.30, 4.46 | 5.08, 5.04 | 8.98, 5.36 | 34.2 | 15.0 | 13.7 |
| reg (-40 C, 105 C) | 2.52, 2.73 | 2.53, 2.40 | 3.17, 2.46 | 15.8 | 6.9 | 7.6 |
| flow | 16.53 | | | 16.5 | 7.3 | 7.3 |

The pump bench gave no figure and is left out. Scaled by the flow bench, the benches above took 194 CPU minutes against 215 for the same benches in section 9.4, about 10% less. The osc bench fell most, since its cold runs read from 40 ns instead of 100 ns, and the hold bench, whose cold end now starts on the 40 ns level. The supply bench rose by about 4%, since its rippled run at 27 and 105 C is 80 ns longer. The scaling is an estimate, because the load of a whole run moves the CPU minutes of a bench by up to a factor of two (section 2).

The rows that moved by more than their printed resolution against the run of 4083b94 are listed in the following table (worst figure and where, extracted pll_vco and schematic elsewhere). Every other row gave the figure of 4083b94 within its resolution, and each of the 30 rows with a figure is met.

| Row | 4083b94 | d5c8397 | Cause |
|---|---|---|---|
| range_low | 531.7 MHz, ff, 105 C | 532.21 MHz, ff, 105 C | osc window from 40 ns, vset settled on its tap |
| range_high | 995.7 MHz, ss, 105 C | 997.56 MHz, ss, 105 C | the same |
| supply_jitter | 12.93 ps, tt (ss 12.03, ff 11.01) | 10.81 ps, ff (tt 8.89, ss 9.11) | window from 120 ns, the start left out at 27 and 105 C |
| model_agreement | 2.8%, ss | 2.6%, ss | first ring level of 40 ns at 105 C |
| hold_bandwidth_high | 2.299 MHz, ff | 2.365 MHz, ff | first ring level of 40 ns at both ends |
| bandwidth_high | 2.10 MHz, ss | 2.107 MHz, tt | first ring level of 40 ns |

The pump bench, which gave no figure in the whole run, was then run alone on the same machine with nothing else running by `signoff sim signoff/pll.toml pump -j 8` on commit fc6d45f, whose decks are those of d5c8397. ref_spur gave -68.23 dBc at ss, sample 3 (18 values from -75.59 to -68.23 dBc), against -67.90 dBc at ss in 4083b94, and the bench's 18 samples took 16 minutes of wall time. hold_bandwidth_high keeps 0.135 MHz to its limit of 2.5 MHz. The causes are those of the changed decks, and no row was traced further.

## 11 Landing run of 3611c54 and the machine

The landing CI of commit 3611c54 (the benches of d5c8397 with the 110-minute guards) passed on a clean clone in 4137 s, 69 minutes, with SIGNOFF PASS on both configurations. Its log was not kept, so its CPU table is not given here. The run misses the 40 minutes that the sign-off work holds the run to, and the 30 that the specification aims at, by 29 and 39 minutes. The gap stands in signoff/pending under the key ci-time.

The machine was measured with single benches, alone and eight at a time, to separate its speed from the load of a whole run.

| Run | CPU minutes | Same bench in a whole run |
|---|---|---|
| `signoff sim signoff/pll.toml ea_off --corner tt -j 1`, alone | 0.12 | 0.08 (4083b94), 0.51 (d5c8397) |
| the same, eight copies at once | 0.13 to 0.14 each | |
| `signoff sim signoff/pll.toml ea_pulse --corner ff --at temp=-40 -j 1`, alone, on 3611c54 | 5.41 (3 min 39 s of wall time) | 3.41 (4083b94), 8.98 (d5c8397) |

A bench alone here therefore takes about 1.5 to 1.6 times the CPU that it took inside the whole run of 4083b94, and a whole run adds about 1.7 times more for the larger decks, where eight small decks at once add almost nothing. The eight processors of this machine thus give about the throughput of five, and the rows' 254.7 CPU minutes of 4083b94 become about 400 here. Meeting 40 minutes on this machine needs about 40% less simulation than the run of 4083b94, which met them on the earlier one. No cut of that size was found that keeps every row's decks whole (sections 3 to 10 list the cuts made and those left), so the row stays pending.

## 12 Whole run of e400ff3

Commit e400ff3 adds the powerup bench (two whole-PLL decks from zero rails at each corner, power-up notes) and the paired release. Its whole .ci/run was made on a clean clone with an empty HOME on this machine from 14:55:05 to 16:39:32 (6267 s, 104 minutes), with one hand-off run of about 15 minutes beside its start. Both configurations ended SIGNOFF PASS: pll_vco passed its six checks, and pll.toml passed its 32 spec items in 5428 s and its 4 faults in 813 s; make test passed. power_up gave 728.7 ns (ss). The powerup bench took 21.5 to 36.8 CPU minutes a corner in its single runs (power-up notes, section 2), so it adds roughly a tenth to the run. The run is 16 minutes inside the 120 that a landing may take, and the CPU table of its benches was not read before this note was written.

## 13 Landing run of 0c36362 and the whole run of 774c0d2

The landing run of 0c36362 failed after 3039 s: the hold bench at ss and the reg bench at ss, -40 C found no operating point in their characterisation decks on the prescaler with the reset devices, and every other row passed (bias and calibration notes, section 10.5). With pll_div8 held in those decks and the regulator's loop-gain deck holding the prescaler by rst, the whole .ci/run of 774c0d2 was made on a clean clone beside the project's shared folder with an empty HOME on this machine, from 04:29:13 to 05:47:04 (4671 s, 78 minutes). Three or four whole-PLL hand-off runs (hand-off notes, section 12) and a few short ring decks ran beside it for most of that time, so its times are longer and its CPU minutes somewhat higher than an idle machine would give. Both configurations ended SIGNOFF PASS: pll_vco passed its six checks (spec 163 s), and pll.toml passed its 32 spec items in 4050 s and its 4 faults in 607 s; make test passed. The power_up row gave 726.9 ns at ss (tt 536.9, ff 380.5), with vaux late 604.3, 454.5 and 348.5 ns from vaux, and no pout edge while rst was high in any deck.

The CPU minutes that each bench printed, summed over its runs, are given in the following table.

| Bench | Runs | CPU minutes |
|---|---|---:|
| powerup | tt, ss, ff | 56.39 |
| loop | tt, ss, ff | 54.34 |
| pump | 18 samples | 52.86 |
| hold | tt, ss, ff | 52.03 |
| supply | tt, ss, ff | 51.56 |
| model | tt, ss, ff | 32.12 |
| osc | 6 | 30.20 |
| ea_pulse | 6 | 22.54 |
| loop13 | tt | 16.01 |
| power | tt | 13.92 |
| reg | 6 | 11.13 |
| flow | 1 | 10.48 |
| vring_max | 12 | 5.36 |
| ea_off | tt, ss, ff | 0.34 |
| logic | 1 | 0.02 |
| all rows | | 409.30 |

The rows took 409 CPU minutes on this machine, against the 330 that the plan budgets and the 328 that the clean-clone run of 490b64f gave on an idle 8-core machine (Design review of the plan, section Review of the closing and the power-up). The two are not the same measure: a single bench ran about 1.6 times slower on this machine than in the whole run of 4083b94 (section 11), and this run shared its cores with the hand-off runs. No run of this commit on an idle machine was made, so whether the rows fit the 330 minutes is not shown here. The CI time stays in signoff/pending.

### 13.1 Whole run of 64436d0 on an idle machine

The commits after 774c0d2 change the hand-off bench (outside CI), pllmodel's handoff command (which no sign-off bench calls), the bench library's tests and documents. A whole .ci/run of 64436d0 was made on a clean clone with an empty HOME on this machine with nothing else running, from 06:36:40 to 07:26:45 (3005 s, 50 minutes). Both configurations ended SIGNOFF PASS: pll_vco passed its six checks (spec 125 s), and pll.toml passed its 32 spec items in 2637 s and its 4 faults in 353 s; make test passed. Every row figure equalled that of 774c0d2 to the printed digit. The rows took 339.31 CPU minutes: powerup 54.22, loop 41.98, hold 41.65, supply 41.61, pump 40.74, model 27.54, osc 26.14, ea_pulse 16.46, loop13 11.93, flow 11.64, power 10.38, reg 8.56, vring_max 6.09, ea_off 0.35 and logic 0.02. The 330 CPU minutes that the plan budgets are missed by 9.3 on this machine. The run misses the 40 minutes that the sign-off work holds it to by 10, and the specification's 30 by 20, so ci-time stays in signoff/pending.

### 13.2 Whole run of 19f10e5, one judge

Commit 19f10e5 removes benches/lib/rows.py and benches/check_bandwidth, so pump_trim_leg_open is judged by the sign-off's bandwidth_low row, which reruns the model bench at tt, ss and ff on the patched copy. Its whole .ci/run was made on a clean clone with an empty HOME on this machine with nothing else running, from 07:47:43 to 08:32:41 (2698 s, 45 minutes). Both configurations ended SIGNOFF PASS: pll_vco passed its six checks (spec 85 s), and pll.toml passed its 32 spec items in 2315 s and its 4 faults in 371 s; make test passed. pump_trim_leg_open was caught by bandwidth_low at 1.216 MHz at ff (at least 1.5; 1.216 to 1.361 MHz over the three corners). The rows took 294.02 CPU minutes: pump 39.14, loop 38.56, supply 38.08, hold 37.66, powerup 37.47, model 23.62, osc 22.04, ea_pulse 15.93, loop13 11.47, power 9.91, reg 8.17, flow 7.80, vring_max 3.92, ea_off 0.24 and logic 0.01. That is inside the 330 budgeted, against 339.31 for 64436d0 on the same idle machine 70 minutes earlier with the same rows, so the figure moves by more than 10% between two idle runs here. The run misses the 40 minutes that the sign-off work holds it to by 5, and the specification's 30 by 15, so ci-time stays in signoff/pending.
