# pllmeas measurement tool

## 1 Design

pllmeas measures the waveforms and tables that the benches write and prints every figure as a `name = number` line. The measurements are kept in a small C++17 library (model/src) that the loop model can link as well. The command-line front end is model/tools/pllmeas.cpp, and the tests are in model/tests. Only the standard library is used.

`make build` compiles the library and the tool into build/bin/pllmeas with `g++ -std=c++17 -O2 -Wall -Wextra`. `make test` also builds build/bin/pll_tests and runs it, and the last line it prints is `N passed, N failed`.

## 2 Input files

A waveform file is ngspice `wrdata` output written with `set wr_singlescale` and `set wr_vecnames`. The first line holds the column names and every later line holds one number per column. The first column is taken as time. A signal is found by its exact header name, ignoring case, so `v(xdut.div)` must be given as written in the header and not as `xdut.div`. Blank lines and lines starting with `#` are skipped, which lets generated test files carry a comment line. Time must not decrease, because a file holding several plots would otherwise be read as one record.

A band table holds one band a line as `band v_lo v_hi f_lo_hz f_hi_hz`. A `#` starts a comment anywhere on a line.

## 3 Subcommands

The subcommands and the figures they print are listed in the following table. Times are in seconds, voltages in volts and frequencies in hertz unless the name of the figure says otherwise.

| Command | Figures |
|---|---|
| `pllmeas edges FILE SIGNAL --vth V [--falling] [--from T] [--to T]` | `edge`, one line per crossing |
| `pllmeas freq FILE SIGNAL --vth V [--from T] [--to T]` | `freq_hz`, `period_s`, `cycles` |
| `pllmeas phase FILE REF DIV --vth V [--vth-div V] [--from T] [--tol S] [--series OUT]` | `pairs`, `lock_cycles`, `settled`, `settle_time_s` (only when settled), `final_error_s`, `peak_error_s` |
| `pllmeas bands TABLE` | `cover_low_mhz`, `cover_high_mhz`, `overlap_pct`, `kvco_max_ghz_v`, `kvco_min_ghz_v` |
| `pllmeas program N --modulus P` | `m`, `a` |
| `pllmeas trim --dfreq HZ --n N --g HZ` | `code`, `ratio_error_pct` |
| `pllmeas l1hz --n N --fref HZ --sigma S [--sigma S ...]` | `sigma_fs`, `l1hz_dbc`, `floor_predicted_dbc` |
| `pllmeas agreement MODEL_SERIES TRANSISTOR_SERIES --step S` | `model_error_pct`, `compared_cycles`, `worst_cycle` |

## 4 Measurement rules

An edge is the time at which the signal crosses the threshold, found by linear interpolation between the two samples on either side. A sample that lands exactly on the threshold belongs to the side the signal came from, so a flat top at the threshold gives no extra edge. The window given by --from and --to applies to the crossing times.

The frequency is taken from the mean of the whole rising-to-rising periods inside the window, that is the span from the first to the last rising edge divided by the number of periods between them.

The phase error of a cycle is t_div - t_ref, which is positive when the divider edge lags. Every rising reference edge after --from is paired with the nearest rising divider edge. The divider threshold is --vth-div when given and --vth otherwise. A divider edge more than half the mean reference period away leaves that cycle unpaired, and an unpaired cycle counts as out of tolerance. A reference edge within half a period of either end of the record is skipped, because its divider edge may lie outside the record. `lock_cycles` counts the consecutive paired cycles at the end of the record whose error is within --tol (100 ps by default). `settled` is 1 when that count is at least one, and `settle_time_s` is then the reference edge that starts the final run. `final_error_s` is the error of the last paired cycle. `peak_error_s` is the signed error of the largest magnitude over all paired cycles. --series writes one `t_ref error` line per paired cycle.

The band figures treat each band as the frequency interval between f_lo and f_hi. `cover_low_mhz` and `cover_high_mhz` are the ends of the widest contiguous stretch of the union of the intervals. `overlap_pct` is the least, over neighbouring band numbers in the table, of the shared part of the two intervals as a share of the narrower one, and is negative where the bands leave a gap. The gain of a band is (f_hi - f_lo)/(v_hi - v_lo), and the largest and smallest are printed.

`program` returns M = floor(N/P) and A = N mod P for a P/P+1 pulse-swallow divider, with N = P M + A. The swallow count runs inside the program count, so N is rejected when A exceeds M (N = 11 with P = 4 gives A = 3 and M = 2).

`trim` chooses the pump code from 0 to 7 that brings 1.25^code x dfreq closest to g x N in log ratio, and `ratio_error_pct` is 100 (1.25^code x dfreq / (g x N) - 1) for that code. The log ratio is used because the trim steps are geometric.

`agreement` compares the phase-error response of the loop model with that of the transistor loop after the same phase step S. Each series file holds one `t_ref error` line per reference cycle, as `phase --series` and `pllmodel step` write them, and both must begin at the step cycle, because the cycles are paired by their index from the first line. Only the cycles k at which the transistor's error e_t(k) is at least 20% of |S| are compared. `model_error_pct` is the largest |e_m(k) - e_t(k)| / |e_t(k)| over those cycles, in percent, and `worst_cycle` is its index. On a second-order type-II response with the zero a factor of 7 below a 2 MHz crossover, a model with 1.3 times the loop gain scores 39%. A series without cycles, a time that does not increase, no cycle that reaches 20% of the step, or a transistor cycle that reaches it after the model series has ended is an error.

`l1hz` sums the edge jitters in power. Each --sigma is given in seconds, and `sigma_fs` is printed in femtoseconds. The normalised floor is L1Hz = 20 lg(2 pi sigma) with sigma in seconds, and the predicted in-band floor is L1Hz + 20 lg N + 10 lg fref, as derived in the dissertation on low-phase-noise PLL synthesizers, Section 4.5.

## 5 Errors

A missing file, a missing column, an unreadable line, too few edges, an unknown option, a missing required option or any other bad input makes pllmeas print a message on stderr and exit with status 1. No figures are printed in that case. `edges` needs at least one crossing, and `freq` and `phase` need at least two rising edges of the signal or reference. The message names the file and line where it applies, for example `garbled.txt:5: cannot read '1.2000O000e+00' as a number`.

## 6 Tests

The test program runs on synthetic edges built in memory and, end to end through pllmeas, on the files in tests/cases. Those files are written by model/tests/make_cases.py (`python3 model/tests/make_cases.py tests/cases`), which states so in their first line. Their edges are straight ramps whose corners are all sample points, so interpolation recovers the designed times exactly. The case files are listed in the following table.

| File | Contents | Known answer |
|---|---|---|
| lock.txt | 50 MHz reference at 1.2 V and a 1.0 V divider over 30 cycles, divider error from +1 ns down to 5 ps | with --vth-div 0.5, 30 pairs, 23 lock cycles at 100 ps from 155 ns, 19 at 50 ps, peak +1 ns |
| vco.txt | 700 MHz sine sampled 40 times a cycle | 700 MHz over 19 cycles |
| bands.txt | four overlapping bands listed out of order | 520 to 1260 MHz, least overlap 23.8%, 0.6 to 1.2 GHz/V |
| bands_gap.txt | three bands with a 40 MHz gap | 800 to 1000 MHz, overlap -36.4% |
| garbled.txt | a letter O in place of a zero on line 5 | exit status 1 |

The agreement tests write their series into the scratch folder and check an unchanged series (0%), a 30 ps offset (12%, and 13.1% with the files swapped), cycles under 20% of the step, a worst cycle early and late, the 1.3 times loop gain, and a missing, garbled, short or empty file.

Values in the tests are kept clear of the tolerance limits, because an error that sits exactly on --tol can fall either side after the file is printed with eight digits.
