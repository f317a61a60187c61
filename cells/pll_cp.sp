* ---------------------------------------------------------------------------
* pll_cp.sp    current-steering charge pump with 3-bit trim
* ---------------------------------------------------------------------------
.subckt pll_cp vdd vss up upb dn dnb t0 t1 t2 ib vctrl

* ===========================================================================
* trim decode
* ===========================================================================
XMt0n t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u    $ static, minimum
XMt0p t0b t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMt2n t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMt2p t2b t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* ===========================================================================
* reference and cascaded trim mirrors
* ===========================================================================
* The trim is three mirror stages in cascade, each either 1 or 1.25^(2^k),
* because a geometric code cannot be formed by adding binary legs.

* ib input, 16 units of 0.625 uA
XMp0   ib   ib   vdd vdd sg13_lv_pmos w=16u l=2u ng=16   $ diode for the 10 uA pll_bias sink, 2L for matching

* t0 stage, 4 or 5 units (x1.25)
* Every leg has its own switch, scaled to its units, so base and extra legs
* see the same drain voltage. Without them the extra units ran 12% low.
XMp0a  s0a  ib   vdd vdd sg13_lv_pmos w=4u  l=2u ng=4    $ base 2.5 uA
XMp0b  s0x  ib   vdd vdd sg13_lv_pmos w=1u  l=2u ng=1    $ one extra unit
XMs0a  n1   vss  s0a vdd sg13_lv_pmos w=2u  l=0.13u ng=4 $ always on
XMs0   n1   t0b  s0x vdd sg13_lv_pmos w=0.5u l=0.13u
XMn1   n1   n1   vss vss sg13_lv_nmos w=7u  l=4u ng=7    $ 7 units of 1/4 um

* t1 stage, 7 or 11 units (x1.571)
XMn1a  s1a  n1   vss vss sg13_lv_nmos w=7u  l=4u ng=7
XMn1b  s1x  n1   vss vss sg13_lv_nmos w=4u  l=4u ng=4
XMs1a  n1o  vdd  s1a vss sg13_lv_nmos w=3.5u l=0.13u ng=7
XMs1   n1o  t1   s1x vss sg13_lv_nmos w=2u  l=0.13u ng=4
XMn1c  p2   vbc  n1o vss sg13_lv_nmos w=2u  l=0.5u       $ cascode, holds the legs near the diode's Vds
XMp2   p2   p2   vdd vdd sg13_lv_pmos w=7u  l=2u ng=7    $ 7 units of 1/2 um

* t2 stage, 7 or 17 units (x2.429)
XMp2a  s2a  p2   vdd vdd sg13_lv_pmos w=7u  l=2u ng=7
XMp2b  s2x  p2   vdd vdd sg13_lv_pmos w=10u l=2u ng=10
XMs2a  n3c  vss  s2a vdd sg13_lv_pmos w=3.5u l=0.13u ng=7
XMs2   n3c  t2b  s2x vdd sg13_lv_pmos w=5u  l=0.13u ng=10

* sink reference, 2.5 to 11.9 uA
XMn3c  n3c  vbc  n3m vss sg13_lv_nmos w=5u  l=0.5u ng=1  $ cascode, 5/24 of the output one
XMn3   n3m  n3c  vss vss sg13_lv_nmos w=10u l=2u ng=5    $ 5 units, output has 24 (x4.8)

* cascode bias from ib
XMpbc  vbc  ib   vdd vdd sg13_lv_pmos w=2u  l=2u ng=2    $ 1.25 uA
XMnbc  vbc  vbc  vss vss sg13_lv_nmos w=0.5u l=6u        $ long, vbc about Vgs + 0.2 V

* source reference, same current as the sink one
XMn4c  p4   vbc  n4m vss sg13_lv_nmos w=5u  l=0.5u ng=1
XMn4   n4m  n3c  vss vss sg13_lv_nmos w=10u l=2u ng=5
XMp4   p4   p4   vdd vdd sg13_lv_pmos w=17.5u l=4u ng=5  $ 5 units of 3.5/4 um

* ===========================================================================
* output devices and steering switches
* ===========================================================================
XMps   sp   p4   vdd vdd sg13_lv_pmos w=84u l=4u ng=24   $ 4L keeps 2% over 0.3 V headroom, no room for a cascode
XMns   snm  n3c  vss vss sg13_lv_nmos w=48u l=2u ng=24
XMnsc  sn   vbc  snm vss sg13_lv_nmos w=24u l=0.5u ng=4  $ cascode, DIBL of the bare sink was 8% over range

XMsu   vctrl upb sp  vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ wide, must conduct with 0.45 V Vsg at vctrl 0.4 V
XMsud  dump  up  sp  vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMsd   vctrl dn  sn  vss sg13_lv_nmos w=4u l=0.13u ng=2
XMsdd  dump  dnb sn  vss sg13_lv_nmos w=4u l=0.13u ng=2

* ===========================================================================
* dump buffer
* ===========================================================================
XMpb   nbt  ib   vdd vdd sg13_lv_pmos w=4u  l=2u ng=4    $ 2.5 uA from the pump's own diode, so the tail tracks Icp
XMnbd  nbt  nbt  vss vss sg13_lv_nmos w=4u  l=1u ng=2
XMnt   tail nbt  vss vss sg13_lv_nmos w=112u l=1u ng=56  $ 70 uA, above the 57 uA that one switch can unbalance

XMb1   bd   vctrl tail vss sg13_lv_nmos w=40u l=1u ng=8  $ weak inversion so the tail keeps 0.1 V at vctrl 0.4 V
XMb2   dump dump  tail vss sg13_lv_nmos w=40u l=1u ng=8
XMb3   bd   bd   vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XMb4   dump bd   vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4

Xcd    dump vss cap_cmim w=26u l=26u                    $ 1 pF, sets the follower's dominant pole below the mirror pole

.ends pll_cp
