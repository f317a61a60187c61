# Clock PLL for a wide stacked-memory PHY

This IP synthesises the 600 to 800 MHz clock of a wide stacked-memory PHY from a 50 MHz reference on IHP SG13G2. It is a type-II, third-order charge-pump loop with N = 12 to 16. The filter voltage sets the supply of a three-stage inverter ring through an NMOS source-follower regulator on the 2.5 V rail, so ripple on the busy 1.2 V rail reaches the ring only through small paths. A 3-bit capacitor bank per ring node sets the band, a 3-bit geometric pump trim sets the loop gain, and a divide-by-8 tap feeds a frequency monitor.

```
ref -> PFD -> CP(trim) -> LF -vctrl-> CAL -vset-> EA + gate drive -gate-> pass (vaux) -vring-> RING(bank) -> OUTBUF -> clk_out
        ^                                                                                          |
        +---- div <- COUNT(M, A) <- PRESC 4/5 <-------------------------------- clk_loc -----------+
                                                          DIV8 <----------------- clk_loc ;  mon8 -> logic
```

## 1 Results

RESULTS_TABLE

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
