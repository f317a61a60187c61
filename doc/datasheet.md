# Clock PLL, 600 to 800 MHz from 50 MHz, IHP SG13G2

## 1 Description

The PLL synthesises the 600 to 800 MHz clock of a wide stacked-memory PHY from a 50 MHz reference, with N = 12 to 16, on IHP SG13G2 with sg13_lv devices on the 1.2 V rail (vdd) and sg13_hv devices on the 2.5 V rail (vaux). It is a type-II, third-order charge-pump loop with a bandwidth of about 2 MHz. The filter voltage vctrl sets the supply vring of a three-stage inverter ring through an NMOS source-follower regulator whose drain is on vaux, so ripple on the busy vdd rail reaches the ring only through small paths. The regulator holds vring at vset plus the gate-source voltage of an NMOS replica of the ring devices, which cancels the threshold spread to first order. A 3-bit capacitor bank per ring node selects one of eight bands, a 3-bit geometric pump trim sets the loop gain, and a divide-by-8 tap (mon8) feeds a frequency monitor.

The analog part, pll_top, is hand-written SPICE. The calibration and control logic, pll_ctrl, is SystemVerilog and runs on the reference clock. After enable it powers the loop up, finds the band by counting mon8 at vmid, trims the pump from counts at two trim taps, closes the loop, asserts lock and detects its loss, and compares the output against 32N every 256 reference cycles.

The signal path is shown below.

```
ref -> PFD -> CP(trim) -> LF -vctrl-> CAL -vset-> EA + gate drive -gate-> pass (vaux) -vring-> RING(bank) -> OUTBUF -> clk_out
        ^                                                                                          |
        +---- div <- COUNT(M, A) <- PRESC 4/5 <-------------------------------- clk_loc -----------+
                                                          DIV8 <----------------- clk_loc ;  mon8 -> pll_ctrl
```

The cells of pll_top are listed in the following table.

| Cell | Contents | Rails |
|---|---|---|
| pll_bias | beta multiplier with start-up for ib_ea, a second beta multiplier with half its resistor in rsil for ib_cp and ib_cal | vdd, vaux |
| pll_pfd | tri-state PFD with delayed NOR reset, input buffers | vdd |
| pll_cp | current-steering pump, unity-gain buffer on the dump node, trim Icp = 12 uA x 1.25^code | vdd |
| pll_lf | rppd R = 4.9 kohm in series with cap_cmim C1 = 198 pF, shunt C2 = 2.3 pF | none |
| pll_cal | tap ladder, trim taps, vset source select and clamp, filter precharge buffer | vdd |
| pll_ea | error amplifier, threshold replica, gate drive | vaux |
| pll_vco | hv NMOS pass device, 9.6 pF vring decoupling, ring, band capacitors and their drivers | vaux, vdd |
| pll_outbuf | AC-coupled self-biased input stage and second stage on a rail filtered by 0.5 kohm and 74 pF, tapered chain to clk_out, side branch to clk_loc | vdd |
| pll_presc | TSPC 4/5 dual-modulus prescaler | vdd |
| pll_count | program counter M, swallow counter A, retimed output | vdd |
| pll_div8 | TSPC divide-by-8 for the monitor | vdd |

## 2 Pins

### 2.1 pll_top

The ports of pll_top are listed in the following table. Each control input is a 1.2 V CMOS level from pll_ctrl, which changes it on reference edges and holds it static in lock.

| Pin | Direction | Domain | Meaning |
|---|---|---|---|
| vdd | supply | | 1.2 V core rail |
| vaux | supply | | 2.5 V rail of the pass device, error amplifier and gate drive |
| vss | ground | | common ground and substrate |
| ref | input | reference, 50 MHz | reference clock, compared with div on its rising edge |
| pd | input | static | high turns the bias currents off and pulls the pass gate to vss |
| hold | input | static | high holds both PFD flip-flops in reset, so the pump is off |
| pre | input | static | high lets the precharge buffer drive vctrl to vmid |
| s2 s1 s0 | input | static | vset source (000 vctrl, 001 vacc_lo, 010 vmid, 011 vacc_hi, 100 vtrim_lo, 101 vtrim_hi) |
| b2 b1 b0 | input | static | band 0 to 7, a higher band runs faster |
| t2 t1 t0 | input | static | pump code 0 to 7 |
| m2 m1 m0 | input | static | program count M (3 or 4) |
| a1 a0 | input | static | swallow count A (0 to 3) |
| rst | input | static | high resets both counters |
| clk_out | output | VCO | 600 to 800 MHz clock into the spine's 0.5 pF |
| mon8 | output | VCO / 8 | local clock divided by 8, to pll_ctrl |

### 2.2 pll_ctrl

The ports of pll_ctrl are listed in the following table. The loop outputs, pd to div_rst, join the pll_top pins of the same name (sel[2:0] to s2 s1 s0, band to b2 b1 b0, trim to t2 t1 t0, div_rst to rst), and clk is the same clock as ref.

| Port | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| clk | input | 1 | reference | 50 MHz reference clock |
| rst_n | input | 1 | asynchronous | low clears the logic, released through two flip-flops on clk |
| mon8 | input | 1 | mon8 | clocks only a Gray-coded counter, which crosses to clk through two flip-flops |
| bus_we | input | 1 | clk | write strobe, taken on the rising edge of clk |
| bus_addr | input | 4 | clk | register address |
| bus_wdata | input | 16 | clk | write data |
| bus_rdata | output | 16 | clk | registered read data, valid one cycle after the address |
| lock | output | 1 | clk | high while the loop is locked |
| pd, pre | output | 1 each | clk | loop power-down and filter precharge |
| hold | output | 1 | clk | PFD hold; rises and falls with div_rst |
| sel | output | 3 | clk | vset source |
| band | output | 3 | clk | band |
| trim | output | 3 | clk | pump code, the start code for the first pairs of acquire |
| m | output | 3 | clk | program count M |
| a | output | 2 | clk | swallow count A |
| div_rst | output | 1 | clk | counter reset, high whenever hold is high |

The flow reserves 6 ns (30% of the reference period) outside pll_ctrl for each bus input and output, counted from the mean clock arrival at its registers (flow notes, section 2).

## 3 Operating conditions

The conditions of the specification are listed in the following table. The rows of section 4 are checked at the corners of section 12, which lie at the ends of these ranges.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 1.14 | 1.20 | 1.26 | V |
| vaux | 2.375 | 2.500 | 2.625 | V |
| Temperature | -40 | 27 | 105 | C |
| Reference frequency | | 50 | | MHz |
| Division ratio N | 12 | | 16 | |
| Output frequency | 600 | | 800 | MHz |
| clk_out load | | 0.5 | | pF |

N is a pulse-swallow count, N = 4M + A, with a 4/5 prescaler. The settings are given in the following table.

| N | M | A | Output (MHz) |
|---|---|---|---|
| 12 | 3 | 0 | 600 |
| 13 | 3 | 1 | 650 |
| 14 | 3 | 2 | 700 |
| 15 | 3 | 3 | 750 |
| 16 | 4 | 0 | 800 |

The benches drive ref with 100 ps edges through 100 ohm and the control pins through 1 kohm. The jitter estimate assumes a reference with a white phase-noise floor of -150 dBc/Hz.

## 4 Results

### 4.1 Runs

The figures of this datasheet come from the runs in the following table. pll_vco is simulated from its extracted layout and the other cells from their schematics with estimated wire loads, in all transistor benches of those runs.

| Run | Commit | What was run |
|---|---|---|
| CI 4083b94 | 4083b94 | .ci/run on a clean clone beside the project's shared folder with an empty HOME, 8 cores, nothing else running, green in 36.5 minutes (2189 s). `signoff run signoff/pll.toml` and `signoff run signoff/pll_vco.toml` both ended SIGNOFF PASS, their lock checks included, with every row figure equal to those of CI 08d8d4e |
| CI 08d8d4e | 08d8d4e | .ci/run on a clean clone beside the project's shared folder with an empty HOME, 8 cores, nothing else running, green in 41 minutes (2452 s). `signoff run signoff/pll.toml` and `signoff run signoff/pll_vco.toml` both ended SIGNOFF PASS, their lock checks included. Every bench simulated its own decks on pll_bias's real currents and checked each deck's operating point |
| CI 32afba9 | 32afba9 | .ci/run on a clean clone beside the project's shared folder with an empty HOME, 8 cores, nothing else running, green in 41 minutes (2473 s). `signoff run signoff/pll.toml` and `signoff run signoff/pll_vco.toml` both ended SIGNOFF PASS, their lock checks included. An earlier run of bc01afc gave every row figure equal to these Every bench simulated its own decks on pll_bias's real currents and checked each deck's operating point |
| CI 83d7817 | 83d7817 | .ci/run on a clean clone with an empty HOME, 8 cores, green in 31 minutes. `signoff run signoff/pll.toml` (with the flow and pump benches) and `signoff run signoff/pll_vco.toml` both ended SIGNOFF PASS |
| CI b3d87a7 | b3d87a7 | .ci/run on a clean clone with an empty HOME, 8 cores, green in 48 minutes. `signoff run signoff/pll.toml` ended SIGNOFF OPEN and `signoff run signoff/pll_vco.toml` ended SIGNOFF PASS  Its model bench wrote the characterisations behind section 6; CI 83d7817 gave the same noise and model figures |
| flow a6d7d5d | a6d7d5d | `signoff sim signoff/pll.toml flow` with the flow bench listed in the configuration, run folder build/coord/flow |
| split tt | 7507148, cells as in b3d87a7 | `nice benches/power_split.py --corner tt --cells build/extracted/pll_vco.spice` outside CI, one ngspice thread a process, with pll_vco extracted by `signoff extract signoff/pll_vco.toml pll_vco` |
| area 366e4c3 | 366e4c3, cells as in 08d8d4e | `benches/area.py` on cells/*.sp |

The source of a figure is named as follows. Extracted means a transistor bench with the extracted pll_vco. Model means the C++ event-driven loop model, fed at each corner by a transistor characterisation with the extracted pll_vco. Every bench now simulates that characterisation in its own run folder, partial as the benches of CI 4083b94 make it (every band at vmid, full curves of the bands that the logic uses, gain decks of the trim codes in use). In CI 83d7817 a deck that several benches ran was simulated once and its results were taken by the others, so the loop, loop13 and power benches shared the model bench's characterisation decks and the hold bench's ends shared the corners' runs. Schematic means schematic cells alone, and RTL means pll_ctrl simulated from its source.

### 4.2 Rows of the specification

The rows of the specification and the project rows are listed in the following table. A worst figure is the worst over the three corners of section 12 and, where a row asks for it, over -40 and 105 C and both supply ends at each corner, and over N = 12 to 16 for the model rows. The figures of the other corners are given in parentheses.

| Row | Limit | Worst figure | Worst at | Source | Run |
|---|---|---|---|---|---|
| range_low, lowest frequency covered | at most 600 MHz | 531.7 MHz | ff, 105 C | extracted, osc bench | CI 4083b94 |
| range_high, highest frequency covered | at least 800 MHz | 995.7 MHz | ss, 105 C | extracted, osc bench | CI 4083b94 |
| band_overlap, adjacent bands | at least 10% | 83.8% | ff, 105 C | extracted, osc bench | CI 4083b94 |
| bandwidth_low, least crossover after trim | at least 1.5 MHz | 1.83 MHz (tt 2.04, ss 1.94) | ff | model | CI 4083b94 |
| bandwidth_high, greatest crossover after trim | at most 2.5 MHz | 2.10 MHz (tt 2.09, ff 2.10) | ss | model | CI 4083b94 |
| phase_margin, least after trim | at least 55 deg | 65.8 deg (tt 67.4, ff 68.3) | ss | model | CI 4083b94 |
| jitter, 10 kHz to 25 MHz (estimate) | at most 12 ps rms | 7.60 ps (tt 6.31, ff 5.86) | ss | model on noise runs, extracted ring | CI 4083b94 |
| supply_jitter, 12 mV at 20 MHz on vdd, 700 MHz | at most 30 ps pk-pk | 12.93 ps (ss 12.03, ff 11.01) | tt | extracted, supply bench | CI 4083b94 |
| ref_spur, trimmed pump with mismatch | at most -32 dBc | -67.90 dBc (tt -72.68, ff -73.14), worst of 6 samples over the trim codes | ss, sample 3 | schematic pump and filter, extracted ring, pump bench | CI 4083b94 |
| power, both rails, locked at 800 MHz | at most 14 mW | 4.95 mW (vdd 1.37, vaux 3.58), band 5, code 3 | tt | extracted, power bench | CI 4083b94 |
| lock_time, cold start to lock | at most 20 us | 14.50 us (tt 13.78, ss 14.02) | ff | model with the logic | CI 4083b94 |
| monitor_error, abs(count - 32N) in lock | at most 3 counts | 1 count (tt 0, ss 0) | ff | model with the logic | CI 4083b94 |
| monitor_missed, 2% shifts missed and false flags | 0 cases | 0 at every corner | | model with the logic | CI 4083b94 |
| lock_typical, cycles held within 100 ps | at least 20 | 27 | tt | extracted, loop bench | CI 4083b94 |
| lock_corners, cycles held within 100 ps | at least 20 | 26 (tt 27, ss 27) | ff | extracted, loop bench | CI 4083b94 |
| model_agreement, after a 1 ns phase step | at most 20% | 2.8% (tt 2.5, ff 1.8) | ss | extracted and model, loop bench | CI 4083b94 |
| logic_bench, failed named checks | 0 | 0 | | RTL, Verilator with the model | CI 4083b94 |
| logic_reset, outputs unknown after reset | 0 | 0 | | RTL, Icarus | CI 4083b94 |
| setup_slack, slow and fast with 5% derate | at least 0 ns | 0.919 ns (fast 1.779) | slow | routed netlist, flow | CI 4083b94 |
| hold_slack, slow and fast with 5% derate | at least 0 ns | 0.101 ns (slow 0.319) | fast | routed netlist, flow | CI 4083b94 |
| route_violations, after detailed routing | 0 | 0 | | routed netlist, flow | CI 4083b94 |
| lock_n13, cycles held at N = 13 (project row) | at least 20 | 27 | tt | extracted, loop13 bench | CI 4083b94 |
| hold_margin, lock point to pump compliance after the temperature swing, N = 12 to 16 (project row) | at least 0 mV | 43.4 mV (tt 78.4, ss 59.5) | ff | extracted and model, hold bench | CI 4083b94 |
| hold_bandwidth_low, least crossover after the temperature swing, N = 12 to 16 (project row) | at least 1.5 MHz | 1.729 MHz (tt 1.908, ff 1.904) | ss | extracted and model, hold bench | CI 4083b94 |
| hold_bandwidth_high, greatest crossover after the temperature swing, N = 12 to 16 (project row) | at most 2.5 MHz | 2.299 MHz (tt 2.197, ss 1.954) | ff | extracted and model, hold bench | CI 4083b94 |
| vring_unbiased, ring supply with the bias absent (project row) | at most 0.2 V | 0.5 mV | ss | extracted, ea_off bench | CI 4083b94 |
| vring_vaux_first, ring supply while vaux rises first (project row) | at most 0.2 V | 61.8 mV | ff | extracted, ea_off bench | CI 4083b94 |
| vring_max, ring supply with vctrl at vdd (project row) | at most 1.32 V | 1.287 V | ff, 105 C, 1.26 V | extracted, vring_max bench | CI 4083b94 |
| ea_pulse, vring against vset on code-7 pump pulses and the hand-off from either trim tap (project row) | at most 10 mV | 0.199 mV | tt, -40 C | extracted, ea_pulse bench | CI 4083b94 |
| reg_bandwidth, least regulator crossover over the eight bands (project row) | at least 40 MHz | 49.0 MHz | ss, -40 C | extracted, reg bench | CI 4083b94 |
| reg_margin, least regulator phase margin over the eight bands (project row) | at least 60 deg | 90.3 deg | ss, -40 C | extracted, reg bench | CI 4083b94 |

Every row meets its limit, and the sign-off of pll.toml in CI 4083b94 ended SIGNOFF PASS. Its pending list held the layouts of pll_presc and pll_cp, the model agreement case of N = 13 at ss, which gives no figure, and a circuit fault aimed at ea_pulse, which the row did not yet have. A planted fault of pll_ea's second stage is now aimed at it. The later run of d5c8397, whose benches read every first ring level at 40 ns and the supply window from 120 ns, gave no reference spur because the pump bench's guard ran out on a slower machine, so the figures above stay those of CI 4083b94. The model agreement over every N from 12 to 16 at each corner, outside CI, is given in the agreement notes (section 11): 14 of the 15 cases within 6%, and N = 13 at ss, which gave no figure there, gave 2.3% on the held start of the dividers (section 12).

The drawn pll_vco is judged by signoff/pll_vco.toml in the same CI run. The kit's DRC deck reports no violation, LVS matches, and its row is given in the following table.

| Row | Limit | Worst figure | Worst at | Source | Run |
|---|---|---|---|---|---|
| ring_top, fastest band at vring = 1.10 V | at least 840 MHz | 918.7 MHz (tt 1240.8, ff 1694.6) | ss | extracted, ring bench | CI 4083b94 |

### 4.3 Printed rows

The stretch rows and the rows printed for the design gate nothing. Their figures are given in the following table.

| Row | Aim | Figure | At | Source | Run |
|---|---|---|---|---|---|
| jitter_stretch (estimate) | at most 9 ps rms | 7.60 ps (tt 6.31, ff 5.86), met | ss | model | CI 4083b94 |
| supply_jitter_stretch | at most 20 ps pk-pk | 12.93 ps (ss 12.03, ff 11.01), met | tt | extracted | CI 4083b94 |
| kvco, greatest VCO gain in the window | | 2.83 GHz/V | ff, -40 C | extracted | CI 4083b94 |
| bandwidth_3db, greatest closed-loop -3 dB frequency | | 3.60 MHz (tt 3.42, ff 3.30) | ss | model | CI 4083b94 |
| l1hz, PFD, pump and divider floor (estimate) | | -204.88 dBc/Hz (tt -207.18, ff -209.84) | ss | schematic | CI 4083b94 |
| floor_predicted, N = 16 (estimate) | | -103.80 dBc/Hz (tt -106.11, ff -108.77) | ss | schematic | CI 4083b94 |
| floor_simulated, N = 16 (estimate) | | -103.21 dBc/Hz (tt -105.48, ff -108.16) | ss | model | CI 4083b94 |

### 4.4 Definitions

The loop bandwidth is the open-loop unity-gain frequency (the dissertation on low-phase-noise PLL synthesizers, Section 2.4.3), computed by the model at each N from the band and code that the logic picks, with the PFD's sampling delay and the regulator. The lock time runs from enable to the lock flag, or to the last entry of the phase error into 100 ps where it leaves that window after the flag. A band covers the frequencies between the acceptance taps vacc_lo and vacc_hi (0.375 and 0.625 vdd). model_error_pct is the largest difference of the model's and the transistors' phase errors after a 1 ns step, as a share of the transistors' error, over the cycles in which that error is at least 20% of the step. The power row is the mean over 20 locked reference cycles of the whole pll_top at N = 16, and it does not include pll_ctrl.

The integrated jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The ring's phase noise comes from its impulse sensitivity function (45 charge kicks in one transient) and .noise of its devices at 16 instants of the cycle. The regulator's noise comes from .noise with the real pll_bias, and the pump's from .noise with both switches on. The model sums them with the filter resistor, the PFD, pump and divider floor and the assumed reference through the loop's transfer functions after trim, from 10 kHz to 25 MHz, at N = 12 to 16.

## 5 Tuning, lock and cold start

The plots of this section are made by `make plots`, and each sentence names its run. The tuning curves and the cold start come from earlier runs than the figures of section 4.

The tuning curves over the five taps of pll_cal at tt come from the schematic bench of the first landing (`benches/osc.py --corner tt --taps lo,tlo,mid,thi,hi`, schematic). They predate the drawn pll_vco and its 150 fF fixed load, so the band frequencies differ from the osc rows of section 4.

![Tuning curves at tt](plots/tuning.png)

The lock transient after a 1 ns reference step at N = 16 comes from the loop bench at tt in CI 83d7817, with the model's calibration and the extracted pll_vco. The model's response from the same start is set against it in the second plot, from the same run (model_error_pct = 10.2).

![Transistor loop after a 1 ns reference step at tt](plots/lock.png)

![Model against the transistor loop after the step at tt](plots/agreement.png)

The cold start shows pll_ctrl in the loop model at N = 16, from enable through power-up, band search, acceptance, trim and acquisition to lock (`pllmodel cold`, model). It was run on the tt characterisation of the schematic cells with C1 at 198 pF, the version of tests/cases/char_tt.txt that preceded the drawn pll_vco.

![Cold start of pll_ctrl in the loop model at tt](plots/cold_start.png)

From zero rails, with vaux first or with vdd up, pd falling at 80 ns and vaux rising 400 ns later, the ring runs within 2% of its settled frequency 380 ns (ff, -40 C), 537 ns (tt) and 727 ns (ss, 105 C) after the later of pd falling and both rails within 5% of their level, inside the 1.28 us that pll_sequencer waits before its first count (powerup bench, pll_vco extracted, the other cells schematic, CI 774c0d2; slow_cold outside CI, 699 ns, power-up notes, section 2). vring rises to its level without overshoot, and the dividers give no edge while rst is high.

The loop closes from a known divider state, the phase-aligned start. While div_rst is high, pll_count is held at its load value M with div low and pll_presc in the state whose first cycle lasts 4 ring periods for A = 0 and 5 for A > 0. rst is sampled on a rising edge of clk_loc before it ungates the prescaler's clock, so no runt clock reaches it, and the first count is exactly N. pll_sequencer lowers hold and div_rst on the same reference edge, so the first divider edge comes within the chain's start delay of the next reference edge (the pin delay, up to one ring period of sampling and 0.38 to 0.73 ns from clk_loc to div over the corners), whatever the ring's phase and the reference's duty, and the PFD's first pair is that reference edge and that divider edge. On the ring chain (edge decks, schematic, outside CI, dividers notes, section 7) the first divider edge lay -1.19 to +1.30 ns from its reference edge at N = 12, 13 and 16, five release phases and 40 and 60% duty, at tt, ss and ff. The START register can run the pump at a lower code for the first pairs after the release; it is off at reset, since the model keeps vctrl within 12 mV of its path without it (logic notes, section 6). In whole hand-off runs on transistors (pll_vco extracted, outside CI, hand-off notes, section 12) the loop locked 4.08 us after the release at slow_cold and 1.82 us at tt with N = 13, and 2.94 us at tt with N = 16, without a cycle slip, the first phase error within its bound and vctrl at most 12.2 mV past its path. At ff (-40 C) with N = 13 the lock point of band 0 lies 88 mV below the precharge level, the ring is released 22% fast, and the loop locks 3.52 us after the release with two cycle slips, on transistors and in the model alike.

## 6 Phase noise

The closed-loop phase noise of each source at tt (N = 16) and ss (N = 12), the worst N of each corner, is shown below. It was made by `make plots` from the characterisations that the model bench wrote in CI b3d87a7 (model, estimate).

![Phase noise by source at tt and ss, model estimate](plots/phase_noise.png)

The rms jitter of each source alone, from 10 kHz to 25 MHz at the worst N of each corner, is given in the following table (jitter contributors, section 1). Each figure is an estimate from the model on the noise runs of CI b3d87a7. The sources add in power.

| Source | tt, N = 16 (ps rms) | ss, N = 12 (ps rms) | ff, N = 12 (ps rms) |
|---|---:|---:|---:|
| ring | 3.18 | 3.65 | 2.93 |
| regulator | 2.88 | 3.41 | 3.01 |
| filter resistor | 2.99 | 3.42 | 3.20 |
| pump | 2.25 | 3.08 | 2.01 |
| PFD, pump and divider floor | 2.70 | 3.36 | 2.06 |
| reference (-150 dBc/Hz assumed) | 0.29 | 0.29 | 0.28 |
| total (jitter row) | 6.31 | 7.58 | 6.02 |

No source dominates. The ring leads at tt and ss, and the resistor at ff.

The PFD, pump and divider are treated as a timing-jitter source. Each stage's edge jitter is its .noise at the switching bias divided by the slope at the crossing, and summed in power they give L1Hz = 20 lg(2 pi sigma) and the predicted in-band floor L1Hz + 20 lg N + 10 lg fref (the dissertation on low-phase-noise PLL synthesizers, Sections 4.5 and 4.6). The simulated floor injects the same edge jitter as seeded random edge times into the loop model and reads the output's phase noise well inside the loop bandwidth. The two floors at N = 16 are compared in the following table (CI b3d87a7, estimates).

| Corner | L1Hz (dBc/Hz) | floor_predicted (dBc/Hz, schematic) | floor_simulated (dBc/Hz, model) | Simulated less predicted (dB) |
|---|---:|---:|---:|---:|
| tt | -207.61 | -106.54 | -106.00 | 0.54 |
| ss | -205.73 | -104.65 | -103.92 | 0.73 |
| ff | -209.72 | -108.64 | -108.05 | 0.59 |

The simulated floor lies 0.5 to 0.7 dB above the prediction at all three corners.

## 7 Supply rejection

The supply bench applies a 12 mV peak, 20 MHz sine to vdd while the PLL runs at 700 MHz (N = 14), with vaux, the reference and the control pins clean. The PFD is held, and vctrl starts on the filter at the lock point with no source on it, so ripple that reaches it through the pump and pll_cal stays in the run. pll_bias runs from the rippled vdd. The figure is the peak-to-peak time-interval error of the rising edges of clk_out about their least-squares line, over ten ripple periods after 40 ns. The bench's figures are given in the following table (extracted, supply bench, CI b3d87a7).

| Corner | supply_jitter (ps pk-pk) |
|---|---:|
| tt | 12.93 |
| ss | 12.03 |
| ff | 11.01 |

These figures come from CI 4083b94 (extracted). The row (30 ps) and the stretch row (20 ps) are met at all corners. The first two stages of pll_outbuf run from a rail filtered from vdd by 0.5 kohm and 74 pF (supply notes, section 8), which took the ss figure from 23.70 ps in CI 32afba9 to 12.03 ps. The slow, cold crossing, outside CI, gives 19.50 ps (`benches/crossings.py --crossings slow_cold --benches supply`, commit 3f368d9, crossing notes, section 7).

The coupling paths were measured at ss, before the buffer's filtered rail, by moving one block at a time onto a clean vdd in copies of the bench's deck, each compared edge by edge with a run without ripple over 40 to 200 ns (supply notes, section 3). These runs preceded the settling of the band capacitor plates, and they are given in the following table (extracted).

| Block on a clean vdd | Ripple jitter (ps pk-pk) | vset ripple (mV) | vring ripple (mV) |
|---|---:|---:|---:|
| none | 19.72 | 0.262 | 0.334 |
| pll_cal | 17.54 | 0.126 | 0.209 |
| pll_outbuf | 8.53 | 0.262 | 0.335 |
| pll_vco band drivers | 21.08 | 0.261 | 0.333 |
| pll_pfd and pll_cp | 18.45 | 0.159 | 0.239 |
| pll_bias | 18.89 | 0.238 | 0.217 |

The output buffer was the largest path, at about 11 ps, which the filtered rail removes. The paths do not add, because their errors differ in phase.

## 8 Reference spur

The pump bench holds the PFD, the trimmed pump with its real pll_bias, the filter and pll_cal at the locked static phase offset, which it finds from the filter's drift in closed runs, leakage included. It runs trim codes 2 to 4 in the band that the logic picks for N = 16, measures Kvco on the extracted ring in the same command, and takes the spur as 20 lg(Kvco A_vset / (2 fref)) from the 50 MHz part A_vset of the ripple on vset (reference-spur notes). Six mismatch samples run at each corner. The worst sample of each corner in CI 83d7817 is given in the following table.

| Corner | spur (dBc) | Sample | Code | Static offset (ps) |
|---|---:|---:|---:|---:|
| tt | -72.68 | 1 | 0 | 27.12 |
| ss | -67.90 | 3 | 7 | 45.81 |
| ff | -73.14 | 5 | 0 | 36.36 |

These figures come from CI 4083b94. The spur lies 36 dB inside the -32 dBc of the specification. Kvco is the static gain from vset, and the regulator's roll-off at 50 MHz is not counted, so the figure is pessimistic.

## 9 Power

The power bench runs the whole pll_top locked at N = 16 (800 MHz) at tt, with band and code from the model's calibration, and averages the current of each rail over 20 reference cycles. clk_out drives 0.5 pF. The power by rail is given in the following table.

| Rail | Power (mW) | Run |
|---|---:|---|
| vdd | 1.348 | split tt |
| vaux | 2.989 | split tt |
| total | 4.337 | split tt |
| total, power row | 4.34 | CI 83d7817 |
| vdd, power row | 1.369 | CI 4083b94 |
| vaux, power row | 3.579 | CI 4083b94 |
| total, power row | 4.949 | CI 4083b94 |

The power row of CI 4083b94 is 0.61 mW above the split, because pll_ea's gate drive now runs at 32 x ib (about 0.6 mW more from vaux at tt, regulator slew notes, section 1) and the buffer's first stages sit behind their filter. The split below was made on the cells before those changes, and it was not remade: on the new buffer the split deck held lock for 18 of the 20 cycles it needs, because its extra current meters moved the ring's first edge from 7.96 to 8.36 ns against a reference edge placed for the earlier start (supply notes, section 8). The split run reruns the power bench's locked deck with a 0 V source in series with each supply pin of each cell, in a copy of pll_top's instances. The model's calibration gave band 5 and code 3, the loop held lock over all 24 cycles of the run, and the rail total agrees with the power row of CI b3d87a7. The power by cell over the same 20 cycles is given in the following table (split tt, extracted pll_vco, schematic elsewhere).

| Cell | vdd (uA) | vaux (uA) | Power (mW) | Share (%) |
|---|---:|---:|---:|---:|
| pll_vco | 0.0 | 926.5 | 2.316 | 53.4 |
| pll_outbuf | 889.5 | | 1.067 | 24.6 |
| pll_ea | | 268.9 | 0.672 | 15.5 |
| pll_cp | 128.8 | | 0.155 | 3.6 |
| pll_cal | 35.6 | | 0.043 | 1.0 |
| pll_bias | 20.5 | 0.0 | 0.025 | 0.6 |
| pll_presc | 18.3 | | 0.022 | 0.5 |
| pll_div8 | 11.5 | | 0.014 | 0.3 |
| pll_pfd | 9.7 | | 0.012 | 0.3 |
| pll_count | 9.7 | | 0.012 | 0.3 |
| rails | 1123.6 | 1195.4 | 4.337 | |

pll_vco draws the ring current from vaux through the pass device, and with vring near 1 V more than half of its power is dropped across that device. Its vdd pin feeds only the static band drivers. The output buffer takes a quarter of the total, about half of which charges the spine's 0.5 pF at 800 MHz.

The cells add up to each rail within 0.0001%, and the script fails when they differ by more than 1%. pll_ctrl is not in these figures. The flow's power report gives 4.04 mW at the slow corner and 6.20 mW at the fast one (flow a6d7d5d), an estimate from OpenSTA's default switching activity with mon8 at its 244.4 MHz bound, not from a simulation of the logic.

## 10 Area

The area of each part is given in the following table. The drawn pll_vco and the logic are measured, and the other cells are the sum of their device areas (W x L x m of each MOS, resistor body and cap_cmim in the schematics). That sum is an estimate and a lower bound, because wiring and spacing are not in it.

| Part | Area (um2) | Source | Run |
|---|---:|---|---|
| pll_vco, drawn (132.3 x 85.1 um) | 11,259 | extracted layout, pll_vco.area_um2 | pll_vco configuration (layout notes, section 4) |
| pll_ctrl, core (369.6 x 366.7 um) | 135,518 | routed, flow | flow a6d7d5d |
| other cells of pll_top, device area | 214,852 | schematic, estimate | area 366e4c3 |
| total | 361,629 | estimate | |

The logic's placed cells take 58,447 um2, 43% of its core. The device area of each schematic cell is given in the following table (area).

| Cell | MOS (um2) | Resistor (um2) | cap_cmim (um2) | Total (um2) |
|---|---:|---:|---:|---:|
| pll_lf | 0.0 | 18.8 | 133,075.2 | 133,094.0 |
| pll_outbuf | 17.2 | 27.4 | 49,036.0 | 49,080.6 |
| pll_ea | 838.8 | 1,009.5 | 26,120.0 | 27,968.3 |
| pll_bias | 475.3 | 284.4 | 1,352.0 | 2,111.7 |
| pll_cp | 958.5 | 0.0 | 676.0 | 1,634.5 |
| pll_cal | 392.2 | 228.8 | 324.0 | 945.1 |
| pll_count | 7.3 | 0.0 | 0.0 | 7.3 |
| pll_pfd | 6.0 | 0.0 | 0.0 | 6.0 |
| pll_presc | 2.6 | 0.0 | 0.0 | 2.6 |
| pll_div8 | 1.8 | 0.0 | 0.0 | 1.8 |
| total | | | | 214,851.9 |

The filter capacitor C1 is 62% of the estimate, the 74 pF of the buffer's rail filter 23% and the sense-filter capacitors of pll_ea most of the rest. For scale, the same sum for pll_vco gives 7,374 um2 against its drawn 11,259 um2.

## 11 Registers and monitor

pll_ctrl has a register block with a 4-bit address and 16-bit data on the reference clock, summarised in the following table. The fields, the sequence and the lock rules are given in the pll_ctrl register map (sections 2 to 5).

| Address | Name | Contents | Reset | Access |
|---|---|---|---|---|
| 0x0 | CONTROL | enable (0), restart (1), manual_band (2), manual_trim (3), N (12:8) | 0x0E00 | read/write |
| 0x1 | STATUS | lock (0), lock_lost (1), no_clock (2), cal_fail (3), monitor_fault (4), band (7:5), trim (10:8), state (15:12) | 0x0380 | read, write 1 to clear |
| 0x2 | MONITOR | count (11:0), valid (15) | 0x0000 | read |
| 0x3 | TOLERANCE | largest accepted distance of the count from 32N (7:0) | 0x0004 | read/write |
| 0x4 | GAIN | trim constant G, unsigned Q8.8 counts | 0x07B2 | read/write |
| 0x5 | MANUAL | band (2:0), trim code (6:4) | 0x0034 | read/write |
| 0x6 | TRIM_DIFFERENCE | count difference of the last trim (11:0) | 0x0000 | read |
| 0x7 | START | start code (2:0), pairs held at it after hold falls (15:8) | 0x0000 | read/write |

Addresses 8 to 15 read as zero. Writes in the first two reference cycles after rst_n rises are lost. N outside 12 to 16 is held at the nearer end.

In normal use, N is written with enable set, and lock is asserted about 14 us later (lock_time row). Any change of N clears lock, holds the loop and recalibrates from the band search. A loss of lock sets lock_lost, and four bad 32-cycle windows in a row recalibrate. If no steady count is seen within 1024 cycles of power-up, no_clock is set, and if no band passes acceptance after a repeated search, cal_fail is set and lock is never asserted.

The monitor counts mon8 edges over back-to-back windows of 256 reference cycles (5.12 us) and compares the count with 32N. A window restarts at lock and at any change of band, trim, N or vset source. A controller must use MONITOR only when valid is set, which means that the whole window lay in lock. The first valid count is ready 256 cycles after lock. In lock the count reads within 2 of 32N, so the default tolerance of 4 counts passes a locked output and flags one 2% off target (7.7 counts at N = 12). A valid count further from 32N than TOLERANCE sets monitor_fault, clears lock and recalibrates.

## 12 Verification

### 12.1 Corners

The sign-off benches run at the three corners in the following table, except the logic and flow benches, on which no analog corner bears. The osc rows are also run at -40 and 105 C at each corner, and vring_max at both temperature ends and both vdd ends.

| Corner | MOS | vdd (V) | vaux (V) | Temperature (C) | R, C, HBT |
|---|---|---:|---:|---:|---|
| tt | tt | 1.20 | 2.500 | 27 | typical |
| ss | ss | 1.14 | 2.375 | 105 | wcs |
| ff | ff | 1.26 | 2.625 | -40 | bcs |

The flow times pll_ctrl at the standard-cell library's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate.

### 12.2 Continuous integration

CI builds everything from source, runs `signoff run` on both configurations side by side, prints the pending list whatever their verdicts, and runs `make test` once both have passed. signoff/pll.toml holds all rows of section 4 except ring_top, and signoff/pll_vco.toml holds DRC, LVS, extraction and ring_top of the drawn pll_vco. `make test` lints and synthesises the logic and runs the bench library tests and the C++ tests of the measurements and the model. The Icarus reset test runs in the logic bench under sign-off (row logic_reset), and `make reset-test` runs it alone.

Each configuration carries planted faults, which are patches applied to a copy of the project and must be caught. They are listed in the following table.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| pfd_short_reset | pll.toml | PFD reset delay stages removed | `make check-deadzone`, which reports a dead zone in the PFD transfer |
| logic_n_change_keeps_lock | pll.toml | lock kept through a change of N | row logic_bench |
| pump_trim_leg_open | pll.toml | extra leg of the t1 trim stage left open | row bandwidth_low (model) |
| vco_bank_cap_open_layout | pll_vco.toml | bank capacitor Xc02 cut from its switch in the layout | LVS |

The crossings of the specification's ranges (slow and cold, fast and hot at low supply, passives against transistors) were run once outside CI with the block benches, and the crossing notes give the results, the misses and the supply bench at slow and cold, which ran after a repair of its start at -40 C and gave 29.02 ps pk-pk. The power split and area of sections 9 and 10 are outside CI.

### 12.3 Run time

The whole .ci/run of 4083b94 took 2189 s (36.5 minutes) on 8 cores with nothing else running: about 10 s of build, 1983 s for the spec check of pll.toml, whose rows took 254.7 CPU minutes with every run started at once and the simulators ordered by slot priority, and 196 s for its three faults, with `make test` beside the sign-off. The run of 08d8d4e, with a serial build, the tests after the sign-off and the osc bench one priority lower, took 2452 s. The CI time notes, section 9, give the CPU minutes of every bench. The earlier run below shared decks between benches and is kept for comparison.

The whole .ci/run of 83d7817 took 31 minutes on 8 cores. The spec check of pll.toml took 1553 s and the three faults of pll.toml 236 s after it, while pll_vco.toml ran beside them. In that run a deck that several benches ran was simulated once and its results were taken by the others, so a bench counted the CPU time only of the decks that it simulated itself. The CPU minutes that the longer benches printed in that run are given in the following table. Every bench now simulates every deck it needs in its own run folder, and CI's time is met by shorter decks (CI time notes). The 18 pump runs took 0.9 to 1.8 CPU minutes each, and the flow 399 s on 2 cores.

| Bench | tt | ss | ff |
|---|---:|---:|---:|
| model | 9.9 | 8.8 | 17.5 |
| loop | 6.9 | 8.4 | 9.4 |
| supply | 9.6 | 9.4 | 12.7 |
| hold | 20.7 | 10.9 | 8.3 |
| loop13 | 7.7 | | |

The split run of section 9 took 25.6 CPU minutes, of which the characterisation of the corner took 12.5, with at most two ngspice processes at once.
