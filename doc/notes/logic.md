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

With the reset value of G (2300, or 8.98 counts), the logic bench on the synthetic characterisation picks code 4 at N = 16, where the model's ideal code is 2.82. The check trim_code_n16 fails, and after a change from N = 12 to 16 the crossover is 2.50 MHz, just outside the window. Codes at N = 12 to 15 are within one of the ideal. The reset value was derived from the design point (Kvco of 1.5 GHz/V over a 120 mV trim span at N = 14) and not from the measured pump gain, R and Kvco. On the same file the model gives g_recentred = 1954 (7.63 counts), 15% below the reset value. The fix is to set GAIN_DEFAULT of pll_ctrl to the g_recentred figure of `pllmodel figures` on the tt characterisation.

## 3 Lock loss in the bench

A step of the ring table within the reach of the band does not lose lock. With the synthetic characterisation at N = 14, steps of 0.8 and 1.2 times were corrected within 8 reference cycles, and no 32-cycle window read 3 counts from 4N. The bench therefore steps the ring to 0.7 times, which the band cannot follow. Lock is lost, the fourth bad window recalibrates, and the loop locks again about 3 us later.

The sticky lock_lost bit is set one cycle after lock falls, and the registered read data shows it one cycle later again. A read must therefore come at least two cycles after the lock pin falls.
