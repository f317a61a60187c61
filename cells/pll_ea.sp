* ---------------------------------------------------------------------------
* pll_ea.sp    ring regulator amplifier with threshold-replica offset
* ---------------------------------------------------------------------------
.subckt pll_ea vaux vss ib vset vring gate

* bias from ib
XMb     ib   ib  vaux vaux sg13_hv_pmos w=8u  l=1u                $ diode for the 10 uA sink of pll_bias
XMtail  tail ib  vaux vaux sg13_hv_pmos w=128u l=1u ng=8          $ 160 uA tail, sets the pair's white noise
XMfeed  nb   ib  vaux vaux sg13_hv_pmos w=8u  l=1u                $ 10 uA into the NMOS reference
XMnb    nb   nb  vss  vss  sg13_hv_nmos w=4u  l=1u                $ NMOS reference for replica and sense

* error amplifier
XMin    o1   vset tail tail sg13_hv_pmos w=160u l=0.5u ng=8        $ PMOS pair takes vset down to 0.4 V
XMcl    o1   vc   tail tail sg13_hv_pmos w=160u l=0.5u ng=8        $ clamp, the lower gate of XMin and XMcl wins
XMfb    d2   fs   tail tail sg13_hv_pmos w=160u l=0.5u ng=8        $ matched to XMin
XMl1    o1   d2   vss  vss  sg13_hv_nmos w=16u l=1u ng=2           $ mirror load, 80 uA
XMl2    d2   d2   vss  vss  sg13_hv_nmos w=16u l=1u ng=2           $ mirror diode

* threshold replica
* The replica body is tied to fb (isolated p-well), so Voff carries no body
* effect and vring follows vset with unity slope.
* The replica runs near strong inversion (W/L = 2), so its overdrive grows
* as mobility falls and as the bias current rises with temperature. vring
* then rises about 75 mV more from -40 to 105 C than with a ring-length
* replica, which offsets more than half of the ring's mobility loss.
XMrep   vring vring fb  fb  sg13_lv_nmos w=3u l=1.5u              $ Voff about 0.40 V at 10 uA and 27 C
XMrs    fb   nb   vss  vss  sg13_hv_nmos w=4u  l=1u               $ 10 uA replica sink

* sense filter
* The amplifier senses fb through Rf at low frequencies and vring through Cf
* above the corner (5 kHz), so the noise of the replica and its current is
* filtered while the loop still sees vring directly. No DC current flows in
* Rf, so Voff is unchanged.
Xrf1    fb   rf1  vss rppd w=0.5u l=192u                          $ eight units of 98 kohm, 0.78 Mohm
Xrf2    rf1  rf2  vss rppd w=0.5u l=192u
Xrf3    rf2  rf3  vss rppd w=0.5u l=192u
Xrf4    rf3  rf4  vss rppd w=0.5u l=192u
Xrf5    rf4  rf5  vss rppd w=0.5u l=192u
Xrf6    rf5  rf6  vss rppd w=0.5u l=192u
Xrf7    rf6  rf7  vss rppd w=0.5u l=192u
Xrf8    rf7  fs   vss rppd w=0.5u l=192u
Xcf1    vring fs  cap_cmim w=70u l=70u                            $ 7.4 pF, five give 37 pF
Xcf2    vring fs  cap_cmim w=70u l=70u
Xcf3    vring fs  cap_cmim w=70u l=70u
Xcf4    vring fs  cap_cmim w=70u l=70u
Xcf5    vring fs  cap_cmim w=70u l=70u

* fast settling after ib appears
* Cf must charge to Voff after every start. Through the replica alone, whose
* 10 uA it would steal, that takes about 5 us, and through Rf 30 us. Until
* tmr passes the inverter threshold, about 2 us after ib appears, Xsw ties fs
* to a replica copy with eight times the current and the same density, so Cf
* charges about eight times faster. det resets tmr while ib is absent.
XMtm    tmr  ib   vaux vaux sg13_hv_pmos w=0.5u l=2u              $ 1/32 of XMb, about 0.3 uA
XMtr    tmr  det  vss  vss  sg13_hv_nmos w=1u   l=0.45u           $ discharges tmr while ib is absent
Xct     tmr  vss  cap_cmim w=18u l=18u                            $ 0.5 pF
XMfp    fast tmr  vaux vaux sg13_hv_pmos w=2u   l=0.5u            $ inverter on vaux
XMfn    fast tmr  vss  vss  sg13_hv_nmos w=1u   l=0.45u
XMrc    vring vring fc  fc  sg13_lv_nmos w=24u l=1.5u ng=8        $ replica copy, fingers as XMrep
XMse    fc   fast sc   vss  sg13_hv_nmos w=8u  l=0.45u            $ opens the copy once fast falls
XMsc    sc   nb   vss  vss  sg13_hv_nmos w=32u l=1u ng=8          $ 80 uA, eight times XMrs
XMsw    fc   fast fs   vss  sg13_hv_nmos w=2u  l=0.45u            $ about 2 kohm on

* clamp reference, 0.4 vaux
Xrc1    vaux rc1  vss rppd w=0.5u l=96u                           $ five equal units for ratio matching
Xrc2    rc1  rc2  vss rppd w=0.5u l=96u
Xrc3    rc2  vc   vss rppd w=0.5u l=96u
Xrc4    vc   rc4  vss rppd w=0.5u l=96u
Xrc5    rc4  vss  vss rppd w=0.5u l=96u                           $ 10 uA through 245 kohm

* gate drive
* The second stage runs at twice the tail current. When vset jumps, the pair
* pulls its whole tail out of o1 through Cc, and a load that cannot source
* that much lets the gate, and vring, first move against vset.
XMgd    gate o1   vss  vss  sg13_hv_nmos w=64u l=1u ng=8           $ four mirror units, 320 uA at balance
XMgl    gate ib   vaux vaux sg13_hv_pmos w=256u l=1u ng=8          $ 320 uA load, twice the tail
Xcc     o1   cz   cap_cmim w=36u   l=36u                          $ 1.9 pF Miller capacitor
Xrz     cz   gate vss rppd w=0.5u l=3u                            $ 1.6 kohm, zero near 50 MHz

* pull-down while ib is absent
XMpu    det  vss  vaux vaux sg13_hv_pmos w=0.5u l=20u             $ weak pull-up, well under 1 uA
XMsen   det  nb   vss  vss  sg13_hv_nmos w=4u  l=1u               $ 10 uA holds det low while ib flows
XMoff   gate det  vss  vss  sg13_hv_nmos w=2u  l=0.45u            $ holds the pass gate at vss

* wire loads
cw_fb   fb   vss 4f     $ 20 um, replica to amplifier
cw_o1   o1   vss 4f     $ 20 um
.ends pll_ea
