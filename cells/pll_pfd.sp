* ---------------------------------------------------------------------------
* pll_pfd.sp    tri-state phase-frequency detector, delayed reset
* ---------------------------------------------------------------------------
.subckt pll_pfd vdd vss ref div hold up upb dn dnb

* ===========================================================================
* input buffers
* ===========================================================================
XMri1n ref1 ref  vss vss sg13_lv_nmos w=0.5u  l=0.13u   $ small input load for the source
XMri1p ref1 ref  vdd vdd sg13_lv_pmos w=1u    l=0.13u
XMri2n clkr ref1 vss vss sg13_lv_nmos w=0.5u  l=0.13u   $ clock load is three small gates
XMri2p clkr ref1 vdd vdd sg13_lv_pmos w=1u    l=0.13u

XMdi1n div1 div  vss vss sg13_lv_nmos w=0.5u  l=0.13u
XMdi1p div1 div  vdd vdd sg13_lv_pmos w=1u    l=0.13u
XMdi2n clkd div1 vss vss sg13_lv_nmos w=0.5u  l=0.13u
XMdi2p clkd div1 vdd vdd sg13_lv_pmos w=1u    l=0.13u

* ===========================================================================
* reference flip-flop
* ===========================================================================
* au is precharged while clkr is low and pulled low by the reset, which then
* holds until clkr falls again. A low au opens the set stack and pulls bu
* high, so the reset is latched in au and needs no pulse of its own.
XMau1  au1  hold vdd vdd sg13_lv_pmos w=0.3u  l=0.13u   $ blocks the precharge during hold
XMau2  au   clkr au1 vdd sg13_lv_pmos w=0.3u  l=0.13u
XMau3  au   qdd  au4 vss sg13_lv_nmos w=1u    l=0.13u   $ reset pair, wins against a late precharge
XMau4  au4  qud  vss vss sg13_lv_nmos w=1u    l=0.13u
XMau5  au   hold vss vss sg13_lv_nmos w=0.15u l=0.13u
XMbu1  bu   clkr bu1 vss sg13_lv_nmos w=1u    l=0.13u   $ set stack, clock on top for the fast edge
XMbu2  bu1  au   vss vss sg13_lv_nmos w=0.5u  l=0.13u
XMbu3  bu   au   vdd vdd sg13_lv_pmos w=1u    l=0.13u   $ reset pull-up
XMku1  bu   qu   vdd vdd sg13_lv_pmos w=0.15u l=0.5u    $ keeper, weak against stack and reset
XMku2  bu   qu   vss vss sg13_lv_nmos w=0.15u l=0.5u
XMqu1  qu   bu   vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMqu2  qu   bu   vdd vdd sg13_lv_pmos w=1.5u  l=0.13u

* ===========================================================================
* divider flip-flop
* ===========================================================================
XMad1  ad1  hold vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMad2  ad   clkd ad1 vdd sg13_lv_pmos w=0.3u  l=0.13u
XMad3  ad   qud  ad4 vss sg13_lv_nmos w=1u    l=0.13u
XMad4  ad4  qdd  vss vss sg13_lv_nmos w=1u    l=0.13u
XMad5  ad   hold vss vss sg13_lv_nmos w=0.15u l=0.13u
XMbd1  bd   clkd bd1 vss sg13_lv_nmos w=1u    l=0.13u
XMbd2  bd1  ad   vss vss sg13_lv_nmos w=0.5u  l=0.13u
XMbd3  bd   ad   vdd vdd sg13_lv_pmos w=1u    l=0.13u
XMkd1  bd   qd   vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XMkd2  bd   qd   vss vss sg13_lv_nmos w=0.15u l=0.5u
XMqd1  qd   bd   vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMqd2  qd   bd   vdd vdd sg13_lv_pmos w=1.5u  l=0.13u

* ===========================================================================
* reset delay
* ===========================================================================
* The reset pairs take the delayed outputs. Wired to qu and qd directly
* they give an output pulse of about 80 ps at tt, shorter than the pump
* needs to switch. The slow falling edge of the first stage stretches the
* pulse to about 280 ps, so both pump halves turn fully on at zero error.
XMeu1  qu1  qu   vss vss sg13_lv_nmos w=0.15u l=0.4u    $ long nmos sets the delay on the reset edge
XMeu2  qu1  qu   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMeu3  qud  qu1  vss vss sg13_lv_nmos w=0.5u  l=0.13u   $ drives both reset pairs
XMeu4  qud  qu1  vdd vdd sg13_lv_pmos w=1u    l=0.13u

XMed1  qd1  qd   vss vss sg13_lv_nmos w=0.15u l=0.4u
XMed2  qd1  qd   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XMed3  qdd  qd1  vss vss sg13_lv_nmos w=0.5u  l=0.13u
XMed4  qdd  qd1  vdd vdd sg13_lv_pmos w=1u    l=0.13u

cw_qud qud vss 2f                                       $ 10 um across both flip-flops
cw_qdd qdd vss 2f                                       $ 10 um across both flip-flops

* ===========================================================================
* complementary outputs
* ===========================================================================
* ua keeps the output load off qu, which is in the reset loop. From ua the
* true output goes through a transmission gate and one inverter and the
* complement through two inverters, so both switch together.
* Each pump pair breaks before it makes, so up conducted about 75 ps (ss)
* longer than dn at zero error. A weak da pull-up delays the end of dn by
* one gate at every corner, ahead of the output inverters.
XMua1  ua   qu   vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMua2  ua   qu   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XMut1  ut   vdd  ua  vss sg13_lv_nmos w=0.5u  l=0.13u   $ transmission gate matched to one inverter
XMut2  ut   vss  ua  vdd sg13_lv_pmos w=1u    l=0.13u
XMuo1  up   ut   vss vss sg13_lv_nmos w=1u    l=0.13u   $ drives a 16 um switch gate and wire
XMuo2  up   ut   vdd vdd sg13_lv_pmos w=2u    l=0.13u
XMub1  ub   ua   vss vss sg13_lv_nmos w=0.5u  l=0.13u
XMub2  ub   ua   vdd vdd sg13_lv_pmos w=1u    l=0.13u
XMuc1  upb  ub   vss vss sg13_lv_nmos w=1u    l=0.13u
XMuc2  upb  ub   vdd vdd sg13_lv_pmos w=2u    l=0.13u

XMda1  da   qd   vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMda2  da   qd   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u   $ half of XMua2, late dn end cancels the zero-error charge
XMdt1  dt   vdd  da  vss sg13_lv_nmos w=0.5u  l=0.13u
XMdt2  dt   vss  da  vdd sg13_lv_pmos w=1u    l=0.13u
XMdo1  dn   dt   vss vss sg13_lv_nmos w=1u    l=0.13u
XMdo2  dn   dt   vdd vdd sg13_lv_pmos w=2u    l=0.13u
XMdb1  db   da   vss vss sg13_lv_nmos w=0.5u  l=0.13u
XMdb2  db   da   vdd vdd sg13_lv_pmos w=1u    l=0.13u
XMdc1  dnb  db   vss vss sg13_lv_nmos w=1u    l=0.13u
XMdc2  dnb  db   vdd vdd sg13_lv_pmos w=2u    l=0.13u

.ends pll_pfd
