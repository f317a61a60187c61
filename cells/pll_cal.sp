* ---------------------------------------------------------------------------
* pll_cal.sp    calibration taps, source select, clamp, precharge
* ---------------------------------------------------------------------------
.subckt pll_cal vdd vss ib pre s0 s1 s2 vctrl vset

* ---------------------------------------------------------------------------
* reference mirrors
* ---------------------------------------------------------------------------
xmpib   ib       ib       vdd      vdd      sg13_lv_pmos w=8u l=4u          $ two 5 uA units, wide for Vsg near 0.6 V
xmpib2  ib       ib       vdd      vdd      sg13_lv_pmos w=8u l=4u          $ second unit of the ib diode
xmpt    vtrim_hi ib       vdd      vdd      sg13_lv_pmos w=8u l=4u          $ 5 uA into the trim string
xmpn    pn       ib       vdd      vdd      sg13_lv_pmos w=8u l=4u          $ 5 uA into the nmos diode
xrpn    pn       vbnc     vss      rppd w=0.5u l=50u                        $ drops 0.13 V so xmpn sees the Vsd of xmpt
xmnd    vbnc     vbnc     vss      vss      sg13_lv_nmos w=2u l=4u          $ 4 um, xmnt sits 80 mV higher at vtrim_lo
xmnt    vtrim_lo vbnc     vss      vss      sg13_lv_nmos w=2u l=4u          $ 5 uA out of the trim string

* ---------------------------------------------------------------------------
* tap ladder
* ---------------------------------------------------------------------------
* 24 units: vacc_lo at 9, vmid at 12, vacc_hi at 15. The clamp reference
* splits unit 16 at 15.5, low enough that vring stays under 1.32 V with vctrl
* at vdd at every corner, and still 0.021 vdd above vacc_hi.
xrl1    vss      lad1     vss      rppd w=0.5u l=9.5u                       $ 5 kohm units, 10 uA in the ladder
xrl2    lad1     lad2     vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl3    lad2     lad3     vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl4    lad3     lad4     vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl5    lad4     lad5     vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl6    lad5     lad6     vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl7    lad6     lad7     vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl8    lad7     lad8     vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl9    lad8     vacc_lo  vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl10   vacc_lo  lad10    vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl11   lad10    lad11    vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl12   lad11    vmid     vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl13   vmid     lad13    vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl14   lad13    lad14    vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl15   lad14    vacc_hi  vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl16a  vacc_hi  vclamp   vss      rppd w=0.5u l=4.6u                       $ half unit, shortened for its two contacts
xrl16b  vclamp   lad16    vss      rppd w=0.5u l=4.6u                       $ matches xrl16a
xrl17   lad16    lad17    vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl18   lad17    lad18    vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl19   lad18    lad19    vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl20   lad19    lad20    vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl21   lad20    lad21    vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl22   lad21    lad22    vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl23   lad22    lad23    vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1
xrl24   lad23    vdd      vss      rppd w=0.5u l=9.5u                       $ unit, matches xrl1

* trim taps
* The string carries the mirrored unit current, so vtrim_hi - vtrim_lo is
* 2 x 5 uA x 12 kohm of the filter's resistor type and follows Iunit x R.
* Any mismatch of source and sink flows into vmid (30 kohm), which moves
* all taps together by a few mV but leaves the difference alone.
xrth    vtrim_hi vmid     vss      rppd w=1u l=45u                          $ 12 kohm, 60 mV at 5 uA
xrtl    vmid     vtrim_lo vss      rppd w=1u l=45u                          $ matches xrth

* ---------------------------------------------------------------------------
* select decoder
* ---------------------------------------------------------------------------
xpi0    s0b      s0       vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, input inverter
xni0    s0b      s0       vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, input inverter
xpi1    s1b      s1       vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, input inverter
xni1    s1b      s1       vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, input inverter
xpi2    s2b      s2       vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, input inverter
xni2    s2b      s2       vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, input inverter
xpb0    s0i      s0b      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, true-polarity buffer
xnb0    s0i      s0b      vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, true-polarity buffer
xpb1    s1i      s1b      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, true-polarity buffer
xnb1    s1i      s1b      vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, true-polarity buffer
xpb2    s2i      s2b      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, true-polarity buffer
xnb2    s2i      s2b      vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, true-polarity buffer

* 000 vctrl, 001 vacc_lo, 011 vacc_hi, 100 vtrim_lo, 101 vtrim_hi
xpd01   sel0b    s2b      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, nand3 pull-up
xpd02   sel0b    s1b      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, nand3 pull-up
xpd03   sel0b    s0b      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, nand3 pull-up
xnd01   sel0b    s2b      nd01     vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, static nand3 stack
xnd02   nd01     s1b      nd02     vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, static nand3 stack
xnd03   nd02     s0b      vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, static nand3 stack

xpd11   sel1b    s2b      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, nand3 pull-up
xpd12   sel1b    s1b      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, nand3 pull-up
xpd13   sel1b    s0i      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, nand3 pull-up
xnd11   sel1b    s2b      nd11     vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, static nand3 stack
xnd12   nd11     s1b      nd12     vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, static nand3 stack
xnd13   nd12     s0i      vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, static nand3 stack

xpd31   sel3b    s2b      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, nand3 pull-up
xpd32   sel3b    s1i      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, nand3 pull-up
xpd33   sel3b    s0i      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, nand3 pull-up
xnd31   sel3b    s2b      nd31     vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, static nand3 stack
xnd32   nd31     s1i      nd32     vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, static nand3 stack
xnd33   nd32     s0i      vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, static nand3 stack

xpd41   sel4b    s2i      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, nand3 pull-up
xpd42   sel4b    s1b      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, nand3 pull-up
xpd43   sel4b    s0b      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, nand3 pull-up
xnd41   sel4b    s2i      nd41     vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, static nand3 stack
xnd42   nd41     s1b      nd42     vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, static nand3 stack
xnd43   nd42     s0b      vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, static nand3 stack

xpd51   sel5b    s2i      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, nand3 pull-up
xpd52   sel5b    s1b      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, nand3 pull-up
xpd53   sel5b    s0i      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, nand3 pull-up
xnd51   sel5b    s2i      nd51     vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, static nand3 stack
xnd52   nd51     s1b      nd52     vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, static nand3 stack
xnd53   nd52     s0i      vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, static nand3 stack

* vmid on 010, 110 and 111
xpm1    selmb    s1i      vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, oai21
xpm2    selmb    s2i      pm2      vdd      sg13_lv_pmos w=1u l=0.13u       $ 1 um, series pair of the oai21
xpm3    pm2      s0b      vdd      vdd      sg13_lv_pmos w=1u l=0.13u       $ 1 um, series pair of the oai21
xnm1    selmb    s1i      nm1      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, oai21
xnm2    nm1      s2i      vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, oai21
xnm3    nm1      s0b      vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, oai21

* true selects
xps0    sel0     sel0b    vdd      vdd      sg13_lv_pmos w=1u l=0.13u       $ 1 um, drives the wide vctrl switch
xns0    sel0     sel0b    vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, switch gate driver
xps1    sel1     sel1b    vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, switch gate driver
xns1    sel1     sel1b    vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, switch gate driver
xpsm    selm     selmb    vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, switch gate driver
xnsm    selm     selmb    vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, switch gate driver
xps3    sel3     sel3b    vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, switch gate driver
xns3    sel3     sel3b    vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, switch gate driver
xps4    sel4     sel4b    vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, switch gate driver
xns4    sel4     sel4b    vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, switch gate driver
xps5    sel5     sel5b    vdd      vdd      sg13_lv_pmos w=0.5u l=0.13u     $ minimum, switch gate driver
xns5    sel5     sel5b    vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, switch gate driver

* ---------------------------------------------------------------------------
* source switches
* ---------------------------------------------------------------------------
* The closed-loop switch sits in the vco path, so its thermal noise is
* kept near 4 nV/rtHz by an on-resistance of about 0.7 kohm at vmid.
xnsw0   vctrl    sel0     vset     vss      sg13_lv_nmos w=6u l=0.13u ng=2  $ 0.74 kohm with xpsw0 at 0.6 V
xpsw0   vctrl    sel0b    vset     vdd      sg13_lv_pmos w=12u l=0.13u ng=2 $ twice xnsw0 for pmos mobility
xnsw1   vacc_lo  sel1     vset     vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, the taps drive only the ea gate
xpsw1   vacc_lo  sel1b    vset     vdd      sg13_lv_pmos w=1u l=0.13u       $ twice the nmos half
xnswm   vmid     selm     vset     vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, the taps drive only the ea gate
xpswm   vmid     selmb    vset     vdd      sg13_lv_pmos w=1u l=0.13u       $ twice the nmos half
xnsw3   vacc_hi  sel3     vset     vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, the taps drive only the ea gate
xpsw3   vacc_hi  sel3b    vset     vdd      sg13_lv_pmos w=1u l=0.13u       $ twice the nmos half
xnsw4   vtrim_lo sel4     vset     vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, the taps drive only the ea gate
xpsw4   vtrim_lo sel4b    vset     vdd      sg13_lv_pmos w=1u l=0.13u       $ twice the nmos half
xnsw5   vtrim_hi sel5     vset     vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, the taps drive only the ea gate
xpsw5   vtrim_hi sel5b    vset     vdd      sg13_lv_pmos w=1u l=0.13u       $ twice the nmos half

* ---------------------------------------------------------------------------
* vset clamp
* ---------------------------------------------------------------------------
* A symmetric ota compares vset with the 0.646 vdd tap and drives a shunt
* that sinks whatever the closed-loop switch passes above the reference.
* Its output rests at vss, so the shunt is off in normal operation.
xmct    ct       vbnc     vss      vss      sg13_lv_nmos w=1u l=4u          $ 2.5 uA tail
xmc1    ca       vset     ct       vss      sg13_lv_nmos w=2u l=0.5u        $ matched pair, common mode near 0.8 V
xmc2    cb       vclamp   ct       vss      sg13_lv_nmos w=2u l=0.5u        $ matched pair, common mode near 0.8 V
xmca    ca       ca       vdd      vdd      sg13_lv_pmos w=2u l=1u          $ 1 um mirror for output gain
xmcb    cb       cb       vdd      vdd      sg13_lv_pmos w=2u l=1u          $ 1 um mirror for output gain
xmcao   cg       ca       vdd      vdd      sg13_lv_pmos w=2u l=1u          $ 1 um mirror for output gain
xmcbo   cn       cb       vdd      vdd      sg13_lv_pmos w=2u l=1u          $ 1 um mirror for output gain
xmcnd   cn       cn       vss      vss      sg13_lv_nmos w=1u l=1u          $ 1 um mirror for output gain
xmcno   cg       cn       vss      vss      sg13_lv_nmos w=1u l=1u          $ 1 um mirror for output gain
xccg    cg       vss      cap_cmim w=18u l=18u                              $ 0.5 pF, keeps the clamp loop below the mirror poles

* A tap on vset sits only 0.021 vdd under the clamp reference, where the ota
* lifts cg by tens of mV and the shunt, hot and fast, draws tens of nA through
* the tap. The shunt is needed only with vctrl selected, so cg is held at vss
* while any other source drives vset.
xmcoff  cg       sel0b    vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, holds the shunt off outside 000

* The shunt is two short devices in series. Longer channels have lower
* thresholds here and leaked nA into vctrl while the clamp was idle.
xmsh1   vset     cg       shm      vss      sg13_lv_nmos w=8u l=0.13u ng=2  $ short channel for a high threshold
xmsh2   shm      cg       vss      vss      sg13_lv_nmos w=8u l=0.13u ng=2  $ short channel for a high threshold

* ---------------------------------------------------------------------------
* precharge buffer
* ---------------------------------------------------------------------------
xpip    preb     pre      vdd      vdd      sg13_lv_pmos w=1u l=0.13u       $ minimum, pre inverter
xnip    preb     pre      vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, pre inverter

* tail enable
xmte    vtail    pre      vbnc     vss      sg13_lv_nmos w=1u l=0.13u       $ passes the tail bias while pre is high
xmtd    vtail    preb     vss      vss      sg13_lv_nmos w=1u l=0.13u       $ grounds the tail gate while pre is low
xmoff   bd       pre      vdd      vdd      sg13_lv_pmos w=1u l=0.13u       $ parks the mirror off while pre is low
xmpark  bo       preb     vmid     vss      sg13_lv_nmos w=0.5u l=0.13u     $ holds the idle output at vmid, so the open switch sees little Vds

* 50 uA tail, ten 5 uA units
xmbt1   bt       vtail    vss      vss      sg13_lv_nmos w=2u l=4u          $ unit copy of xmnd, 5 uA
xmbt2   bt       vtail    vss      vss      sg13_lv_nmos w=2u l=4u          $ unit
xmbt3   bt       vtail    vss      vss      sg13_lv_nmos w=2u l=4u          $ unit
xmbt4   bt       vtail    vss      vss      sg13_lv_nmos w=2u l=4u          $ unit
xmbt5   bt       vtail    vss      vss      sg13_lv_nmos w=2u l=4u          $ unit
xmbt6   bt       vtail    vss      vss      sg13_lv_nmos w=2u l=4u          $ unit
xmbt7   bt       vtail    vss      vss      sg13_lv_nmos w=2u l=4u          $ unit
xmbt8   bt       vtail    vss      vss      sg13_lv_nmos w=2u l=4u          $ unit
xmbt9   bt       vtail    vss      vss      sg13_lv_nmos w=2u l=4u          $ unit
xmbt10  bt       vtail    vss      vss      sg13_lv_nmos w=2u l=4u          $ unit

* The inverting input senses vctrl behind the switch, so the switch
* resistance drops out of the output resistance.
xmb1    bd       vmid     bt       vss      sg13_lv_nmos w=20u l=1u ng=4    $ wide for low Vgs, leaves the tail 0.23 V at ss
xmb2    bo       vctrl    bt       vss      sg13_lv_nmos w=20u l=1u ng=4    $ matches xmb1
xmbp1   bd       bd       vdd      vdd      sg13_lv_pmos w=24u l=2u ng=4    $ sized so bd tracks bo, offset under 5 mV at all corners
xmbp2   bo       bd       vdd      vdd      sg13_lv_pmos w=24u l=2u ng=4    $ matches xmbp1

* output switch
* Its channel is 0.5 um long to keep the off leakage into vctrl in the pA range.
xnbs    bo       pre      vctrl    vss      sg13_lv_nmos w=4u l=0.5u        $ 0.5 um long against off leakage
xpbs    bo       preb     vctrl    vdd      sg13_lv_pmos w=8u l=0.5u        $ twice xnbs for pmos mobility
.ends pll_cal
