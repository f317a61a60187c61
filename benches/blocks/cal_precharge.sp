cal precharge bench
* ---------------------------------------------------------------------------
* cal_precharge.sp    filter precharge to vmid from both ends
* ---------------------------------------------------------------------------
.include header.spice
.include $ROOT/cells/pll_bias.sp
.include $ROOT/cells/pll_cal.sp
.include $ROOT/cells/pll_lf.sp

* ---------------------------------------------------------------------------
* supplies and reference
* ---------------------------------------------------------------------------
vsup    vdd     0  {vdd}
vcal    vdd_cal 0  {vdd}
vhv     vaux    0  {vaux}
rpd     vss_pd  pd 1k
vpd     vss_pd  0  0
xbias   vdd vaux 0 pd ib_cp ib_cal ib_ea pll_bias
xlcp    n_cp  n_cp  vdd  vdd  sg13_lv_pmos w=16u l=2u ng=16  $ input diode of pll_cp
xlea    n_ea  n_ea  vaux vaux sg13_hv_pmos w=8u  l=1u        $ input diode of pll_ea
vmcp    n_cp  ib_cp  0
vmea    n_ea  ib_ea  0

* copy B has a reference of its own
xbiasb  vdd vaux 0 pd ib_cpb ib_calb ib_eab pll_bias
xlcpb   ib_cpb ib_cpb vdd  vdd  sg13_lv_pmos w=16u l=2u ng=16
xleab   ib_eab ib_eab vaux vaux sg13_hv_pmos w=8u  l=1u

* ---------------------------------------------------------------------------
* controls
* ---------------------------------------------------------------------------
* vmid selected throughout, pre rises at 1 us
vs1     s1_src  0  {vdd}
vlo     lo      0  0
vpre    pre_src 0  pwl(0 0 1u 0 1.00005u 1.2)
rs1     s1_src  s1  1k
rpre    pre_src pre 1k

* ---------------------------------------------------------------------------
* copy A, filter starting at 0 V
* ---------------------------------------------------------------------------
xcala   vdd_cal 0 ib_cal pre lo s1 lo vctrl_a vset_a pll_cal
xcea_a  vset_a 0 cap_cmim w=2.6u l=2.6u     $ error amplifier input gate
cw_a    vctrl_a 0 30f                       $ 150 um, pump to filter and pll_cal

* loop filter cell
xlfa    vctrl_a 0 pll_lf

* ---------------------------------------------------------------------------
* copy B, filter starting at 1.0 V
* ---------------------------------------------------------------------------
xcalb   vdd_cal 0 ib_calb pre lo s1 lo vctrl_b vset_b pll_cal
xcea_b  vset_b 0 cap_cmim w=2.6u l=2.6u
cw_b    vctrl_b 0 30f                       $ 150 um, pump to filter and pll_cal

xlfb    vctrl_b 0 pll_lf

* the pump is idle during calibration, so the filter starts where it was left
.ic v(vctrl_a)=0 v(xlfa.vz)=0 v(vctrl_b)=1.0 v(xlfb.vz)=1.0

* direct Newton from zero runs pll_cal's select logic to NaN (no voltage
* limiting in the kit's OSDI models), so the operating point starts from gmin
.option noopiter

* output resistance probe, zero during the transient
iprobe  0 vctrl_a dc 0

* ---------------------------------------------------------------------------
* analyses
* ---------------------------------------------------------------------------
.control
tran 2n 14u 0 10n
meas tran vmid_a find v(xcala.vmid) at=13.9u
meas tran vmid_b find v(xcalb.vmid) at=13.9u
let err_a = abs(v(vctrl_a) - vmid_a)
let err_b = abs(v(vctrl_b) - vmid_b)
let late_a = (time gt 1u) and (err_a gt 10m)
let late_b = (time gt 1u) and (err_b gt 10m)
let settle_from_0_us = (maximum(late_a*time) - 1u)*1e6
let settle_from_1v_us = (maximum(late_b*time) - 1u)*1e6
meas tran final_err_a find err_a at=13.9u
meas tran final_err_b find err_b at=13.9u
meas tran ical_pre avg i(vcal) from=12u to=13.9u
let final_err_a_mv = final_err_a*1e3
let final_err_b_mv = final_err_b*1e3
let cal_pre_uw = -ical_pre*mean(v(vdd_cal))*1e6/2
print settle_from_0_us settle_from_1v_us final_err_a_mv final_err_b_mv cal_pre_uw

* output resistance with pre high, from a 10 uA step into vctrl_a
alter @vpre[pwl] = [ 0 1.2 1 1.2 ]
op
let v0 = v(vctrl_a)
set v0_text = $&v0
alter iprobe dc = 10u
op
let rout_kohm = (v(vctrl_a) - $v0_text)/10u/1e3
print rout_kohm
.endc
.end
