# Power-up notes

## 1 Bench

The powerup bench (benches/powerup.py, project row power_up) simulates the whole PLL, pll_top with every block, from zero rails. The transient starts with every node at 0 V (`uic`), so the deck has no operating point to solve and carries no node shunt and no solver option. Two decks run side by side at each corner:

| Deck | vaux | vdd |
|---|---|---|
| vaux_first | 0 to its level from 0 to 20 ns | 0 to its level from 40 to 60 ns |
| vdd_first | 0 to its level from 40 to 60 ns | 0 to its level from 0 to 20 ns |

The logic's pins ride on vdd, as the logic drives them from that rail: every pin is a behavioural source of its level times v(vdd), through 1 kohm. pd is high until 100 ns and then falls in 50 ps, as pll_sequencer leaves idle. The other pins hold the power_up state from the start: hold, pre and rst high, vmid on vset, band 4, the reset trim code 3 and N = 14 (M = 3, A = 2). The reference runs at 50 MHz on vdd.

The deck stops 900 ns after pd falls, at 20 steps a cycle of 1.5 GHz. The bench takes the clk_out rising edges after pd falls, the settled period as the mean of the last 20, and the ring's start as the first edge from which every period to the end lies within 2% of the settled one. It fails when fewer than 40 periods follow pd falling, when fewer than 20 settled periods end the run, when the edges are out of order, or when the settled ring runs above 1.5 GHz. At the end of each deck it reads the bias nodes of pll_bias and the mirror outputs and holds them to the live ranges of every other bench's operating-point check (bias and calibration notes, section 8), so a dead or latched bias fails the bench. ring_start_ns is the later start of the two decks, and the row holds it to 1000 ns. pll_sequencer waits 64 reference cycles (1.28 us) in power_up before its first count, so a ring that runs within 1000 ns of pd falling is counted from its first window. The library tests give the start a clock with a known start, edges before pd falls, periods just inside and outside 2%, a clock that never settles, too few and unordered edges, and the worst order in both orders.

## 2 Runs

The bench was run at tt by `python3 benches/powerup.py --corner tt` on the commit after 644ffde (pll_vco from its schematic, every cell schematic), and at ss and ff by `signoff sim signoff/pll.toml powerup --corner ss,ff -j 2` on the same commit (pll_vco extracted from its layout, the other cells schematic). The machine ran four to six other simulators beside them.

| Corner | vaux_first start (ns) | vdd_first start (ns) | settled ring (MHz) | CPU minutes |
|---|---:|---:|---:|---:|
| tt, 27 C (pll_vco schematic) | 536.1 | 534.8 | 783.7 | 21.5 |
| ss, 105 C | 726.9 | 728.7 | 560.3 | 25.4 |
| ff, -40 C | 381.5 | 381.5 | 1046.7 | 36.8 |

The row is met at every corner, by 271 ns at ss. The bias came up live in every deck, with the same node voltages in both orders to 0.1 mV (at ss vdd - vbp 0.647 V, vbn 0.512 V, ns 0.157 V). The order of the rails changes the start by under 2 ns: with pd held high until both rails are up, nothing starts before pd falls.

At tt, with vaux first, vring stayed under 0.11 V until about 200 ns, 100 ns after pd fell, while pll_bias and pll_ea's bias started, and then rose at about 1.5 mV/ns (0.67 V at 250 ns, 0.81 V at 350 ns, 0.88 V at 400 ns) towards its level of about 1.0 V. The ring's start is therefore set by pll_ea's gate coming down from vaux, not by the bias. vset followed vdd up to 0.593 V at 100 ns, rose to 0.70 V at 200 ns as the bias started, and came back to the vmid tap (0.599 V) by 400 ns.

## 3 Operating point of the whole-PLL decks

The whole-PLL deck's operating point failed at tt because the TSPC prescaler's outputs are held by leakage alone while clk_loc is low (bias and calibration notes, section 9). The hand-off deck (benches/handoff.py) now gives the dividers a state they can hold, for the operating point only: the prescaler's state 000 (o1 and o3 high, o2 low), the count c = 1 that rst loads, and clk_loc low, as the loop bench already held the count. With it the hand-off decks below solved their operating point without node shunts:

| Deck | Operating point |
|---|---|
| hand-off probe, tt, N = 16, band 5, code 3 (`--probe 420`) | dynamic gmin |
| hand-off, tt, N = 13 (band 2, code 3), whole run | dynamic gmin |
| hand-off probe, ff, N = 16, band 4, code 3 (`--probe 420`) | dynamic gmin |

The ff probe used band 4 and code 3, chosen without a characterisation, and its ring ran near 1.07 GHz, far from N fref, so it shows the operating point only. At slow_cold (ss, -40 C, 1.14 V) the deck still needs the node shunts: the idle pump's dump path makes gmin stepping fail there (bias and calibration notes, section 9.3), and the whole deck was not tried without them.

## 4 Node shunts that remain

The decks that still carry `.options rshunt=1e12` are listed below with the reason that each gives.

| Deck | Reason |
|---|---|
| characterisation decks (characterise.write_deck, every deck that the characterisation writes) | without it the taps deck at ss, -40 C, 1.14 V printed a singular matrix, and the chain decks, which hold pll_presc and pll_div8 on clk_loc, stopped at the last gmin step even with the bias cores held. The taps and pump decks are DC sweeps, which can't hold the cores by .ic. |
| ea_slew block deck (outside CI) | without it the operating point at ss, -40 C, 1.14 V failed every gmin and source step. The deck holds the idle pump and is run without block.py, so it can't take the bias cores of its corner. |
| opcheck survey (outside CI) | the survey tries each point with the characterisation's shunt, then with gmin stepping first |
| hand-off deck, `--shunt CASE` only | slow_cold (and any case named) |

The slow_cold failures come from the two cores of pll_bias, each of which jumps from a half-started state to its live one under ngspice's gmin steps (near 0.9 and 0.5 uS a node), and from the dividers' TSPC nodes, which are held by leakage alone on a stopped clock (bias and calibration notes, section 10). The supply bench's rippled deck and the vring_max deck no longer carry a shunt. Both hold the gates of the bias cores by .ic for the operating point, with the voltages of pll_bias alone at the same corner, and the supply deck also holds pll_div8's stage outputs high. The power-up deck needs none, since it solves no operating point.
