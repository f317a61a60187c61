div_stages, replicas of the div edge path for .noise
.include header.spice

* ---------------------------------------------------------------------------
* stage replicas for .noise
* ---------------------------------------------------------------------------
* Each stage on the div edge path is copied with the sizes of pll_presc and
* pll_count and loaded with the gates it drives, because .noise needs its
* input held at the switching point and the cells' inputs are internal nodes.
* The dynamic stages are taken with the devices that conduct during the edge.
vsn     vsn     0   {vdd}

* pout inverter of pll_presc, into the counter clocks and 50 um
vr1     r1i     0   dc 0.6 ac 1
XR1p    r1o     r1i vsn vsn   sg13_lv_pmos w=1.2u l=0.13u
XR1n    r1o     r1i 0   0     sg13_lv_nmos w=0.6u l=0.13u
XL1p    vsn     r1o vsn vsn   sg13_lv_pmos w=3.5u l=0.13u
XL1n    0       r1o 0   0     sg13_lv_nmos w=3.6u l=0.13u
cw_r1   r1o     0   10f

* retiming flip-flop evaluate stage, yd falls as pout rises
vr2     r2i     0   dc 0.6 ac 1
XR2p    r2o     r2i vsn vsn   sg13_lv_pmos w=0.5u l=0.13u
XR2n    r2o     vsn r2m 0     sg13_lv_nmos w=0.8u l=0.13u
XR2f    r2m     r2i 0   0     sg13_lv_nmos w=0.8u l=0.13u
XL2p    vsn     r2o vsn vsn   sg13_lv_pmos w=1.0u l=0.13u
XL2n    0       r2o 0   0     sg13_lv_nmos w=0.4u l=0.13u

* retiming flip-flop output stage, od rises as yd falls
vr3     r3i     0   dc 0.6 ac 1
XR3p    r3o     r3i vsn vsn   sg13_lv_pmos w=1.0u l=0.13u
XR3n    r3o     r3i r3m 0     sg13_lv_nmos w=0.4u l=0.13u
XR3f    r3m     vsn 0   0     sg13_lv_nmos w=0.4u l=0.13u
XL3p    vsn     r3o vsn vsn   sg13_lv_pmos w=0.8u l=0.13u
XL3n    0       r3o 0   0     sg13_lv_nmos w=0.4u l=0.13u

* first div buffer inverter
vr4     r4i     0   dc 0.6 ac 1
XR4p    r4o     r4i vsn vsn   sg13_lv_pmos w=0.8u l=0.13u
XR4n    r4o     r4i 0   0     sg13_lv_nmos w=0.4u l=0.13u
XL4p    vsn     r4o vsn vsn   sg13_lv_pmos w=3.2u l=0.13u
XL4n    0       r4o 0   0     sg13_lv_nmos w=1.6u l=0.13u

* div driver, into the PFD input and 150 um
vr5     r5i     0   dc 0.6 ac 1
XR5p    r5o     r5i vsn vsn   sg13_lv_pmos w=3.2u l=0.13u
XR5n    r5o     r5i 0   0     sg13_lv_nmos w=1.6u l=0.13u
XL5p    vsn     r5o vsn vsn   sg13_lv_pmos w=1u   l=0.13u
XL5n    0       r5o 0   0     sg13_lv_nmos w=0.5u l=0.13u
cw_r5   r5o     0   30f

.end
