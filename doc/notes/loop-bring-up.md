# Loop bring-up

## 1 Bench

The closed loop is run by benches/loop.py at N = 16 (M = 4, A = 0), and at any N from 12 to 16 with `--n` (the loop13 bench runs N = 13). The bench first characterises the corner's blocks with the model bench's own library (benches/lib/characterise.py) in the folder char of its run, which gives char.txt. `pllmodel calibrate char.txt --n N` runs the logic's cold start in the model and gives the band, the pump code and the vctrl of the lock point in that band (vlock_v), and vctrl is preset to vlock_v. A short run with hold high finds the divider edges and the free-running frequency f_open. When f_open is more than 0.1% from N x 50 MHz, the preset is moved by the frequency error over the slope of the band's characterised ring points, and the short run is repeated once. The closed loop then starts with the reference 1 ns ahead of the divider and runs until the phase error has stayed within 100 ps for 20 reference cycles.

The model is then run from the same start. `pllmodel step` takes the same band, code, preset vctrl and 1 ns step, with the VCO free-running at the f_open that the transistor run measured, for as many reference cycles as the transistor series holds. The transistor's phase error is kept in phase_error.txt and the model's in model_phase_error.txt beside it, one `t_ref error` line per cycle. `pllmeas agreement` then prints model_error_pct, the largest difference of the two errors as a share of the transistor's over the cycles at which the transistor's error is at least 20% of the step.

The operating point of every whole-PLL deck is given the counter state that rst loads (section 5), so the decks start at every N.

Blocks are taken from benches/behavioural/ with `--behavioural NAME,...` and from cells/ otherwise. Every run uses the trap method with 50 steps per cycle at 1.02 N x 50 MHz (24.5 ps at N = 16). CPU time is the sum over the ngspice runs of one bench, on one core of a shared machine, so it varies by about 30% with the load.

## 2 Behavioural stand-ins

The stand-ins in benches/behavioural/ keep the subcircuit names and ports of the transistor cells. Their behaviour is summarised below.

| Cell | Behaviour |
|---|---|
| pll_bias | three 10 uA sinks, off when pd is high |
| pll_pfd | tri-state PFD in XSPICE gates, about 300 ps reset pulse, held in reset by hold |
| pll_cp | Icp = 12 uA x 1.25^code x (ib current / 10 uA), sourced or sunk while up or dn is high |
| pll_lf | R = 5.72 kohm, C1 = 97.4 pF, C2 = 2.03 pF, with the R-C1 node named vz |
| pll_cal | vset selected by s2 s1 s0 from vctrl or the five taps, precharge to vmid through 8 kohm while pre is high |
| pll_ea | transconductor into the pass gate, target vset + 0.40 V clamped at 1.20 V, 40 MHz pole with the gate of pll_vco |
| pll_vco | pass device, 500 ohm ring load, f = 0.57 GHz + 40 MHz x band + 1.2 GHz/V x (vring - vmid - 0.40 V), taps 0 to vring |
| pll_outbuf | restores the tap to vdd swing about its own mean |
| pll_presc | 4/5 state machine in XSPICE flip-flops and lookup tables |
| pll_count | program count M and swallow count A, div high at count 0 |
| pll_div8 | XSPICE frequency divider by 8 |

XSPICE gate, flip-flop and bridge delays are set between 10 and 270 ps. Note that an adc_bridge decides on the time step, so the behavioural PFD sees up to one step of sampling jitter on each edge.

## 3 Swaps

The runs in this section were made while the bench was being tuned, with hold periods of 5 to 15 reference cycles and first closed-loop runs of 34 to 50 cycles after the step, so their CPU times are not comparable with each other. The final bench on all eleven stand-ins gives lock_cycles = 53, a settle time of 140 ns and 0.7 CPU minutes. The undershoot of the stand-in loop lies close to 100 ps, so its settle time moves between 140 and 360 ns with the alignment of the step.

Blocks were first swapped from behavioural to transistor one at a time, keeping each block in transistors once the loop had locked with it. Every row is one run of `benches/loop.py --corner tt --behavioural ...` with the listed blocks in transistors, so every figure comes from the schematic. The settle time is counted from the first reference edge after the step.

| Transistor blocks | Locked | lock_cycles | Settle (ns) | CPU (min) | Note |
|---|---|---|---|---|---|
| none | yes | 27 | 360 | 1.0 | band 5, code 4, preset 0.6255 V, open loop 799.88 MHz |
| pll_bias | yes | 23 | 440 | 4.1 | bias currents 2% low, no visible effect on the loop |
| + pll_lf | yes | 20 | 500 | 3.4 | the cell holds 4.9 kohm, 114 pF and 2.3 pF, so the crossover drops by about 15% |
| + pll_cp | yes | 22 | 560 | 5.6 | phase error undershoots to -123 ps and returns through the slow tail of the zero |
| + pll_pfd | yes | 42 | 160 | 9.5 | undershoot only -73 ps |
| + pll_presc | yes | 24 | 640 | 24.7 | undershoot -134 ps, the first 1.17 us run held 18 cycles and was lengthened |

The cumulative runs grew too long for the time available, so the remaining blocks were then swapped alone, each into an otherwise behavioural loop.

| Transistor block alone | Locked | lock_cycles | Settle (ns) | CPU (min) | Note |
|---|---|---|---|---|---|
| pll_count | yes | 27 | 140 | 4.5 | |
| pll_ea | yes | 27 | 140 | 1.4 | preset 0.6309 V, Kvco 1.21 GHz/V with the stand-in ring |
| pll_vco | yes | 24 | 420 | 2.9 | band 4, code 3, Kvco 1.55 GHz/V, preset 0.6371 V |
| pll_cal | yes | 24 | 420 | 14.7 | vmid 0.5974 V, trim span 117 mV, the first run was lengthened |
| pll_outbuf | yes | 54 | 120 | 2.3 | |
| pll_div8 | yes | 53 | 140 | 4.5 | |

## 4 Whole transistor loop

The loop bench was run with every block in transistors at each corner by a whole `signoff run signoff/pll.toml`, as .ci/run gives it, with eight benches sharing eight cores. The figures it printed are listed below. Each phase-error series ends flat, so the final error is the static phase offset of the PFD and pump at that corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| band | 5 | 7 | 0 |
| f at vmid in the searched bands (MHz) | 728.7, 875.9, 795.9 | 518.4, 629.3, 703.0 | 1043.2, 898.0, 839.9, 788.6 |
| vmid (V) | 0.5975 | 0.5710 | 0.6249 |
| kvco_ghz_v, between the trim taps | 1.691 | 1.478 | 1.625 |
| code | 3 | 2 | 4 |
| vctrl_preset_v | 0.5999 | 0.6368 | 0.6319 |
| f_open_mhz | 799.78 | 799.84 | 799.83 |
| lock_cycles | 26 | 25 | 26 |
| settle_time_ns | 160 | 180 | 160 |
| final_error_ps | -19.4 | -41.2 | -18.3 |
| cpu_setup_min | 5.66 | 5.21 | 6.16 |
| cpu_closed_min | 11.73 | 10.90 | 12.17 |
| cpu_minutes | 17.39 | 16.11 | 18.32 |

The table gives the last whole run, made on a clean clone with an empty HOME as .ci/run gives it, with the first closed-loop run ending 34 reference cycles after the step. The loop locks at every corner within that one closed-loop run, and the tt run takes 17.4 CPU minutes against the 25 allowed; the whole sign-off run took 23.0 minutes of wall time and 92.9 CPU minutes (with the tests). The bench alone at tt (`signoff sim signoff/pll.toml loop --corner tt`) took 17.2 CPU minutes.

Earlier whole runs ended the first closed-loop run 40 cycles after the step and gave lock_cycles of 32, 31 and 32 with the same bands, codes and settling times. Their tt CPU minutes were 19.27, 22.4, 22.96 and 25.15 in four whole runs (24.5 to 31.4 minutes of wall time), because CPU time on a fully loaded machine varies by up to 30%, and the last was over the 25 allowed. Every corner settles within 8 to 9 cycles of the step, so the first run now ends 34 cycles after it: settling, the 20 held cycles and 5 to spare before a rerun would be needed. This cut the closed-loop part by about a third. The final errors differ from those runs by up to 3 ps because the series now ends at an earlier cycle.

The bench with the model's calibration was run with N = 16 at every corner, by `benches/loop.py --corner tt` (run folder build/runs/loop-tt) and by `signoff sim signoff/pll.toml loop --corner ss` and `--corner ff`, and with N = 13 (M = 3, A = 1) at tt by `signoff sim signoff/pll.toml loop13 --corner tt`, which closed the swallow path on transistors. The two tt runs shared the machine, as did the ss and ff runs. Every figure below comes from the schematic.

| Figure | tt, N = 16 | ss, N = 16 | ff, N = 16 | tt, N = 13 |
|---|---|---|---|---|
| band, code | 5, 3 | 7, 3 | 0, 4 | 3, 3 |
| vlock_model_v | 0.5976 | 0.6112 | 0.6447 | 0.5817 |
| vctrl_preset_v | 0.5967 | 0.6071 | 0.6447 | 0.5803 |
| kvco_ghz_v, local slope of the ring points | 1.715 | 1.447 | 1.623 | 1.464 |
| f_open_mhz | 800.002 | 799.86 | 800.55 | 650.02 |
| lock_cycles | 26 | 27 | 27 | 27 |
| settle_time_ns | 160 | 140 | 140 | 140 |
| final_error_ps | -36.0 | -33.6 | -58.9 | -25.8 |
| model_error_pct (worst cycle) | 9.0 (5) | 2.7 (2) | 8.3 (4) | 13.9 (5) |
| cpu_char_min | 7.99 | 8.15 | 12.20 | 7.96 |
| cpu_minutes (closed loop) | 23.03 (11.21) | 20.42 (8.97) | 24.28 (10.14) | 20.24 (9.32) |

The preset was refined once at tt and ss. At ff the model's vlock_v gave 800.55 MHz, inside 0.1%, so it was used as it was.

The power bench starts from the same calibration and decks. At tt (`signoff sim signoff/pll.toml power --corner tt`) it chose band 5 and code 3, held lock over all 24 cycles and gave total_mw = 4.134 (1.349 mW from vdd and 2.784 mW from vaux). It now finds its band, code and preset from short ring runs of its own instead of a characterisation (CI time notes, section 3).

At tt the model settles slightly faster than the transistors over the first cycles. The largest share there falls at cycle 5, where the transistor error is about 220 ps and the model's is 20 to 30 ps smaller. A first N = 13 run with the former chain search (band 2, code 3, f_open 649.72 MHz) had also held 25 cycles.

The first N = 16 run with the model's calibration used an older characterisation and gave band 5 and code 4, with the preset 0.24% below 800 MHz. That was inside the 0.5% that then stopped a refinement, and the frequency error left a tail that was still 73 ps at the end of the 34 closed cycles, so the loop held only the 20 cycles needed (model_error_pct 15.7, 28.05 CPU minutes of which 16.43 were the characterisation). The model reproduced the same tail. The preset is now refined whenever f_open is more than 0.1% off.

Two earlier whole-transistor states failed, and both are kept here. With C1 at 114 pF the tt loop locked with 24 cycles, but its undershoot of -151 ps needed a second, longer closed-loop run, and the bench took 31.5 CPU minutes. With C1 at 304 pF (see the loop values, section 5) the ss loop settled at -111 to -122 ps and held no cycle, because the PFD and pump passed a fixed charge at zero error (see the PFD and pump notes, section 6). After the PFD fix the static offset fell to -15 to -41 ps (-18 to -41 ps in the last run) and the undershoot disappeared from the phase-error series.

## 5 Failures and fixes

The first behavioural runs failed on "singular matrix" warnings, which pllbench treats as errors. The unused bias output ib_ugb in pll_top was a floating current sink (the output has since been removed, section 9), and the quadrature core of the VCO stand-in has no DC path. Each stand-in output now has a 1 Gohm leak to vss.

The quadrature core of the VCO stand-in rests at zero amplitude in the operating point. A 1 ns current pulse inside the stand-in starts it.

The first closed-loop runs were sized for the behavioural settling (45 and then 34 cycles after the step), and the transistor loops needed a second, longer run, which doubled their CPU time. The first run then covered 60 and later 40 cycles after the step; it now covers 34 (section 4), and a rerun is made only when that is not enough.

With the cells of this revision, `.ic v(xdut.ph0)=0` made the operating point of the whole PLL fail ("timestep too small" at xdut.xbias.ns), although the chain decks accepted it. The ring was then started by a 100 uA, 100 ps current pulse into ph0 at 5 ns, in the chain decks as well. The pulse has since been removed from the whole-PLL decks (section 9).

At ff, -40 C the operating point of the whole PLL failed at xdut.xbias.vbp, although the chain decks converged. Seeding the bias nodes from the chain's operating point (.nodeset) was not enough on its own, and seeding the amplifier's nodes as well made the transient's operating point fail at tt beside the .ic on vctrl. A node shunt (`rshunt=1e12`) solved ff but left tt in a pseudo-transient operating point that had not finished after 15 minutes. The whole-PLL decks now seed only the bias nodes and set `gmin=1e-15` in place of the default 1e-12, which solved the operating point at tt, ss and ff in short test runs of 3 ns. The seed and the gmin setting were removed once ib_ugb had left pll_bias (section 9). The failure was the solver's, not the circuit's: the bias bench at ff, -40 C (`make bench-bias CORNER=ff`) starts pll_bias from a 20 us supply ramp, reaching 95% of its current at vdd = 1.155 V, and within 26 ns of pd falling.

The whole PLL could not start with a swallow count above zero. At N = 13 (tt) and N = 15 (ss) its operating point failed through every gmin and source step, and the transient then stopped at its first time point with 'Timestep too small' at xdut.div. With A = 0 the swallow decode of pll_count holds gt high, so mc is a constant low. With A above zero mc follows the count, so the counters, mc, the prescaler and pout close a static loop. In the operating point clk_loc rests at the ring's midpoint and every TSPC stage in that loop is half on, so the loop has gain and the solver finds no point. The cells are not at fault, because in operation the stages are clocked and every counter state enters the count within four pout cycles. The whole-PLL decks of the loop and power benches now set the count that rst loads (c = 1, with c0 at vdd and c1 and c2 at 0) by .ic, which holds only for the operating point. rst is high for the first 10 ns, so the first pout edges load the same state. The behavioural pll_count has no such nodes and gets no .ic. In 3 ns test runs from the deck's own start the operating point then converged at tt for every N from 12 to 16 (9 to 19 CPU seconds, against a failure after 8 CPU minutes at N = 13 before) and at ss for N = 15.

The count held by .ic was not enough on its own. A whole sign-off run with C1 at 198 pF failed the operating point at tt in the refined open-loop run of N = 16 (vctrl 0.59669 V), in the first open-loop run of N = 13 and in the power bench, through every gmin and source step and again at xdut.div, while the single-bench runs at slightly different presets had converged. The remaining cause is the same mid-rail clock: the self-biased first stage of pll_outbuf holds clk_loc near its trip point, so the prescaler, the retiming stage of pll_count and pll_div8 still rest half on. The whole-PLL decks now also hold clk_loc at 0 V by .ic for the operating point. The failing deck then converged by dynamic gmin stepping alone and gave the same free-running frequency as a start from gmin stepping (800.002 MHz), and the operating points of the closed runs at ss and ff, of N = 13 at tt and of the power bench, taken from the same whole run, converged the same way in 2 ns test runs.

In the whole sign-off run of commit c52bd67, with every bench sharing the 8 cores, the loop benches took the CPU minutes listed below (schematic).

| Bench and corner | Characterisation | Setup with open-loop runs | Closed run | Total |
|---|---|---|---|---|
| loop, tt | 10.43 | 14.92 | 12.52 | 27.44 |
| loop, ss | 9.05 | 13.25 | 11.98 | 25.23 |
| loop, ff | 14.19 | 16.62 | 13.66 | 30.28 |
| loop13, tt | 10.31 | 13.92 | 11.68 | 25.60 |

The tt loop bench is 2.4 CPU minutes over its 25-minute aim. Both the characterisation and the closed run ran about 10% slower than alone (7.99 and 11.21 minutes in the run of `benches/loop.py --corner tt` alone), and the characterisation is now the part to shorten (the ring sweep takes most of it).

## 6 Model agreement after the drawn ring

The whole sign-off run of commit e711686, with the drawn pll_vco and the repaired pll_ea, gave model_error_pct = 22.4% at tt (band 5, code 3, Kvco 1.862 GHz/V at the lock point), over the 20% limit, where the run of c52bd67 gave 8.5%. ss gave 3.3% and ff 17.5% (8.0% before). The transistor error after the 1 ns step decayed more slowly than the model's, by 274 against 213 ps at the fourth cycle. The same comparison made again offline on the saved transistor series (`pllmodel step` on that run's characterisation, then `pllmeas agreement`) reproduced 22.4%, and with the model at code 2 instead of 3, a loop gain 1.25 times lower, it gave 8.2%, so the model's loop gain was about 20% too high. The row was missed at tt and that run ended in a failure. The cause was in the characterisation's ring table, not in the loop (section 7).

## 7 Ring table and the tap impedance

The bench at tt on commit d8d3422, with vset, vring and the filter nodes saved as well (`signoff sim signoff/pll.toml loop --corner tt`, schematic cells with the extracted pll_vco), gave the same 22.4%. Its first closed run held 18 cycles, because the undershoot reached -100.005 ps at 411 ns, so the bench ran a second, longer closed run (24 cycles) and took 51.96 CPU minutes; this second run is why the tt loop of the whole run took about 46 CPU minutes. Read cycle by cycle, the divider frequency in the closed run followed the mean vset over each divider period with a slope of 1.70 GHz/V, and the two open-loop runs of the same bench (vctrl 0.59008 and 0.58394 V) gave 1.76 GHz/V, where the characterisation gave 1.862 GHz/V.

Runs of the same decks with longer segments (folders build/coord/dbg, not committed) showed where the table went wrong. With the hold pin high and vctrl preset, the whole PLL ran at 727.9 MHz with vset at 0.5426 V and at 834.3 MHz at 0.6030 V over 300 ns (1.761 GHz/V); the characterisation had 711.1 and 823.5 MHz at the same vset. The ring deck selected each tap from pll_cal's ladder, about 30 kohm, and the regulator's input pair, four times wider since the noise repair, kicked vset through its gate capacitance at every step. 12 to 16 ns after the step to vmid, vset read 0.60296 V on average and the ring 823.5 MHz; with 100 ns segments vset settled at 0.59755 V and the ring at 824.1 MHz. Every point of the table was taken on a vset still moving, so the band's slope came out 6% steep near vmid and up to 2% off in frequency.

The ring deck now drives vctrl from a source, with pll_cal on its closed-loop select, to the tap levels that the taps deck has just measured, so vset has the low impedance that the loop filter gives it. With 50 ps steps and the old 12 ns of settling, the points at tt came within 0.2 to 0.4% of the values settled over 100 ns, and the loop bench at tt gave model_error_pct = 2.7%, lock_cycles = 27 in its first closed run and 34.83 CPU minutes (Kvco 1.667 GHz/V at the lock point 0.5852 V, preset 0.5835 V, f_open 799.84 MHz).

The same 50 ps steps failed the hold bench at ff: at -40 C band 7 gave 936.9, 792.1, 1445.3, 1511.8 and 1400.3 MHz at the five levels, and the bench stopped because the frequency did not rise with vset. The saved amplifier nodes show why. A 105 mV step of vset in 50 ps unbalanced pll_ea's pair fully, its output o1 fell from 0.87 to 0.07 V, and the 160 uA of the tail, drawn through the 1.9 pF Miller capacitor, pulled the gate down against the 80 uA of the gate drive's load: the gate fell from 1.51 to 1.22 V and vring from 0.83 to 0.64 V for 10 ns before it turned round. With the ladder the step had been smoothed over about 10 ns. The steepest slope that the loop itself gives vctrl is the pump current on C2, 59 uA on 2.3 pF at code 7, about 26 mV/ns, so each step of the ring deck was first made a 4 ns ramp (27 mV/ns for the widest step, 105 mV at ff, -40 C) followed by 12 ns of settling and the 4 ns window; the band 7 deck at ff, -40 C then tracked vset with no dip (vring 0.833, 0.941, 0.988, 1.038 and 1.150 V at the five levels). In the whole run of fc38dc8 the 4 ns ramp to vacc_hi (106 mV) still slowed band 7 at tt, -40 C in the hold bench: its period grew from 0.84 to 1.56 ns, and the bench stopped because the frequency did not rise with vset. A ramp of 8 ns to the same level at ss, -40 C gave no dip. The ramps are now 10 ns (about 10 mV/ns), and every level after the first gets 22 ns, the ramp and 12 ns of settling, before its 4 ns window. A band now runs 120 ns, against 80 ns with the ladder.

The ramped decks failed once more in the same whole run, in the hold bench at ss: at -40 C band 7 started from its operating point at 534 MHz, its period then stretched to 4.6, 7.1 and 8.3 ns between 13 and 33 ns, and the ring was back at speed only about 50 ns after the start, so the second level had too few edges in its window. A deck with 8 ns ramps started the same way, so the ramps were not the cause. This is the start-up dip of vring at ss, -40 C that the characterisation's regulator step already waits for (characterisation notes), and it comes from pll_ea's slew (regulator noise notes, section 7). The hold bench, whose cold end is at -40 C, then read its first ring level at 100 ns at both ends and the later ones 26 ns apart as before; since commit b3d87a7 every characterisation reads its first level at 100 ns below 0 C and at 16 ns above, so the ff corner (-40 C) of the loop and model benches waits as well (section 8). Runs of the hold bench alone on this change (`signoff sim signoff/pll.toml hold`, commit 49b68dc) gave hold_margin 90.5 mV at tt and 60.8 mV at ss, with band 7 at -40 C rising through every level. The stretch rows moved with the new tables: the least crossover after the swing is 1.451 MHz at tt and 1.268 MHz at ss (1.724 and 1.758 MHz before), below the 1.5 MHz aim, and the greatest 2.836 and 2.622 MHz.

In the whole sign-off run of commit fc38dc8, with the ramped steps, the loop bench gave the figures in the following table (extracted pll_vco, the other cells from their schematics).

| Figure | tt | ss | ff |
|---|---|---|---|
| model_error_pct | 11.7 | 6.0 | 7.6 |
| lock_cycles | 27 | 26 | 27 |
| band, code | 5, 3 | 7, 2 | 0, 4 |
| Kvco at the lock point (GHz/V) | 1.756 | 1.532 | 1.674 |
| CPU minutes of the bench | 43.85 | 38.92 | 49.73 |

At tt the ramped table gives a slope of 1.756 GHz/V, close to the 1.70 to 1.76 GHz/V that the closed and open runs show, while the 50 ps steps had given 1.667 GHz/V and 2.7%. The remaining difference at tt is therefore not in the ring table. In the closed run of the bench on d8d3422 the charge that the pump put on the filter per cycle, read from the filter's two nodes 10 ns after each reference edge, was 22.7 uA times the phase error for late divider edges, 6.6% below the pump-gain deck's 24.3 uA at code 3; that share of the loop gain was not traced further.

The slew of pll_ea itself is a design weakness that the noise repair brought in, recorded in the regulator noise notes (section 7) and not repaired in this revision.

## 8 CI time

The whole run of commit fc38dc8 (.ci/run on a clean clone with an empty HOME, 8 cores) started at 14:48 and its spec check of pll.toml ended at 16:14, 86 minutes later. The three faults were caught in 1982 s, with two runs of the hold bench beside them, and .ci/run stopped at 16:47, 119 minutes after its start, at the failed spec check, so pll_vco.toml and the tests did not run. The benches started in the order of their first rows, as the following table shows with the CPU minutes that each bench printed.

| Bench | Started | Ended | CPU minutes |
|---|---|---|---|
| osc, six runs | 14:50 | about 15:00 | |
| model, tt and ss | 14:50 | 15:15 and 15:11 | 24.3, 20.9 |
| model, ff | 14:59 | 15:25 | 29.7 |
| supply, tt, ss and ff | 15:00 | about 15:38 | 26.5, 25.7 |
| power, tt | 15:01 | | |
| loop, tt, ss and ff | 15:02, 15:11, 15:16 | about 15:50 to 16:00 | 43.9, 38.9, 49.7 |
| hold, tt, ss and ff | 15:26, 15:39, 15:40 | ff about 16:02 | ff 46.8 |
| loop13, tt | 15:40 | about 16:13 | 39.6 |

The machine ran 10 to 15 processes on its 8 cores for most of the run, and the CPU minutes of a bench were 1.5 to 2 times those of the same bench alone (model 12 to 16 alone). The loop13 and hold benches started last and ran with the machine half idle at the end. Their rows now lead the project rows, and the two configurations run side by side in .ci/run, but the work itself has to shrink: every characterisation (eleven a run, and two a hold corner) repeats the ring sweep, which is 1.5 times as long since the 10 ns ramps, and the loop13 bench repeats the tt characterisation of the loop bench. The faults add the model bench at three corners. These are the parts to cut next.

The characterisation decks were made the same for every corner and both ends of the hold bench, with 1 Tohm shunts on every node (the hold bench alone had them before) and the first ring level at 100 ns below 0 C only (before, at both ends of the hold bench). In the two runs below, a deck that several benches ran was simulated once a run and its results were taken by the other benches. That sharing has been removed, because nothing showed that a shared run was the run that the other bench would have made (its key left out the kit's model files, the compiled device models and the simulator). Every bench now simulates every deck it needs in its own run folder, and CI's time is met by shorter decks (CI time notes).

The whole .ci/run of commit b3d87a7 on a clean clone with an empty HOME (8 cores) was green and took 48 minutes, from 19:17 to 20:05. The spec check of pll.toml took 2422 s and ended SIGNOFF OPEN, the three faults were caught in 372 s (1982 s before), and pll_vco.toml ended SIGNOFF PASS beside them. The CPU minutes that the benches printed are given in the following table. A bench counted only the decks that it simulated itself, so the first bench to reach a shared deck carried its cost.

| Bench | tt | ss | ff |
|---|---|---|---|
| model | 16.2 | 15.9 | 21.7 |
| loop | 16.8 | 16.1 | 25.2 |
| supply | 18.1 | 17.8 | 19.1 |
| hold | 35.9 | 18.5 | 14.8 |
| loop13 | 12.5 | | |

The hold bench at tt is now the longest, with both of its ends at temperatures that no other bench runs, and it starts late, because signoff starts the benches in the order of their rows and the hold rows follow the locked rows.

The whole .ci/run of commit 83d7817, with the flow bench and the 18 runs of the pump bench added to pll.toml and the supply bench's cold windows, was green in 31 minutes on an otherwise idle machine (21:51 to 22:22): the spec check took 1553 s and ended SIGNOFF PASS, and the faults took 236 s. The benches printed 6.9 to 9.4 CPU minutes for the loop bench, 8.8 to 17.5 for the model bench, 9.4 to 12.7 for the supply bench and 8.3 to 20.7 for the hold bench. These figures leave out the decks that each bench took from another (the supply bench took the loop bench's chain operating point), so they do not hold for the benches of this revision, whose CPU time is given in the CI time notes.

## 9 Operating point without seeds

pll_bias first had a fourth output, ib_ugb, which no block used, so it was an open sink in pll_top. The benches covered it in three ways. The characterisation loaded it with a PMOS diode, the loop decks tied ib_cp and ib_ugb to vdd through 10 kohm in a chain deck and seeded the whole PLL with a .nodeset of every bias node from that deck's operating point, and the supply bench took the same seed. The decks that feed the model therefore did not simulate the netlist of pll_top. The output was removed from pll_bias, because pll_cp mirrors its dump buffer's tail from its own ib diode, and the three patches left the decks. The gmin of 1e-15 and the ring kick of the whole-PLL decks were removed with them. The 1 Tohm node shunt of the characterisation was removed as well, and then restored, because the cold end at ss needs it (last table).

A scratch run of the whole-PLL deck of loop.py at ff, -40 C (band 4, code 3, vctrl at vdd/2, 20 ns) converged without any of them in 17 CPU seconds, and its ring started by itself at 6.3 ns. The model bench at ff (`signoff sim signoff/pll.toml model --corner ff -j 1`) and the loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt -j 1`) then ran through every deck. They were run on commit 34a0f6a with the seeds and the open output, and without them on commit ac09ba8 (model) and 501846c (loop). Both ran without the characterisation's node shunt, which draws under 1.3 pA a node. Both use the extracted pll_vco and the other cells from their schematics, and the jitter figures are estimates from simulated sensitivities and device noise. The figures are given in the following table.

| Figure | Before | After |
|---|---|---|
| model bench, ff: bw_min_mhz, bw_max_mhz | 1.918, 2.172 | 1.920, 2.181 |
| model bench, ff: pm_min_deg | 67.95 | 67.91 |
| model bench, ff: jitter_rms_ps (estimate) | 6.02 | 6.11 |
| model bench, ff: sigma_cp_fs, sigma_pfd_fs (estimate) | 5173, 382 | 5754, 382 |
| model bench, ff: l1hz_dbc (estimate) | -209.72 | -208.80 |
| model bench, ff: lock_time_us, monitor_error_counts, monitor_missed | 14.6, 1, 0 | 14.6, 0, 0 |
| model bench, ff: CPU minutes | 21.3 | 20.1 |
| loop bench, tt: lock_cycles | 27 | 27 |
| loop bench, tt: model_error_pct (worst cycle) | 10.2 (5) | 14.0 (5) |
| loop bench, tt: band, code, Kvco at the lock point (GHz/V) | 5, 3, 1.750 | 5, 3, 1.750 |
| loop bench, tt: settle_time_ns, final_error_ps | 140, -37.8 | 140, -37.6 |
| loop bench, tt: CPU minutes | 21.3 | 22.6 |

Every row of both benches is met before and after. The transistor phase error of the loop bench stayed within 3.3 ps of its earlier value at each of its 34 cycles, and the band, code, preset and lock point did not change. model_error_pct rose from 10.2 to 14.0 %, because the model now runs faster after the step. The pump gain of code 3 in the characterisation moved from 24.30 to 24.80 uA, although the pump current of the DC sweep is unchanged to 0.01 %. That is the integration scatter of the gain deck at a relative tolerance of 1e-4, which reaches 4 % between decks that differ only in a node that carries no current (characterisation notes, section 5), and the loads on the unused bias outputs changed here. The model bench's jitter rose by 0.09 ps at ff, because the pfd_jitter deck now holds the bias noise (PFD and pump notes, section 10). An earlier run of the model bench on commit 61e6b85, whose ring decks had no kick, gave the same figures within 0.002 MHz and 0.001 ps, with monitor_error_counts = 1.

Each aid that remains in a deck and the reason the circuit or the simulator needs it are listed in the following table.

| Deck | Aid | Reason |
|---|---|---|
| ring and regulator decks of the characterisation, chain decks of the supply bench | 10 fC current kick into ph0 at 1 ns | The ring rests at its balance point after the operating point, because ngspice devices are silent. Without the kick, band 4 at tt first switched after 15 ns, so its first level (16 ns) held fewer than two edges and the loop bench at tt stopped (`signoff sim signoff/pll.toml loop --corner tt` on commit 61e6b85, which had no kick). |
| every characterisation deck, and the chain operating point of the supply bench | 1 Tohm node shunt | Without it, at ss, -40 C, 1.14 V the taps deck reached its second point only through source stepping, with singular steps in pll_cal's ladder, and the chain's operating point failed every gmin and source step (scratch runs of both decks without the shunt, on the cells and decks of commit a54f7f7). With it both converge at once, and the whole-PLL decks at ff, -40 C and ss, 105 C converge without it. |
| whole-PLL decks of the loop and power benches | .ic of vctrl and vz at the preset | The bench starts at the lock point that the model's calibration gives, in place of the precharge and band search, which it does not simulate. |
| whole-PLL decks | .ic of the count that rst loads and of clk_loc at 0 V, for the operating point only | A mid-rail clock leaves the TSPC stages of the divider loop half on, and the solver finds no point (section 5). rst is held high for the first 10 ns and loads the same count. |
| taps, ring, regulator and precharge decks, ripple decks of the pump bench, osc, vring_max, cal, cal_precharge and regulator benches | noopiter | A direct Newton start from zero runs pll_cal's select logic to NaN, because the kit's OSDI models have no voltage limiting (bias and calibration notes, section 5). The regulator bench, with pll_bias in it, stopped on a singular matrix at xea.rf1 in its closed-loop AC point at tt on commit a3292a3. |
| taps deck | clamp push swept in 3 uA steps | Without the node shunt and with 19 uA steps, the Newton step from the first point was singular in pll_cal's ladder at ff, -40 C. |
| precharge deck and cal_precharge bench | .ic of the filter nodes | the start of the measured precharge |
| osc bench | .ic v(ph0)=0 for the operating point | starts the ring away from its balance point, as the kick does in the chain decks |
| regulator, osc_sweep and vring_max benches | .ic v(ph1)=0 for the operating point | the same |
| rippled deck of the supply bench | kick, gmin of 1e-15 and a 1 Tohm node shunt | not tried without in this revision |
| band-scan decks of the supply bench | their own 1 Tohm node shunt | The rppd internal nodes made the operating point singular at ss with the extracted ring. Not tried without in this revision. |
| Kvco decks of the pump bench | gmin of 1e-15 | With mismatch at ff, -40 C the default gmin left the operating point unsolved. Not tried without in this revision. |

No deck holds pd high through the operating point, because the bias needs 0.21 us at tt after pd falls (bias and calibration notes, section 3), which every deck would have to add to its run.

## 10 Failures of the whole run of 0487d97

Two rows gave no figure in the whole .ci/run of commit 0487d97, and both are repaired.

| Bench | Failure | Cause | Fix |
|---|---|---|---|
| power | exit 1 with AttributeError on loop.operating_nodeset | The power bench without a characterisation and the removal of the bias seed were made side by side, and the bench still called the seed's helper. | The whole-PLL deck of the power bench finds its operating point on pll_bias alone, as the loop bench's does, so the call went. `signoff sim signoff/pll.toml power --corner tt` then gave 4.337 mW with 24 cycles held (extracted pll_vco). |
| vring_max | no operating point at ss, -40 C, 1.14 V, ngspice stopped after 26 minutes in its transient operating point | On pll_bias without the former diode loads the chain's operating point failed every gmin and source step, as the characterisation's chain decks do at that corner (section 9). | The deck takes the same 1 Tohm node shunt as the characterisation, with the reason beside it. `signoff sim signoff/pll.toml vring_max` then gave 1.195 V at that point and 1.288 V worst (ff, 105 C, 1.26 V, extracted pll_vco). |
