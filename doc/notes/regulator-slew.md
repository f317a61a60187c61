# Regulator slew (pll_ea)

## 1 Design

pll_ea is a two-stage Miller amplifier. The PMOS pair runs on a 16 x ib tail (160 uA at 10 uA of ib), and the second stage is the NMOS gate driver XMgd with the PMOS current source XMgl as its load. When vset rises fast, the pair steers its whole tail into the mirror, which pulls o1 down and draws that current out of the gate through Cc. Only XMgl can source it. With XMgl at 8 x ib, half of the tail, the gate and vring therefore first fell while vset rose (design review, item D1).

The second stage now runs at 32 x ib, twice the tail, so the gate still rises while the pair slews. XMgd was widened four times with XMgl, so it carries the same current density and o1 rests at the mirror's gate voltage as before. The stronger second stage raised the loop's crossover to 162 MHz with the old Rz, because Rz then set a flat loop gain above the zero, so Rz was set again. The changed devices are listed in the following table.

| Device | Before | After | Reason |
|---|---|---|---|
| XMgl | 64/1 um, 8 x ib | 256/1 um ng=8, 32 x ib | sources twice the tail |
| XMgd | 16/1 um ng=2 | 64/1 um ng=8 | same density as the mirror, 32 x ib at balance |
| Xrz | 3.2 kohm (0.5 x 6 um) | 1.6 kohm (0.5 x 3 um) | crossover and phase margin with the faster second stage |
| Xcc | 1.9 pF | 1.9 pF | unchanged |

The input pair, tail, mirror, replica, sense filter, clamp, start-up timer and pull-down are unchanged, so vring = vset + Voff, the clamp and the state with ib absent are as before. The regulator block deck gives the same clamp and headroom figures for both cells at ss, -40 C (vring 1.3724 V with vset at 1.25 V, clamp error 1.17 mV, gate headroom 0.233 V at 2.375 V).

The amplifier's power from vaux rises by 24 x ib x vaux. The figures of the regulator block deck are given in section 3. At tt it draws 1.27 mW, about 0.6 mW more than before. `signoff sim signoff/pll.toml power --corner tt` gave 4.928 mW (1.348 mW from vdd, 3.579 mW from vaux, band 5, code 3) against 4.34 mW (1.35 and 2.99 mW) in the last whole run before the change, and the specification allows 14 mW. The 0.8 mW that the architecture's budget gives the amplifier is exceeded at every corner but ss, -40 C.

## 2 Slew deck

benches/blocks/ea_slew.sp holds pll_bias, pll_cp at code 7, pll_lf, pll_cal, pll_ea, pll_vco in band 0 and pll_outbuf, with the wire loads of pll_top and every block on its real bias. It runs one transient of 710 ns.

```
python3 benches/run_deck benches/blocks/ea_slew.sp --corner ss --temp -40
```

The ring starts from the operating point with vset on vtrim_lo and the precharge holding the filter at vmid. Seven events follow, 80 ns apart, and are listed in the following table.

| Event | Time (ns) | What moves vset | Sense |
|---|---|---|---|
| e0 | 150 | select from vtrim_lo to vtrim_hi, as in the trim | up |
| e1 | 230 | select back to vtrim_lo | down |
| e2 | 310 | hand-off to vctrl, precharge off | up |
| e3 | 390 | pll_cp up pulse, 10 ns | up |
| e4 | 470 | pll_cp down pulse, 10 ns | down |
| e5 | 550 | 57 uA current pulse into vctrl, 10 ns | up |
| e6 | 630 | -57 uA current pulse, 10 ns | down |

e5 and e6 repeat the case of the design review, whose pulse was the code-7 current at 10 uA of bias. pll_cp at code 7 gives about 28 uA at ss, -40 C, where pll_bias delivers 6.3 uA, so these two pulses are twice as hard as the pump there. pll_cp rests during them.

vring is averaged over one ring period, so its ripple does not count as movement. For each event the deck prints the largest excursion of vset in its sense (slew_vset_mv_eN), the largest move of vring in the same sense (slew_vring_mv_eN), and the largest move of vring against it (slew_wrong_mv_eN), all from the means over the 10 ns before the event up to the next event. slew_wrong_mv is the worst over the events, and a negative figure means that vring never crossed its level before the event in the wrong sense. The design review asks for at most 10 mV.

## 3 Results

### 3.1 Slew

The figures of the slew deck at ss, -40 C, 1.14 V and 2.375 V are given below, for the cell before the change (the committed cell of the previous revision, included in place of cells/pll_ea.sp) and after it. Each figure is in mV.

| Event | vset, old cell | vring, old cell | wrong way, old cell | vset, new cell | vring, new cell | wrong way, new cell |
|---|---|---|---|---|---|---|
| e0, vtrim_lo to vtrim_hi | 90.8 | 89.1 | 0.0 | 88.0 | 86.5 | 0.0 |
| e1, back to vtrim_lo | 89.6 | 88.7 | -0.5 | 88.1 | 87.2 | -0.3 |
| e2, hand-off | 48.9 | 44.6 | -0.4 | 46.7 | 43.0 | 0.2 |
| e3, pll_cp up | 81.2 | 74.8 | 0.2 | 81.3 | 63.5 | 0.2 |
| e4, pll_cp down | 81.2 | 67.4 | -0.2 | 81.5 | 65.3 | -0.2 |
| e5, 57 uA up | 128.7 | 379.9 | 260.7 | 148.7 | 115.8 | -0.3 |
| e6, 57 uA down | 148.6 | 122.9 | -1.4 | 149.1 | 119.6 | -0.6 |

The old cell repeats the design review's failure on the 57 uA pulse. vring fell 261 mV while vset rose, and then overshot to 380 mV above its start. With the real pump and the real taps vset moves slowly enough at ss, -40 C (about 12 mV/ns for the pump, and about 20 ns for vset to settle on a new tap) that the old cell did not slew, so the failure needs about twice the pump's real current there. The new cell follows every event within 0.3 mV of its starting level in the wrong sense.

The worst wrong-way figure of the new cell at each corner is given in the following table, from the same command with `--corner` and `--temp` changed.

| Corner | Ring (MHz) | Largest vset move (mV) | slew_wrong_mv |
|---|---|---|---|
| ss, -40 C | 418 | 149.1 | 0.22 |
| ss, 105 C | 360 | 165.3 | 0.28 |
| tt, -40 C | 545 | 153.0 | 0.26 |
| tt, 105 C | 473 | 208.3 | 0.17 |
| ff, -40 C | 718 | 155.8 | 0.20 |
| ff, 105 C | 624 | 260.8 | 0.15 |

### 3.2 Regulator loop

The regulator block deck (benches/blocks/regulator.sp) now runs every band from 0 to 7, where it ran bands 0 and 7 before. It opens the loop at the sense line with the ring held at its balance point and its average current drawn by a resistor, and reads the crossover and phase margin of the loop gain on the real pll_bias. The least crossover and phase margin over the eight bands, the closed-loop -3 dB frequency, the worst overshoot of a 60 mV step and the amplifier's power are listed below. The command was `python3 benches/run_deck benches/blocks/regulator.sp --corner C --temp T`, and the rows without a temperature ran at the corner's own (tt 27 C, ss 105 C, ff -40 C).

| Corner | Crossover (MHz) | Phase margin (deg) | -3 dB (MHz) | Overshoot (%) | Power (mW) |
|---|---|---|---|---|---|
| ss, -40 C, before (bands 0 and 7) | 47.8 | 76.0 | 123.9 | 29.6 | 0.395 |
| ss, -40 C | 50.6 | 91.5 | 50.3 | 5.2 | 0.737 |
| ss, 105 C | 46.8 | 91.1 | 47.1 | 4.4 | 1.353 |
| tt, -40 C | 61.5 | 90.3 | 64.3 | 4.4 | 0.957 |
| tt, 27 C | 61.0 | 90.0 | 64.2 | 4.1 | 1.266 |
| tt, 105 C | 56.5 | 89.9 | 59.3 | 4.0 | 1.723 |
| ff, -40 C | 74.1 | 87.8 | 85.8 | 3.9 | 1.238 |
| ff, 105 C | 67.9 | 87.5 | 77.5 | 3.7 | 2.198 |

The crossover is at least 46.8 MHz and the phase margin at least 87.5 degrees on every band, corner and temperature, against the 40 MHz and 60 degrees of the regulator budget. The crossover varies by less than 0.3 MHz between bands, since every band draws about the same mean current. The loop gain falls at about 10 dB a decade near crossover, since the zero of Rz and Cc sits near 50 MHz. A smaller Rz (0.8 kohm) gave 40.9 MHz and 71 degrees at ss, -40 C, too close to the 40 MHz.

The old cell overshot the deck's 60 mV step (a 0.5 ns edge through 5 kohm) by 29.6% at ss, -40 C, and the new cell overshoots it by 5.2%. The settling figure of the deck is not used here, because the ring's ripple on vring exceeds its 3 mV band in band 0 at ss, -40 C.

## 4 Checks of the rows that pll_ea touches

The sign-off benches whose rows pll_ea touches were run with the new cell, one bench at one corner at a time, with pll_vco from its extracted layout and the other cells from their schematics. The figures are given in the following table, beside those of the last whole run before the change (README, section 1).

| Command | Figure after | Before |
|---|---|---|
| `signoff sim signoff/pll.toml ea_off --corner ss` | vring_unbiased 0.5 mV, vring_vaux_first 50.4 mV, both met (at most 0.2 V) | 0.5 mV, 37.4 mV |
| `signoff sim signoff/pll.toml vring_max --corner ss --at temp=T --at vdd=V`, four runs | at most 1.2825 V at 105 C, 1.26 V (at most 1.32 V), Voff 0.421 to 0.430 V | 1.2825 V (regulator noise notes, section 4) |
| `signoff sim signoff/pll.toml vring_max --corner ff --at temp=T --at vdd=V`, four runs | at most 1.2882 V at 105 C, 1.26 V, met, Voff 0.362 to 0.395 V | 1.288 V |

vring_vaux_first rose by 13 mV, most likely because the four times wider XMgl passes more current into the gate while vaux rises before vdd and ib is absent. This was not traced. It stays at a quarter of its limit.

The regulator noise was measured at ss with the command of the regulator noise notes, section 2 (`python3 benches/lib/regnoise.py --corner ss --folder build/runs/slew-after-ss --start-up`). The vset-referred noise in nV/sqrt(Hz) and the start-up time are listed below.

| Cell | 10 kHz | 100 kHz | 1 MHz | 10 MHz | vring settled after pd (us) |
|---|---|---|---|---|---|
| before (regulator noise notes, section 3) | 124.1 | 19.9 | 9.9 | 9.6 | 1.11 |
| after | 124.1 | 19.9 | 9.9 | 9.1 | 1.13 |

The noise is unchanged below 1 MHz and 0.5 nV/sqrt(Hz) lower at 10 MHz, where the second stage's larger transconductance adds less. The model bench was then run at ss (`signoff sim signoff/pll.toml model --corner ss`, 6.77 CPU minutes), which characterises the blocks with the new cell and includes the regulator noise in the jitter estimate. Its rows at ss are given below, beside the whole run before the change (README, section 1).

| Row | After | Before |
|---|---|---|
| jitter (estimate) | 7.50 ps | 7.53 ps |
| bandwidth_low | 1.860 MHz | 1.86 MHz |
| bandwidth_high | 2.009 MHz | 2.02 MHz |
| phase_margin | 66.5 deg | 66.4 deg |
| lock_time | 14.04 us | 14.04 us |
| monitor_error, monitor_missed | 0, 0 | 0, 0 |

The model bench was not run at tt or ff, and the loop, loop13, hold, pump and osc (other than in section 5) benches were not run with the new cell.

## 5 Cold waits

Below 0 C the benches waited for the start-up dip of vring that the old amplifier's slew caused (regulator noise notes, section 7). The waits, and the common levels that replaced them, are listed in section 5.3.

With the new cell the three waits were removed (commit 2aa2f6d) and the osc and supply benches were run with and without them. The dip is gone, but both benches' figures moved, so the removal was reverted and the waits are kept. The runs are described below.

### 5.1 osc at ss, -40 C

`signoff sim signoff/pll.toml osc --corner ss --at temp=-40` was run on the new cell with the waits (commit e21acc0) and without them (commit 2aa2f6d), with pll_vco extracted and the other cells from their schematics. The time points are the data rows that ngspice reported, summed over the bench's transients, and the CPU minutes those that the bench printed on the shared machine.

| Figure | With the wait | Without | Change |
|---|---|---|---|
| cover_low_mhz | 288.8149 | 287.7034 | -0.38% |
| cover_high_mhz | 1189.3790 | 1187.3250 | -0.17% |
| overlap_pct | 89.0722 | 89.0908 | +0.02 |
| kvco_max_ghz_v | 2.2347 | 2.2363 | +0.07% |
| cpu_minutes | 5.61 | 1.80 | -68% |
| time points | 80,859 | 22,731 | -72% |
| wall time | 3 min 40 s | 1 min 11 s | |

The dip is gone. In band 0 at vacc_lo the least vring after the first 5 ns was 0.8405 V in both runs, 4 mV below its settled 0.8442 V. The old cell's start dipped vring by about 0.3 V for 80 ns at this corner (regulator noise notes, section 7). vring over the window differs by 0.4 to 0.7 mV between the runs.

The figures are not equal within the 0.0001 to which the bench prints them. Every frequency reads 0.17 to 0.38% lower from the earlier window, because vset is still settling on the tap after the ring starts. In band 0 at vacc_lo, vset averaged 0.42486 V from 10 to 35 ns and 0.42597 V from 100 to 125 ns, 1.1 mV higher, and it reached 0.42594 V from 35 to 50 ns. The same settling is found at 105 C, where the bench has always read from 10 ns. The same deck at ss, 105 C, run by hand for 125 ns in a copy of the run folder, gave 292.871 MHz from 10 to 35 ns, 293.045 MHz from 35 to 60 ns and 293.300 MHz from 100 to 125 ns, with vset 1.2 mV low in the first window. The offset thus belongs to the osc bench's 10 ns start at every temperature and not to pll_ea. A start of about 35 ns at every temperature would read the settled frequency within about 0.05% and would need about as much CPU as the present split. It was not made, because it changes the warm figures of the range rows as well.

### 5.2 supply at ff, -40 C

`signoff sim signoff/pll.toml supply --corner ff` was run on the new cell with the waits (the bench files of commit e21acc0) and without them (commit 2aa2f6d). The figures are given in the following table.

| Figure | With the waits | Without |
|---|---|---|
| jitter_pp_ps | 16.16 | 19.15 |
| jitter_rms_ps | 5.355 | 5.500 |
| f_mhz | 700.003 | 702.093 |
| vlock_v (V) | 0.5717 | 0.5729 |
| cpu_minutes | 11.87 | 9.38 |
| time points | 116,355 | 93,415 |
| wall time | 11 min 54 s | 9 min 24 s |

Without the waits the curve read the band lower, as the osc bench does, so the lock point came out 1.2 mV higher and the run held 702.1 MHz against 700.0 MHz. The peak-to-peak jitter rose by 3 ps. The two changes, the lock point and the earlier window, were not separated. The figure with the waits (16.16 ps) is below that of the old cell in the last whole run (17.62 ps at ff).

### 5.3 One first level at every temperature

The settling that the waits hid is not a cold effect. After the ring starts from its operating point, the ring's current and vset settle over some tens of nanoseconds at every temperature, and a first level that ends at 16 ns reads the ring slow at 27 and 105 C as well. Band 0 was run through the characterisation's ring deck with its first level ending at 16, 40 and 100 ns by `benches/first_level.py --corner C --temp T --first 16,40,100 --bands 0 --extracted build/extracted/pll_vco.spice` (commit c92644e, whose ring deck is that of the characterisation with the first level given, extracted pll_vco and schematic elsewhere, run folders build/runs/first_level-C_T). The frequency at the first level (vacc_lo) is given in the following table in MHz.

| Corner | 16 ns | 40 ns | 100 ns | 16 ns against 100 | 40 ns against 100 |
|---|---:|---:|---:|---:|---:|
| ss, -40 C | 241.991 | 287.478 | 287.790 | -15.9% | -0.11% |
| ff, -40 C | 525.398 | 528.665 | 528.546 | -0.60% | +0.02% |
| tt, 27 C | 373.749 | 380.581 | 380.444 | -1.76% | +0.04% |
| ss, 105 C | 278.614 | 291.008 | 291.013 | -4.26% | -0.00% |

The four later levels, each reached by a ramp and read after 12 ns, agree within 0.15% between the three lengths at every corner, which is the scatter of a 4 ns window after that settling. The 16 ns level therefore read the lowest point of every curve 1.8% low at tt and 4.3% low at ss, 105 C in every whole run until now, and 40 ns reads it within 0.11% of 100 ns at both temperatures.

The benches were changed as listed in the following table (commit c92644e). No bench holds a wait or a level that depends on the temperature.

| Bench | Before, below 0 C | Before, above | Now, at every temperature |
|---|---|---|---|
| characterisation, every ring deck and the band scan | first level ends at 100 ns | 16 ns | 40 ns (RING_START) |
| characterisation, regulator step | step at 100 ns, run to 132 ns | the same | step at 40 ns, run to 72 ns |
| osc, frequency window | opens at 100 ns | 10 ns | 40 ns |
| reg, band 0's segment | ends at 100 ns | 40 ns | 40 ns |
| supply, the curve's levels | as the characterisation | as the characterisation | 40 ns, as the characterisation |
| supply, rippled run's window | opens at 124 ns | 40 ns | 120 ns |

The regulator step of the characterisation was run at 40 and 100 ns by the same script with `--regulator --first 40,100`. The 20 mV step gave a rise of 20.068 and 20.088 mV and settled within 5% after 12.47 and 11.46 ns at ss, -40 C, and 20.042 and 20.093 mV with 9.47 and 10.30 ns at tt. The settling times differ by one ring cycle, the resolution of the step's samples, in both directions.

`signoff sim signoff/pll.toml osc --corner ss --at temp=-40` was run on commit 3f77b1a (window from 100 ns) and on c92644e (from 40 ns), extracted pll_vco and schematic elsewhere. range_low moved from 289.2262 to 289.0756 MHz (-0.05%), range_high from 1189.858 to 1189.394 MHz (-0.04%), band_overlap from 89.0591 to 89.0662% and kvco from 2.2344 to 2.2336 GHz/V. The bench's transients held 80,869 time points before and 42,175 after.

`signoff sim signoff/pll.toml hold --corner ss` on c92644e, whose cold end now starts on the 40 ns level, gave hold_margin 59.5 mV, hold_bandwidth_low 1.727 MHz and hold_bandwidth_high 1.966 MHz, against 59.5 mV, 1.729 MHz and 1.954 MHz in the whole run of 4083b94.

The supply bench's rippled run was first given the common 40 ns window. At ff (`signoff sim signoff/pll.toml supply --corner ff`) it gave 15.57 ps against 11.01 ps in the whole run of 4083b94, and at slow_cold (`benches/crossings.py --crossings slow_cold --benches supply`) 22.49 ps against 14.83 ps from 124 ns on commit 3f77b1a. A fit of a mean, a slope and a 20 MHz sine to the slow_cold error from 150 ns on left a residual of 10.1 ps at 41 ns that decayed with a time constant of about 12 ns and a further 1.5 ps that decayed over about 100 ns, the filtered rail of pll_outbuf (0.5 kohm and 74 pF, 37 ns). The first edges thus measured the start and not the ripple. The window now opens at 120 ns at every temperature, three time constants of that rail, which also removes the start from the warm figures. The figures with the 120 ns window (commit c92644e, extracted pll_vco and schematic elsewhere) are given in the following table beside those of the whole run of 4083b94, whose window opened at 40 ns at tt and at 124 ns at ff, and of the same crossing command on commit 3f77b1a (window from 124 ns).

| Figure | tt | ff, -40 C | slow_cold |
|---|---:|---:|---:|
| jitter_pp_ps, before | 12.93 | 11.01 | 14.83 |
| jitter_pp_ps, window from 40 ns | | 15.57 | 22.49 |
| jitter_pp_ps, window from 120 ns | 8.89 | 10.81 | 14.93 |
| band, code | 3, 3 | 0, 2 | 5, 3 |
| f_mhz | 700.35 | 699.78 | 700.44 |
| cpu_minutes, from 120 ns | 29.19 | 29.81 | 29.17 |

The tt and ff runs were made by `signoff sim signoff/pll.toml supply --corner C`, and slow_cold by `benches/crossings.py --crossings slow_cold --benches supply --extracted build/extracted/pll_vco.spice`, three benches side by side with the hand-off run on the same machine, which raised the CPU minutes. At slow_cold from 120 ns the fit of a mean, a slope and a 20 MHz sine gives 6.86 ps peak and leaves 1.23 ps, so the figure is the ripple's own. At tt the figure fell by 4.0 ps. Both the window and the curve's first level changed there, and the two causes were not separated. At slow_cold the bench of 3f77b1a, from 124 ns, gave 6.84 ps peak and 1.28 ps left, so the two windows read the same error. The 19.50 ps of the crossing notes, section 7, was made before the repair of pll_ea.

## 6 Design notes

The first second stage at 32 x ib kept Rz at 3.2 kohm. The loop gain then flattened above the zero at about 26 MHz near 0 dB, and the crossover moved to 162 MHz, where the follower's poles left 57.7 degrees at ss, -40 C. Rz now lies at 1.6 kohm, which keeps the flat part of the loop gain below 0 dB at ff.

The first version of the slew deck computed the ring period before linearising the waves. ngspice keeps a vector in the plot in which it was made, so the period was lost in the linearised plot and every figure came out empty. The deck now carries the period across in a variable.

The first events of the slew deck were the pump pulses and the tap changes alone. None of them moved vring the wrong way with the old cell at ss, -40 C, because pll_cp gives only about 28 uA there and vset takes about 20 ns to settle on a new tap. The 57 uA pulses were added so that the deck shows the design review's failure and its repair.

The operating point of the slew deck failed every gmin and source step at ss, -40 C with pll_cal, pll_cp and the filter in the deck, as in vring_max. The same 1 Tohm shunts and the start from gmin stepping mend it.

## 7 Plot

doc/plots/ea_slew.png shows vset and the ring-period mean of vring through the four pulses of the slew deck at ss, -40 C (`benches/run_deck benches/blocks/ea_slew.sp --corner ss --temp -40`, schematic), once with pll_ea of commit 63d3447 and the other cells of 08d8d4e (slew_wrong_mv 260.7 mV, on the 57 uA up pulse) and once with the cells of 08d8d4e (0.24 mV). `doc/plots/make_plots.py slew` draws it from the two run folders.
