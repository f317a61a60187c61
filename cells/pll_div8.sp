* ---------------------------------------------------------------------------
* pll_div8.sp    TSPC ripple divide-by-8 for the monitor
* ---------------------------------------------------------------------------
.subckt pll_div8 vdd vss clk mon8

* ---------------------------------------------------------------------------
* first toggle, on clk
* ---------------------------------------------------------------------------
XM1  n1   o1   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ input pull-up
XM2  x1   clk  n1   vdd  sg13_lv_pmos w=0.6u l=0.13u  $ sampling device, full VCO rate
XM3  x1   o1   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ input pull-down
XM4  y1   clk  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u  $ precharge
XM5  y1   x1   n2   vss  sg13_lv_nmos w=0.5u l=0.13u  $ evaluate
XM6  n2   clk  vss  vss  sg13_lv_nmos w=0.5u l=0.13u  $ evaluate foot
XM7  o1   y1   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ output pull-up
XM8  o1   y1   n3   vss  sg13_lv_nmos w=0.4u l=0.13u  $ output pull-down
XM9  n3   clk  vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output foot
XM10 k1   o1   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ static copy clocks the next toggle
XM11 k1   o1   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ static copy clocks the next toggle

* ---------------------------------------------------------------------------
* second toggle, on k1
* ---------------------------------------------------------------------------
XM12 n4   o2   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ input pull-up
XM13 x2   k1   n4   vdd  sg13_lv_pmos w=0.4u l=0.13u  $ sampling device
XM14 x2   o2   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ input pull-down
XM15 y2   k1   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ precharge
XM16 y2   x2   n5   vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate
XM17 n5   k1   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate foot
XM18 o2   y2   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ output pull-up
XM19 o2   y2   n6   vss  sg13_lv_nmos w=0.3u l=0.13u  $ output pull-down
XM20 n6   k1   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ output foot
XM21 k2   o2   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ static copy clocks the next toggle
XM22 k2   o2   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ static copy clocks the next toggle

* ---------------------------------------------------------------------------
* third toggle, on k2
* ---------------------------------------------------------------------------
XM23 n7   o3   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ input pull-up
XM24 x3   k2   n7   vdd  sg13_lv_pmos w=0.4u l=0.13u  $ sampling device
XM25 x3   o3   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ input pull-down
XM26 y3   k2   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ precharge
XM27 y3   x3   n8   vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate
XM28 n8   k2   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate foot
XM29 o3   y3   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ output pull-up
XM30 o3   y3   n9   vss  sg13_lv_nmos w=0.3u l=0.13u  $ output pull-down
XM31 n9   k2   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ output foot
XM32 mon8 o3   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ monitor flip-flop clock, 5 fF
XM33 mon8 o3   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ monitor flip-flop clock, 5 fF
.ends pll_div8
