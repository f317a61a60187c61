cal block bench
* ---------------------------------------------------------------------------
* cal.sp    pll_cal taps, select settling, clamp, leakage
* ---------------------------------------------------------------------------
.include header.spice
.include $ROOT/cells/pll_bias.sp
.include $ROOT/cells/pll_cal.sp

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
cw_ib   ib_cal 0 40f                  $ 200 um from pll_bias

* ---------------------------------------------------------------------------
* controls
* ---------------------------------------------------------------------------
* One code every 400 ns, then vctrl steps with 000 selected:
*   000 001 011 010 100 101 110 111 000, vctrl 0.55, 0.75 at 4 us, 1.0 at 4.4 us
.param tr=50p
vs0 s0_src 0 pwl(0 0  0.4u 0 {0.4u+tr} 1.2  1.2u 1.2 {1.2u+tr} 0  2u 0 {2u+tr} 1.2  2.4u 1.2 {2.4u+tr} 0
+                2.8u 0 {2.8u+tr} 1.2  3.2u 1.2 {3.2u+tr} 0)
vs1 s1_src 0 pwl(0 0  0.8u 0 {0.8u+tr} 1.2  1.6u 1.2 {1.6u+tr} 0  2.4u 0 {2.4u+tr} 1.2  3.2u 1.2 {3.2u+tr} 0)
vs2 s2_src 0 pwl(0 0  1.6u 0 {1.6u+tr} 1.2  3.2u 1.2 {3.2u+tr} 0)
vpre pre_src 0 0
rs0     s0_src  s0  1k
rs1     s1_src  s1  1k
rs2     s2_src  s2  1k
rpre    pre_src pre 1k

* vctrl held through 100 ohm with C2 ahead of the ammeter
vctl    vctrl_src 0 pwl(0 0.55  3.9u 0.55 4u 0.75  4.3u 0.75 4.4u 1.0) ac 1
rctl    vctrl_src vctrl_f 100
xc2     vctrl_f 0 cap_cmim w=39u l=39u  $ shunt C2, 2.3 pF
vmctl   vctrl_f vctrl 0

* ---------------------------------------------------------------------------
* block under test and its load
* ---------------------------------------------------------------------------
xcal    vdd_cal 0 ib_cal pre s0 s1 s2 vctrl vset pll_cal
xcea    vset 0 cap_cmim w=2.6u l=2.6u $ error amplifier input gate, about 10 fF
cw_vset vset 0 10f                    $ 50 um to pll_ea

* The direct iteration from the zero start diverges in the select logic and
* ngspice then names a ladder node as singular, so the operating point starts
* from gmin stepping.
.option noopiter

* ---------------------------------------------------------------------------
* analyses
* ---------------------------------------------------------------------------
.control
op
let cal_uw = -i(vcal)*v(vdd_cal)*1e6
let vacc_lo  = v(xcal.vacc_lo)
let vmid     = v(xcal.vmid)
let vacc_hi  = v(xcal.vacc_hi)
let vtrim_lo = v(xcal.vtrim_lo)
let vtrim_hi = v(xcal.vtrim_hi)
let vclamp_ref = v(xcal.vclamp)
let trim_diff_mv = (vtrim_hi - vtrim_lo)*1e3
let ratio_lo  = vacc_lo/v(vdd_cal)
let ratio_mid = vmid/v(vdd_cal)
let ratio_hi  = vacc_hi/v(vdd_cal)
print cal_uw vacc_lo vmid vacc_hi vtrim_lo vtrim_hi trim_diff_mv vclamp_ref
print ratio_lo ratio_mid ratio_hi

* capacitance that pll_cal adds to vctrl in closed loop
ac lin 1 1meg 1meg
let vctrl_load_ff = imag(i(vmctl))/(2*pi*1e6)*1e15
print vctrl_load_ff

* select sequence
tran 0.5n 4.8u 0 1n
meas tran vset_000 find v(vset) at=0.39u
meas tran vset_001 find v(vset) at=0.79u
meas tran vset_011 find v(vset) at=1.19u
meas tran vset_010 find v(vset) at=1.59u
meas tran vset_100 find v(vset) at=1.99u
meas tran vset_101 find v(vset) at=2.39u
meas tran vset_110 find v(vset) at=2.79u
meas tran vset_111 find v(vset) at=3.19u
meas tran vset_at_075 find v(vset) at=4.29u
meas tran vset_at_100 find v(vset) at=4.79u
meas tran ishunt_at_100 find i(vmctl) at=4.79u
let ishunt_ua = ishunt_at_100*1e6

* closed-loop load on vctrl with pre low, once C2 has settled
meas tran leak_055 avg i(vmctl) from=3.6u to=3.9u
meas tran leak_075 avg i(vmctl) from=4.2u to=4.29u
let leak_055_pa = leak_055*1e12
let leak_075_pa = leak_075*1e12
print leak_055_pa leak_075_pa
let clamp_err_075_mv = (vset_at_075 - 0.75)*1e3
let trim_step_mv = (vset_101 - vset_100)*1e3
print clamp_err_075_mv ishunt_ua trim_step_mv

* settling within 1 mV, measured from each select edge
let err = abs(v(vset) - vset_001)
let late = (time gt 0.4u) and (time lt 0.79u) and (err gt 1m)
let settle_ctl_lo_ns = (maximum(late*time) - 0.4u)*1e9
let err = abs(v(vset) - vset_011)
let late = (time gt 0.8u) and (time lt 1.19u) and (err gt 1m)
let settle_lo_hi_ns = (maximum(late*time) - 0.8u)*1e9
let err = abs(v(vset) - vset_101)
let late = (time gt 2u) and (time lt 2.39u) and (err gt 1m)
let settle_trim_ns = (maximum(late*time) - 2u)*1e9
let err = abs(v(vset) - vset_000)
let late = (time gt 3.2u) and (time lt 3.59u) and (err gt 1m)
let settle_mid_ctl_ns = (maximum(late*time) - 3.2u)*1e9
print settle_ctl_lo_ns settle_lo_hi_ns settle_trim_ns settle_mid_ctl_ns
.endc
.end
