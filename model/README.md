# pllmeas measurement tool and pllmodel loop model

## 1 Design

pllmeas measures the waveforms and tables that the benches write and prints every figure as a `name = number` line. The measurements are kept in a small C++17 library (model/src) that the loop model can link as well. The command-line front end is model/tools/pllmeas.cpp, and the tests are in model/tests. Only the standard library is used.

`make build` compiles the library and the tool into build/bin/pllmeas with `g++ -std=c++17 -O2 -Wall -Wextra`. It also Verilates rtl/*.sv (top pll_ctrl, into build/obj/vlt, compiled with the same flags) and links it with the loop model of sections 7 to 11 into build/bin/pllmodel. `make test` also builds build/bin/pll_tests and runs it, and the last line it prints is `N passed, N failed`.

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

## 7 Loop model

pllmodel is an event-driven simulator of the whole loop around the Verilated pll_ctrl. The analog blocks are taken from a characterisation file of one corner (section 8), and every control pin comes from the logic. The events are the reference edges, the PFD inputs and its reset, the divider edges and the mon8 edges. The logic is evaluated on every reference edge (both levels of clk) and on every mon8 edge, each at its own time, so the mon8 counter sees a clock that is asynchronous to clk as on the chip.

The blocks follow the equations below, with t_err = t_div - t_ref.

| Block | Model |
|---|---|
| PFD | tri-state: ref sets up, div sets dn, both set clears both after reset_s; hold, pd or a held PFD keeps both low, and the reference edge on which hold falls is never counted |
| Static offset | the PFD sees div shifted so that the net charge per cycle is zero at t_err = offset_s, mismatch of the overlap included |
| Pump | up alone gives k Iup(code, vctrl), dn alone -k Idn(code, vctrl), both give Iup - Idn; linear in vctrl between the measured points and flat outside them |
| Pump gain | k = pump_gain(code) / ((Iup + Idn)/2 at gain_vctrl) for the first break of a pulse that opens alone, then the same with the wide slope of pump_wide, so that dQ/dt_err per cycle follows both measured lines |
| Filter | R in series with C1, C2 shunt, solved exactly for a constant current between events |
| Precharge | while pre is high vctrl (and the C1 node) follows the measured curve, started at the point of the curve that equals vctrl when pre rises (0 V at power-up) |
| pll_cal | vset is vctrl or the tap that sel selects, limited to 0 V and vclamp |
| Regulator | first-order lag of vset with tau equal to the area above the measured step response, tau = integral of (1 - step) dt |
| Ring | measured frequency against vset per band, monotone cubic (Fritsch-Carlson) between the points and extrapolated linearly with the end slopes, for a band with at least 5 points (a band with fewer gives only the frequency of a point within 1 mV, section 8) |
| Divider | held with no edge while div_rst is high; rst is sampled on the first rising clk_loc edge after it falls (clk_loc rises at whole VCO phases) and reaches the clock gate on the falling edge after that, and the first div edge follows the N-th rising edge counted from the sampling one, then one every N VCO cycles, N counted on the chain model of pll_presc and pll_count (divider.hpp) |
| mon8 | one rising edge every 8 VCO cycles, both levels delivered to the logic |

The logic's pins move on the rising reference edge, except that hold and div_rst fall 225 ps after it (release_pin_delay, the logic's clock-to-pin delay to the middle of the pin edge, as in the hand-off deck). The divider's release is taken at that instant, and reference edges whose PFD time falls before it are dropped, so the PFD offset shift never lets the released PFD count the edge of the release. The reference has a duty cycle of 50% unless set_reference_duty gives another. Only the logic sees its falling edge.

The chain model steps pll_presc (q1 q2 q3, q1' = not q2 and not q3, q2' = q1, q3' = q2 and mc, pout = not q2) and pll_count (c from M down to 1, mc = c <= A below 4, div = the terminal count one pout edge late) one clk_loc edge at a time. While rst is high the counter holds c = M with div low and mc = [A > 0], and the prescaler, gated by rst sampled on a rising edge and passed on at the falling edge after it, holds [A = 0]00, one clock into the cycle that follows a div edge in steady state. With the sampling edge that cycle lasts 4 + [A > 0] clocks, so the first count from the sampling edge is exactly 4M + A.

The VCO phase is integrated with the frequency of the regulator output. Each step is at most one eighth of a VCO period and ends at the next event. Within a step the regulator is solved exactly for a vset ramp, the frequency is taken as linear in time, and a divider or mon8 edge is placed by solving the resulting quadratic for the phase. A cold start at 800 MHz, with its 5 us held after the lock flag, takes about 0.03 s of CPU time, and the whole `figures` command about 2.5 s.

The pump current is evaluated at the start of each pump interval and held for it. Where C2 is zero, vctrl steps by I R when the current changes, and where the regulator record gives no lag, vring steps with it, so that a step boundary never smears the jump. The ring extrapolation matters only outside the measured vset span, for example when vctrl runs away during acquisition. A ring frequency below zero is taken as a stopped ring.

## 8 Characterisation file

The file holds one record a line, a keyword followed by numbers in SI units. A `#` starts a comment, and blank lines are skipped. The records are listed in the following table. Which of them a command needs is given in the last column and in section 9.

| Record | Values | Required |
|---|---|---|
| corner | name | once |
| fref, vdd | Hz, V | once each |
| tap | vacc_lo, vmid, vacc_hi, vtrim_lo, vtrim_hi or vclamp, then V | each name once |
| ring | band 0 to 7, vset (V), frequency (Hz) | at least 1 point every band, frequency rising with vset |
| pump | code 0 to 7, vctrl (V), Iup (A), Idn (A) | at least one point every code, except for `search` |
| pump_gain | code, charge per cycle over t_err near zero error (A) | at least one code, with its pump_wide; a code used without them fails (section 8), except for `search` |
| pump_wide | code, the same slope beyond the break (A), single-sided time of the break (s, 0 to 1 ns) | every code that has pump_gain, and no other, except for `search` |
| gain_vctrl | vctrl at which pump_gain, pump_wide and the pfd records were measured (V) | once, inside the vctrl span of every code's pump records, except for `search` |
| pfd | reset_s or offset_s, then s | both, except for `search` |
| filter | r_ohm, c1_f or c2_f, then the value | all three, except for `search` |
| precharge | time after pre rises (s), vctrl (V) | at least 2 points, except for `search` |
| regulator | time (s), step response from 0 to 1 | at least 2 points, except for `search` |
| sigma | stage name, edge jitter (s) | at least one, for `figures` and `noise` |
| temperature | the corner's temperature (C) | once, for `figures` and `noise` |
| ring_noise | carrier (Hz), offset (Hz), free-running one-sided S_phi (rad^2/Hz) | at least 20 offsets over 10 kHz to 25 MHz, one carrier, for `figures` and `noise` |
| vset_noise | offset (Hz), regulator and bias noise referred to vset (V/sqrt(Hz)) | as ring_noise, without the carrier |
| pump_noise | offset (Hz), pump noise current with up and dn both on (A/sqrt(Hz)) | as vset_noise |

A band with 5 or more ring points has a curve. A band with 1 to 4 points has none and holds only its points, normally one at vmid from the transient that scans every band. The model gives such a band's frequency only within 1 mV of one of its points, as the frequency of the nearest point. Anywhere else, and wherever the band's slope or the vset of a frequency is needed (Kvco, the lock point), the command fails and names the band, its points and the need, for example `char.txt: band 3 has no ring curve (points at 0.6021 V only), needed at vset = 0.6512 V`. The band search of the logic runs at vmid only, so the scan point is enough for every band that it merely passes. The band handed to the acceptance test and every band that the logic then uses need a curve, because acceptance, trim and the closed loop move vset away from vmid.

The pump records give the shape of the pump current over vctrl, and the gain decks give the slope of charge against t_err at gain_vctrl. Each code's measured gain is therefore divided by the pump's mean DC current at gain_vctrl, and the model applies that ratio to the DC current wherever vctrl lies. The static offset is referred to the pump's mismatch at gain_vctrl for the same reason. A file measured at vmid gives gain_vctrl equal to its vmid tap.

The gain decks may cover only some codes, since each costs a held and a wide transient and the loop uses one or two. A code with no pump_gain and pump_wide records is refused wherever its gain, its wide slope, its break or its offset shift is needed: the pump current of a pulse at that trim code, the reference shift of the PFD at the code the logic holds (the reset code 3 from the first edge), a loop figure at that code, or the neighbours of a fractional code. The message names the code and the codes given, for example `char.txt: code 4 has no pump gain records (given for codes 3)`. ideal_code and the g_recentred figures interpolate between every code, so `figures` prints them only when every code has its records. The pfd records are then the means over the codes given.

`search` ignores every record but corner, fref, vdd, tap and ring, so it runs on a file with the taps and the scan alone. Records that it ignores must still be well formed. The sigma and the four noise records are checked only by `figures` (not with `--loop-only`) and `noise`, so every other command reads a file without them. Noise densities are interpolated in log-log between their offsets.

An unknown keyword or name, a wrong number of values, an unreadable number, a single-valued record given twice, a band or code out of range, a missing record, a repeated ring point or a ring frequency that does not rise with vset makes pllmodel fail. The message names the file, and the line where there is one, for example `char.txt:41: cannot read '49OO' as a number` or `char.txt: missing pump_gain record of code 5`.

tests/cases/char_synthetic.txt is written by model/tests/make_cases.py. Its bands are straight lines through vmid (540 to 1000 MHz at vmid, Kvco 2.2 times the vmid frequency per volt), its pump is 12 uA x 1.25^code, flat over vctrl, with a small-signal gain 6% above it and gain_vctrl at vmid, its precharge is an exponential towards vmid with 1.4 us, and its regulator an exponential with 4 ns. Its noise follows the jitter budget of the architecture: the ring at -100 dBc/Hz at 1 MHz from a 700 MHz carrier with a 300 kHz flicker corner, vset noise of 8 nV/sqrt(Hz) white and 25 at 100 kHz, a pump noise of 2 pA/sqrt(Hz) with a 1 MHz flicker corner, and 27 C.

tests/cases/char_tt.txt comes from the model bench at tt (its first lines name the run). Its gain_vctrl record was added after that run and equals its vmid tap, at which the gain deck held vctrl. tests/cases/char_tt_search_bands.txt is written by make_cases.py from it. It keeps the curves of bands 1 to 5, which `pllmodel search` gives for N = 12 to 16, and reduces every other band to one point at the vmid tap, taken from its curve.

## 9 pllmodel commands

The commands are listed in the following table. Every figure is printed as a `name = number` line, and a bad input prints a message on stderr, exits with status 1 and prints no figures.

| Command | Output |
|---|---|
| `pllmodel figures CHAR [--seed S] [--loop-only]` | the figures of section 10, without the floor and jitter figures with `--loop-only` |
| `pllmodel search CHAR --n N` | band and f_vmid_mhz, the band that the logic's search hands to its acceptance test and that band's frequency at vmid |
| `pllmodel calibrate CHAR --n N` | band, code, vlock_v, lock_time_us of a cold start of the logic |
| `pllmodel step CHAR --n N --band B --code C --vctrl V --f-open HZ --step S --cycles K --series OUT` | K lines `t_ref error` in OUT, then cycles and final_error_s |
| `pllmodel handoff CHAR --n N --band B --code C --vctrl V --tap SOURCE [--first-divider S] [--hold-delay S] [--start-code C --start-cycles K] --cycles K --series OUT` | K lines `t_ref error` in OUT, then cycles, vset_held_v, final_error_s, vctrl_excursion_mv, vlock_v and vctrl_settled_v |
| `pllmodel cold CHAR --n N --trace OUT` | the cold start trace in OUT, one line a reference cycle (time, state, sel, band, code, vctrl, vset, fvco, lock), then lock_flag_us |
| `pllmodel noise CHAR --n N --out FILE` | in FILE the offset and L(f) in dBc/Hz of each source and of the total, 30 points a decade over 10 kHz to 25 MHz, then band, code, jitter_ps and the shares of section 10 at that N |

The records that each command needs are given in the following table.

| Command | Records |
|---|---|
| `search` | corner, fref, vdd, tap, and ring with at least one point every band |
| `calibrate`, `cold`, `step`, `handoff`, `hold`, `figures --loop-only` | every record but sigma and the noise records, with a curve for every band that the run moves away from its points |
| `figures`, `noise` | every record |

A cold start resets the logic for four cycles, releases it for four, and writes enable and N into the control register. Times are taken from that write. vlock_v is the vctrl at which the chosen band gives N fref.

`search` runs the same cold start and stops on the reference edge on which the logic leaves its band search, before the ring has run anywhere but at vmid. It prints the band that the search hands to the acceptance test. Acceptance can still move to a neighbouring band when 2N does not lie between the counts at vacc_lo and vacc_hi, so `calibrate` then fails and names the neighbour that needs a curve. `--seed` sets only the floor run, so it is rejected with `--loop-only`.

`step` starts from the transistor loop bench's conditions. The band and code are fixed, vctrl and the C1 node are preset to V, and the band's curve is offset so that the ring runs at f-open at that vset, which keeps the measured Kvco. The loop is closed from the first reference edge, which the divider edge follows by S (t_div - t_ref = S, a negative S puts the divider ahead). In OUT the time is counted from that first reference edge and the error is t_div - t_ref of each reference cycle.

`handoff` starts where the logic closes the loop. Both filter nodes are preset to V, and the regulator starts settled on SOURCE (one of vctrl, vacc_lo, vmid, vacc_hi, vtrim_lo, vtrim_hi). hold and div_rst are high and the filter is held until the first reference edge, on which vset moves to vctrl and hold and div_rst fall after the pin delay (section 7). The divider then gives its first edge on the phase-aligned start of the chain, or S after the edge when `--first-divider` is given (0 < S < 2 reference periods). `--hold-delay` keeps the PFD held for that long after the edge (less than a period), for a deck whose hold pin lags rst. `--start-code C --start-cycles K` runs the pump at code C for the first K pairs after hold falls and at the code from the reference edge after them, as pll_sequencer does with START. In OUT the time is counted from the edge on which div_rst falls, and the error is t_div - t_ref of each later reference cycle whose divider edge lies within half a period. vctrl_excursion_mv is how far vctrl went outside the span from V to its settled level over the run, the settled level being C1's voltage at the end, and it is taken at every step of the model, so the spikes of the pump current through R count in full. vlock_v is the model's lock point, the vctrl at which the band's curve gives N times fref, and vctrl_settled_v is C1's voltage at the end of the run.

## 10 Model figures

`figures` runs a cold start of the logic at every N from 12 to 16 and takes the band and code that the logic holds at the lock flag. The lock point vlock is where that band gives N fref, Kvco is the slope of the band there, and Kpd = pump_gain(code)/(2 pi). The open-loop gain is

    G(s) = Kpd Kvco Z(s) / (N s) x 1/(1 + s tau_reg) x exp(-s Tref/2)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2/(C1 + C2)))

with Kvco in Hz/V, so 2 pi Kvco/s is the VCO phase gain. The loop bandwidth is the open-loop unity-gain frequency (the dissertation on low-phase-noise PLL synthesizers, Section 2.4.3), and the phase margin is taken there. The closed-loop -3 dB frequency of G/(1 + G) is printed beside it. The figures are listed in the following table.

| Figure | Definition |
|---|---|
| bw_nN_mhz, pm_nN_deg, bw3db_nN_mhz | crossover, phase margin and closed-loop -3 dB at N |
| band_nN, code_nN | the logic's choice at N |
| ideal_code_nN | the continuous code that puts the crossover on 1.94 MHz in that band, with pump_gain interpolated geometrically between codes; printed only when every code has its gain records |
| vlock_nN_v, kvco_nN_ghz_v | lock point and Kvco at N |
| bw_min_mhz, bw_max_mhz, pm_min_deg, bw3db_max_mhz | extremes over N |
| lock_flag_nN_us | enable to the lock flag |
| lock_time_nN_us, locked_nN | enable to the lock flag, or to the last entry of t_err into 100 ps after the flag where it leaves that window; locked is 1 when the flag holds and t_err stays inside for 5 us |
| lock_time_us | the worst over N, 60 us where a cold start does not lock |
| monitor_error_nN, monitor_windows_nN | the largest abs(count - 32N) over eight locked windows, and how many of them were valid |
| monitor_error_counts | the worst over N, 32N where fewer than eight windows were valid |
| monitor_false_flags_nN, monitor_missed_shifts_nN | flags over the eight windows, and shifts not flagged |
| monitor_missed | the sum of both over N |
| floor_simulated_dbc, floor_predicted_dbc | in-band phase noise of the model at N = 16, and 20 lg(2 pi sigma) + 20 lg N + 10 lg fref |
| floor_band_low_khz, floor_band_high_khz | the offsets over which the simulated floor is read |
| g_recentred, g_recentred_counts | the trim constant G that centres the chosen bandwidth on 1.94 MHz, in register units (UQ8.8) and in counts; printed only when every code has its gain records |
| jitter_nN_ps | integrated jitter at N, 10 kHz to 25 MHz |
| jitter_rms_ps | the worst over N |
| jitter_ring_ps, jitter_regulator_ps, jitter_resistor_ps, jitter_pump_ps, jitter_floor_ps, jitter_reference_ps | each source alone at the worst N |

`figures --loop-only` prints every figure of the table but floor_* and jitter_*, with the same values, and neither reads nor needs the sigma and noise records.

The lock time of a cold start runs on after the flag, in steps of 5 us and for at most 40 us, until t_err has stayed inside 100 ps for 5 us. The time reported is the later of the flag and the last entry into the window, so a phase error that leaves the window after the flag lengthens the lock time.

The monitor is read once every 256 reference cycles, starting at the first valid count after lock, so every window is read once. After the eight windows the PFD is held, so the pump is silent, and the ring is forced 2% above the target. A shift counts as missed when the monitor fault is not set within 768 cycles (the window in progress and two whole windows). The ring and PFD are then released, the loop relocks, and the same is done 2% below. The fault restarts the band search at band 4 while vring still relaxes from the lock point towards vmid. The ring stays forced until the fault is read, about one reference cycle later, and on tests/cases/char_tt.txt vring has then come within 0.02 mV of vmid, so band 4 needs only its vmid point there. With a slower regulator or a lock point far from vmid it can still lie more than 1 mV away, and `figures` then fails naming band 4.

The floor is simulated at N = 16 with the band and code of the cold start, the pins held and vctrl preset at vlock. The sigma records are summed in power and added to the time at which the PFD sees each reference edge, from std::mt19937_64 seeded with --seed (20261 by default). After 4000 cycles to settle, t_div - t_ref is recorded over 32768 reference cycles. Its one-sided spectrum is taken with a Hann window, converted to output phase with (2 pi N fref)^2, and halved to give L(f). floor_simulated_dbc is the mean of L(f) from one thirtieth to one sixth of the crossover, where the closed loop passes the input jitter at N times with little peaking. Five seeds on the synthetic file spread by about 1.1 dB, so the figure is an estimate within about 0.5 dB. The floor is an estimate from the block jitter records, not a noise simulation of the loop.

The jitter is computed from the loop of the same band and code, with G(s) as above and the transfers of the dissertation, Section 2.5. The sources and their paths to the output are listed in the following table, where H = G/(1 + G), and S_phi is one-sided with L = S_phi/2.

| Source | Output S_phi(f) |
|---|---|
| ring | S_ring(f) (fout/FCARRIER)^2 / abs(1 + G)^2 |
| regulator | (Kvco/f)^2 abs(H_reg)^2 v_n^2 / abs(1 + G)^2, with H_reg = 1/(1 + s tau_reg) |
| resistor | as the regulator with 4kTR (T from `temperature`) through vctrl/v_R = C1/(C1 + C2) / (1 + s R C1 C2/(C1 + C2)) |
| pump | N^2 abs(H)^2 i_n^2 (reset_s fref) / Kpd^2 |
| floor | N^2 abs(H)^2 2 x 10^((L1Hz + 10 lg fref)/10), with L1Hz from the sigma records |
| reference | N^2 abs(H)^2 2 x 10^(-150/10), an assumed white reference |

The rms jitter is sqrt(integral of S_phi df)/(2 pi fout), with the integral taken over 4000 log-spaced points from 10 kHz to 25 MHz. The sigma records may already hold a pump stage, and the pump record then counts its noise a second time. The figures are estimates built on the characterisation, not a noise simulation of the loop.

The logic picks the code whose 1.25^code x dcount is nearest G x N, where dcount is the count difference at the trim taps over 128 cycles (the band's vtrim_hi to vtrim_lo frequency difference x 320 ns). g_recentred_counts is the geometric mean over N of 1.25^ideal_code x dcount / N, and g_recentred is the same value in the register's UQ8.8 format.

## 11 Model interface for scenarios

model/src/loop_model.hpp and model/src/scenarios.hpp are the interface for scenario benches. The logic is reached through the abstract Controller of model/src/controller.hpp, which is either the Verilated pll_ctrl (make_logic_controller, make_logic_model) or a ManualController whose pins are set directly. The calls are listed in the following table.

| Call | Action |
|---|---|
| `make_logic_model(cell)` | model with the logic reset and released, not yet enabled |
| `enable_logic`, `cold_start`, `read_status` | write enable and N, run a cold start (section 10), read the status register |
| `search_band(model, divide)` | enable and run to the end of the band search, returning the band handed to acceptance |
| `write_register`, `read_register` | one bus access on the next reference edge, one cycle each |
| `run_for`, `run_cycles`, `run_until` | advance by a time, by reference cycles, or until a condition tested on every reference edge |
| `pins`, `lock`, `vctrl`, `vset`, `vco_frequency` | present state |
| `silence_ring_until(t)` | ring silent until t, as with vaux arriving late |
| `set_ring_table(factor, offset_hz)` | every band scaled and offset, for example so that no band reaches the target |
| `force_vco_to_target(factor)`, `hold_pfd`, `force_vco_frequency` | ring forced to a factor of N fref with the PFD held (0 releases) |
| `set_reference_frequency(hz)` | reference step from the next edge |
| `set_reference_duty(fraction)` | reference duty cycle, 50% by default |
| `logic_pins`, `move_vco_phase(fraction)` | the logic's pins before the pin delay, and the ring's phase moved forward to that fraction of a VCO cycle after a rising clk_loc edge |
| `record_edges`, `reference_edges`, `divider_edges`, `divider_phases`, `mon8_rising_count` | edge records for phase and count checks, the divider's also in VCO cycles |

## 12 Model tests

The model tests have known answers. The filter is checked against a fourth-order Runge-Kutta integration of its node equations, and with C2 = 0 against I R + I t / C1. With C2 = 0, no delay and no regulator the crossover and phase margin are checked against the closed form of the second-order loop, and a delay of 10 ns must take exactly w Td from the margin. The event-driven step response of a linear loop (fn = 0.25 MHz, zeta = 0.5, 800 cycles) must follow the analytic second-order phase-error response within 4% of the step, which a loop gain 1.3 times too high already fails. A critically damped loop whose lock pin is high from the start must report the lock time at the re-entry of its -13.5% undershoot into the 100 ps window. Over 256 reference cycles at exactly N fref the model delivers 32N mon8 edges at every N, and the divider gives one edge every 4M + A VCO cycles.

The chain model must hold [A = 0]00 with c = M, div low and pout high after rst, take 4 + [A > 0] clocks from the sampling edge to its first pout edge, and give its first div edge on the (N - 1)-th clock from edge 1 and then every N clocks for N = 12 to 16. With rst raised in every state of the chain (after 0 to 2N + 1 half cycles of running) and dropped at 20 phases across two clk_loc cycles, the first div edge must lie on the (N - 1)-th rising edge from edge 1, which is 1 to 2 cycles after rst falls, in every case, and no div edge may come while rst is high. In the loop model, with the ring forced to 781 MHz and its phase at the releasing reference edge moved to four points of a cycle, the first divider edge must come at the edge plus (floor(x + f 225 ps) + N - x)/f within 0.1 ps at N = 12, 13 and 16, the next two N cycles apart, and none once div_rst is high again.

`handoff` must put the first divider edge at the phase-aligned start (0.130 ns before the next reference edge for the synthetic ring at 770 MHz), never count the reference edge on which hold falls, and give a first pair placed by `--first-divider` 1 ns either side of that edge. Started at the lock point with the first pair 2 ns late or early, vctrl_excursion_mv must read 22.05 mV within 0.3 mV (up or down) and below 0.1 mV for a pair on time, and with start code 0 held over the run it must lie between 9.0 and 10.0 mV (9.04 mV from the first pair alone), while start code 0 held for one pair gives the second pair to code 4 and must read between 15 and 21.95 mV. A 2 ns error must pump the filter charge by pump_gain over the break and the wide slope over the rest, with the sign of the error, and a 100 ps error inside the break by pump_gain alone. Twice the sigma must raise the simulated floor by 6 dB, and the floor must lie within 1 dB of the predicted one. A missing record, a garbled number, an unknown keyword and a missing file must fail, as must the command with a bad option.

The partial files are cut from the synthetic one. A band with one point at 0.6021 V must give that point's frequency 0.9 mV either side and fail 1.1 mV away with the message of section 8, and so must the loop model when vmid lies 0.9 and 1.1 mV from the point. Two points 1.5 mV apart must each answer for their own side, and four points give no curve while five do. `search` must give band 4 at 770 MHz for N = 16 and band 1 at 590 MHz for N = 12 on the whole file, on a file with the taps and vmid points alone, and on a file with band 4 whole. `calibrate` on the last must print exactly the figures of the whole file, and with band 4 at vmid only it must fail naming band 4, as must `step`, `hold` and `figures --loop-only`. Without sigma records `calibrate`, `cold`, `step`, `handoff` and `hold` must run, `figures` and `noise` must fail, and `figures --loop-only` must print exactly the loop figures of the whole file. A pump current that rises in proportion to vctrl, with gain_vctrl at 0.75 V and 0.48 V instead of 0.6 V, must scale the charge of a 100 ps pulse by 1/1.25 and 1/0.8, within 0.2%. A missing, garbled, repeated or negative gain_vctrl, or one outside the pump records, must fail. On tests/cases/char_tt_search_bands.txt `search` must give bands 1 to 5 for N = 12 to 16 as on char_tt.txt, and `figures` must print every figure of char_tt.txt unchanged. With the gain records of code 3 alone, the code at which every N calibrates at tt, `figures --loop-only` must print every loop figure of char_tt.txt unchanged except ideal_code and g_recentred, which it leaves out; a file with code 5 alone must fail `calibrate` naming code 3, the reset code on which the logic starts, and `hold` must fail on it as the far end. `pump_gain_at` must read a whole code's own record and fail, naming the code and the codes given, on a code or a neighbour of a fractional code without records, and a file with no gain records, with pump_gain but not pump_wide or the reverse, or with a garbled gain must fail.

The noise tests use a second-order loop (fn = 0.5 MHz, zeta = 0.7, N = 14). A white reference must integrate to N^2 S0 times the loop noise bandwidth wn (1 + 4 zeta^2)/(8 zeta) within 1%, less the parts below 10 kHz and above 25 MHz. A white vset noise must integrate to (Kvco v_n)^2 (pi^2/(2 zeta wn) - 1/25 MHz) within 1%, and with C2 = 0 the resistor takes the same path. Inside the synthetic loop a flat ring spectrum must be suppressed at 20 kHz and passed at 20 MHz, and the reference the other way round. Halving FCARRIER must raise the ring by exactly 4 times, and in band the reference must read -150 + 20 lg N dBc/Hz and the floor its predicted level. A missing temperature, ring_noise, vset_noise or pump_noise record, a garbled noise number, a second carrier and a short noise line must fail through `figures`, and the first two through `noise`.
