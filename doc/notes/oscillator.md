# Oscillator: pll_ea, pll_vco and pll_outbuf

## 1 Design

The ring runs from its own supply vring, which an sg13_hv_nmos source follower with its drain on vaux takes from the 2.5 V rail. The error amplifier in pll_ea holds vring at vset plus Voff, where Voff is the gate-source voltage of an sg13_lv_nmos replica (3/1.5 um) carrying the 10 uA of pll_bias. The ring overdrive therefore follows vset, and the threshold spread of the ring NMOS drops out to first order. The replica runs near strong inversion, so Voff rises with temperature and offsets part of the ring's mobility loss (temperature-hold notes, section 1).

pll_ea is a two-stage amplifier on vaux. A PMOS input pair (vset against the replica output fb) with an NMOS mirror feeds a common-source gate drive with a PMOS current-source load. It is compensated by a Miller capacitor with a series rppd. A third PMOS in parallel with the vset device has its gate on 0.4 vaux (an rppd divider), so the pair follows the lower of vset and that reference. The clamp therefore acts in the vset domain and its margin to the calibration window does not depend on Voff. Every current is mirrored from the 10 uA that pll_bias sinks from ib. A weak PMOS pull-up works against a mirror of ib, and when ib is missing it turns on an NMOS that holds the pass gate at vss.

pll_vco holds the pass device, 9.6 pF of vring decoupling, the three-stage ring and a 3-bit binary cap_cmim bank on each ring node. A high band bit switches its capacitors off, so band 7 is the fastest. The bank switches are lv NMOS driven by three inverters on vdd. pll_outbuf couples ph0 through 55 fF into an inverter biased at its trip point by a 100 kohm rppd. A chain tapered by 3 then drives clk_out, and a side inverter drives clk_loc.

## 2 Ports

The port order follows the block table of the architecture, section 2.

| Cell | Ports |
|---|---|
| pll_ea | vaux vss ib vset vring gate |
| pll_vco | vaux vdd vss gate b0 b1 b2 vring ph0 ph1 ph2 |
| pll_outbuf | vdd vss in clk_loc clk_out |

The interface facts below are needed to join the cells.

| Net | Fact |
|---|---|
| ib | diode-connected sg13_hv_pmos to vaux, 10 uA sunk by pll_bias |
| vset | one PMOS gate (160 x 0.5 um in 8 fingers, sg13_hv_pmos) and nothing else |
| vring | sense line of pll_ea, 10 uA drawn by the replica |
| gate | high impedance, held at vss when ib is absent |
| b2 b1 b0 | static 1.2 V CMOS, band 0 to 7, higher is faster |
| ph0 | drives pll_outbuf only, ph1 and ph2 are unloaded |

The pass device (body on vring) and the replica (body on fb) have their bodies off vss. The layout must place both in an isolated p-well. With its body on vss the pass device needs about 0.2 V more gate voltage, and the gate drive would run out of headroom at vaux = 2.375 V.

## 3 Frequency at typical

The frequencies below come from the schematic with estimated wire loads (bench osc_sweep at tt, `make bench-osc_sweep`). Each tap is held for 21 ns and the frequency is counted on clk_out over two cycles, 9 ns after the tap step.

| Band | vacc_lo (MHz) | vtrim_lo | vmid | vtrim_hi | vacc_hi | Kvco acceptance (GHz/V) | Kvco trim (GHz/V) |
|---|---|---|---|---|---|---|---|
| 0 | 369 | 474 | 544 | 615 | 719 | 1.17 | 1.18 |
| 1 | 396 | 505 | 582 | 657 | 769 | 1.24 | 1.26 |
| 2 | 425 | 542 | 624 | 705 | 823 | 1.33 | 1.35 |
| 3 | 459 | 585 | 672 | 760 | 888 | 1.43 | 1.46 |
| 4 | 499 | 637 | 732 | 826 | 964 | 1.55 | 1.57 |
| 5 | 548 | 696 | 798 | 901 | 1051 | 1.68 | 1.71 |
| 6 | 604 | 767 | 880 | 990 | 1153 | 1.83 | 1.86 |
| 7 | 675 | 853 | 976 | 1097 | 1273 | 2.00 | 2.04 |

The other figures of the same run are listed below.

| Figure | Value |
|---|---|
| cover_low_mhz, cover_high_mhz | 369, 1273 |
| overlap_pct (worst adjacent pair) | 87.2 |
| kvco_max_ghz_v, kvco_min_ghz_v (least local slope in the window) | 2.00, 1.16 |
| Voff at vmid, band 4 | 0.394 V |
| ring current, band 4 at vmid, and largest | 0.97 mA, 1.48 mA |
| pll_outbuf power at 800 MHz | 1.03 mW |
| duty cycle of clk_out, clk_loc (band 4, vmid) | 48.1%, 48.1% |
| CPU time of the run | 62 s |

## 4 Corners and temperatures

The coverage was run at every corner and at both ends of the temperature range with `benches/run_deck benches/blocks/osc_sweep.sp --corner C --temp T`. The last row is the crossing at ss, -40 C and vdd = 1.26 V, run from a copy of the deck with `.param vsup = 1.26`. All figures come from the schematic.

| Corner | Temp (C) | cover_low (MHz) | cover_high (MHz) | overlap (%) | Kvco max (GHz/V) | Kvco min (GHz/V) | ring max (mA) | Voff (V) | vring max (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 369 | 1273 | 87.2 | 2.00 | 1.16 | 1.48 | 0.394 | 1.14 |
| tt | -40 | 435 | 1510 | 87.5 | 2.38 | 1.38 | 1.79 | 0.432 | 1.18 |
| tt | 105 | 318 | 1070 | 86.9 | 1.64 | 0.94 | 1.19 | 0.349 | 1.10 |
| ss | 105 | 254 | 895 | 86.2 | 1.46 | 0.82 | 1.05 | 0.400 | 1.11 |
| ss | -40 | 352 | 1260 | 86.8 | 2.11 | 1.19 | 1.58 | 0.482 | 1.19 |
| ff | -40 | 547 | 1800 | 88.0 | 2.67 | 1.59 | 2.06 | 0.382 | 1.17 |
| ff | 105 | 406 | 1290 | 87.4 | 1.83 | 1.07 | 1.38 | 0.299 | 1.09 |
| ss, 1.26 V | -40 | 405 | 1410 | 86.1 | 2.07 | 1.14 | 1.88 | 0.482 | 1.27 |

Every run covers 600 to 800 MHz. The tightest margins are ss at 105 C (cover_high 895 MHz) and ff at -40 C (cover_low 547 MHz). Note that the replica also removes the threshold drop with temperature that would otherwise offset the mobility loss of a ring at fixed supply. The frequency at a fixed tap therefore falls by a factor of 2.1 from ff at -40 C to ss at 105 C, and the bank is sized for that spread.

## 5 Regulator

The loop gain is taken with a voltage injected in the sense line between pll_vco and pll_ea (bench regulator, `make bench-regulator`, and run_deck with `--corner ss` and `--corner ff`). A ring at its balance point has a gain loop of its own, so for the AC runs all three taps are held by 1 F and a bench resistor draws the rest of the oscillating current. That current is measured in the same bench with the ring running. The held ring presents 3.5 mS plus the fill resistor against 3.0 mS measured on the running ring at 1.0 V. The step is 60 mV at vmid with the ring running, and settling is to within 3 mV. All figures come from the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| crossover, bands 0 and 7 (MHz) | 53 | 38 | 70 |
| phase margin, worst band (deg) | 70.1 | 69.5 | 68.8 |
| closed-loop -3 dB, worst band (MHz) | 121 | 72 | 181 |
| vring settling, worst band (ns) | 10.8 | 13.7 | 8.4 |
| gate headroom at 2.375 V, -40 C, vring = 1.2 V (V) | 0.29 | 0.23 | 0.35 |
| vring with vset at 1.25 V (V) | 1.40 | 1.35 | 1.43 |
| amplifier, replica reference and gate drive from vaux (mW) | 0.38 | 0.35 | 0.40 |

The headroom is taken with the held ring and 750 ohm, which draw 2.4 mA through the pass device at tt.

## 6 Clamp and the calibration window

The clamp compares vset with 0.4 vaux, so it cannot act inside the window as long as 0.4 vaux stays above vacc_hi (0.7875 V at vdd = 1.26 V). The PMOS pair shares its current over roughly 4 nUT, so the reference needs about 150 mV of margin at 105 C. At 0.375 vaux the vring slope from vmid to vacc_hi was 4% low at ss, 105 C, and 13% low in the top segment of the window at ss, -40 C, 1.26 V. At 0.4 vaux with the wider pair the regulator bench prints clamp_error_mv = 0.4 at tt and -1.3 at ss, and the ss, -40 C, 1.26 V sweep keeps a least local Kvco of 1.14 GHz/V.

pll_ea's own limit is therefore only a backup. With vset at 1.25 V it holds vring at 1.35 to 1.43 V (section 5). It cannot be lowered to bound vring at 1.32 V, because that would put the reference within about 50 mV of vacc_hi and compress the top of the window again.

In normal operation vring is bounded by the vset clamp of pll_cal plus Voff, and not by a fixed 1.20 V. The clamp reference sits at 15.5 of the 24 ladder units (0.646 vdd), 0.021 vdd above vacc_hi. The vring_max bench (`benches/block.py vring_max`, a sign-off bench with the row vring_max at every corner, -40 and 105 C, vdd 1.14 and 1.26 V) holds vctrl at vdd with code 000 selected, runs band 7 with the real pll_bias, and prints the highest vring from 25 to 40 ns, after the regulator and clamp have settled. One run takes about 25 s. A stiff vctrl makes the clamp shunt sink 1.1 to 2.4 mA through the closed-loop switch, so vset rises 29 to 89 mV above the reference. The pump sources at most 57 uA, so the loop itself stays well below these figures. The results of `signoff sim signoff/pll.toml vring_max --corner ss,tt,ff --at temp=-40,105 --at vdd=1.14,1.26` (schematic, replica of pll_ea at 3/1.5 um) are listed below.

| Corner | Temp (C) | vdd (V) | vset (V) | Voff (V) | vring_max (V) | Band 7 frequency (MHz) |
|---|---|---|---|---|---|---|
| ss | -40 | 1.14 | 0.772 | 0.421 | 1.195 | 1265 |
| ss | -40 | 1.26 | 0.840 | 0.422 | 1.264 | 1403 |
| ss | 105 | 1.14 | 0.793 | 0.430 | 1.225 | 1059 |
| ss | 105 | 1.26 | 0.861 | 0.421 | 1.283 | 1141 |
| tt | -40 | 1.14 | 0.780 | 0.390 | 1.172 | 1482 |
| tt | -40 | 1.26 | 0.845 | 0.394 | 1.240 | 1637 |
| tt | 105 | 1.14 | 0.800 | 0.412 | 1.213 | 1254 |
| tt | 105 | 1.26 | 0.867 | 0.408 | 1.276 | 1350 |
| ff | -40 | 1.14 | 0.798 | 0.362 | 1.162 | 1781 |
| ff | -40 | 1.26 | 0.864 | 0.366 | 1.232 | 1955 |
| ff | 105 | 1.14 | 0.824 | 0.395 | 1.221 | 1516 |
| ff | 105 | 1.26 | 0.895 | 0.392 | 1.288 | 1628 |

The worst case is ff at 105 C and 1.26 V, at 1.288 V against 1.32 V. There the hot shunt needs the largest overdrive (vset 83 mV above the reference), and the 3/1.5 um replica gives a Voff that rises with temperature. With the earlier 2.5/0.26 um replica the worst case was ss at -40 C and 1.26 V, which read 1.3195 V with the clamp reference at 2/3 vdd and 1.301 V at 15.5 units. That is why the reference was lowered. The band 7 frequencies are the highest at which the dividers must count (1955 MHz at ff, -40 C, 1.26 V).

## 7 Supply loss

Bench ea_off (`make bench-ea_off`, tt) sets ib = 0 with both rails up and then ramps vaux from 0 to 2.5 V in 100 ns with vdd and vset at 0. With ib absent vring is 1 mV. During the ramp the pass gate is coupled up to 0.61 V before the pull-down takes over, and vring peaks at 58 mV and ends at 51 mV. At ss and ff the peak is 59 mV and 54 mV.

## 8 Known limits

Kvco is above 1.6 GHz/V at part of the lock range. The ring frequency is close to linear in vring with an intercept near 0.5 V, so Kvco is about f / (vring - 0.5 V). With Voff near 0.4 V a lock point at 800 MHz in the lower half of the window sees 1.6 to 2.2 GHz/V, and the fast, cold corners reach 2.7 GHz/V in bands far above 800 MHz. A larger Voff lowers Kvco but raises vring at vacc_hi beyond 1.3 V at ss, -40 C. A gain below one from vset to vring would also lower it, which changes the regulator equation of the architecture, section 4. Neither was tried.

The ring current reaches 2.06 mA at ff, -40 C, in band 7 at vacc_hi. The figures of sections 3 to 7 come from the schematic with estimated wire loads, the first amplifier and the 170 fF fixed load, and were not run again. The clamp reference and the gate-drive load depend on ib, which is an ideal 10 uA sink in these benches.

## 9 Design notes

The pass device was first checked with its body on vss. It needed 1.18 to 1.24 V of gate-source voltage at 2 mA and 1.2 V of vring, which leaves no headroom at vaux = 2.375 V. Tying the body to vring and widening it to 200 um gives 0.86 V at -40 C.

The first regulator bench held only ph0 at AC ground with the ring at its balance point. The stage driving ph0 then works into a short, its supply current carries the gain of the two stages before it, and the follower gain came out at 0.017. Holding all three taps and adding a resistor for the missing oscillating current fixed the load model.

The first amplifier (20 uA tail, 10 x 1 um pair, 0.4 pF) crossed over at 19 MHz. The sweep then read the frequency before vring had settled, by up to 8% at the trim taps. A 40 uA tail, a wider pair, an 80 uA gate drive and a 0.35 pF capacitor gave 57 MHz. The series resistor must stay near 4 kohm, since at 10 kohm the zero flattens the loop gain until it crosses 0 dB near 170 MHz with 10 to 25 degrees of margin.

The first bank (30, 60 and 120 fF units with 197 fF fixed) covered 600 to 800 MHz with only 2 to 3% to spare at ss, 105 C and ff, -40 C. The bank was widened to 40, 80 and 160 fF with 170 fF fixed.

The clamp at 0.375 vaux compressed the top of the window, as described in section 6. It was raised to 0.4 vaux and the input pair was widened to 40 um to sharpen the hand-over, with the Miller capacitor raised to 0.49 pF to keep 70 degrees.

In the ngspice control language a vector made with let after an analysis belongs to that analysis plot and is gone once the next analysis runs. The benches keep their results in vectors made before the first analysis and assign single elements.

## 10 Regulator bench at ss and ff

The regulator bench was run again once at each outer corner with `make bench-regulator CORNER=ss` and `CORNER=ff` (run folders build/runs/regulator-ss and regulator-ff). It now steps bands 0 and 7 only. All figures come from the schematic and are given in the following table.

| Figure | ss, 105 C | ff, -40 C |
|---|---|---|
| crossover, bands 0 and 7 (MHz) | 37.0 | 68.5 |
| phase margin, worst band (deg) | 68.2 | 66.5 |
| closed-loop -3 dB, worst band (MHz) | 71.1 | 163.9 |
| vring settling within 3 mV, worst band (ns) | 16.2 | 8.4 |
| overshoot, worst band (%) | 5.4 | 9.0 |
| gate headroom at 2.375 V, -40 C, vring = 1.2 V (V) | 0.23 | 0.35 |
| vring with vset at 1.25 V (V) | 1.38 | 1.42 |
| clamp_error_mv | -0.63 | 1.32 |
| amplifier, replica reference and gate drive from vaux (mW) | 0.35 | 0.40 |

The crossover at ss is 37 MHz, below the 40 MHz that the architecture asks of the regulator, and band 0 at ss settles in 16.2 ns against the 13.7 ns of section 5. The phase margin holds above 60 degrees at both corners. The shortfall at ss was not traced or repaired in this revision.

## 11 Drawn ring and repaired regulator

pll_vco is now drawn (layout notes), and every bench of signoff/pll.toml simulates its extracted netlist. The fixed load was cut from 170 to 150 fF to pay for the drawn node wiring of 22 to 24 fF. The amplifier of pll_ea was scaled to a 160 uA tail with a 160 x 0.5 um pair and a 1.9 pF Miller capacitor, and its sense input was filtered, to meet the regulator's noise budget (regulator noise notes). The oscillator, ring and regulator figures after both changes are given there and in the layout notes.

## 12 Regulator and coverage on the real bias

The regulator, osc_sweep and ea_off benches now take ib from pll_bias, as the osc bench does, with the input diodes of pll_cp and pll_cal on the other outputs (bias and calibration notes, section 7). The amplifier's tail, its gate drive and the replica all follow the bias, which sinks 6.05 uA from ib_ea at ss, -40 C and 16.6 uA at ff, 105 C (`benches/run_deck benches/blocks/bias.sp --corner ss --temp -40` and `--corner ff --temp 105` on commit a3292a3). The regulator bench was run with `benches/run_deck benches/blocks/regulator.sp --corner C` (and `--temp -40` at ss) on commit 34a0f6a with the ideal 10 uA sink and on commit 61e6b85 with pll_bias. All figures come from the schematic, and each cell gives the figure before and after.

| Figure | tt, 27 C | ss, 105 C | ss, -40 C | ff, -40 C |
|---|---|---|---|---|
| crossover, band 0 (MHz) | 61.6 to 61.4 | 40.7 to 46.6 | 113.6 to 47.8 | 80.8 to 72.7 |
| phase margin, worst band (deg) | 76.9 to 76.9 | 77.9 to 80.3 | 61.4 to 76.0 | 73.9 to 73.4 |
| closed-loop -3 dB, worst band (MHz) | 156.7 to 156.0 | 83.9 to 115.9 | 220.8 to 123.9 | 197.3 to 175.1 |
| vring settling within 3 mV, worst band (ns) | 14.1 to 14.1 | 14.3 to 13.7 | 38.8 to 31.7 | 11.6 to 12.1 |
| vring at vmid, band 0 (V) | 0.998 to 0.998 | 0.994 to 1.008 | 1.025 to 0.990 | 1.001 to 0.995 |

At ss, -40 C the lower bias current lowers Voff by 35 mV and the amplifier's gm with it, so the crossover falls to 47.8 MHz and the phase margin rises by 15 degrees. The least crossover of the four cases is now 46.6 MHz at ss, 105 C, above the 40 MHz that the architecture asks of the regulator. The regulator bench needed noopiter once pll_bias was in the deck (loop bring-up notes, section 9).

The ea_off bench now holds pll_bias with pd on vdd, so ib_ea carries the leakage of the powered-down bias and, while vdd is off, nothing. At tt (`signoff sim signoff/pll.toml ea_off --corner tt`) vring_unbiased went from 1.01 to 0.11 mV and vring_vaux_first from 35.8 to 35.7 mV, and the vring_max bench gave 1.2759 V at tt before and after, at 105 C and 1.26 V.

## 13 Time step and start of the osc bench

The osc bench gives range_low, range_high, band_overlap and the stretch figure kvco. Each band at each tap is a transient of its own from the operating point, with pll_cal's select on that tap. The frequency is the mean period of the rising crossings of clk_loc at vdd/2 in a 25 ns window, and vset and vring are the means over the same window. The window opens 40 ns after the start at every temperature, when vset has settled on its tap through the ladder (regulator slew notes, section 5). Until the repair of pll_ea it opened at 100 ns below 0 C, because the start-up dip of vring lasted about 80 ns at ss, -40 C (regulator noise notes, section 7), and at 10 ns above.

Each point now runs at 50 steps a cycle of a bound on its own frequency, and in a deck of its own. The bounds are listed below.

| Point | Bound |
|---|---|
| band 7 at vacc_hi | 2.5 GHz, above band 7 with vset at the clamp at ff, -40 C (RING_FMAX) |
| band 7 at a lower tap | band 7's frequency at vacc_hi |
| band 6 | band 7's frequency at the same tap |
| bands 5 to 0 | the period extrapolated from the two nearest bands above at the same tap, times 1.03, and never above the nearest band above (band_bound of the characterisation) |

A point that runs faster than its bound is run again at 1.03 times its own frequency, and the bench fails if it is still faster. No point needed a second run below, and the least was 51.4 steps a cycle. The taps run as two chains side by side, so the bench starts up to two simulators. The earlier bench ran every point at a fixed 20 ps, which gave band 7 at vacc_hi 27.4 steps a cycle at ff, -40 C, 32.7 at ff, 105 C and 34.0 at tt, -40 C.

The figures before and after the change are given in the following table. They come from `signoff sim signoff/pll.toml osc --corner ff` (both temperatures) and `signoff sim signoff/pll.toml osc --corner tt --at temp=-40`, on commit e96cecf before and on commit ee4cc55 after, with pll_vco extracted and the other cells from their schematics. The time points are the data rows that ngspice reported, summed over the bench's transients. The CPU minutes are those that the bench printed on the shared machine, which carried other work, so they vary with its load.

| Figure | ff, -40 C | ff, 105 C | tt, -40 C |
|---|---|---|---|
| cover_low_mhz | 530.0966 to 530.9274 | 532.0822 to 531.6621 | 388.0080 to 389.3916 |
| cover_high_mhz | 1827.2820 to 1835.6370 | 1526.7050 to 1530.3430 | 1470.3620 to 1476.3330 |
| overlap_pct | 88.5935 to 88.5692 | 83.7639 to 83.7194 | 88.8633 to 88.8209 |
| kvco_max_ghz_v | 2.8106 to 2.8272 | 1.8841 to 1.8942 | 2.5125 to 2.5208 |
| cpu_minutes | 2.04 to 7.77 | 1.82 to 2.07 | 1.87 to 6.27 |
| time points | 29,727 to 123,119 | 29,121 to 31,055 | 28,975 to 99,371 |

Every figure moved by more than the 0.0001 to which the bench prints it. At 105 C only the step changed. At -40 C the two causes were separated by reading the new runs over the earlier window as well (10 to 35 ns with the new steps, the same means and `pllmeas freq` and `pllmeas bands`), and the results are given in the following table.

| Figure | Corner | Before | New step, earlier window | After |
|---|---|---|---|---|
| cover_low_mhz | ff, -40 C | 530.0966 | 529.8122 | 530.9274 |
| cover_high_mhz | ff, -40 C | 1827.2820 | 1832.9850 | 1835.6370 |
| overlap_pct | ff, -40 C | 88.5935 | 88.5831 | 88.5692 |
| kvco_max_ghz_v | ff, -40 C | 2.8106 | 2.8271 | 2.8272 |
| cover_low_mhz | tt, -40 C | 388.0080 | 387.7263 | 389.3916 |
| cover_high_mhz | tt, -40 C | 1470.3620 | 1473.1120 | 1476.3330 |
| overlap_pct | tt, -40 C | 88.8633 | 88.8449 | 88.8209 |
| kvco_max_ghz_v | tt, -40 C | 2.5125 | 2.5210 | 2.5208 |

The trap method reads an oscillator's frequency lower the fewer steps a cycle it takes. cover_high is band 7 at vacc_hi, which went from about 30 to between 68 and 85 steps a cycle, and it rose by 0.31% at ff, -40 C, 0.24% at ff, 105 C and 0.19% at tt, -40 C. kvco_max is band 7's slope and rose with it, by 0.3 to 0.6%. cover_low is band 0 at vacc_lo, which had 94 to 129 steps a cycle at 20 ps and now has 51.5. It fell by 0.05% at ff, -40 C, 0.08% at ff, 105 C and 0.07% at tt, -40 C, which is of the order of the error that remains at 50 steps a cycle.

The later window raised every frequency at -40 C. cover_low rose by 0.21% at ff and 0.43% at tt, and cover_high by 0.14% and 0.22%. The dip held vset low as well, by 0.6 mV at vacc_lo and 0.8 mV at vacc_hi at ff, so the differences of frequency and of vset across band 7 both grew by 0.07% and kvco_max did not move. A window from 60 ns gave the same frequencies as the window from 100 ns within 0.06% in the bands that were checked (0, 3, 6 and 7 at ff, 0 and 7 at tt), but the dip is longer at ss, and ss was not run. overlap_pct moved by 0.02 to 0.04 points because both ends of every band moved by nearly the same share. The README's rows come from the whole run of 0487d97 and were not changed. At ff, 105 C the new figures would give range_low 531.7 MHz and band_overlap 83.7% in its table, against 532.1 MHz and 83.8%.

The cold bench costs 3.4 to 4.1 times its earlier time points, because each of its 16 transients now runs 125 ns instead of 35, and the 100 ns before the window is 80% of it. At 105 C the bench costs 7% more at ff, since band 7 at vacc_hi now runs at the step for 2.5 GHz and bands whose tops lie below 1 GHz run coarser than 20 ps. The runs above suggest about 13 more CPU minutes a whole run, an estimate in which ss at -40 C is scaled from tt and ff. A repaired start-up slew of pll_ea would let the cold window open at 10 ns again (CI time notes, section 5).
