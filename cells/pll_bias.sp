* ---------------------------------------------------------------------------
* pll_bias.sp    two beta-multiplier references with start-up and sinks
* ---------------------------------------------------------------------------
.subckt pll_bias vdd vaux vss pd ib_cp ib_cal ib_ea

* ---------------------------------------------------------------------------
* core
* ---------------------------------------------------------------------------
xmp1    vbp      vbp      vdd      vdd      sg13_lv_pmos w=16u l=4u         $ diode, Vsg 0.6 V at 10 uA leaves headroom at 1.14 V
xmp2    vbn      vbp      vdd      vdd      sg13_lv_pmos w=16u l=4u         $ 1:1 copy into the nmos diode, same Vsd as xmp1
xmn1    vbn      vbn      vss      vss      sg13_lv_nmos w=4u l=4u          $ unit diode, 4 um for output resistance and matching
xmn2a   vbp      vbn      ns       vss      sg13_lv_nmos w=4u l=4u          $ K = 4 unit devices
xmn2b   vbp      vbn      ns       vss      sg13_lv_nmos w=4u l=4u          $ unit
xmn2c   vbp      vbn      ns       vss      sg13_lv_nmos w=4u l=4u          $ unit
xmn2d   vbp      vbn      ns       vss      sg13_lv_nmos w=4u l=4u          $ unit
xrs     ns       vss      vss      rppd w=1u l=47u                          $ 12 kohm sets 10 uA at tt

* vbn filter
* The node corner is about 1.6 MHz at ss with the mirror gates. A 100 kHz
* corner would take about 45 pF and stretch start-up to 9.5 us, so the
* regulator filters its own share in pll_ea instead.
xcbn    vbn      vss      cap_cmim w=26u l=26u                              $ 1 pF

* ---------------------------------------------------------------------------
* start-up
* ---------------------------------------------------------------------------
* start is pulled up weakly while pd is low and vbn is dead, and then
* xmns2 pushes current from vbp into vbn until the core holds itself.
xmps1   start    pd       vdd      vdd      sg13_lv_pmos w=0.15u l=10u      $ about 0.3 uA pull-up, the only standing start-up current
xmns1   start    vbn      vss      vss      sg13_lv_nmos w=1u l=1u          $ overpowers xmps1 once vbn passes 0.3 V
xmns2   vbp      start    vbn      vss      sg13_lv_nmos w=1u l=0.5u        $ injector, off when start falls below vbn
xmns3   start    pd       vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, holds start low in power-down

* ---------------------------------------------------------------------------
* power-down
* ---------------------------------------------------------------------------
xmpi    pdb      pd       vdd      vdd      sg13_lv_pmos w=1u l=0.13u       $ minimum, pd inverter
xmni    pdb      pd       vss      vss      sg13_lv_nmos w=0.5u l=0.13u     $ minimum, pd inverter
xmnpd   vbn      pd       vss      vss      sg13_lv_nmos w=1u l=0.13u       $ grounds every mirror gate and the core
xmppd   vbp      pdb      vdd      vdd      sg13_lv_pmos w=1u l=0.13u       $ turns the pmos pair fully off

* ---------------------------------------------------------------------------
* pump core
* ---------------------------------------------------------------------------
* A second beta multiplier feeds ib_cp and ib_cal. Half of its source
* resistance is rsil, whose +3100 ppm/K offsets part of the mobility term, so
* the current rises 1.33 times from -40 to 105 C instead of 1.78. That is
* close to the inverse of the fall of Kvco at the lock point, so the trimmed
* loop gain holds over temperature. ib_ea stays on the first core, because
* Voff and the regulator are set on its temperature curve.
xmp1_pump   vbp_pump   vbp_pump   vdd        vdd  sg13_lv_pmos w=16u l=4u  $ matches xmp1
xmp2_pump   vbn_pump   vbp_pump   vdd        vdd  sg13_lv_pmos w=16u l=4u  $ matches xmp2
xmn1_pump   vbn_pump   vbn_pump   vss        vss  sg13_lv_nmos w=4u l=4u   $ unit diode
xmn2a_pump  vbp_pump   vbn_pump   ns_pump    vss  sg13_lv_nmos w=4u l=4u   $ K = 4 unit devices
xmn2b_pump  vbp_pump   vbn_pump   ns_pump    vss  sg13_lv_nmos w=4u l=4u   $ unit
xmn2c_pump  vbp_pump   vbn_pump   ns_pump    vss  sg13_lv_nmos w=4u l=4u   $ unit
xmn2d_pump  vbp_pump   vbn_pump   ns_pump    vss  sg13_lv_nmos w=4u l=4u   $ unit
xrs_pump    ns_pump    nr_pump    vss        rppd w=1u l=24.4u               $ 6.4 kohm
xrsil_pump  nr_pump    vss        vss        rsil w=0.5u l=426u              $ 5.9 kohm, folded in layout
xcbn_pump   vbn_pump   vss        cap_cmim w=26u l=26u                       $ 1 pF, as on vbn

xmps1_pump  start_pump pd         vdd        vdd  sg13_lv_pmos w=0.15u l=10u $ matches xmps1
xmns1_pump  start_pump vbn_pump   vss        vss  sg13_lv_nmos w=1u l=1u     $ matches xmns1
xmns2_pump  vbp_pump   start_pump vbn_pump   vss  sg13_lv_nmos w=1u l=0.5u   $ matches xmns2
xmns3_pump  start_pump pd         vss        vss  sg13_lv_nmos w=0.5u l=0.13u $ matches xmns3
xmnpd_pump  vbn_pump   pd         vss        vss  sg13_lv_nmos w=1u l=0.13u  $ matches xmnpd
xmppd_pump  vbp_pump   pdb        vdd        vdd  sg13_lv_pmos w=1u l=0.13u  $ matches xmppd

* ---------------------------------------------------------------------------
* output sinks
* ---------------------------------------------------------------------------
* The pump's dump buffer has no sink of its own. pll_cp mirrors the buffer's
* tail from its ib diode, so the tail follows the pump current it absorbs.
* ib_cal must come from the same core as ib_cp, because the trim counts
* Kvco x Iunit x R at the taps and would otherwise correct the wrong current.
xmo_cp  ib_cp    vbn_pump vss      vss      sg13_lv_nmos w=4u l=4u          $ copy of xmn1_pump, drain near 0.5 V like the diode
xmo_cal ib_cal   vbn_pump vss      vss      sg13_lv_nmos w=4u l=4u          $ unit copy of xmn1_pump

* The hv cascode gate sits on vdd, so the lv sink below it sees about
* 0.5 V, close to the diode voltage, while ib_ea swings up to 2 V.
xmo_ea  nea      vbn      vss      vss      sg13_lv_nmos w=4u l=4u          $ unit copy of xmn1
xmc_ea  ib_ea    vdd      nea      vss      sg13_hv_nmos w=10u l=0.45u ng=2 $ Vgs 0.67 V at 10 uA, wide to keep nea high
.ends pll_bias
