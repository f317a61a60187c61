* ---------------------------------------------------------------------------
* pll_presc.sp    TSPC 4/5 dual-modulus prescaler
* ---------------------------------------------------------------------------
* State (q1 q2 q3) runs 000 100 110 010 with mc low and 000 100 110 011 001
* with mc high. The flip-flops hold o1 = not q1, o2 = q2 and o3 = not q3.
.subckt pll_presc vdd vss clk mc pout

* ---------------------------------------------------------------------------
* flip-flop 1, o1 = nand(q2b, o3)
* ---------------------------------------------------------------------------
XM1  n1   q2b  vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ nand pull-up, in series with clock device
XM2  n1   o3   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ nand pull-up
XM3  x1   clk  n1   vdd  sg13_lv_pmos w=0.8u l=0.13u  $ sampling device, wide for a short clock-low phase
XM4  x1   q2b  n2   vss  sg13_lv_nmos w=0.5u l=0.13u  $ nand pull-down, two in series
XM5  n2   o3   vss  vss  sg13_lv_nmos w=0.5u l=0.13u  $ nand pull-down
XM6  y1   clk  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u  $ precharge
XM7  y1   x1   n3   vss  sg13_lv_nmos w=0.6u l=0.13u  $ evaluate, strong so y falls before the output stage glitches
XM8  n3   clk  vss  vss  sg13_lv_nmos w=0.6u l=0.13u  $ evaluate foot
XM9  o1   y1   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ output pull-up
XM10 o1   y1   n4   vss  sg13_lv_nmos w=0.4u l=0.13u  $ output pull-down
XM11 n4   clk  vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output foot

* ---------------------------------------------------------------------------
* flip-flop 2, o2 = not o1
* ---------------------------------------------------------------------------
XM12 n5   o1   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ input pull-up
XM13 x2   clk  n5   vdd  sg13_lv_pmos w=0.6u l=0.13u  $ sampling device
XM14 x2   o1   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ input pull-down
XM15 y2   clk  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u  $ precharge
XM16 y2   x2   n6   vss  sg13_lv_nmos w=0.6u l=0.13u  $ evaluate
XM17 n6   clk  vss  vss  sg13_lv_nmos w=0.6u l=0.13u  $ evaluate foot
XM18 o2   y2   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ output pull-up, drives three gates
XM19 o2   y2   n7   vss  sg13_lv_nmos w=0.5u l=0.13u  $ output pull-down
XM20 n7   clk  vss  vss  sg13_lv_nmos w=0.5u l=0.13u  $ output foot

* ---------------------------------------------------------------------------
* flip-flop 3, o3 = nand(q2, mc)
* ---------------------------------------------------------------------------
XM21 n8   o2   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ nand pull-up
XM22 n8   mc   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ nand pull-up
XM23 x3   clk  n8   vdd  sg13_lv_pmos w=0.6u l=0.13u  $ sampling device
XM24 x3   o2   n9   vss  sg13_lv_nmos w=0.5u l=0.13u  $ nand pull-down, two in series
XM25 n9   mc   vss  vss  sg13_lv_nmos w=0.5u l=0.13u  $ nand pull-down
XM26 y3   clk  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u  $ precharge
XM27 y3   x3   n10  vss  sg13_lv_nmos w=0.6u l=0.13u  $ evaluate
XM28 n10  clk  vss  vss  sg13_lv_nmos w=0.6u l=0.13u  $ evaluate foot
XM29 o3   y3   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ output pull-up
XM30 o3   y3   n11  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output pull-down
XM31 n11  clk  vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output foot

* ---------------------------------------------------------------------------
* feedback inverter and output
* ---------------------------------------------------------------------------
XM32 q2b  o2   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ small, inside the 4/5 loop
XM33 q2b  o2   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ small, inside the 4/5 loop
XM34 pout o2   vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u  $ drives six counter clocks and 50 um
XM35 pout o2   vss  vss  sg13_lv_nmos w=0.6u l=0.13u  $ drives six counter clocks and 50 um
.ends pll_presc
