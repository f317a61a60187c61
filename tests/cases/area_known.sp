* ---------------------------------------------------------------------------
* area_known.sp    cells of known device area for area.py
* ---------------------------------------------------------------------------
* leaf: mos 1 + 6, resistor 10, capacitor 20, so 37 um2
.subckt leaf a b vss
XM1   a b vss vss sg13_lv_nmos w=2u l=0.5u
XM2   a b vss vss sg13_hv_pmos w=3u l=1u m=2      $ m counts
XR1   a b vss rppd w=0.5u l=20u b=0
XC1   a vss cap_cmim w=5u l=4u
cw_a  a vss 2f                                    $ wire load, no area
.ends leaf

* top: two leaves and 100 um2 of capacitor, so 174 um2
.subckt top a b vss
X1    a b vss leaf
X2    b a vss leaf
XC2   a vss cap_cmim w=10u
+ l=10u
.ends top
