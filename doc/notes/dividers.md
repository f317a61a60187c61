# Feedback and monitor dividers

## 1 Design

The feedback divider is a pulse-swallow counter, N = 4M + A, built from three cells on vdd with sg13_lv devices at minimum length. pll_presc is a TSPC 4/5 prescaler clocked by clk_loc. pll_count counts its output pout, drives the modulus control mc and gives div. pll_div8 is a separate ripple of three TSPC toggles that gives mon8 for the frequency monitor.

The prescaler holds three flip-flops (q1 q2 q3) with the next state q1 = nor(q2, q3), q2 = q1 and q3 = q2 and mc. With mc low the state runs 000 100 110 010 (divide by 4), and with mc high it runs 000 100 110 011 001 (divide by 5). Every state reaches the loop within two cycles, so the prescaler needs no reset. The logic is folded into the sampling stage of each flip-flop, and one small inverter (q2b) closes the loop. pout is an inverter on q2, so its rising edge follows the fall of q2.

pll_count holds a program counter c that runs from M down to 1 and reloads M after 1. The swallow count is decoded from the same state as mc = (c <= A), so the A divide-by-5 cycles fall at the end of each period. This saves a second register (two flip-flops and about 24 devices) against a separate swallow down-counter and gives the same count. Bit 2 of the counter is only ever loaded, because c never passes 4, so M may be 1 to 4 with A no larger than M. The counter flip-flops are TSPC on pout. mc changes just after the rising edge of pout and the prescaler samples it next when q2 is high, which leaves three VCO cycles for the decode.

div comes from a retiming flip-flop on pout that samples the terminal count (c = 1), followed by two inverters sized for the PFD input and 150 um of wire. Its rising edge is therefore one pout edge after the decode and does not depend on the decode timing. div is high for one prescaler cycle in every N VCO cycles.

rst is applied at the sampling stage of each counter flip-flop. It loads c = 1 and clears div on the next pout edge, so clk_loc must run while rst is high. The prescaler runs freely, so pout runs whenever clk_loc does. The first pout edge after rst falls loads M and gives the first div rising edge, and the next one follows N VCO cycles later. Without rst the counter still enters its loop within four pout cycles from any state, which a run of pll_count alone from an arbitrary start (uic, rst low) confirmed at M = 4.

The ports follow the architecture's block table, as listed below.

| Cell | Port | Direction | Function |
|---|---|---|---|
| pll_presc | clk | in | clk_loc, full vdd swing |
| pll_presc | mc | in | high divides by 5, low by 4 |
| pll_presc | pout | out | prescaler output, rises as q2 falls |
| pll_count | pout | in | counter clock |
| pll_count | m2 m1 m0 | in | program count M, 3 or 4 for N = 12 to 16 |
| pll_count | a1 a0 | in | swallow count A, 0 to 3 |
| pll_count | rst | in | high resets both counts on pout edges |
| pll_count | mc | out | modulus control to pll_presc |
| pll_count | div | out | one rising edge every N clk cycles |
| pll_div8 | clk | in | clk_loc |
| pll_div8 | mon8 | out | clk divided by 8 |

The device counts are 35 in pll_presc, 100 in pll_count and 33 in pll_div8. The three cells present about 20 fF of gate load on clk_loc, estimated from the gate area of the clocked devices and not simulated.

## 2 Results

Every figure below is from the schematic with estimated wire loads. The divider bench (`make bench-divider`) drives clk_loc from a PULSE with 40 ps edges through two kit inverters (Wn = 1 and 2 um) and 40 fF of wire, which gives a 114 ps 10 to 90% edge at tt. The program pins and rst are driven through 1 kohm, div is loaded with an inverter of about 5 fF and 30 fF of wire, and mon8 with an inverter of about 5 fF. Each run starts from reset and measures the first full div period and every mon8 period after reset. A mismatch is a period more than 0.25 clock cycles from N or 8.

The counting results at tt, 27 C and vdd = 1.20 V are given in the following table. The 800 MHz and fmax columns come from the divider bench, and the 500 MHz and 1.4 GHz columns from the div_range bench (`make bench-div_range`).

| N | M | A | 500 MHz | 800 MHz | 1.4 GHz | 3.5 GHz (fmax) |
|---|---|---|---|---|---|---|
| 12 | 3 | 0 | 12.000 | 12.001 | 12.001 | 12.06 |
| 13 | 3 | 1 | 13.001 | 13.002 | 13.003 | 13.06 |
| 14 | 3 | 2 | 14.000 | 14.001 | 14.001 | 14.06 |
| 15 | 3 | 3 | 15.001 | 15.002 | 15.003 | 15.06 |
| 16 | 4 | 0 | 16.000 | 16.001 | 16.001 | 16.05 |

mon8 measured 8.000 in every run. divider_errors and range_errors were both 0. The divider bench finds fmax by bisection on a 100 MHz grid at N = 15 and then runs every N at that clock, stepping down when any N misses. At tt every N counts at 3.5 GHz and N = 15 misses at 3.6 GHz. At fmax the first period after reset measures up to 0.06 cycles above N, which is inside the 0.25-cycle limit.

The remaining figures are listed below.

| Figure | Value | Bench |
|---|---|---|
| power_mw, dividers at 800 MHz, N = 16 | 0.045 mW | divider, tt |
| fmax_ghz | 3.5 GHz | divider, tt |
| fmax_ghz at ff, 105 C, vdd = 1.14 V | 3.6 GHz | divider, ff |
| sigma_div_fs | 579 fs | div_jitter, tt |
| l1hz_div_dbc | -228.8 dBc/Hz | div_jitter, tt |

The power is taken from the dividers' own supply over one div period. It leaves out the charging of the clock inputs on clk_loc, which is drawn from pll_outbuf.

The divider bench takes about 3.3 CPU minutes, because 16 runs of 170 devices are needed. The div_range bench takes about 2 CPU minutes.

## 3 Edge jitter

The edge jitter of the div path follows the dissertation on low-phase-noise PLL synthesizers, Sections 4.5 to 4.7, and the architecture, section 7. For each stage the output noise is taken from .noise with the input held at the switching point (the input voltage at which the output is at vdd/2), integrated from 1 MHz to 100 GHz. It is divided by the slope of the real cell's output at its crossing, taken from a transient at 800 MHz and N = 16 with 200 steps a cycle. The stages are summed in power.

The stages and their jitter at tt are given in the following table (div_jitter bench, `make bench-div_jitter`).

| Stage | Edge | sigma (fs) |
|---|---|---|
| pout inverter of pll_presc | pout rises | 348 |
| retiming flip-flop, evaluate stage | yd falls | 327 |
| retiming flip-flop, output stage | od rises | 175 |
| first div buffer inverter | odb falls | 236 |
| div driver | div rises | 143 |
| total | | 579 |

This gives L1Hz = 20 lg(2 pi sigma) = -228.8 dBc/Hz, inside the architecture's -215 dBc/Hz for the PFD, pump and dividers together. ngspice devices are silent in transient, so these figures are estimates from .noise and slopes, not simulated jitter.

Note the following limits of the estimate. The noise is computed on replicas of each stage (benches/blocks/div_stages.sp) with the sizes of the cells and the gates that each stage drives, because the cells' inputs are internal nodes and .noise does not converge on the TSPC cells. No check ties the replica sizes to the cells, so a change of a cell must be made in its replica as well. The dynamic stages are taken as inverters formed by the devices that conduct during the edge. A stage held at its switching point amplifies its own noise by its full gain, so the figure is closer to an upper bound than to the noise at a moving crossing. The prescaler's clocked stage that drives q2 has no static switching point, because its pull-up is off during the edge, so it is left out. Flicker noise below 1 MHz is not included.

## 4 Corners

The divider bench was run once at the ff corner with 105 C and vdd overridden to 1.14 V. The override was made by adding `.param vdd=1.14` after the header include in a copy of the deck and running it with `benches/run_deck DECK --corner ff --temp 105`.

The results at that crossing are given in the following table (run divider_lowv-ff_105).

| N | 800 MHz | 3.6 GHz (fmax) |
|---|---|---|
| 12 | 12.000 | 11.79 |
| 13 | 13.001 | 13.03 |
| 14 | 14.001 | 14.02 |
| 15 | 15.001 | 15.03 |
| 16 | 16.000 | 15.80 |

mon8 measured 8.000, power_mw 0.046 mW, clk_rise_ps 103 ps and divider_errors 0. Every N counts at 3.6 GHz, well above the highest ring frequency of 1955 MHz given below. At fmax the first period after reset moves by up to 0.21 cycles (about 60 ps), so fmax at this crossing has less margin on edge timing than at tt. A first version of the bench ran the bisection at N = 15 alone and reported 4.1 GHz, where N = 16 missed (see section 5).

The dividers must also count at the highest frequency the ring can reach in normal operation. That is band 7 with vctrl at vdd, where vset is held by the clamp of pll_cal. The vring_max bench measured 1955 MHz on clk_loc at ff, -40 C, 1.26 V (vring 1.232 V) and 1516 MHz at ff, 105 C, 1.14 V (oscillator notes, section 6). The div_clamp bench is the div_range bench with one clock of 2.0 GHz, and it flags a div period more than 0.25 cycles from N or any mon8 period more than 0.25 cycles from 8. It was run with `benches/block.py div_clamp` under a corner header at each crossing, ff at -40 C and 1.26 V, and ff at 105 C with vdd and vaux set to 1.14 and 2.375 V. The hot crossing was clocked at 2.0 GHz as well, above its own clamp frequency.

The first div period after reset at each crossing is given in the following table.

| N | ff, -40 C, 1.26 V | ff, 105 C, 1.14 V |
|---|---|---|
| 12 | 12.001 | 12.001 |
| 13 | 13.003 | 13.002 |
| 14 | 14.001 | 14.001 |
| 15 | 15.003 | 15.002 |
| 16 | 16.001 | 16.001 |

clamp_errors was 0 at both crossings, so the prescaler with the counters at every N and pll_div8 count correctly at the clamp frequency, and no change to the dividers was needed.

## 5 Design notes

An asynchronous reset on the counter output stages let the retiming flip-flop's output rise as soon as rst fell, because its sampling stage had already taken the terminal count during reset. The first div period then measured 15.26 cycles at N = 16. Reset was moved to the sampling stage of each flip-flop, so it acts on pout edges and no output moves between edges.

The operating point of the TSPC cells needs source stepping and took about 3 s, so the transient runs start with uic. The same operating point does not converge inside .noise at all, so the jitter bench sources its stage replicas as a second circuit after the transient.

Counting edges from the mean of a logic vector gave 1.9999 instead of 2, which skipped a measure. Edge counts are now rounded.

The first fmax search ran the bisection at N = 15 alone and reported 4.1 GHz at ff, 105 C and 1.14 V, where N = 16 missed. The bench now steps down until every N counts, and divider_errors counts misses at 800 MHz only.

## 6 Interface assumptions

clk_loc must reach full vdd swing with edges near 100 ps, and it must run while rst is high for the reset to take effect. The PFD compares the rising edge of div, which stays high for one prescaler cycle (4 or 5 VCO cycles). m and a must be static while counting. A change takes effect at the next reload, and the first period after a change may be of either length.

## 7 Divider bench at ss and ff

The divider bench was run once at each outer corner with `make bench-divider CORNER=ss` and `CORNER=ff` (run folders build/runs/divider-ss and divider-ff). All figures come from the schematic and are given in the following table.

| Figure | ss, 105 C, 1.14 V | ff, -40 C, 1.26 V |
|---|---|---|
| div period at 800 MHz, worst distance from N over N = 12 to 16 (cycles) | 0.002 | 0.001 |
| mon8 period (cycles) | 8.000 | 8.000 |
| fmax_ghz | 2.5 | 4.9 |
| div period at fmax, worst distance from N (cycles) | 0.008 | 0.011 |
| clk_loc rise time (ps) | 157 | 83 |
| power_mw at 800 MHz, N = 16 | 0.040 | 0.052 |
| divider_errors | 0 | 0 |

At ss every N counts at 2.5 GHz, well above the 910 MHz that band 7 reaches at vacc_hi in the characterisation of that corner.
