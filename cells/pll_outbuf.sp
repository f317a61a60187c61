* ---------------------------------------------------------------------------
* pll_outbuf.sp    level-restoring clock buffer for spine and dividers
* ---------------------------------------------------------------------------
.subckt pll_outbuf vdd vss in clk_loc clk_out

* filtered rail of the first two stages
* Their trip points follow their supply while the ring's edges are slow, so
* they carried most of the buffer's share of the vdd ripple jitter. The corner
* sits at 4.3 MHz, 4.7 times down at the 20 MHz of the supply bench. R is kept
* low because the stages draw about 27 uA less at the operating point than
* running (ss, 700 MHz), and a slower rail then bows the first edges of a run.
Xrf     vdd  vbuf vss rppd w=2u l=3.7u b=0                       $ 0.5 kohm, 37 mV drop at 700 MHz (ss)
Xcf1    vbuf vss  cap_cmim w=70u l=70u                           $ 7.4 pF, ten give 74 pF
Xcf2    vbuf vss  cap_cmim w=70u l=70u
Xcf3    vbuf vss  cap_cmim w=70u l=70u
Xcf4    vbuf vss  cap_cmim w=70u l=70u
Xcf5    vbuf vss  cap_cmim w=70u l=70u
Xcf6    vbuf vss  cap_cmim w=70u l=70u
Xcf7    vbuf vss  cap_cmim w=70u l=70u
Xcf8    vbuf vss  cap_cmim w=70u l=70u
Xcf9    vbuf vss  cap_cmim w=70u l=70u
Xcf10   vbuf vss  cap_cmim w=70u l=70u

* AC-coupled, self-biased input stage
Xcin    in   x1   cap_cmim w=6u l=6u                              $ 55 fF, ten times the stage input
Xrfb    x1   o1   vss rppd w=0.5u l=40u b=4                       $ about 100 kohm, biases x1 at the trip point
XMn1    o1   x1   vss vss sg13_lv_nmos w=1u l=0.13u               $ small input, light load on the ring tap
XMp1    o1   x1   vbuf vbuf sg13_lv_pmos w=2u l=0.13u

* taper to the spine
* o2 swings to vbuf only. The third stage's PMOS then sees about 0.1 V of
* gate drive while off, which leaks little against its on current.
XMn2    o2   o1   vss vss sg13_lv_nmos w=3u  l=0.13u              $ taper of 3
XMp2    o2   o1   vbuf vbuf sg13_lv_pmos w=6u  l=0.13u
XMn3    o3   o2   vss vss sg13_lv_nmos w=9u  l=0.13u ng=2
XMp3    o3   o2   vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4
XMn4    clk_out o3 vss vss sg13_lv_nmos w=27u l=0.13u ng=6        $ 0.5 pF spine, 54 ps from 20 to 80%
XMp4    clk_out o3 vdd vdd sg13_lv_pmos w=54u l=0.13u ng=12

* local clock branch
XMn5    clk_loc o3 vss vss sg13_lv_nmos w=4u l=0.13u              $ 70 fF of divider input and wire
XMp5    clk_loc o3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* wire loads
cw_x1   x1   vss 2f     $ 10 um, coupling capacitor to input stage
cw_o3   o3   vss 10f    $ 50 um, fan-out to both last stages
cw_vbuf vbuf vss 5f     $ 25 um, filter to the first two stages
.ends pll_outbuf
