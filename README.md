# Clock PLL for a wide stacked-memory PHY

This IP synthesises the 600 to 800 MHz clock of a wide stacked-memory PHY from a 50 MHz reference on IHP SG13G2. It is a type-II, third-order charge-pump loop with N = 12 to 16. The filter voltage sets the supply of a three-stage inverter ring through an NMOS source-follower regulator on the 2.5 V rail, so ripple on the busy 1.2 V rail reaches the ring only through small paths. A 3-bit capacitor bank per ring node sets the band, a 3-bit geometric pump trim sets the loop gain, and a divide-by-8 tap feeds a frequency monitor.

```
ref -> PFD -> CP(trim) -> LF -vctrl-> CAL -vset-> EA + gate drive -gate-> pass (vaux) -vring-> RING(bank) -> OUTBUF -> clk_out
        ^                                                                                          |
        +---- div <- COUNT(M, A) <- PRESC 4/5 <-------------------------------- clk_loc -----------+
                                                          DIV8 <----------------- clk_loc ;  mon8 -> logic
```

## 1 Results

The table gives every row of the specification as the sign-off configuration holds it, with the figure of the last whole run (`signoff run signoff/pll.toml`, report in build/signoff/pll/report.json). Every figure comes from the schematic with estimated wire loads, because no block is drawn yet. Rows whose bench comes with later work are unmet and listed in signoff/pending with their reasons.

RESULTS_ROWS

The PFD, pump and divider are treated as a timing-jitter source. Each stage's edge jitter is an estimate from its .noise at the switching bias divided by the slope at the crossing, because ngspice has no periodic noise analysis and its devices are silent in transient. Summed in power, they give the normalised floor L1Hz = 20 lg(2 pi sigma) and the predicted in-band floor L1Hz + 20 lg N + 10 lg fref (the dissertation on low-phase-noise PLL synthesizers, Sections 4.5 and 4.6).

The plots below come from the schematic at tt: the tuning curves over the pll_cal taps (doc/plots/tuning.png), the pump current against vctrl for every trim code (doc/plots/pump_iv.png) and the transistor loop after a 1 ns reference step (doc/plots/lock.png). `make plots` remakes them with doc/plots/make_plots.py.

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
