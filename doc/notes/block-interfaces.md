# Block interfaces

The leaf cells keep the port order of the architecture's block table, except pll_presc, which has gained the reset input rst and the retimed reset output rst_loc for the phase-aligned start (its ports are vdd vss clk rst mc pout rst_loc). The conventions below hold between them, so each block can be designed and benched alone and joined in pll_top without further agreement.

## 1 Supplies and levels

| Net | Level | Use |
|---|---|---|
| vdd | 1.20 V (1.14 to 1.26) | core, sg13_lv devices |
| vaux | 2.50 V (2.375 to 2.625) | pass device, error amplifier, gate drive, sg13_hv devices |
| vss | 0 V | common ground and substrate |

Control inputs (pd, hold, pre, s0 to s2, b0 to b2, t0 to t2, m0 to m2, a0, a1, rst) are 1.2 V CMOS levels from the logic. Benches drive them through 1 kohm with 50 ps edges.

## 2 Bias currents

pll_bias sinks each output current through an NMOS mirror drain. The consumer presents a diode-connected PMOS to its own supply and mirrors from there.

| Port | Current at tt | Output device | Consumer |
|---|---|---|---|
| ib_cp | 10 uA | sg13_lv_nmos | pll_cp ib, the pump's unit reference |
| ib_cal | 10 uA | sg13_lv_nmos | pll_cal ib, trim taps and precharge buffer |
| ib_ea | 10 uA | sg13_hv_nmos, drain up to vaux | pll_ea ib, diode-connected sg13_hv_pmos at vaux |

pll_cp mirrors the tail of its dump buffer from its own ib diode, so pll_bias has no output for the buffer. With pd high every output current is zero. Every bench takes its bias currents from pll_bias, and an output whose consumer is not in a bench is loaded with that consumer's input diode (bias and calibration notes, section 2).

## 3 Loop signals

| Signal | Meaning |
|---|---|
| up, upb | up high makes pll_cp source Icp into vctrl (output frequency rises); upb is its complement |
| dn, dnb | dn high makes pll_cp sink Icp from vctrl; dnb is its complement |
| hold | high holds both PFD flip-flops in reset, so up and dn stay low |
| t2 t1 t0 | pump code 0 to 7, Icp = 12 uA x 1.25^code, t2 the MSB |
| s2 s1 s0 | vset source: 000 vctrl, 001 vacc_lo, 010 vmid, 011 vacc_hi, 100 vtrim_lo, 101 vtrim_hi |
| pre | high makes the precharge buffer drive vctrl to vmid; low leaves vctrl untouched |
| vset | drives only the error amplifier's gate |
| vring | vset plus Voff, at most 1.32 V with vset held by the clamp of pll_cal (row vring_max) |
| gate | pass device gate, driven by pll_ea, pulled to vss when ib_ea is absent |
| b2 b1 b0 | band 0 to 7, b2 the MSB; a higher band runs faster |
| ph0 ph1 ph2 | ring taps, swing 0 to vring; pll_outbuf takes ph0 |
| clk_loc | full-swing local clock for pll_presc and pll_div8 |
| clk_out | clock spine output, loaded with 0.5 pF |
| mc | high makes pll_presc divide by 5, low by 4. While rst_loc is high it is a1 or a0, which sets the prescaler's held q1 |
| m2 m1 m0, a1 a0 | program count M (3 or 4) and swallow count A (0 to 3), N = 4M + A |
| rst | from the logic to pll_presc, falling 200 ps after a reference edge. High holds the prescaler in 100 (A = 0) or 000 (A > 0) and sets rst_loc at once |
| rst_loc | rst retimed in pll_presc, taken low by the first rising clk_loc edge after rst falls and falling just after the falling edge that follows. High gates the prescaler's clock off and holds pll_count at c = M with div low |
| div | one rising edge every N VCO cycles, compared by the PFD on its rising edge. The first one follows the (N - 1)-th rising clk_loc edge counted from the first after rst_loc falls |
| mon8 | clk_loc divided by 8 |

## 4 Taps of pll_cal

| Tap | Share of vdd | At vdd = 1.20 V |
|---|---|---|
| vacc_lo | 0.375 | 0.45 V |
| vmid | 0.500 | 0.60 V |
| vacc_hi | 0.625 | 0.75 V |
| vtrim_lo, vtrim_hi | vmid minus and plus k x Iunit x R | about 0.54 and 0.66 V |
