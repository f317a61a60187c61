# Bias and calibration (pll_bias, pll_cal)

## 1 Design

pll_bias holds two beta multipliers on sg13_lv devices. In each, a unit NMOS diode (4/4 um) and four paralleled unit devices with a source resistor set about 10 uA, and a 1:1 PMOS pair (16/4 um) closes the loop. The first core has a 12 kohm rppd source resistor and feeds ib_ea. The pump core feeds ib_cp and ib_cal, and its source resistor is 6.4 kohm of rppd in series with 5.9 kohm of rsil. Each output is a copy of its core's unit diode that sinks from its port. The pump's dump buffer has no output of its own, because pll_cp mirrors the buffer's tail from its own ib diode and the tail must follow the pump current that it absorbs. The ib_ea copy sits under an sg13_hv_nmos cascode whose gate is on vdd, so the lv sink sees the diode voltage (0.45 V) while ib_ea itself rises to about 1.5 V. The vaux port is not used inside the cell.

The two cores differ only in their temperature behaviour. A beta multiplier on rppd alone rises 1.78 times from -40 to 105 C at tt, because the mobility falls and rppd is nearly flat (+170 ppm/K). rsil rises by +3100 ppm/K, so with half of the resistance in rsil the pump core rises 1.33 times. The loop gain is the pump current times Kvco at the lock point, and Kvco there falls to about 0.74 over the same range (temperature-hold notes, section 6), so the product now stays within a few percent. ib_cal must come from the same core as ib_cp, because the trim counts Kvco x Iunit x R at the trim taps and the code would otherwise correct a current that the pump does not carry. ib_ea stays on the first core, because Voff of the regulator's replica and the regulator's compensation were set on its current and temperature curve. The pump core was sized to give ib_cp within 1% of the first core's at 27 C at tt, so the trim constant and the loop values keep their centre.

Start-up is a weak PMOS pull-up (0.15/10 um) on a start node, released by an NMOS on vbn once the core conducts, and an injector from vbp into vbn. The pump core has its own copy of the start-up and of the power-down devices. With pd high both start nodes, both vbn nodes and every mirror gate are pulled to vss and both vbp nodes to vdd, so the cores and all outputs carry no current.

pll_cal holds the calibration sources for vset. A ladder of 24 rppd units (5 kohm each, 10 uA) gives vacc_lo, vmid and vacc_hi at 9, 12 and 15 units. The clamp reference vclamp splits unit 16 into two halves and sits at 15.5 units (0.646 of vdd). Each half is 4.6 um long rather than 4.75 um, because it carries two contacts of its own. The trim taps come from a 12 kohm rppd string on each side of vmid, fed at the top by a 5 uA PMOS copy of ib and drained at the bottom by a 5 uA NMOS copy. Their difference is therefore 2 x 5 uA x 12 kohm and follows Iunit x R over process and temperature. The string is the rppd type of the loop filter's resistor, 1 um wide.

A decoder from s2 s1 s0 drives six CMOS transmission gates onto vset. The closed-loop gate (6/12 um) sits in the VCO control path, so it is sized for about 0.74 kohm at 0.6 V (3.5 nV/rtHz). The tap gates are minimum size.

A symmetric OTA compares vset with the clamp reference and drives a shunt of two stacked short NMOS devices on vset. Its output rests at vss, so the shunt is off below the reference. The precharge buffer is a five-transistor OTA in unity gain with a 50 uA tail. It senses vctrl directly, so the output switch (a 0.5 um long transmission gate) lies inside the loop. With pre low the tail and mirror are switched off, the switch opens, and the idle output is held at vmid to keep the voltage across the open switch small.

## 2 Ports and codes

The select codes are listed in the following table.

| s2 s1 s0 | vset source |
|---|---|
| 000 | vctrl (closed loop) |
| 001 | vacc_lo, 0.375 vdd |
| 010, 110, 111 | vmid, 0.5 vdd |
| 011 | vacc_hi, 0.625 vdd |
| 100 | vtrim_lo, vmid - 5 uA x 12 kohm |
| 101 | vtrim_hi, vmid + 5 uA x 12 kohm |

The bias outputs and the loads that their benches present are given below.

| Port | Sink device | Consumer's input diode, also the bench load |
|---|---|---|
| ib_cp | sg13_lv_nmos 4/4 um on the pump core | pll_cp, lv PMOS 16/2 um in 16 fingers to vdd |
| ib_cal | sg13_lv_nmos 4/4 um on the pump core | pll_cal, two lv PMOS 8/4 um to vdd, about 0.61 V at tt |
| ib_ea | sg13_lv_nmos 4/4 um on the first core, under sg13_hv_nmos 10/0.45 um | pll_ea, hv PMOS 8/1 um to vaux |

Every bench, block bench and characterisation deck takes its bias currents from pll_bias. An output whose consumer is not in a deck is loaded with that consumer's input diode from the table.

## 3 Results

All figures below come from the schematic. The bias figures were printed by `/usr/bin/python3 benches/run_deck benches/blocks/bias.sp --corner tt` on commit 8d5d621, with `--temp -40` and `--temp 105` added for the other columns. The bench loads each output with its consumer's input diode (section 2).

| Figure | tt, -40 C | tt, 27 C | tt, 105 C |
|---|---|---|---|
| ib_cp (uA) | 9.16 | 10.47 | 12.21 |
| ib_cal (uA) | 9.03 | 10.33 | 12.04 |
| ib_ea (uA) | 7.48 | 9.97 | 13.65 |
| spread over vdd 1.14 to 1.26 V, ib_cp (%) | 5.9 | 5.1 | 4.5 |
| leakage per output with pd high (nA) | 0.03 | 1.0 | 18 |
| power of both cores from vdd (uW) | 40.3 | 49.3 | 62.4 |
| power with the three output currents (uW) | 81 | 99 | 126 |
| start-up after pd falls, to 95 % (us) | 0.03 | 0.20 | 0.34 |
| start-up with a 1 us vdd ramp, to 95 % (us) | 1.02 | 1.05 | 1.13 |
| vdd at which a 20 us ramp reaches 95 % (V) | 1.10 | 1.09 | 1.08 |

The start-up rows are read on ib_cp, so they time the pump core. The output currents of both versions at every corner and temperature end are listed below, the first-core version from the same command on commit 687b314. ib_ea moved by less than 0.01% in every case.

| Corner | Temp (C) | ib_cp, one core (uA) | ib_cp, pump core (uA) | ib_cal, one core (uA) | ib_cal, pump core (uA) |
|---|---|---|---|---|---|
| tt | -40 | 7.93 | 9.16 | 7.82 | 9.03 |
| tt | 27 | 10.40 | 10.47 | 10.26 | 10.33 |
| tt | 105 | 14.08 | 12.21 | 13.88 | 12.04 |
| ss | -40 | 6.51 | 7.37 | 6.42 | 7.26 |
| ss | 27 | 8.62 | 8.47 | 8.50 | 8.35 |
| ss | 105 | 11.74 | 9.92 | 11.56 | 9.78 |
| ff | -40 | 9.67 | 11.47 | 9.55 | 11.32 |
| ff | 27 | 12.62 | 13.09 | 12.45 | 12.91 |
| ff | 105 | 17.00 | 15.24 | 16.77 | 15.04 |

The rise from -40 to 105 C is 1.33 times at tt, 1.35 at ss and 1.33 at ff with the pump core, against 1.78, 1.80 and 1.76 before. At 27 C the pump core gives 0.6% more than the first core at tt, 1.8% less at ss and 3.7% more at ff, because rsil and rppd have different process corners. The trim takes this spread up with the rest. The first core alone gave 24.6 uW of core power and 74 uW with the output currents at tt, 27 C, so the pump core costs about 25 uW there. The ranges of the operating point check (section 8) still hold, because ib_cp and ib_cal lie between the first core's values at the two ends at every corner.

The cal figures were printed by `benches/run_deck benches/blocks/cal.sp` at each corner on commit 8d5d621, with ib_cal from the pump core. The bench loads vset with 10 fF of wire and a 10 fF stand-in for the error amplifier's gate, and holds vctrl through 100 ohm with C2 on the source side of the ammeter. The load on vctrl is the average current into it while 000 is selected and pre is low, so it includes every switch on vset and the idle clamp. Each corner runs at its own temperature (tt 27 C, ss 105 C, ff -40 C).

| Figure | tt | ss | ff |
|---|---|---|---|
| vacc_lo (V) | 0.448 | 0.427 | 0.469 |
| vmid (V) | 0.598 | 0.570 | 0.625 |
| vacc_hi (V) | 0.748 | 0.712 | 0.784 |
| vtrim_lo (V) | 0.537 | 0.506 | 0.564 |
| vtrim_hi (V) | 0.658 | 0.633 | 0.684 |
| trim difference (mV) | 120.9 | 126.6 | 119.4 |
| clamp reference vclamp (V) | 0.773 | 0.736 | 0.810 |
| vset with vctrl held at 1.0 V (V) | 0.787 | 0.753 | 0.822 |
| shunt current in that case (uA) | 497 | 464 | 525 |
| vset error with vctrl at 0.75 V (mV) | 0.0 | -0.09 | 0.0 |
| slowest settling to 1 mV after a select change (ns) | 21 | 27 | 24 |
| load on vctrl in closed loop with pre low, vctrl at 0.55 V (pA) | 63 | -294 | -30 |
| the same with vctrl at 0.75 V (pA) | 148 | 61800 | 109 |
| capacitance added to vctrl in closed loop, 1 MHz (fF) | 119 | 120 | 118 |
| power from vdd with pre low (uW) | 43 | 37 | 51 |

Every code gives the expected source at every corner, and codes 110 and 111 give vmid. The clamp reference follows vdd, so the clamp acts at 0.77 V at tt and at 0.74 V at ss. At ss a vctrl of 0.75 V lies 14 mV above the reference, so the shunt takes 62 nA there and holds vset 0.09 mV low. That row therefore shows the clamp acting and not the idle load. The table comes from runs made after the reference was moved to 15.5 units (section 5).

With ib_cal on the first core the same bench gave a trim difference of 120.2, 149.0 and 101.3 mV, because ss runs hot and ff cold. The pump core brings all three within 7% of each other. At tt the difference moved by 0.6% with the current, about a fortieth of a trim step. At ss and ff the load on vctrl at 0.55 V changed sign (289 and 32 pA before), and it stays under 0.3 nA. The shunt current at 0.75 V at ss fell from 103 to 62 nA, because the clamp amplifier's tail follows ib_cal.

The filter is precharged to vmid from power-up until acquisition, alongside the band search and trim, which is about 560 reference cycles (11.2 us). The precharge must therefore bring vctrl within 10 mV of vmid in less than that at every corner. The figures below were printed by `benches/run_deck benches/blocks/cal_precharge.sp` at each corner (`make bench-cal_precharge CORNER=ss` and the same for tt and ff). The bench loads pll_cal with the pll_lf cell (4.9 kohm, 304 pF C1, 2.3 pF C2) and starts one copy at 0 V and one at 1.0 V, with pll_bias already running. The final error is the larger of the two copies at 13.9 us.

| Figure | tt | ss | ff |
|---|---|---|---|
| settling within 10 mV of vmid from 0 V (us) | 6.89 | 9.44 | 5.38 |
| settling within 10 mV of vmid from 1.0 V (us) | 6.37 | 7.41 | 5.49 |
| final error against vmid (mV) | 2.1 | 4.0 | 4.5 |
| output resistance (kohm) | 2.47 | 2.98 | 2.04 |
| power from vdd with pre high (uW) | 102 | 101 | 104 |

The slowest case, ss from 0 V, settles 1.8 us inside the 11.2 us. The bias start-up after pd falls (0.37 us at ss, 105 C, section 3) adds to it and still leaves 1.4 us. The output resistance stays well under 8 kohm, so the buffer was left unchanged. Most of the time is the filter's own R C1 of 1.5 us, which the buffer cannot shorten because it drives vctrl through R. These runs were made with C1 at 304 pF. C1 is now 198 pF (the loop values notes, section 6), and the precharge curve that the model bench measures with it gives a lock time of 14.46 us at ss against 18.5 us before; the cal_precharge bench was not rerun.

## 4 Limitations

The first core's current rises with temperature, as a beta multiplier does (7.5 to 13.6 uA from -40 to 105 C at tt on ib_ea). The pump core rises 1.33 times, so the trim tap difference, which follows ib_cal, rises by the same factor. The rsil share was chosen on tt alone, and its ratio at ss and ff came out within 1.5% of it. No mismatch run was made on the pump core, and the mismatch of rsil against rppd within it adds to the spread of its current at 27 C, which the trim covers.

The bias current moves by about 5.5 % over the vdd range, mostly through the drain voltage of the K = 4 devices, which follows vdd. Doubling the core lengths only brought this from 6.7 % to 5.5 %. In a trial copy of the bias bench at tt, an lv cascode over the K = 4 devices brought the spread to 4.0 %, and further cascodes on the outputs to 2.2 %. The output cascodes raise the lowest usable port voltage by about 0.3 V, which leaves no margin at ss, where the bench's consumer diode sits at 0.32 V. The core cascode alone keeps only about 0.15 V across itself at ss and needs its own gate bias, so it was left out of this first cut as well.

The taps sit 0.2 % of vdd low at tt and 0.4 % at ff, because the trim sink is about 1.7 % stronger than its source and the difference flows out of vmid. The difference of the trim taps is not affected.

In closed loop pll_cal adds about 0.12 pF to vctrl (the sense input of the precharge buffer, the closed-loop switch and everything on vset, including the bench's 20 fF), in parallel with C2.

The clamp was checked only against a stiff vctrl source. In the loop the pump delivers at most 57 uA, so the shunt will hold vctrl itself close to the clamp level. With vctrl held at vdd the shunt sinks 1.1 to 2.4 mA and vset rises 29 to 89 mV above the reference (vring_max bench, oscillator notes, section 6).

The reference sits 0.021 vdd (24 mV at ss) above vacc_hi. At ss the shunt already takes 103 nA at 13 mV above the reference, and the idle load at vacc_hi itself was not measured. No mismatch run, crossing run or ramp slower than 20 us was made. The bias leakage with pd high reaches 18 nA per output at 105 C.

## 5 Design notes

The precharge buffer first did nothing with pre high. The PMOS that parks the mirror while pre is low had its gate on preb, so it shorted the mirror to vdd exactly while the buffer was meant to run. Its gate was moved to pre.

The first operating point of the precharge bench was singular, because the filter node has no DC path while pre is low. The bench then set rshunt to 1 Tohm. With the filter nodes given by .ic and the operating point started from gmin stepping (noopiter), the bench converges without the shunt, and at tt, ss and ff it gives the same settling times to 10 ns, the same final errors to 0.1 uV and the same output resistance to 0.2 % as with it (`benches/run_deck benches/blocks/cal_precharge.sp --corner C` on commit 34a0f6a with the shunt and on commit ac09ba8 without it). The shunt was removed.

The osc bench stopped on ngspice's 'singular matrix' warning at two crossings, ff transistors at 105 C and 1.14 V and ss transistors at 105 C, both with bcs passives. The warning named nodes of the tap ladder (for example n.xcal.xrl14.nr1#i2, an internal node of one rppd unit). The ladder was not the cause. pll_cal alone with the same header gives the warning, and with gmin and source stepping switched off its direct Newton iteration ends with every node at NaN. The select decoder alone (input inverters, buffers and one nand3, no resistor) does the same, while pll_cal with ideal drives on the switch gates, and the 1 Tohm node shunt that the cal bench then used, converges directly. The kit's PSP and r3_cmc models are compiled without Newton voltage limiting, so the first steps from the all-zero start through the decoder run to voltages at which the device models return NaN, and the factorisation then reports a pivot in the ladder. A 1 Tohm shunt on one of many unrelated nodes (lad1, vclamp or preb, for example) removed the warning, as expected of a numerical path and not of a floating node. The osc, vring_max and cal decks now set noopiter, so the operating point starts from gmin stepping, with source stepping behind it. This converged at both crossings and at every corner run since, and the osc figures at the crossings are listed below. A deck with a node held only by capacitors still prints the warning and fails, so a real singular circuit is still caught. The rshunt of the cal bench, which had been added against the same warning, was removed.

| Crossing | cover_low (MHz) | cover_high (MHz) | overlap (%) |
|---|---|---|---|
| ss, 105 C, 1.14 V, bcs passives | 298.1 | 1003.7 | 87.2 |
| ff, 105 C, 1.14 V, vaux 2.375 V, bcs passives | 357.3 | 1156.6 | 87.2 |

With vctrl held at vdd, the clamp reference at 16 units (2/3 vdd) let vring reach 1.3195 V at ss, -40 C, 1.26 V, against the 1.32 V of the row vring_max. The shunt needs vset 29 to 89 mV above its reference to sink what a stiff vctrl pushes through the closed-loop switch. The reference was moved to 15.5 units by splitting unit 16, which gave 1.301 V in the same case. These two figures were taken before the replica of pll_ea was lengthened to 3/1.5 um, and the row now reads at most 1.288 V (ff, 105 C, 1.26 V). The osc bench at ss (`signoff sim signoff/pll.toml osc --corner ss`) still reaches vacc_hi unclipped, with cover_high 904.8 MHz at 105 C, cover_low 355.0 MHz at -40 C and an overlap of 86.1%.

With pre low the buffer output floated behind the open switch. This made the leakage sweep in the cal bench singular and let 38 pA flow into vctrl. An NMOS now holds the idle output at vmid, and the leakage with vmid selected fell to 8 pA at tt.

vmid first came out 14 mV (1.2 % of vdd) low. The trim source and sink mirrors saw different drain voltages, and the 5 % excess of the sink flowed out of vmid through the 60 kohm ladder. Wider 4 um long PMOS units, a 0.13 V rppd drop in front of the NMOS diode and a ladder of half the resistance brought the error to 2.5 mV (0.2 % of vdd) at tt.

The precharge buffer had a 7.5 mV systematic offset at tt, because its PMOS load ran in weak inversion and the diode side sat 150 mV above the output. The load was resized to 24/2 um so that its diode voltage tracks vmid. The offset is now 1.7, 1.5 and 4.4 mV at tt, ss and ff.

The clamp shunt was first a single 8/0.13 um NMOS, and the closed-loop load on vctrl reached 1.3 nA at ss. A 16/0.5 um device made this worse (4 to 11 nA at tt), because longer lv channels have lower thresholds in this kit. Two 8/0.13 um devices in series replaced it, and the load fell to 58 to 131 pA at tt and 0.3 to 0.9 nA at ss.

The first version of the cal bench took 5.5 CPU minutes with a 0.2 ns step and 1 us per code. Codes now last 400 ns with a 1 ns step limit, which takes about 55 s.

## 6 Cal bench at ss and ff

The cal bench was run again after the clamp reference moved to 15.5 ladder units, once at each outer corner with `make bench-cal CORNER=ss` and `CORNER=ff` (run folders build/runs/cal-ss and cal-ff). All figures come from the schematic and are given in the following table.

| Figure | ss, 105 C | ff, -40 C |
|---|---|---|
| vacc_lo, vmid, vacc_hi (V) | 0.428, 0.571, 0.713 | 0.469, 0.625, 0.784 |
| vtrim_lo, vtrim_hi (V) | 0.497, 0.646 | 0.573, 0.674 |
| trim difference (mV) | 149.0 | 101.3 |
| clamp reference (V) | 0.737 | 0.810 |
| vset with vctrl held at 1.0 V (V) | 0.754 | 0.822 |
| shunt current in that case (uA) | 463 | 525 |
| load on vctrl with pre low, vctrl at 0.55 V (pA) | -289 | -32 |
| the same with vctrl at 0.75 V (pA) | 102,630 | 109 |
| slowest settling to 1 mV after a select change (ns) | 27.2 | 25.7 |
| capacitance added to vctrl in closed loop, 1 MHz (fF) | 120 | 118 |
| power from vdd with pre low (uW) | 42 | 45 |

Every select code gives its source at both corners. Note that the clamp reference at ss now lies below 0.75 V, so the bench's 0.75 V point is inside the clamp there, and the shunt draws 103 nA from vctrl. The same point was 0.9 nA with the old reference. vacc_hi (0.713 V) stays 24 mV below the reference. A negative load means that current flows out of pll_cal into vctrl.

## 7 Real bias in every bench

The osc, regulator, osc_sweep, pump_iv, deadzone and pfd_jitter benches first fed their blocks from ideal 10 uA sinks, and the ea_off bench from a zero source, while pll_bias gives 7.9 to 14.1 uA from -40 to 105 C at tt. The amplifier's Voff is the gate-source voltage of its replica at that current, so vring at a given vset, and with it the ring's range and the regulator's loop, followed the ideal sink and not the circuit at the temperature ends. Every bench now holds pll_bias with the input diodes of section 2 on the outputs whose consumers it does not hold, and the osc and ea_off benches list pll_bias in their cells. The pump_iv and pfd_jitter benches give each pump copy a pll_bias of its own, as pll_top does.

The osc bench was run with `signoff sim signoff/pll.toml osc --corner C -j 1` at tt, ss and ff, on commit 34a0f6a with the ideal sinks and on commit a3292a3 with pll_bias, with the extracted pll_vco and the other cells from their schematics. Each cell of the following table gives the figure before and after.

| Corner, temperature | range_low (MHz) | range_high (MHz) | band_overlap (%) | kvco (GHz/V) |
|---|---|---|---|---|
| tt, -40 C | 417.1 to 388.0 | 1522.6 to 1470.4 | 88.15 to 88.86 | 2.513 to 2.513 |
| tt, 105 C | 356.2 to 394.4 | 1169.7 to 1235.2 | 85.57 to 84.22 | 1.723 to 1.717 |
| ss, -40 C | 329.3 to 287.3 | 1264.2 to 1184.2 | 87.81 to 89.12 | 2.238 to 2.232 |
| ss, 105 C | 280.5 to 293.0 | 972.2 to 995.2 | 85.32 to 84.76 | 1.550 to 1.550 |
| ff, -40 C | 539.8 to 530.1 | 1843.5 to 1827.3 | 88.41 to 88.59 | 2.809 to 2.811 |
| ff, 105 C | 458.5 to 532.1 | 1409.6 to 1526.7 | 85.80 to 83.76 | 1.908 to 1.884 |

The bias current falls in the cold and rises in the heat, so Voff does the same, and the ring's frequency at a tap now moves less with temperature than it did on the ideal sink. At ss, -40 C the band 4 taps gave vring of 0.8431 and 1.1304 V against 0.8794 and 1.1670 V before (396 and 873 MHz against 453 and 935 MHz). range_low now has its least margin at ff, 105 C, with 532.1 MHz against the row's 600 MHz, and range_high at ss, 105 C with 995.2 MHz against 800 MHz. Every row of the osc bench is still met at every corner, and Kvco moved by less than 1.3 %.

The regulator on the real bias is described in the oscillator notes (section 12), the pump benches in the PFD and pump notes (section 10), and the model and loop benches, with the deck aids that were removed, in the loop bring-up notes (section 9). At ss, -40 C the phase margin of the regulator rose from 61.4 to 76.0 degrees and its crossover fell from 113.6 to 47.8 MHz. The pump's sigma rose by 5.6 %, because the bias noise now reaches the pump. No row of the benches that were run misses with the real bias.

The osc bench was run at tt, ss and ff, the regulator bench at tt, ss, ff and ss at -40 C, the pump_iv, pfd_jitter, deadzone, bias, ea_off and vring_max benches at tt, the cal_precharge bench at every corner, the model bench at ff and the loop bench at tt. The osc_sweep, cal, supply, power, hold and pump benches, the loop bench at ss and ff and the loop13 bench were not run on the real bias in this revision.

## 8 Operating point check

A bench must not measure on a dead bias. When the operating point fails through gmin and source stepping, ngspice falls back to a transient operating point, which can end in a false state and still exit with code 0. The benches therefore read the bias and the control voltage at the start of their analysis and stop before they measure unless both are in range. benches/lib/opcheck.py gives the deck lines and the check.

A Probe names the nodes for one kind of deck. Probe() takes the blocks at top level with pll_bias as xbias (as characterise.bias_lines writes it), Probe(top="xdut") takes a deck of pll_top, and keyword arguments rename nodes that a deck names differently (ib_ea="ib" in the ea_off deck). probe.lines(ANALYSIS) is placed right after the deck's tran, dc or op command, with ANALYSIS naming that command, and prints the first point of every node as op_NAME_v. probe.check(found, preset, state) then fails with the node, its value and its range. A deck with a save line must add probe.saves() to it, and a deck with several analyses gives each its own tag.

The check compares each node with its rail, so one range holds at both supply ends. The internal nodes of pll_bias give the core's own current, and the consumers' input diodes (the port nodes ib_cp, ib_cal and ib_ea) give each output current as a gate voltage. The ranges are given in the following table.

| Figure | Live bias (V) | Bias held down by pd, at most (V) |
|---|---|---|
| vdd - vbp, core PMOS diode | 0.43 to 0.78 | 0.05 |
| vbn, NMOS unit diode | 0.30 to 0.64 | 0.05 |
| ns, drop on the 12 kohm rs | 0.06 to 0.24 | 0.01 |
| vdd - ib_cp, pll_cp input diode | 0.37 to 0.64 | 0.25 |
| vdd - ib_cal, pll_cal input diode | 0.44 to 0.77 | 0.25 |
| vaux - ib_ea, pll_ea input diode | 0.77 to 1.09 | 0.55 |

The control voltage that the deck presets (vctrl, or vset where the deck drives vset) must lie within 10 mV of its preset. The false state that a whole-PLL deck has returned (vbp = 0 V, vctrl = 0.244 V) fails on vdd - vbp and on vctrl.

### 8.1 Survey of the true operating points

The ranges come from `python3 benches/lib/opcheck.py` on commit b1093e2, and from `python3 benches/lib/opcheck.py --corners ss ff --kinds blocks --swap-rc` on commit 6b02b44 for the ss and ff transistors with the passives of the other end. Each point is a short transient (10 ps) whose first point is the operating point, at tt, ss and ff, -40, 27 and 105 C, with vdd and vaux both at 1.14 and 2.375 V and both at 1.26 and 2.625 V. Each point has two decks, one with the blocks at top level (pll_bias, pll_cp idle at code 3, pll_lf, pll_cal with vctrl selected and pre low, pll_ea, pll_vco in band 5 and pll_outbuf) and one of pll_top with the pins of the loop bench, both with vctrl preset to vdd/2 by .ic. Each deck was run with pd low and with pd high. Every cell is schematic, pll_vco included, which does not bear on the bias. The decks carry the 1 Tohm node shunt of the characterisation, and the survey took 3.7 CPU minutes. Every deck found its operating point by gmin stepping, except the live blocks decks of ss with bcs passives at -40 C and the pll_top deck with pd high at tt, 105 C, 1.14 V, which needed source stepping, and the two decks described below. The two decks gave the same figures to 0.1 mV wherever both found the true state. The spread of each live figure over temperature and supply is given in the following table.

| Figure (V) | tt | ss | ff | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| vdd - vbp | 0.560 to 0.627 | 0.592 to 0.653 | 0.527 to 0.603 | 0.622 to 0.709 | 0.498 to 0.549 |
| vbn | 0.414 to 0.504 | 0.439 to 0.518 | 0.392 to 0.496 | 0.465 to 0.576 | 0.367 to 0.440 |
| ns | 0.087 to 0.172 | 0.082 to 0.162 | 0.092 to 0.182 | 0.091 to 0.182 | 0.084 to 0.163 |
| vdd - ib_cp | 0.493 to 0.508 | 0.531 to 0.542 | 0.453 to 0.474 | 0.550 to 0.579 | 0.433 to 0.440 |
| vdd - ib_cal | 0.561 to 0.626 | 0.592 to 0.651 | 0.530 to 0.603 | 0.620 to 0.704 | 0.502 to 0.552 |
| vaux - ib_ea | 0.916 to 0.930 | 0.946 to 0.963 | 0.881 to 0.907 | 0.989 to 1.020 | 0.838 to 0.855 |

Every live range leaves at least 60 mV beyond the survey's extremes. ns is a current through rs, and its range leaves 27 % below the coldest point and 32 % above the hottest. The true current rises by more than 2:1 from -40 to 105 C, so a halved or doubled current is caught by ns only near the ends of the temperature range, while vbn catches it at every point. With pd high, vdd - vbp and vbn stayed below 1 mV and ns below 2.3 mV, and the consumer diodes rose to at most 0.158 V (ib_cp), 0.174 V (ib_cal) and 0.451 V (ib_ea) on leakage. Each down limit sits between these and the live range.

The pll_top deck with pd high at ff, -40 C found no operating point at either supply end. Gmin and source stepping failed, the transient operating point "finished successfully", and the run exited with code 0. vctrl then stood at 0.242 V instead of its .ic of 0.57 and 0.63 V, close to the 0.244 V of the false state above. The check rejects this run (tests/cases/opcheck_transient_op.txt). The same deck with pd low converged by gmin stepping at both supply ends.

An .ic holds a node only for the operating point of a transient. The blocks deck of tt, 27 C, 1.14 V with its tran replaced by a dc sweep (a scratch copy, not committed) found the true bias, but vctrl floated to 0.2165 V against the .ic of 0.57 V, and the check rejected it. A deck that reads its operating point from an op or a dc analysis must therefore preset vctrl from a source.

The survey is now its own script, benches/opsurvey.py. Its pll_top deck follows the whole-PLL decks (power-up notes, section 3): rst holds the dividers, both cores are held with pd low and pll_div8 in every state, the point starts from gmin stepping, and neither the .ic of clk_loc nor the node shunt is left. Its blocks deck keeps the shunt. `python3 benches/opsurvey.py --kinds top` on commit 611265c (every cell schematic, 1.56 CPU minutes) solved all 36 pll_top points of tt, ss and ff by dynamic gmin stepping, the pd-high points at ff, -40 C among them, and every figure lay inside the ranges of section 8: live vdd - vbp 0.527 to 0.653 V, vbn 0.392 to 0.518 V, ns 0.082 to 0.182 V, and with pd high vdd - ib_cp at most 0.143 V.

### 8.2 Benches with the check

block.py adds the lines to the ea_off and vring_max decks after their first analysis and checks the figures before it prints any. The ea_off deck holds pll_bias down by pd and drives vset to vdd/2 through 5 kohm, so its op is checked against the down limits with vset at vdd/2. The vring_max deck is checked against the live ranges with vctrl at vdd. The other block decks that crossings.py runs through block.py are not checked. The runs are listed in the following table (commit 7ffd56c, pll_vco extracted and every other cell schematic). The tt runs of ea_off and vring_max gave the same figures again on commit 7df5223.

| Command | Points | Operating point | Row figure |
|---|---|---|---|
| `signoff sim signoff/pll.toml ea_off --corner tt` | tt | passed, vset 0.600 V, vbn 0.2 uV | vring_ib0_v 0.11 mV, vring_ramp_max_v 35.7 mV |
| `signoff sim signoff/pll.toml vring_max --corner tt -j 2` | tt, -40 and 105 C, 1.14 and 1.26 V | passed at every point | 1.1715 to 1.2759 V, worst at 105 C, 1.26 V |
| `signoff sim signoff/pll.toml vring_max --corner ss -j 2` | ss, -40 and 105 C, 1.14 and 1.26 V | passed at every point | 1.195 to 1.2825 V, worst at 105 C, 1.26 V |

Two planted faults were run once with `python3 benches/block.py NAME --corner tt` and were not committed. With vctrl held at 0.9 vdd, the vring_max deck printed vring_max_v = 1.191 V, inside the row, and the bench failed with "vctrl = 1.0800 V, -120.0 mV from its preset 1.2000 V". With pd tied low, the ea_off deck failed on all six bias figures.

The survey moved vaux with vdd, while signoff's vdd points keep vaux at the corner's value. The vring_max runs above cover that mix at tt and ss.

### 8.3 Decks of the other benches

Every other sign-off bench that simulates pll_bias (osc, loop, loop13, power, supply, pump, model and hold) checks each such deck before it reads a figure from it. The decks of the characterisation library (benches/lib/characterise.py, noise.py and regnoise.py) are checked inside the library, so the model and hold benches, and the taps, scan, curve and pump decks that the other benches take from it, need no check of their own. The decks and their checks are given in the following table. All are checked against the live ranges except regnoise_start.sp.

| Deck | Benches | Probe | Lines after | Control node and preset |
|---|---|---|---|---|
| taps.sp | every bench but osc | blocks | dc, first point (no push) | none |
| scan.sp | loop, loop13, power, supply, pump, model, hold | blocks | tran | vset at vmid |
| ring_bB.sp, kvco_bB.sp | loop, loop13, power, supply, pump, model, hold | blocks | tran | vset at the first level of the deck |
| pump.sp | loop, loop13, supply, model, hold | blocks | each of the 16 dc sweeps (tag cK_up, cK_dn) | vctrl at 0.30 V |
| gain_delay.sp, gain.sp, gain_wide.sp | loop, loop13, model, hold | blocks | each code's tran (tag cK) | vctrl at gain_vctrl |
| precharge.sp | loop, loop13, model, hold | blocks | tran | vctrl at 0 V |
| regulator.sp | loop, loop13, model, hold | blocks | tran | vset at vmid - 10 mV |
| pfd_jitter.sp | model | both pll_bias copies (tag noise for xbiasn) | op | vctrl and vctrln at 0.6 V |
| noise_pump.sp | model | blocks | an op placed before the .noise | vctrl at the lock point |
| regnoise_load.sp | model | blocks | tran | vset at the lock point |
| regnoise.sp | model | blocks | op | vset at the lock point |
| regnoise_start.sp | regnoise.py --start-up, outside sign-off | blocks, held down | tran | vset |
| open.sp, open2.sp, closed.sp, power.sp | loop, loop13, power | pll_top | tran | xdut.vctrl at the preset of the run |
| chain_op.sp | supply | blocks | op | vctrl at vdd/2 |
| supply.sp | supply | blocks | tran | vctrl at vlock |
| delay.sp, ripple_cK_N.sp | pump | blocks | tran | vctrl at vlock |
| osc_bB_TAP.sp | osc | blocks | tran | vctrl at vdd/2 |

The taps deck is read at the first point of its sweep, before any push, where vctrl is held only by pll_cal, so it has no control preset. The ring chain decks drive vctrl from a source and are checked on vset, which shows that pll_cal passes it. Every deck that reads its operating point from an op or a dc drives its control node from a source (section 8.1). The pfd_jitter deck takes its lines from opcheck.with_lines when the model bench writes it, so benches/blocks/pfd_jitter.sp is unchanged. filter.sp, div_jitter.sp and the ring noise decks hold no pll_bias and are not checked. The loop bench leaves the probe out where pll_bias is given as its behavioural stand-in (--behavioural, outside sign-off), because that cell has none of the internal nodes.

The pump bench now calls the characterisation's scan itself, with gmin stepped down to 1e-15 as before, in place of the wrapper in the supply bench, which was removed. The taps deck, which the wrapper and the bench had each run, is run once.

### 8.4 False operating point of the gain decks

The first hold run at tt with the check stopped on the cold end's wide gain deck: "gain_wide.sp (c0): operating point rejected: vctrl = 0.7527 V, 156.4 mV from its preset 0.5962 V". For codes 0 and 4 the operating point at -40 C had failed gmin and source stepping, and ngspice's transient operating point had ended with vctrl at 0.7527 and 1.1846 V against the .ic of 0.5962 V, with the bias live. The same deck without the probe lines (a scratch copy of the run folder) printed qu = 1.2 V and up = 1.2 V at its first point. With hold low and no clock edge yet, the PFD has a stable state with up latched on, and the pump drove the filter into it. Main has the same decks, so its cold-end records at tt carried these runs. The pump_wide slope of code 4 read 12.92 uA against 20.70 uA, and its break 0 against 69.5 ps.

The held deck gain.sp had the same fallback for codes 1, 5 and 6 at -40 C, where vctrl is held by a source and the check passes. At 27 C (the loop bench's folder) every operating point converged by gmin stepping, but the first one of the wide deck, run alone, showed dn latched on (qd = 1.2 V).

The gain decks now set both flip-flops reset by .ic (v(xpfd.qu) = v(xpfd.qd) = 0), which holds only for the operating point. Both cold decks then converged by gmin stepping for every code, with vctrl at its preset. The records of the codes that had converged before moved by little, as listed below for the same folder at -40 C and for the loop bench's folder at 27 C (each deck run again in a scratch copy of its run folder).

| Record | tt, -40 C, before | tt, -40 C, after | tt, 27 C, before | tt, 27 C, after |
|---|---|---|---|---|
| pump_gain, code 0 (uA) | 10.1103 | 10.1104 | 13.5389 | 13.5550 |
| pump_gain, code 7 (uA) | 43.8820 | 43.8820 | 59.1158 | 59.1307 |
| pump_wide, code 0 (uA, ps) | 8.5322, 37.2 | 8.4885, 96.5 | 11.8980, 87.3 | 11.8943, 86.7 |
| pump_wide, code 4 (uA, ps) | 12.9233, 0.0 | 20.7003, 69.5 | 28.6426, 89.0 | 28.6425, 88.1 |
| pfd offset_s (ps) | 22.083 | 22.103 | 19.384 | 19.515 |
| pfd reset_s (ps) | 261.07 | 261.07 | 273.84 | 273.84 |

The benches that read the gain decks (loop, loop13, model, hold and the pump bench's delay deck) were therefore run again after the change (section 8.5).

### 8.5 Runs at tt

The benches that read the gain decks were run again on commit 2f22eb5, which holds both changes to the wide deck: vctrl held through 1 Mohm from a source in place of an .ic on vctrl (section 8.7) and the PFD reset by .ic. Each was one bench at one corner, with pll_vco extracted and every other cell schematic, beside one other run of the same kind.

| Command | Operating points | Figures |
|---|---|---|
| `signoff sim signoff/pll.toml hold --corner tt -j 4` | every deck passed its check at both ends | hold_margin 90.4 mV, hold_bandwidth_low 1.485 MHz, hold_bandwidth_high 2.788 MHz (both stretch rows, missed as before) |
| `signoff sim signoff/pll.toml model --corner ff -j 4` | every deck passed, vctrl 0.57279 V in every code of the held and wide decks against gain_vctrl 0.5728 V | bandwidth_low 1.775 MHz, bandwidth_high 2.084 MHz, phase_margin 68.40 deg, jitter 6.30 ps (estimate), lock_time 14.7 us, monitor_error 0, monitor_missed 0 |

The hold figures equal those of the run before the change to the .ic at the figures' resolution. The whole CI run of commit affed3f, which had the 1 Mohm hold but not the PFD reset, stopped the hold bench at tt on "gain_wide.sp (c0): operating point rejected: vctrl = 0.0025 V, -593.7 mV from its preset 0.5962 V": with the ammeter path in place, the PFD had come up with dn latched on, and the pump had pulled the filter to ground through the 1 Mohm hold. The PFD reset by .ic removes both latched states.

### 8.6 Planted false operating point

No fault was planted for this check in the product: the check is exercised by the bench library tests, which give opcheck a false operating point written from a real run (tests/cases/opcheck_transient_op.txt, vbp at 0 V and vctrl at 0.242 V) and a live one, and by the gain-deck tests, which give each code's deck a vctrl off its preset. The false states that the check has caught in real runs are listed below. Each made the bench fail with the node, its value and its range, and none reached a row.

| Run | Deck | State caught | Cause, fix |
|---|---|---|---|
| pll_top deck of the survey, pd high, ff, -40 C | pll_top | vctrl 0.242 V against 0.57 and 0.63 V | transient fallback of ngspice; the decks that read an op preset vctrl from a source (section 8.1) |
| hold at tt, first run with the check | gain_wide.sp, codes 0 and 4, -40 C | vctrl 0.7527 and 1.1846 V against 0.5962 V | PFD latched with up on; both flip-flops reset by .ic (section 8.4) |
| model and loop at ff, whole CI of 51baf5c | gain_wide.sp, ff, -40 C | vctrl 0.234 V against 0.573 V | .ic on vctrl alone failed every gmin and source step; vctrl held through 1 Mohm (section 8.7) |
| hold at tt, whole CI of affed3f | gain_wide.sp, code 0 | vctrl 0.0025 V against 0.5962 V | PFD latched with dn on; both flip-flops reset by .ic (section 8.5) |

The records that the wide decks gave at ff, -40 C before the 1 Mohm hold were therefore measured at a vctrl of 0.234 V, and the figures that earlier runs built on them are not quoted anywhere as current.

### 8.7 Wide deck held through 1 Mohm

The wide gain deck drives pll_lf through an ammeter, so vctrl can't come from a source. It was first set by an .ic, which holds a node only for a transient's operating point. At ff, -40 C that operating point failed every gmin and source step, and the transient fallback left vctrl at 0.234 V. vctrl is now held at gain_vctrl by a source through 1 Mohm, whose time constant with C1 (304 pF) is about 0.3 ms, against a deck of about 0.2 us. By an estimate from the deck's size rather than a run, vctrl moves by under 1 mV in the deck, so the hold carries under 1 nA, about 20 aC in one 20 ns window against 8 to 40 fC of pump charge over the wide errors, or under 0.3%. At ff the operating point then converged by gmin stepping with vctrl at 0.57276 V.

## 9 Whole-PLL operating point and the tap ladder

The operating point of the whole-PLL hand-off deck at tt (band 5, code 3, vtrim_hi selected, hold, pre and rst high) fails dynamic gmin, true gmin and source stepping, and ngspice's singular-matrix warnings name nodes of pll_cal's tap ladder (design review, rows L6 and H3). The cause is not in pll_cal. The ladder nodes are only where the factorisation stops. In a direct Newton start the select decoder runs to NaN (section 5), and in the failed stepping the iterate drives the ladder's terminals past the rppd model's vmax of 9.9e9 V (the r3_cmc warnings of the same runs), where the resistor's current is deep in velocity saturation and its conductance tends to zero. The iteration diverges because the dynamic nodes of the TSPC prescaler have no DC path in the operating point. There the ring sits at its metastable point and pll_outbuf holds clk_loc low (75 nV). Each output node of the prescaler's flip-flops (o1, o2 and o3) then lies between an off PMOS pull-up and an NMOS foot that is off, so its voltage is set by leakage alone. With pll_presc alone and its clock held from a source, o1, o2 and o3 sit at 1.107, 0.981 and 1.040 V with the clock at 0 V, at 0.142, 0.214 and 0.156 V with the clock at 0.1 V, and below 5 mV from 0.2 to 0.5 V. A tenth of a volt on clk_loc near its low rail therefore swings these nodes, and everything they clock (pout, the counters, div and the PFD), from rail to rail, which is taken to be why every stepping method fails. The rppd model plays no part. With sw_et = 0 its thermal node is tied to ambient by 1e6 W/K, and with dfinf at 1e-4 and a depletion potential of 1000 V its body effect is negligible at these voltages.

### 9.1 Decks and results

Every deck was an op-only scratch copy, not committed, made on commit 53455b3 at tt with pll_vco from `signoff extract signoff/pll_vco.toml pll_vco` and every other cell schematic. The hand-off deck is the one that `python3 benches/handoff.py --cases tt --probe 400 --band 5 --code 3 --extracted build/extracted/pll_vco.spice` writes (handoff_deck() with the same case, band and code), with its control block replaced by `op`. The block decks instantiate the blocks of pll_top with the pins at their hand-off levels from sources through 1 kohm. A missing neighbour is replaced by a source (up and dn low, div low, mc low) or, on an unused bias output, by the input diode of its consumer, and vset carries 10 fF of gate where pll_ea is absent. The copies shorten ngspice's transient fallback to 2 ns (`optran 1 1 1 1n 2n 0`), so a failure of the three stepping methods shows in seconds. A failure below means that dynamic gmin, true gmin and source stepping all failed. The results of the block decks are given in the following table.

| Blocks | Result |
|---|---|
| pll_bias, pll_cal | direct Newton fails, dynamic gmin converges |
| pll_bias, pll_cal, pll_lf | singular at xcal.lad7 in direct Newton, dynamic gmin converges |
| with pll_cp idle | dynamic gmin converges |
| with pll_pfd | singular at ladder nodes in direct Newton, dynamic gmin converges |
| with pll_ea, pll_vco and pll_outbuf | singular at xcal.lad8 in direct Newton, dynamic gmin converges, clk_loc at 67 nV |
| with pll_div8 | dynamic gmin converges |
| with pll_presc | fails |
| with pll_presc and pll_count | fails |
| every block, as in pll_top | fails |
| every block, `.options rshunt=1e12` (diagnostic) | fails |
| every block, `.options rshunt=1e15` (diagnostic) | dynamic gmin converges |
| every block, 1 Tohm on each of the 95 internal nodes of pll_presc, pll_count and pll_div8 (diagnostic) | fails, singular at n.xcal.xrl23.nr1#i2 in source stepping, 88 rppd vmax warnings |
| every block, 1 Gohm on xpresc.o1, o2 and o3 (diagnostic) | dynamic gmin converges |
| pll_presc alone, clock held at 0, 0.6 or 1.2 V | converges |

The hand-off deck itself was run in the variants of the following table. Those marked diagnostic are not allowed in a bench and were run only to find the cause.

| Variant of the hand-off deck | Result |
|---|---|
| as written | fails, 4 rppd vmax warnings |
| `.options rshunt=1e12` | dynamic gmin converges |
| `.options rshunt=1e15` | dynamic gmin converges |
| every ladder unit replaced by an ideal 5 kohm (2.514 kohm for the half units) resistor (diagnostic) | fails |
| prescaler clocked from its own 0 V source (diagnostic) | dynamic gmin converges |
| counters and pll_div8 clocked from their own 0 V sources, prescaler on clk_loc (diagnostic) | dynamic gmin converges |
| 1 Tohm on each of the 95 internal nodes of pll_presc, pll_count and pll_div8 (diagnostic) | fails |
| 1 Tohm on xpresc.o1, o2 and o3 (diagnostic) | fails |
| 1 Gohm on xpresc.o1, o2 and o3 (diagnostic) | dynamic gmin converges |

The ideal ladder still fails, so the resistor model is not the cause. Cutting the prescaler from clk_loc, or holding its three output nodes with 1 Gohm, makes the deck converge at once. A 1 Tohm shunt on the same nodes does not, presumably because it is small beside their leakage. The global rshunt of 1 Tohm converges as well, but the block deck of every block, which holds the same DC circuit, failed with rshunt=1e12 and converged with rshunt=1e15, so that option only moves the stepping onto a path that happens to succeed. The hand-off copy as written printed four rppd vmax warnings and no singular-matrix warning before the shortened fallback, while the ladder nodes were named in the block decks above. In the converged runs of the hand-off deck the taps agree within 1 uV (vmid 0.5976 V, vtrim_hi 0.6576 V, vclamp 0.7733 V), and vctrl (0.5992 V), vset, vring and gate within 10 uV. The dividers and the PFD settle in different states (div at 1.2 V with rshunt=1e12, at 0 V with the 1 Gohm holds), which confirms that their state in the operating point is set by leakage and not by the circuit.

### 9.2 Fix

No cell was changed. The ladder and its rppd units have a DC path at every node. The prescaler's dynamic nodes are a property of its TSPC design and hold their state only while the clock runs. Keepers on o1, o2 and o3 would load the prescaler's fastest nodes and slow it, so they were not added. The state of the dividers on a stopped clock is therefore left to leakage in the circuit, and a deck that needs a defined operating point must give the dividers their starting state itself, without node shunts or simulator options.

### 9.3 slow_cold

The hand-off deck of slow_cold (ss, -40 C, 1.14 V, band 5, code 3) fails as well, and the tt cause does not explain it. The same kind of decks were run with the slow_cold header, and their results are given in the following table. Where a bias output has no consumer in a deck, it carries the consumer's input diode.

| Deck at slow_cold | Result |
|---|---|
| hand-off deck as written | fails, 323 rppd vmax warnings |
| hand-off deck, 1 Gohm on xpresc.o1, o2 and o3 (diagnostic) | fails |
| hand-off deck, 1 Gohm on each of the 95 internal divider nodes (diagnostic) | fails |
| hand-off deck, prescaler clocked from its own 0 V source (diagnostic) | fails |
| pll_bias, pll_cal, pll_lf | dynamic gmin converges |
| pll_bias, pll_cal, pll_lf, pll_pfd, pll_ea, pll_vco, pll_outbuf | dynamic gmin converges |
| the same with pll_cp idle | fails |
| pll_bias, pll_cal, pll_lf, pll_cp idle | gmin stepping fails with six singular warnings at ladder nodes (xcal.lad13, n.xcal.xrl11.nr1#i2), source stepping converges |
| the same with `.options rshunt=1e12` or `1e15` (diagnostic) | gmin stepping fails, source stepping converges |
| the same with every ladder unit an ideal resistor (diagnostic) | gmin stepping fails with no singular warning, source stepping converges |
| pll_bias, pll_cp idle, vctrl from a 0.568 V source, directly or through 100 ohm to 1 Mohm | gmin stepping fails, source stepping converges |
| pll_bias, pll_cp idle, vctrl through 1 ohm, dump held by a 0.5695 V source in place of the dump buffer (diagnostic) | dynamic gmin converges |
| pll_bias, pll_cp idle, vctrl through 1 ohm, the four steering switches removed (diagnostic) | dynamic gmin converges |

At slow_cold the smallest deck that fails is therefore pll_bias with the idle pump, and pll_cal is not in it. Gmin stepping fails only while the pump steers its currents into the dump node and the dump buffer holds that node, and source stepping then reaches a live state (dump 0.5695 V against vctrl 0.5680 V, tail 0.201 V). No node of pll_cp moved by more than 15 uV between the runs with rshunt=1e12 and 1e15, so the pump has no node without a DC path, and the failure is one of the gmin path rather than of the circuit. With pll_cal added, the diverged gmin steps name the ladder as in section 9, and an ideal ladder fails in the same way without naming it. Why the whole deck then fails source stepping too was not traced. This agrees with the hand-off notes (section 5.1), which found that the idle pump makes the slow_cold deck fail, and it shows that pll_cal is not involved there either.

## 10 Bias cores under gmin stepping

### 10.1 Cause

The failure of section 9.3 lies in pll_bias and not in pll_cp. ngspice's gmin stepping puts a conductance from every node to ground and lowers it step by step from 1 mS, and a node shunt (`rshunt`) does the same at one fixed value. Under such a conductance each core of pll_bias has a second, half-started state. The conductance on the start node takes most of the 0.3 uA of the start-up pull-up (xmps1, xmps1_pump), so start stays at 0.3 to 0.5 V and the injector xmns2, whose gate is start and whose source is vbn, passes too little current to start the core. As the conductance falls, this state ends in a fold, and the core jumps to its live state in one step. The states of pll_bias alone at slow_cold (ss, -40 C, 1.14 V, vaux 2.375 V, wcs passives), with a node shunt on every node, are given in the following table.

| Shunt on every node | start (V) | vbn (V) | ns (V) | start_pump (V) | vbn_pump (V) | ns_pump (V) |
|---|---:|---:|---:|---:|---:|---:|
| 1.14 Mohm (0.88 uS), from zero | 0.303 | 0.251 | 0.005 | 0.307 | 0.201 | 0.001 |
| 1.16 Mohm (0.86 uS), from zero | 0.145 | 0.354 | 0.038 | 0.312 | 0.201 | 0.001 |
| 1.84 Mohm (0.54 uS), from zero | 0.032 | 0.396 | 0.058 | 0.488 | 0.231 | 0.002 |
| 1.86 Mohm (0.54 uS), from zero | 0.032 | 0.396 | 0.059 | 0.031 | 0.398 | 0.057 |
| 1.25 Mohm (0.80 uS), from the live state | 0.105 | 0.365 | 0.043 | 0.207 | 0.342 | 0.031 |
| none | 0.015 | 0.439 | 0.082 | 0.013 | 0.450 | 0.086 |

The main core jumps at 0.87 uS a node and the pump core at 0.54 uS. Started from its live state, the pump core stays live down to 1.25 Mohm, so both of its states exist from 0.54 to 0.80 uS. The gmin stepping of the whole supply deck at slow_cold stopped at 0.876 uS, the main core's jump (section 10.3), and that of the deck of pll_bias and the idle pump at 0.542 uS, the pump core's, after its steps had closed in on the jump from both sides.

With the pump idle, the same step moves the dump buffer as well. Between 1.84 and 1.86 Mohm ib_cp falls from 0.668 to 0.617 V, the dump node from 0.796 to 0.584 V (vctrl at 0.568 V) and the buffer's tail from 0.453 to 0.228 V, since on the half-started side the buffer is out of regulation. Whether Newton's method crosses the jump within its 50 iterations depends on the deck rather than on the circuit. The deck of pll_bias and the idle pump converged by dynamic gmin stepping when the direct Newton start was left out (`noopiter`), with 200 iterations a step (`itl2=200`), with up or dn driven, and with both driven. The supply deck at slow_cold without node shunts and without its dividers (diagnostic) converged or failed as one capacitor line was moved within the netlist, which changes only the order of the matrix.

Without any conductance the half-started state does not exist. A transient of pll_bias alone started by .ic from the half-started voltages of the pump core left it at once (vbn_pump passed 0.35 V at 19.7 ns) and settled at 0.4504 V, and the power-up bench starts the bias from zero rails at tt, ss and ff (power-up notes, section 2). No node of pll_cp is held by leakage alone (section 9.3). The failure is therefore one of ngspice's continuation and not of the circuit, and no cell was changed.

Every deck of this section was an op-only scratch copy on commit 490b64f at slow_cold, not committed, with the consumers' input diodes on the unused bias ports. The deck with the idle pump holds pll_cp at code 3, up and dn low, with vctrl from a 0.568 V source through 1 ohm.

### 10.2 Fix

A .nodeset of the cores does not help. ngspice applies a nodeset only while the first solution is found, in the direct Newton start and in the first gmin step at 1 mS, where no live state exists, so the later steps still meet the fold. The whole supply deck at slow_cold failed in the same way with a .nodeset of vbp, vbn, ns and start of both cores. An .ic holds its node through every step of a transient's operating point, and with the gates of both cores (vbn and vbn_pump) held, neither core has a loop left in which to fold. The held values come from pll_bias alone with the input diodes of its consumers at the same corner (bias_cores.sp, written by the function bias_cores of the characterisation library), which converged by direct Newton at tt, ss, ff and the four crossings and is checked against the live ranges of section 8. The gates carry no load from outside pll_bias, so the values equal those of the whole deck within the 1 uV that ngspice prints, and the hold ends with the operating point. In the supply deck at slow_cold, vbn stayed within 0.23 mV of its held 0.439147 V over the first 20 ns with the 12 mV ripple on vdd. The probes still check vbp, ns and the consumers' diodes, which the hold does not set.

A deck that solves an op or a DC sweep can't hold a node by .ic, so the fix serves transient decks only.

### 10.3 Supply bench

The rippled deck of the supply bench now holds both cores and carries neither a node shunt nor a gmin option. With the cores held, the gmin stepping at slow_cold passed the folds and stopped at its last step, from 1 pS a node to none, on the dividers. A TSPC stage's output floats with its foot device off whenever the stage's clock is low. The solutions with 1 pS on every node and with gmin stepped down to 1 fS differed by up to the full rail at the nodes of pll_div8 and of the prescaler (mon8 at 1.140 and 0.006 V) and at inner nodes of series stacks in pll_cal's decoder and the PFD, while pll_bias, pll_cp, pll_lf, pll_vco and the taps of pll_cal agreed within 10 uV and pll_ea within 1.7 mV. With the cores held, the same deck without both dividers (diagnostic) converged, and so did the deck with pll_div8 held. The deck therefore also holds pll_div8's stage outputs o1, o2 and o3 at vdd, the state that it keeps on a low clock with every stage precharged. The prescaler keeps the deck's .ic of clk_loc low and nothing more. The bench's other decks (taps, scan, curve, pump and chain_op) are the characterisation's and keep its node shunt (section 10.4).

The variants of the deck were run as op-only copies (the rippled run cut to two steps) at the lock point of each corner. The lock points came from `python3 benches/supply.py --lock-only` with each corner's header and the extracted pll_vco, on commit 490b64f. The results are given in the following table, in which "ok" means that dynamic gmin stepping converged and the bench's operating-point check passed.

| Variant, no node shunt | tt | ss | ff | fast_hot_low | ss_bcs | ff_wcs | slow_cold |
|---|---|---|---|---|---|---|---|
| nothing held, default options | ok | ok | ok | ok | ok | ok | fails at the main core's fold |
| nothing held, gmin 1e-15 | ok | ok | ok | ok | ok | ok | fails at the fold |
| cores held | ok | ok | ok | ok | ok | ok | fails at the last gmin step |
| cores held, gmin 1e-15, itl2=200 | ok | ok | ok | ok | ok | ok | ok |
| cores and pll_div8 held (the bench) | ok | ok | ok | ok | ok | ok | ok |

Each corner was then run with seven decks: the lock point, the code one lower and one higher, vctrl 10 mV lower and higher, and the band one lower and higher. With the cores and pll_div8 held, all 49 decks converged by dynamic gmin stepping and passed the check, on commit dbd6b7b through the bench's own functions. With pll_div8 held but the cores not, every deck converged at the other six corners and 2 of 7 at slow_cold. With the cores held, gmin 1e-15 and itl2=200 in place of the hold of pll_div8, slow_cold failed at code 4 and at band 6, and without itl2 its lock point stopped at a fold near 25 fS a node, a conductance at the level of leakage that the deck without its dividers did not meet. The default gmin of 1 pS is therefore kept, and the deck needs no solver option beyond the trap method.

The bench was run as `signoff sim signoff/pll.toml supply --corner tt -j 2` on commit c00481f (extracted pll_vco, schematic elsewhere). The rippled deck of that run folder was then run again alone, with both holds taken out and `gmin=1e-15 rshunt=1e12` put back as the deck had them before, and measured with `pllmeas tie` from 120 ns as the bench does. The figures are given in the following table beside those of the bench on commit c92644e, whose window also opened at 120 ns (regulator slew notes, section 5.3).

| Figure | c92644e | c00481f, deck as before | c00481f, bench |
|---|---:|---:|---:|
| jitter_pp_ps | 8.89 | 8.885 | 8.909 |
| jitter_rms_ps | | 3.0887 | 3.0891 |
| f_mhz | 700.35 | 700.349 | 700.339 |
| band, code | 3, 3 | 3, 3 | 3, 3 |
| vlock_v | | 0.6015 | 0.6015 |
| cpu_minutes | 29.19 | | 10.27 |

The holds and the removed shunt and gmin move jitter_pp_ps by 0.024 ps (0.3%), one step of the bench's printed resolution, and the frequency by 14 ppm. The bias and the filter started at the same voltages in both decks (ns 0.120547 and 0.120548 V, vctrl 0.60146 V). The CPU minutes of c92644e were read with three benches and a hand-off run side by side.

### 10.4 Characterisation and block decks

Op-only copies of the characterisation's decks without the node shunt were run at tt from the model bench's run folder (`signoff sim signoff/pll.toml model --corner tt -j 2` on commit 490b64f), and at ss, ff and slow_cold as the same decks under each corner's header. At tt, ss and ff every deck converged and passed its check: taps, pump, scan, ring_b1, ring_b5, gain_c3, gain_delay, gain_wide_c3, precharge and regulator by dynamic gmin stepping, and pfd_jitter by dynamic gmin at tt and ss and by source stepping at ff. At slow_cold the taps deck printed a singular matrix, which fails a bench, the scan, ring and regulator decks failed every method, the three gain decks fell back to the transient operating point, and precharge printed ten singular matrices. With the cores held the gain decks and precharge converged, and the scan, ring and regulator decks stopped at the last gmin step, from 1 pS to none, as the supply deck did before pll_div8 was held. They hold pll_presc and pll_div8 on clk_loc, which they do not hold low. With gmin 1e-15 and itl2=200 added they converged, but the same options failed the supply deck at two of its seven points at slow_cold (section 10.3). The taps and pump decks are DC sweeps, which can't take an .ic. The characterisation's node shunt therefore stays. pfd_jitter fell back to the transient operating point in 24 of its 25 operating points at slow_cold without the shunt and in 14 with it, so the shunt does not cure that deck there either. The model bench, the only one that runs it, does not run at that corner.

The vring_max deck holds no pump and no divider. Its node shunt was removed, and benches/block.py now holds both cores of that deck from bias_cores.sp at the deck's own corner, since without the hold the point at ss, -40 C, 1.14 V with the extracted pll_vco failed every gmin and source step and its transient fallback had not ended after 10 minutes. The bench was run by `signoff sim signoff/pll.toml vring_max --corner tt,ss -j 2` on commit 490b64f with the shunt and on c00481f with the hold, and by `signoff sim signoff/pll.toml vring_max --corner ff -j 2` on c00481f (extracted pll_vco, schematic elsewhere). Every point converged by dynamic gmin stepping and passed its check. The figures are given in the following table.

| Point | vring_max_v, shunt (V) | vring_max_v, hold (V) |
|---|---:|---:|
| tt, -40 C, 1.14 V | 1.17315 | 1.17314 |
| tt, -40 C, 1.26 V | 1.24137 | 1.24136 |
| tt, 105 C, 1.14 V | 1.21105 | 1.21104 |
| tt, 105 C, 1.26 V | 1.27412 | 1.27411 |
| ss, -40 C, 1.14 V | 1.19644 | 1.19643 |
| ss, -40 C, 1.26 V | 1.26441 | 1.26440 |
| ss, 105 C, 1.14 V | 1.22211 | 1.22210 |
| ss, 105 C, 1.26 V | 1.28084 | 1.28083 |
| ff, -40 C, 1.14 V | | 1.16379 |
| ff, -40 C, 1.26 V | | 1.23362 |
| ff, 105 C, 1.14 V | | 1.21884 |
| ff, 105 C, 1.26 V | | 1.28684 |

The ea_slew deck, outside sign-off, holds the idle pump and is run without block.py. Without its shunt, the operating point at slow_cold failed every method with singular matrices at pll_cal's ladder nodes, and the transient fallback had not ended after 10 CPU minutes, so the deck keeps its shunt.

### 10.5 The prescaler held by rst in the characterisation decks

The landing run of commit 0c36362, whose prescaler has the reset devices and a rst pin, failed two benches at ss, -40 C: the hold bench's scan deck at its cold end and the reg bench's ring deck (reg_ring.sp). Both are characterisation decks with the node shunt, and both load clk_loc with pll_presc (rst tied to 0) and pll_div8. Their operating points failed dynamic gmin, true gmin and source stepping, the transient fallback stopped at "timestep too small", and every node of pll_bias read NaN. The same decks at the other corners, and the decks of 490b64f at ss, -40 C with the prescaler without rst, had converged.

Op-only copies of the hold bench's scan deck at ss, -40 C (the tran cut to 20 ps) were run from the run folder of `signoff sim signoff/pll.toml hold --corner ss -j 2` on 0c36362, with one change each; none was committed. The results are given in the following table.

| Change to scan.sp at ss, -40 C | Operating point |
|---|---|
| none | fails every method, NaN |
| no node shunt | fails every method |
| no noopiter | converges |
| prescaler's rst tied to vdd | converges |
| no prescaler | converges |
| no pll_div8 | converges |
| pll_div8's o1, o2 and o3 held at vdd by .ic | converges, vbn 0.439147 V |
| both bias cores held by .ic (section 10.2) | converges, vbn 0.439147 V |

The deck therefore fails only with the prescaler counting, pll_div8 in place, the shunt and the start from gmin stepping together, which is the same fold of continuation as in sections 10.1 and 10.3 rather than a fault of a cell. The fix is the hold of section 10.3: the characterisation's write_deck now holds pll_div8's stage outputs at vdd for the operating point of every transient deck that loads clk_loc with it (scan, ring curves, reg_ring, ea_pulse), and leaves decks without a transient as they are, since an .ic holds nothing in an op or a DC sweep. With it the reg bench's ring deck at ss, -40 C converged and passed its check (`signoff sim signoff/pll.toml reg --corner ss --at temp=-40 -j 1`).

That run then failed in its loop-gain deck (reg_ac.sp), an op and AC analysis on the held ring, which the .ic can't reach. Its operating point failed every stepping method and still printed a state that passed the bias check but not the bench's own: the ring's taps at 0.269 V in place of the balance point of 0.457 V, and the held ring drawing 0.887 mA against 0.841 mA for the running ring, so that rload came out negative and the bench stopped. With pll_presc of 490b64f in its place the same deck converged by dynamic gmin stepping, taps at 0.457 V and 0.105 mA. With the prescaler's rst at vdd, or without the prescaler, or without pll_div8, it gave the same 0.457 V and 0.105 mA. A held ring stops clk_loc, and a TSPC stage on a stopped clock is held by leakage alone (section 9), so the loop-gain deck now holds the prescaler by rst (top_loads("vdd")), the state in which the PLL holds it whenever it does not count. The prescaler draws only from vdd, a source in this deck, and its clock pin is a gate on clk_loc, so the hold changes nothing that the loop gain of the regulator sees. The running-ring decks keep rst at 0, as in the closed loop.
