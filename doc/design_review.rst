.. ---------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ---------------------------------------------------------------------------

Design review
=============

1 Findings on the plan
----------------------

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was fixed in revision 2 of the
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
       both temperatures. Model cold start at N = 12 and 16 comes with the
       model (pending).
   * - R2
     - The ring at 0.45 to 0.80 V, against a 0.50 V threshold, gives Kvco of
       3 to 5.6 GHz/V and 17 to 32 ps of jitter.
     - blocks rows
     - Pass device drain on vaux, vring = vset + Voff from an lv threshold
       replica, Kvco held to 1.6 GHz/V or less.
     - osc bench prints kvco_max_ghz_v. The model jitter row comes with the
       model (pending).
   * - R3
     - With the pass drain on vdd, supply ripple gives 33 to 62 ps pk-pk.
     - blocks rows
     - Drain on vaux, budget 10 ps pk-pk.
     - supply bench (pending, not built in this revision).
   * - R4
     - The jitter budget left out regulator flicker and the band below
       crossover, and gives 12.6 ps at the worst case.
     - blocks rows
     - Budget at ss, 105 C, N = 12, 1.5 MHz with flicker, 8.7 ps.
     - model jitter row at every corner (pending).
   * - R5
     - A linear 3-bit trim cannot hold 1.5 to 2.5 MHz.
     - blocks rows
     - Geometric trim of 1.25 per code, counted over 128 cycles at narrow
       trim taps.
     - pump_iv block bench prints the ratio per code. Model bandwidth rows
       and the logic's code choice come later (pending).
   * - R6
     - The vmid divider precharged 116 pF with a 3.5 us time constant, so the
       first counts read low and calibration failed.
     - can block cold start
     - Taps drive only the amplifier's gate. A separate precharge buffer of
       8 kohm or less settles the filter within 10 mV.
     - cal_precharge block bench at tt and ss prints the settling. Model
       cold start with precharge comes with the model (pending).
   * - R7
     - The monitor window was not tied to the sequence and held the forced
       vhi interval after lock.
     - blocks the monitor row
     - The window restarts at lock and at any change of band, trim, N or
       source, with a valid bit.
     - logic bench (pending, not built in this revision).
   * - R8
     - Nothing bounded vctrl, and the dividers were checked at their best
       corner, so a dropped pulse could lock the loop at the rail.
     - degrades margin, can lock up
     - vring clamped at 1.20 V, dividers checked at the clamp frequency of
       the fastest band.
     - divider block bench at tt at and above the clamp frequency. The ff
       cold and ff hot runs and the model case come with the corners
       (pending).
   * - R9
     - A late 2.5 V rail left the ring silent during power-up, so the search
       ended in band 0 and cal_fail was final.
     - degrades margin
     - Power-up waits for two agreeing non-zero counts, with a timeout, and
       the search is repeated once.
     - logic bench and model case (pending, not built in this revision).
   * - R10
     - Bandwidth was undefined, and the closed-loop -3 dB frequency is 1.4
       to 1.8 times the crossover.
     - can block a row
     - The loop bandwidth is the open-loop unity-gain frequency, with the
       -3 dB frequency printed beside it.
     - loop values are set on the crossover. Model rows come with the model
       (pending).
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
     - crossing run of the osc bench at ss, -40 C (outside CI, with the
       corner work; pending).

2 Second review of the plan
---------------------------

A second reading of the plan and the specification gave six more cases. Each
was checked with the shortest run that shows it where the part exists. Cases
3, 5 and 6 concern parts not built in this revision, and their rules are held
in the pending list under those parts.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - A band and trim found at -40 C must hold at 105 C. The replica cancels
       the threshold's fall but not the mobility loss, so a vmid lock point
       moves by about 0.19 V to the top of the pump's compliance.
     - blocks lock in service
     - Open: shape the replica current against mobility and narrow the
       acceptance taps by what remains.
     - osc bench at tt, -40 C and 105 C (shown). A model row that trims at
       one end and runs at the other comes with the model (pending).
   * - R14
     - A vring clamp at 1.20 V lies inside the calibration window at slow,
       cold, high supply and corrupts the trim.
     - blocks rows at a crossing
     - The clamps act on vset (0.4 vaux in pll_ea, 2/3 vdd in pll_cal), so
       they never act inside the window. vring is then bounded by the clamp
       plus Voff, not a fixed 1.20 V (pending).
     - osc_sweep crossing at ss, -40 C, 1.26 V (outside CI).
   * - R15
     - A change of N in lock keeps the old band and pump trim, so the
       bandwidth leaves 1.5 to 2.5 MHz.
     - blocks rows
     - Any change of N clears lock and restarts from the band search.
     - logic bench with an N change in lock (pending).
   * - R16
     - With the bias off, nothing holds the pass gate low, and leakage can
       raise vring towards 1.8 V on lv devices.
     - damages the ring
     - pll_ea pulls the gate to vss when ib is absent.
     - ea_off bench at every corner, rows vring_unbiased and
       vring_vaux_first.
   * - R17
     - The supply bench leaves out pll_bias, a direct path from vdd to Voff.
     - can hide a row failure
     - pll_bias on the rippled vdd, feeding every bias port.
     - supply bench (pending).
   * - R18
     - Lock stays set with the output several percent off, because only the
       count window clears lock.
     - blocks the monitor row
     - A valid monitor fault clears lock and starts recalibration.
     - logic bench with the output 2.5% off (pending).
