# Power-up notes

## 1 Bench

The powerup bench (benches/powerup.py, project row power_up) simulates the whole PLL, pll_top with every block, from zero rails. The transient starts with every node at 0 V (`uic`), so the deck has no operating point to solve and carries no node shunt and no solver option. The logic runs on vdd and has no view of vaux, so it can lower pd while vaux is still low. Two decks run side by side at each corner, one with vaux first and one in the order that the logic allows:

| Deck | vdd | pd falls | vaux |
|---|---|---|---|
| vaux_first | 0 to its level from 40 to 60 ns | 80 ns | 0 to its level from 0 to 20 ns |
| vaux_late | 0 to its level from 0 to 20 ns | 80 ns | 0 to its level from 480 to 500 ns |

In vaux_late, vaux starts 400 ns after pd falls, later than the slowest bias start-up after pd falls (0.38 us at 105 C, crossing corners notes, section 3). pll_bias is then live and its ib_ea sink pulls on an unpowered pll_ea, and the regulator and the ring start on the rail that comes last.

The logic's pins ride on vdd, as the logic drives them from that rail: every pin is a behavioural source of its level times v(vdd), through 1 kohm. pd is high until 80 ns and then falls in 50 ps, as pll_sequencer leaves idle. The other pins hold the power_up state through the whole deck: hold, pre and rst high, vmid on vset, band 4, the reset trim code 3 and N = 14 (M = 3, A = 2). The reference runs at 50 MHz on vdd.

The start is counted from the later of two times that the bench reads from the deck's own waveforms, pd falling through half vdd and both rails staying within 5% of their levels. That is pd at 80 ns in vaux_first and vaux reaching 95% at 499 ns in vaux_late. Each deck stops 900 ns after the later of pd falling and the end of both ramps. No ring can start before pd is low and both rails rise, so up to that time (80 ns in vaux_first, 480 ns in vaux_late) ngspice runs with `nostepsizelimit` and its step is set by the truncation error alone. The run then pauses on a `stop when` condition and resumes with the step limited to 20 steps a cycle of 1.5 GHz (33 ps). The bench fails when any later step is longer than that.

The bench takes the clk_out rising edges after the counted start, the settled period as the mean of the last 20, and the ring's start as the first edge from which every period to the end lies within 2% of the settled one. It fails when fewer than 40 periods follow the counted start, when fewer than 20 settled periods end the run, when the edges are out of order, or when the settled ring runs above 1.5 GHz. At the end of each deck it reads the bias nodes of pll_bias and the mirror outputs and holds them to the live ranges of every other bench's operating-point check (bias and calibration notes, section 8), so a dead or latched bias fails the bench.

rst is high through the whole deck, so the dividers must stay held. From the time vdd is within 5% of its level to the end of the deck, pout must not cross half vdd and div must stay below it. A deck in which pout toggles or div is high fails the bench with a message that names the deck, the number of pout crossings and the first time of each fault. A deck in which rst drops below half vdd fails too, since the check cannot be read. The bench prints every figure of both decks before it fails on this check, so the starts and peaks of a failing run can still be read.

The figures printed for each deck (DECK is vaux_first or vaux_late) are listed in the following table.

| Figure | Meaning |
|---|---|
| ring_start_DECK_ns | counted start to a ring within 2% of its settled frequency |
| ring_from_pd_DECK_ns | pd falling to a ring within 2% |
| ring_DECK_mhz | settled ring frequency |
| vring_peak_DECK_v | highest vring over the deck |
| pout_edges_DECK | pout crossings of half vdd while rst is high |
| div_peak_DECK_v | highest div while rst is high |
| op_DECK_NODE_v | bias node voltages at the end |

ring_start_ns is the later start of the two decks, and the row holds it to 1000 ns. vring_peak_v is the higher peak of the two decks. It is printed for review, and no row judges it. pll_sequencer waits 64 reference cycles (1.28 us) in power_up before its first count, and ring_from_pd shows how much of that wait a late vaux takes up.

The library tests check the start with a clock of known start, edges before the counted start, periods just inside and outside 2%, a clock that never settles, and too few and unordered edges. They check the counted start on ramps with a known 5% time (and at 10%, to catch a factor of 2), a rail settling from above, pd falling after a dip, and both deck orders. The held check is given held dividers, a toggling pout with a known count and first crossing, crossings before the window, div high from power-up, a div bump below half vdd, both faults at once, and rst falling. The waveform reader is given a missing file, a missing vector, a garbled number, a cut line, a non-finite sample and a time that runs backwards. The step check, the peak, the crossing header and the worst deck in both orders, for starts and for peaks, have tests of their own.

The bench also takes a crossing corner by name, with the header that benches/crossings.py builds, and pll_vco from its extracted netlist with `--extracted`. The slow_cold run (outside CI) is `python3 benches/powerup.py --corner slow_cold --extracted build/extracted/pll_vco.spice` after `signoff extract signoff/pll_vco.toml pll_vco`, in the folder build/runs/powerup-slow_cold.

## 2 Runs

The bench was run at tt by `python3 benches/powerup.py --corner tt` with the code of commit f2d82b0, pll_vco and every other cell from its schematic, with the divider cells of 490b64f. The machine ran one or two other simulators beside it. The figures of both decks are listed below.

| Figure | vaux_first | vaux_late |
|---|---:|---:|
| counted from (ns) | 80.0 (pd) | 499.0 (vaux) |
| ring_start (ns) | 533.5 | 456.7 |
| ring_from_pd (ns) | 533.5 | 875.7 |
| settled ring (MHz) | 783.66 | 783.92 |
| vring_peak (V) | 0.9963 | 0.9964 |
| vring at the end (V) | 0.9949 | 0.9946 |
| pout_edges | 211 | 234 |
| div_peak (V) | 1.212 | 1.215 |
| samples on the free step | 140 | 867 |
| samples on the 33 ps step | 30151 | 31036 |
| CPU minutes | 5.9 | 6.4 |

The bench printed ring_start_ns = 533.544, vring_peak_v = 0.9964 and cpu_minutes = 12.42, and then failed on the held check in both decks, as it must with these divider cells (section 5). The bias came up live in both decks, with the same node voltages to 0.01 mV.

With vaux late, the start counted from vaux is 77 ns shorter than with vaux first, because the bias is already live when vaux arrives. vring stayed under 0.1 V until 520 ns and reached 0.46 V at 550 ns, where the first clk_out edge came, while in vaux_first the first edge came 119 ns after pd fell. Neither deck overshoots. vring rises to its level without a peak in both, and vring_peak is the settled level plus about 1.5 mV of ripple at the end of the deck. The late vaux leaves 404 ns of the sequencer's 1.28 us wait.

For the CPU cost, the bench of commit 490b64f (vaux_first and vdd_first, pd falling at 100 ns, the 33 ps step from 0 ns) was run the same day on the same cells. Its decks took 5.8 CPU minutes each (11.72 for the bench, 33216 samples a deck), and their starts were 536.1 and 534.8 ns, as in the earlier runs below. The free step takes 2925 samples out of vaux_first. A sample without a running ring is cheap, since vaux_first cut at 300 ns took 82.7 CPU seconds for 7034 samples with the free step and 90.7 for 9344 without it, about 3.5 ms for each sample saved. vaux_late runs about 70 ns more of running ring than vdd_first did, because its ring starts sooner after the counted start. The bench therefore costs about what it did (12.42 against 11.72 CPU minutes, inside the spread of this shared machine). ss and ff were not run with the new decks outside CI; slow_cold is given below.

On the merged cells, whose dividers are held by rst, the bench was run by `signoff sim signoff/pll.toml powerup --corner tt -j 2` on the cells of commit 0ff934b, which later commits up to 0c36362 do not change (pll_vco extracted, the other cells schematic), and at slow_cold by `python3 benches/powerup.py --corner slow_cold --extracted build/extracted/pll_vco.spice` on commit 3d6a883 (the same cells), outside CI, with three to six other simulators on the machine. Both passed the held check in both decks. Their figures are listed below.

| Figure | tt, vaux_first | tt, vaux_late | slow_cold, vaux_first | slow_cold, vaux_late |
|---|---:|---:|---:|---:|
| counted from (ns) | 80.0 (pd) | 499.0 (vaux) | 80.0 (pd) | 499.0 (vaux) |
| ring_start (ns) | 536.9 | 454.5 | 699.3 | 664.2 |
| ring_from_pd (ns) | 536.9 | 873 | 699.3 | 1083.1 |
| settled ring (MHz) | 754.5 | | 625.2 | 626.0 |
| vring_peak (V) | 0.9965 | | 0.9888 | 0.9892 |
| pout_edges | 0 | 0 | 0 | 0 |
| div_peak (mV) | 0.3 | | 1.3 | 1.3 |
| CPU minutes (bench) | about 14 | | 12.63 | |

An empty cell was not read from that run's output. At slow_cold the start is 699 ns against the row's 1000 ns, and with vaux late the ring runs 1083 ns after pd fell, inside the sequencer's 1.28 us wait by 197 ns. vring rises to its level without overshoot in both orders, its peak being the settled level plus ripple. The bias came up live with the same node voltages in both orders (vbn 0.439147 V, ns 0.0823 V), the values that bias_cores.sp gives at slow_cold (bias and calibration notes, section 10.1). While rst was high the prescaler gave no pout edge and div stayed within 1.3 mV of ground in both decks.

The earlier bench ran vaux_first as above but with pd falling at 100 ns, and vdd_first with vdd from 0 to 20 ns and vaux from 40 to 60 ns, both rails up before pd fell. It was run at tt by `python3 benches/powerup.py --corner tt` on the commit after 644ffde (pll_vco from its schematic, every cell schematic), and at ss and ff by `signoff sim signoff/pll.toml powerup --corner ss,ff -j 2` on the same commit (pll_vco extracted from its layout, the other cells schematic), while the machine ran four to six other simulators. Its figures are listed below.

| Corner | vaux_first start (ns) | vdd_first start (ns) | settled ring (MHz) | CPU minutes |
|---|---:|---:|---:|---:|
| tt, 27 C (pll_vco schematic) | 536.1 | 534.8 | 783.7 | 21.5 |
| ss, 105 C | 726.9 | 728.7 | 560.3 | 25.4 |
| ff, -40 C | 381.5 | 381.5 | 1046.7 | 36.8 |

The row was met at every corner, by 271 ns at ss. The bias came up live in every deck, with the same node voltages in both orders to 0.1 mV (at ss vdd - vbp 0.647 V, vbn 0.512 V, ns 0.157 V). The two orders changed the start by under 2 ns, since with pd held high until both rails were up nothing started before pd fell. At tt, with vaux first, vring stayed under 0.11 V until about 200 ns, 100 ns after pd fell, while pll_bias and pll_ea's bias started, and then rose at about 1.5 mV/ns (0.67 V at 250 ns, 0.81 V at 350 ns, 0.88 V at 400 ns) towards its level of about 1.0 V. The ring's start is therefore set by pll_ea's gate coming down from vaux, not by the bias. vset followed vdd up to 0.593 V at 100 ns, rose to 0.70 V at 200 ns as the bias started, and came back to the vmid tap (0.599 V) by 400 ns.

## 3 Operating point of the whole-PLL decks

### 3.1 Held state

Every whole-PLL deck solves its operating point with rst high. pll_presc and pll_count then hold their start state by their own devices (feedback and monitor divider notes, section 2), so no divider node is given an .ic. The ring and the output buffer rest at their trip point in the operating point, so clk_loc sits near mid-rail, which the held dividers do not mind. Three further settings hold for the operating point only, as listed in the following table.

| Setting | Lines | Reason |
|---|---|---|
| both bias cores | .ic of vbn and vbn_pump at the voltages of pll_bias alone at the deck's own corner (bias_cores.sp) | each core folds from a half-started state to its live one under gmin steps (bias and calibration notes, section 10) |
| pll_div8 | .ic of o1, o2 and o3 at vdd, every stage precharged | the monitor divider has no reset, and on a mid-rail clock its TSPC stages are held by leakage alone |
| start | `.options noopiter` | a direct Newton start failed at ff, -40 C with both holds in place, while gmin stepping from the first iteration solved every point |

The decks that follow this rule are the loop bench's open-loop and closed decks (benches/loop.py, which the loop, loop13 and agreement benches run), the power deck (benches/power.py), the hand-off deck (benches/handoff.py) and the pll_top deck of the operating point survey (benches/opsurvey.py, cores held only with pd low). None carries a node shunt or a gmin option. A cell given as its behavioural stand-in (`benches/loop.py --behavioural`) is not held. The holds are written by loop.operating_holds, and the core voltages are read by characterise.bias_cores in the bench's own run folder, so they follow the corner's header.

The power-up deck needs none of this, since it solves no operating point. The supply bench's rippled deck holds the cores and pll_div8 in the same way, and it also keeps clk_loc low by .ic, because its prescaler runs with rst tied low and no pll_count is in the deck.

### 3.2 Deck variants

The open-loop deck of the loop bench was solved in several variants to choose the settings. Each variant was a scratch copy of the deck that loop.loop_deck writes on commit 6e32965, with the lines of the variant added and the transient cut to 0.3 ns, and it was checked with the bench's own operating-point check (benches/lib/opcheck.py). pll_vco was extracted and every other cell schematic. Each case was solved at seven points: its lock point, the trim code one lower and one higher, vctrl 10 mV lower and higher, and the band one lower and higher, where such a band exists. The band, code and vctrl of each lock point were taken from earlier runs, not from a characterisation of this commit: tt N = 16 (5, 3, 0.5849 V), tt N = 13 (2, 3, 0.600 V), ss N = 16 (7, 2, 0.590 V), ss N = 13 (5, 2, 0.5956 V), ff N = 16 (0, 4, 0.600 V), ff N = 13 (0, 3, 0.550 V) and slow_cold N = 16 (6, 3, 0.568 V). The points that converged and passed the check are given in the following table.

| Variant | tt, 16 | tt, 13 | ss, 16 | ss, 13 | ff, 16 | ff, 13 | slow_cold, 16 |
|---|---|---|---|---|---|---|---|
| clk_loc held low, the deck before | 7 of 7 | 2 of 7 | 6 of 6 | | 0 of 6 | | |
| nothing held | 7 of 7 | 7 of 7 | 6 of 6 | 7 of 7 | 0 of 6 | 1 of 6 | 0 of 7 |
| cores held | 7 of 7 | | 6 of 6 | 7 of 7 | 0 of 6 | 2 of 6 | 0 of 7 |
| cores and pll_div8 held | 7 of 7 | | 6 of 6 | 7 of 7 | 5 of 6 | 5 of 6 | 7 of 7 |
| nothing held, noopiter | 7 of 7 | 7 of 7 | 6 of 6 | 7 of 7 | 6 of 6 | 6 of 6 | 0 of 7 |
| cores held, noopiter | 7 of 7 | 7 of 7 | 6 of 6 | 7 of 7 | 6 of 6 | 6 of 6 | 0 of 7 |
| cores and pll_div8 held, noopiter (the benches) | 7 of 7 | 7 of 7 | 6 of 6 | 7 of 7 | 6 of 6 | 6 of 6 | 7 of 7 |

An empty cell was not run. The deck before converged at 2 of 7 points of tt with N = 13, both by source stepping, and at ss with N = 16 five of its six points needed source stepping. Every failure fell back to ngspice's transient operating point, which stopped on a too-small step, mostly at xdut.xbias.vbp or xdut.xbias.vbn, or was stopped after 5 minutes. With the benches' settings every point converged by dynamic gmin stepping. At ff, -40 C with both holds and a direct start, the one failing point (N = 16, vctrl 0.590 V) converged by dynamic gmin stepping once the direct Newton start was left out, while a smaller gmin factor (2 or 3), itl1 = 500, itl2 = 200 or a ring node held low by .ic did not help. Between solutions with 1 pS and 0.01 pS on every node, the largest differences at that point were at stack midpoints between two off devices (pll_presc's n19 by 0.44 V, pll_cal's decoder nodes nd51 and nd52 by 56 mV, pll_count's n16 and n17 by 42 mV), which drive no gate. slow_cold is a case of the hand-off bench, not of the loop bench; the loop bench runs at tt, ss and ff. The variants took about 50 CPU minutes in all.

### 3.3 Bench points

The open-loop deck was then solved at each corner and N with the band, code and preset that the loop bench's own characterisation gives. For ss with N = 16 and ff with N = 16 and 13 a scratch driver ran the bench's characterisation (loop.characterisation), wrote the deck with loop.loop_deck and loop.operating_holds with the transient cut to 1 ns, and checked it with the bench's check, on commit 9365394 with pll_vco extracted. The same points were solved with the deck of commit 6e32965 for comparison. tt with N = 16 and 13 and ss with N = 13 ran in the whole loop, loop13 and agreement benches (section 3.4 and the agreement notes, section 12). The results are given in the following table.

| Corner, N | Band, code, preset (V) | Deck before | Benches' deck | CPU minutes |
|---|---|---|---|---:|
| ss, 16 | 7, 3, 0.5922 | source stepping | dynamic gmin | 2.80 |
| ff, 16 | 0, 3, 0.6323 | no operating point, also with nothing held | dynamic gmin | 3.27 |
| ff, 13 | 0, 2, 0.5426 | dynamic gmin, none with nothing held | dynamic gmin | 3.72 |

The CPU minutes are those of the characterisation and the open-loop deck. At ff with N = 16, the loop bench's own sign-off case, the deck before found no operating point with the divider cells of the phase-aligned start.

### 3.4 Whole benches

The loop bench places its closed run's reference from the open-loop run's divider edges, so it follows the held start without a change. It was run whole as `signoff sim signoff/pll.toml loop --corner tt -j 2` and `signoff sim signoff/pll.toml loop13 -j 2` on commits 9365394 and ea43010, which differ in documents only (pll_vco extracted, every other cell schematic). Every deck of both runs (open, open2 and closed) solved its operating point by dynamic gmin stepping and passed the check. The figures are given in the following table.

| Figure | loop, tt, N = 16 | loop13, tt, N = 13 |
|---|---:|---:|
| lock_cycles | 27 | 27 |
| model_error_pct (worst cycle) | 2.8 (2) | 1.8 (2) |
| band, code | 5, 3 | 2, 3 |
| vctrl_preset_v | 0.5835 | 0.6028 |
| f_open_mhz | 799.98 | 649.99 |
| final_error_ps | -36.2 | -35.3 |
| peak_error_ps | 998.2 | 993.4 |
| cpu_minutes | 13.48 | 11.05 |

Both runs hold 27 cycles, as the same cases did on commit 2a82fef before the held start (agreement notes, section 11), and the model stays within 3% of the transistors.

The power bench runs the same decks at N = 16. `signoff sim signoff/pll.toml power --corner tt -j 2` on commit ea43010 (documents changed after it only, pll_vco extracted) solved its open, open2 and power decks by dynamic gmin stepping and gave total_mw = 4.975 (vdd_mw 1.396, vaux_mw 3.579) at band 5, code 3, with 24 cycles held through the averaging window, in 10.87 CPU minutes.

## 4 Node shunts that remain

No whole-PLL deck carries a node shunt (section 3). The decks that still carry `.options rshunt=1e12` are block decks, each listed in the following table with its reason.

| Deck | Run by | Reason |
|---|---|---|
| every characterisation deck (taps, scan, ring chains, pump, gain, filter, precharge, regulator, pfd_jitter, sigma), through characterise.write_deck | every bench that characterises its corner | without it the taps deck at ss, -40 C, 1.14 V printed a singular matrix, and the scan, ring and regulator decks, which hold pll_presc and pll_div8 on a free clk_loc, stopped at the last gmin step even with the cores held. The taps and pump decks are DC sweeps, which can't hold the cores by .ic (bias and calibration notes, section 10.4). |
| chain_op of the supply bench, the gain decks of the pump bench, reg_ring and reg_ac of the regulator bench, the pulse decks of the ea_pulse bench | their benches, through characterise.write_deck | the same blocks as the characterisation's chain and gain decks, written by the same function |
| first divider edge decks (benches/edges.py) | `make edges`, outside CI | a ring chain with the dividers, the PFD and an idle pump, vctrl on a source, written through characterise.write_deck like the chains |
| ea_slew block deck | by hand, outside CI | without it the operating point at ss, -40 C, 1.14 V failed every gmin and source step. The deck holds the idle pump and is run without block.py, so it can't take the bias cores of its corner. |
| blocks deck of the operating point survey (benches/opsurvey.py) | by hand, outside CI | it repeats the characterisation's decks, shunt included, so that the check's ranges hold for them |

The hand-off bench no longer has its `--shunt` option, and `make handoff` runs every case without node shunts. The supply bench's rippled deck and the vring_max deck carry none either (bias and calibration notes, sections 10.3 and 10.4).

## 5 Dividers running while rst is high

In both decks of the run in section 2 the dividers ran while rst was high. pll_presc of 490b64f has no reset, so it divides clk_loc from the ring's first edge, and pout crossed half vdd 211 times in vaux_first (first at 199.2 ns) and 234 times in vaux_late (first at 549.4 ns). pll_count's reset acts only on pout edges, so div comes up with vdd and stays high until the first pout edge. It was high from the start of the check's window in both decks (60.0 ns and 20.0 ns, 1.21 V), as read again from the run's waveforms with the code of commit 18b9dbf. The fix is the divider cells' phase-aligned start, in which pll_count holds c = M with div low and pll_presc is frozen with pout high and its clock gated while rst is high. No power-up run was made with those cells.
