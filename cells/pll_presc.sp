* ---------------------------------------------------------------------------
* pll_presc.sp    TSPC 4/5 dual-modulus prescaler with reset retiming
* ---------------------------------------------------------------------------
* State (q1 q2 q3) runs 000 100 110 010 with mc low and 000 100 110 011 001
* with mc high. The flip-flops hold o1 = not q1, o2 = q2 and o3 = not q3.
.subckt pll_presc vdd vss clk rst mc pout rst_loc

* ---------------------------------------------------------------------------
* flip-flop 1, o1 = nand(q2b, o3)
* ---------------------------------------------------------------------------
XM1   n1   q2b  vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ nand pull-up, in series with clock device
XM2   n1   o3   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ nand pull-up
XM3   x1   gclk n1   vdd  sg13_lv_pmos w=0.8u l=0.13u  $ sampling device, wide for a short clock-low phase
XM4   x1   q2b  n2   vss  sg13_lv_nmos w=0.5u l=0.13u  $ nand pull-down, two in series
XM5   n2   o3   vss  vss  sg13_lv_nmos w=0.5u l=0.13u  $ nand pull-down
XM6   y1   gclk vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u  $ precharge
XM7   y1   x1   n3   vss  sg13_lv_nmos w=0.6u l=0.13u  $ evaluate, strong so y falls before the output stage glitches
XM8   n3   gclk vss  vss  sg13_lv_nmos w=0.6u l=0.13u  $ evaluate foot
XM9   o1   y1   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ output pull-up
XM10  o1   y1   n4   vss  sg13_lv_nmos w=0.4u l=0.13u  $ output pull-down
XM11  n4   gclk vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output foot

* ---------------------------------------------------------------------------
* flip-flop 2, o2 = not o1
* ---------------------------------------------------------------------------
XM12  n5   o1   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ input pull-up
XM13  x2   gclk n5   vdd  sg13_lv_pmos w=0.6u l=0.13u  $ sampling device
XM14  x2   o1   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ input pull-down
XM15  y2   gclk vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u  $ precharge
XM16  y2   x2   n6   vss  sg13_lv_nmos w=0.6u l=0.13u  $ evaluate
XM17  n6   gclk vss  vss  sg13_lv_nmos w=0.6u l=0.13u  $ evaluate foot
XM18  o2   y2   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ output pull-up, drives three gates
XM19  o2   y2   n7   vss  sg13_lv_nmos w=0.5u l=0.13u  $ output pull-down
XM20  n7   gclk vss  vss  sg13_lv_nmos w=0.5u l=0.13u  $ output foot

* ---------------------------------------------------------------------------
* flip-flop 3, o3 = nand(q2, mc)
* ---------------------------------------------------------------------------
XM21  n8   o2   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ nand pull-up
XM22  n8   mc   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ nand pull-up
XM23  x3   gclk n8   vdd  sg13_lv_pmos w=0.6u l=0.13u  $ sampling device
XM24  x3   o2   n9   vss  sg13_lv_nmos w=0.5u l=0.13u  $ nand pull-down, two in series
XM25  n9   mc   vss  vss  sg13_lv_nmos w=0.5u l=0.13u  $ nand pull-down
XM26  y3   gclk vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u  $ precharge
XM27  y3   x3   n10  vss  sg13_lv_nmos w=0.6u l=0.13u  $ evaluate
XM28  n10  gclk vss  vss  sg13_lv_nmos w=0.6u l=0.13u  $ evaluate foot
XM29  o3   y3   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ output pull-up
XM30  o3   y3   n11  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output pull-down
XM31  n11  gclk vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output foot

* ---------------------------------------------------------------------------
* feedback inverter and output
* ---------------------------------------------------------------------------
XM32  q2b  o2   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ small, inside the 4/5 loop
XM33  q2b  o2   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ small, inside the 4/5 loop
XM34  pout o2   vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u  $ drives six counter clocks and 50 um
XM35  pout o2   vss  vss  sg13_lv_nmos w=0.6u l=0.13u  $ drives six counter clocks and 50 um

* ---------------------------------------------------------------------------
* held state, 100 with mc low and 000 with mc high
* ---------------------------------------------------------------------------
* The output stages float while gclk is low, so these devices set o1 to o3
* without a fight. They sit beside the 4/5 loop, never in its stacks, and the
* rst device of each o1 stack is placed on the output, so that mc moving at the
* release couples only into the stack's midpoints.
XM36  rstb rst  vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum, static control
XM37  rstb rst  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum, static control
XM38  mcb  mc   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u  $ kit minimum, light load on mc
XM39  mcb  mc   vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ kit minimum, static in reset
XM40  o1   rstb n12  vdd  sg13_lv_pmos w=0.15u l=0.13u  $ q1 = 0 for A > 0, minimum to load the loop least
XM41  n12  mcb  vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u  $ q1 = 0 for A > 0, minimum
XM42  o1   rst  n13  vss  sg13_lv_nmos w=0.15u l=0.13u  $ q1 = 1 for A = 0, minimum
XM43  n13  mcb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ q1 = 1 for A = 0, minimum
XM44  o2   rst  vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ q2 = 0, pout high, minimum
XM45  o3   rstb vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u  $ q3 = 0, minimum

* ---------------------------------------------------------------------------
* reset retiming, sampled on the rising clk edge
* ---------------------------------------------------------------------------
* Three latches open on clk low, high and low in turn. rst sets all three at
* once, so rst_loc rises with rst. Its fall is taken by the first rising clk
* edge after rst falls and reaches en just after the falling edge that
* follows. The input is tied low because the set overrides it whenever rst
* is high.
XM46  clkb clk  vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum, local complement
XM47  clkb clk  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum, local complement

* sampling latch, open while clk is low
XM48  n14  rst  vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ input, off while set
XM49  lb   clk  n14  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ input, open while clk is low
XM50  lb   rst  vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ set, beats the feedback pull-up
XM51  la   lb   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum
XM52  la   lb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum
XM53  n15  la   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u  $ weak feedback, holds while clk is high
XM54  lb   clkb n15  vdd  sg13_lv_pmos w=0.15u l=0.13u  $ weak feedback
XM55  lb   clk  n16  vss  sg13_lv_nmos w=0.15u l=0.13u  $ weak feedback
XM56  n16  la   vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ weak feedback

* master, open while clk is high
* The clocked device of the pull-down sits at the foot. With it on mb the
* operating point of the whole chain at ff, band 0, found no solution.
XM57  n17  la   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ input from the sampling latch
XM58  mb   clkb n17  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ input, open while clk is high
XM59  mb   la   n18  vss  sg13_lv_nmos w=0.15u l=0.13u  $ input, only holds the set level low, minimum
XM60  n18  clk  vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ input, only holds the set level low, minimum
XM61  mb   rst  vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ set, beats the feedback pull-up
XM62  ma   mb   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum
XM63  ma   mb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum
XM64  n19  ma   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u  $ weak feedback, holds while clk is low
XM65  mb   clk  n19  vdd  sg13_lv_pmos w=0.15u l=0.13u  $ weak feedback
XM66  mb   clkb n20  vss  sg13_lv_nmos w=0.15u l=0.13u  $ weak feedback
XM67  n20  ma   vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ weak feedback

* slave, open while clk is low
XM68  n21  ma   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ input, sets how soon en follows the clk edge
XM69  sb   clk  n21  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ input, open while clk is low
XM70  sb   clkb n22  vss  sg13_lv_nmos w=0.3u l=0.13u  $ input
XM71  n22  ma   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ input
XM72  sb   rst  vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ set, beats the feedback pull-up
XM73  n23  rst_loc vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u  $ weak feedback, holds while clk is high
XM74  sb   clkb n23  vdd  sg13_lv_pmos w=0.15u l=0.13u  $ weak feedback
XM75  sb   clk  n24  vss  sg13_lv_nmos w=0.15u l=0.13u  $ weak feedback
XM76  n24  rst_loc vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ weak feedback

* ---------------------------------------------------------------------------
* clock gate, gclk = clk and not rst_loc
* ---------------------------------------------------------------------------
* en follows sb through two small stages, so it rises once clk is well low
* and still well ahead of the next rising edge. rst_loc is taken after en,
* which keeps its load off sb.
XM77  enb  sb   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum, light load for speed
XM78  enb  sb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum, light load for speed
XM79  en   enb  vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u  $ drives the nand and the rst_loc driver
XM80  en   enb  vss  vss  sg13_lv_nmos w=0.6u l=0.13u  $ drives the nand and the rst_loc driver
XM81  gclkb clk  vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ nand pull-up
XM82  gclkb en   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ nand pull-up
XM83  gclkb clk  n25  vss  sg13_lv_nmos w=1.2u l=0.13u  $ nand pull-down, clk on the output for speed
XM84  n25  en   vss  vss  sg13_lv_nmos w=1.2u l=0.13u  $ nand pull-down
XM85  gclk gclkb vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u  $ drives twelve clocked gates, 6.8 um
XM86  gclk gclkb vss  vss  sg13_lv_nmos w=1.2u l=0.13u  $ drives twelve clocked gates, 6.8 um

* retimed reset to the counters
XM87  rst_loc en   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ counters' reset gates and 50 um, about 20 fF
XM88  rst_loc en   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ counters' reset gates and 50 um, about 20 fF
.ends pll_presc
