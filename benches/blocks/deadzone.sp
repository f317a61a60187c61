* deadzone    PFD and pump charge per comparison against small phase errors
.include header.spice
.include $ROOT/cells/pll_bias.sp
.include $ROOT/cells/pll_pfd.sp
.include $ROOT/cells/pll_cp.sp

* ---------------------------------------------------------------------------
* source driver, two kit inverters
* ---------------------------------------------------------------------------
.subckt driver vdd vss in out
XMn1 mid in  vss vss sg13_lv_nmos w=0.5u l=0.13u
XMp1 mid in  vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMn2 out mid vss vss sg13_lv_nmos w=1u   l=0.13u
XMp2 out mid vdd vdd sg13_lv_pmos w=2u   l=0.13u
.ends driver

* ---------------------------------------------------------------------------
* supplies, bias and code
* ---------------------------------------------------------------------------
Vdd   vdd  0   {vdd}
Vss   vss  0   0
Vaux  vaux 0   {vaux}
Xbias vdd vaux vss vss ib ib_cal ib_ea pll_bias
Xl_cal1 ib_cal ib_cal vdd  vdd  sg13_lv_pmos w=8u l=4u
Xl_cal2 ib_cal ib_cal vdd  vdd  sg13_lv_pmos w=8u l=4u
Xl_ea   ib_ea  ib_ea  vaux vaux sg13_hv_pmos w=8u l=1u
Vhold0 hold vss 0
Vt0   t0   vss 0                      $ code 4, centre of the trim
Vt1   t1   vss 0
Vt2   t2   vss {vdd}

* ---------------------------------------------------------------------------
* reference and divider edges
* ---------------------------------------------------------------------------
* Cycles 0 and 1 settle at zero error. Cycles 2 to 12 step the divider edge
* by -100, -50, -20, -10, -5, 0, 5, 10, 20, 50 and 100 ps. Cycle 13 is 2 ns
* late, for the plateau current and the switching time.
Vref  ref_s 0 pulse(0 {vdd} 4.98n 40p 40p 9.96n 20n)
Vdiv  div_s 0 pwl(
+ 0.0000n 0  4.9800n 0  5.0200n {vdd}  14.9800n {vdd}
+ 15.0200n 0  24.9800n 0  25.0200n {vdd}  34.9800n {vdd}
+ 35.0200n 0  44.8800n 0  44.9200n {vdd}  54.9800n {vdd}
+ 55.0200n 0  64.9300n 0  64.9700n {vdd}  74.9800n {vdd}
+ 75.0200n 0  84.9600n 0  85.0000n {vdd}  94.9800n {vdd}
+ 95.0200n 0  104.9700n 0  105.0100n {vdd}  114.9800n {vdd}
+ 115.0200n 0  124.9750n 0  125.0150n {vdd}  134.9800n {vdd}
+ 135.0200n 0  144.9800n 0  145.0200n {vdd}  154.9800n {vdd}
+ 155.0200n 0  164.9850n 0  165.0250n {vdd}  174.9800n {vdd}
+ 175.0200n 0  184.9900n 0  185.0300n {vdd}  194.9800n {vdd}
+ 195.0200n 0  205.0000n 0  205.0400n {vdd}  214.9800n {vdd}
+ 215.0200n 0  225.0300n 0  225.0700n {vdd}  234.9800n {vdd}
+ 235.0200n 0  245.0800n 0  245.1200n {vdd}  254.9800n {vdd}
+ 255.0200n 0  266.9800n 0  267.0200n {vdd}  274.9800n {vdd}
+ 275.0200n 0
+ )
Xdref vdd vss ref_s ref driver
Xddiv vdd vss div_s div driver
cw_div div vss 30f                    $ 150 um, counters to PFD
cw_ref ref vss 20f                    $ 100 um, pad to PFD

* ---------------------------------------------------------------------------
* PFD, pump and held control node
* ---------------------------------------------------------------------------
Xpfd  vdd vss ref div hold up upb dn dnb pll_pfd
cw_up  up  vss 4f                     $ 20 um, PFD to pump
cw_upb upb vss 4f
cw_dn  dn  vss 4f
cw_dnb dnb vss 4f
Xcp   vdd vss up upb dn dnb t0 t1 t2 ib vctrl pll_cp
Vctl  vctrl 0 0.6

.option method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
tran 10p 275n 0 100p

* charge per comparison, 10 ns window around each reference edge
meas tran qm100 integ i(vctl) from=42n to=52n
meas tran qm50  integ i(vctl) from=62n to=72n
meas tran qm20  integ i(vctl) from=82n to=92n
meas tran qm10  integ i(vctl) from=102n to=112n
meas tran qm5   integ i(vctl) from=122n to=132n
meas tran q0    integ i(vctl) from=142n to=152n
meas tran qp5   integ i(vctl) from=162n to=172n
meas tran qp10  integ i(vctl) from=182n to=192n
meas tran qp20  integ i(vctl) from=202n to=212n
meas tran qp50  integ i(vctl) from=222n to=232n
meas tran qp100 integ i(vctl) from=242n to=252n

* gain at each |dt|, offset removed by the pair difference
let g100 = (qp100 - qm100) / 200e-12
let g50  = (qp50  - qm50)  / 100e-12
let g20  = (qp20  - qm20)  / 40e-12
let g10  = (qp10  - qm10)  / 20e-12
let g5   = (qp5   - qm5)   / 10e-12
let ratio = g5 / g100
if g10 / g100 < ratio
  let ratio = g10 / g100
end
if g20 / g100 < ratio
  let ratio = g20 / g100
end

* plateau current and switching time on the 2 ns cycle
meas tran icp avg i(vctl) from=266.0n to=266.5n
let i90 = 0.9 * icp
meas tran t_up10 when v(up)=0.12 rise=1 from=264n
meas tran t_i90 when i(vctl)=$&i90 rise=1 from=264n
let t_switch = t_i90 - t_up10

* reset pulse at zero error
meas tran t_rise when v(up)=0.6 rise=1 from=123n
meas tran t_fall when v(up)=0.6 fall=1 from=123n
let t_reset = t_fall - t_rise

let gain_small = g5 * 1e6
let gain_large = g100 * 1e6
let icp_ua = icp * 1e6
let offset_fc = q0 * 1e15
let reset_ps = t_reset * 1e12
let switch_ps = t_switch * 1e12
let gain5 = g5 * 1e6
let gain10 = g10 * 1e6
let gain20 = g20 * 1e6
let gain50 = g50 * 1e6
echo "deadzone_icp_ua = $&icp_ua"
echo "deadzone_gain5_ua = $&gain5"
echo "deadzone_gain10_ua = $&gain10"
echo "deadzone_gain20_ua = $&gain20"
echo "deadzone_gain50_ua = $&gain50"
echo "deadzone_gain100_ua = $&gain_large"
echo "deadzone_gain_ratio = $&ratio"
echo "deadzone_offset_fc = $&offset_fc"
echo "reset_pulse_ps = $&reset_ps"
echo "pump_switch_ps = $&switch_ps"
.endc
.end
