* ---------------------------------------------------------------------------
* pll_count.sp    program and swallow counters with retimed output
* ---------------------------------------------------------------------------
* The swallow count is decoded from the program count (mc = c <= A), so the
* divide-by-5 cycles fall at the end of each period and need no register.
.subckt pll_count vdd vss pout m0 m1 m2 a0 a1 rst mc div

* ---------------------------------------------------------------------------
* reset polarity
* ---------------------------------------------------------------------------
XM1  rstb rst  vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum, static control
XM2  rstb rst  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum, static control

* ---------------------------------------------------------------------------
* c0 flip-flop, loads 1 in reset
* ---------------------------------------------------------------------------
* Reset is applied at the sampling stage, so it acts on pout edges and the
* output never changes between edges when rst falls.
XM3  n1   dn0  vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ input pull-up
XM4  n1   rstb vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ reset pull-up
XM5  x0   pout n1   vdd  sg13_lv_pmos w=0.4u l=0.13u  $ sampling device
XM6  x0   dn0  n2   vss  sg13_lv_nmos w=0.4u l=0.13u  $ input pull-down, two in series
XM7  n2   rstb vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ input pull-down, two in series
XM8  y0   pout vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ precharge
XM9  y0   x0   n3   vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate
XM10 n3   pout vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate foot
XM11 c0   y0   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ output pull-up
XM12 c0   y0   n4   vss  sg13_lv_nmos w=0.4u l=0.13u  $ output pull-down
XM13 n4   pout vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output foot

* ---------------------------------------------------------------------------
* c1 flip-flop, loads 0 in reset
* ---------------------------------------------------------------------------
XM14 n5   rst  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ three in series
XM15 n6   dn1  n5   vdd  sg13_lv_pmos w=0.6u l=0.13u  $ three in series
XM16 x1   pout n6   vdd  sg13_lv_pmos w=0.6u l=0.13u  $ sampling device, three in series
XM17 x1   dn1  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ input pull-down
XM18 x1   rst  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ reset pull-down
XM19 y1   pout vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ precharge
XM20 y1   x1   n7   vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate
XM21 n7   pout vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate foot
XM22 c1   y1   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ output pull-up
XM23 c1   y1   n8   vss  sg13_lv_nmos w=0.4u l=0.13u  $ output pull-down
XM24 n8   pout vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output foot

* ---------------------------------------------------------------------------
* c2 flip-flop, loads 0 in reset
* ---------------------------------------------------------------------------
XM25 n9   rst  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ three in series
XM26 n10  dn2  n9   vdd  sg13_lv_pmos w=0.6u l=0.13u  $ three in series
XM27 x2   pout n10  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ sampling device, three in series
XM28 x2   dn2  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ input pull-down
XM29 x2   rst  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ reset pull-down
XM30 y2   pout vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ precharge
XM31 y2   x2   n11  vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate
XM32 n11  pout vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate foot
XM33 c2   y2   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ output pull-up
XM34 c2   y2   n12  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output pull-down
XM35 n12  pout vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output foot

* ---------------------------------------------------------------------------
* terminal count and next state
* ---------------------------------------------------------------------------
XM36 cb0  c0   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum
XM37 cb0  c0   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum
XM38 cb1  c1   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum
XM39 cb1  c1   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum

* tc = nor(cb0, c1, c2), c = 001
XM40 n13  cb0  vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ three in series
XM41 n14  c1   n13  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ three in series
XM42 tc   c2   n14  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ three in series
XM43 tc   cb0  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum
XM44 tc   c1   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum
XM45 tc   c2   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum
XM46 ntc  tc   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum
XM47 ntc  tc   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum

* dn0 = not(cb0 + tc m0)
XM48 n15  tc   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ two in series
XM49 n15  m0   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ two in series
XM50 dn0  cb0  n15  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ two in series
XM51 dn0  cb0  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum
XM52 dn0  tc   n16  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM53 n16  m0   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series

* dn1 = not(c1 c0 + cb1 cb0 + tc m1)
XM54 n17  c1   vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u  $ three in series
XM55 n17  c0   vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u  $ three in series
XM56 n18  cb1  n17  vdd  sg13_lv_pmos w=1.0u l=0.13u  $ three in series
XM57 n18  cb0  n17  vdd  sg13_lv_pmos w=1.0u l=0.13u  $ three in series
XM58 dn1  tc   n18  vdd  sg13_lv_pmos w=1.0u l=0.13u  $ three in series
XM59 dn1  m1   n18  vdd  sg13_lv_pmos w=1.0u l=0.13u  $ three in series
XM60 dn1  c1   n19  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM61 n19  c0   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM62 dn1  cb1  n20  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM63 n20  cb0  vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM64 dn1  tc   n21  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM65 n21  m1   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series

* dn2 = nand(tc, m2); the counter never passes 4, so bit 2 is only loaded
XM66 dn2  tc   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum
XM67 dn2  m2   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum
XM68 dn2  tc   n22  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM69 n22  m2   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series

* ---------------------------------------------------------------------------
* swallow decode, mc = nor(c2, gt), gt = c1c0 > a1a0
* ---------------------------------------------------------------------------
XM70 n23  cb1  vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ up to four in series
XM71 n24  a0   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ up to four in series
XM72 n23  a1   n24  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ up to four in series
XM73 gt   a1   n23  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ up to four in series
XM74 n25  cb0  n23  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ up to four in series
XM75 gt   a0   n25  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ up to four in series
XM76 gt   cb1  n26  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM77 n26  a0   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM78 n26  a1   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM79 gt   a1   n27  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM80 n27  cb0  vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM81 n27  a0   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM82 n28  c2   vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u  $ drives mc wire and prescaler nand
XM83 mc   gt   n28  vdd  sg13_lv_pmos w=1.2u l=0.13u  $ drives mc wire and prescaler nand
XM84 mc   c2   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ drives mc wire and prescaler nand
XM85 mc   gt   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ drives mc wire and prescaler nand

* ---------------------------------------------------------------------------
* retiming flip-flop, div = tc one pout edge late, loads 0 in reset
* ---------------------------------------------------------------------------
XM86 n29  rst  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ three in series
XM87 n30  ntc  n29  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ three in series
XM88 xd   pout n30  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ sampling device, three in series
XM89 xd   ntc  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ input pull-down
XM90 xd   rst  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ reset pull-down
XM91 yd   pout vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u  $ precharge
XM92 yd   xd   n31  vss  sg13_lv_nmos w=0.8u l=0.13u  $ evaluate, wide for a fast div edge
XM93 n31  pout vss  vss  sg13_lv_nmos w=0.8u l=0.13u  $ evaluate foot
XM94 od   yd   vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u  $ output pull-up, sets the div rising edge
XM95 od   yd   n32  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output pull-down
XM96 n32  pout vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output foot

* ---------------------------------------------------------------------------
* div buffer, 35 fF of PFD input and wire
* ---------------------------------------------------------------------------
XM97  odb od   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ fanout 4 into the last stage
XM98  odb od   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ fanout 4 into the last stage
XM99  div odb  vdd  vdd  sg13_lv_pmos w=3.2u l=0.13u  $ about 60 ps edge into 35 fF
XM100 div odb  vss  vss  sg13_lv_nmos w=1.6u l=0.13u  $ about 60 ps edge into 35 fF
.ends pll_count
