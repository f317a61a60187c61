# Loop values

## 1 Loop

The loop is a type-II, third-order charge-pump loop. Its open-loop gain is

    G(s) = Icp Kvco Z(s) / (N s) x 1/(1 + s/wreg) x exp(-s Td)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2/(C1 + C2)))

with Kvco in Hz/V, a regulator pole wreg at 40 MHz and a loop delay Td of 11 ns. The loop bandwidth is the open-loop unity-gain frequency (the dissertation on low-phase-noise PLL synthesizers, Section 2.4.3). Between the zero and the third pole |Z| is close to R C1/(C1 + C2), so the crossover is approximately fc = Icp Kvco R / (2 pi N).

Note that the 11 ns delay already contains the regulator, and the 40 MHz pole is applied on top of it. The regulator is therefore counted twice, which makes the margins below slightly pessimistic.

## 2 Design point

The filter is set at the geometric centre of the trim. The inputs are listed in the following table.

| Quantity | Value |
|---|---|
| Icp | 12 uA x 1.25^3.5 = 26.2 uA |
| N | 14 |
| Kvco | 1.2 GHz/V |
| fc | 2.0 MHz |
| zero, third pole | fc / 7, 7 fc |

The approximate crossover gives R = 2 pi N fc / (Icp Kvco) = 5.60 kohm. Solving |G(j 2 pi fc)| = 1 exactly, with the zero at fc/7 (R C1 = 7 / (2 pi fc)) and the third pole at 7 fc (R C1 C2/(C1 + C2) = 1 / (7 x 2 pi fc)), gives the values below.

| Component | Recomputed | Starting value | Difference |
|---|---|---|---|
| R | 5.72 kohm | 4.9 kohm | +17% |
| C1 | 97.4 pF | 114 pF | -15% |
| C2 | 2.03 pF | 2.3 pF | -12% |

The starting values give a crossover of 1.73 MHz at N = 14 and the centre code. They give 2.0 MHz at N = 12, so they appear to have been set for the lowest division ratio. The zero (286 kHz) and the third pole (14.0 MHz) barely move with the correction, because R C1 and R C2 stay within 3% of their starting products.

## 3 Phase margin

The trim moves Icp, and with it the crossover, while R, C1 and C2 stay fixed. The margins of the recomputed filter follow.

| Crossover | Icp needed (N = 14) | Phase margin | Without delay and regulator |
|---|---|---|---|
| 1.5 MHz | 19.4 uA | 65.0 deg | 73.1 deg |
| 2.0 MHz | 26.2 uA | 63.0 deg | 73.7 deg |
| 2.5 MHz | 33.1 uA | 59.9 deg | 73.4 deg |

At 2.5 MHz the delay takes 9.9 deg and the regulator pole 3.6 deg. Both ends keep more than the 55 deg that the specification requires.

## 4 Trim constant

The logic counts the frequency difference dfreq between the trim taps vtrim_lo and vtrim_hi and picks the code that brings 1.25^code x dfreq closest to g x N. With dfreq = Kvco x dV, where dV is the trim-tap span (about 120 mV at typical), the chosen code gives

    fc = 12 uA x 1.25^code x Kvco x R / (2 pi N) = 12 uA x g x R / (2 pi dV)

so the bandwidth no longer depends on Kvco or N. g is set so that the design point of section 2 gives the centre code 3.5:

    g = 1.25^3.5 x 1.2 GHz/V x 0.12 V / 14 = 22.46 MHz

At N = 16 the ideal code is 3.5 + log(16/14)/log(1.25) = 4.1. If the trim span of pll_cal at typical moves away from 120 mV, g must be scaled with it, because dV and R come from the same rppd type but not the same value. The loop bench uses g = 22.46 MHz.

## 5 Filter as built

The transistor oscillator gives Kvco = 1.69 GHz/V between the trim taps in band 5 at tt, above the 1.2 GHz/V of the design point, and the trim then picks code 3 at N = 16. The crossover of the built loop is about Icp R Kvco / (2 pi N) = 22.4 uA x 4.9 kohm x 1.69 GHz/V / (2 pi x 16) = 1.85 MHz, inside the 1.5 to 2.5 MHz window, so R stays at 4.9 kohm and C2 at 2.3 pF.

C1 was raised from 114 pF to 304 pF (40 cmim cells of 7.6 pF), in two steps. With the zero 6.4 times below crossover, the first whole transistor loop left a slow tail of -151 ps after the 1 ns phase step, which decays with about R C1 and kept the error outside 100 ps until 720 ns after the step (lock_cycles = 24, 31.5 CPU minutes, over the 25 allowed). Behavioural loops with ideal filters of 114, 160 and 200 pF and the same R gave tails of -110, -80 and -64 ps and settled 460, 160 and 180 ns after the step, so C1 was first set to 198 pF. The transistor loop with 198 pF still undershot to -103 ps, because its tail scales more weakly with C1 than the behavioural one, and it held only 19 cycles in the first closed run. C1 then went to 304 pF, which puts the zero about 17 times below crossover and adds phase margin. The tail is set by the product of crossover and R C1, and the precharge time by R C1, so a smaller tail always costs precharge time: 6.9 us at tt with 304 pF. The filter takes about 130,000 um2 of cap_cmim more than the plan's 76,000 um2.

Part of the error that was read as the tail was the static phase offset of the PFD and pump, which was 55 to 67 ps at tt and about 120 ps at ss before the PFD fix (see the PFD and pump notes, section 6). That is why the transistor tail shrank more weakly with C1 than the behavioural one. With the fix the tt loop settles at -18 ps and shows no undershoot beyond it.

## 6 C1 weighed again

With the static offset fixed, C1 was weighed again with the loop model against its area and the precharge time. The model was run on the tt characterisation (tests/cases/char_tt.txt) with only the c1_f record changed, by `pllmodel figures` and by `pllmodel step` at N = 16, band 5, code 3, vctrl 0.5976 V and a 1 ns step. The precharge curve of that file was measured with 304 pF, so the lock times of the smaller values are pessimistic. The results are listed below.

| C1 (pF) | Deepest undershoot after the step (ps) | Cycle it settles inside 100 ps | pm_min_deg | lock_time_us |
|---|---|---|---|---|
| 150 | -68.7 | 7 | 65.8 | 13.78 |
| 200 | -51.2 | 7 | 67.2 | 13.78 |
| 250 | -40.0 | 7 | 68.1 | 14.22 |
| 304 | -31.8 | 7 | 68.6 | 15.08 |

The undershoot grows as C1 falls but stays well inside the 100 ps window at 200 pF, the crossover does not move, and the phase margin falls by 1.4 deg. The precharge time scales with R C1 and sets the lock time at ss, where the model bench had given 18.5 us against 20 us with 304 pF. C1 is therefore 198 pF (26 squares of 7.6 pF), which saves about 70,800 um2 of cap_cmim. The change was checked on the transistors and the model at the corners that bear on it (schematic with estimated wire loads):

| Run | Figure with 304 pF | Figure with 198 pF |
|---|---|---|
| `signoff sim signoff/pll.toml model --corner ss`, lock_time_us | 18.5 | 14.46 |
| same run, bw_min_mhz, bw_max_mhz, pm_min_deg | 1.87, 2.21, 66.1 | 1.82, 2.11, 65.7 |
| `signoff sim signoff/pll.toml loop --corner ff`, lock_cycles | 27 | 27 |
| same run, final_error_ps | -58.9 | -60.5 |
| same run, model_error_pct | 8.3 | 8.2 |

The tail of the transistor step at ff is unchanged within 2 ps, because the settled error there is the static offset and not the type-II tail.
