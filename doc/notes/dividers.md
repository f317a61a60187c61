# Feedback and monitor dividers

## 1 Design

The feedback divider is a pulse-swallow counter, N = 4M + A, built from three cells on vdd with sg13_lv devices at minimum length. pll_presc is a TSPC 4/5 prescaler clocked by clk_loc through a clock gate of its own. pll_count counts its output pout, drives the modulus control mc and gives div. pll_div8 is a separate ripple of three TSPC toggles that gives mon8 for the frequency monitor.

The prescaler holds three flip-flops (q1 q2 q3) with the next state q1 = nor(q2, q3), q2 = q1 and q3 = q2 and mc. With mc low the state runs 000 100 110 010 (divide by 4), and with mc high it runs 000 100 110 011 001 (divide by 5). The logic is folded into the sampling stage of each flip-flop, and one small inverter (q2b) closes the loop. pout is an inverter on q2, so its rising edge follows the fall of q2 and enters state 000 or 001. A cycle of pout that starts in 001 lasts 5 clocks and one that starts in 000 lasts 4, whatever mc is, because mc sampled in one cycle sets the length of the next.

pll_count holds a program counter c that runs from M down to 1 and reloads M after 1. The swallow count is decoded from the same state as mc = (c <= A). This saves a second register (two flip-flops and about 24 devices) against a separate swallow down-counter and gives the same count. Bit 2 of the counter is only ever loaded, because c never passes 4, so M may be 1 to 4 with A no larger than M. The counter flip-flops are TSPC on pout. mc changes just after the rising edge of pout and the prescaler samples it next when q2 is high, which leaves three VCO cycles for the decode.

div comes from a retiming flip-flop on pout that samples the terminal count (c = 1), followed by two inverters sized for the PFD input and 150 um of wire. Its rising edge is therefore one pout edge after the decode and does not depend on the decode timing. div is high for one prescaler cycle in every N VCO cycles.

## 2 Phase-aligned start

### 2.1 Held state

While rst is high the dividers are held statically one clock into the first cycle of a count. pll_count holds c = M with div low and drives mc = a1 or a0. pll_presc holds (q1 q2 q3) = 100 for A = 0 and 000 for A > 0, that is o1 = mc, o2 low and o3 high, with pout high and its clock gated off. In counting, the cycle that begins with the div edge (c = M) starts in 000 for A = 0 and in 001 for A > 0 and lasts 4 + [A > 0] clocks, because the cycle before it (c = 1) sampled mc = [1 <= A]. The held state is one clock into that cycle, so the first cycle after the release lasts 3 + [A > 0] clocks, and the cycles after it sample the decode as they do in counting. The first div edge therefore comes N - 1 clocks after edge 1, the first gated clock, at every N from 12 to 16.

The held states are given in the following table.

| N | M | A | c held | mc held | (q1 q2 q3) held | first prescaler cycle (clocks) |
|---|---|---|---|---|---|---|
| 12 | 3 | 0 | 3 | 0 | 100 | 3 |
| 13 | 3 | 1 | 3 | 1 | 000 | 4 |
| 14 | 3 | 2 | 3 | 1 | 000 | 4 |
| 15 | 3 | 3 | 3 | 1 | 000 | 4 |
| 16 | 4 | 0 | 4 | 0 | 100 | 3 |

mc turns from a1 or a0 to the decode when rst_loc falls, less than half a ring period before edge 1. The prescaler first samples it when q2 is high, on edge 2 for A = 0, where held value and decode are both low, and on edge 3 for A > 0, which leaves the complex gate more than two ring periods to settle.

### 2.2 Reset devices

In pll_presc the reset devices sit beside the TSPC output stages. With the gated clock low, each output stage floats (its pull-up is off because y is precharged and its foot is off), so o3 is pulled up, o2 pulled down and o1 set to mc by a two-device stack on each side gated by rst and mcb. mcb comes from an inverter of the kit's minimum width (0.15 um), which puts 0.3 um of gate on mc. The reset devices take no part in counting, and the stacks of the 4/5 loop stay two devices high. They are 0.15 um wide, the kit's minimum, which adds an estimated 0.1 fF of drain to each loop node. The rst device of each o1 stack sits on the output, so that mc moving at the release couples only into the stack's midpoint. These devices take the raw rst, so they let go while pll_count still drives mc = a1 or a0. o1 to o3 then float until edge 1, for at most 2 ring periods plus the retiming delay, against half a period in counting.

pll_count's clock pout is high while the prescaler is held, so the sampling and precharge devices of its flip-flops are off and x and y can be forced without a fight. x is pulled low by a minimum device (section 8.8) and y is set to not m through a two-device stack on each side, and the output stage then gives c = M. The div flip-flop has xd pulled low and yd pulled high, which gives div low. mc is one complex gate, mc = not(rstb (c2 + gt) + rst az) with az = nor(a1, a0), so it changes from a1 or a0 to the decode only when pll_count's reset falls.

With rst high every node that drives a gate is held at a rail by a device, whatever level clk_loc has. Operating points of the two cells alone with rst high, at clk_loc low and high and at A = 0 and 1, held every gate node within 20 mV of a rail at tt, ss and ff (exploratory deck of the cells of 95ec39b, not kept). Only stack midpoints between two off devices sit at levels set by leakage (0.03 V to vdd - 0.04 V), and these drive no gate. ngspice reached these operating points through gmin or source stepping, and it did so on the same deck with the prescaler of ab2baf4 as well.

### 2.3 Retiming and clock gate

rst is retimed in pll_presc by three static latches in a row, open while clk_loc is low, high and low in turn: a sampling latch, then the master and the slave of a flip-flop on the falling edge. rst sets all three at once, so the retimed reset rst_loc rises with rst. The sampling latch closes on the rising clk_loc edge, so the first rising edge after rst falls (r0) takes rst low. The master passes it while clk_loc is high, and the slave passes it just after the falling edge that follows. The latches' input is tied low, because the set overrides it whenever rst is high. The enable en follows the slave through two small inverters and gates the clock, gclk = clk and en, through a NAND and an inverter that drives the twelve clocked gates of the prescaler (6.8 um). rst_loc is driven from en and releases pll_count. The slave can only change once clk_loc is below vdd minus a PMOS threshold, and en rises two stages later, so clk_loc is well low by then and the first gclk pulse is a whole one. Edge 1, the first rising clk_loc edge after the release, is r0 + T (T the ring period), 1 to 2 ring periods after rst falls. The first div edge follows the (N - 1)-th rising clk_loc edge counted from edge 1, which is the N-th counted from r0.

The first error at the PFD is then the pin delay plus the clk-to-div delay d of section 3, plus a part in [-T, 0) set by where rst falls within the ring period, less the frequency error times 20 ns. Before the frequency error, this places the first error between -1.08 ns (ff, 600 MHz) and +0.93 ns (ss) at every corner from 600 to 800 MHz, a window nearly centred on the reference edge.

The following table gives the window measured with the divider bench's clk_loc driver at 800 MHz and N = 16, with rst falling 1.5 ns into the run and the clock moved over one period in tenths (exploratory deck of the cells of 95ec39b, schematic, not kept). gclk stayed within 2 mV of vss between the release and edge 1 in every run.

| Corner | edge 1 after rst falls (periods) | en after the falling clk_loc edge (ps) |
|---|---|---|
| tt | 1.13 to 2.03 | 135 |
| ss, 105 C, 1.14 V | 1.16 to 2.06 | 192 |

A rising edge 0.03 periods (tt) or 0.06 periods (ss) after rst crossed half vdd did not yet take it, so the window starts that much late. The clean release holds while en rises before the next rising clk_loc edge. The slave and the enable are as in ab2baf4, and en rose 134 and 192 ps after the falling edge there as well, which allows a clean release up to about 2.6 GHz at ss, well above the 910 MHz that band 7 reaches at vacc_hi at that corner. At the 2.0 GHz clamp crossings en rose 95 ps (ff, -40 C, 1.26 V) and 118 ps (ff, 105 C, 1.14 V) after the falling edge (section 6).

### 2.4 Ports

The ports of the three cells are given in the following table.

| Cell | Port | Direction | Function |
|---|---|---|---|
| pll_presc | clk | in | clk_loc, full vdd swing |
| pll_presc | rst | in | from the logic, high holds the prescaler and sets rst_loc |
| pll_presc | mc | in | high divides by 5, low by 4, and sets the held q1 while rst is high |
| pll_presc | pout | out | prescaler output, rises as q2 falls, high while held |
| pll_presc | rst_loc | out | rst sampled on the rising clk edge and passed on the next falling one, to pll_count's rst |
| pll_count | pout | in | counter clock |
| pll_count | m2 m1 m0 | in | program count M, 3 or 4 for N = 12 to 16 |
| pll_count | a1 a0 | in | swallow count A, 0 to 3 |
| pll_count | rst | in | rst_loc, high holds c = M, div low and mc = a1 or a0 |
| pll_count | mc | out | modulus control to pll_presc |
| pll_count | div | out | one rising edge every N clk cycles |
| pll_div8 | clk | in | clk_loc |
| pll_div8 | mon8 | out | clk divided by 8 |

pll_top keeps its own ports and wires rst to pll_presc, with 10 fF (50 um) of wire on rst_loc. The device counts are 88 in pll_presc, 119 in pll_count and 33 in pll_div8, and the device areas 5.5, 8.3 and 1.8 um2 (`python3 benches/area.py` on 95ec39b). pll_presc presents the clock gate, its local inverter and six clocked gates of the retiming latches to clk_loc, about 4.5 um of gate (3.8 um on ab2baf4, 6.8 um before the clock gate), estimated from the gate widths and not simulated.

## 3 Results

Every figure below is from the schematic with estimated wire loads, on the cells and benches of commit 95ec39b. The divider bench (`make bench-divider`) drives clk_loc from a PULSE with 40 ps edges through two kit inverters (Wn = 1 and 2 um) and 40 fF of wire, which gives a 107 ps 10 to 90% edge at tt. The program pins and rst are driven through 1 kohm, div is loaded with an inverter of about 5 fF and 30 fF of wire, and mon8 with an inverter of about 5 fF. Each run starts from reset and measures the first div edge against the clk_loc edges after rst_loc falls, the first full div period and every mon8 period. A mismatch is a period more than 0.25 clock cycles from N or 8, or a first div edge that does not fall between the (N - 1)-th and the N-th clk_loc edge counted from edge 1.

The counting results at tt, 27 C and vdd = 1.20 V are given in the following table. The 800 MHz and fmax columns come from the divider bench, and the 500 MHz and 1.4 GHz columns from the div_range bench (`make bench-div_range`).

| N | M | A | 500 MHz | 800 MHz | 1.4 GHz | 4.0 GHz (fmax) |
|---|---|---|---|---|---|---|
| 12 | 3 | 0 | 12.000 | 12.000 | 12.000 | 11.999 |
| 13 | 3 | 1 | 13.000 | 13.000 | 13.001 | 12.957 |
| 14 | 3 | 2 | 14.000 | 14.000 | 14.000 | 14.000 |
| 15 | 3 | 3 | 15.000 | 15.000 | 15.001 | 14.958 |
| 16 | 4 | 0 | 16.000 | 16.000 | 16.000 | 16.000 |

mon8 measured 8.000 in every run, and divider_errors and range_errors were both 0. The divider bench finds fmax by bisection on a 100 MHz grid at N = 15 and then runs every N at that clock, stepping down when any N misses. At fmax the first full period after reset measures up to 0.043 cycles below N, inside the 0.25-cycle limit.

The first div edge at 800 MHz, counted in clk_loc periods from edge 1 inclusive, is given in the following table with the chain's clk-to-div delay d, the time from the (N - 1)-th clk_loc edge to the div edge at half vdd.

| N | tt, start | tt, d (ps) | ss, start | ss, d (ps) | ff, start | ff, d (ps) |
|---|---|---|---|---|---|---|
| 12 | 11.412 | 515 | 11.581 | 726 | 11.307 | 383 |
| 13 | 12.417 | 521 | 12.586 | 732 | 12.309 | 386 |
| 14 | 13.417 | 521 | 13.586 | 733 | 13.309 | 387 |
| 15 | 14.417 | 521 | 14.586 | 732 | 14.309 | 386 |
| 16 | 15.410 | 513 | 15.579 | 724 | 15.306 | 383 |

Every first div edge falls one clk_loc period earlier against edge 1 than on ab2baf4, and every delay is within 1 ps of its value there, because the path from clk_loc to div is unchanged.

The remaining figures are listed below.

| Figure | tt | ss, 105 C, 1.14 V | ff, -40 C, 1.26 V |
|---|---|---|---|
| fmax_ghz, divider bench | 4.0 | 2.9 | 5.7 |
| power_mw, dividers at 800 MHz, N = 16 | 0.078 | 0.069 | 0.089 |
| clk_rise_ps, clk_loc | 107 | 147 | 77 |
| divider_errors | 0 | 0 | 0 |

The power is taken from the dividers' own supply over one div period. It includes the clock gate's drive of the prescaler's clocked gates and the retiming latches' clocked gates. It leaves out the charging of the clock inputs on clk_loc, which is drawn from pll_outbuf.

The divider bench's fmax at tt is 4.0 GHz against 4.1 GHz on ab2baf4, while ss and ff are unchanged. At 4.1 GHz the bench's clk_loc peaks at 1.085 V. The first full period then measured 15.14 cycles at N = 14, and the prescaler divided by 6 instead of 5 at N = 15, where ab2baf4 still counted with periods up to 0.13 cycles short at N = 13 and 15. The same cell with the retiming of ab2baf4 and the new held state passed at 4.1 GHz, and with the new retiming and the old held state it failed (exploratory decks, not kept), so the loss comes from the retiming latches' added clocked gates (0.7 um) on a clock that is already at its swing limit. 4.0 GHz is twice the 1955 MHz that the ring can reach (section 6), and the presc bench, which sets presc_fmax, is unchanged (section 4).

The divider bench takes 2.5 to 2.6 CPU minutes a corner, the div_range bench 1.6, the presc bench 2.8 to 3.0 and each div_clamp run 0.8.

## 4 Prescaler fmax

The presc bench (`make bench-presc`) drives pll_presc alone as the divider bench drives clk_loc, with an inverter of pll_div8's clocked gate widths on clk_loc, and loads pout with 10 fF of wire and four inverters holding the gate widths that each pll_count flip-flop puts on pout. mc and rst come through 1 kohm, and rst_loc carries 10 fF and an inverter of pll_count's reset gate widths. For each modulus the bench holds mc, releases rst at 1 ns, leaves out the first 3 output periods and requires 20 periods that each lie within 0.25 clocks of the modulus. The lowest clock, 1000 MHz, must pass, and seven halvings between 1000 and 7400 MHz then give the highest passing clock on the 50 MHz grid. fmax_mhz is the lower of the two moduli.

The cell of 95ec39b was run with `make bench-presc CORNER=C`, and the figures are given in the following table beside those of f5a42d3 and ab2baf4 (same bench) and of 490b64f, the cell before the reset and the clock gate (a copy of the bench whose include and instance line name that cell, vdd vss clk mc pout, run with `benches/run_deck DECK --corner C` and not kept). All come from the schematic.

| Corner | 95ec39b, by 4 (MHz) | 95ec39b, by 5 (MHz) | 95ec39b, fmax_mhz | f5a42d3, fmax_mhz | ab2baf4, fmax_mhz | 490b64f, fmax_mhz |
|---|---|---|---|---|---|---|
| tt | 4100 | 4050 | 4050 | 4100 | 4100 | 3550 |
| ss, 105 C, 1.14 V | 2900 | 2900 | 2900 | 2900 | 2900 | 2450 |
| ff, -40 C, 1.26 V | 5700 | 5700 | 5700 | 5700 | 5700 | 4950 |

Neither the reset devices nor the sampling latch cost more than one 50 MHz step on this bench, because the clock gate gives the prescaler a sharper clock than clk_loc, which no longer carries the twelve clocked gates. The step at tt came with the order of the hold path's two devices (section 8.7), on a clock path that is at its limit there. The cell meets the 2000 MHz of presc_fmax at ss with 900 MHz to spare. Its limit is the clock path, not the 4/5 loop: at 4150 MHz and tt clk_loc swings only from 0.05 to 1.08 V and gclk stays above 0.15 V (exploratory run of the bench deck on ab2baf4 at that clock, not kept), so both moduli fail at the same clock.

## 5 Edge jitter

The edge jitter of the div path follows the dissertation on low-phase-noise PLL synthesizers, Sections 4.5 to 4.7, and the architecture, section 7. For each stage the output noise is taken from .noise with the input held at the switching point (the input voltage at which the output is at vdd/2), integrated from 1 MHz to 100 GHz. It is divided by the slope of the real cell's output at its crossing, taken from a transient at 800 MHz and N = 16 with 200 steps a cycle. The stages are summed in power.

The stages and their jitter at tt are given in the following table (div_jitter bench, `make bench-div_jitter` on 95ec39b, within 1 fs of ab2baf4, because the retiming is not on the div path).

| Stage | Edge | sigma (fs) |
|---|---|---|
| pout inverter of pll_presc | pout rises | 340 |
| retiming flip-flop, evaluate stage | yd falls | 342 |
| retiming flip-flop, output stage | od rises | 182 |
| first div buffer inverter | odb falls | 236 |
| div driver | div rises | 142 |
| total | | 585 |

This gives L1Hz = 20 lg(2 pi sigma) = -228.7 dBc/Hz, inside the architecture's -215 dBc/Hz for the PFD, pump and dividers together (579 fs and -228.8 dBc/Hz on the cells of 490b64f). ngspice devices are silent in transient, so these figures are estimates from .noise and slopes, not simulated jitter.

Note the following limits of the estimate. The noise is computed on replicas of each stage (benches/blocks/div_stages.sp) with the sizes of the cells and the gates that each stage drives, because the cells' inputs are internal nodes and .noise does not converge on the TSPC cells. No check ties the replica sizes to the cells, so a change of a cell must be made in its replica as well. The dynamic stages are taken as inverters formed by the devices that conduct during the edge. A stage held at its switching point amplifies its own noise by its full gain, so the figure is closer to an upper bound than to the noise at a moving crossing. The prescaler's clocked stage that drives q2 has no static switching point, because its pull-up is off during the edge, so it is left out, and so is the clock gate. Flicker noise below 1 MHz is not included.

## 6 Clamp frequency

The dividers must also count at the highest frequency the ring can reach in normal operation. That is band 7 with vctrl at vdd, where vset is held by the clamp of pll_cal. The vring_max bench measured 1955 MHz on clk_loc at ff, -40 C, 1.26 V (vring 1.232 V) and 1516 MHz at ff, 105 C, 1.14 V (oscillator notes, section 6). The div_clamp bench is the div_range bench with one clock of 2.0 GHz, and it flags a div period more than 0.25 cycles from N or any mon8 period more than 0.25 cycles from 8. It was run on 95ec39b with `benches/run_deck benches/blocks/div_clamp.sp --corner ff` (ff, -40 C, 1.26 V) and with a copy of the deck that sets `.param vdd=1.14` and `.param vaux=2.375` after the header, run with `--corner ff --temp 105`. The hot crossing was clocked at 2.0 GHz as well, above its own clamp frequency.

The first full div period after reset at each crossing is given in the following table (schematic), with the figures of ab2baf4 for comparison.

| N | ff, -40 C, 1.26 V | ff, 105 C, 1.14 V | ab2baf4, both crossings |
|---|---|---|---|
| 12 | 12.000 | 12.000 | 12.000 |
| 13 | 12.999 | 12.999 | 13.001 |
| 14 | 14.000 | 14.000 | 14.000 |
| 15 | 14.999 | 14.999 | 15.001 |
| 16 | 16.000 | 16.000 | 16.000 |

clamp_errors was 0 at both crossings. The bench checks the first full period, not the first div edge. A copy of each deck that also measures the start at 2.0 GHz (under build/exp, not kept) placed the first div edge 0.74 to 0.75 periods (cold) and 0.91 to 0.93 periods (hot) after the (N - 1)-th clk_loc edge counted from edge 1 at every N, as the start check of the divider bench requires, with en rising 95 and 118 ps after the falling clk_loc edge.

## 7 Start on the ring chain

`make edges CORNER=C` runs benches/edges.py, which checks the start on transistors with the ring. Each deck holds pll_bias, pll_cal with vset on its vmid tap, pll_ea, pll_vco (schematic), pll_outbuf, pll_presc, pll_count, pll_div8, pll_pfd and pll_cp (code 3, output on a source at vmid), joined as in pll_top with its wire loads. The band of each N is the one whose frequency at vmid lies nearest N x 50 MHz in a band scan that the script runs first. The reference is a 50 MHz pulse with 100 ps edges through 100 ohm, and hold and rst fall together 200 ps after the reference edge at 45 ns, with 50 ps edges through 1 kohm, as pll_sequencer moves them. Five cases move the reference and the pins by fifths of a ring period against the free-running ring, at 40 and at 60% reference duty, for N = 12, 13 and 16. Each case runs in its own folder under build/runs/edges-C, at most two at a time, and is checked on its operating point.

Each case gives the first div edge minus the first reference edge after the release (first error), the ring's frequency error over its last four periods before rst falls, whether the first error lies within 1.5 ns plus the frequency error times 20 ns, the clk_loc edges in the first full div period, whether any whole pout pulse after the release is high or low for less than half a ring period (runt), and the PFD's first pulse after hold falls. The first error is expected to be the pin delay plus the clk-to-div delay of section 3, less between 0 and 1 ring period, less the frequency error times 20 ns.

The cases at tt (`make edges CORNER=tt` on f5a42d3, schematic, 20.4 CPU minutes) are given in the following table. f5a42d3 differs from 95ec39b only in the order of two series devices in the retiming master's hold path (section 8.7), which moved no clk-to-div delay of the divider bench by more than 0.1 ps. Both duties gave the same figures within 5 ps, so each row gives the case at 40% duty.

| N | Band | Offset | First error (ns) | Ring error (%) | Within bound | Count | Runt | First PFD pulse |
|---|---|---|---|---|---|---|---|---|
| 12 | 1 | 0/5 | +0.139 | +2.60 | yes | 12 | no | up 0.419 ns |
| 12 | 1 | 1/5 | -0.189 | +2.57 | yes | 12 | no | dn 0.531 ns |
| 12 | 1 | 2/5 | -0.525 | +2.57 | yes | 12 | no | dn 0.872 ns |
| 12 | 1 | 3/5 | -0.857 | +2.58 | yes | 12 | no | dn 1.205 ns |
| 12 | 1 | 4/5 | -1.191 | +2.58 | yes | 12 | no | dn 1.538 ns |
| 13 | 2 | 0/5 | +0.171 | +2.01 | yes | 13 | no | up 0.449 ns |
| 13 | 2 | 1/5 | -0.134 | +1.99 | yes | 13 | no | dn 0.480 ns |
| 13 | 2 | 2/5 | -0.441 | +1.99 | yes | 13 | no | dn 0.784 ns |
| 13 | 2 | 3/5 | -0.748 | +1.98 | yes | 13 | no | dn 1.092 ns |
| 13 | 2 | 4/5 | -1.058 | +1.99 | yes | 13 | no | dn 1.401 ns |
| 16 | 4 | 0/5 | +0.568 | -1.87 | yes | 16 | no | up 0.846 ns |
| 16 | 4 | 1/5 | +0.321 | -1.86 | yes | 16 | no | up 0.600 ns |
| 16 | 4 | 2/5 | +0.072 | -1.86 | yes | 16 | no | up 0.349 ns |
| 16 | 4 | 3/5 | +1.093 | -1.87 | yes | 16 | no | up 1.370 ns |
| 16 | 4 | 4/5 | +0.846 | -1.87 | yes | 16 | no | up 1.125 ns |

Every case at tt lies within its bound, counts N in its first full period and shows no runt, at either duty. The first errors span -1.19 to +1.09 ns, one ring period below the pin and clk-to-div delays less the frequency error's share.

The cases at ss (`make edges CORNER=ss` on f5a42d3, schematic, 18.9 CPU minutes) are given in the following table, with both duties again within 5 ps of each other.

| N | Band | Offset | First error (ns) | Ring error (%) | Within bound | Count | Runt | First PFD pulse |
|---|---|---|---|---|---|---|---|---|
| 12 | 4 | 0/5 | -0.069 | -1.63 | yes | 12 | no | dn 0.547 ns |
| 12 | 4 | 1/5 | +1.297 | -1.62 | yes | 12 | no | up 1.703 ns |
| 12 | 4 | 2/5 | +0.965 | -1.67 | yes | 12 | no | up 1.370 ns |
| 12 | 4 | 3/5 | +0.627 | -1.68 | yes | 12 | no | up 1.032 ns |
| 12 | 4 | 4/5 | +0.298 | -1.67 | yes | 12 | no | up 0.705 ns |
| 13 | 5 | 0/5 | +0.240 | +0.21 | yes | 13 | no | up 0.640 ns |
| 13 | 5 | 1/5 | -0.070 | +0.21 | yes | 13 | no | dn 0.548 ns |
| 13 | 5 | 2/5 | -0.377 | +0.21 | yes | 13 | no | dn 0.862 ns |
| 13 | 5 | 3/5 | +0.856 | +0.16 | yes | 13 | no | up 1.260 ns |
| 13 | 5 | 4/5 | +0.541 | +0.17 | yes | 13 | no | up 0.948 ns |
| 16 | 7 | 0/5 | -0.247 | +2.19 | yes | 16 | no | dn 0.721 ns |
| 16 | 7 | 1/5 | -0.498 | +2.19 | yes | 16 | no | dn 0.979 ns |
| 16 | 7 | 2/5 | +0.479 | +2.18 | yes | 16 | no | up 0.884 ns |
| 16 | 7 | 3/5 | +0.228 | +2.15 | yes | 16 | no | up 0.626 ns |
| 16 | 7 | 4/5 | -0.022 | +2.15 | yes | 16 | no | dn 0.505 ns |

Every case at ss lies within its bound, counts N and shows no runt, at either duty. The first errors span -0.50 to +1.30 ns, against +0.23 to +2.00 ns with the falling-edge retiming of ab2baf4 (section 8.5).

The cases at ff, -40 C, 1.26 V (`make edges CORNER=ff` on 95ec39b, schematic, 24.2 CPU minutes) are given in the following table, with both duties within 10 ps of each other.

| N | Band | Offset | First error (ns) | Ring error (%) | Within bound | Count | Runt | First PFD pulse |
|---|---|---|---|---|---|---|---|---|
| 12 | 0 | 0/5 | -5.233 | +34.47 | yes | 12 | no | dn 5.486 ns |
| 12 | 0 | 1/5 | -5.566 | +34.49 | yes | 12 | no | dn 5.815 ns |
| 12 | 0 | 2/5 | -4.659 | +34.50 | yes | 12 | no | dn 4.906 ns |
| 12 | 0 | 3/5 | -4.989 | +34.48 | yes | 12 | no | dn 5.236 ns |
| 12 | 0 | 4/5 | -5.325 | +34.48 | yes | 12 | no | dn 5.577 ns |
| 13 | 0 | 0/5 | -3.998 | +24.22 | yes | 13 | no | dn 4.247 ns |
| 13 | 0 | 1/5 | -4.300 | +24.16 | yes | 13 | no | dn 4.547 ns |
| 13 | 0 | 2/5 | -3.382 | +24.18 | yes | 13 | no | dn 3.629 ns |
| 13 | 0 | 3/5 | -3.684 | +24.13 | yes | 13 | no | dn 3.930 ns |
| 13 | 0 | 4/5 | -3.982 | +24.16 | yes | 13 | no | dn 4.230 ns |
| 16 | 0 | 0/5 | -0.313 | +0.91 | yes | 16 | no | dn 0.561 ns |
| 16 | 0 | 1/5 | -0.563 | +0.91 | yes | 16 | no | dn 0.813 ns |
| 16 | 0 | 2/5 | +0.421 | +0.92 | yes | 16 | no | up 0.610 ns |
| 16 | 0 | 3/5 | +0.179 | +0.92 | yes | 16 | no | up 0.369 ns |
| 16 | 0 | 4/5 | -0.074 | +0.91 | yes | 16 | no | dn 0.321 ns |

Every case at ff lies within its bound, counts N and shows no runt. At this corner the ring with vset on vmid runs at 807 MHz in band 0, its slowest band, so every N takes band 0, and N = 12 and 13 start 34% and 24% fast. Their first errors (-5.57 to -3.38 ns) are the frequency error's share plus the window, and they test the count and the release rather than the window. N = 16 starts 0.9% fast and spans -0.56 to +0.42 ns.

## 8 Design notes

### 8.1 Reset on the counter outputs

An asynchronous reset on the counter output stages let the retiming flip-flop's output rise as soon as rst fell, because its sampling stage had already taken the terminal count during reset. The first div period then measured 15.26 cycles at N = 16. Reset was moved to the sampling stage of each flip-flop, acting on pout edges. The phase-aligned start replaced that reset. The count is now forced through x and y while pout is high, and it holds c = M, whose terminal count is low, so div cannot rise at the release.

### 8.2 Operating point

The operating point of the free-running TSPC cells needed source stepping and took about 3 s, so the block benches start their transients with uic. The same operating point does not converge inside .noise at all, so the jitter bench sources its stage replicas as a second circuit after the transient. With rst high the two cells now hold every gate node at a rail (section 2.2).

### 8.3 Bench counting and search

Counting edges from the mean of a logic vector gave 1.9999 instead of 2, which skipped a measure. Edge counts are now rounded. The first fmax search ran the bisection at N = 15 alone and reported 4.1 GHz at ff, 105 C and 1.14 V, where N = 16 missed. The bench now steps down until every N counts, and divider_errors counts misses at 800 MHz only. The first start check of the divider bench took rst_loc at the first time point, which uic starts at 0 V, and flagged every N. It now reads rst_loc at 1.5 ns.

### 8.4 div edge slowed by the reset change

With the series reset device taken out of the div flip-flop's sampling stage and its sampling pair made 0.4 um (two devices in series instead of three), the yd fall slowed from 18.0 to 13.6 V/ns and sigma_div rose from 579 to 636 fs at tt (`make bench-div_jitter` on 5bba223, against a copy of the bench on the cells of 490b64f that reads the same steady div edge, not kept). xd had lost drain capacitance, so the fall of yd through the evaluate device's gate-drain capacitance pulled xd down and weakened that device during the edge. The sampling pair was put back to 0.6 um and xd's reset pull-down made 0.3 um, which restored xd's capacitance, and the slope returned to 17.1 V/ns (sigma_div 585 fs, section 5). yd's own reset pull-up is 0.15 um.

### 8.5 First error at ss above 1.5 ns

The first phase-aligned start retimed rst on the falling clk_loc edge alone and held the prescaler at 000 (A = 0) or 001 (A > 0), so edge 1 lay 0.5 to 1.5 ring periods after rst fell and the first div edge followed the N-th rising edge counted from it. The first error was then the pin delay plus the clk-to-div delay within half a ring period, pin + d + [-T/2, +T/2). With d = 0.73 ns at ss it reached +2.0 ns at N = 12 and +1.78 ns at N = 13, and four of the 30 edge cases at ss missed the 1.5 ns bound (`make edges CORNER=ss` on ab2baf4, schematic). rst is now sampled on the rising clk_loc edge and the prescaler is held one clock later (sections 2.1 and 2.3), which puts the window at pin + d + [-T, 0). Every case at ss now lies inside the bound, the worst at +1.30 ns (section 7).

### 8.6 Clock enable taken off rst_loc

The first version drove rst_loc from the slave node and the enable from rst_loc. en then rose 161 ps after the falling clk_loc edge at tt and 228 ps at ss, and at 2 GHz and ss it came within 19 ps of the next rising edge. en now follows the slave through two small stages of its own and drives rst_loc, which moved it to 134 and 192 ps (section 2.3).

### 8.7 Operating point of the edge deck at ff

With the clocked device of the retiming master's hold path on mb (clk on the device at mb, la on the one at vss), the operating point of the edge deck at ff, -40 C and N = 16 (band 0) failed in gmin and in source stepping, and ngspice's transient operating point had not finished after 14 CPU minutes. The same deck converged through dynamic gmin stepping with the prescaler of ab2baf4, with the new held state on the retiming of ab2baf4, and with the two devices of the hold path in the other order (exploratory runs of that deck, not kept). The cause was not found beyond this. The la device now sits at mb and the clk device at the foot (95ec39b), and all 30 cases at ff ran (section 7). The presc bench's divide-by-5 fmax at tt moved from 4100 to 4050 MHz with it (section 4).

### 8.8 Whole-PLL operating point at ff, -40 C

The operating point survey of pll_top (`python3 benches/lib/opcheck.py --corners tt ss ff --kinds top --states live`, 18 points over the three corners at -40, 27 and 105 C and both supply ends, with rst high) converged at every point with the first solver on the cells of 490b64f, whose survey deck still held the count by .ic. On ab2baf4 the point ff, -40 C, 1.26 V failed with both solvers, and ff, -40 C, 1.14 V needed the second. The node at which the solver stopped moved between clk_loc, the prescaler's clock inverter, the ring taps, the pump and the regulator from one small change of the deck to the next. pll_count alone caused it, because the point converged with the prescaler of ab2baf4 and the counters of 490b64f, and failed with the reverse. The pull-downs that hold x low in the three count flip-flops were 0.3 um, ratioed against the sampling pair wherever the solver's iterate has pout low. At 0.15 um every point converged with the first solver (e0f48a1, 1.5 CPU minutes for the survey). The cause was not traced further than this ratio, and the whole-PLL operating point stays as sensitive to small changes as the design review records (row H8). The prescaler of section 2.3, with its third latch, was joined to these counters after both were run apart, so the survey and the edge decks of section 7 ran on one of the two changes each, and the whole-PLL benches of the sign-off are the first runs of both together.

## 9 Interface assumptions

clk_loc must reach full vdd swing with edges near 100 ps. The dividers hold their start state with rst high whether clk_loc runs or not, but clk_loc must run for rst_loc to fall after rst. The PFD compares the rising edge of div, which stays high for one prescaler cycle (4 or 5 VCO cycles). m and a must be static while rst is low. They are taken into the held state while rst is high, so they must settle before rst falls.

## 10 Divider bench at ss and ff

The divider bench was run at each outer corner with `make bench-divider CORNER=ss` and `CORNER=ff` on 95ec39b (run folders build/runs/divider-ss and divider-ff). All figures come from the schematic and are given in the following table, with those of ab2baf4 for comparison.

| Figure | ss, 95ec39b | ss, ab2baf4 | ff, 95ec39b | ff, ab2baf4 |
|---|---|---|---|---|
| div period at 800 MHz, worst distance from N over N = 12 to 16 (cycles) | 0.001 | 0.001 | 0.000 | 0.000 |
| mon8 period (cycles) | 8.000 | 8.000 | 8.000 | 8.000 |
| fmax_ghz | 2.9 | 2.9 | 5.7 | 5.7 |
| div period at fmax, worst distance from N (cycles) | 0.126 | 0.109 | 0.114 | 0.093 |
| clk_loc rise time (ps) | 147 | 145 | 77 | 75 |
| power_mw at 800 MHz, N = 16 | 0.069 | 0.068 | 0.089 | 0.089 |
| divider_errors | 0 | 0 | 0 | 0 |

At ss every N counts at 2.9 GHz, well above the 910 MHz that band 7 reaches at vacc_hi in the characterisation of that corner. The divider bench at ff, 105 C and 1.14 V was not run on these cells.
