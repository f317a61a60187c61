# Regulator benches (ea_pulse, reg)

## 1 Benches

Two command benches judge the regulator on the real pll_bias at every corner and at -40 and 105 C. ea_pulse measures how far vring moves against vset when vset moves fast, and reg reads the crossover and phase margin of the regulator's loop on every band. Their rows are listed in the following table.

| Row | Figure | Limit | Conditions |
|---|---|---|---|
| ea_pulse | ea_pulse.against_mv | at most 10 mV | every corner at -40 and 105 C |
| reg_bandwidth | reg.ugf_min_mhz | at least 40 MHz | every corner at -40 and 105 C, least of bands 0 to 7 |
| reg_margin | reg.pm_min_deg | at least 60 deg | every corner at -40 and 105 C, least of bands 0 to 7 |

Both benches hold pll_bias with every output loaded by its block or by that block's input diode, pll_cal, pll_ea, pll_vco as the configuration gives it (extracted from its layout under signoff), pll_outbuf, and pll_presc and pll_div8 as the load of clk_loc, with the wire loads of pll_top. Each deck starts from an operating point that opcheck accepts, with vset at its preset within 10 mV.

## 2 ea_pulse

### 2.1 Cases

The bench runs two decks side by side, each in band 0 with the pump at code 7. Every band draws the same mean current from the pass device at vmid (section 3.2), so the slowest band is used for its longer time step. Each deck starts on a trim tap with the precharge on, as the trim leaves pll_cal, and the logic hands off to vctrl at 100 ns by taking every select pin and pre low through 1 kohm with 50 ps edges. 30 ns later the PFD's up or down input of pll_cp is held high for 10 ns, so the pump drives the real pll_lf, and the deck stops 50 ns after the pulse began. The four cases are listed in the following table.

| Case | Deck | Event | Sense of vset |
|---|---|---|---|
| select_lo | lo | select 100 (vtrim_lo) to 000 (vctrl), pre falling | up |
| up | lo | up pulse of 10 ns at code 7 | up |
| select_hi | hi | select 101 (vtrim_hi) to 000 (vctrl), pre falling | down |
| down | hi | down pulse of 10 ns at code 7 | down |

The logic's own sequence passes through vmid for the seven trim-code cycles between vtrim_hi and vctrl (pll_sequencer), so the direct hand-off from a trim tap is a harder step than the logic makes. It moves vset by 43 to 96 mV within about 2 ns through the closed-loop switch.

The first level is 100 ns at every temperature. vset sits on the tap through the ladder and a minimum switch, and after the start it settled about 75 ns later at ss, -40 C and had not settled by 16 ns at ss, 105 C. The time step is 20 ps, 50 steps a cycle at 1 GHz, which covers band 0 with vset 0.15 V above vacc_hi at ff, -40 C. A deck whose fastest ring cycle runs above that bound is run again at the step for 1.03 times its own fastest cycle, and fails if it runs faster still.

### 2.2 Measurement

The ring's ripple on vring is removed by taking the mean of vring over each ring cycle, between rising crossings of ph0 at vdd/2. A gap between crossings longer than 4 ns is no cycle, since the ring has stopped, and its own samples are kept so that a dip is not averaged away. For each case the bench takes the means of vset and of vring over the 5 ns before the event as their bases. The sense of the case is the sign of vset's largest excursion from its base up to the next event, and the move against it is the largest excursion of vring from its base in the opposite direction, or zero. against_mv is the largest move over the four cases.

The bench fails on a missing or garbled wave file, on a ring that never ran, on a case whose vset moves less than 5 mV (a failed stimulus), and on vring moving more than 3 mV over the base window of a deck's first event (a start that has not settled). Before a deck's second event vring may still be moving from the first, and that event is measured from its moving base (section 8.1). It prints the move, vset's excursion and vring's drift over the base for every case, the fastest ring cycle of each deck and cpu_minutes. The measurement's tests are in benches/lib/test_ea_pulse.py.

## 3 reg

### 3.1 Loop gain

The regulator's loop is broken at the sense line, as in the regulator block bench: a 0 V source with an AC magnitude of 1 lies between the sense port of pll_ea and vring, and the loop gain is -v(vring)/v(vsense). The ring's pass device is on the ring side, whose impedance is far below that of the sense input. vset is taken at vmid for every band, where the band search places the lock point, through pll_cal's closed-loop switch from a source on vctrl.

A running ring has no small-signal model, so the bench uses the held ring of the regulator block bench. One transient steps the bank through bands 0 to 7 with vset at vmid (first level as in the characterisation, at least 40 ns, then 12 ns a band) and reads the pass device's mean current over the last two whole ring cycles of each band. In the AC deck, 1 F on every ring tap holds the ring at its balance point, whose current is solved once, and a resistor on vring draws the rest of each band's running current at the held vring. The loop gain is swept from 1 kHz to 10 GHz at 40 points a decade.

The crossover is the highest frequency at which the loop gain falls through 1, interpolated on log-log axes, and the margin is 180 degrees plus the unwrapped phase there, the least over every crossing. A sweep whose gain starts at or below 1, ends at or above 1, or starts with a phase outside -120 to 45 degrees (a loop that is not negative feedback) fails. The bench prints each band's ring frequency and current, crossover and margin, the held ring's current, ugf_min_mhz, pm_min_deg and cpu_minutes. The tests, with a two-pole loop of known crossover and margin, are in benches/lib/test_reg.py.

### 3.2 Ring current by band

The ring's mean current at vmid differs by less than 1.5% between bands at every corner and temperature of section 4 (0.838 to 0.840 mA at ss, -40 C, 1.200 to 1.216 mA at ff, 105 C), because a faster band switches a smaller capacitance at a higher rate. The held ring's operating point does not depend on the band, so the loop gains of the eight bands differ only through that current, and the crossovers of the eight bands lie within 0.5% of each other.

## 4 Figures before the repair of pll_ea

The cells of commit 687b314 were run with the benches of commit c0a128f, one bench at one corner and temperature at a time, by `signoff sim signoff/pll.toml BENCH --corner C --at temp=T`. pll_vco was extracted from its layout, and every other block came from its schematic. The reg runs below 0 C were made with commit 19507b9, whose first level below 0 C is the same 100 ns. The figures of ea_pulse are given in the following table, in mV, each move followed by vset's excursion in parentheses.

| Corner | select_lo | up | select_hi | down | against_mv | CPU (min) |
|---|---|---|---|---|---|---|
| ss, -40 C | 0.044 (49.4) | 0.055 (80.9) | 0 (-45.0) | 0 (-80.8) | 0.055 | 2.47 |
| ss, 105 C | 0 (77.1) | 0 (163.0) | 0 (-77.7) | 0 (-161.8) | 0 | 2.02 |
| tt, -40 C | 0.055 (51.9) | 0 (107.8) | 0 (-44.4) | 0 (-106.2) | 0.055 | 1.93 |
| tt, 105 C | 0 (85.8) | 0 (207.5) | 0 (-81.0) | 0 (-205.4) | 0 | 2.12 |
| ff, -40 C | 0 (58.5) | 0 (140.5) | 0 (-45.8) | 0 (-138.6) | 0 | 3.35 |
| ff, 105 C | 0 (96.3) | 0 (260.3) | 0 (-85.8) | 0 (-258.5) | 0 | 1.96 |

The row ea_pulse is met everywhere on the present cell. At ss, -40 C the code-7 pulse of the real pll_cp on the real bias moves vset by 81 mV, where the design review's case (D1) moved it by 141 mV with 57 uA from a 10 uA bias. pll_cp gives about half that current there, and the cycle means of vring follow vset in every case. At ff, -40 C the up pulse moves vset by 140 mV, close to the review's case, and vring still follows. The lo deck ran its fastest cycle at 1014 MHz at ff, -40 C, above the 1 GHz bound, and was run again at the finer step, which is why that run took 3.35 CPU minutes.

The figures of reg are given in the following table. The least crossover and margin are the least over the eight bands.

| Corner | ugf_min_mhz | pm_min_deg | ring current, bands 0 to 7 (mA) | CPU (min) |
|---|---|---|---|---|
| ss, -40 C | 46.24 | 74.97 | 0.838 to 0.840 | 1.76 |
| ss, 105 C | 50.75 | 88.67 | 0.780 to 0.786 | 1.12 |
| tt, -40 C | 69.31 | 86.12 | 1.022 to 1.025 | 1.55 |
| tt, 105 C | 66.60 | 91.05 | 0.965 to 0.974 | 1.20 |
| ff, -40 C | 96.45 | 87.09 | 1.258 to 1.266 | 1.85 |
| ff, 105 C | 87.50 | 90.49 | 1.200 to 1.216 | 1.10 |

reg_bandwidth and reg_margin are both met on the present cell, the least crossover being 46.24 MHz at ss, -40 C. The regulator block bench gave 47.8 MHz in band 0 at ss, -40 C on the real bias from the schematic ring (oscillator notes, section 12), which agrees within 4% with the extracted ring here. At ss, 105 C that bench gave 46.6 MHz on an earlier revision of pll_ea, and the 37 MHz of the oscillator notes, section 10, came from a 10 uA ideal sink.

Band 0 was checked against band 7 once, at ff, -40 C from the schematic pll_vco, with a copy of the bench that differed only in its band and its 2 GHz time-step bound and was not kept: against_mv was 0.013 mV in band 0 and 0.024 mV in band 7, and vset moved by 140.6 mV on the up pulse in both.

## 5 Figures after the repair of pll_ea

pll_ea with the gate drive at twice the tail current and Rz at 1.6 kohm (commit e21acc0, regulator slew notes) was run with the benches of commit bd1b8be in the same way as in section 4. At that commit the characterisation's first level is 16 ns at every temperature, so reg reads band 0 at 40 ns. The figures of ea_pulse are given in the following table, in mV, each move followed by vset's excursion in parentheses.

| Corner | select_lo | up | select_hi | down | against_mv | CPU (min) |
|---|---|---|---|---|---|---|
| ss, -40 C | 0 (46.6) | 0 (80.9) | 0 (-42.7) | 0 (-81.2) | 0 | 1.75 |
| ss, 105 C | 0 (76.6) | 0 (162.6) | 0 (-76.7) | 0 (-163.3) | 0 | 1.72 |
| tt, -40 C | 0.263 (52.0) | 0 (107.8) | 0 (-43.7) | 0 (-106.3) | 0.263 | 1.80 |
| tt, 105 C | 0 (84.7) | 0 (207.0) | 0 (-80.9) | 0 (-206.9) | 0 | 1.82 |
| ff, -40 C | 0.026 (58.2) | 0 (140.6) | 0 (-45.8) | 0 (-138.8) | 0.026 | 2.30 |
| ff, 105 C | 0 (94.7) | 0 (260.2) | 0 (-85.7) | 0 (-260.4) | 0 | 1.88 |

The row ea_pulse is met with the repaired cell as well, at most 0.263 mV at tt, -40 C. The figures of reg are given in the following table.

| Corner | ugf_min_mhz | pm_min_deg | ring current, bands 0 to 7 (mA) | CPU (min) |
|---|---|---|---|---|
| ss, -40 C | 49.03 | 90.33 | 0.838 to 0.840 | 1.18 |
| ss, 105 C | 49.71 | 98.52 | 0.780 to 0.786 | 1.25 |
| tt, -40 C | 69.13 | 100.57 | 1.021 to 1.026 | 0.89 |
| tt, 105 C | 62.73 | 101.08 | 0.965 to 0.975 | 1.08 |
| ff, -40 C | 90.24 | 102.70 | 1.258 to 1.266 | 1.27 |
| ff, 105 C | 79.64 | 101.85 | 1.200 to 1.216 | 1.08 |

reg_bandwidth and reg_margin are met, the least crossover being 49.03 MHz at ss, -40 C and the least margin 90.33 degrees at the same point. The regulator block deck of the regulator slew notes gives a crossover 3% higher and a margin 1.2 degrees higher at ss, -40 C, but crossovers 6 to 18% lower (74.1 against 90.24 MHz at ff, -40 C) and margins 7 to 15 degrees lower at the other points. reg run directly with the schematic pll_vco at ff, -40 C (`python3 benches/reg.py --corner ff --temp -40`) gave 90.15 MHz and 102.61 degrees, so the extraction of the ring does not cause the difference. The decks differ in how vset is driven (through pll_cal's closed-loop switch from a source on vctrl here, through 5 kohm from a source there) and in the load of clk_loc. The difference was not traced further.

## 6 Run time

The CPU minutes of both benches are given in sections 4 and 5. reg takes 0.9 to 1.9 CPU minutes a run, within the 2 minutes aimed at. ea_pulse takes 1.7 to 2.5 CPU minutes a run, and 3.35 where a deck runs again at a finer step, which misses the 1 minute aimed at. Each of its two decks runs 180 ns at 20 ps, and its first 100 ns go to the start on the trim tap. vset still took about 75 ns to settle on the tap at ss, -40 C with the repaired cell, so the first level was kept. The two decks run side by side, so a run takes about one minute of wall time.

## 7 Design notes

The lo deck of ea_pulse first held the filter at vmid by .ic as well as by the precharge. At ff, -40 C its operating point then failed every gmin and source step, and ngspice's transient operating point ran for more than 6 minutes before the run was stopped. The same deck without the .ic solved through source stepping in 8 s, since the precharge buffer holds vctrl at vmid in DC by itself, so the .ic was removed.

With a first level of 16 ns at ss, 105 C, reg read band 0's current 2% below that of band 1 (0.771 against 0.787 mA) and its crossover 0.5% low, since band 0 is read right after the start. The first level is now at least 40 ns, after which bands 0 and 1 agree within 0.1%.

When pll_cal switches vset from vctrl to a trim tap with the precharge on, vset overshot vtrim_hi by about 90 mV at ss, -40 C and had not settled 30 ns later, so each side of ea_pulse starts on its own tap in a deck of its own. The calibration waits 8 reference cycles before it counts, so this settling does not reach the logic's counts.

## 8 Planted fault

### 8.1 Narrow second-stage load

The fault ea_gate_load_narrow draws the second-stage load XMgl of pll_ea at 52 um in place of 256 um (l = 1 um, ng = 8). It then sources 6.5 x ib, 65 uA at 10 uA of ib or about 0.4 of the 160 uA tail, where the cell sources twice the tail, so it is the design review's fault (D1) a little stronger than in the review's own case, in which XMgl sourced half the tail. The fault check plants it in a copy and runs the row ea_pulse at every corner at -40 and 105 C.

Each point was run on a copy of commit 3f77b1a with the patch applied, one bench at one corner and temperature at a time, by `signoff sim signoff/pll.toml ea_pulse --corner C --at temp=T -j 2`, with pll_vco extracted from its layout and the other cells from their schematics. The figures are given in the following table, in mV, each move followed by vset's excursion in parentheses. The CPU minutes were read on a machine shared with other runs.

| Corner | select_lo | up | select_hi | down | against_mv | CPU (min) |
|---|---|---|---|---|---|---|
| ss, -40 C | 0.967 (58.7) | 252.0 (84.7) | 0.051 (-50.2) | 0 (-92.4) | 252.0 | 5.75 |
| ss, 105 C | 0.195 (67.4) | 0.088 (137.2) | 0 (-64.2) | 0 (-139.6) | 0.195 | 4.77 |
| tt, -40 C | 3.358 (62.8) | 224.2 (107.0) | 0 (-51.0) | 0 (-124.3) | 224.2 | 5.94 |
| tt, 105 C | 0.118 (77.2) | 0.054 (182.6) | 0 (-69.3) | 0 (-182.1) | 0.118 | 3.98 |
| ff, -40 C | 4.409 (72.5) | 192.5 (144.7) | 0 (-55.5) | 0 (-165.8) | 192.5 | 8.66 |
| ff, 105 C | 0 (89.2) | 0 (240.8) | 0 (-75.9) | 0 (-239.6) | 0 | 4.64 |

The row is missed at every -40 C point, by 192 to 252 mV on the up pulse, and met at 105 C (at most 0.195 mV). The bench gave a figure at all six points, and the six runs took 33.7 CPU minutes, which the fault check adds to every whole run. At ss, -40 C vring barely rose during the up pulse, fell 252 mV below its level before the pulse once the pulse ended, while vset was still about 28 mV above its own, and then overshot to 1.39 V. vring thus lags a fast rise of vset and then swings far past its level both ways.

The runs above were made with the bench of 3f77b1a, which stopped whenever vring moved by more than 3 mV over any base window (section 2.2). At tt, -40 C loads of 56 and 64 um are met (1.17 and 0.174 mV), and loads of 32 to 48 um move vring the wrong way on the hand-off by 218 to 298 mV (read as in section 8.2), but left it moving over a base window, before the up pulse with 40 and 48 um and before the hand-off with 32 um, so that bench stopped and gave no figure.

Since commit 4c82170 only the base window of a deck's first event, which follows the start, fails on a drift. Before the pulse vring may still be moving from the hand-off, whose own span has measured that move, so the pulse is measured from its moving base. The 52 um runs above stay as they are under this change, since no base window of theirs drifted by more than 3 mV. The 48 um load was run again on the new bench, on a copy of 4c82170 with the same command, and gave the figures below at the five points not yet run with it. At ff, 105 C its run on 3f77b1a gave a figure (0.242 mV, section 8.2), so the new bench gives the same there.

| Corner | select_lo | up | select_hi | down | against_mv | CPU (min) |
|---|---|---|---|---|---|---|
| ss, -40 C | 2.56 (62.6) | 279.24 (84.5) | 0.061 (-50.4) | 0 (-92.5) | 279.24 | 4.92 |
| ss, 105 C | 0.284 (68.0) | 0.100 (135.1) | 0 (-64.2) | 0 (-139.6) | 0.284 | 4.91 |
| tt, -40 C | 217.14 (75.7) | 0 (121.0) | 0 (-51.0) | 0 (-124.3) | 217.14 | 7.99 |
| tt, 105 C | 0.208 (77.9) | 0.077 (176.8) | 0 (-69.3) | 0 (-182.2) | 0.208 | 4.44 |
| ff, -40 C | 204.43 (92.8) | 293.60 (137.2) | 0 (-55.5) | 0 (-165.8) | 293.60 | 8.89 |

With the new bench the 48 um load is caught at every -40 C point as well, so the band of caught widths reaches at least from 48 to 52 um. The fault stays at 52 um, the width whose six points were all run. With 40 um the lo deck found no operating point at ss, -40 C, and with 32 um vring had not settled from the start at ss and tt, -40 C, so neither gives a figure at every point.

### 8.2 Other candidates

The other candidates are listed in the following table. They were run with the same command on copies of the same commit as in section 8.1, and the rows named none are of the clean cell.

| Name | Change in pll_ea |
|---|---|
| gl16 to gl64 | XMgl at 16, 32, 40, 48, 56 or 64 um (2 to 8 x ib) in place of 256 um |
| rz_short | bottom plate of Xcc on gate, so Xrz carries no current and the zero of Cc lies in the right half plane |
| l1_x4 | mirror load XMl1 at 64/1 um ng=8, so it pulls four times the current of XMfb out of o1 |

Their figures are given in the following table, in mV as above. A run marked unsettled stopped because vring moved by more than 3 mV over the base window named, and gave no figure. The gl32 runs other than ff, 105 C come from the fault check described below, which gave the same figures at ff, 105 C as the run of its own.

| Candidate | Corner | select_lo | up | select_hi | down | against_mv | CPU (min) |
|---|---|---|---|---|---|---|---|
| none | tt, 105 C | 0 (75.2) | 0 (181.5) | 0 (-69.3) | 0 (-181.1) | 0 | 4.74 |
| none | ff, 105 C | 0 (86.6) | 0 (237.0) | 0 (-75.9) | 0 (-235.6) | 0 | 6.02 |
| gl16 | ff, 105 C | unsettled before up (132.0 mV) and down (21.1 mV) | | | | none | |
| gl32 | ff, 105 C | 101.8 (105.6) | 155.0 (222.2) | 0 (-75.9) | 112.7 (-239.3) | 155.0 | 10.94 |
| gl32 | ss, 105 C | unsettled before up (139.6 mV) | | | | none | |
| gl32 | tt, 105 C | unsettled before up (38.1 mV) | | | | none | |
| gl32 | ss, -40 C | unsettled before select_lo (96.8 mV) and select_hi (71.6 mV) | | | | none | |
| gl32 | tt, -40 C | unsettled before select_lo (10.7 mV) and select_hi (6.3 mV) | | | | none | |
| gl32 | ff, -40 C | unsettled before up (71.3 mV) | | | | none | |
| gl40 | ff, 105 C | 5.1 (94.1) | 94.2 (223.9) | 0 (-75.9) | 0 (-239.5) | 94.2 | 8.11 |
| gl40 | tt, 105 C | 5.7 (81.7) | 130.0 (165.8) | 0 (-69.3) | 0 (-182.4) | 130.0 | 5.61 |
| gl40 | tt, -40 C | unsettled before up (37.9 mV) | | | | none | |
| gl40 | ss, -40 C | no operating point in the lo deck, see below | | | | none | |
| gl48 | ff, 105 C | 0.242 (90.1) | 0 (230.1) | 0 (-75.9) | 0 (-239.6) | 0.242 | 8.23 |
| gl48 | tt, -40 C | unsettled before up (56.0 mV) | | | | none | |
| gl56 | tt, -40 C | 1.168 (60.7) | 0.017 (120.1) | 0 (-51.0) | 0 (-124.4) | 1.168 | 4.49 |
| gl64 | ff, 105 C | 0 (88.1) | 0 (237.3) | 0 (-75.9) | 0 (-239.6) | 0 | 6.19 |
| gl64 | tt, -40 C | 0.174 (59.2) | 0 (125.7) | 0 (-51.1) | 0 (-124.4) | 0.174 | 3.81 |
| rz_short | ff, 105 C | 3.93 (88.4) | 1.26 (237.7) | 1.75 (-75.9) | 0.93 (-236.4) | 3.93 | 5.64 |
| rz_short | tt, -40 C | 4.50 (58.5) | 1.89 (125.2) | 2.75 (-51.1) | 1.49 (-124.8) | 4.50 | 5.31 |
| l1_x4 | ff, 105 C | 0 (89.0) | 0 (237.6) | 0 (-75.9) | 0 (-236.8) | 0 | 8.17 |

gl32 and gl40 are caught at ff and tt, 105 C where the bench gives a figure, but at the other points vring is still moving when a base window opens, either 25 ns after the hand-off or, at ss and tt, -40 C with gl32, after the start. Read from the waves of these stopped runs with the bench's own measurement and without its settle check, the hand-off from vtrim_lo moved vring against vset by 138 to 298 mV (gl32 at ss and tt, 105 C and at tt and ff, -40 C, gl40 and gl48 at tt, -40 C). With gl40 at ss, -40 C the lo deck's operating point failed gmin and source stepping, and ngspice's transient operating point ran for 20 minutes before the run was stopped. rz_short moves vring against vset by at most 4.5 mV at the two points run, and l1_x4 not at all at ff, 105 C. A larger Cc was not tried.

The sign-off's fault check was run once, with gl32 as the only fault of a copy of the configuration (`signoff run signoff/pll.toml --only faults -j 1`). It ran the faulted row at the six points and reported it as an error, 5 of 6 runs having given no value. It then began a clean run of the spec check for every row, not for ea_pulse alone, which was stopped because it needs the CPU of a whole spec check, so that check gave no verdict. The check was not run with ea_gate_load_narrow, whose row was run at the six points by `signoff sim` as in section 8.1.

### 8.3 Not run

The PNG plot of vring and vset through the up pulse of this bench was not made, because neither /usr/bin/python3 nor $PYTHON_EXE has matplotlib on this machine. doc/plots/ea_slew.png shows vset and vring through the slew deck of the regulator slew notes (section 7), not through this bench. ea_pulse judges the pump pulses of the real pll_cp on the real bias only, so the design review's case of 57 uA at ss, -40 C (twice what pll_cp gives there) is not in its figure. The clean cell at ff, 105 C moved vset by 86.6 mV on select_lo and 237.0 mV on the up pulse, against 94.7 and 260.2 mV in section 5, which ran earlier cells and benches. The difference was not traced.
