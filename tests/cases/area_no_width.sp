* ---------------------------------------------------------------------------
* area_no_width.sp    a device without W, which area.py must refuse
* ---------------------------------------------------------------------------
.subckt leaf a b vss
XM1   a b vss vss sg13_lv_nmos w=2u l=0.5u
XM2   a b vss vss sg13_lv_pmos l=0.13u
.ends leaf
