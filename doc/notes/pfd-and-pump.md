# PFD, charge pump and loop filter

## 1 Design

The phase detector (pll_pfd) buffers ref and div with two inverters each and clocks two dynamic flip-flops on their rising edges. Each flip-flop has an arm node, precharged while its clock is low, and an output node that a three-transistor stack pulls low when the clock rises. A weak keeper holds the output through a long acquisition. A NOR of the two outputs starts the reset, which passes four inverters with 0.2 um channels before it reaches the flip-flops, so the reset pulse outlasts the pump's switching time (the dissertation on low-phase-noise PLL synthesizers, Section 4.4). hold enters the reset NOR and holds both flip-flops in reset. The true outputs (up, dn) pass two inverters and the complements (upb, dnb) a transmission gate and one inverter, so both edges of a pair cross together.

The pump (pll_cp) steers an always-on PMOS source and a cascoded NMOS sink between vctrl and a dump node. A five-transistor follower with a 70 uA tail holds the dump node at vctrl and absorbs up to 57 uA when only one switch is on. The ib port presents a diode-connected sg13_lv_pmos to vdd, and every current in the cell, the follower's tail included, is mirrored from it. The trim is three mirror stages in cascade with ratios of 5/4, 11/7 and 17/7, each stage switched by one code bit, which gives a geometric step of 1.25 without a decoder. Every mirror leg carries its own switch, scaled to the leg, so that switched and fixed legs see the same drain voltage.

The filter (pll_lf) is an rppd resistor of 4.9 kohm from vctrl to vz, 15 cap_cmim squares of 7.6 pF from vz to vss (114 pF, since the kit limits one cmim to 8 pF), and one cap_cmim of 2.3 pF from vctrl to vss. An AC run gave 116.3 pF total and 4.95 kohm at 1 MHz.

## 2 Ports

The ports follow the architecture's block table, and the pins below carry the meaning given.

| Cell | Pin | Meaning |
|---|---|---|
| pll_pfd | ref, div | compared on rising edges |
| pll_pfd | hold | high holds both flip-flops in reset |
| pll_pfd | up, upb, dn, dnb | complementary pairs to the pump switches |
| pll_cp | t2 t1 t0 | code 0 to 7, t2 the MSB |
| pll_cp | ib | 10 uA sunk by pll_bias from a diode-connected PMOS |
| pll_cp | vctrl | pump output |
| pll_lf | vctrl | filter input, internal node vz preset by benches |

## 3 Results

All figures come from the schematic at tt. They are printed by `make bench-pump_iv` (run folder build/runs/pump_iv-tt, pump at vdd = 1.14 V) and by `make bench-deadzone` (build/runs/deadzone-tt, code 4, vctrl held at 0.6 V). The pump currents per code, at vctrl = 0.6 V, are listed below.

| Code | Icp (uA) | Step ratio | Target (uA) |
|---|---|---|---|
| 0 | 11.8 | | 12.0 |
| 1 | 14.6 | 1.233 | 15.0 |
| 2 | 18.2 | 1.246 | 18.8 |
| 3 | 22.4 | 1.232 | 23.4 |
| 4 | 28.3 | 1.266 | 29.3 |
| 5 | 35.0 | 1.236 | 36.6 |
| 6 | 43.7 | 1.249 | 45.8 |
| 7 | 54.0 | 1.235 | 57.2 |

The summary figures of both benches are given in the next table.

| Figure | Value | Bench |
|---|---|---|
| icp_var_max_pct, over vctrl 0.4 to 0.8 V | 0.93 | pump_iv |
| icp_mismatch_max_pct, up against down | 1.47 | pump_iv |
| supply current at code 7, pump, follower and ib (uA) | 170 | pump_iv |
| deadzone_gain_ratio, worst of 5, 10, 20 ps against 100 ps | 0.975 | deadzone |
| deadzone_gain100_ua | 29.9 | deadzone |
| deadzone_icp_ua, plateau of a 2 ns pulse | 27.3 | deadzone |
| reset_pulse_ps, up at zero error | 429 | deadzone |
| pump_switch_ps, up at 10% to 90% of Icp | 75 | deadzone |

The pump bench runs in about 4 CPU seconds and the deadzone bench in about 47. The transfer gain sits about 10% above the plateau current at every error, and the cause has not been traced. Code 7 is 5.5% under its target, because the t0 and t2 stages run about 1.5% short of their ratios.

## 4 Dead-zone check

`make check-deadzone` runs the deadzone bench and exits non-zero with "dead zone in PFD transfer" when deadzone_gain_ratio is not above 0.8 or the reset pulse is not longer than the pump's switching time. A missing figure or a failed run also exits non-zero.

The planted fault (tests/faults/pfd_short_reset.patch) removes the four delay inverters. On a patched copy the reset pulse fell to 205 ps and the gain ratio rose to 1.14, so the check still passes and the fault is not caught. The rest of the reset loop alone takes about 200 ps, which is well above the 75 ps switching time, so removing the delay stages does not open a dead zone in this design. The small-error gain then rises 50% above the plateau current, which points to a transfer error that the check does not measure.

## 5 Design failures

- The t1 mirror stage first ran 31% over its ratio. Its NMOS units sat in weak inversion at 0.36 uA, where drain-induced barrier lowering made the leg at 0.67 V conduct far more than the diode at 0.24 V. The units were lengthened to 4 um and the legs were given a cascode from vbc, which brought the stage within 1%.
- The switched trim units first ran 12% under the fixed ones. Their series switch raised their drain voltage against the unswitched legs. Each fixed leg now has an always-on switch scaled to its units.
- The bare NMOS sink varied 8% over vctrl 0.4 to 0.8 V. A cascode biased from vbc brought the whole pump within 1%.
- The first reset path gave a 750 ps pulse, because the arm node had to discharge before the reset pull-up could win against the set stack. The stack now has a third transistor gated by rstb and the delay inverters use 0.2 um channels, which gives 429 ps.
- The first deadzone run took 234 CPU seconds with a 4 ps step limit. With a 100 ps limit and reltol of 1e-4 the figures moved by under 2% and the run takes 47 seconds.

## 6 Not done

The edge-jitter bench (pfd_jitter) has not been written. The hold input has not been exercised by a bench. No corner other than tt has been run.
