* ---------------------------------------------------------------------------
* pll_pfd.sp    tri-state phase-frequency detector, delayed reset
* ---------------------------------------------------------------------------
.subckt pll_pfd vdd vss ref div hold up upb dn dnb

* ===========================================================================
* input buffers
* ===========================================================================
XMri1n ref1 ref  vss vss sg13_lv_nmos w=0.5u l=0.13u    $ small input load for the source
XMri1p ref1 ref  vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMri2n clkr ref1 vss vss sg13_lv_nmos w=1u   l=0.13u    $ drives the flip-flop clock pair
XMri2p clkr ref1 vdd vdd sg13_lv_pmos w=2u   l=0.13u

XMdi1n div1 div  vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdi1p div1 div  vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMdi2n clkd div1 vss vss sg13_lv_nmos w=1u   l=0.13u
XMdi2p clkd div1 vdd vdd sg13_lv_pmos w=2u   l=0.13u

* ===========================================================================
* reference flip-flop
* ===========================================================================
* armu is precharged while clkr is low and held by its own capacitance for
* the high half cycle. bu is held by a weak keeper, so up stays high through
* a long acquisition until the reset arrives.
XMau1  au1  clkr vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMau2  armu rst  au1 vdd sg13_lv_pmos w=1u   l=0.13u
XMau3  armu rst  vss vss sg13_lv_nmos w=1u   l=0.13u
XMbu1  bu   clkr bu1 vss sg13_lv_nmos w=2u   l=0.13u    $ set stack, must beat the keeper
XMbu2  bu1  armu bu2 vss sg13_lv_nmos w=2u   l=0.13u
XMbu4  bu2  rstb vss vss sg13_lv_nmos w=2u   l=0.13u    $ cuts the stack at once, so the reset loop is short
XMbu3  bu   rstb vdd vdd sg13_lv_pmos w=2u   l=0.13u    $ reset pull-up
XMku1  bu   qu   vdd vdd sg13_lv_pmos w=0.15u l=1u      $ keeper, weak
XMku2  bu   qu   vss vss sg13_lv_nmos w=0.15u l=1u
XMqu1  qu   bu   vss vss sg13_lv_nmos w=0.5u l=0.13u
XMqu2  qu   bu   vdd vdd sg13_lv_pmos w=1u   l=0.13u

* ===========================================================================
* divider flip-flop
* ===========================================================================
XMad1  ad1  clkd vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMad2  armd rst  ad1 vdd sg13_lv_pmos w=1u   l=0.13u
XMad3  armd rst  vss vss sg13_lv_nmos w=1u   l=0.13u
XMbd1  bd   clkd bd1 vss sg13_lv_nmos w=2u   l=0.13u
XMbd2  bd1  armd bd2 vss sg13_lv_nmos w=2u   l=0.13u
XMbd4  bd2  rstb vss vss sg13_lv_nmos w=2u   l=0.13u
XMbd3  bd   rstb vdd vdd sg13_lv_pmos w=2u   l=0.13u
XMkd1  bd   qd   vdd vdd sg13_lv_pmos w=0.15u l=1u
XMkd2  bd   qd   vss vss sg13_lv_nmos w=0.15u l=1u
XMqd1  qd   bd   vss vss sg13_lv_nmos w=0.5u l=0.13u
XMqd2  qd   bd   vdd vdd sg13_lv_pmos w=1u   l=0.13u

* ===========================================================================
* reset path
* ===========================================================================
* both set: NOR of the active-low outputs
XMr0p1 r0a  bu   vdd vdd sg13_lv_pmos w=3u   l=0.13u    $ series pair, wide for a fast rise
XMr0p2 both bd   r0a vdd sg13_lv_pmos w=3u   l=0.13u
XMr0n1 both bu   vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr0n2 both bd   vss vss sg13_lv_nmos w=0.5u l=0.13u

* reset delay, four slow inverters
* The reset must outlast the pump's switching time (about 75 ps) to avoid a
* dead zone. A 0.2 um channel gives about 55 ps a stage at low power.
XMd1n  dl1  both vss vss sg13_lv_nmos w=0.3u l=0.2u
XMd1p  dl1  both vdd vdd sg13_lv_pmos w=0.6u l=0.2u
XMd2n  dl2  dl1  vss vss sg13_lv_nmos w=0.3u l=0.2u
XMd2p  dl2  dl1  vdd vdd sg13_lv_pmos w=0.6u l=0.2u
XMd3n  dl3  dl2  vss vss sg13_lv_nmos w=0.3u l=0.2u
XMd3p  dl3  dl2  vdd vdd sg13_lv_pmos w=0.6u l=0.2u
XMd4n  dl4  dl3  vss vss sg13_lv_nmos w=0.3u l=0.2u
XMd4p  dl4  dl3  vdd vdd sg13_lv_pmos w=0.6u l=0.2u

* hold forces reset
XMr1p1 r1a  dl4  vdd vdd sg13_lv_pmos w=2u   l=0.13u
XMr1p2 rstb hold r1a vdd sg13_lv_pmos w=2u   l=0.13u
XMr1n1 rstb dl4  vss vss sg13_lv_nmos w=1u   l=0.13u
XMr1n2 rstb hold vss vss sg13_lv_nmos w=1u   l=0.13u
XMr2n  rst  rstb vss vss sg13_lv_nmos w=1.5u l=0.13u    $ drives both arm nodes
XMr2p  rst  rstb vdd vdd sg13_lv_pmos w=3u   l=0.13u

cw_rst  rst  vss 4f                                     $ 20 um across both flip-flops
cw_rstb rstb vss 4f                                     $ 20 um across both flip-flops

* ===========================================================================
* complementary outputs
* ===========================================================================
* The true output goes through two inverters and the complement through an
* always-on transmission gate and one inverter, so both switch together.
XMua1  ua   qu   vss vss sg13_lv_nmos w=0.5u l=0.13u
XMua2  ua   qu   vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMub1  up   ua   vss vss sg13_lv_nmos w=1u   l=0.13u    $ drives 2 x 8 um switch gates and wire
XMub2  up   ua   vdd vdd sg13_lv_pmos w=2u   l=0.13u
XMut1  ut   vdd  qu  vss sg13_lv_nmos w=0.5u l=0.13u    $ transmission gate matched to one inverter
XMut2  ut   vss  qu  vdd sg13_lv_pmos w=1u   l=0.13u
XMuc1  upb  ut   vss vss sg13_lv_nmos w=1u   l=0.13u
XMuc2  upb  ut   vdd vdd sg13_lv_pmos w=2u   l=0.13u

XMda1  da   qd   vss vss sg13_lv_nmos w=0.5u l=0.13u
XMda2  da   qd   vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMdb1  dn   da   vss vss sg13_lv_nmos w=1u   l=0.13u
XMdb2  dn   da   vdd vdd sg13_lv_pmos w=2u   l=0.13u
XMdt1  dt   vdd  qd  vss sg13_lv_nmos w=0.5u l=0.13u
XMdt2  dt   vss  qd  vdd sg13_lv_pmos w=1u   l=0.13u
XMdc1  dnb  dt   vss vss sg13_lv_nmos w=1u   l=0.13u
XMdc2  dnb  dt   vdd vdd sg13_lv_pmos w=2u   l=0.13u

.ends pll_pfd
