# Supply ripple

## 1 Bench

The supply bench (benches/supply.py, bench `supply` in signoff/pll.toml) measures the jitter that a 12 mV peak, 20 MHz sine on vdd puts on clk_out while the PLL is held at 700 MHz (N = 14). vaux, the 50 MHz reference and the control pins are clean. The row is supply_jitter (30 ps pk-pk at most, stretch 20 ps), and the ss corner is the one of record.

The rippled deck holds pll_bias, pll_pfd, pll_cp, pll_lf, pll_cal, pll_ea, pll_vco, pll_outbuf, pll_presc and pll_div8 on transistors, joined as in pll_top and with its wire loads. pll_bias runs from the rippled vdd and feeds every bias port. The PFD is held by hold high, so the pump is off, and vctrl and the filter's inner node start from .ic at the lock point. No source holds vctrl, so ripple that reaches it through the pump's switches and through pll_cal is kept in the run. pll_count is left out to save run time. The divider load is the prescaler (mc low) and pll_div8, both clocked by clk_loc, with 10 fF on pout for the counter clock inputs, and the PFD's div input rests low through 1 kohm. The pump trim code is chosen by the bench at the lock point, as described below.

The lock point is found on the open chain of pll_bias, pll_cal, pll_ea, pll_vco and pll_outbuf with the dividers as load, in the steps listed below. Every chain run uses 50 steps a cycle.

| Step | Run | Result |
|---|---|---|
| band scan | one transient at vmid, band 0 for 20 ns (104 ns below 0 C), then bands 1 to 7 for 9 ns each, frequency over the last 4 ns (at least two periods) | the band whose frequency at vmid is nearest 700 MHz, the lower one on a tie |
| taps | three transients of 24 ns (108 ns below 0 C) in that band, at vacc_lo, vmid and vacc_hi, each from its own operating point | three points of vset and frequency |
| lock point | quadratic through the three points, solved for 700 MHz | vset of the lock point and Kvco there |
| trim taps | the taps deck of the characterisation (DC) | vtrim_lo and vtrim_hi |
| pump | the pump deck of the characterisation, every code, DC sweep of vctrl in 50 mV steps | up and down current of every code at the sweep point nearest the lock point |
| trim code | loop gain of every code against the trim's target | the code whose loop gain is nearest the target |

When 700 MHz lies outside the band's taps, the neighbour band is tried. vctrl is then preset to the vset found, because the closed-loop switch of pll_cal carries no DC current.

The trim code is the one whose loop gain, the pump current (mean of up and down) times Kvco at the lock point, is nearest in ratio to the target that the sequencer aims at, the lower code on a tie. The sequencer counts mon8 over 128 reference cycles at vtrim_lo and at vtrim_hi, and takes the code whose 1.25^code times the count difference is nearest G x N, G being the reset value of the trim constant in the register block (1970, or 7.695 counts, read from rtl/pll_registers.sv by the bench). It takes the pump as the code 0 current times 1.25^code, so the loop gain that it aims at is

target = I0 x G x N x 8 fref / (128 x (vtrim_hi - vtrim_lo))

with I0 the code 0 current. The bench prints the code that the sequencer's own comparison gives on the band's quadratic as logic_code, and the ratio of the chosen code's loop gain to the target as loop_gain_ratio. The loop gain is taken in place of a sweep of the codes, because the pump is held off in the rippled run, so the code moves only the pump's load and leakage on vctrl, while a second code would double the rippled run of about 17 CPU minutes.

The rippled run uses the trap method with a largest step of 7 ps (204 steps per cycle at 700 MHz) and lasts 630 ns. Every measurement starts at 120 ns, after the ring's start and three time constants of the buffer's filtered rail (regulator slew notes, section 5.3), and covers ten whole ripple periods. A slower creep of the ring frequency at ss is described in section 3. The figures that the bench prints are listed in the following table.

| Figure | Meaning |
|---|---|
| jitter_pp_ps | peak-to-peak time-interval error of the rising edges of clk_out at vdd/2, about their least-squares line |
| jitter_rms_ps | rms of the same error |
| f_mhz | frequency of the fitted line |
| vset_ripple_mv, vctrl_ripple_mv, vring_ripple_mv | peak amplitude of the 20 MHz component, fitted together with a mean and a slope |
| band, vlock_v, kvco_ghz_v | lock point from the chain |
| code, logic_code, loop_gain_ratio | trim code in the rippled run, the sequencer's code, and the loop gain of the first against the target |
| cpu_setup_min, cpu_minutes | CPU time of the lock-point search and of the whole bench |

The least-squares line removes the frequency offset from 700 MHz and any linear phase drift. `pllmeas tie` finds the edges and fits the line, and `pllmeas tone` fits the ripple. The bench fails on any failed ngspice run, on an interval between edges more than half a period from the fitted one (a missed or extra edge), on edges that span fewer than ten ripple periods, and on a held frequency more than 1% from 700 MHz.

## 2 Results

The bench was run at tt and ss by `signoff sim signoff/pll.toml supply --corner tt` (run folder build/signoff/pll.sim.supply) and `signoff sim signoff/pll.toml supply --corner ss --out build/signoff/supply-ss`. Both runs simulate the extracted pll_vco and the schematic of every other block. The tt run was made while the chain decks still set gmin=1e-15 in place of the node shunt of section 5, and its rippled deck is the same as at ss. ff was not run. The figures are listed below.

| Figure | tt | ss |
|---|---|---|
| band at vmid nearest 700 MHz | 4 (720.1 MHz) | 6 (691.1 MHz) |
| vlock_v | 0.5840 | 0.5796 |
| kvco_ghz_v | 1.544 | 1.438 |
| f_mhz | 699.33 | 703.09 |
| jitter_pp_ps | 22.83 | 34.84 |
| jitter_rms_ps | 6.29 | 8.53 |
| vset_ripple_mv | 0.255 | 0.263 |
| vctrl_ripple_mv | 0.241 | 0.237 |
| vring_ripple_mv | 0.312 | 0.338 |
| control run without ripple, jitter_pp_ps (section 3) | 6.36 | 17.62 |
| rippled run less control run (ps pk-pk) | 17.25 | 19.35 |
| cpu_setup_min | 2.48 | 2.87 |
| cpu_minutes | 22.2 | 21.9 |

The row supply_jitter (30 ps) is met at tt and missed at ss, the corner of record. The stretch row (20 ps) is missed at both. With the start-up creep of section 3 removed, the ripple's own share is 17.25 ps at tt and 19.35 ps at ss, inside the row and the stretch row but well above the 10 ps of the architecture's budget. The vset ripple is 2.6 times the 0.1 mV that the architecture's budget allows for the vset path.

A fit of the error at 20 MHz gives 8.4 ps peak at tt and 9.1 ps peak at ss. The rest is mostly a slow bow across the 500 ns window. Over each half of the window alone the error spans 19.0 and 17.9 ps at tt and 23.5 and 21.0 ps at ss, against 22.83 and 34.84 ps over the whole window. Over the first 160 ns (40 to 200 ns) it spans 18.71 ps at tt and 20.51 ps at ss.

## 3 Start-up creep and coupling paths

A control run at ss with the ripple removed and every other line of the deck unchanged (run folder build/runs/supply-paths/ss-quiet-10, a copy of the bench's deck) gave a time-interval error of 17.62 ps pk-pk over the same 40 to 550 ns window. The same control at tt (tt-quiet-10) gave 6.36 ps. At ss vring, vset and vctrl stayed within 3 uV, while the fitted frequency crept from 703.053 MHz (40 to 140 ns) to 703.209 MHz (440 to 540 ns), by less in each 100 ns. Because the regulator's nodes do not move, the creep lies in the ring or the buffer, whose start has not settled at 40 ns, and it is part of the 22.83 and 34.84 ps that the bench prints. The rippled run less the control run, edge by edge and with its own line removed, spans 19.35 ps at ss (19.04 and 20.20 ps over the two halves) and 17.25 ps at tt (16.97 and 18.03 ps), which is the ripple's own share. The bench does not yet remove the creep, so its figures overstate the ripple jitter.

Each coupling path was measured at ss by a run of 40 to 200 ns (three ripple periods) with one block moved to a clean vdd, in a copy of the bench's deck (build/runs/supply-paths, folders ss-PATH-3). Each run was compared edge by edge with the control run over the same window, so the creep drops out. The results are listed below (extracted pll_vco, schematic elsewhere).

| Block on a clean vdd | Ripple jitter (ps pk-pk) | vset ripple (mV) | vring ripple (mV) |
|---|---|---|---|
| none | 19.72 | 0.262 | 0.334 |
| pll_cal | 17.54 | 0.126 | 0.209 |
| pll_outbuf | 8.53 | 0.262 | 0.335 |
| pll_vco band drivers (its vdd port) | 21.08 | 0.261 | 0.333 |
| pll_pfd and pll_cp | 18.45 | 0.159 | 0.239 |
| pll_bias | 18.89 | 0.238 | 0.217 |

The output buffer is the largest path. With pll_outbuf on a clean vdd the ripple jitter falls by 11 ps to 8.5 ps, against the 5 ps that the architecture's budget gives it. pll_cal carries half of the vset ripple and the PFD with the pump most of the rest, and removing either saves 1 to 2 ps. pll_bias reaches vring through pll_ea as well as vset, and removing it saves about 1 ps. The band drivers' path works against the others, so removing it raises the figure slightly. The paths do not add, because their parts of the error differ in phase. At tt the same comparison gave 17.58 ps with every block rippled, 14.70 ps with pll_cal and 8.78 ps with pll_outbuf on a clean vdd (folders tt-cal and tt-buffer).

## 4 Run time

The bench takes about 22 CPU minutes a corner, against an aim of 5. The lock-point search takes 2.5 to 2.9 minutes of that, and the rippled run the rest. That run is about 78,000 steps of the whole deck at 7 ps, at about 15 ms a step on this machine, so a 5 minute bench would need a deck of about a quarter of the size or a shorter window, and neither is allowed by the bench's own rules. The bench is therefore given 45 minutes in signoff/pll.toml, and with three corners it adds about 66 CPU minutes to a whole sign-off run.

## 5 Failures and fixes

The first lock-point search stepped vset from tap to tap in one transient. After a step from vacc_lo to vmid the ring frequency was still rising 10 ns later (515 MHz after 5 ns and 625 MHz after 10 ns, against 683 MHz from a start at vmid, band 3 at tt, schematic pll_vco), so the segment read 637 MHz at vmid. Each tap now has its own transient from its own operating point, whose frequency is settled within 20 ns.

The operating point of the chain at vacc_hi (band 3, tt) failed through every gmin and source step at xbias.vbp. As in the whole-PLL decks, clk_loc rests at the buffer's trip point in the operating point and leaves the divider stages half on. The chain decks now hold clk_loc low by .ic for the operating point. With the extracted pll_vco at ss the first Newton attempt then met a singular matrix at an internal node of an rppd in pll_cal. Gmin stepping solved it, but every ngspice warning of a singular matrix fails a run, so the chain decks set `rshunt=1e12` as the taps deck of the characterisation does.

## 6 Settled band plates

The creep comes from the band capacitors whose switches are off. Their bottom plates start at 0 V from the operating point, and the ring then pumps them up through the switches' drain junctions for microseconds. A ring and buffer deck with vring held at 1.018 V (ss, band 6, extracted pll_vco, build/coord/creep) gave the frequencies below over 100 ns windows. Band 0, with every switch on, shows no creep.

| Band | 40 to 140 ns (MHz) | 440 to 540 ns (MHz) |
|---|---|---|
| 0 | 425.9429 | 425.9430 |
| 6 | 709.3091 | 709.4923 |
| 7 | 793.3454 | 793.6177 |

Started by .ic at 0.1, 0.25 and 0.4 V, the off plates of band 6 crept by 109, 22 and less than 1 kHz over 50 to 240 ns. At 0.4 V the plate swings from -0.04 to 0.92 V, so its switch's junction barely conducts, which is the settled state in lock. The bench now starts every off plate at 0.4 vring (vring from the chain's operating point, moved to the lock point's vset) by .ic for the operating point only. The ring frequency at a band change settles the same way in the PLL, where the loop follows it.

With the plates settled, the bench gave jitter_pp_ps = 23.58 at ss (`signoff sim signoff/pll.toml supply --corner ss --out build/coord/supply-ss`, extracted pll_vco, 17.4 CPU minutes), which meets the row (30 ps) and misses the stretch row (20 ps). The vset, vctrl and vring ripple are unchanged at 0.263, 0.237 and 0.338 mV. The output buffer remained the largest path, at about 11 ps against the 5 ps of the budget, until its first stages were moved to a filtered rail (section 8).

## 7 Band and trim code chosen by the bench

The bench chose its band and trim code as section 1 gives them in `signoff sim signoff/pll.toml supply --corner tt -j 1 --out build/coord/supply-tt` on commit db9b243 (extracted pll_vco, schematic elsewhere). The run is compared in the following table with the whole sign-off run of commit 83d7817 (`signoff run signoff/pll.toml`), whose bench fixed the code at 3. The band scan at tt is the same deck in both, and the band of the earlier run was not printed in its summary.

| Figure | 83d7817, code fixed | db9b243, code chosen |
|---|---|---|
| jitter_pp_ps | 19.05 | 19.05 |
| band | not printed | 3 (694.2 MHz at vmid) |
| code | 3 | 3 |
| logic_code | | 3 |
| loop_gain_ratio | | 1.008 |
| vlock_v | | 0.6013 |
| kvco_ghz_v | | 1.491 |
| cpu_setup_min | | 1.19 |
| cpu_minutes | | 11.44 |

The pump gave 12.41, 15.29, 19.06, 23.50, 29.73, 36.74, 45.89 and 56.70 uA for codes 0 to 7 at the sweep point of 0.60 V, steps of 1.23 to 1.27. Code 3 lies within 1% of the target, and the sequencer's own comparison gives the same code, so the rippled deck and its figure are unchanged at tt. The taps and pump decks took about 4 s of wall time together (the times of their files in the run folder). The band scan's gmin stepping (reference-spur notes, section 6) came after this run. The same command on commit c9c524e, which has it (run folder build/coord/supply-tt-c9c524e), gave the same band frequencies to 0.1 MHz, the same band, code and lock point, and jitter_pp_ps = 19.05 again. ss and ff were not run with these revisions.

## 8 Filtered rail of the output buffer

The first two stages of pll_outbuf, the self-biased input inverter and the 3/6 um inverter after it, run from vbuf, a rail inside the cell that a 0.5 kohm rppd and 74 pF of cap_cmim (ten squares of 7.4 pF) take from vdd since the second attempt (section 8.1). The first attempt used 0.73 kohm and 37 pF. The third stage, the clk_out driver and the clk_loc driver stay on vdd, so clk_out and the dividers keep their drive and levels. That filter's corner was 6 MHz, 3.5 times below the bench's ripple. The cell's ports are unchanged, so pll_top and every bench take the new cell as they are.

The stages were ranked in a stand-in deck of pll_outbuf alone (ss, a 700 MHz sine of 0 to 1 V through 2 kohm in place of the ring tap, 0.5 pF on clk_out, the bench's 12 mV at 20 MHz on vdd, edges from 40 to 560 ns, build/exp). It is a design aid and no bench, and its decks, like the clamp deck below, were kept only in the run folders and are not part of the project. The first stages were moved one by one to a clean supply, and the time-interval error of clk_out is given in the following table.

| Stages on a clean supply | Error (ps pk-pk) |
|---|---:|
| none | 16.4 |
| 1 | 12.1 |
| 1 and 2 | 2.2 |
| 1 to 3 | 4.1 |
| 1 to 4 (clk_loc driver alone on vdd) | 0.1 |

The second stage carries most of the error, because its input o1 has the slow edges of the class-A first stage and its trip point moves with its supply. The third stage and the clk_out driver partly cancel each other. Wider first stages (2/4 um) or a 25 kohm bias resistor changed the error by less than 2 ps, so filtering the supply of the first two stages was chosen.

The stages draw 46 uA at the operating point and 73 uA while running at ss and 700 MHz, so the rail settles from its operating point after every start. When the filter was chosen the bench measured from 40 ns above 0 C, and a slow rail bows the first edges. It now measures from 120 ns at every temperature (regulator slew notes, section 5.3). The filter was chosen from the stand-in runs of the following table (ss, 700 MHz), read from 40 ns as the bench reads and from 200 ns.

| R (kohm) | C (pF) | From 40 ns (ps pk-pk) | From 200 ns (ps pk-pk) |
|---:|---:|---:|---:|
| 0.5 | 37 | 5.9 | 5.8 |
| 0.7 | 37 | 5.6 | 4.5 |
| 0.5 | 52 | 5.1 | 4.3 |
| 0.7 | 52 | 5.7 | 3.5 |
| 1.0 | 37 | 8.4 | 3.6 |
| 1.0 | 52 | 9.2 | 3.0 |
| 2.0 | 37 | 23.5 | 4.1 |

0.7 kohm and 37 pF gave the least error from 40 ns with the least capacitor. The rail sits at 1.086 V at ss and 700 MHz (stand-in) and at 1.130 V at ff, -40 C, 1.26 V and 2.03 GHz (clamp run below). o2 therefore swings to vbuf only, and the third stage's PMOS sees at most 0.13 V of gate drive while it is off.

The supply bench was run before and after the change as listed in the following table (extracted pll_vco, schematic elsewhere). The before figure at ss comes from `signoff sim signoff/pll.toml supply --corner ss` on commit 687b314 (run folder build/base/build/signoff/supply-ss-before), and those at tt and ff from the whole CI run of 32afba9, whose circuit is the same. The after figures come from `signoff sim signoff/pll.toml supply --corner C --out build/signoff/supply-C` on commit 9afc94d. The band, code and lock point did not change at ss.

| Figure | ss before | ss after | tt before | tt after | ff before | ff after |
|---|---:|---:|---:|---:|---:|---:|
| jitter_pp_ps | 23.70 | 12.96 | 19.13 | 12.34 | 17.62 | 13.57 |
| jitter_rms_ps | 6.881 | 4.206 | | 4.039 | | 4.600 |
| band, code | 6, 2 | 6, 2 | | 3, 3 | | 0, 3 |
| f_mhz | 700.58 | 700.72 | | 700.30 | | 699.63 |
| vset_ripple_mv | 0.2638 | 0.2638 | | 0.2577 | | 0.2561 |
| vring_ripple_mv | 0.3428 | 0.3431 | | 0.3180 | | 0.3133 |
| cpu_minutes | 10.68 | 11.34 | | 11.24 | | 13.00 |

The row (30 ps) and the stretch row (20 ps) are met at every corner. At ss the figure fell by 10.7 ps, about the 11 ps that a clean vdd for the whole buffer removed in section 3. A fit of a 20 MHz sine, a mean and a slope to the error gives 5.91 ps peak at ss after the change (9.63 ps before), 5.67 ps at tt and 6.51 ps at ff, and the rest spans 1.44, 2.13 and 0.09 ps, so the rail's settling does not show in the bench. The regulator's ripple is unchanged, and the remaining error comes through vset, vring and the stages still on vdd.

At the four crossings the bench gave 20.32 ps at slow_cold (29.20 ps before, same bench), 14.00 at fast_hot_low, 16.06 at ss_bcs and 9.67 at ff_wcs (crossing notes, section 7). slow_cold misses the stretch aim by 0.32 ps and stays the worst case.

The other figures that pass through the buffer were checked after the change as listed in the following table (extracted pll_vco, schematic elsewhere). The osc bench ran as `signoff sim signoff/pll.toml osc --corner ff --at temp=-40` on commit 687b314 (from build/base) and on 19ad749. The power and loop benches ran as `signoff sim signoff/pll.toml power --corner tt` and `signoff sim signoff/pll.toml loop --corner tt` on 19ad749, and their before figures are those of the CI run of 32afba9.

| Figure | Before | After |
|---|---:|---:|
| range_low, ff, -40 C (MHz) | 530.93 | 531.03 |
| range_high, ff, -40 C (MHz) | 1835.64 | 1835.89 |
| band_overlap, ff, -40 C (%) | 88.57 | 88.56 |
| kvco, ff, -40 C (GHz/V) | 2.827 | 2.827 |
| power, tt, band 5, code 3 (mW) | 4.34 | 4.33 (vdd 1.341, vaux 2.988) |
| lock_typical and lock_corners, tt (cycles) | 27 | 27 |
| model_agreement, tt (%) | 4.1 | 4 |

The frequencies moved by at most 0.02%, about the resolution of the osc bench's 25 ns window, because the buffer's delay does not enter a frequency. The power fell slightly because the first two stages run 55 to 130 mV below vdd.

A deck of band 7 with vctrl held at vdd, as the vring_max bench runs it, but with pll_presc and pll_div8 on clk_loc in place of their input capacitance (build/exp/clamp_check.sp, `benches/run_deck build/exp/clamp_check.sp --corner ff --temp -40`, ff, -40 C, 1.26 V, extracted pll_vco), checks the highest ring frequency. The ring ran at 2027.6 MHz, and pll_presc (mc low) and pll_div8 divided it by exactly 4 and 8 (506.92 and 253.46 MHz). clk_loc swung from -0.022 to 1.293 V and clk_out from -0.016 to 1.285 V, against -0.026 to 1.296 V and -0.019 to 1.287 V with the old buffer (build/exp/clamp_check_base.sp), and vbuf sat at 1.130 V. In the stand-in deck at ss and 700 MHz the 20 to 80% edges of clk_out on 0.5 pF took 76.6 ps rising and 68.3 ps falling, against 75.3 and 68.2 ps before, so clk_out keeps its drive.

The filter adds 24,536 um2 of cap_cmim and 31 um2 of rppd to pll_outbuf, whose device area grows from 73 to 24,584 um2 (`python3 benches/area.py`). The device area of the cells other than pll_vco and pll_ctrl grows from 164,481 to 188,992 um2 (the same script on commit 687b314 and 19ad749).

A filter of 52 pF (seven squares) with the same resistor was tried at slow_cold only, from a copy of the cells of 19ad749 with two more squares (`benches/crossings.py --crossings slow_cold --benches supply` in build/var52). It gave 20.22 ps against 20.32 ps. The 20 MHz part of the error fell from 9.42 to 8.76 ps peak, but the rail's slower settling added a bow of 2.78 ps. The 37 pF filter was kept, and the rest of the slow_cold error must be sought in the third stage, the clk_out driver and the regulator's paths.

The power split was not remade. `nice benches/power_split.py --corner tt --cells build/extracted/pll_vco.spice` with the cells of 19ad749 calibrated band 5 and code 3 as the power bench did, but its locked run held lock for only 18 of the 20 cycles it averages, and the script failed. The same command on commit 687b314 (from build/base) held 24 cycles and gave the split of the datasheet again to the last digit (total 4.3366 mW, pll_outbuf 889.5 uA from vdd). The split deck's phase error sat at 515 ps for the first six reference cycles and then settled, so its reference was placed for a ring that started earlier. Short runs of both decks (build/exp/splitdiag, 20 ns) found the same operating point to the last printed digit, but the ring's first edge on ph0 came at 7.96 ns in the open-loop deck that places the reference and at 8.36 ns in the split deck. Moving the open-loop deck's first reference edge to that of the split deck did not move its ring start. The ring starts from its balance point with no kick, so the moment it starts depends on the round-off of each deck, and the 0 V ammeters of the split deck changed it once the buffer had its filter. Starting the ring in every whole-PLL deck from a defined state, as the vring_max bench does with `.ic v(ph1)=0`, would remove the dependence. That change lies in the loop bench's deck and was not made here.

### 8.1 Second attempt at slow_cold

The remaining paths at slow_cold were separated in copies of the supply bench's own run folder at that crossing (build/runs/crossings-slow_cold/supply, since moved to build/runs/crossings-slow_cold-37p, made by `benches/crossings.py --crossings slow_cold --benches supply` on commit 19ad749, extracted pll_vco, band 5, code 4). Each copy saves ph0, vbuf and o3 as well, and only the text of pll_outbuf in its cells.spice was changed. The decks ran as `ngspice -b supply.sp` in build/exp2 and, like the stand-in decks, are kept only in their run folders and are not part of the project. The unchanged copy gave 20.32 ps again, the bench's figure.

The time-interval error of ph0 (at 0.497 V, half of vring) was measured from 124 ns as the bench measures clk_out, and the difference of the two series is the buffer's own delay error. A fit of a 20 MHz sine, a mean and a slope splits each series into the ripple's part and a rest. The results are listed in the following table (ps).

| Deck | clk_out pk-pk | ph0 pk-pk | Buffer pk-pk | clk_out 20 MHz peak | ph0 20 MHz peak | Buffer 20 MHz peak | Buffer rest pk-pk |
|---|---:|---:|---:|---:|---:|---:|---:|
| cell as on main | 20.32 | 14.86 | 5.65 | 9.42 | 6.87 | 2.57 | 0.53 |
| third stage on vbuf | 23.07 | 14.85 | 8.57 | 10.39 | 6.87 | 3.72 | 1.70 |
| two sections, 0.73 kohm and 14.8 pF, 0.73 kohm and 22.2 pF | 21.44 | 14.96 | 7.02 | 8.15 | 6.87 | 1.38 | 4.51 |
| two sections, 0.73 kohm and 22.2 pF twice | 21.78 | 15.00 | 7.28 | 7.75 | 6.87 | 0.99 | 5.65 |
| 0.5 kohm and 74 pF | 19.47 | 14.92 | 4.99 | 8.67 | 6.87 | 1.84 | 1.47 |
| two sections, 0.5 kohm and 37 pF, 0.25 kohm and 37 pF | 19.54 | 15.02 | 4.97 | 8.88 | 6.88 | 1.01 | 3.06 |

The ring tap carries 14.9 ps of the 20.32 ps, so the largest path is the regulator's (vset and vring), which lies outside pll_outbuf. The buffer adds 5.65 ps, and its 20 MHz part lies within 10 degrees of the ring's (111 and 102 degrees), so the two add.

The third stage on vbuf made the error worse. It draws enough to pull vbuf from 1.087 to 0.988 V, and its trip point on vdd had cancelled part of the clk_out driver's error, as in the stand-in deck of attempt 1.

A second RC section cut the buffer's 20 MHz part by a factor of 1.9 to 2.6, but the rail settles more slowly after the start. Between 124 and 200 ns vbuf still fell by 2.3 mV (0.73 and 0.73 kohm, 37 pF in all) and 2.9 mV (44 pF), against 0.3 mV with the single section, and that bow added 4 to 5 ps to the rest. Both decks missed the aim by more than the cell as on main. A single section with less resistance and more capacitance keeps the bow small, because the bow scales with the resistor times the 27 uA step while the ripple falls with the time constant. 0.5 kohm and 74 pF (37 ns against 27 ns) took the buffer's 20 MHz part from 2.57 to 1.84 ps peak with a rest of 1.47 ps, and vbuf fell by only 1.0 mV between 124 and 200 ns. The same resistance and capacitance split into two sections filtered more but bowed more.

The cell now takes its rail through 0.5 kohm (rppd, 2 by 3.7 um) and 74 pF (ten squares of cap_cmim), a corner of 4.3 MHz. The first two stages, the third stage and both drivers keep their places, so clk_out and clk_loc keep their drive and levels. The rail sits at 1.103 V at slow_cold in the supply deck, against 1.087 V before. The bench was run at slow_cold as `python3 benches/crossings.py --crossings slow_cold --benches supply --extracted build/extracted/pll_vco.spice` and at ss as `signoff sim signoff/pll.toml supply --corner ss --out build/signoff/supply-ss-74p`, both on commit 3f368d9 (extracted pll_vco, schematic elsewhere). slow_cold meets the 20 ps stretch aim with 0.50 ps to spare, and ss gains 0.97 ps. The bench chose code 3 at both corners, one step from before, because its gain and pump scans now see a slightly different buffer. The figures are listed in the following table, and the before figures are those of the table above and of crossing notes, section 7.

| Figure | slow_cold before | slow_cold after | ss before | ss after |
|---|---:|---:|---:|---:|
| jitter_pp_ps | 20.32 | 19.50 | 12.96 | 11.99 |
| jitter_rms_ps | 6.658 | 6.148 | 4.206 | 3.804 |
| band, code | 5, 4 | 5, 3 | 6, 2 | 6, 3 |
| kvco_ghz_v | 1.800 | 1.808 | | 1.410 |
| f_mhz | 700.92 | 700.83 | 700.72 | 700.74 |
| vset_ripple_mv | 0.350 | 0.352 | 0.2638 | 0.2616 |
| vring_ripple_mv | 0.420 | 0.421 | 0.3431 | 0.3411 |
| cpu_minutes | 12.50 | 11.93 | 11.34 | 9.38 |

The osc bench ran as `signoff sim signoff/pll.toml osc --corner ff --at temp=-40 --out build/signoff/osc-ff-cold-74p` on commit 3f368d9, and its figures are compared with those of the 37 pF filter (commit 19ad749) in the following table.

| Figure | 37 pF | 74 pF |
|---|---:|---:|
| range_low, ff, -40 C (MHz) | 531.03 | 531.40 |
| range_high, ff, -40 C (MHz) | 1835.89 | 1836.48 |
| band_overlap, ff, -40 C (%) | 88.56 | 88.56 |
| kvco, ff, -40 C (GHz/V) | 2.827 | 2.827 |

The frequencies moved by at most 0.07%, within the resolution of the osc bench's window.

The filter adds 49,036 um2 of cap_cmim and 27 um2 of rppd to pll_outbuf, whose device area grows from 24,584 to 49,081 um2, and the device area of the cells other than pll_vco and pll_ctrl grows from 188,992 to 214,613 um2 (`python3 benches/area.py` on commit 3f368d9). The clamp deck of band 7 through pll_presc and pll_div8 was not run again on this filter. The lower resistor raises vbuf, so o2's high level comes closer to vdd and the third stage's PMOS sees less gate drive while off than before. The supply bench was not run again at tt, ff or the other three crossings.
