* ---------------------------------------------------------------------------
* pll_vco.sp    pass device, three-stage ring and band capacitors
* ---------------------------------------------------------------------------
.subckt pll_vco vaux vdd vss gate b0 b1 b2 vring ph0 ph1 ph2

* pass device and ring supply
* The pass device body is tied to vring, so it sits in an isolated p-well;
* with the body on vss its threshold rises by about 0.2 V and the gate drive
* runs out of headroom at vaux = 2.375 V.
XMpass  vaux  gate vring vring sg13_hv_nmos w=200u l=0.45u ng=40  $ Vgs 0.86 V at 2 mA, -40 C
Xcdec1  vring vss  cap_cmim w=40u l=40u                           $ 2.4 pF, holds vring through each edge
Xcdec2  vring vss  cap_cmim w=40u l=40u                           $ 2.4 pF
Xcdec3  vring vss  cap_cmim w=40u l=40u                           $ 2.4 pF
Xcdec4  vring vss  cap_cmim w=40u l=40u                           $ 2.4 pF

* ring
XMn0    ph1 ph0 vss   vss   sg13_lv_nmos w=12u l=0.26u ng=3       $ 2L for flicker, 1 mA ring current at tt
XMp0    ph1 ph0 vring vring sg13_lv_pmos w=24u l=0.26u ng=6       $ twice the NMOS width for equal edges
XMn1    ph2 ph1 vss   vss   sg13_lv_nmos w=12u l=0.26u ng=3       $ as stage 0
XMp1    ph2 ph1 vring vring sg13_lv_pmos w=24u l=0.26u ng=6       $ as stage 0
XMn2    ph0 ph2 vss   vss   sg13_lv_nmos w=12u l=0.26u ng=3       $ as stage 0
XMp2    ph0 ph2 vring vring sg13_lv_pmos w=24u l=0.26u ng=6       $ as stage 0

* fixed load
Xcf0    ph0 vss cap_cmim w=9.95u l=9.95u                          $ 150 fF, sets the band centre with the drawn wiring
Xcf1    ph1 vss cap_cmim w=9.95u l=9.95u                          $ 150 fF
Xcf2    ph2 vss cap_cmim w=9.95u l=9.95u                          $ 150 fF

* band switch drivers
XMbn0   sw0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u                $ static, drives 4.5 um of switch gate
XMbp0   sw0 b0 vdd vdd sg13_lv_pmos w=1u   l=0.13u                $ a high bit turns its switches off
XMbn1   sw1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMbp1   sw1 b1 vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMbn2   sw2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMbp2   sw2 b2 vdd vdd sg13_lv_pmos w=1u   l=0.13u

* band capacitors, node ph0
Xc00    ph0 k00 cap_cmim w=5.12u l=5.12u                          $ 40 fF unit
Xc01    ph0 k01 cap_cmim w=7.25u l=7.25u                          $ 80 fF
Xc02    ph0 k02 cap_cmim w=10.3u l=10.3u                          $ 160 fF
XMs00   k00 sw0 vss vss sg13_lv_nmos w=1.5u l=0.13u               $ Ron x C well below a period
XMs01   k01 sw1 vss vss sg13_lv_nmos w=3u l=0.13u                 $ scaled with its capacitor
XMs02   k02 sw2 vss vss sg13_lv_nmos w=6u l=0.13u                 $ scaled with its capacitor

* band capacitors, node ph1
Xc10    ph1 k10 cap_cmim w=5.12u l=5.12u                          $ 40 fF unit
Xc11    ph1 k11 cap_cmim w=7.25u l=7.25u                          $ 80 fF
Xc12    ph1 k12 cap_cmim w=10.3u l=10.3u                          $ 160 fF
XMs10   k10 sw0 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMs11   k11 sw1 vss vss sg13_lv_nmos w=3u l=0.13u
XMs12   k12 sw2 vss vss sg13_lv_nmos w=6u l=0.13u

* band capacitors, node ph2
Xc20    ph2 k20 cap_cmim w=5.12u l=5.12u                          $ 40 fF unit
Xc21    ph2 k21 cap_cmim w=7.25u l=7.25u                          $ 80 fF
Xc22    ph2 k22 cap_cmim w=10.3u l=10.3u                          $ 160 fF
XMs20   k20 sw0 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMs21   k21 sw1 vss vss sg13_lv_nmos w=3u l=0.13u
XMs22   k22 sw2 vss vss sg13_lv_nmos w=6u l=0.13u

.ends pll_vco
