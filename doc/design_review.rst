.. ---------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ---------------------------------------------------------------------------

Design review
=============

1 Findings on the plan
----------------------

The plan was reviewed before any design work, with only the specification
and the plan as input. Each finding below was fixed in revision 2 of the
architecture. The last column names the run that covers it, and says plainly
where that run belongs to later work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Bands sized over 0.45 to 0.80 V, but accepted only between vdd-divider
       taps, so at ss the fastest band missed 8N for N = 14 to 16 and at ff
       the slowest sat above 8N for N = 12 to 14.
     - blocks rows
     - A band is usable exactly from vacc_lo to vacc_hi, and the osc bench
       measures over the taps that pll_cal gives.
     - osc bench (range_low, range_high, band_overlap) at every corner and
       both temperatures; model bench row lock_time, the cold start at every
       N from 12 to 16 at every corner.
   * - R2
     - The ring at 0.45 to 0.80 V, against a 0.50 V threshold, gives Kvco of
       3 to 5.6 GHz/V and 17 to 32 ps of jitter.
     - blocks rows
     - Pass device drain on vaux, vring = vset + Voff from an lv threshold
       replica, Kvco held to 1.6 GHz/V or less.
     - osc bench prints kvco_max_ghz_v; model bench row jitter at every
       corner and N = 12 to 16.
   * - R3
     - With the pass drain on vdd, supply ripple gives 33 to 62 ps pk-pk.
     - blocks rows
     - Drain on vaux, budget 10 ps pk-pk.
     - supply bench, row supply_jitter at every corner, ss of record, with
       the extracted pll_vco (supply notes).
   * - R4
     - The jitter budget left out regulator flicker and the band below
       crossover, and gives 12.6 ps at the worst case.
     - blocks rows
     - Budget at ss, 105 C, N = 12, 1.5 MHz with flicker, 8.7 ps.
     - model bench row jitter, the worst of N = 12 to 16 at every corner,
       from 10 kHz with the flicker of the ring, regulator and pump. The
       worst N is 12 or 14 at ss and 16 at tt, not always 12 (noise
       contributors table, ring noise notes).
   * - R5
     - A linear 3-bit trim cannot hold 1.5 to 2.5 MHz.
     - blocks rows
     - Geometric trim of 1.25 per code, counted over 128 cycles at narrow
       trim taps.
     - model bench rows bandwidth_low, bandwidth_high and phase_margin at
       every corner over N = 12 to 16; logic bench checks trim_code_n12 to
       trim_code_n16 against the model's ideal code.
   * - R6
     - The vmid divider precharged 116 pF with a 3.5 us time constant, so the
       first counts read low and calibration failed.
     - can block cold start
     - Taps drive only the amplifier's gate. A separate precharge buffer of
       8 kohm or less settles the filter within 10 mV.
     - cal_precharge block bench at tt, ss and ff; model bench row
       lock_time, whose cold start follows the measured precharge curve.
   * - R7
     - The monitor window was not tied to the sequence and held the forced
       vhi interval after lock.
     - blocks the monitor row
     - The window restarts at lock and at any change of band, trim, N or
       source, with a valid bit.
     - logic bench checks monitor_after_lock and the N-change cases; model
       bench row monitor_error.
   * - R8
     - Nothing bounded vctrl, and the dividers were checked at their best
       corner, so a dropped pulse could lock the loop at the rail.
     - degrades margin, can lock up
     - vset clamped in pll_cal at 0.646 vdd, so vring stays at or below
       1.32 V; dividers checked at the clamp frequency of the fastest band.
     - project row vring_max at every corner, both temperatures and both
       supply ends; div_clamp block bench at 2.0 GHz at ff, -40 C, 1.26 V
       and ff, 105 C, 1.14 V (every N and mon8 correct).
   * - R9
     - A late 2.5 V rail left the ring silent during power-up, so the search
       ended in band 0 and cal_fail was final.
     - degrades margin
     - Power-up waits for two agreeing non-zero counts, with a timeout, and
       the search is repeated once.
     - logic bench checks late_vaux (ring silent for 50 us, then lock) and
       no_reachable_band (cal_fail, never lock).
   * - R10
     - Bandwidth was undefined, and the closed-loop -3 dB frequency is 1.4
       to 1.8 times the crossover.
     - can block a row
     - The loop bandwidth is the open-loop unity-gain frequency, with the
       -3 dB frequency printed beside it.
     - model bench prints bw_min_mhz, bw_max_mhz and beside them
       bw3db_max_mhz (stretch row bandwidth_3db).
   * - R11
     - The CPU table was over its own ceiling, and a 2 ns step needs up to
       1.3 us of transistor loop.
     - degrades margin
     - 1 ns phase step, ceiling of 160 CPU minutes.
     - loop bench CPU minutes at tt, ss and ff are recorded with the
       bring-up notes, from the whole sign-off run.
   * - R12
     - At ss and -40 C the vdd-referenced vmid sat at the ring's threshold.
     - blocks rows at a crossing
     - Covered by R2, since the ring's overdrive follows vset.
     - osc bench at the slow_cold crossing (ss, wcs, 1.14 V, -40 C), run
       outside CI by `make crossings`: 329.3 to 1264.2 MHz covered, 87.8%
       overlap (crossing notes, section 3).

2 Second review of the plan
---------------------------

A second reading of the plan and the specification gave six more cases. Each
was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A band and trim found at -40 C must hold at 105 C. The replica cancels
       the threshold's fall but not the mobility loss, so a vmid lock point
       moves by about 0.19 V to the top of the pump's compliance.
     - blocks lock in service
     - The replica of pll_ea is 3/1.5 um, near strong inversion, so Voff
       rises 29 mV from -40 to 105 C at tt instead of falling 47 mV, and the
       band search takes the band whose vmid count is nearest 2N.
     - project row hold_margin (hold bench) at every corner, N = 12 and 16,
       both directions: least margin 51.4 mV at ff, against -25.4 mV with
       the first replica at tt.
   * - S2
     - A vring clamp at 1.20 V lies inside the calibration window at slow,
       cold, high supply and corrupts the trim.
     - blocks rows at a crossing
     - The clamps act on vset (0.4 vaux in pll_ea, 0.646 vdd in pll_cal), so
       they never act inside the window. vring is bounded by the clamp plus
       Voff, which the vring_max row holds to 1.32 V.
     - osc_sweep crossing at ss, -40 C, 1.26 V (outside CI); row vring_max.
   * - S3
     - A change of N in lock keeps the old band and pump trim, so the
       bandwidth leaves 1.5 to 2.5 MHz.
     - blocks rows
     - Any change of N clears lock, asserts hold and pre and restarts from
       the band search.
     - logic bench checks n_change_12_16 and n_change_16_12, each with the
       bandwidth after relock; planted fault logic_n_change_keeps_lock.
   * - S4
     - With the bias off, nothing holds the pass gate low, and leakage can
       raise vring towards 1.8 V on lv devices.
     - damages the ring
     - pll_ea pulls the gate to vss when ib is absent.
     - ea_off bench at every corner, rows vring_unbiased and
       vring_vaux_first.
   * - S5
     - The supply bench leaves out pll_bias, a direct path from vdd to Voff.
     - can hide a row failure
     - pll_bias on the rippled vdd, feeding every bias port.
     - supply bench holds pll_bias on the rippled vdd. With pll_bias alone on
       a clean vdd the ripple's share falls from 19.7 to 18.9 ps at ss
       (supply notes, coupling paths).
   * - S6
     - Lock stays set with the output several percent off, because only the
       count window clears lock.
     - blocks the monitor row
     - A valid monitor fault clears lock and starts recalibration.
     - logic bench checks monitor_fault_high and monitor_fault_low with the
       output held 2.5% off; model bench row monitor_missed (2% each way at
       every N).

3 Review of the first landing
-----------------------------

The whole loop on first-cut transistors was read as at a design review, with
runs of the oscillator at five crossings and of the transistor loop at N = 12
and with a 3 ns step. The findings and the runs that now cover them are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Regulator and bias noise on vring, referred to vset, is 87 nV/rtHz at
       100 kHz and 27 nV/rtHz at 10 MHz at ss, about five times its budget.
     - blocks the jitter row
     - pll_ea senses the replica through a 0.78 Mohm and 37 pF low-pass
       (5.5 kHz) that carries no DC current, with a fast-settle switch for
       the first 2 us after start, and its pair and tail run at four times
       the current. The vbn filter of pll_bias stays at 1 pF (its corner is
       1.6 MHz, now stated), because 45 pF would slow the bias start-up from
       0.41 to 9.5 us. At ss the vset-referred noise falls from 104.9 to
       19.9 nV/rtHz at 100 kHz and from 35.7 to 9.6 nV/rtHz at 10 MHz, so
       the white part stays above its 8 nV/rtHz budget at ss.
     - benches/lib/regnoise.py at tt, ss and ff before and after (regulator
       noise notes); its vset_noise records feed the model bench's jitter
       row at every corner.
   * - L2
     - The trim was centred at 1.75 MHz, because g was derived for 5.72 kohm
       while R stayed 4.9 kohm and the pump runs below its nominal current.
     - degrades margin
     - G is a register whose reset value (1970, 7.70 counts) is the loop
       model's recentred figure for the tt characterisation, from the
       measured PFD and pump gain, R and Kvco.
     - model bench rows bandwidth_low and bandwidth_high at every corner;
       logic bench checks trim_code_n12 to trim_code_n16.
   * - L3
     - Bandwidth drifts with temperature, and the band search put every lock
       point above vmid.
     - degrades margin
     - The band search takes the band whose vmid count is nearest 2N. The
       longer replica moves the lock point less over temperature. The
       loop-gain drift (about 1.35 times) is open.
     - row hold_margin (met); stretch rows hold_bandwidth_low and
       hold_bandwidth_high print the crossover after the swing, which leaves
       2.5 MHz at tt and ff when the trim is made cold.
   * - L4
     - vring is bounded by the pll_cal clamp plus Voff, about 1.32 V at ss,
       -40 C, 1.26 V, not the 1.20 V that the notes gave.
     - degrades margin
     - The pll_cal clamp reference moved to 15.5 of 24 ladder units (0.646
       vdd), 24 mV above vacc_hi at 1.14 V. pll_ea's own limit (0.4 vaux
       plus Voff) stays a backup, because lowering it would clip the window.
     - project row vring_max at every corner, -40 and 105 C, vdd 1.14 and
       1.26 V.
   * - L5
     - C1 was raised to 304 pF against a static offset since fixed, and the
       precharge took 6.9 us at tt and about 9.5 us at ss.
     - degrades margin
     - C1 is 198 pF (26 squares), weighed in the loop values notes against
       the tail of the phase step. The precharge runs from power-up until
       acquisition, alongside the search and trim.
     - cal_precharge at tt, ss and ff; model bench row lock_time at every
       corner; loop bench rows lock_typical and lock_corners.
   * - L6
     - The osc bench exited on ngspice's 'singular matrix' warning at two
       crossings with bcs passives at 105 C.
     - blocks a crossing run
     - The warning came from the direct Newton iteration diverging in pll_cal's
       select logic, not from the ladder. The osc, vring_max and cal decks
       start the operating point from gmin stepping (noopiter). A deck whose
       operating point truly fails still fails.
     - osc bench at both crossings (outside CI), recorded in the calibration
       notes.
   * - L7
     - final_error_ps of the loop bench is mostly the type-II tail, not the
       static offset.
     - degrades margin
     - The static offset is read from the model (the pfd offset_s record and
       the model's settled error), and the tail is weighed with C1.
     - loop bench row model_agreement at every corner; lock_typical and
       lock_corners.
   * - L8
     - The whole-PLL operating point failed whenever the swallow count A was
       not zero, so the swallow path had never run on transistors.
     - blocks a run
     - The counters, mc and the prescaler form a static loop through TSPC
       stages that rest half on. The whole-PLL decks set the counter state
       that rst loads by .ic for the operating point only.
     - loop13 bench, project row lock_n13 at tt (N = 13, M = 3, A = 1).

4 Reading of revision 3
-----------------------

One more reading of revision 3 with the specification and the locked limits
gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The temperature hold cannot meet bandwidth on the budget as written,
       because the loop gain drifts about 1.22 times over the swing.
     - degrades margin
     - The lock point's margin is a project row. The crossover after the
       swing is printed as two stretch rows. A pump bias that follows 1/Kvco
       (half of the unit current from an rppd-referenced source) is the
       proposed fix and is not made.
     - hold bench rows hold_margin, hold_bandwidth_low and
       hold_bandwidth_high at every corner.
   * - P2
     - model_error_pct as an rms over 30 cycles would score a 1.3 times loop
       gain error at about 19%.
     - can hide a row failure
     - The largest share over the cycles while the transistor's error is at
       least 20% of the step, from the same band, code, preset and step with
       the measured free-running frequency.
     - pllmeas agreement with its tests (a 1.3 times loop gain scores 38.9%);
       loop bench row model_agreement at every corner.
   * - P3
     - A supply bench that holds vctrl with a source shorts the path from vdd
       through the pump and pll_cal.
     - can hide a row failure
     - vctrl sits on the filter in the supply bench.
     - supply bench: the pump is held off by the PFD's hold input and vctrl
       starts on the filter from .ic, never from a source. The vctrl ripple
       is 0.24 mV at ss (supply notes).
   * - P4
     - vring_max at the corners missed its worst case, ss at -40 C with vdd
       at 1.26 V, and the crossings left out bias start-up and the PFD.
     - degrades margin
     - vring_max runs at both temperatures and both supply ends at every
       corner. The crossings add bias start-up and the dead-zone check.
     - row vring_max; `make crossings` at four crossings outside CI, with
       bias start-up and the dead-zone bench among its runs (crossing notes,
       sections 2 and 3).
   * - P5
     - A signed monitor error fails whenever the monitor reads low, and the
       monitor case did not say how the output is held off target.
     - can block a row
     - monitor_error_counts is the largest magnitude over eight locked
       windows at each N. The model holds the PFD and moves the ring 2% each
       way, and a flag must follow within two windows. False flags over the
       eight locked windows count as misses.
     - model bench rows monitor_error and monitor_missed at every corner.
   * - P6
     - The ring table was measured with vset on a ladder tap of about
       30 kohm, kicked at every step by pll_ea's fourfold input pair, so each
       point was read on a vset still moving: the slope came out 6% steep at
       tt and model_agreement was missed (22.4% at tt).
     - blocks a row
     - The ring deck drives vctrl through pll_cal's closed-loop select at the
       measured tap levels, with 10 ns ramps that pll_ea follows at -40 C
       (loop bring-up notes, section 7).
     - loop bench row model_agreement at every corner.
   * - P7
     - pll_ea's tail (160 uA) exceeds its gate drive's load (80 uA), so a
       large fast step of vset slews the gate the wrong way first: 0.19 V
       of vring lost for 10 ns at ff, -40 C after a 105 mV step in 50 ps,
       and the start-up dip at ss, -40 C.
     - degrades margin
     - Not repaired in this revision. A threefold gate drive removed the dip
       but left vring ringing at about 330 MHz, so the compensation must be
       set again, within the amplifier's power budget (regulator noise
       notes, section 7). The loop gives vctrl at most about 26 mV/ns, for
       the width of a pump pulse, while a 4 ns ramp of 106 mV already
       slowed the ring at tt, -40 C, so the margin is small.
     - ring decks of every characterisation below 0 C (10 ns ramps, first
       level at 100 ns); the characterisation's regulator step after the
       ring has started. No bench checks a large vctrl move at cold.

5 Review of the built specification
------------------------------------

The project as built after calibration, the drawn ring, the flow and the spur
was read as at a design review, together with a clean-clone CI run and short
block runs at the temperature ends. The findings and their fixes are listed
below. The last column names the run that covers each one, or says what still
holds it open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - D1
     - The regulator's error amplifier can move vring against vset. At ss,
       -40 C, 1.14/2.375 V on the real bias (ib_ea 6.05 uA), a code-7 pump
       pulse of 10 ns (57 uA) raised vset by 141 mV while vring fell from
       0.99 to 0.72 V and then rang to 1.27 V, so the ring lost about four
       cycles when the pump asked it to advance. The gate drive (8 x ib)
       sources only half of what the 16 x ib tail pulls through the Miller
       capacitor. The benches hide it with 10 ns vset ramps and longer waits
       below 0 C.
     - Gate drive at least twice the tail current, or a smaller tail with the
       pair kept wide, with the compensation set again on every band. The
       cold waits leave the benches once the cause is gone.
     - Repaired: the gate drive of pll_ea sources 32 x ib, twice the tail,
       and Rz is 1.6 kohm. The slew deck (benches/blocks/ea_slew.sp, block
       deck with a labelled 57 uA current pulse) gave 260.7 mV the wrong way
       before and 0.22 mV after at ss, -40 C, and at most 0.28 mV at every
       corner and end (regulator slew notes). Project rows ea_pulse (real
       pll_cp and pll_cal, at most 10 mV), reg_bandwidth and reg_margin in
       `signoff run signoff/pll.toml` at every corner, -40 and 105 C. Open:
       ea_pulse is also met by the cell before the repair, since the real
       pump gives about half of the 57 uA at ss, -40 C, so no circuit fault
       is aimed at it (pending list), and the cold waits stay in the
       benches, since without them the osc figures at ss, -40 C read 0.17 to
       0.38% low while vset still settles on its tap (regulator slew notes,
       section 5).
   * - D2
     - The crossover leaves 1.5 to 2.5 MHz when the temperature swings in
       lock (1.268 MHz at ss and 2.848 MHz at tt after the swing). ib_cp is
       a beta-multiplier copy that rises 1.8 times from -40 to 105 C at ss
       (6.30 to 11.31 uA), while Kvco at the lock point falls, and the logic
       trims again only after a loss of lock or a monitor fault.
     - Feed the pump from a current whose product with Kvco stays flat over
       temperature, so that Icp x Kvco drifts by no more than the trim's
       leftover window.
     - Repaired: ib_cp and ib_cal come from a second beta multiplier whose
       resistor is half rppd and half rsil, so the pump current rises 1.33
       times from -40 to 105 C instead of 1.78. The hold bench covers N = 12
       to 16 in both directions, and hold_bandwidth_low and
       hold_bandwidth_high are binding rows, met at tt, ss and ff in
       `signoff run signoff/pll.toml` (temperature-hold notes, attempt 2).
   * - D3
     - The osc, regulator and pump-IV benches and the PFD jitter deck fed
       their blocks from ideal 10 uA sinks, while pll_bias gives 6.05 uA at
       ss, -40 C and 15.9 uA at ff, 105 C, 1.14 V. At ss, -40 C and
       vset = 0.57 V this moved vring from 1.0246 to 0.9897 V (about 10% in
       frequency) and the regulator's phase margin from 61 to 76 deg.
     - Every sign-off bench takes its bias from pll_bias with its real loads,
       and pll_bias joins the osc bench's cells.
     - osc, regulator, pump_iv and pfd_jitter figures at every corner and
       temperature end on pll_bias, in `signoff run signoff/pll.toml`.
   * - D4
     - pll_bias's output ib_ugb was open in pll_top, and the benches patched
       the open node three ways (a PMOS diode in the characterisation,
       10 kohm to vdd and a .nodeset of the whole bias in the loop decks), so
       the decks that feed the model did not simulate pll_top's netlist.
     - ib_ugb feeds the pump's buffer or the leg is deleted, and every patch
       is removed.
     - The loop and characterisation decks instantiate pll_top and pll_bias
       unchanged, in the loop, model and hold benches at every corner.
   * - D5
     - Every transistor loop run starts within 0.1% of the target frequency,
       with .ic on the counters, clk_loc, vctrl and vz, a current kick into
       the ring, gmin 1e-15 and 1 Tohm shunts. The hand-off from the trim
       taps to vctrl, acquisition and a start of the swallow counters from a
       real reset never ran on transistors, and the model's lock time was
       never compared with the circuit's.
     - One transistor run from the logic's hand-off (vset on the trim tap,
       filter precharged to vmid, hold falling, only the reset as initial
       state) at a cold slow corner, compared with the model from the same
       start.
     - `make handoff`, outside CI (hand-off notes): from hold falling the
       transistors locked in 2.10 us at tt (model 1.88 us) and 4.58 us at
       slow_cold (model 4.68 us). Still open: the slow_cold operating point
       needs the 1 Tohm node shunts, and both cases run N = 16, so the
       swallow counter's start from reset is not yet exercised.
   * - D6
     - Supply-induced jitter has 3% margin at the slow, cold crossing
       (29.02 ps against 30 ps). The largest path is the output buffer's
       self-biased first stage on vdd, about 11 ps.
     - Supply the buffer's first stages from a filtered or regulated rail,
       and quote the crossing as the worst figure.
     - Repaired: the first two stages of pll_outbuf run from a rail
       filtered by 0.5 kohm and 74 pF. The supply bench gave 19.50 ps at
       slow_cold (29.20 ps before, 20.32 ps with the first filter of
       0.73 kohm and 37 pF) and 11.99 ps at ss (supply and crossing notes).
       The CI corners are in `signoff run signoff/pll.toml`.
   * - D7
     - CI signs model_agreement at N = 16 only. One transistor run at another
       N and corner gave 23.6% against 20%, the model settling faster than
       the transistors. The charge per cycle of the closed run, uneven pump
       gain steps between codes, a static offset of the opposite sign and
       Kvco between the ring table's taps were left open.
     - Trace each to its cause and mend the model or the characterisation
       there.
     - Partly covered. The pump gain is now measured on the real filter as
       well (a wide slope beyond the small errors), which closed the charge
       per cycle, and a finer step evened the gain steps between codes; the
       offset and Kvco were traced and left (agreement notes). `make
       agreement`, outside CI, ran 9 of the 15 cases (N = 12 to 16 at tt,
       N = 12 and 14 at ss and ff), all within 8.5%. N = 13, 15 and 16 at ss
       and ff have not run, so the table is still open.
   * - A1
     - Benches shared results. Every ngspice run was kept under a key of its
       deck and taken again by any bench that ran the same deck, and the key
       left out the kit's model files, the compiled device models, the
       simulator and data files read by relative path.
     - The kept runs are removed. Every bench simulates every deck it needs
       in its own run folder, and CI's time is met by shorter decks.
     - The kept runs were removed in commit 34a0f6a, and no bench takes a
       run from another. CI's time is still open: the whole .ci/run of
       0487d97 took 90 minutes against the 40 aimed at (CI time notes).
   * - A2
     - The crossings script judged specification rows with limits typed
       again under a copied sign-off environment.
     - The script prints figures only.
     - `make crossings`, which prints the figures of every crossing and
       judges no row.
   * - A3
     - The spur bench took band and codes from a table read off an earlier
       model run, and the supply bench fixed the trim code.
     - Both benches find band and code themselves in their own run.
     - pump and supply benches at every corner in
       `signoff run signoff/pll.toml`.
   * - A4
     - Quiet fallbacks: the logic bench used a synthetic characterisation
       when the measured one was missing, a garbled figure line was skipped,
       and CI printed the pending list only when sign-off passed.
     - A missing or garbled input fails, and CI prints the pending list
       before the verdict's exit.
     - Bench library tests with missing and garbled inputs: the logic
       bench's characterisation, checks and reset count, figure lines of
       ngspice and of pllmeas and pllmodel, and the order and pending list
       of .ci/run (`make test`).
   * - A5
     - Documents claimed what was not done: the datasheet said that
       `make test` runs the reset test, this table called two items pending
       after they had run, the README said that each bench made the
       characterisation it used while runs were shared, and two notes said
       that a person did the work.
     - Correct each sentence.
     - Read at review.

6 Review of the stand-alone benches
-----------------------------------

The sign-off after the benches stood alone was read again, with its clean-clone
CI runs and its cost. The findings H1 to H6 and the faults found in the benches
themselves are listed below, with the run that covers each one or what holds it
open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - H1
     - Every closure of the loop begins with a cycle slip: hold and div_rst
       fall on the same reference edge, so the PFD's first pair is a long
       down pulse, which the model's cold start never sees.
     - Release the divider so that the first pair of edges belongs together,
       and use the circuit's release in every model command.
     - Done for the release: pll_sequencer lowers hold half a reference
       period after div_rst, so the first divider edge reaches a PFD still
       held, and the model releases the divider on the prescaler's next pout
       edge in every command. The logic bench checks the release at N = 13
       and 16 (logic notes, section 4), and the hand-off runs of the hand-off
       notes, sections 8 and 9, show no slip. The first edges moved vctrl by
       25.5 to 29.5 mV in the runs made; a release at the far end of the
       prescaler's phase is not shown within 30 mV by them. The
       phase-aligned start (section 7, J1) has since replaced the paired
       release, and hold falls with div_rst.
   * - H2
     - The hand-off runs cover N = 16 only, at tt and slow_cold only.
     - Run N = 13 or 15 as well at more cases.
     - Partly done: `benches/handoff.py --n` runs any ratio, and the runs
       of the hand-off notes, section 9, cover N = 16 at slow_cold and
       fast_hot_low and N = 13 at tt on the paired release. On the
       phase-aligned start the table of section 12 of those notes covers
       N = 13 at slow_cold, ff and tt and N = 16 at tt. N = 16 at ff and
       slow_cold, and fast_hot_low, were not run on it.
   * - H3
     - ngspice's transient fallback can return a false state with exit code
       0, so a deck could simulate a dead bias and print figures.
     - Every bench checks its operating point before it measures.
     - Done for the check: every sign-off bench checks every deck that holds
       pll_bias (bias and calibration notes, section 8), the library tests
       give the check a false state from a real run, and the check has
       caught four false states in real runs, among them the gain decks'
       latched PFD at tt and their vctrl at 0.234 V at ff (section 8.6 of
       those notes). The ladder's fault was traced: the ladder only names
       where the factorisation stops, the cause at tt being the TSPC
       prescaler's leakage-held outputs with clk_loc low and at slow_cold
       the idle pump's dump path under gmin stepping (bias and calibration
       notes, section 9). Every whole-PLL deck now solves its operating
       point with the dividers held by rst, both bias cores and pll_div8
       held by .ic and a start from gmin stepping, without node shunts,
       slow_cold included (power-up notes, sections 3 and 4, with every
       remaining shunt and its reason). The powerup bench simulates
       the whole PLL from zero rails in both orders at every corner, project
       row power_up (power-up notes, sections 1 and 2).
   * - H4
     - The wide pump-gain records were not sound.
     - Both gain decks at 20 ps, the charge from an ammeter on pll_lf, at the
       lock point of the band in use; the agreement at every N and corner.
     - Done. `make agreement`
       (outside CI) ran all fifteen cases of N = 12 to 16 at tt, ss and ff on
       commit 2a82fef: fourteen within 6% and 25 held cycles or more, and
       N = 13 at ss gave no figure then, its open-loop deck finding no
       operating point (agreement notes, section 11). It now gives 2.3% and
       27 cycles on the held start (section 12 of those notes).
   * - H5
     - The README's table was not from one passing run.
     - Quote one whole clean-clone run that ends SIGNOFF PASS.
     - Done. The README's table and the datasheet quote the whole clean-clone
       .ci/run of 32afba9, which ended SIGNOFF PASS for both configurations;
       the commits after it change documents only.
   * - H6
     - The sign-off cost 61 minutes on an idle 8-core machine.
     - Each bench characterises what its rows read, the spur sweep and the
       fault on the cheapest bench, no more simulators than cores.
     - Done. Every run of pll.toml starts at once and the simulators take
       their slots in order of bench priority, the build uses a make job a
       core and the tests run beside the sign-off. The clean-clone .ci/run
       of 4083b94 took 2189 s (36.5 minutes) on 8 cores with nothing else
       running, its rows 254.7 CPU minutes and its faults 196 s (CI time
       notes, section 9). The specification's 30 minutes is still missed
       by 6.5. The cold first level is now 40 ns at every temperature
       (regulator slew notes, section 5.3). The landing run of 3611c54 took
       69 minutes on a machine about 1.6 times slower a bench, and the CI
       time stands in signoff/pending (CI time notes, section 11).
   * - H7
     - The osc bench's 20 ps step gave about 28 steps a cycle at 1.81 GHz,
       and at -40 C it read inside pll_ea's start-up dip; the hold bench's
       hot end carried precharge and sigma records measured at -40 C; the
       model README claimed that calibrate, cold, step and hold read files
       without noise records.
     - Each band and tap its own deck at 50 steps a cycle of its bound, read
       after 100 ns below 0 C; each hold end its own precharge; the README
       mended.
     - Oscillator notes, section 13 (cover_high at ff, -40 C 1827.3 to
       1835.6 MHz), temperature-hold notes, section 4, and model README,
       sections 7 to 12.
   * - H8
     - The open-loop deck of the whole PLL at ss, N = 13 (band 5, code 2)
       found no operating point, every node at NaN after gmin and source
       stepping, so that agreement case never ran.
     - Hold the dividers by rst instead of an .ic of clk_loc, hold both
       bias cores and pll_div8 by .ic for the operating point, and start it
       from gmin stepping, with no node shunt in any whole-PLL deck. 1 Tohm
       on every node had let this deck converge but made others fail.
     - Done. Every point of the deck variants and the bench points at tt,
       ss and ff converged by dynamic gmin stepping (power-up notes,
       section 3), and the case ran on commit ea43010 with 2.3% and 27
       held cycles (agreement notes, section 12).

7 Review of the closing and the power-up
----------------------------------------

The project after the paired release was read again with its power-up bench,
its hand-off runs and a clean-clone run of 490b64f, and revision 6 of the plan
was read for faults in the phase-aligned start. The findings J1 to J8 and K1
to K5 are listed below with the run that covers each one or what holds it
open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - J1
     - The first divider edge after the release came 0 to 5 ring periods
       after rst fell, whatever the free-running prescaler's phase, so the
       pairing of the paired release held only by timing, and a 5 to 8 ns
       first lag moved vctrl by 33 to 40 mV.
     - The phase-aligned start: pll_count held at c = M with div low and
       pll_presc held at 100 (A = 0) or 000 (A > 0) while rst is high, rst
       sampled on a rising clk_loc edge before it ungates the prescaler's
       clock, and hold lowered with div_rst on one reference edge.
     - Done. The edge decks (`make edges CORNER=C`, outside CI) put the
       first divider edge within its bound in 30 of 30 cases at each of tt,
       ss and ff, N = 12, 13 and 16, five release phases and 40 and 60%
       duty (dividers notes, section 7), and the logic bench runs the same
       cases in the model with a known answer each (logic notes, section
       5). The hand-off table (hand-off notes, section 12) gives first
       errors of -0.24 ns at tt, N = 13, -0.88 ns at tt, N = 16 and
       +0.97 ns at slow_cold, N = 13, each within its bound.
   * - J2
     - benches/lib/rows.py and benches/agreement.py judge figures against
       the locked limits beside the sign-off.
     - Remove both judges; the planted fault judged by the sign-off.
     - Done. benches/lib/rows.py, its tests and benches/check_bandwidth are
       removed, pump_trim_leg_open is judged by the sign-off's own
       bandwidth_low row (fails = "spec:bandwidth_low", the model bench at
       each of the row's corners), and benches/agreement.py prints each
       case's figures with no verdict. The faults check of the whole run in
       the CI time notes, section 13.2, covers it.
   * - J3
     - The rail filter of pll_outbuf and pll_ea's sense capacitor take most
       of the analog area as decoupling.
     - Analog area, C1 and the drawn pll_vco aside, within 30,000 um2.
     - Open. Not done in this work; the area table is unchanged.
   * - J4
     - Both power-up decks raised both rails before pd fell, so the order
       that the logic allows, pd falling with vaux still low, was never run.
     - One deck with vaux first; the other with vdd up, pd falling at
       80 ns and vaux rising from 480 to 500 ns; the start counted from the
       later of pd falling and both rails within 5%, vring's peak reported,
       the dividers checked held while rst is high.
     - Done. The powerup bench runs both decks at tt, ss and ff in CI
       (power_up row), and at slow_cold outside CI on 3d6a883: 699.3 ns
       with vaux first and 664.2 ns with vaux late (1083 ns after pd
       fell), vring's peak 0.989 V, no pout edge while rst was high
       (power-up notes, section 2).
   * - J5
     - The whole-PLL operating point converged or not with small changes of
       the deck; N = 13 at ss never ran; the slow_cold hand-off needed node
       shunts.
     - Dividers held by rst, both bias cores and pll_div8 held by .ic,
       a start from gmin stepping, no node shunt in the whole-PLL decks.
     - Done. The loop, loop13, power, supply and hand-off decks carry no
       node shunt, N = 13 at ss gave 2.3% and 27 held cycles (agreement
       notes, section 12) and left signoff/pending, and the four hand-off
       cases of section 12 of the hand-off notes solved their operating
       points without shunts. The shunts that remain, all in
       characterisation and block decks, are listed with their reasons in
       the power-up notes, section 4. The landing run of 0c36362 then
       failed two characterisation decks at ss, -40 C on the new prescaler;
       pll_div8 is now held in those decks too, and the regulator's
       loop-gain deck holds the prescaler by rst (bias and calibration
       notes, section 10.5).
   * - J6
     - The model's hand-off lock time at tt, N = 13 was four times the
       transistors'.
     - Print the transistors' settled vctrl and the model's lock point;
       correct the characterisation near the lock point.
     - Done for the cases run. The curve deck's ramped levels read 0.39 to
       0.43% below held levels, which put the model's lock point 2.1 mV
       above the transistors' settled vctrl at tt, N = 13. The hand-off
       bench now holds a level at the model's lock point and scales the
       band's curve to it; the settled vctrl then lies within 0.78 mV of
       the model's lock point in the four cases, and the model's lock time
       within 2.2% of the transistors' (hand-off notes, section 12). The characterisation of the sign-off benches keeps
       the ramped curve.
   * - J7
     - The README and datasheet quote the run of 4083b94 while later
       commits changed decks and rows.
     - Quote one whole clean-clone run of the landed commit, with its CPU
       table.
     - Open. The README and the datasheet still quote 4083b94; the CI time
       notes, section 13, give the whole runs of 774c0d2 and 64436d0 and
       their CPU tables.
   * - J8
     - Withdrawn: benches/behavioural serves the loop bench's stand-in
       runs only.
     - None.
     - Read at review.
   * - K1
     - No single held state gave a first count of N at every N from 12 to
       16.
     - pll_count held statically at c = M with div low, pll_presc in the
       state whose first cycle lasts 4 + [A > 0] ring periods.
     - Done. The divider bench and the edge decks count exactly N in the
       first div period at N = 12, 13 and 16 (dividers notes, sections 3
       and 7), and the model's chain gives the first edge on the N-th
       rising clk_loc edge from the sampling edge at every N from 12 to 16
       (logic notes, section 8).
   * - K2
     - The 30 mV bound did not follow from the start delay, and a closure
       from standby or a set-point switch sees reference edges alone.
     - The bound taken past the path to the settled vctrl; a low pump code
       for the first pairs; rst released only after a mon8 count within 1
       of 2N; a precharge path of about 1.5 kohm or less.
     - Partly done. The model and the hand-off report give the excursion
       past the path (7.9 mV at slow_cold, 2.7 mV at tt, N = 13), and the
       START register runs the pump at a chosen code for the first pairs,
       off at reset, since the model keeps the excursion within 12 mV
       without it (logic notes, section 6). The mon8 check before rst and
       the precharge path belong to the set points and the warm wake and
       are not built. At ff, N = 13 the released level lies 88 mV above
       band 0's lock point, the ring is released 22% fast, and the loop
       slips twice on transistors and in the model (hand-off notes,
       section 12.2); this case stays a listed miss.
   * - K3
     - A third device in the fastest loop of the prescaler would cost 30 to
       50% of presc_fmax at ss.
     - Reset devices in parallel, the clock gated by rst retimed on
       clk_loc, presc_fmax at ss on the schematic before drawing.
     - Done. presc_fmax with the reset devices is 4050, 2900 and 5700 MHz
       at tt, ss and ff on the schematic, against 3550, 2450 and 4950 MHz
       before (dividers notes, section 4).
   * - K4
     - The rows took 328 CPU minutes of 330, and hand-off runs cost 60 to
       110 CPU minutes each.
     - Hand-off runs and edge decks as make targets outside CI with their
       results recorded.
     - Done for the targets: `make handoff` and `make edges` run outside CI
       and their results are in the hand-off and dividers notes. The CPU
       minutes of the rows were 339 in the idle whole run of 64436d0 and 294
       in that of 19f10e5 on this machine, against 330 (CI time notes,
       sections 13.1 and 13.2).
   * - K5
     - The area budget was met by trimming 2.7 pF.
     - 30,000 um2 with C1 and the drawn pll_vco aside.
     - Open, with J3.
