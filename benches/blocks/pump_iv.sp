* pump_iv    pump up and down current against vctrl, every trim code
.include header.spice
.include $ROOT/cells/pll_bias.sp
.include $ROOT/cells/pll_cp.sp

* ---------------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------------
* The compliance row is set at the low supply, so the pump runs at 1.14 V
* whatever the corner header gives.
.param vpump = 1.14
Vsup  vdd   0   {vpump}
Vss   vss   0   0

* ---------------------------------------------------------------------------
* static controls through 1 kohm
* ---------------------------------------------------------------------------
* Two copies of the pump share the held node, one sourcing and one sinking,
* so each sweep gives both currents.
Vhi   hi_s  0   {vpump}
Vt0   t0_s  0   0
Vt1   t1_s  0   0
Vt2   t2_s  0   0
Rhi   hi_s  hi  1k
Rlo   vss   lo  1k
Rt0   t0_s  t0  1k
Rt1   t1_s  t1  1k
Rt2   t2_s  t2  1k

* ---------------------------------------------------------------------------
* devices under test, outputs held
* ---------------------------------------------------------------------------
Vaux  vaux  0   {vaux}
Xbup  vdd vaux vss vss ib_up up_cal up_ea pll_bias    $ each copy has its own reference
Xlu_cal1 up_cal up_cal vdd  vdd  sg13_lv_pmos w=8u l=4u
Xlu_cal2 up_cal up_cal vdd  vdd  sg13_lv_pmos w=8u l=4u
Xlu_ea   up_ea  up_ea  vaux vaux sg13_hv_pmos w=8u l=1u
Xbdn  vdd vaux vss vss ib_dn dn_cal dn_ea pll_bias
Xld_cal1 dn_cal dn_cal vdd  vdd  sg13_lv_pmos w=8u l=4u
Xld_cal2 dn_cal dn_cal vdd  vdd  sg13_lv_pmos w=8u l=4u
Xld_ea   dn_ea  dn_ea  vaux vaux sg13_hv_pmos w=8u l=1u
Xup   vdd vss hi lo lo hi t0 t1 t2 ib_up vctrl_up pll_cp
Xdn   vdd vss lo hi hi lo t0 t1 t2 ib_dn vctrl_dn pll_cp
Vhold held  0        0.6
Vsup_up  held vctrl_up 0
Vsup_dn  held vctrl_dn 0

.control
set vp = 1.14
let code = 0
let var_max = 0
let mis_max = 0
let ratio_min = 10
let ratio_max = 0
let prev = 0
while code < 8
  let b2 = floor(code / 4)
  let b1 = floor(code / 2) - 2 * b2
  let b0 = code - 2 * floor(code / 2)
  let v0 = b0 * $vp
  let v1 = b1 * $vp
  let v2 = b2 * $vp
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2

  dc vhold 0.3 0.9 0.01
  let iup = -i(vsup_up) * 1e6
  let idn = i(vsup_dn) * 1e6
  let isup = -i(vsup) * 1e6 / 2

  * index 10 is 0.4 V, 30 is 0.6 V, 50 is 0.8 V
  let iup_win = iup[10,50]
  let idn_win = idn[10,50]
  let inom = (iup[30] + idn[30]) / 2
  let i04 = (iup[10] + idn[10]) / 2
  let i08 = (iup[50] + idn[50]) / 2
  let dev_up = vecmax(abs(iup_win - iup[30])) / iup[30] * 100
  let dev_dn = vecmax(abs(idn_win - idn[30])) / idn[30] * 100
  let var = dev_up
  if dev_dn > dev_up
    let var = dev_dn
  end
  let mis = vecmax(abs(iup_win - idn_win) / ((iup_win + idn_win) / 2)) * 100
  let supply = isup[30]

  set c = "$&code"
  wrdata pump_iv_c$c iup idn
  echo "icp_v04_c$c = $&i04"
  echo "icp_v06_c$c = $&inom"
  echo "icp_v08_c$c = $&i08"
  echo "icp_var_pct_c$c = $&var"
  echo "icp_mismatch_pct_c$c = $&mis"
  echo "supply_ua_c$c = $&supply"
  if code > 0
    let ratio = inom / prev
    echo "ratio_c$c = $&ratio"
    if ratio < ratio_min
      let ratio_min = ratio
    end
    if ratio > ratio_max
      let ratio_max = ratio
    end
  end
  if var > var_max
    let var_max = var
  end
  if mis > mis_max
    let mis_max = mis
  end
  let prev = inom
  let code = code + 1
end

echo "icp_var_max_pct = $&var_max"
echo "icp_mismatch_max_pct = $&mis_max"
echo "icp_ratio_min = $&ratio_min"
echo "icp_ratio_max = $&ratio_max"
.endc
.end
