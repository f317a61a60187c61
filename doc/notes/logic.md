# Logic notes

## 1 Checks

The logic is checked in three ways, and the commands are listed in the following table. The logic bench and the reset test also run under `signoff sim signoff/pll.toml logic`, which prints failures and unknown_outputs.

| Command | What it runs | Result when clean |
|---|---|---|
| `make lint` | Verilator lint with -Wall on rtl/*.sv | no warning, none waived |
| `make synth-check` | flat Yosys synthesis with read_slang, latch and hierarchy assertions | about 4000 cells, no latch |
| `make reset-test` | Icarus reset test, 17 samples of the 35 output bits | unknown_outputs = 0 |
| `build/bin/logic_bench CHAR` | Verilated pll_ctrl closed around the loop model | one line a named check, then failures |

The reset test was shown to count a fault. A scratch copy of rtl/ whose pre flip-flop had no reset value gave unknown_outputs = 1. The synthesis check was shown to fail on a scratch copy whose read multiplexer had lost its default branch and used a plain always block. Neither copy is kept.

## 2 Trim constant

The first reset value of G (2300, or 8.98 counts) came from the design point, a Kvco of 1.5 GHz/V over a 120 mV trim span at N = 14, and not from the measured pump gain, R and Kvco. It set the trimmed crossover too high. The results with both values are listed in the following table. Crossovers are from `pllmodel figures` on the tt characterisation that benches/model.py wrote from the schematic cells with estimated wire loads, and the failed checks are from the logic bench on that file and on the synthetic one.

| G | Codes at N = 12 to 16 | Crossover at tt | Failed checks, tt | Failed checks, synthetic |
|---|---|---|---|---|
| 2300 (8.98 counts) | 4, 4, 4, 4, 3 | 1.97 to 2.67 MHz | n_change_12_16 (2.72 MHz), n_change_16_12 (2.67 MHz) | trim_code_n16, n_change_12_16 (2.50 MHz) |
| 2016 (7.88 counts) | 3, 3, 3, 3, 3 | 1.88 to 1.97 MHz | none | none |
| 1970 (7.70 counts) | 3, 3, 3, 3, 3 | 1.92 to 2.13 MHz | none | none |

The value 2016 was the g_recentred figure of the tt characterisation before the replica of pll_ea was lengthened. The reset value is now 1970, the figure that the model printed for the tt characterisation with the longer replica and C1 at 304 pF. For tests/cases/char_tt.txt, made with C1 at 198 pF, it prints 1975, 0.25% away, which picks the same codes, and the last row of the table comes from that file (`pllmodel figures tests/cases/char_tt.txt` and `signoff sim signoff/pll.toml logic`). It must follow that figure whenever the pump, R or the ring change. With the drawn pll_vco (150 fF fixed load) and the repaired pll_ea, tests/cases/char_tt.txt was made again by the model bench at tt, and `pllmodel figures` on it prints g_recentred = 1987, 0.9% above the reset value, about a thirtieth of a trim step. The codes stay 3 at every N, the crossover spans 1.98 to 2.16 MHz, and the logic bench on that file fails no check, so the reset value was left at 1970.

## 3 Lock loss in the bench

A step of the ring table within the reach of the band does not lose lock. With the synthetic characterisation at N = 14, steps of 0.8 and 1.2 times were corrected within 8 reference cycles, and no 32-cycle window read 3 counts from 4N. The bench therefore steps the ring to 0.7 times, which the band cannot follow. Lock is lost, the fourth bad window recalibrates, and the loop locks again about 3 us later.

The sticky lock_lost bit is set one cycle after lock falls, and the registered read data shows it one cycle later again. A read must therefore come at least two cycles after the lock pin falls.

## 4 Release paired with the reference

pll_sequencer raises hold with div_rst on a rising edge of the reference and lowers it on the falling edge after div_rst falls (hand-off notes, section 8). The logic bench checks this at N = 13 (A = 1) and N = 16 (A = 0) in release_paired_nN: from a cold start it runs to the rising edge on which div_rst falls, reads hold a quarter and three quarters of a period later, and reads the model's divider edges. It passes when hold is still high at a quarter period and low at three quarters, no divider edge falls between hold falling and the next reference edge, and the first divider edge after that reference edge lags it by less than 5.5 VCO cycles at N fref.

On tests/cases/char_tt.txt the clean logic passes both (first divider edge 1.43 ns after the reference edge at N = 13, 2.85 ns at N = 16). The bench was also run, outside the repository, on a scratch copy whose pll_sequencer was that of commit 53455b3, in which hold falls with div_rst. Both checks failed there: hold was low at a quarter period and a divider edge reached the released PFD before the next reference edge, the slip of the transistor hand-off (hand-off notes, section 4).
