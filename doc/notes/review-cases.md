# Second review of the plan: runs

Six cases came from a second reading of the plan and the specification. Each was checked with the shortest run that shows it, or was carried into the description of the part that will hold it. All figures come from the schematic with estimated wire loads.

## 1 Results

The outcome of each case is listed below.

| Case | Outcome | Run or part |
|---|---|---|
| 1, band trimmed at one temperature end loses lock at the other | held, open | osc bench at tt, -40 C and 105 C |
| 2, vring clamp inside the calibration window | held, fixed in the regulator, clamp level checked by row vring_max | osc_sweep crossing at ss, -40 C, vdd 1.26 V |
| 3, a change of N keeps the old band and trim | held, fixed in the logic | logic bench checks n_change_12_16 and n_change_16_12 |
| 4, pass gate floats when the bias is off | held, fixed | ea_off bench, rows vring_unbiased and vring_vaux_first |
| 5, supply bench without pll_bias | held, fixed in the supply bench | supply bench, pll_bias on the rippled vdd |
| 6, lock kept on an output several percent off | held, fixed in the logic | logic bench checks monitor_fault_high and monitor_fault_low, model bench row monitor_missed |

## 2 Temperature hold (case 1)

The osc bench was run at tt with the taps lo, mid and hi at -40 C and at 105 C (`benches/osc.py --corner tt --temp -40 --taps lo,mid,hi` and the same at 105). For each N the band was chosen at one end by the three-step search at vmid, and the vset that gives 8N in the same band was read at the other end by interpolation between the taps. The results are listed below.

| N | Band (cal at -40 C) | vset at -40 C | vset at 105 C | Band (cal at 105 C) | vset at 105 C | vset at -40 C |
|---|---|---|---|---|---|---|
| 12 | 0 | 0.566 | 0.741 | 3 | 0.621 | 0.482 |
| 13 | 0 | 0.601 | 0.794 | 4 | 0.619 | 0.480 |
| 14 | 1 | 0.605 | 0.799 | 5 | 0.612 | 0.474 |
| 15 | 2 | 0.604 | 0.799 | 6 | 0.598 | 0.464 |
| 16 | 3 | 0.599 | 0.792 | 6 | 0.631 | 0.487 |

A lock point near vmid at -40 C moves by about 0.19 V to 0.79 to 0.80 V at 105 C, which is the top of the pump's compliance (0.40 to 0.80 V) and of the vset clamp. A lock point that acceptance allows near vacc_hi would need about 0.94 V and cannot be reached. The threshold replica cancels the threshold's fall with temperature but not the mobility loss. The case therefore holds. The fix (replica current shaped against mobility, acceptance taps narrowed by what remains, and a model row that trims at one end and runs at the other) stays on the pending list.

## 3 Clamp and calibration window (case 2)

pll_ea clamps in the vset domain: a third PMOS beside the vset input has its gate on 0.4 vaux, so the amplifier follows the lower of vset and that reference, and pll_cal limits vset to 2/3 vdd. Neither limit depends on Voff, so neither acts inside the window. The crossing at ss, -40 C, vdd = 1.26 V (osc_sweep with the supply raised in a copy of the deck, run outside CI) gave vring up to 1.27 V at vacc_hi and a least Kvco of 1.14 GHz/V across the window, so the trim is not corrupted. The price is that vring is no longer held at a fixed 1.20 V. It is bounded by the vset clamp of pll_cal plus Voff and, as a backup, by 0.4 vaux plus Voff (1.35 to 1.43 V). The project row vring_max now checks the first bound at every corner, both temperature ends and both supply ends (at most 1.32 V, oscillator notes, section 6).

## 4 Pass gate with the bias off (case 4)

pll_ea senses ib itself. A weak PMOS pull-up on vaux works against a mirror of ib, and when ib is missing it turns on an hv NMOS that holds the pass gate at vss. The ea_off bench (`benches/block.py ea_off`, a sign-off bench at every corner) gave vring = 1 mV with ib = 0, and a peak of 58 mV at tt while vaux rises to 2.5 V in 100 ns with vdd at 0 (59 mV at ss and 54 mV at ff). Both are rows of the project's configuration, at most 0.2 V.

## 5 Cases carried into later parts (3, 5, 6)

The rules below were carried into the parts that hold them, and the checks named in section 1 cover them.

| Case | Rule |
|---|---|
| 3 | any change of N clears lock, asserts hold and pre and restarts from the band search; the logic bench changes N in lock and checks the bandwidth after |
| 5 | the supply bench holds pll_bias on the rippled vdd, feeding every bias port |
| 6 | a valid monitor fault clears lock and starts recalibration; the logic bench holds the output 2.5% off target |
