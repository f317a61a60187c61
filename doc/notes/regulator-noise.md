# Regulator noise (pll_ea, pll_bias)

## 1 Design

The regulator sets vring = vset + Voff, so any noise on Voff reaches the ring supply unfiltered. Voff is the gate-source voltage of the lv replica XMrep at the current of pll_bias, and that current passes through the beta-multiplier core, the ib_ea sink, the ib diode and the two hv mirrors of pll_ea before it reaches the replica sink XMrs. Every device in that chain, and the replica itself, adds to the noise of vring. The input pair and mirror load of the error amplifier add their own input-referred noise on top.

pll_ea now senses the replica through a filter. The amplifier input XMfb sits on node fs, which is joined to fb (the replica source) by Rf and to vring by Cf. At low frequencies the amplifier sees fb, as before. Above the corner it sees vring directly through Cf, so the regulator loop keeps its fast path while the noise of the replica, its sink, the pll_ea mirrors and the bias core is low-pass filtered. No DC current flows in Rf, so Voff, its rise with temperature, the clamp and the pull-down while ib is absent are unchanged. The filter elements are listed in the following table.

| Element | Build | Value |
|---|---|---|
| Rf | eight rppd units, 0.5 x 192 um, in series | 0.78 Mohm |
| Cf | five cap_cmim, 70 x 70 um, in parallel | 36.8 pF |
| corner | 1 / (2 pi Rf Cf) | 5.5 kHz |

Cf must hold Voff across it, so it has to charge after every start. Through Rf this takes about 30 us, and through the replica alone, whose 10 uA the charge current would take, about 5 us. A timer therefore ties fs to a replica copy (XMrc, 24/1.5 um in eight fingers of the replica's own width, with an 80 uA sink XMsc) for about 2 us after ib appears. The copy has the same current density as the replica, so fs lands within 1 mV of fb when the switch opens. The timer is a 0.3 uA copy of ib charging 0.5 pF into an inverter on vaux, and det, which is high while ib is absent, resets it. The copy's sink is switched off with the filter switch, so the copy draws no current in normal operation.

With the replica filtered, the error amplifier sets the noise above a few kilohertz. Its white noise falls with the transconductance of the input pair, so the tail current was raised from 40 to 160 uA and every device of the first stage was scaled with it. The changed devices are given below.

| Device | Before | After | Reason |
|---|---|---|---|
| XMtail | 32/1 um, 40 uA | 128/1 um ng=8, 160 uA | pair transconductance |
| XMin, XMcl, XMfb | 40/0.5 um | 160/0.5 um ng=8 | same current density |
| XMl1, XMl2 | 4/1 um, 20 uA | 16/1 um ng=2, 80 uA | same gate voltage on o1 |
| XMgd | 16/1 um, 4 x mirror | 16/1 um ng=2, 1 x mirror | 80 uA at balance kept |
| Xcc | 0.49 pF | 1.9 pF | crossover kept with 4 x gm |
| Xrz | 4.3 kohm | 3.2 kohm | phase margin and settling |

The amplifier, replica and gate drive now draw 0.64 mW from vaux at ss (0.35 mW before), inside the 0.8 mW of the power budget (architecture, section 6). The input capacitance seen on vset rose from 18 to 43 fF, including the 10 fF wire.

The vbn filter of pll_bias was left as it is. Its 1 pF and the mirror gates give a corner of about 1.6 MHz at ss (35 kohm at the node), not 100 kHz. Six 7.4 pF capacitors on vbn would bring the corner near 100 kHz, but the bias bench at ss then starts 9.5 us after pd falls instead of 0.41 us, which the 20 us lock time cannot absorb. The bias core's share of the regulator noise is removed by the sense filter in pll_ea instead, and the comment in pll_bias now gives the real corner.

## 2 Noise deck

benches/lib/regnoise.py measures the noise of vring with the real pll_bias and refers it to vset. `vset_noise(run, frequencies)` returns (Hz, V/sqrt(Hz)) pairs, and the command prints the figures at 10 kHz, 100 kHz, 1 MHz and 10 MHz in nV/sqrt(Hz).

```
python3 benches/lib/regnoise.py --corner ss --folder build/runs/repair-after-ss --start-up
```

The deck holds pll_bias with pd low and ib_ea feeding pll_ea, the wire loads of pll_top, and the elements of pll_vco that touch only vaux, vss, gate and vring (the pass device and the vring decoupling, from the schematic or from an extracted netlist). A transient of the whole ring in band 4 with vset at vdd/2 gives the ring's average current and supply. The ring is then replaced by a VCCS that draws that current at that supply, because a controlled source is noiseless. vset comes from a source with an AC magnitude of 1. An .ac and a .noise run of the same deck give |vring/vset| and the noise of vring, each on 50 points a decade, and their quotient is interpolated log-log at the asked frequencies. The deck keeps the sparse solver, since KLU breaks .noise. The command fails if the ring runs outside 100 MHz to 1.5 GHz, if the operating point of the noise deck lies more than 20 mV from the running ring's vring, or if any point is missing, non-positive or out of order.

With `--start-up` the command also steps pd low at 0.5 us in the same deck and prints the time after which vring stays within 1 mV of its final value.

## 3 Results

All figures come from .noise of the schematic at the operating point, with the ring replaced by its average load, so they are estimates of the regulator's own contribution and leave out the ring's devices. The runs before the change used the cells of the previous revision (run folders build/runs/repair-before-tt, -ss and -ff), and the runs after it the committed cells (build/runs/repair-after-tt, -ss and -ff), each with the command of section 2. The vset-referred noise in nV/sqrt(Hz) is given in the following table.

| Corner | Cells | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|---|
| tt, 27 C | before | 210.7 | 84.0 | 54.4 | 29.2 |
| tt, 27 C | after | 115.3 | 17.1 | 8.2 | 7.8 |
| ss, 105 C | before | 263.0 | 104.9 | 66.0 | 35.7 |
| ss, 105 C | after | 124.1 | 19.9 | 9.9 | 9.6 |
| ff, -40 C | before | 166.7 | 66.2 | 43.7 | 23.7 |
| ff, -40 C | after | 105.8 | 14.8 | 6.8 | 6.3 |
| budget | | | 25 | | 8 (white) |

The 100 kHz budget is met at every corner. The white budget is met at tt and ff and missed at ss by 1.6 nV/sqrt(Hz). At 10 kHz the filter removes only about half of the noise, since the corner lies at 5.5 kHz. The loop suppresses the oscillator's noise strongly there.

The largest contributors at ss after the change are listed below, in nV/sqrt(Hz) on vring (the device contributions of the .noise run).

| Frequency | First | Second | Third | Fourth |
|---|---|---|---|---|
| 100 kHz | XMl1 11.2 | XMl2 10.6 | XMfb 7.2 | XMin 7.1 |
| 10 MHz | XMfb 4.8 | XMin 4.8 | XMl1 3.5 | XMl2 3.3 |

Before the change the largest at 100 kHz were the bias core (xmp2 43, xmp1 42, xmn1 36) and the replica chain (XMrs 36, XMnb 35, XMrep 31).

## 4 Checks after the change

The regulator block bench was run at ss through the block deck loader of pllbench, once with the cells before the change and once after (run folders build/runs/repair-before-reg-ss and repair-after-reg-ss). Its figures are given in the following table.

| Figure | Before | After |
|---|---|---|
| crossover, band 0 (MHz) | 37.0 | 40.7 |
| phase margin, worst band (deg) | 68.2 | 77.9 |
| closed-loop -3 dB, worst band (MHz) | 71.1 | 83.9 |
| vring settling to 3 mV, worst band (ns) | 16.2 | 19.6 |
| overshoot, band 0 (%) | 5.4 | 10.3 |
| vring with vset at 1.25 V (V) | 1.376 | 1.376 |
| clamp error (mV) | -0.63 | -0.60 |
| gate headroom at 2.375 V, -40 C (V) | 0.233 | 0.233 |
| amplifier power from vaux (mW) | 0.35 | 0.64 |

The time from pd falling until vring stays within 1 mV, from the start-up run of section 2, is listed below in microseconds.

| Corner | Before | After | Run after |
|---|---|---|---|
| tt | 0.36 | 0.72 | build/runs/repair-after-tt |
| ss | 0.59 | 1.11 | build/runs/repair-after-ss |
| ff | 0.16 | 0.48 | build/runs/repair-after-ff |

vring settles before the power-up wait of the logic (64 reference cycles, 1.28 us) ends at every corner, so the lock time should not change. The lock_time row was not run again.

The sign-off benches below were run one at a time with the changed cells. All figures come from the schematic, except the osc run at ff, for which the sign-off configuration by then took pll_vco from its drawn layout.

| Command | Result |
|---|---|
| `signoff sim signoff/pll.toml ea_off --corner tt` | vring_unbiased 0.001 V, vring_vaux_first 0.035 V, both met (at most 0.2 V) |
| `signoff sim signoff/pll.toml vring_max --corner ss` | at most 1.2825 V at 105 C, 1.26 V (at most 1.32 V); Voff 0.420 to 0.430 V, as before |
| `signoff sim signoff/pll.toml osc --corner ss` | range_high 938.1 MHz at 105 C, range_low 321.8 MHz, overlap 85.2 %, all met |
| `signoff sim signoff/pll.toml osc --corner ff` | range_low 521.4 MHz at -40 C, range_high 1330.2 MHz, overlap 86.6 %, all met |
| bias block bench at ss (build/runs/repair-after-bias-ss) | ib_ea 11.28 uA, start-up after pd 0.41 us, with a 1 us vdd ramp 1.28 us, unchanged |

The loop, hold and model benches were not run.

## 5 Limitations

The white noise at ss (9.6 nV/sqrt(Hz)) is set by the thermal noise of the input pair and its mirror load. Reaching 8 nV/sqrt(Hz) would take about a 240 uA tail, which would put the amplifier above its 0.8 mW budget.

The step response now overshoots by 10 % and settles 3.4 ns later at ss, from the larger Miller capacitor. Lower values of Rz cost phase margin, and higher values or a larger Cc cut the closed-loop bandwidth towards 40 MHz.

When the timer opens the filter switch, fs and fb differ by 0.8 mV at ss in the simulation, and that difference decays through Rf Cf (30 us). Mismatch between the replica and its copy adds to it. No mismatch run was made, so the spread of this offset is not known.

## 6 Design notes

The first fast-settling switch tied fs straight to fb. The charge current of Cf then flowed into fb and took most of the replica's 10 uA, so Voff stayed low while vring rose. At ss vring came up with a time constant of about 0.8 us, was still 68 mV low when the switch opened at 2.7 us, and then crept up through Rf Cf, still 3.8 mV short of its final value after 30 us. The switch now ties fs to the replica copy with eight times the current, and vring settles within 1.11 us of pd falling at ss.

## 7 Slew of the repaired amplifier

The repair left the gate drive's load at 80 uA while the tail went to 160 uA. In a Miller amplifier the second stage must source more than the first stage can draw through the Miller capacitor, or a large fast step of the input pulls the output the wrong way first. A 105 mV step of vset in 50 ps at ff, -40 C, band 7 (ring deck of the hold bench, saved amplifier nodes) took o1 from 0.87 to 0.07 V, and the 160 uA of the tail, drawn through the 1.9 pF Miller capacitor, pulled the gate from 1.51 to 1.22 V against the load's 80 uA. vring fell from 0.83 to 0.64 V and turned round only 10 ns later. The start-up dip of vring at ss, -40 C (about 0.3 V for 80 ns, characterisation notes) has the same cause: o1 saturates low while the ring starts.

The loop gives vctrl at most about 26 mV/ns (59 uA at code 7 on C2 of 2.3 pF), and only for the width of a pump pulse. A 4 ns ramp of the same step gave no dip at ff, -40 C but still slowed the ring at tt, -40 C, and an 8 ns ramp gave none at ss, -40 C, so the margin is small and a large fast move of vctrl at cold (in acquisition, say) can reach this region; the calibration's tap changes go through the ladder's resistance, which smooths them over about 10 ns. The characterisation's ring deck now ramps its steps (loop bring-up notes, section 7).

One repair was tried on the same deck (build/coord/dbg/b7fix, not committed): the load and the gate driver at three times their width (240 uA). The dip was gone, but vring then rang at about 330 MHz with about 70 mV peak to peak, before and after the step, so the Miller capacitor and Rz need to be set again with the faster second stage. That work, with the amplifier's power budget (0.8 mW, exceeded at 240 uA), is not done in this revision, and pll_ea keeps the 80 uA load.

The second stage was later raised to 32 x ib (320 uA at 10 uA of ib), twice the tail, with Rz set again to 1.6 kohm. The regulator slew notes give the change, its slew deck and its loop figures on every band, corner and temperature end.
