# PFD, charge pump and loop filter

## 1 Design

The phase detector (pll_pfd) buffers ref and div with two inverters each and clocks two dynamic flip-flops on their rising edges. Each flip-flop has an arm node (au, ad) that is precharged while its clock is low, and an output node (bu, bd) that a two-transistor stack of clock and arm pulls low on the rising edge. The reset pulls the arm node low through a series pair gated by both flip-flop outputs. A low arm node opens the set stack and turns on a PMOS that pulls the output node high, and it stays low until the clock falls, so the reset is latched and the flip-flop cannot set again on the same edge. A weak keeper holds each output node through a long acquisition. hold blocks the precharge and pulls both arm nodes low, which holds both flip-flops in reset.

The reset pairs take the flip-flop outputs through two delay inverters per side. The first has a 0.4 um NMOS that slows its falling edge, so the reset pulse outlasts the pump's switching time (the dissertation on low-phase-noise PLL synthesizers, Section 4.4). Without the delay stages the loop is three transitions long (output node, flip-flop output, arm node), which gives an output pulse of about 80 ps at tt. The outputs are buffered by one small inverter (ua, da), so the output load stays off the reset loop. From there the true outputs (up, dn) pass a transmission gate and one inverter and the complements (upb, dnb) two inverters, so both edges of a pair cross together. The cell has 60 devices.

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

Note that a flip-flop whose clock is high when hold falls sets at once, because its arm node was precharged during hold. This gives at most one phase error of less than a reference period at the start of acquisition.

## 3 Results

All figures come from the schematic at tt. The pump currents per code are printed by `make bench-pump_iv` (run folder build/runs/pump_iv-tt, pump at vdd = 1.14 V, vctrl = 0.6 V) and are listed below. The pump cell was not changed in this revision.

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

The PFD figures are printed by `make bench-deadzone` (build/runs/deadzone-tt, code 4, vctrl held at 0.6 V, with the weaker da pull-up of section 6), `make bench-pfd_hold` and `make bench-pfd_jitter`, and are given in the next table.

| Figure | Value | Bench |
|---|---|---|
| icp_var_max_pct, over vctrl 0.4 to 0.8 V | 0.93 | pump_iv |
| icp_mismatch_max_pct, up against down | 1.47 | pump_iv |
| deadzone_gain_ratio, worst of 5, 10, 20 ps against 100 ps | 1.048 | deadzone |
| deadzone_gain100_ua | 30.9 | deadzone |
| deadzone_gain5_ua | 33.1 | deadzone |
| deadzone_icp_ua, plateau of a 2 ns pulse | 27.3 | deadzone |
| deadzone_offset_fc, charge at zero error | 0.027 | deadzone |
| reset_pulse_ps, up at zero error | 283 | deadzone |
| pump_switch_ps, up at 10% to 90% of Icp | 91.5 | deadzone |
| hold_up_max_v, hold_dn_max_v, ref and div toggling | below 0.1 mV | pfd_hold |
| released_up_max_v, after hold falls | 1.22 | pfd_hold |

The reset pulse and switching time were also taken at the other corners with a short scratch deck of the same PFD, pump, drivers and wires (one comparison at zero error and one 2 ns pulse). They are given below and have not been run with the deadzone bench.

| Corner | Reset pulse at up (ps) | Pump switching (ps) | Reset pulse without delay (ps) |
|---|---|---|---|
| tt | 309 | 91 | 99 |
| ss | 437 | 119 | 88 |
| ff | 217 | 72 | 75 |

The scratch deck used a 0.5 um delay NMOS for the first two columns, and the cell now has 0.4 um, which gave 285 ps at tt in the deadzone bench. Without the delay stages the later output of the pair does not reach half supply at any of the three corners.

The deadzone bench runs in about 60 CPU seconds, pfd_hold in 4 and pfd_jitter in about 70.

## 4 Edge jitter

pfd_jitter estimates the jitter of the PFD and pump from .noise and slopes, as in the dissertation on low-phase-noise PLL synthesizers, Sections 4.5 to 4.7. ngspice devices are silent in transient, so these are estimates and no random jitter was simulated. Each logic stage on the signal path is repeated in the deck with the sizes of the cell, its input held at its switching point by a DC source (found by a DC sweep to half supply) and its next stage attached as load. Its output noise is integrated from 1 MHz to 100 GHz and divided by the slope of the same node in pll_pfd, taken from 40% to 60% of vdd in a transient at zero error. No check ties the replicas to the cell, so a change of the cell must be made in the replicas as well. The keeper of the flip-flop replica has its gates held at vss, because qu is still low at the crossing and a closed keeper loop latches the DC sweep.

The pump's share follows Section 4.6.2. A pump that is on for tau in every period T gives an average noise density of S_on tau / T, and referring this to the input with the gain Icp / 2 pi gives

sigma_cp^2 = S_on tau / Icp^2

where S_on is the one-sided output noise current density with both halves on, taken from .noise at 1 MHz with vctrl held at 0.6 V, tau is the mean of the up and dn widths at zero error, and Icp is the mean of the DC up and down currents. The worked example in Section 4.7.1 quotes 1.2 ps for gm = 3 mS, tau = 3 ns and Icp = 1 mA, while this expression gives 0.32 ps for those values. The equation itself did not survive the text copy of the dissertation, so the difference could not be resolved. Each pump in the bench has its own pll_bias, loaded on its other outputs with the input diodes of pll_cal and pll_ea, so the noise of the bias is included.

The figures printed by `make bench-pfd_jitter` at tt (build/runs/pfd_jitter-tt) with an ideal, noiseless 10 uA sink on ib are listed below, each side in signal order. The stage figures did not change with the real bias (section 10).

| Stage (ref side) | sigma (fs) | Stage (div side) | sigma (fs) |
|---|---|---|---|
| ref1 | 124 | div1 | 146 |
| clkr | 123 | clkd | 129 |
| bu | 151 | bd | 152 |
| qu | 109 | qd | 104 |
| ua | 209 | da | 226 |
| ub | 165 | dt (transmission gate) | 125 |
| upb | 141 | dn | 201 |

The totals, summed in power, are given in the next table.

| Figure | Value |
|---|---|
| sigma_pfd_fs, both sides | 578 |
| sigma_cp_fs | 6573 |
| cp_noise_pa_rthz, both halves on, 1 MHz | 10.6 |
| cp_on_ps | 316 |
| cp_icp_ua | 28.6 |

The pump dominates. Its sigma gives L1Hz = 20 lg(2 pi sigma) of about -207.6 dBc/Hz, against the -215 dBc/Hz that the architecture's jitter budget gives to PFD, pump and dividers together. The density at 1 MHz contains the flicker noise of the mirrors and the 4.8 times gain from the sink reference to the output, so a shorter reset pulse or a quieter mirror would be the next step. The PFD alone gives about -229 dBc/Hz.

## 5 Dead-zone check

`make check-deadzone` runs the deadzone bench and exits non-zero with "dead zone in PFD transfer" when deadzone_gain_ratio lies outside 0.8 to 1.25 or the reset pulse is not longer than the pump's switching time. A missing figure or a failed run also exits non-zero. The bound is two-sided because a short reset can raise the small-error gain as well as lower it.

The planted fault (tests/faults/pfd_short_reset.patch) removes the two delay stages and wires the reset pairs to the flip-flop outputs. In the deadzone bench at tt the reset pulse at up fell to 77.9 ps against a switching time of 91.4 ps, and the gain ratio rose to 1.57, with the 5 ps gain at 160 uA and the 100 ps gain at 71 uA. The later output of a pair no longer forms near zero error, so the transfer is no longer linear there.

## 6 Design failures

- The t1 mirror stage first ran 31% over its ratio. Its NMOS units sat in weak inversion at 0.36 uA, where drain-induced barrier lowering made the leg at 0.67 V conduct far more than the diode at 0.24 V. The units were lengthened to 4 um and the legs were given a cascode from vbc, which brought the stage within 1%.
- The switched trim units first ran 12% under the fixed ones. Their series switch raised their drain voltage against the unswitched legs. Each fixed leg now has an always-on switch scaled to its units.
- The bare NMOS sink varied 8% over vctrl 0.4 to 0.8 V. A cascode biased from vbc brought the whole pump within 1%.
- The first PFD gave a 750 ps pulse, because the arm node had to discharge before the reset pull-up could win against the set stack.
- The second PFD reset through a NOR of the output nodes, four delay inverters and a NOR with hold, and gave 429 ps. Its loop without the delay took about 200 ps, so removing the delay left the pulse above the 75 ps switching time and the planted fault was not caught. The reset now acts on the arm nodes through series pairs gated by the flip-flop outputs, which shortens the loop to three transitions.
- A first rework with an AOI gate driving a shared rstb line still took about 175 ps without the delay, because the AOI and the flip-flop output each drove several gates, the output buffers among them. Moving the reset into the arm nodes and adding the small ua and da buffers brought it to about 80 ps.
- A 1 um delay NMOS gave a 900 ps pulse. 0.4 um gives 285 ps at tt.
- The first whole transistor loop at ss settled with a static phase error of -111 to -122 ps (divider ahead), so it never held within 100 ps, and tt and ff sat near -55 ps. The deadzone bench gave a charge of 1.74 fC at tt and 2.50 fC at ss per comparison at zero error (code 4). A copy of the pump with 0 V sources in its switch drains showed that the charge comes from conduction time, not from charge injection. Each steering pair breaks before it makes, so its source node passes the current on from the opening of the dump switch to the opening of the main one. The up window ends on the late rising edge of upb and the dn window on the falling edge of dn, and up conducted 75 ps longer than dn at ss, code 4 (431.8 against 356.6 ps). The pull-up of the da inverter was halved to 0.3 um, which delays the end of dn and dnb by one gate at every corner. The deadzone bench then gave 0.002, 0.001 and -0.053 fC at code 2 and 0.027, -0.054 and -0.027 fC at code 4 (tt, ss, ff), with the reset pulse at 283, 399 and 198 ps against switching times of 92 to 125 ps and gain ratios of 1.02 to 1.13. With equal 20 fF loads on ref and div in place of the bench's 20 and 30 fF, the same change leaves -0.6 to -1.15 fC, so part of the correction cancels the slower divider edge. Two other fixes were tried and dropped: skewed output inverters for make-before-break added about -1.2 fC of charge that does not scale with the code, and a weak pull-down that delayed the start of up shortened the up pulse and raised the gain ratio to 1.22 at ff, code 2.
- The first deadzone run took 234 CPU seconds with a 4 ps step limit. With a 100 ps limit and reltol of 1e-4 the figures moved by under 2% and the run takes about 60 seconds. A run with a 20 ps limit gave the same 100 ps gain (30.49 uA) and a 5 ps gain within 1%.

## 7 Transfer gain against the pump current

The transfer gain sits above the 2 ns plateau current at every error (30.5 uA at 100 ps and 32.6 uA at 5 ps, against 27.2 uA). The DC currents at vdd = 1.2 V, code 4 and vctrl = 0.6 V are 28.6 uA up and 28.5 uA down (operating point in a scratch deck), so part of the difference lies in the plateau figure. While only one switch is on, the follower lets the dump node drift by about 15 mV/ns toward its 40 mV offset at that imbalance, and the drift reaches vctrl through the gate capacitance of the follower's input pair. The plateau therefore reads about 5% below DC. With four times the dump capacitance the plateau rose to 28.1 uA while the 100 ps gain stayed at 30.3 uA, so the follower is not the cause of the gain excess.

The remaining excess over DC (7% at 100 ps, 14% at 5 ps) has not been traced to a device. The output current overshoots after each turn-on (46 uA at 100 ps, 31 uA at 200 ps, 28.3 uA at 300 ps after up rises) and settles over a time close to the reset pulse, so a longer pulse ends where the current is still above Icp. This fits the excess being largest at small errors, but it has not been confirmed. The plateau measurement in the bench has not been corrected.

## 8 Not done

The deadzone bench has been run at tt, ss and ff for codes 2 and 4, and pump_iv at tt and ss. pfd_jitter has been run at tt only, and its table in section 4 holds the weaker da pull-up, which has its own replica stage. The pump's on-time grew from 278 to 316 ps with the later end of dn. The loop filter was not changed and not rerun. The cause of the gain excess in section 7 is open. No crossing of the corners has been run.

## 9 Pump bench at ss and ff

The pump bench was run once at each outer corner with `make bench-pump_iv CORNER=ss` and `CORNER=ff` (run folders build/runs/pump_iv-ss and pump_iv-ff). The bench then held the pump at vdd = 1.14 V with an ideal 10 uA sink on ib at every corner, so only the models and the temperature changed. It now takes ib from pll_bias (section 10). All figures come from the schematic and are given in the following table.

| Figure | ss, 105 C | ff, -40 C |
|---|---|---|
| Icp at vctrl = 0.6 V, code 0 (uA) | 12.48 | 11.58 |
| Icp at vctrl = 0.6 V, code 7 (uA) | 55.13 | 53.43 |
| step ratio, least and largest | 1.220, 1.262 | 1.234, 1.267 |
| icp_var_max_pct, over vctrl 0.4 to 0.8 V | 1.28 | 1.03 |
| icp_mismatch_max_pct, up against down | 1.99 | 1.58 |

Both corners hold the current within 5% over the compliance window. With pll_bias in place of the ideal sink the currents follow the bias, as the characterisation notes give.

## 10 Pump benches on pll_bias

The pump_iv, deadzone and pfd_jitter benches now take ib from pll_bias, one bias for each pump copy, with the input diodes of pll_cal and pll_ea on its other outputs. The pump_iv bench runs its bias at the pump's 1.14 V. The figures below were printed by `benches/run_deck benches/blocks/NAME.sp --corner tt` on commit 34a0f6a with the ideal 10 uA sink and on commit a3292a3 with pll_bias, and come from the schematic.

| Figure | Ideal sink | pll_bias |
|---|---|---|
| Icp at vctrl = 0.6 V, code 0 (uA) | 11.82 | 11.98 |
| Icp at vctrl = 0.6 V, code 7 (uA) | 54.03 | 54.73 |
| icp_var_max_pct | 0.93 | 0.94 |
| icp_mismatch_max_pct | 1.47 | 1.48 |
| step ratio, least and largest | 1.232, 1.266 | 1.232, 1.266 |
| sigma_pfd_fs | 578.4 | 578.3 |
| sigma_cp_fs | 6573 | 6939 |
| cp_noise_pa_rthz, both halves on, 1 MHz | 10.57 | 11.61 |
| cp_icp_ua | 28.56 | 29.73 |
| cp_on_ps | 315.7 | 315.6 |

The bias adds its own noise to the pump's output, 10 % in density, and the pump's sigma rises by 5.6 % to 6.94 ps. The model bench takes sigma_cp from the same deck at its corner, so its jitter figures include the bias noise. `make check-deadzone` at tt on commit a3292a3 gave deadzone_gain_ratio = 1.048, a reset pulse of 283 ps and a switching time of 91 ps, as with the ideal sink. With the planted fault pfd_short_reset applied to a copy of the same commit it gave 1.380, 67.5 ps and 91.1 ps and stopped with "dead zone in PFD transfer", so the fault is still caught. The deadzone bench was not run at ss and ff, and pump_iv and pfd_jitter only at tt.
