# Loop bring-up

## 1 Bench

The closed loop is run by benches/loop.py at N = 16 (M = 4, A = 0). The bench first characterises the regulator and ring chain (pll_bias, pll_cal, pll_ea, pll_vco and pll_outbuf, loaded by pll_presc, pll_div8 and 0.5 pF) at vmid over three binary band steps from band 4, then at vtrim_lo and vtrim_hi in the chosen band. The pump code comes from `pllmeas trim` with g = 22.46 MHz, and vctrl is preset to the value that gives 800 MHz, interpolated over the three measured points. A short run with hold high finds the divider edges and the free-running frequency. The closed loop then starts with the reference 1 ns ahead of the divider and runs until the phase error has stayed within 100 ps for 20 reference cycles.

Blocks are taken from benches/behavioural/ with `--behavioural NAME,...` and from cells/ otherwise. Every run uses the trap method with a step of at most 24.5 ps (50 steps per 816 MHz cycle). CPU time is the sum over the ngspice runs of one bench, on one core of a shared machine, so it varies by about 30% with the load.

## 2 Behavioural stand-ins

The stand-ins in benches/behavioural/ keep the subcircuit names and ports of the transistor cells. Their behaviour is summarised below.

| Cell | Behaviour |
|---|---|
| pll_bias | four 10 uA sinks, off when pd is high |
| pll_pfd | tri-state PFD in XSPICE gates, about 300 ps reset pulse, held in reset by hold |
| pll_cp | Icp = 12 uA x 1.25^code x (ib current / 10 uA), sourced or sunk while up or dn is high |
| pll_lf | R = 5.72 kohm, C1 = 97.4 pF, C2 = 2.03 pF, with the R-C1 node named vz |
| pll_cal | vset selected by s2 s1 s0 from vctrl or the five taps, precharge to vmid through 8 kohm while pre is high |
| pll_ea | transconductor into the pass gate, target vset + 0.40 V clamped at 1.20 V, 40 MHz pole with the gate of pll_vco |
| pll_vco | pass device, 500 ohm ring load, f = 0.57 GHz + 40 MHz x band + 1.2 GHz/V x (vring - vmid - 0.40 V), taps 0 to vring |
| pll_outbuf | restores the tap to vdd swing about its own mean |
| pll_presc | 4/5 state machine in XSPICE flip-flops and lookup tables |
| pll_count | program count M and swallow count A, div high at count 0 |
| pll_div8 | XSPICE frequency divider by 8 |

XSPICE gate, flip-flop and bridge delays are set between 10 and 270 ps. Note that an adc_bridge decides on the time step, so the behavioural PFD sees up to one step of sampling jitter on each edge.

## 3 Swaps

The runs in this section were made while the bench was being tuned, with hold periods of 5 to 15 reference cycles and first closed-loop runs of 34 to 50 cycles after the step, so their CPU times are not comparable with each other. The final bench on all eleven stand-ins gives lock_cycles = 53, a settle time of 140 ns and 0.7 CPU minutes. The undershoot of the stand-in loop lies close to 100 ps, so its settle time moves between 140 and 360 ns with the alignment of the step.

Blocks were first swapped from behavioural to transistor one at a time, keeping each block in transistors once the loop had locked with it. Every row is one run of `benches/loop.py --corner tt --behavioural ...` with the listed blocks in transistors, so every figure comes from the schematic. The settle time is counted from the first reference edge after the step.

| Transistor blocks | Locked | lock_cycles | Settle (ns) | CPU (min) | Note |
|---|---|---|---|---|---|
| none | yes | 27 | 360 | 1.0 | band 5, code 4, preset 0.6255 V, open loop 799.88 MHz |
| pll_bias | yes | 23 | 440 | 4.1 | bias currents 2% low, no visible effect on the loop |
| + pll_lf | yes | 20 | 500 | 3.4 | the cell holds 4.9 kohm, 114 pF and 2.3 pF, so the crossover drops by about 15% |
| + pll_cp | yes | 22 | 560 | 5.6 | phase error undershoots to -123 ps and returns through the slow tail of the zero |
| + pll_pfd | yes | 42 | 160 | 9.5 | undershoot only -73 ps |
| + pll_presc | yes | 24 | 640 | 24.7 | undershoot -134 ps, the first 1.17 us run held 18 cycles and was lengthened |

The cumulative runs grew too long for the time available, so the remaining blocks were then swapped alone, each into an otherwise behavioural loop.

| Transistor block alone | Locked | lock_cycles | Settle (ns) | CPU (min) | Note |
|---|---|---|---|---|---|
| pll_count | yes | 27 | 140 | 4.5 | |
| pll_ea | yes | 27 | 140 | 1.4 | preset 0.6309 V, Kvco 1.21 GHz/V with the stand-in ring |
| pll_vco | yes | 24 | 420 | 2.9 | band 4, code 3, Kvco 1.55 GHz/V, preset 0.6371 V |
| pll_cal | yes | 24 | 420 | 14.7 | vmid 0.5974 V, trim span 117 mV, the first run was lengthened |
| pll_outbuf | yes | 54 | 120 | 2.3 | |
| pll_div8 | yes | 53 | 140 | 4.5 | |

## 4 Whole transistor loop

The final bench was run with every block in transistors by `benches/loop.py --corner tt`. The machine was shared during the characterisation and nearly idle during most of the closed-loop run. The figures it printed are listed below.

| Figure | Value |
|---|---|
| band (f at vmid = 0.5975 V in bands 4, 6, 5) | 5 (728.7, 875.9, 795.8 MHz) |
| trim taps | 693.4 MHz at 0.5369 V, 896.6 MHz at 0.6571 V |
| kvco_ghz_v | 1.691 |
| code | 3 |
| vctrl_preset_v | 0.6000 |
| f_open_mhz | 799.816 |
| lock_cycles | 24 |
| settle_time_ns | 720 |
| final_error_ps | -67 |
| undershoot | -151 ps, 360 ns after the step |
| cpu_char_min, cpu_open_min, cpu_closed_min | 4.86, 2.72, 23.91 |
| cpu_minutes | 31.49 |

The loop locks on transistors, but the run takes 31.5 CPU minutes against the 25 allowed. The closed loop is 1.31 us with 57,000 time points, at about 25 ms per point for the whole PLL.

The undershoot is set by the loop, not by a block. With the zero a factor of 7 below crossover, the slow closed-loop pole near the zero leaves a tail of about 1/7 of the step (140 ps for 1 ns), which decays with a time constant close to R C1 (0.56 us). The transistor loop therefore needs about 0.75 us after the step before the error stays within 100 ps, and 20 held cycles follow. An earlier whole-transistor run with a shorter first closed-loop run undershot to -152 ps in the same way and settled 760 ns after the step.

## 5 Failures and fixes

The first behavioural runs failed on "singular matrix" warnings, which pllbench treats as errors. The unused bias output ib_ugb in pll_top is a floating current sink, and the quadrature core of the VCO stand-in has no DC path. Each stand-in output now has a 1 Gohm leak to vss.

The quadrature core of the VCO stand-in rests at zero amplitude in the operating point. A 1 ns current pulse inside the stand-in starts it.

The first closed-loop runs were sized for the behavioural settling (45 and then 34 cycles after the step), and the transistor loops needed a second, longer run, which doubled their CPU time. The first run now covers 60 cycles after the step, and a rerun is made only when that is not enough.

With the cells of this revision, `.ic v(xdut.ph0)=0` made the operating point of the whole PLL fail ("timestep too small" at xdut.xbias.ns), although the chain decks accepted it. The ring is now started only by a 100 uA, 100 ps current pulse into ph0 at 5 ns, in the chain decks as well.

At ff, -40 C the operating point of the whole PLL failed at xdut.xbias.vbp, although the chain decks converged. Seeding the bias nodes from the chain's operating point (.nodeset) was not enough on its own, and seeding the amplifier's nodes as well made the transient's operating point fail at tt beside the .ic on vctrl. A node shunt (`rshunt=1e12`) solved ff but left tt in a pseudo-transient operating point that had not finished after 15 minutes. The whole-PLL decks now seed only the bias nodes and set `gmin=1e-15` in place of the default 1e-12, which solved the operating point at tt, ss and ff in short test runs of 3 ns.
