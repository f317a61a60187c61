bias block bench
* ---------------------------------------------------------------------------
* bias.sp    pll_bias currents, supply spread, power-down, start-up
* ---------------------------------------------------------------------------
.include header.spice
.include $ROOT/cells/pll_bias.sp

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
vsup    vdd     0   {vdd}
vhv     vaux    0   {vaux}
vpdsrc  pd_src  0   0
rpd     pd_src  pd  1k

* ---------------------------------------------------------------------------
* reference under test
* ---------------------------------------------------------------------------
xbias   vdd vaux 0 pd ib_cp ib_cal ib_ea pll_bias

* input diodes of pll_cp, pll_cal and pll_ea
xlcp    n_cp   n_cp   vdd      vdd      sg13_lv_pmos w=16u l=2u ng=16
xlcal1  n_cal  n_cal  vdd      vdd      sg13_lv_pmos w=8u  l=4u
xlcal2  n_cal  n_cal  vdd      vdd      sg13_lv_pmos w=8u  l=4u
xlea    n_ea   n_ea   vaux     vaux     sg13_hv_pmos w=8u  l=1u
vmcp    n_cp   ib_cp  0
vmcal   n_cal  ib_cal 0
vmea    n_ea   ib_ea  0
cw_cp   ib_cp  0 40f     $ 200 um to the pump
cw_cal  ib_cal 0 40f     $ 200 um to pll_cal
cw_ea   ib_ea  0 40f     $ 200 um to pll_ea

* ---------------------------------------------------------------------------
* start-up copies
* ---------------------------------------------------------------------------
* Copy A wakes from pd at 2 us. Copies B and C have pd held low while
* their supplies ramp from 0 over 20 us and over 1 us.
vcorea  vdd_a 0 {vdd}
vpdstep pd_step_src 0 pulse(1.2 0 2u 50p 50p 1 2)
rpda    pd_step_src pd_a 1k
xbiasa  vdd_a vaux 0 pd_a a_cp a_cal a_ea pll_bias
xlacp   n_acp  n_acp  vdd_a    vdd_a    sg13_lv_pmos w=16u l=2u ng=16
vmacp   n_acp  a_cp   0
xlaea   n_aea  n_aea  vaux     vaux     sg13_hv_pmos w=8u  l=1u
vmaea   n_aea  a_ea   0

vramp   vdd_ramp 0 pwl(0 0 20u {vdd})
rpdb    vdd_ramp_pd pd_b 1k
vpdb    vdd_ramp_pd 0 0
xbiasb  vdd_ramp vaux 0 pd_b b_cp b_cal b_ea pll_bias
xlbcp   n_bcp  n_bcp  vdd_ramp vdd_ramp sg13_lv_pmos w=16u l=2u ng=16
vmbcp   n_bcp  b_cp   0

vrampc  vdd_fast 0 pwl(0 0 1u {vdd})
xbiasc  vdd_fast vaux 0 pd_b c_cp c_cal c_ea pll_bias
xlccp   n_ccp  n_ccp  vdd_fast vdd_fast sg13_lv_pmos w=16u l=2u ng=16
vmccp   n_ccp  c_cp   0

* ---------------------------------------------------------------------------
* analyses
* ---------------------------------------------------------------------------
.control
op
let ib_cp_ua  = i(vmcp)*1e6
let ib_cal_ua = i(vmcal)*1e6
let ib_ea_ua  = i(vmea)*1e6
let total_uw  = -i(vsup)*v(vdd)*1e6 + i(vmea)*v(vaux)*1e6
let core_uw   = total_uw - (i(vmcp)+i(vmcal))*v(vdd)*1e6 - i(vmea)*v(vaux)*1e6
print ib_cp_ua ib_cal_ua ib_ea_ua core_uw total_uw

* supply spread
dc vsup  1.14 1.26 0.01
let icp  = i(vmcp)
let iea  = i(vmea)
let spread_cp_pct = (maximum(icp) - minimum(icp)) / mean(icp) * 100
let spread_ea_pct = (maximum(iea) - minimum(iea)) / mean(iea) * 100
print spread_cp_pct spread_ea_pct

* power-down
alter vpdsrc dc = 1.2
op
let pd_cp_na  = i(vmcp)*1e9
let pd_cal_na = i(vmcal)*1e9
let pd_ea_na  = i(vmea)*1e9
let pd_core_na = -i(vsup)*1e9 - pd_cp_na - pd_cal_na
print pd_cp_na pd_cal_na pd_ea_na pd_core_na
alter vpdsrc dc = 0

* start-up
tran 5n 30u
meas tran a_final find i(vmacp) at=18u
meas tran a_ea_final find i(vmaea) at=18u
let a_level = 0.95*a_final
meas tran t_pd_fall when v(pd_a)=0.6 fall=1
meas tran t_a95 when i(vmacp)=$&a_level rise=1
let startup_pd_us = (t_a95 - t_pd_fall)*1e6

* supply at which the ramped copy reaches 95 % of its final current
meas tran b_final find i(vmbcp) at=29u
let b_level = 0.95*b_final
meas tran t_b95 when i(vmbcp)=$&b_level rise=1
meas tran vdd_at_b95 find v(vdd_ramp) at=$&t_b95
meas tran c_final find i(vmccp) at=29u
let c_level = 0.95*c_final
meas tran t_c95 when i(vmccp)=$&c_level rise=1
let startup_fast_ramp_us = t_c95*1e6
print startup_pd_us vdd_at_b95 startup_fast_ramp_us
.endc
.end
