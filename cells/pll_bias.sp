* ---------------------------------------------------------------------------
* pll_bias.sp    beta-multiplier reference with start-up and sinks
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
* output sinks
* ---------------------------------------------------------------------------
* The pump's dump buffer has no sink of its own. pll_cp mirrors the buffer's
* tail from its ib diode, so the tail follows the pump current it absorbs.
xmo_cp  ib_cp    vbn      vss      vss      sg13_lv_nmos w=4u l=4u          $ copies of xmn1, drain near 0.5 V like the diode
xmo_cal ib_cal   vbn      vss      vss      sg13_lv_nmos w=4u l=4u          $ unit copy of xmn1

* The hv cascode gate sits on vdd, so the lv sink below it sees about
* 0.5 V, close to the diode voltage, while ib_ea swings up to 2 V.
xmo_ea  nea      vbn      vss      vss      sg13_lv_nmos w=4u l=4u          $ unit copy of xmn1
xmc_ea  ib_ea    vdd      nea      vss      sg13_hv_nmos w=10u l=0.45u ng=2 $ Vgs 0.67 V at 10 uA, wide to keep nea high
.ends pll_bias
