* ---------------------------------------------------------------------------
* pll_ea.sp    ring regulator amplifier with threshold-replica offset
* ---------------------------------------------------------------------------
.subckt pll_ea vaux vss ib vset vring gate

* bias from ib
XMb     ib   ib  vaux vaux sg13_hv_pmos w=8u  l=1u                $ diode for the 10 uA sink of pll_bias
XMtail  tail ib  vaux vaux sg13_hv_pmos w=32u l=1u                $ 40 uA tail
XMfeed  nb   ib  vaux vaux sg13_hv_pmos w=8u  l=1u                $ 10 uA into the NMOS reference
XMnb    nb   nb  vss  vss  sg13_hv_nmos w=4u  l=1u                $ NMOS reference for replica and sense

* error amplifier
XMin    o1   vset tail tail sg13_hv_pmos w=40u l=0.5u              $ PMOS pair takes vset down to 0.4 V
XMcl    o1   vc   tail tail sg13_hv_pmos w=40u l=0.5u              $ clamp, the lower gate of XMin and XMcl wins
XMfb    d2   fb   tail tail sg13_hv_pmos w=40u l=0.5u              $ matched to XMin
XMl1    o1   d2   vss  vss  sg13_hv_nmos w=4u  l=1u               $ mirror load
XMl2    d2   d2   vss  vss  sg13_hv_nmos w=4u  l=1u               $ mirror diode

* threshold replica
* The replica body is tied to fb (isolated p-well), so Voff carries no body
* effect and vring follows vset with unity slope.
* The replica runs near strong inversion (W/L = 2), so its overdrive grows
* as mobility falls and as the bias current rises with temperature. vring
* then rises about 75 mV more from -40 to 105 C than with a ring-length
* replica, which offsets more than half of the ring's mobility loss.
XMrep   vring vring fb  fb  sg13_lv_nmos w=3u l=1.5u              $ Voff about 0.40 V at 10 uA and 27 C
XMrs    fb   nb   vss  vss  sg13_hv_nmos w=4u  l=1u               $ 10 uA replica sink

* clamp reference, 0.4 vaux
Xrc1    vaux rc1  vss rppd w=0.5u l=96u                           $ five equal units for ratio matching
Xrc2    rc1  rc2  vss rppd w=0.5u l=96u
Xrc3    rc2  vc   vss rppd w=0.5u l=96u
Xrc4    vc   rc4  vss rppd w=0.5u l=96u
Xrc5    rc4  vss  vss rppd w=0.5u l=96u                           $ 10 uA through 245 kohm

* gate drive
XMgd    gate o1   vss  vss  sg13_hv_nmos w=16u l=1u               $ 4x the mirror, 80 uA at balance
XMgl    gate ib   vaux vaux sg13_hv_pmos w=64u l=1u               $ 80 uA load, saturated to 0.2 V below vaux
Xcc     o1   cz   cap_cmim w=18u   l=18u                          $ 0.49 pF Miller capacitor, 53 MHz crossover
Xrz     cz   gate vss rppd w=0.5u l=8u                            $ 4.3 kohm, zero into the left half-plane

* pull-down while ib is absent
XMpu    det  vss  vaux vaux sg13_hv_pmos w=0.5u l=20u             $ weak pull-up, well under 1 uA
XMsen   det  nb   vss  vss  sg13_hv_nmos w=4u  l=1u               $ 10 uA holds det low while ib flows
XMoff   gate det  vss  vss  sg13_hv_nmos w=2u  l=0.45u            $ holds the pass gate at vss

* wire loads
cw_fb   fb   vss 4f     $ 20 um, replica to amplifier
cw_o1   o1   vss 4f     $ 20 um
.ends pll_ea
