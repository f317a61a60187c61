# Temperature hold

## 1 Design

The logic picks the band and the pump code once, at whatever temperature the part has at start-up, and the loop must then hold lock with that band and code over the whole range of -40 to 105 C. The regulator sets vring = vset + Voff, where Voff is the gate-source voltage of an lv NMOS replica carrying a copy of the pll_bias current. The replica cancels the ring's threshold shift with temperature, but the ring also loses mobility as it heats, so at a fixed vset it runs slower hot than cold. A lock point found near vmid when cold therefore moves up in vset when hot, and a lock point found hot moves down when cold.

The amount that Voff rises with temperature sets how far the lock point moves. With the first replica (2.5/0.26 um, the ring NMOS length, in weak inversion) Voff fell by 47 mV from -40 to 105 C at tt with the real pll_bias current, so the regulator added to the ring's own drift. The replica is now 3/1.5 um (W/L = 2). It runs near strong inversion, where its overdrive grows as mobility falls and as the beta-multiplier current rises (7.5 to 13.6 uA at tt). Voff then rises by 29 mV over the range at tt instead of falling by 47 mV, with the same 0.40 V at 27 C. The replica candidates below were compared in a DC run of pll_bias feeding each candidate through a copy of the pll_ea input mirror (schematic, build/runs/h6-replica).

| Replica (um) | Voff tt -40 C (V) | 27 C | 105 C | rise over the range, tt (mV) | ss (mV) | ff (mV) |
|---|---|---|---|---|---|---|
| 2.5 / 0.26 (first) | 0.419 | 0.396 | 0.372 | -47 | -49 | -42 |
| 2.5 / 1.0 | 0.396 | 0.397 | 0.410 | +14 | +6 | +23 |
| 3 / 1.5 (chosen) | 0.393 | 0.400 | 0.422 | +29 | +20 | +40 |
| 2 / 1.5 | 0.429 | 0.447 | 0.486 | +58 | +47 | +70 |
| 0.5 / 1.0 | 0.555 | 0.606 | 0.702 | +147 | +130 | +168 |

Narrower replicas drift further but raise Voff at 27 C, which lifts every band and vring at the clamp. The 3/1.5 um device keeps Voff at 27 C within 5 mV of the first replica at tt. It lowers Voff by 12 to 38 mV when cold and raises it by 31 to 69 mV when hot at ss and ff. The vring_max bench with the new replica (`signoff sim signoff/pll.toml vring_max` at every corner, both temperatures and both supplies, run folder build/signoff/h5-vring_max) gave at most 1.288 V at ff, 105 C, 1.26 V, against 1.32 V, where the first replica had reached 1.301 V at ss, -40 C, 1.26 V. Its threshold tracks the ring's process spread less closely (26 mV from tt to ss at 27 C, against 41 mV for the first replica).

The loop gain moves with temperature as well, through Kvco at the lock point and the pump current. The pump and the trim taps take their unit current from the pump core of pll_bias, which rises 1.33 times from -40 to 105 C, close to the inverse of the fall of Kvco, so the crossover that the trim sets at one end stays inside 1.5 to 2.5 MHz at the other (section 6).

## 2 Bench

The hold bench (benches/hold.py, bench hold in signoff/pll.toml) runs at each corner's process, supply and passives. It characterises the blocks at -40 C and at 105 C in two run folders side by side, with the corner header copied and only its temperature line changed. Each end simulates only what the cases read, and the decks of one end are listed in the following table.

| Part | Decks |
|---|---|
| taps | pll_cal taps and clamp level |
| band scan | every band at vmid in one transient |
| ring curves | the five tap levels of the bands that `pllmodel search` gives at N = 12 and 16, of any band that the calibration at N = 12 to 16 then settles in, and of the bands picked at the other end |
| blocks | pump sweep, both gain decks at gain_vctrl, filter, precharge and regulator step |

The sigma decks are not run, because neither `pllmodel calibrate` nor `pllmodel hold` reads sigma records. Each end measures its own precharge. At most two simulators run at once over both ends (pllbench.limit_ngspice).

At each end `pllmodel calibrate` gives the band, code and lock point at every N from 12 to 16, and a band that the logic settles in beyond the searched ones gets its curve first, as a code that it picks gets its gain decks. Each end then receives the curves and gain codes that it lacks of the picks at the other end, and both ends are calibrated again, since a curve in place of a scan point moves that band's frequency at vmid a little. This is repeated until nothing is added. N = 13 to 15 therefore add model steps on the same two files and no decks beyond the curves and codes that they pick. For every N from 12 to 16 and both directions the bench then performs the steps below.

1. Band and code are those of the calibration end.
2. With band and code frozen, the lock point vset is found in the other end's curve of that band by linear interpolation for N x 50 MHz. The bench fails if that end holds fewer than five points of the band.
3. The pump's compliance at that end is the vctrl range around vmid over which both the up and down currents of the frozen code stay within 5% of their value at vmid. It is cut at the ends of the pump sweep (0.30 and 0.90 V) when the currents stay inside.
4. The margin is the distance from the lock point to the nearer of the compliance edges and the band's outermost measured points (vacc_lo and vacc_hi of that end). A lock point outside the measured points is a failure to lock and gives a negative margin.
5. `pllmodel hold` gives the crossover and phase margin of the loop at the other end with the frozen band and code, and must pick the same band and code as the calibration.

The gain decks of each end hold vctrl at the mean of the lock points of N = 12 and 16 in their searched bands (Search.gain_vctrl of the characterisation library). The level is known as soon as the end's own curves are, so the gain decks run beside the other decks of that end. The lock points after the swing, which the rows read, are known only after both ends are calibrated, and each calibration needs its own end's gain records, so gain decks at those points would have to run a second time. The lock points after the swing lay 1 to 109 mV from their end's level at tt and ff. The model carries the gain from gain_vctrl to the lock point by the pump's DC current, which changed by at most 0.04% over that span (pump_change, printed for every case). The small-signal gain moves more than the DC current, by 0.55% for code 2 over 52 mV at ff, -40 C (section 4.1), so the level is placed among the lock points of its own end rather than at vmid.

The bench prints per case band, code, the lock point at both ends, the compliance edges, the margin, the pump change, the crossover before the swing, and the crossover and phase margin after it. It prints per end the searched bands, the number of curves, gain_vctrl and the precharge's settling time and final vctrl, and then margin_min_mv, bw_after_min_mhz, bw_after_max_mhz and cpu_minutes, each the worst over the ten cases. The summary fails when a case of any N or direction is missing or gives a figure that is not a finite number. Row hold_margin requires margin_min_mv of 0 or more, and rows hold_bandwidth_low and hold_bandwidth_high require 1.5 to 2.5 MHz after the swing.

At every corner and at both ends the pump stayed within 5% over the whole sweep, so the band's measured points (vmid plus and minus 0.15 V) are the limit in every case, not the pump.

## 3 Results

These runs characterised every band at both ends, before the bench was cut to what its cases read (section 4). All figures come from the schematic with estimated wire loads. The first-replica run at tt was made outside sign-off (`benches/hold.py --corner tt`). It printed its margins by an earlier rule that ignored the band's measured ends, and its char files were analysed again with the rule of section 2. The runs with the 3/1.5 um replica are `signoff sim signoff/pll.toml hold --corner tt`, `--corner ss` and `--corner ff` with the committed cells (run folders build/signoff/h6-hold-tt, h6-hold-ss and h6-hold-ff).

The cases at tt are listed below, first replica against the 3/1.5 um replica.

| N | Calibrated at | Band, code | vset at calibration (V) | vset after the swing (V) | Margin (mV) | Crossover after (MHz) | Phase margin after (deg) |
|---|---|---|---|---|---|---|---|
| 12 | -40 C, first replica | 0, 4 | 0.582 | 0.723 | 27.5 | 2.75 | 63.9 |
| 12 | 105 C, first replica | 3, 2 | 0.601 | 0.498 | 51.2 | 1.64 | 72.0 |
| 16 | -40 C, first replica | 3, 4 | 0.615 | 0.775 | -25.4 | 2.46 | 66.1 |
| 16 | 105 C, first replica | 6, 2 | 0.614 | 0.505 | 57.4 | 1.56 | 72.5 |
| 12 | -40 C, 3/1.5 um | 0, 4 | 0.609 | 0.675 | 75.3 | 2.76 | 63.8 |
| 12 | 105 C, 3/1.5 um | 2, 2 | 0.595 | 0.556 | 103.3 | 1.53 | 72.7 |
| 16 | -40 C, 3/1.5 um | 4, 4 | 0.606 | 0.673 | 77.7 | 2.73 | 64.1 |
| 16 | 105 C, 3/1.5 um | 5, 3 | 0.620 | 0.570 | 118.3 | 1.86 | 70.6 |

The summary figures of every corner are listed below.

| Corner | Replica | margin_min_mv | bw_after_min_mhz | bw_after_max_mhz | Run |
|---|---|---|---|---|---|
| tt | first | -25.4 | 1.56 | 2.75 | benches/hold.py --corner tt |
| tt | 3/1.5 um | 75.3 | 1.53 | 2.76 | signoff sim, hold at tt |
| ss | 3/1.5 um | 96.4 | 1.66 | 2.18 | signoff sim, hold at ss |
| ff | 3/1.5 um | 51.4 | 1.85 | 2.78 | signoff sim, hold at ff |

The cases at ss and ff with the 3/1.5 um replica are listed below.

| Corner | N | Calibrated at | Band, code | vset at calibration (V) | vset after the swing (V) | Margin (mV) | Crossover after (MHz) | Phase margin after (deg) |
|---|---|---|---|---|---|---|---|---|
| ss | 12 | -40 C | 4, 3 | 0.567 | 0.618 | 96.4 | 2.18 | 66.3 |
| ss | 12 | 105 C | 5, 2 | 0.571 | 0.538 | 106.0 | 1.66 | 70.4 |
| ss | 16 | -40 C | 7, 3 | 0.560 | 0.611 | 103.2 | 2.12 | 66.8 |
| ss | 16 | 105 C | 7, 3 | 0.611 | 0.561 | 126.0 | 1.67 | 70.4 |
| ff | 12 | -40 C | 0, 3 | 0.522 | 0.546 | 73.4 | 2.78 | 65.9 |
| ff | 12 | 105 C | 0, 2 | 0.546 | 0.521 | 51.4 | 1.85 | 71.7 |
| ff | 16 | -40 C | 0, 4 | 0.645 | 0.727 | 58.8 | 2.62 | 66.9 |
| ff | 16 | 105 C | 2, 3 | 0.638 | 0.585 | 115.2 | 1.99 | 70.9 |

At ff, N = 12 sits in band 0 below vmid at both ends, because the slowest band runs above 600 MHz at vmid. The least margin there (51.4 mV) is to vacc_lo. At ss, N = 16 uses band 7 at both ends, so the top band has no spare above it when hot.

The osc rows were run again with the 3/1.5 um replica at every corner (`signoff sim signoff/pll.toml osc --corner tt`, and the same at ss and ff), and all hold. Both tight ends moved away from their limits, because the ring now runs faster hot and slower cold.

| Corner | Temp (C) | cover_low (MHz) | cover_high (MHz) | overlap (%) | Kvco max (GHz/V) |
|---|---|---|---|---|---|
| tt | -40 | 408.3 | 1471.2 | 88.1 | 2.41 |
| tt | 105 | 348.7 | 1131.6 | 85.5 | 1.65 |
| ss | -40 | 322.8 | 1221.9 | 87.8 | 2.15 |
| ss | 105 | 274.0 | 940.3 | 85.3 | 1.49 |
| ff | -40 | 527.7 | 1780.8 | 88.4 | 2.69 |
| ff | 105 | 448.6 | 1363.4 | 85.8 | 1.83 |

## 4 Partial characterisation

The bench of section 2 was run against the bench that swept every band at both ends and took precharge and sigma from -40 C into both files. Both were run with `signoff sim signoff/pll.toml hold --corner tt` and `--corner ff`, before on commit e96cecf and after on commits 83f4871 (tt) and 99ec16f (ff), which differ only in documents and one comment. Every run used the extracted pll_vco and the other cells from their schematics with estimated wire loads, and every figure is from the model on those characterisations. The bench of e96cecf starts up to seven simulators at once, so its runs were limited to two at a time by a wrapper around ngspice on the PATH, which changes no figure. The cases at tt are listed below.

| N | Calibrated at | Run | Band, code | Margin (mV) | Crossover after (MHz) | Phase margin after (deg) |
|---|---|---|---|---|---|---|
| 12 | -40 C | e96cecf | 0, 4 | 90.4 | 2.795 | 62.4 |
| 12 | -40 C | 83f4871 | 0, 3 | 90.4 | 2.253 | 66.3 |
| 12 | 105 C | e96cecf | 1, 2 | 124.5 | 1.483 | 70.7 |
| 12 | 105 C | 83f4871 | 1, 2 | 124.5 | 1.485 | 70.7 |
| 16 | -40 C | e96cecf | 4, 3 | 95.0 | 2.248 | 66.3 |
| 16 | -40 C | 83f4871 | 4, 4 | 95.1 | 2.788 | 62.4 |
| 16 | 105 C | e96cecf | 5, 2 | 110.8 | 1.505 | 70.6 |
| 16 | 105 C | 83f4871 | 5, 2 | 110.8 | 1.505 | 70.6 |

The cases at ff are listed below.

| N | Calibrated at | Run | Band, code | Margin (mV) | Crossover after (MHz) | Phase margin after (deg) |
|---|---|---|---|---|---|---|
| 12 | -40 C | e96cecf | 0, 2 | 61.8 | 2.551 | 65.8 |
| 12 | -40 C | 99ec16f | 0, 2 | 61.7 | 2.555 | 65.8 |
| 12 | 105 C | e96cecf | 0, 2 | 43.6 | 1.766 | 69.8 |
| 12 | 105 C | 99ec16f | 0, 2 | 43.6 | 1.776 | 69.8 |
| 16 | -40 C | e96cecf | 0, 4 | 77.3 | 2.717 | 64.8 |
| 16 | -40 C | 99ec16f | 0, 4 | 77.4 | 2.718 | 64.8 |
| 16 | 105 C | e96cecf | 2, 2 | 105.0 | 1.529 | 70.6 |
| 16 | 105 C | 99ec16f | 2, 2 | 105.0 | 1.536 | 70.6 |

The summary figures and the cost of each run are listed below. The wall times were taken on a machine shared with other work.

| Corner | Run | margin_min_mv | bw_after_min_mhz | bw_after_max_mhz | cpu_minutes | Wall time (min) |
|---|---|---|---|---|---|---|
| tt | e96cecf | 90.4 | 1.483 | 2.795 | 21.79 | 11.1 |
| tt | 83f4871 | 90.4 | 1.485 | 2.788 | 17.28 | 9.3 |
| ff | e96cecf | 43.6 | 1.529 | 2.717 | 29.01 | 14.6 |
| ff | 99ec16f | 43.6 | 1.536 | 2.718 | 16.69 | 9.2 |

The row hold_margin keeps its figure at both corners. The stretch row hold_bandwidth_low, met at ff before, stays met, and hold_bandwidth_high stays missed at both.

### 4.1 Bands and levels

The ends simulated the curves listed below. At ff the searched band 1 of N = 16 at 105 C was not the band that the calibration settled in, so `pllmodel calibrate` asked for band 2, which was added.

| Corner | End | Searched bands (N = 12, 16) | Curves | gain_vctrl (V) | vmid (V) |
|---|---|---|---|---|---|
| tt | -40 C | 0, 4 | 0, 1, 4, 5 | 0.5962 | 0.5964 |
| tt | 105 C | 1, 5 | 0, 1, 4, 5 | 0.6119 | 0.5990 |
| ff | -40 C | 0, 0 | 0, 2 | 0.5723 | 0.6248 |
| ff | 105 C | 0, 1 | 0, 1, 2 | 0.5983 | 0.6268 |

The pump's DC current changed by at most 0.04% between gain_vctrl and any lock point after the swing at both corners (pump_change). Its small-signal gain moves further. The gain decks of the ff cold end, run again at vmid on the same folder's header and cells, gave pump_gain within 0.03% of e96cecf's for every code, and code 2 at 0.5723 V lies 0.55% above its value at vmid. The level therefore matters at ff, and the lock points of the searched bands bring the decks close to where the loop runs.

The time points of the decks at ff are listed below. The wide gain deck now drives pll_lf through an ammeter at a 20 ps step (characterisation notes, section 4), which costs 3.4 times the time points of the former deck and is now the largest deck of each end.

| End | Run | Ring decks | Gain decks | Sigma decks | Other decks | Total |
|---|---|---|---|---|---|---|
| -40 C | e96cecf | 125,625 | 94,372 | 16,556 | 13,424 | 249,977 |
| -40 C | 99ec16f | 38,204 | 154,925 | 0 | 13,424 | 206,553 |
| 105 C | e96cecf | 60,361 | 93,510 | 0 | 10,251 | 164,122 |
| 105 C | 99ec16f | 26,904 | 153,711 | 0 | 13,284 | 193,899 |

### 4.2 Precharge at 105 C

The 105 C file of e96cecf carried the precharge records of -40 C. Each end now runs its own precharge deck, and the two waveforms are compared at tt in the following table (from the precharge records of the tt runs).

| Records of the 105 C file | Settling time (us) | Final vctrl (V) | vctrl 0.3 us after pre (V) |
|---|---|---|---|
| e96cecf, measured at -40 C | 8.345 | 0.5986 | 0.224 |
| 83f4871, measured at 105 C | 8.092 | 0.6009 | 0.365 |

No figure of the bench depends on the records. With the -40 C records put into the 105 C file of 83f4871, `pllmodel calibrate` at N = 12 and 16 and `pllmodel hold` of both 105 C cases give the same band, code, lock point, lock time (13.78 us) and crossover and phase margin as with the file's own records.

### 4.3 Moves

At tt the calibration at -40 C picks code 3 at N = 12 and code 4 at N = 16, where e96cecf picked code 4 and code 3. Both bands lie within a third of a count of the logic's threshold between the two codes. The count difference at the trim taps is 42.03 counts in band 0 against a threshold of 42.29 at N = 12, and 56.04 in band 4 against 56.39 at N = 16, so the integer difference of 42 or 43 (56 or 57) follows the phase of mon8 at the start of the trim windows. That phase moved because the bands which the search passes without a curve (band 2 at N = 12, band 6 at N = 16) now hold their scan points, which lie 0.3 to 0.5% above the vmid points of the curves (characterisation notes, section 8). With the ring records of e96cecf's -40 C file put into the branch's file, the model picks e96cecf's codes again, and with only bands 0 and 4 taken from e96cecf it picks the branch's. The crossover after the swing follows the code, so bw_after_max_mhz moves from N = 12 to N = 16 (2.795 to 2.788 MHz). With the codes of e96cecf given to `pllmodel hold` (--band, --code), the branch's files give 2.797 and 2.246 MHz against 2.795 and 2.248 MHz.

The crossover of N = 12 calibrated at 105 C rose from 1.483 to 1.485 MHz at tt. The gain records of e96cecf in the branch's files give 1.485 MHz as well, so the move comes from the curve of band 1 at -40 C. Its time step now follows the scan (22.34 against 22.33 ps), its points moved by up to 0.01%, and the slope about the lock point rose by 0.1%.

At ff three of the four crossovers after the swing rose by 0.17 to 0.55%, most in the cases calibrated at 105 C (1.766 to 1.776 MHz at N = 12 and 1.529 to 1.536 MHz at N = 16). With the -40 C gain decks run again at vmid, those two cases give 1.766 and 1.528 MHz, so the move is the gain of code 2 at 0.5723 V against 0.6248 V. The case of N = 12 calibrated at -40 C (2.551 to 2.555 MHz) follows mostly from the gain of code 2 at 0.5983 V at 105 C, 0.14% above e96cecf's at vmid, and with e96cecf's gain records the branch's files give 2.552 MHz. The other figures moved by no more than one step of their printed resolution.

The gain decks of each end now run for the trim codes in use only: code 3 first, each code that a calibration at that end asks for, and each code picked at the other end, since `pllmodel hold` reads the far end's gain at the near end's code (characterisation notes, section 4.1). `signoff sim signoff/pll.toml hold --corner tt -j 4` on commit cac0c1c simulated codes 2, 3 and 4 at each end and printed the same margins and crossovers after the swing as with all eight codes (90.4, 124.5, 95.1 and 110.8 mV; 2.253, 1.485, 2.788 and 1.505 MHz).

## 5 Repair attempts

Each attempt on the hold rows is recorded below. Attempt 1 was aimed at hold_margin and attempt 2 at hold_bandwidth_low and hold_bandwidth_high.

| No. | Change | Run | Before | After |
|---|---|---|---|---|
| 1 | pll_ea replica from 2.5/0.26 um to 3/1.5 um | hold at tt before (outside sign-off), hold at tt, ss and ff after (signoff sim), osc at tt, ss and ff | margin_min_mv -25.4 at tt | 75.3 at tt, 96.4 at ss, 51.4 at ff |
| 2 | ib_cp and ib_cal from the pump core of pll_bias, half of its source resistance in rsil (sections 6.1 and 6.2) | `signoff sim signoff/pll.toml hold --corner tt` on 687b314 before, and at tt, ss and ff on 8d5d621 after; model at ss and ff after | bw_after 1.485 to 2.788 MHz at tt (N = 12 and 16) | bw_after 1.795 to 2.180 MHz at tt, 1.728 to 1.894 at ss, 1.905 to 2.317 at ff (N = 12 to 16); margin_min_mv 78.4, 59.7 and 43.4 |

Both bandwidth rows are met at every corner after attempt 2, so they are no longer stretch rows.

## 6 Loop-gain drift

With the pump on the beta multiplier of ib_ea, the crossover after the swing left the 1.5 to 2.5 MHz window when the trim was made cold, at 2.76 MHz hot at tt and 2.78 MHz at ff. The pump current rose 1.77 times from -40 to 105 C, while Kvco at the lock point fell to about 0.74 of its cold value (as the crossover ratios below imply), so the loop gain rose by about 1.35 times as the part heated. `pllmodel hold` on the char files of the tt sign-off run gives the crossover before and after the swing listed below.

| N | Calibrated at | Crossover at calibration (MHz) | After the swing (MHz) | Ratio |
|---|---|---|---|---|
| 12 | -40 C | 2.04 | 2.76 | 1.36 |
| 12 | 105 C | 2.07 | 1.53 | 0.74 |
| 16 | -40 C | 2.03 | 2.73 | 1.34 |
| 16 | 105 C | 2.47 | 1.86 | 0.75 |

A drift of 1.35 times does not fit in the window's ratio of 1.67 together with the trim error, so the pump bias must follow 1/Kvco more closely. By the bias currents of section 1, taking half of the pump's unit current from the beta multiplier and half from an rppd-referenced source that is nearly flat with temperature would make Icp x Kvco nearly flat over the range. The trim taps in pll_cal must then carry the same mixture, because the trim counts Kvco x Iunit x R and the code would otherwise correct the wrong current. The new replica makes the cold-to-hot case slightly worse at N = 16 (2.46 to 2.73 MHz at tt), since Kvco at the hot lock point no longer falls as far, and the hot-to-cold case at N = 16 better (1.56 to 1.86 MHz).

### 6.1 Pump core

A near-zero-TC current alone would overshoot, since the product with Kvco would then fall to 0.74 as the part heats. The pump's unit current must instead rise by about 1/0.74 = 1.35 times from -40 to 105 C. pll_bias now holds a second beta multiplier, the pump core, whose source resistor is 6.4 kohm of rppd in series with 5.9 kohm of rsil, and ib_cp and ib_cal are copies of its diode (bias and calibration notes, section 1). The rsil share was picked from a sweep of the split at tt in a scratch deck of the core alone, and the bias deck then gave the rise listed below (`/usr/bin/python3 benches/run_deck benches/blocks/bias.sp --corner C --temp T` on 687b314 and on 8d5d621).

| Corner | ib_cp at -40, 27, 105 C, one core (uA) | ib_cp at -40, 27, 105 C, pump core (uA) | Rise, one core | Rise, pump core |
|---|---|---|---|---|
| tt | 7.93, 10.40, 14.08 | 9.16, 10.47, 12.21 | 1.78 | 1.33 |
| ss | 6.51, 8.62, 11.74 | 7.37, 8.47, 9.92 | 1.80 | 1.35 |
| ff | 9.67, 12.62, 17.00 | 11.47, 13.09, 15.24 | 1.76 | 1.33 |

ib_cal lies 1.3 to 1.5% below ib_cp at every point, as it did with one core, so the trim counts the current that the pump carries. At 27 C the pump core lies 0.6% above the first core at tt, so the trim constant (1970) and the loop values keep their centre. ib_ea did not change.

The hold bench was run with `signoff sim signoff/pll.toml hold --corner tt` on commit 687b314 (before) and with the same command at tt, ss and ff on commit 8d5d621 (after), which holds the bench of section 2 with every N from 12 to 16. Every figure comes from the model on the two ends' characterisations, with pll_vco extracted from its layout and the other cells from their schematics with estimated wire loads. The run before gave the figures of the CI run of 32afba9 again at N = 12 and 16: margin_min_mv 90.4, bw_after_min_mhz 1.485 and bw_after_max_mhz 2.788, with crossovers before the swing of 1.700, 2.009, 2.117 and 2.033 MHz (N = 12 cold and hot, N = 16 cold and hot), 14.27 CPU minutes. The cases after the change are listed below.

| Corner | N | Calibrated at | Band, code | Margin (mV) | Crossover at calibration (MHz) | After the swing (MHz) | Phase margin after (deg) |
|---|---|---|---|---|---|---|---|
| tt | 12 | -40 C | 0, 3 | 89.6 | 1.959 | 1.964 | 68.2 |
| tt | 12 | 105 C | 2, 2 | 97.1 | 1.853 | 1.795 | 69.1 |
| tt | 13 | -40 C | 1, 3 | 80.7 | 1.929 | 1.923 | 68.4 |
| tt | 13 | 105 C | 3, 3 | 98.1 | 2.220 | 2.180 | 66.7 |
| tt | 14 | -40 C | 2, 3 | 78.4 | 1.921 | 1.910 | 68.5 |
| tt | 14 | 105 C | 3, 3 | 126.6 | 2.072 | 2.054 | 67.5 |
| tt | 15 | -40 C | 3, 3 | 82.3 | 1.925 | 1.916 | 68.5 |
| tt | 15 | 105 C | 4, 3 | 120.1 | 2.101 | 2.079 | 67.4 |
| tt | 16 | -40 C | 4, 3 | 94.3 | 1.957 | 1.956 | 68.2 |
| tt | 16 | 105 C | 5, 3 | 110.5 | 2.133 | 2.107 | 67.2 |
| ss | 12 | -40 C | 3, 3 | 62.6 | 1.643 | 1.779 | 68.2 |
| ss | 12 | 105 C | 5, 3 | 92.9 | 2.104 | 1.894 | 67.0 |
| ss | 13 | -40 C | 4, 3 | 67.6 | 1.658 | 1.792 | 68.1 |
| ss | 13 | 105 C | 5, 3 | 121.2 | 1.971 | 1.747 | 68.1 |
| ss | 14 | -40 C | 5, 3 | 77.3 | 1.664 | 1.814 | 67.9 |
| ss | 14 | 105 C | 6, 3 | 109.5 | 2.006 | 1.784 | 67.8 |
| ss | 15 | -40 C | 6, 3 | 95.8 | 1.685 | 1.866 | 67.5 |
| ss | 15 | 105 C | 7, 3 | 93.1 | 2.043 | 1.858 | 67.3 |
| ss | 16 | -40 C | 6, 3 | 59.7 | 1.617 | 1.734 | 68.5 |
| ss | 16 | 105 C | 7, 3 | 116.2 | 1.934 | 1.728 | 68.3 |
| ff | 12 | -40 C | 0, 2 | 62.7 | 2.087 | 2.317 | 67.2 |
| ff | 12 | 105 C | 0, 2 | 43.4 | 2.317 | 2.087 | 68.4 |
| ff | 13 | -40 C | 0, 2 | 105.8 | 1.939 | 2.069 | 68.5 |
| ff | 13 | 105 C | 0, 2 | 73.7 | 2.069 | 1.939 | 69.1 |
| ff | 14 | -40 C | 0, 2 | 149.4 | 1.823 | 1.905 | 69.3 |
| ff | 14 | 105 C | 0, 3 | 103.8 | 2.294 | 2.228 | 67.7 |
| ff | 15 | -40 C | 0, 3 | 121.3 | 2.096 | 2.133 | 68.2 |
| ff | 15 | 105 C | 1, 3 | 106.2 | 2.272 | 2.211 | 67.7 |
| ff | 16 | -40 C | 0, 3 | 76.8 | 1.961 | 1.969 | 69.0 |
| ff | 16 | 105 C | 2, 3 | 104.7 | 2.274 | 2.210 | 67.8 |

The summary figures are listed below.

| Corner | Run | margin_min_mv | bw_after_min_mhz | bw_after_max_mhz | cpu_minutes |
|---|---|---|---|---|---|
| tt | 687b314, N = 12 and 16 | 90.4 | 1.485 | 2.788 | 14.27 |
| tt | 8d5d621, N = 12 to 16 | 78.4 | 1.795 | 2.180 | 19.71 |
| ss | 8d5d621, N = 12 to 16 | 59.7 | 1.728 | 1.894 | 15.73 |
| ff | 8d5d621, N = 12 to 16 | 43.4 | 1.905 | 2.317 | 13.11 |

The ratio of the crossover after the swing to the one at calibration now lies between 0.97 and 1.00 at tt, where it was 1.32 to 1.33 from cold to hot and 0.74 back before. At ss it is 1.07 to 1.11 from cold to hot and 0.89 to 0.91 back, because Kvco falls less there than at tt (to about 0.8 of its cold value, as the ratios imply), and at ff it is 1.00 to 1.11 and 0.90 to 0.97. The largest move at ff is N = 12 in band 0, whose lock point lies below vmid at both ends. The rest of the spread is the trim's own error, which the swing no longer adds to. The least crossover after the swing (1.728 MHz at ss, N = 16, calibrated at 105 C) keeps 15% above the row and the greatest (2.317 MHz at ff, N = 12, calibrated at -40 C) keeps 7% below it. Note that the calibration at ss, -40 C already sets 1.617 to 1.685 MHz before any swing, so the least margin of the window at ss lies in the trim at the cold end, not in the drift.

The least margin to the band's measured ends fell from 90.4 to 78.4 mV at tt, because N = 14 calibrated cold sits in band 2 and locks about 70 mV above vmid when hot, 78 mV under the band's top measured point. hold_margin reads the worst over all ten cases, which is a stronger reading than over N = 12 and 16 alone. At ff it is 43.4 mV (43.6 mV before, CI run of 32afba9), again at N = 12 in band 0 below vmid. At tt the bench took 19.71 CPU minutes against 14.27 before, for the curves of bands 2 and 3 at both ends that N = 13 to 15 added. The CPU minutes of ss and ff were not compared with a run before the change.

### 6.2 Loop rows at the corners

The pump core moves the pump current at the corners' own temperatures before the trim: ss runs at 105 C, where ib_cp falls 15%, and ff at -40 C, where it rises 19%. The model bench was therefore run after the change with `signoff sim signoff/pll.toml model --corner ss` and `--corner ff` on commit 8d5d621, with its ngspice runs limited to two at a time by a wrapper on the PATH, which changes no figure. Every figure is from the model on the bench's own characterisation (pll_vco extracted, other cells schematic), and the jitter is an estimate. The figures before are those of the CI run of 32afba9.

| Row | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| bandwidth_low (MHz) | 1.86 | 1.934 | 1.78 | 1.827 |
| bandwidth_high (MHz) | 2.02 | 2.103 | 2.08 | 2.096 |
| phase_margin (deg) | 66.4 | 65.69 | 68.4 | 68.34 |
| jitter, estimate (ps rms) | 7.53 | 7.62 | 6.30 | 5.87 |
| lock_time (us) | 14.04 | 14.0 | 14.70 | 14.5 |
| monitor_error (counts) | 0 | 0 | 0 | 1 |

Every specification row stays met. At ss the logic picks code 3 at every N, and the crossover spans 1.934 to 2.103 MHz. At ff it picks code 2 at N = 12 to 14 and code 3 at N = 15 and 16 in band 0, and the crossover spans 1.827 to 2.096 MHz. The PFD, pump and divider floor l1hz rose from -206.07 to -204.88 dBc/Hz at ss, where the pump current is lower (floor_simulated at N = 16 from -104.24 to -103.21 dBc/Hz), and fell from -208.80 to -209.84 dBc/Hz at ff. monitor_error read 1 count at N = 12 and 14 at ff, against 3 allowed, and this was not traced. The tt corner of the model bench was not run, because ib_cp at 27 C moved by 0.6%.

## 7 Notes

The ring sweep lost its operating point at -40 C at tt (dynamic gmin, true gmin and source stepping all failed). With a 1 Tohm shunt on every node (rshunt), as the taps deck already had, it converges. The bias and calibration notes trace the same symptom in pll_cal to the first Newton steps from the all-zero start rather than to a floating node. The hold bench adds the shunt to every deck it writes, where it draws under 1 pA.

The taps deck of the characterisation settled at ss, -40 C with vctrl at 1.70 V, above vdd, and every tap above 1 V. Its 57 uA push into vctrl is an ideal source, and the operating point from the all-zero start found the state in which vset lies above the clamp amplifier's input range, so the shunt stays off. A DC sweep of the push from zero holds vset at 0.742 V at 57 uA in the same deck. The taps deck now sweeps the push from zero in four steps and reads the last point. The pump cannot drive vctrl above vdd, so this state is not reached in the loop.
