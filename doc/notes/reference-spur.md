# Reference spur

## 1 Design

The reference spur is measured by the command bench `pump` (benches/pump.py) with the PFD, the trimmed pump and the filter at lock. pll_pfd, pll_cp with its real pll_bias, pll_lf and pll_cal are simulated on transistors, with the wire loads of pll_top on vctrl (30 fF) and div (30 fF), and on vset the 10 fF wire and a 10 fF cap_cmim for the gate of pll_ea, as in the precharge deck. pll_cal passes vctrl to vset through its closed-loop select. The reference is a pulse with 100 ps edges through 100 ohm and div comes through a copy of the last three stages of pll_count, as in the pump gain deck of the characterisation. The loop is closed on the filter only. ref and div are both 50 MHz sources, offset by the locked static phase offset, so the filter charges as it does in lock and the ripple on vctrl and vset is that of the pump.

The spur is taken from the 50 MHz part of the ripple on vset through the gain from vset to the output frequency, which the same command measures on the ring. For a small phase deviation the output is the carrier less A0 phi(t) sin(w0 t) (the dissertation on low-phase-noise PLL synthesizers, Section 2.2.1, equation 2.4). A ripple of peak amplitude A_vset at fref moves the frequency by Kvco A_vset, so phi(t) has the peak beta = Kvco A_vset / fref, and each sideband at fref from the carrier holds beta / 2 of the carrier:

spur_dbc = 20 lg(Kvco A_vset / (2 fref))

The dissertation uses this expansion for phase noise and does not treat reference spurs itself. The form holds while beta is small, and the bench fails above beta = 0.2.

## 2 Method

### 2.1 Band, lock level and Kvco

The band is found by the bench itself with the band scan of the supply bench (supply notes, section 1), imported from benches/supply.py. One transient of the open chain of pll_bias, pll_cal, pll_ea, pll_vco and pll_outbuf with the dividers as load holds vset at vmid and steps the band from 0 to 7. The band whose frequency at vmid is nearest 800 MHz is taken, the lower one on a tie, which is the pair comparison that pll_ctrl makes at the end of its band search. The first segment of the scan ends at 40 ns, as the characterisation's first ring level does.

The bench then runs the taps deck of the characterisation, and one ring transient in that band with vctrl driven through the closed-loop select to vtrim_lo and then to vtrim_hi. The transient is the characterisation's ring deck reduced to these two levels, with the same first level (40 ns), 10 ns ramp and 12 ns settling. Kvco is the chord between the two points, and the lock level vlock is where the chord reaches 800 MHz. The bench fails with the band and both frequencies when 800 MHz does not lie between the two points. It does not try a neighbour band, since a band that holds 800 MHz near vmid only outside its trim taps is a design fault of the bands. The chord is the gain that the trim counts, and it is the gain that the loop bench prints as kvco_ghz_v. The ring deck runs with gmin at 1e-15, because with mismatch at ff the default gmin left its operating point unsolved and ngspice's transient operating point then ran for over eight minutes without an end (sample 4 of an earlier run at ff).

### 2.2 Locked static phase offset

In lock, the net charge that the pump delivers in a reference cycle is zero, leakage included. The bench finds the offset at which this holds with the loop closed on the filter, where the drift of the C1 node (xlf.vz) from one cycle to the next is the net charge of a cycle over C1 + C2, with the leakage of the pump, pll_cal and the filter in it.

Each closed run starts with vctrl and the C1 node at vlock by .ic and with hold high until 2 ns, so the PFD starts in reset and no charge precedes the first reference edge. It runs two settling cycles and two measured cycles. The delay of the divider copy is measured first with the pump gain deck at zero error, so that a programmed offset lands within a fraction of a picosecond of the offset measured at the PFD inputs (ref and div at half vdd). The search for each code follows the rules below.

- Code 0 runs first. It starts at 20 ps, and its second run lies 12 ps from the first on the side to which the first run's drift points. Every later code starts with one run at the balance of the nearest code already run (the latest one on a tie), or on the straight line between the balances of the nearest codes on either side where both have run. Each balance is taken as programmed, that is, less its code's difference of measured and programmed offset.
- A run whose drift is within 0.05 uV a cycle (about 15 aC, or 0.6 ps at 25 uA) is the balance.
- Two runs at most 6 ps apart on either side of zero drift give the balance on the straight line between them, and the offset and the phasors are read on that line.
- Otherwise the run of least drift is the balance when its drift is within 0.25 uV a cycle. Its phasors are moved to zero drift along the charge gain, and its offset along the drift slope, both described below.
- Otherwise a later code's second run goes to the zero that the nearest code's drift slope gives, scaled by 1.25 a code. Every further run goes to the zero of the secant through the two runs nearest the balance. While both lie on one side it goes 25% past that zero, because the charge rises faster than linearly with the offset near the balance and a secant from one side falls short. A step is at least 0.5 ps and at most 30 ps.
- Six closed runs are allowed for each code, and the bench fails after the sixth.

The charge gain is the change of the vset (and vctrl) phasor per unit of drift, taken from the two runs of the code nearest its balance, or from the nearest code while the code has one run. The drift slope is the drift per picosecond of offset from the same two runs, and it follows the pump current. A net charge changes the phasor linearly through the filter, so the gain hardly depends on the code. Over every code of tt, samples 1 and 2, in the runs of the bench of e96cecf (section 4.1), its magnitude lay between 23.4 and 25.3 and its angle between -3.13 and -3.04 rad, against about 26 from 2 fref (C1 + C2) |Z(fref)| with the filter's own values. Between codes 0 and 7 of one sample the gain differed by up to 2.1, so a run at 0.25 uV read with the gain of another code is off by at most about 0.5 uV. A run accepted under the 0.05 uV rule without a correction can be off by 1.2 uV (24 times 0.05 uV).

The balance matters because a net charge q in every cycle adds a 50 MHz current of 2 q fref. 60 aC gives about 8 uV on vctrl, which is as much as the balanced pump gives.

An earlier form of the bench estimated the offset with vctrl held at vlock by a source, from the charge of a cycle integrated over the source current. That current is solved only to about 3 nA (reltol 1e-4 of a 30 uA pulse), which is about 60 aC over a cycle, and in a run of that form at ff the estimate lay up to 27 ps from the balance of the closed runs. It was dropped.

### 2.3 Ripple and spur

The 50 MHz phasor of vset and of vctrl is a single-bin transform over the two measured periods, started in the quiet middle of a cycle. The waveform is taken as straight between the time points of the run and integrated exactly against the complex exponential, so every harmonic of 50 MHz and any constant fall outside the bin. The line through the means of the two periods is removed first, so a residual drift does not leak into the bin. The arithmetic is in benches/lib/spur.py and is tested by `make test-benches` (benches/lib/test_spur.py).

### 2.4 Trim codes

The bench simulates codes 0, 4 and 7 in that order, which are the least, a middle and the greatest pump current. It then estimates the vset phasor at the balance of every other code by the quadratic through these three phasors, with the pump current taken as 1.25 to the power of the code. Each code whose estimated spur lies within 1 dB of the worst simulated spur is simulated in turn, the highest estimate first, until no such code is left. The figure is the worst simulated spur, so it always comes from a closed run at a balance. The worst code bounds the spur at whatever code the trim picks, so the figure does not rest on the trim's choice, which moves with the corner, the count error and mismatch.

The figures that the bench prints are listed in the following table.

| Figure | Meaning |
|---|---|
| spur_dbc, code, offset_ps | worst simulated spur, its code and its balance |
| vset_ripple_uv, vctrl_ripple_uv | peak 50 MHz ripple of that code |
| spur_cK_dbc, offset_cK_ps, closed_runs_cK | spur, balance and closed runs of each simulated code K |
| estimate_cK_dbc | estimated spur of every code K from codes 0, 4 and 7 |
| codes_simulated | number of codes simulated |
| band, band_vmid_mhz, vlock_v, kvco_ghz_v | band, its frequency at vmid, lock level and Kvco |
| cpu_minutes | CPU of the bench and of every simulator it ran |

The reason that bounds the codes left out is the form of the ripple. At the balance, the 50 MHz current into the filter has a part set by leakage and by the charge of the switches, which does not scale with the trim, and a part set by the timing of the up and down pulses, which scales with the pump current. The phasor is therefore close to an affine function of the pump current, and its magnitude is then largest at one end of the trim. The quadratic allows for the curvature that the closed runs show. The estimates of the bench after the change were compared with the sweeps of every code that the bench before it made of the same samples (section 4.1, six samples and the bench alone). The estimate lay within 4.7% of the worst ripple of its sample at every code, and within 2.9% at every code whose spur was within 3 dB of the worst. A code is left out only when its estimate lies more than 10.9% (1 dB) below the worst, so the margin is more than twice the largest error met. A code whose spur stood out from a smooth curve through the three codes by more than that margin would be missed, and none did.

The codes were not stepped through one transient. One transient made from the closed deck of tt, sample 2, holding codes 2, 1, 0, 7 and 3 for five or six cycles each at the balances that the bench of e96cecf found, showed that the trim mirrors of pll_cp settle slowly after a switch. After the switch from code 0 to code 7 the drift was 51, 38, 24 and 15 uV a cycle in the measured windows that followed, falling to about 0.63 of itself in each cycle, and after the single step from code 2 to code 1 it fell from 5.3 uV to about 0.7 of itself in each cycle. Each code would need 15 to 17 cycles to reach the 0.05 uV tolerance, against two settling cycles after the operating point of its own closed run, which costs about 0.8 s of CPU.

## 3 Mismatch

The row ref_spur has six mismatch samples at each corner. signoff runs the command once for each sample, with a corner header that loads the kit's mismatch sections (mos_tt_mismatch and so on) and sets `.option seed` to the number of the sample. Each sample simulates every deck of the bench in its own run folder, the band scan included, so mismatch also acts on the band that the bench finds.

The locked offset shows that mismatch acts. At tt it ranged over 42 ps across the six samples (offset_c2_ps from -2.87 to 39.33 ps), while Kvco moved by 0.6%. Which devices set the spread was not traced.

## 4 Results

### 4.1 Codes 0, 4 and 7 and the codes near the worst

The bench before this change is that of commit e96cecf, which balances every code from 0 to 7, and the bench after it is that of commit e2d889c. Each ran `signoff sim signoff/pll.toml pump --corner C --samples 2 -j 1` at tt, ss and ff, which gives samples 1 and 2 of the six that the row runs (signoff numbers the samples from 1 and sets `.option seed` to the number). The bench before at ss, sample 1 was run as signoff runs it, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST pointing at a folder that holds that sample's header and netlist. PFD, pump, filter, pll_cal and pll_bias come from the schematic with estimated wire loads, and the band scan and Kvco from the extracted pll_vco. Every sample simulated every deck in its own run folder on a machine that other work shared, so the CPU minutes of the same deck moved by up to 17% between runs (the band scan, taps and Kvco decks took 0.80 and 0.90 CPU minutes in the two runs of tt, sample 1).

The worst spur, the codes and the cost of each sample are given in the following table.

| Corner | Sample | spur_dbc before | spur_dbc after | Worst code | Codes simulated after | Closed runs before | Closed runs after | cpu_minutes before | cpu_minutes after |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | -74.69 | -74.71 | 0 | 0, 1, 4, 7 | 17 | 7 | 2.19 | 1.56 |
| tt | 2 | -72.15 | -72.13 | 0 | 0 to 5, 7 | 18 | 9 | 2.24 | 1.60 |
| ss | 1 | -63.62 | -63.74 | 7 | 0, 4, 7 | 19 | 8 | 2.31 | 1.39 |
| ss | 2 | -71.25 | -71.22 | 0 | 0 to 4, 7 | 19 | 9 | 2.24 | 1.66 |
| ff | 1 | -73.92 | -73.92 | 0 | 0, 1, 4, 7 | 18 | 9 | 3.38 | 2.98 |
| ff | 2 | -73.00 | -73.10 | 0 | 0 to 4, 7 | 18 | 11 | 3.49 | 2.97 |

The spur of every code is given in the next table in dBc. An entry in parentheses is the estimate of a code that the bench after the change did not simulate.

| Run | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 |
|---|---|---|---|---|---|---|---|---|
| tt 1 before | -74.69 | -75.79 | -77.25 | -79.65 | -84.00 | -94.03 | -82.83 | -75.54 |
| tt 1 after | -74.71 | -75.73 | (-77.16) | (-79.44) | -83.53 | (-90.88) | (-82.76) | -75.64 |
| tt 2 before | -72.15 | -72.27 | -72.39 | -72.42 | -72.68 | -72.99 | -73.65 | -74.68 |
| tt 2 after | -72.13 | -72.30 | -72.53 | -72.42 | -72.62 | -72.95 | (-73.57) | -74.61 |
| ss 1 before | -78.47 | -82.04 | -92.44 | -86.51 | -76.55 | -71.25 | -67.19 | -63.62 |
| ss 1 after | -78.51 | (-82.32) | (-92.44) | (-85.76) | -76.85 | (-71.49) | (-67.34) | -63.74 |
| ss 2 before | -71.25 | -71.30 | -71.30 | -71.61 | -72.10 | -73.19 | -74.96 | -78.89 |
| ss 2 after | -71.22 | -71.25 | -71.37 | -71.60 | -72.19 | (-73.12) | (-74.95) | -79.19 |
| ff 1 before | -73.92 | -74.68 | -75.51 | -76.33 | -77.44 | -78.86 | -81.32 | -86.08 |
| ff 1 after | -73.92 | -74.69 | (-75.21) | (-76.18) | -77.48 | (-79.27) | (-81.86) | -85.94 |
| ff 2 before | -73.00 | -73.47 | -73.71 | -73.89 | -74.02 | -74.20 | -74.29 | -74.56 |
| ff 2 after | -73.10 | -73.46 | -73.86 | -73.90 | -74.04 | (-74.29) | (-74.46) | -74.44 |

The worst code was the same in every sample, and the worst spur moved by 0.12 dB at most (ss, sample 1, 41.89 against 41.29 uV). There code 7 started from the balance of code 4 rather than of code 6, so its closed runs fell at other offsets and its balance was read on the line between another pair of runs (45.37 against 45.10 ps). No simulated code moved by more than 0.5 dB. The largest move, 0.47 dB at tt, sample 1, code 4, is 0.20 uV on a ripple of 3.6 uV, well within the 1.2 uV that the 0.05 uV drift tolerance allows either bench (section 2.2). Two estimates lie more than 0.5 dB from the spur that the bench before the change simulated at the same code. They are code 5 at tt, sample 1 (-90.88 against -94.03 dBc, 1.64 against 1.14 uV) and code 6 at ff, sample 1 (0.54 dB). The error of the estimate is about the same in microvolts at every code, so it is largest in decibels where the ripple is smallest, and both codes lie more than 7 dB below the worst of their samples.

The bench alone at tt without signoff (`/usr/bin/python3 benches/pump.py --corner tt`, schematic pll_vco, no mismatch) found band 4 in both forms. It gave -73.84 dBc at code 0 with 17 closed runs in 2.06 CPU minutes before the change, and -73.88 dBc at code 0 with codes 0, 1, 2, 4 and 7 simulated and 8 closed runs in 1.43 CPU minutes after it.

The six samples took 15.85 CPU minutes before the change and 12.16 after it. The closed runs, which took 9.13 CPU minutes before, took 4.86 after, and the band scan, taps and Kvco decks, which were not changed, now take more than half of each run (0.74 to 0.90 CPU minutes at tt and ss and 1.92 to 2.10 at ff). Scaled by the same ratio per corner, the 59.6 CPU minutes of the whole run of 0487d97 would fall to about 46, which was estimated and not measured in a whole run.

### 4.2 Every code against codes 2 to 4

Every figure of this section comes from `signoff sim signoff/pll.toml pump --corner C -j 1 --out build/coord/pump-C` at tt, ss and ff, six mismatch samples a corner (run folders build/coord/pump-C/spec/pump/C_sample_K). The bench before the change is that of commit 34a0f6a, with the band from the table of the model runs and codes 2 to 4. The bench after it has its own band scan and runs codes 0 to 7. It is that of commit db9b243 at tt and ss and of commit c9c524e at ff, which differs only in the scan's gmin stepping (section 6). PFD, pump, filter, pll_cal and pll_bias come from the schematic with estimated wire loads, and the band scan and Kvco from the extracted pll_vco, which signoff gives the bench because it holds that cell. Each sample simulated every deck in its own run folder. The row ref_spur was met at every corner before and after the change.

The worst sample of each corner is given in the following table.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| worst sample | 4 | 4 | 1 | 2 | 4 | 4 |
| spur_dbc | -73.39 | -72.05 | -73.89 | -64.39 | -73.20 | -71.99 |
| code | 2 | 0 | 2 | 7 | 2 | 0 |
| band | 5 | 5 | 7 | 7 | 0 | 0 |
| offset_ps, at the balance | 26.48 | 31.42 | -11.00 | 36.57 | 30.24 | 38.32 |
| kvco_ghz_v | 1.742 | 1.742 | 1.587 | 1.577 | 1.675 | 1.675 |
| vlock_v | 0.5875 | 0.5875 | 0.5843 | 0.5945 | 0.6352 | 0.6352 |
| vset_ripple_uv, peak at 50 MHz | 12.28 | 14.33 | 12.73 | 38.23 | 13.07 | 15.02 |

The spread over the six samples after the change is given in the next table, each entry as the least and the greatest value.

| Figure | tt | ss | ff |
|---|---|---|---|
| spur_c0_dbc | -75.36 to -72.05 | -79.05 to -72.77 | -75.50 to -71.99 |
| spur_c1_dbc | -76.36 to -72.65 | -82.04 to -73.19 | -76.01 to -72.70 |
| spur_c2_dbc | -78.03 to -73.39 | -90.40 to -73.89 | -76.54 to -73.20 |
| spur_c3_dbc | -80.15 to -74.16 | -95.39 to -74.87 | -77.24 to -73.78 |
| spur_c4_dbc | -84.59 to -75.22 | -94.48 to -77.16 | -78.33 to -74.32 |
| spur_c5_dbc | -97.02 to -76.07 | -93.93 to -72.60 | -79.80 to -74.97 |
| spur_c6_dbc | -92.97 to -77.54 | -94.07 to -67.79 | -82.81 to -75.70 |
| spur_c7_dbc | -88.77 to -75.78 | -81.75 to -64.39 | -88.74 to -77.28 |
| offset_c2_ps | -3.47 to 39.33 | -11.00 to 35.43 | 3.23 to 40.89 |
| band | 4, 5 | 7 | 0 |
| band_vmid_mhz | 766.8 to 829.1 | 768.3 to 784.9 | 784.8 to 799.5 |
| kvco_ghz_v | 1.610 to 1.751 | 1.577 to 1.587 | 1.673 to 1.683 |
| worst code | 0 | 0, 7 | 0 |
| closed runs, eight codes together | 17 to 22 | 18 to 21 | 17 to 24 |
| cpu_minutes, one run, before | 0.93 to 1.27 | 0.89 to 1.10 | 1.48 to 2.00 |
| cpu_minutes, one run, after | 2.42 to 3.07 | 2.78 to 3.48 | 3.73 to 5.01 |

At tt and ff code 0 gave the worst spur in every sample, and at ss code 7 did in five samples and code 0 in sample 1. At tt and ff the ripple at the balance falls as the code rises. At ss it is least near codes 2 and 3 and grows towards both ends of the trim: in sample 2 it rises from 1.9 uV at code 2 to 38.2 uV at code 7, while the balance moves from 25.3 to 36.6 ps. In the loop model on the characterisations of b3d87a7 the trim picks codes 3, 2 and 4 for N = 16 at tt, ss and ff, so the worst code lies outside the trim's pick at every corner and the figure bounds the spur from above. The worst figure, -64.39 dBc at ss, sample 2, code 7, lies 32 dB inside the specification's -32 dBc, against 41 dB with codes 2 to 4.

Every sample at ss and ff found the band of the former table, 7 at ss and 0 at ff. At tt five samples found band 5 and sample 1 found band 4. 800 MHz lies near the middle of bands 4 and 5 at vmid there (766.8 and 837.6 MHz in sample 1), and mismatch moved every band by up to about 2% between samples. Band 4 gave a Kvco of 1.610 GHz/V against 1.741 to 1.751 GHz/V in band 5.

One run took 2.42 to 3.07 CPU minutes at tt, 2.78 to 3.48 at ss and 3.73 to 5.01 at ff, against 0.93 to 1.27, 0.89 to 1.10 and 1.48 to 2.00 before, on the same shared machine. The band scan takes 0.56 to 0.90 CPU minutes of a run at tt and ss and 1.22 to 1.77 at ff, where band 0 runs 84 ns longer, and the five further codes raise the closed runs of a run from 6 to 11 to 17 to 24. The 18 runs took 61.3 CPU minutes in all, against 22.2 before, so the bench adds about 39 CPU minutes to a whole sign-off run. Spread over 8 cores that is about 5 minutes of wall time, which was estimated and not measured in a whole run. Each corner took 1061 s (tt), 1119 s (ss) and 1592 s (ff) of wall time with one ngspice process.

The bench alone without signoff (`/usr/bin/python3 benches/pump.py --corner tt`, run folder build/runs/pump-tt) takes the schematic pll_vco from cells/ and no mismatch. With the bench of db9b243 it found band 4 (784.7 MHz at vmid) and gave -73.84 dBc at code 0, an offset of 19.50 ps and a Kvco of 1.652 GHz/V in 2.55 CPU minutes. The bench before the change gave -74.41 dBc at code 2 in band 5, with an offset of 20.94 ps and a Kvco of 1.812 GHz/V, in 0.86 CPU minutes.

## 5 Limitations

The band is the nearest to 800 MHz at vmid by the scan's frequencies, while pll_ctrl compares counts of mon8 over 16 reference cycles, which resolve 25 MHz. Where 800 MHz lies near the middle of two bands, as at tt, the logic can take either band, and the bench covers only the one it finds in each sample. The lock level and Kvco come from a chord between the trim taps, so vlock can sit a few mV from the point on the curve, which moves the pump current by well under 1%. Kvco is the static gain from vset to frequency. How the regulator passes a 50 MHz ripple on to vring was not measured, so a peak in its response would add to the figure, against a margin of 32 dB. vset is loaded with a capacitor in place of pll_ea's input, and more load would only filter the ripple further. The drift of a closed run carries a numerical error of about 0.05 uV a cycle, which moves the balance by about half a picosecond and the ripple by about 1 uV. The ring and the pump decks at a corner run one after the other, so the bench takes its whole CPU time on one ngspice thread.

Codes other than 0, 4 and 7 are simulated only where their estimate comes within 1 dB of the worst, so a code whose ripple departed from the smooth curve through those three by more than that would be missed (section 2.4). A code balanced from one run takes its offset from the drift slope of a neighbouring code, scaled by 1.25 a code, so the printed offset of such a code can be off by about a picosecond. The offset serves only as the start of the next code and is not part of the figure. The band scan, taps and Kvco decks now take more than half of a run and were not changed.

## 6 Failures and fixes

The first runs of the band scan at ff, -40 C with mismatch did not end. The operating point of the scan's chain deck failed through gmin and source stepping, and ngspice's transient operating point then ran for more than eleven CPU minutes in sample 2 before the run was stopped. The supply bench's scan had not met this, because the supply bench runs without mismatch. The scan now starts with gmin stepping down to 1e-15 (noopiter), as the pump bench's ring deck does, and the operating point of the same deck was then found by dynamic gmin stepping within seconds. At tt the supply bench's scan with the new options (`signoff sim signoff/pll.toml supply --corner tt -j 1 --out build/coord/supply-tt-c9c524e`, commit c9c524e, extracted pll_vco) gave every band's frequency at vmid to within 0.1 MHz of the run of db9b243, so the tt and ss figures of section 4.2, made before the change, were not run again.
