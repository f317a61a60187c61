# Ring, regulator and pump noise for the loop model

## 1 Design

The model bench adds four records to the characterisation file at every corner: temperature, ring_noise, vset_noise and pump_noise. They are written by benches/lib/noise.py, which characterise.py calls once the ring sweep is done. The C++ model reads them and forms the closed-loop phase noise and the jitter figures. ngspice devices are silent in transient, so every noise figure here is an estimate from simulated sensitivities and small-signal device noise.

All three measurements are made at the lock point of N = 14 (700 MHz). The band is the one whose middle tap runs nearest 700 MHz in the ring records of the same run, as the band search picks it, and vset is interpolated linearly between the two taps of that band that bracket 700 MHz. The pump is taken at trim code 3, which the trim picks at tt for every N.

The ring's phase noise follows the impulse sensitivity function (ISF) of the dissertation on low-phase-noise PLL synthesizers, Section 3.3, with cyclostationary noise sources. Let h_j(t) = Gamma_j(t) / qmax_j be the phase step per injected charge at ring node j (rad/C), W_j(t) the white noise current into node j and F_d(t, f) the flicker noise current of device d on that node, both one-sided in A^2/Hz at instant t of the cycle. The one-sided phase PSD at offset f is then

```
S_phi(f) = sum_j ( <h_j^2 W_j> + sum_d <h_j sqrt(F_d(f))>^2 ) / (2 pi f)^2        L(f) = S_phi(f) / 2
```

where <> is the mean over one cycle. White noise reaches the phase through the whole ISF. Flicker noise reaches it only through the cycle mean of h_j sqrt(F_d), which is Gamma_dc weighted by the device's own noise over the cycle. Devices are taken as independent, so their flicker terms add in power.

## 2 Measurements

Each record comes from the decks and method given in the following table. The decks are written into the run folder of the model bench.

| Record | Decks | Method |
|---|---|---|
| vset_noise | regnoise_load.sp, regnoise.sp | the regulator noise function of benches/lib/regnoise.py at the lock band and vset, with the real pll_bias |
| ring_noise | noise_reference.sp, noise_kicks.sp, noise_instants.sp | ISF from charge kicks and device noise at 16 instants of the cycle, combined as in section 1 |
| pump_noise | noise_pump.sp | .noise of the current into a held vctrl at the lock vset, up and dn both on, real pll_bias |
| temperature | | the .temp of the corner header |

The ring decks hold pll_vco with pll_outbuf as its load, 0.5 pF on clk_out, 70 fF on clk_loc and the 10 fF tap wire on ph0. vring is held by an ideal source at the mean level that the regulator gives while the ring runs at the lock point (regnoise_load.sp), and the pass device is turned off. The ring then runs up to 3% faster than 700 MHz, and that frequency is written as the carrier of the ring_noise records, which the model scales to each N as (f / FCARRIER)^2.

The ISF is taken in one transient with the trap method and 200 steps a cycle. After 10 ns and 16 cycles of start-up, 45 kicks of 4 fC (about 1% of qmax) are injected three cycles apart, taking turns over ph0, ph1 and ph2. Each node gets 13 kicks spread over the cycle and offset by a third of a step from node to node, and a full and a half kick at its own rising edge. Each kick is a current pulse with 5 ps edges and 10 ps width. The delay of every later edge (rising and falling, all three nodes, at vring / 2) is taken against the same edge of an unkicked run of the same length. A kick's phase step is the change in the mean delay between the windows that start 1.5 cycles after it and after the previous kick, with the sign that a later edge is a phase lag. The unkicked run must be as long as the kicked one, because the AC-coupled input of pll_outbuf (100 kohm and 55 fF) settles over tens of nanoseconds and the period still creeps by about 0.3 ps a cycle when the kicks begin.

The device noise is taken with ph0, ph1 and ph2 held by ideal sources at the values of the unkicked run at 16 equally spaced instants of one cycle. A CCVS of 1 ohm on each holding source gives its current as a noiseless voltage, and .noise runs from 1 kHz to 100 MHz with five points a decade, on the default sparse solver because KLU breaks .noise. The contribution of every MOS device of pll_vco and pll_outbuf is read, and their sum must match the total within 2%. The top two decades give each device's white level, taking its flicker as 1/f there, and the rest is flicker. An .ac at 1 GHz at each instant gives the node capacitance, and qmax is its mean over the cycle times the node's swing. qmax only scales Gamma for the figures below and does not enter S_phi.

The bench fails when the half kick gives a phase step outside 0.45 to 0.55 of the full one, when the edge delays still drift inside a kick window by more than 5% of the largest step, when a window holds fewer than three edges, when the held ring runs more than 10% from the lock point, and on any missing or garbled noise file, vector or figure. The arithmetic is tested by `make test-benches` (benches/lib/test_noise.py).

## 3 Results

All figures come from `signoff sim signoff/pll.toml model --corner C` with pll_vco as its extracted netlist (capacitance only) and the other cells as schematics, in the run folder build/signoff/pll.sim.model/spec/model/C. They are estimates, as section 1 explains. The ring figures are given in the following table. Gamma is normalised to qmax, the mean node capacitance times the node's swing.

| Figure | tt | ss |
|---|---|---|
| lock band, vset (V) | 3, 0.608 | 6, 0.592 |
| held vring (V), carrier (MHz) | 1.005, 709.5 | 1.030, 720.2 |
| qmax ph0, ph1, ph2 (fC) | 452, 437, 438 | 367, 351, 352 |
| Gamma_rms ph0, ph1, ph2 | 0.962, 0.939, 0.934 | 0.932, 0.904, 0.898 |
| Gamma_dc ph0, ph1, ph2 | 0.194, 0.182, 0.188 | 0.155, 0.146, 0.155 |
| Gamma_rms, Gamma_dc of the ring | 0.945, 0.188 | 0.911, 0.152 |
| half kick against full kick, at one node (all three within 0.45 to 0.55) | 0.494 | 0.489 |
| L at 100 kHz (dBc/Hz) | -69.7 | -68.9 |
| L at 1 MHz (dBc/Hz) | -99.2 | -98.2 |
| L at 10 MHz (dBc/Hz) | -125.7 | -124.4 |
| flicker share of S_phi at 1 MHz (%) | 86 | 84 |
| CPU minutes of the noise runs | 2.9 | 2.7 |

Flicker dominates the ring from 10 kHz to several MHz, and its 1/f^3 region meets the white 1/f^2 region near 6 MHz at tt and 5 MHz at ss. The ring's PMOS devices give most of it. The shares of S_phi by device group are given in the next table. The band switches, their drivers and pll_outbuf give less than 0.1% each.

| Share of S_phi (%) | tt, 100 kHz | tt, 1 MHz | ss, 100 kHz | ss, 1 MHz |
|---|---|---|---|---|
| white noise, every device | 1.5 | 13.6 | 1.8 | 15.8 |
| flicker of the ring NMOS | 12.4 | 10.9 | 13.7 | 11.8 |
| flicker of the ring PMOS | 86.1 | 75.6 | 84.4 | 72.4 |

The regulator and pump records of the same runs are given in the next table.

| Figure | tt | ss |
|---|---|---|
| vset_noise at 1 kHz, 100 kHz, 10 MHz (nV/sqrt(Hz)) | 606, 17.1, 7.8 | 758, 19.9, 9.6 |
| pump_noise at 1 kHz, 100 kHz, 10 MHz (pA/sqrt(Hz)) | 56.5, 9.7, 11.3 | 59.7, 10.4, 11.5 |

The model then gives the jitter figures in the following table, integrated from 10 kHz to 25 MHz. Each source's share is its own integrated rms at the worst N.

| Figure (ps rms) | tt | ss |
|---|---|---|
| jitter_rms_ps (worst N) | 6.40 (N = 16) | 7.64 (N = 12) |
| ring | 3.03 | 3.53 |
| regulator | 2.98 | 3.48 |
| filter resistor | 3.10 | 3.49 |
| pump | 2.33 | 3.15 |
| PFD, pump and divider floor | 2.79 | 3.41 |
| reference | 0.30 | 0.30 |

An earlier tt run with the schematic pll_vco and its estimated wire loads, 250 steps a cycle and 48 kicks gave Gamma_rms 0.950, Gamma_dc 0.188 and L of -69.8, -99.3 and -125.9 dBc/Hz at 100 kHz, 1 MHz and 10 MHz at 704.9 MHz, The two runs differ in the ring's netlist, the step, the number of kicks and the pll_ea of the time, and their ring figures agree within 0.2 dB.

## 4 Limitations

vring is held by an ideal source in the ring decks, so the noise current that the ring's own devices push into vring, and the ring's sensitivity to charge on vring, are not counted. The noise of the regulator and bias on vring is in vset_noise, which the model applies through Kvco. The held vring sits at the mean that the regulator gives, so the carrier runs 1.3 to 3% above 700 MHz.

Gamma is sampled at 15 phases a node and the noise at 16 instants, both joined by linear interpolation over the cycle, while the transitions that carry most of both last about a sixth of the cycle. The error of this sampling was not estimated. A device's noise that reaches two ring nodes (through its gate) is taken as uncorrelated between them. The white level assumes that flicker falls as 1/f between 10 and 100 MHz.

At 1 kHz the free-running L reaches -10 dBc/Hz at tt (S_phi of 0.2 rad^2/Hz), close to where the small-angle phase model of a free-running ring stops holding. The loop suppresses the ring there, and the model integrates from 10 kHz.

The pump noise is taken with up and dn held on at DC, at code 3 alone. The model weights its power by the on-time share. The trim picks codes 2 to 4 over N and corners, and the noise of other codes was not run.

The jitter budget of architecture section 6 took the ring at -100 dBc/Hz at 1 MHz with a flicker corner of 300 kHz. The ring meets the 1 MHz level within 1 to 2 dB, but its flicker corner lies near 6 MHz, so at 100 kHz it lies 5 to 6 dB above the budget's line (-75 dBc/Hz). The ring's integrated share (3.5 ps at ss) stays below the 4.9 ps budgeted, because the loop suppresses the ring below its bandwidth of about 2 MHz. The ss figure is taken at ss, 105 C and the bandwidth that the trim gives, not at the trimmed 1.5 MHz of the budget's worst case.

The noise runs add 2.7 to 2.9 CPU minutes a corner to the model bench, most of it in the two ring transients. With the extracted pll_vco the whole bench took 16.4 CPU minutes at tt and 12.9 at ss.
