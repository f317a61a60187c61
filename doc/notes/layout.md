# Layout of pll_vco

## 1 Design

pll_vco is drawn by the klayout.db script layout/pll_vco.py from the kit's SG13_dev PCells (nmos, pmos, nmosHV, cmim, via_stack), with every wire given by its coordinates in the script. `make layout` writes build/gds/pll_vco.gds, and `make build` runs it as well so that the sign-off configurations always find the GDS. The block measures 132.3 x 85.1 um. The floorplan is shown in doc/plots/layout.png, rendered by layout/plot_layout.py (`make layout-plot`).

The pass device sits at the bottom left in its isolated p-well. The ring is placed directly above it, with its PMOS row next to the pass source, so vring reaches the ring through four short Metal2 straps. The three stages are identical and sit side by side at a pitch of 5.2 um. Each stage has its PMOS upright and its NMOS mirrored onto a shared drain bar, with the gate strap on the left. Every ring node has its own Metal3 track that runs the full width of the bank, and each stage taps its input and output tracks. Every node therefore sees the same wire, whatever stage drives it. The vring tie (n+ tap in the ring's NWell) runs under the PMOS row and the vss tie (p+ tap) over the NMOS row.

The bank is a grid above the ring. Each column holds the capacitors of one node, and each row holds one band bit, with the fixed load in the top row. A 3 um TopMetal1 bar joins the top plates of a column and drops to its node track through a stacked via. Each switch is placed under its own capacitor, and its drain rises to the bottom plate (Metal5) through a stacked via. The switches of one bit share a Metal2 gate line that runs along the row from the band driver at its right end. Every row has its own p+ tie rail under the switch sources, and a Metal1 spine on the left joins the rails to the ring's vss tie. The 9.6 pF of vring decoupling fills the right side as one 2 x 2 array of 40 x 40 um cap_cmim on a common Metal5 plate (vss) and a common TopMetal1 plate (vring).

## 2 Ports

Every port is labelled on metal in the top cell, as listed in the following table.

| Port | Layer | Place |
|---|---|---|
| vaux | Metal1 | n+ tap ring of the isolated p-well, which the pass drain joins |
| vdd | Metal2 | spine through the three band drivers |
| vss | Metal1 | spine at the left edge of the bank |
| gate | Metal2 | stub to the left of the isolated p-well |
| b0, b1, b2 | Metal1 | gate strap of each band driver |
| vring | Metal1 | p+ tap of the isolated p-well, merged with the pass source bar |
| ph0, ph1, ph2 | Metal3 | left end of each node track |

## 3 Isolated p-well

The pass device (sg13_hv_nmos, w = 200 um, l = 0.45 um, 40 fingers) has its body on vring. It is placed in a p-well enclosed by a 1.5 um NWell ring over nBuLay, which overlaps the ring by 1.1 um, in the pattern of the kit's isolbox PCell. The ring carries an n+ tap on vaux, so both junctions to the p-well stay reverse biased. A p+ tap inside the well is merged with the source bar. ThickGateOx covers the device and its gate strap and ends 0.32 um short of that tap. The kit's isolbox PCell itself is not used, because it draws the diode recognition layer from which the kit's LVS deck extracts an isolbox device that the schematic does not hold.

Signoff's extraction was checked before the block was drawn, on a throwaway test layout with one hv NMOS in such a well and a vss tie outside it (not kept in the project). With nBuLay present, the body comes out as its own net (the source port). With nBuLay removed, `signoff extract` reports the source port and vss as shorted through the substrate. Signoff's LVS therefore serves the isolated p-well, and no stand-in check is needed.

## 4 Checks and parasitics

`signoff run signoff/pll_vco.toml` runs the kit's KLayout DRC deck, LVS (Magic and netgen), extraction of capacitance and the row ring_top on the extracted netlist. The whole configuration, run with `signoff run signoff/pll_vco.toml -j 2` after the fixed load was set to 150 fF, ends SIGNOFF PASS. DRC reports no violation, LVS matches 38 devices and 11 ports after parallel fingers are merged, and the planted fault is caught. The extraction gives pll_vco.area_um2 = 11,259 and pll_vco.wiring_fF = 183.6.

The wiring capacitance of the main nets, summed over all coupling terms of build/extracted/pll_vco.spice, is given in the following table.

| Net | Wiring (fF) | Estimate on the schematic before (fF) |
|---|---|---|
| ph0 | 21.9 | 8 |
| ph1 | 24.0 | 8 |
| ph2 | 22.3 | 8 |
| sw0, sw1, sw2 | 6.8, 7.7, 9.2 | 6 each |
| vring | 78.2 | 10 |
| gate | 24.0 | none |

The node tracks account for most of the ring's load. About 5.6 fF of each node's wiring is coupling to the neighbouring track, which ph1 has on both sides, so ph1 is 9% above ph0. The vring figure includes the TopMetal1 plate over the decoupling array and has no effect on the frequency.

## 5 Oscillator before and after extraction

The estimated wire loads (cw_ph*, cw_sw*, cw_pass) were removed from cells/pll_vco.sp once LVS passed, and signoff/pll.toml names the GDS, so every bench of pll.toml now simulates the extracted pll_vco. With the fixed load still at 170 fF, range_high at ss fell by 3.0% on the extracted ring, and ring_top was only 2.3% above its floor. The fixed load capacitors Xcf0 to Xcf2 were reduced to 150 fF (9.95 x 9.95 um) to restore the margin at both ends of the range.

The results are listed in the following table. Runs are `signoff sim signoff/pll_vco.toml ring --corner C` and `signoff sim signoff/pll.toml osc --corner C`, each at the corner's own temperature for ring and at -40 and 105 C for osc. The osc figures are the worst over both temperatures.

| Figure | Limit | Schematic, estimated wire loads, 170 fF | Extracted, 170 fF | Extracted, 150 fF |
|---|---|---|---|---|
| ring f_top_mhz, tt | 840 min | not run | 1165.2 | 1240.8 |
| ring f_top_mhz, ss | 840 min | not run | 859.6 | 918.7 |
| ring f_top_mhz, ff | 840 min | not run | not run | 1694.6 |
| range_high (cover_high_mhz), ss, 105 C | 800 min | 938.1 | 909.9 | 972.2 |
| range_low (cover_low_mhz), ff, -40 C | 600 max | 526.5 | 521.4 | 539.8 |
| band_overlap, ff, worst | 10 min | 85.8 | 86.6 | 85.8 |
| kvco_max_ghz_v, ff, -40 C | none | 2.69 | 2.66 | 2.81 |

The extracted ring loses far less than the 0.45 to 0.8 of a bare schematic, because the fixed load and the bank dominate every node and the schematic already carried 8 fF of estimated wire a node. The smaller fixed load raises the highest Kvco at ff, -40 C, by 6%.

## 6 Layout fault

tests/faults/vco_bank_cap_open_layout.patch removes the stacked via between the switch XMs02 and the bottom plate of Xc02, so the largest capacitor of ph0 floats. The fault in signoff/pll_vco.toml rebuilds the GDS from the patched script (`make -B layout`) and is caught by LVS, which reports the floating plate and the open switch drain as two extra nets.

## 7 Design notes

The first DRC run flagged contact bars at the corners of the vaux tap ring, where the four tap segments overlap and their contact arrays merged. The contacts of the vertical segments now stop 0.8 um short of the corners.

ThickGateOx was first drawn 0.6 um beyond the pass device's active area, which put it 0.24 um from the p-well tap (TGO.b asks for 0.27 um). It now ends where the PCell's own ThickGateOx ends.

The gate contact pads of the PCell-sized strap (0.24 x 0.32 um) were below the Metal1 minimum area and were widened to 0.32 x 0.36 um. Single-cut via stacks failed the minimum area of Metal2 to Metal4, so every stack that rises above Metal2 uses 2 x 2 cuts.

The first LVS run refused the schematic because it still held the cw_ wire capacitors, which cannot be drawn. They were removed in the same change that added the layout key to signoff/pll.toml.

With the fixed load at 170 fF, the extracted ring gave ring_top = 859.6 MHz at ss against a floor of 840 MHz. The drawn node tracks (22 to 24 fF a node) carry three times the estimated 8 fF. The fixed load was reduced to 150 fF, which gives 918.7 MHz at ss and keeps range_low at ff, -40 C, at 539.8 MHz.
