# Loop bring-up

## 1 Bench

The closed loop is brought up by benches/loop.py at N = 16 (M = 4, A = 0) and the typical corner. The bench first characterises the regulator and ring chain (pll_bias, pll_cal, pll_ea, pll_vco and pll_outbuf, loaded by pll_presc, pll_div8 and 0.5 pF) at vmid for three binary band steps from band 4, then at vtrim_lo and vtrim_hi in the chosen band. The pump code comes from `pllmeas trim` with g = 22.46 MHz, and vctrl is preset to the value that gives 800 MHz, interpolated over the three measured points. A short run with hold high finds the divider edges and the free-running frequency. The closed loop then starts with the reference 1 ns ahead of the divider and runs until the phase error has stayed within 100 ps for 20 reference cycles.

Blocks are taken from benches/behavioural/ with `--behavioural NAME,...`, and from cells/ otherwise. Every run uses the trap method with at least 50 time steps per 840 MHz cycle. CPU time is the sum over every ngspice run of the bench on one core.

## 2 Behavioural stand-ins

The stand-ins in benches/behavioural/ keep the subcircuit names and ports of the transistor cells. Their electrical behaviour is summarised below.

| Cell | Behaviour |
|---|---|
| pll_bias | four 10 uA sinks, off when pd is high |
| pll_pfd | tri-state PFD in XSPICE gates, about 300 ps reset pulse, held in reset by hold |
| pll_cp | Icp = 12 uA x 1.25^code x (ib current / 10 uA), sourced or sunk while up or dn is high |
| pll_lf | R = 5.72 kohm, C1 = 97.4 pF, C2 = 2.03 pF, with the R-C1 node named vz |
| pll_cal | vset selected by s2 s1 s0 from vctrl or the five taps, precharge to vmid through 8 kohm while pre is high |
| pll_ea | transconductor into the pass gate, target vset + 0.40 V clamped at 1.20 V, 40 MHz closed-loop pole with pll_vco |
| pll_vco | pass device, 500 ohm ring load, f = 0.57 GHz + 40 MHz x band + 1.2 GHz/V x (vring - vmid - 0.40 V), taps 0 to vring |
| pll_outbuf | restores the tap to vdd swing about its own mean |
| pll_presc | 4/5 state machine in XSPICE flip-flops and lookup tables |
| pll_count | program count M and swallow count A, div high at count 0 |
| pll_div8 | XSPICE frequency divider by 8 |

XSPICE gate, flip-flop and bridge delays are set between 10 and 270 ps. Note that every adc_bridge decides on the time step, so the behavioural PFD sees up to one step (24 ps) of sampling jitter on each edge.

## 3 Swaps

Blocks were swapped from behavioural to transistor one at a time, and a block stayed in transistors once the loop locked with it. Each row is one run of `benches/loop.py --corner tt --behavioural ...` with the listed blocks in transistors, so every figure comes from the schematic.

| Transistor blocks | Locked | lock_cycles | Settle after step (ns) | CPU (min) | Note |
|---|---|---|---|---|---|
| none (all behavioural) | yes | 27 | 360 | 1.0 | band 5, code 4, preset 0.6255 V, open loop 799.88 MHz |
| pll_bias | yes | 23 | 440 | 4.1 | bias currents 2% low, no visible effect on the loop |
| + pll_lf | yes | 20 | 500 | 3.4 | the cell holds 4.9 kohm, 114 pF and 2.3 pF, so the loop is slower than with the stand-in |
| + pll_cp | yes | 22 | 560 | 5.6 | the phase error undershoots to -123 ps and returns through the zero's slow tail |
| + pll_pfd | yes | 42 | 160 | 9.5 | the transistor PFD settles with less undershoot (-73 ps) than the XSPICE stand-in |
