* ---------------------------------------------------------------------------
* pll_count.sp    program and swallow counters with retimed output
* ---------------------------------------------------------------------------
* The swallow count is decoded from the program count (mc = c <= A), so the
* divide-by-5 cycles fall at the end of each period and need no register.
.subckt pll_count vdd vss pout m0 m1 m2 a0 a1 rst mc div

* ---------------------------------------------------------------------------
* reset polarity
* ---------------------------------------------------------------------------
XM1   rstb rst  vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum, static control
XM2   rstb rst  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum, static control

* ---------------------------------------------------------------------------
* c0 flip-flop
* ---------------------------------------------------------------------------
XM3   n1   dn0  vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ input pull-up
XM4   x0   pout n1   vdd  sg13_lv_pmos w=0.4u l=0.13u  $ sampling device
XM5   x0   dn0  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ input pull-down
XM6   y0   pout vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ precharge
XM7   y0   x0   n2   vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate
XM8   n2   pout vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate foot
XM9   c0   y0   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ output pull-up
XM10  c0   y0   n3   vss  sg13_lv_nmos w=0.4u l=0.13u  $ output pull-down
XM11  n3   pout vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output foot

* ---------------------------------------------------------------------------
* c1 flip-flop
* ---------------------------------------------------------------------------
XM12  n4   dn1  vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ input pull-up
XM13  x1   pout n4   vdd  sg13_lv_pmos w=0.4u l=0.13u  $ sampling device
XM14  x1   dn1  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ input pull-down
XM15  y1   pout vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ precharge
XM16  y1   x1   n5   vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate
XM17  n5   pout vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate foot
XM18  c1   y1   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ output pull-up
XM19  c1   y1   n6   vss  sg13_lv_nmos w=0.4u l=0.13u  $ output pull-down
XM20  n6   pout vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output foot

* ---------------------------------------------------------------------------
* c2 flip-flop
* ---------------------------------------------------------------------------
XM21  n7   dn2  vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ input pull-up
XM22  x2   pout n7   vdd  sg13_lv_pmos w=0.4u l=0.13u  $ sampling device
XM23  x2   dn2  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ input pull-down
XM24  y2   pout vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ precharge
XM25  y2   x2   n8   vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate
XM26  n8   pout vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ evaluate foot
XM27  c2   y2   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ output pull-up
XM28  c2   y2   n9   vss  sg13_lv_nmos w=0.4u l=0.13u  $ output pull-down
XM29  n9   pout vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output foot

* ---------------------------------------------------------------------------
* held count c = M
* ---------------------------------------------------------------------------
* pout is high while rst is, so the sampling and precharge devices are off
* and x and y can be forced without a fight. x is pulled low and y set to
* not m, and the output stage then gives c = M statically.
XM30  x0   rst  vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum width, ratioed against the sampling pair while pout is still low
XM31  y0   rst  n10  vss  sg13_lv_nmos w=0.3u l=0.13u  $ loads m0 = 1, minimum
XM32  n10  m0   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ loads m0 = 1, minimum
XM33  y0   rstb n11  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ loads m0 = 0, minimum
XM34  n11  m0   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ loads m0 = 0, minimum
XM35  x1   rst  vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum width, ratioed against the sampling pair while pout is still low
XM36  y1   rst  n12  vss  sg13_lv_nmos w=0.3u l=0.13u  $ loads m1 = 1, minimum
XM37  n12  m1   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ loads m1 = 1, minimum
XM38  y1   rstb n13  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ loads m1 = 0, minimum
XM39  n13  m1   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ loads m1 = 0, minimum
XM40  x2   rst  vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum width, ratioed against the sampling pair while pout is still low
XM41  y2   rst  n14  vss  sg13_lv_nmos w=0.3u l=0.13u  $ loads m2 = 1, minimum
XM42  n14  m2   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ loads m2 = 1, minimum
XM43  y2   rstb n15  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ loads m2 = 0, minimum
XM44  n15  m2   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ loads m2 = 0, minimum

* ---------------------------------------------------------------------------
* terminal count and next state
* ---------------------------------------------------------------------------
XM45  cb0  c0   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum
XM46  cb0  c0   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum
XM47  cb1  c1   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum
XM48  cb1  c1   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum

* tc = nor(cb0, c1, c2), c = 001
XM49  n16  cb0  vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ three in series
XM50  n17  c1   n16  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ three in series
XM51  tc   c2   n17  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ three in series
XM52  tc   cb0  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum
XM53  tc   c1   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum
XM54  tc   c2   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum
XM55  ntc  tc   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum
XM56  ntc  tc   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum

* dn0 = not(cb0 + tc m0)
XM57  n18  tc   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ two in series
XM58  n18  m0   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ two in series
XM59  dn0  cb0  n18  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ two in series
XM60  dn0  cb0  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum
XM61  dn0  tc   n19  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM62  n19  m0   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series

* dn1 = not(c1 c0 + cb1 cb0 + tc m1)
XM63  n20  c1   vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u  $ three in series
XM64  n20  c0   vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u  $ three in series
XM65  n21  cb1  n20  vdd  sg13_lv_pmos w=1.0u l=0.13u  $ three in series
XM66  n21  cb0  n20  vdd  sg13_lv_pmos w=1.0u l=0.13u  $ three in series
XM67  dn1  tc   n21  vdd  sg13_lv_pmos w=1.0u l=0.13u  $ three in series
XM68  dn1  m1   n21  vdd  sg13_lv_pmos w=1.0u l=0.13u  $ three in series
XM69  dn1  c1   n22  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM70  n22  c0   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM71  dn1  cb1  n23  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM72  n23  cb0  vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM73  dn1  tc   n24  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM74  n24  m1   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series

* dn2 = nand(tc, m2); the counter never passes 4, so bit 2 is only loaded
XM75  dn2  tc   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum
XM76  dn2  m2   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum
XM77  dn2  tc   n25  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM78  n25  m2   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series

* ---------------------------------------------------------------------------
* swallow decode, mc = nor(c2, gt), gt = c1c0 > a1a0
* ---------------------------------------------------------------------------
XM79  n26  cb1  vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ up to four in series
XM80  n27  a0   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ up to four in series
XM81  n26  a1   n27  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ up to four in series
XM82  gt   a1   n26  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ up to four in series
XM83  n28  cb0  n26  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ up to four in series
XM84  gt   a0   n28  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ up to four in series
XM85  gt   cb1  n29  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM86  n29  a0   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM87  n29  a1   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM88  gt   a1   n30  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM89  n30  cb0  vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series
XM90  n30  a0   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ two in series

* az = nor(a1, a0), static
XM91  n31  a1   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum, static pins
XM92  az   a0   n31  vdd  sg13_lv_pmos w=0.4u l=0.13u  $ minimum, static pins
XM93  az   a1   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum, static pins
XM94  az   a0   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum, static pins

* mc = not(rstb (c2 + gt) + rst az)
* In reset mc gives the prescaler's held q3 (a1 or a0). It turns to the
* decode only with rst, so it stays put until the prescaler's clock starts.
XM95  n32  rstb vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u  $ three in series, mc has three clocks to settle
XM96  n33  c2   vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u  $ three in series
XM97  n32  gt   n33  vdd  sg13_lv_pmos w=1.2u l=0.13u  $ three in series
XM98  mc   rst  n32  vdd  sg13_lv_pmos w=1.2u l=0.13u  $ three in series
XM99  mc   az   n32  vdd  sg13_lv_pmos w=1.2u l=0.13u  $ three in series
XM100 mc   rstb n34  vss  sg13_lv_nmos w=0.6u l=0.13u  $ two in series, drives mc wire and prescaler nand
XM101 n34  c2   vss  vss  sg13_lv_nmos w=0.6u l=0.13u  $ two in series
XM102 n34  gt   vss  vss  sg13_lv_nmos w=0.6u l=0.13u  $ two in series
XM103 mc   rst  n35  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum, static in reset
XM104 n35  az   vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum, static in reset

* ---------------------------------------------------------------------------
* retiming flip-flop, div = tc one pout edge late
* ---------------------------------------------------------------------------
XM105 n36  ntc  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ input pull-up, xd holds against the evaluate stage
XM106 xd   pout n36  vdd  sg13_lv_pmos w=0.6u l=0.13u  $ sampling device, xd holds against the evaluate stage
XM107 xd   ntc  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ input pull-down
XM108 yd   pout vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u  $ precharge
XM109 yd   xd   n37  vss  sg13_lv_nmos w=0.8u l=0.13u  $ evaluate, wide for a fast div edge
XM110 n37  pout vss  vss  sg13_lv_nmos w=0.8u l=0.13u  $ evaluate foot
XM111 od   yd   vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u  $ output pull-up, sets the div rising edge
XM112 od   yd   n38  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output pull-down
XM113 n38  pout vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ output foot

* held low in reset, as the count flip-flops are held
XM114 xd   rst  vss  vss  sg13_lv_nmos w=0.3u l=0.13u  $ minimum, its drain steadies xd against the evaluate stage
XM115 yd   rstb vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u  $ div low, minimum width on the div edge path

* ---------------------------------------------------------------------------
* div buffer, 35 fF of PFD input and wire
* ---------------------------------------------------------------------------
XM116 odb  od   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u  $ fanout 4 into the last stage
XM117 odb  od   vss  vss  sg13_lv_nmos w=0.4u l=0.13u  $ fanout 4 into the last stage
XM118 div  odb  vdd  vdd  sg13_lv_pmos w=3.2u l=0.13u  $ about 60 ps edge into 35 fF
XM119 div  odb  vss  vss  sg13_lv_nmos w=1.6u l=0.13u  $ about 60 ps edge into 35 fF
.ends pll_count
