# Clock PLL for a wide stacked-memory PHY

This IP synthesises the 600 to 800 MHz clock of a wide stacked-memory PHY from a 50 MHz reference on IHP SG13G2. It is a type-II, third-order charge-pump loop with N = 12 to 16. The filter voltage sets the supply of a three-stage inverter ring through an NMOS source-follower regulator on the 2.5 V rail, so ripple on the busy 1.2 V rail reaches the ring only through small paths. A 3-bit capacitor bank per ring node sets the band, a 3-bit geometric pump trim sets the loop gain, and a divide-by-8 tap feeds a frequency monitor.

```
ref -> PFD -> CP(trim) -> LF -vctrl-> CAL -vset-> EA + gate drive -gate-> pass (vaux) -vring-> RING(bank) -> OUTBUF -> clk_out
        ^                                                                                          |
        +---- div <- COUNT(M, A) <- PRESC 4/5 <-------------------------------- clk_loc -----------+
                                                          DIV8 <----------------- clk_loc ;  mon8 -> logic
```

## 1 Results

The table below gives every row of the specification and the project's own rows with their figures. Every figure below comes from the schematic with estimated wire loads, because no block is drawn yet, and none comes from the model or an extracted layout. The osc, loop, power and ea_off figures are from a whole sign-off run of these sources (`signoff run signoff/pll.toml`, as .ci/run gives it). The model figures are from `signoff sim signoff/pll.toml model` at each corner on the same sources. A worst figure is the worst over the three corners and, where the row asks for it, over -40 and 105 C at each corner. Rows marked unmet have no bench yet and are listed in signoff/pending with their reasons.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| range_low, lowest frequency covered | at most 600 MHz | 545.4 MHz | ff, -40 C | met |
| range_high, highest frequency covered | at least 800 MHz | 904.5 MHz | ss, 105 C | met |
| band_overlap, adjacent bands | at least 10% | 86.1% | ss, 105 C | met |
| lock_typical, cycles held within 100 ps | at least 20 | 26 | tt | met |
| lock_corners, cycles held within 100 ps | at least 20 | 25 | ss | met |
| power, both rails, locked at 800 MHz | at most 14 mW | 4.13 mW | tt | met |
| vring_unbiased, ring supply with the bias absent (project row) | at most 0.2 V | 3.3 mV | ss | met |
| vring_vaux_first, ring supply while vaux rises first (project row) | at most 0.2 V | 58.7 mV | ss | met |
| bandwidth_low, bandwidth_high, phase_margin | 1.5 to 2.5 MHz, 55 deg | none | | unmet, needs the C++ loop model |
| jitter, 10 kHz to 25 MHz | at most 12 ps | none | | unmet, needs the C++ loop model |
| supply_jitter, 12 mV at 20 MHz on vdd | at most 30 ps pk-pk | none | | unmet, no supply bench |
| ref_spur, trimmed pump with mismatch | at most -32 dBc | none | | unmet, no pump spur bench |
| lock_time, cold start | at most 20 us | none | | unmet, needs the model and the logic |
| monitor_error, monitor_missed | at most 3 counts, 0 cases | none | | unmet, needs the logic's monitor |
| model_agreement, model against transistors | at most 20% | none | | unmet, needs the C++ loop model |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | none | | unmet, no logic yet |
| setup_slack, hold_slack, route_violations | at least 0 ns, 0 violations | none | | unmet, no logic flow yet |

The stretch rows gate nothing and are printed for the design. Their figures follow.

| Stretch row | Aim | Figure | At |
|---|---|---|---|
| kvco, greatest VCO gain in the window | 1.6 GHz/V in the plan | 2.68 GHz/V | ff, -40 C |
| l1hz, PFD, pump and divider floor (estimate) | | -207.61 dBc/Hz (-205.73 at ss, -209.72 at ff) | tt |
| floor_predicted, N = 16 (estimate) | | -106.54 dBc/Hz (-104.65 at ss, -108.64 at ff) | tt |
| jitter_stretch, supply_jitter_stretch, floor_simulated, bandwidth_3db | | none, benches not built | |

The PFD, pump and divider are treated as a timing-jitter source. Each stage's edge jitter is an estimate from its .noise at the switching bias divided by the slope at the crossing, because ngspice has no periodic noise analysis and its devices are silent in transient. Summed in power, they give the normalised floor L1Hz = 20 lg(2 pi sigma) and the predicted in-band floor L1Hz + 20 lg N + 10 lg fref (the dissertation on low-phase-noise PLL synthesizers, Sections 4.5 and 4.6).

The plots below come from the schematic at tt: the tuning curves over the pll_cal taps (doc/plots/tuning.png), the pump current against vctrl for every trim code (doc/plots/pump_iv.png) and the transistor loop after a 1 ns reference step (doc/plots/lock.png). `make plots` remakes them with doc/plots/make_plots.py.

![Transistor loop after a 1 ns reference step at tt](doc/plots/lock.png)
![Tuning curves at tt](doc/plots/tuning.png)
![Pump current against vctrl at tt](doc/plots/pump_iv.png)

## 2 Use

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (models compiled for ngspice), g++ and GNU make, and the sign-off command `signoff`. signoff is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending.

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make signoff` | builds the measurement tool and runs `signoff run signoff/pll.toml`, every bench at every corner |
| `make test` | builds and runs the C++ measurement tests |

Block benches run one at a time at one corner, each in its own folder under build/runs, as `make bench-NAME CORNER=tt` for a deck benches/blocks/NAME.sp.

## 3 Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and pll_top joining them |
| benches/ | sign-off benches (osc, loop, power, model), block benches, behavioural stand-ins |
| model/ | C++ measurement code and its tests |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table and design notes |
| tests/ | test inputs (cases/) and planted faults (faults/) |
