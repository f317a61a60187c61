# Clock PLL for a wide stacked-memory PHY

This IP synthesises the 600 to 800 MHz clock of a wide stacked-memory PHY from a 50 MHz reference on IHP SG13G2. It is a type-II, third-order charge-pump loop with N = 12 to 16. The filter voltage sets the supply of a three-stage inverter ring through an NMOS source-follower regulator on the 2.5 V rail, so ripple on the busy 1.2 V rail reaches the ring only through small paths. A 3-bit capacitor bank per ring node sets the band, a 3-bit geometric pump trim sets the loop gain, and a divide-by-8 tap feeds a frequency monitor.

The SystemVerilog logic pll_ctrl calibrates the loop from the reference clock. It powers the loop up, finds the band by counting mon8 at vmid, trims the pump from counts at two trim taps, closes the loop, detects lock and loss of lock, and runs the frequency monitor. An event-driven C++ loop model around the Verilated pll_ctrl, fed by short transistor characterisations of each corner's blocks, gives the model rows, and the transistor loop starts from the band and code that the logic picks in the model.

```
ref -> PFD -> CP(trim) -> LF -vctrl-> CAL -vset-> EA + gate drive -gate-> pass (vaux) -vring-> RING(bank) -> OUTBUF -> clk_out
        ^                                                                                          |
        +---- div <- COUNT(M, A) <- PRESC 4/5 <-------------------------------- clk_loc -----------+
                                                          DIV8 <----------------- clk_loc ;  mon8 -> pll_ctrl
```

## 1 Results

The table below gives every row of the specification and the project's own rows with their figures. Every figure comes from one whole .ci/run of commit 4083b94 on a clean clone beside the project's shared folder, with an empty HOME (8 cores, nothing else running, 04:16 to 04:52, 2189 s), in which `signoff run signoff/pll.toml` and `signoff run signoff/pll_vco.toml` both ended SIGNOFF PASS, their lock checks included. An earlier whole run of 08d8d4e, whose commits differ only in the job order and the build of .ci/run, gave every row figure equal to these. The later commits change documents, plots, a block deck outside CI, and the place in the bench library where three benches take pll_top's loads, with every deck's text unchanged. Every bench simulated every deck it needs in its own run folder on pll_top and pll_bias as the cells give them, and checked the operating point of each deck before it read a figure. pll_vco (pass device, decoupling, ring and bank) is simulated from its extracted layout in every bench, and the other blocks from their schematics with estimated wire loads. The model rows come from the C++ loop model, fed at each corner by the partial transistor characterisation that the model bench simulates in its own run folder (every band at vmid, full curves of the bands that the logic uses, gain decks of the trim codes that the model's runs use), and the loop and hold benches characterise the blocks again in their own folders for the rows they give. The logic rows come from the RTL. A worst figure is the worst over the three corners and, where the row asks for it, over -40 and 105 C and over both supply ends at each corner. The pending list holds the layouts of pll_presc and pll_cp, which are not drawn yet, and the model agreement case of N = 13 at ss, which gives no figure (agreement notes, section 11). That case has since run on the held start of the dividers and gave 2.3% (agreement notes, section 12). Later commits give every bench one first ring level of 40 ns and the supply bench a window from 120 ns at every temperature (regulator slew notes, section 5.3), and add a planted fault that ea_pulse catches (regulator bench notes, section 8). Their whole run, of d5c8397, met 30 of the 31 rows and gave no reference spur, because the pump bench's guard stopped it on a slower machine (CI time notes, section 10), so the table keeps the figures of 4083b94 until a whole run of the present commit ends SIGNOFF PASS.

| Row | Limit | Figure | Worst at | Source | Status |
|---|---|---|---|---|---|
| range_low, lowest frequency covered | at most 600 MHz | 531.7 MHz | ff, 105 C | extracted, osc bench on pll_bias | met |
| range_high, highest frequency covered | at least 800 MHz | 995.7 MHz | ss, 105 C | extracted, osc bench on pll_bias | met |
| band_overlap, adjacent bands | at least 10% | 83.8% | ff, 105 C | extracted, osc bench on pll_bias | met |
| bandwidth_low, least crossover after trim, N = 12 to 16 | at least 1.5 MHz | 1.83 MHz (tt 2.04, ss 1.94) | ff | model | met |
| bandwidth_high, greatest crossover after trim | at most 2.5 MHz | 2.10 MHz (tt 2.09, ff 2.10) | ss | model | met |
| phase_margin, least after trim | at least 55 deg | 65.8 deg (tt 67.4, ff 68.3) | ss | model | met |
| jitter, 10 kHz to 25 MHz, worst N (estimate) | at most 12 ps rms | 7.60 ps (tt 6.31, ff 5.86) | ss | model on noise runs of the extracted ring | met |
| supply_jitter, 12 mV at 20 MHz on vdd, 700 MHz | at most 30 ps pk-pk | 12.93 ps (ss 12.03, ff 11.01) | tt | extracted, supply bench, band and code of its own | met |
| lock_time, cold start to lock, worst N | at most 20 us | 14.50 us (tt 13.78, ss 14.02) | ff | model with the logic | met |
| monitor_error, worst abs(count - 32N) in lock | at most 3 counts | 1 count (tt 0, ss 0) | ff | model with the logic | met |
| monitor_missed, 2% shifts missed and false flags | 0 cases | 0 at every corner | | model with the logic | met |
| power, both rails, locked at 800 MHz | at most 14 mW | 4.95 mW (1.37 vdd, 3.58 vaux), band 5, code 3 | tt | extracted, power bench | met |
| lock_typical, cycles held within 100 ps | at least 20 | 27 | tt | extracted, loop bench | met |
| lock_corners, cycles held within 100 ps | at least 20 | 26 (tt 27, ss 27) | ff | extracted, loop bench | met |
| model_agreement, model against transistors after a 1 ns step | at most 20% | 2.8% (tt 2.5, ff 1.8) | ss | extracted and model, loop bench (agreement notes, section 11, for the fifteen cases of N and corner on an earlier commit) | met |
| logic_bench, failed named checks | 0 | 0 | | RTL, Verilator with the model | met |
| logic_reset, output bits unknown after reset | 0 | 0 | | RTL, Icarus | met |
| lock_n13, cycles held at N = 13 (M = 3, A = 1) (project row) | at least 20 | 27 | tt | extracted, loop13 bench | met |
| vring_max, ring supply with vctrl at vdd (project row) | at most 1.32 V | 1.287 V | ff, 105 C, 1.26 V | extracted, vring_max bench | met |
| hold_margin, lock point to pump compliance after the temperature swing, N = 12 to 16 (project row) | at least 0 mV | 43.4 mV (tt 78.4, ss 59.5) | ff | extracted and model, hold bench | met |
| hold_bandwidth_low, least crossover after the temperature swing, N = 12 to 16 (project row) | at least 1.5 MHz | 1.729 MHz (tt 1.908, ff 1.904) | ss | extracted and model, hold bench | met |
| hold_bandwidth_high, greatest crossover after the temperature swing, N = 12 to 16 (project row) | at most 2.5 MHz | 2.299 MHz (tt 2.197, ss 1.954) | ff | extracted and model, hold bench | met |
| vring_unbiased, ring supply with the bias absent (project row) | at most 0.2 V | 0.5 mV | ss | extracted | met |
| vring_vaux_first, ring supply while vaux rises first (project row) | at most 0.2 V | 61.8 mV | ff | extracted | met |
| ea_pulse, vring against vset on code-7 pump pulses and the hand-off from either trim tap (project row) | at most 10 mV | 0.199 mV | tt, -40 C | extracted, ea_pulse bench | met |
| reg_bandwidth, least regulator crossover over the eight bands (project row) | at least 40 MHz | 49.0 MHz | ss, -40 C | extracted, reg bench | met |
| reg_margin, least regulator phase margin over the eight bands (project row) | at least 60 deg | 90.3 deg | ss, -40 C | extracted, reg bench | met |
| power_up, a running ring from the later of pd falling and both rails up, vaux first or vaux late (project row) | at most 1000 ns | 726.9 ns (tt 536.9, ff 380.5) | ss | extracted, powerup bench, whole .ci/run of 774c0d2 (SIGNOFF PASS, CI time notes, section 13); the other rows keep 4083b94 | met |
| ref_spur, trimmed pump with mismatch | at most -32 dBc | -67.90 dBc (tt -72.68, ff -73.14), worst of 6 samples over the trim codes: 0, 4 and 7 simulated, and every code whose quadratic estimate lies within 1 dB of the worst | ss, sample 3 | schematic pump and filter, extracted ring, pump bench (reference-spur notes) | met |
| setup_slack, hold_slack, route_violations | at least 0 ns, 0 violations | 0.919 ns, 0.101 ns, 0 | slow (setup), fast (hold) | routed netlist, flow bench (flow notes, section 4) | met |

The drawn pll_vco is judged by its own configuration, signoff/pll_vco.toml, in the same CI run: DRC and LVS clean, and its row on the extracted ring is given below.

| Row | Limit | Figure | Worst at | Source | Status |
|---|---|---|---|---|---|
| ring_top, fastest band at vring = 1.10 V | at least 840 MHz | 918.7 MHz (tt 1240.8, ff 1694.6) | ss | extracted, ring bench, `signoff run signoff/pll_vco.toml` in the same .ci/run of 4083b94 (SIGNOFF PASS) | met |

The stretch rows gate nothing and are printed for the design. Their figures, from the same run, follow.

| Stretch row | Aim | Figure | At |
|---|---|---|---|
| jitter_stretch | 9 ps rms | 7.60 ps (tt 6.31, ff 5.86), met | ss (model, estimate) |
| supply_jitter_stretch | 20 ps pk-pk | 12.93 ps (ss 12.03, ff 11.01), met; 14.93 ps at the slow, cold crossing outside CI, extracted, from `benches/crossings.py` on the later commit c92644e (crossing notes, section 8) | tt (extracted) |
| kvco, greatest VCO gain in the window | 1.6 GHz/V in the plan | 2.83 GHz/V | ff, -40 C (extracted) |
| bandwidth_3db, greatest closed-loop -3 dB frequency | | 3.60 MHz (tt 3.42, ff 3.30) | ss (model) |
| l1hz, PFD, pump and divider floor (estimate) | | -204.88 dBc/Hz (tt -207.18, ff -209.84) | ss (schematic) |
| floor_predicted, N = 16 (estimate) | | -103.80 dBc/Hz (tt -106.11, ff -108.77) | ss (schematic) |
| floor_simulated, N = 16 (estimate) | | -103.21 dBc/Hz (tt -105.48, ff -108.16) | ss (model) |

The integrated jitter is an estimate: the ring's phase noise comes from its impulse sensitivity function (45 charge kicks in one transient) and .noise of its devices at 16 instants of the cycle, the regulator's from .noise with the real pll_bias, the pump's from .noise with both switches on, and the model sums them with the filter resistor, the PFD, pump and divider floor and an assumed -150 dBc/Hz reference through the loop's transfer functions after trim, from 10 kHz to 25 MHz, at N = 12 to 16. The sources and their shares are in doc/noise-contributors.md and doc/plots/phase_noise.png, made from the model bench's characterisations in the run of b3d87a7, whose noise and model figures the run of 83d7817 gave again unchanged. The supply-induced jitter is the peak-to-peak time-interval error of clk_out about a least-squares line over ten ripple periods, with pll_bias on the rippled vdd and vctrl on the filter (supply notes). The noise sources were not remade on pll_bias's real currents, so their shares are those of b3d87a7. Every bench simulates every deck it needs in its own run folder, and no run is taken from another bench, corner or fault copy. The whole .ci/run of 4083b94 took 2189 s (36.5 minutes) on 8 cores with nothing else running: 1983 s for the spec check, whose rows took 254.7 CPU minutes with every run started at once and the simulators ordered by slot priority, and 196 s for the three faults after it, with the tests beside the sign-off. That meets the landing's 120 minutes and the 40 minutes aimed at, and misses the specification's 30 by 6.5 minutes; the CI time notes, section 9, give the CPU minutes of every bench and the parts that remain.

Random jitter and phase noise figures are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The PFD, pump and divider are treated as a timing-jitter source: each stage's edge jitter is its .noise at the switching bias divided by the slope at the crossing, and summed in power they give L1Hz = 20 lg(2 pi sigma) and the predicted in-band floor L1Hz + 20 lg N + 10 lg fref (the dissertation on low-phase-noise PLL synthesizers, Sections 4.5 and 4.6). The simulated floor injects the same edge jitter as seeded random edge times into the loop model and reads the output's phase noise well inside the loop bandwidth.

The loop bandwidth is the open-loop unity-gain frequency (the dissertation on low-phase-noise PLL synthesizers, Section 2.4.3), computed by the model at each N from the band and code that the logic picks, with the PFD's sampling delay and the regulator. The lock time runs from enable to the lock flag, or to the last entry of the phase error into 100 ps where it leaves that window after the flag. model_error_pct is the largest difference of the model's and the transistors' phase errors after a 1 ns step, as a share of the transistors' error, over the cycles in which that error is at least 20% of the step.

The plots below come from the tt corner unless named otherwise. The lock transient and the model against the transistors are from the loop bench at tt in the whole run of 83d7817 (extracted pll_vco), before the benches took pll_bias's real currents, and were not remade, the cold start is the logic in the loop model on tests/cases/char_tt.txt (`pllmodel cold`, model), the tuning curves and pump currents are from the schematic benches of the first landing, the regulator's slew is the block deck benches/blocks/ea_slew.sp at ss, -40 C (schematic; pll_ea of commit 63d3447 above, with the other cells of 08d8d4e, and of 08d8d4e below), and the crossover over the temperature swing is the hold bench of the whole run of 08d8d4e (equal in 4083b94) (`make plots` remakes the first five with doc/plots/make_plots.py, and `make_plots.py slew hold` the last two from the folders that PLL_SLEW_BEFORE, PLL_SLEW_AFTER and PLL_HOLD_RUNS name).

![Transistor loop after a 1 ns reference step at tt](doc/plots/lock.png)
![Model against the transistor loop after the step at tt](doc/plots/agreement.png)
![Cold start of pll_ctrl in the loop model at tt](doc/plots/cold_start.png)
![Tuning curves at tt](doc/plots/tuning.png)
![Pump current against vctrl at tt](doc/plots/pump_iv.png)
![Phase noise by source at tt and ss, model estimate](doc/plots/phase_noise.png)
![Layout of pll_vco](doc/plots/layout.png)
![vring and vset on pump pulses at ss, -40 C, before and after the pll_ea repair](doc/plots/ea_slew.png)
![Crossover over the temperature swing, N = 12 and 16, at tt, ss and ff](doc/plots/hold.png)

## 2 Use

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (models compiled for ngspice), g++ and GNU make, Verilator 5, Icarus Verilog, Yosys with read_slang built in, KLayout with the kit's PCells (KLAYOUT_PATH is set by the Makefile), python3, and the sign-off command `signoff`. signoff is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending. The plots also need python3 with matplotlib.

The commands are listed in the following table.

| Command | What it does |
|---|---|
| `make build` | builds pllmeas, the Verilated pll_ctrl, the loop model pllmodel and the logic bench, and draws build/gds/pll_vco.gds |
| `make test` | lints and synthesises the logic (no latch), runs the bench library tests and the C++ tests of the measurements and the model |
| `signoff run signoff/pll.toml` | after `make build`, every bench at every corner, the stretch rows and the planted faults, as CI runs it |
| `make layout` | draws pll_vco with layout/pll_vco.py in KLayout, and `make layout-plot` renders doc/plots/layout.png |
| `signoff run signoff/pll_vco.toml` | DRC, LVS and extraction of the drawn pll_vco, and its row ring_top on the extracted netlist |
| `make lint`, `make synth-check`, `make reset-test` | Verilator lint with -Wall, Yosys synthesis with the latch check, Icarus reset test |
| `make flow` | the flow bench alone: pll_ctrl through the stock OpenROAD flow, with its slacks and route violations |
| `make bench-NAME CORNER=tt` | one block bench benches/blocks/NAME.sp in its own folder under build/runs |
| `make crossings` | extracts pll_vco and runs the block benches and the supply bench at the four crossing corners, outside CI (crossing notes) |
| `make handoff` | extracts pll_vco and runs the whole transistor PLL from the logic's hand-off to lock at slow_cold and tt beside the model, outside CI (hand-off notes) |
| `make agreement` | extracts pll_vco and runs the loop bench at every N from 12 to 16 at tt, ss and ff, one run folder a case, outside CI (agreement notes); `AGREEMENT="--n 12 14 --corner tt"` runs some cases |
| `make plots` | remakes the PNG plots in doc/plots |

The register map of pll_ctrl and the use of the monitor are in doc/register-map.md. The datasheet, doc/datasheet.md, gives the pins, operating conditions, results with their runs, power by block and area. Its power split and area come from benches/power_split.py and benches/area.py, which run outside CI.

## 3 Layout of the project

The folders are listed in the following table.

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and pll_top joining them |
| rtl/ | pll_ctrl in SystemVerilog, one module a file |
| benches/ | sign-off benches (osc, loop, loop13, power, pump, model, hold, supply, logic, flow, vring_max, ea_off, and ring for pll_vco), the characterisation and noise library, block benches and behavioural stand-ins |
| flow/ | configuration, SDC and hooks of the OpenROAD flow of pll_ctrl |
| layout/ | klayout.db script of the drawn pll_vco and its plot |
| model/ | C++ measurement tool pllmeas, loop model pllmodel, logic bench and their tests |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, register map, design review table, design notes and plots |
| tests/ | test inputs (cases/), the logic's reset test and synthesis check (logic/) and planted faults (faults/) |
