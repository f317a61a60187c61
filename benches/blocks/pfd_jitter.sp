* pfd_jitter    edge jitter of the PFD stages and the pump from .noise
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
* stage replicas for .noise
* ---------------------------------------------------------------------------
* The internal nodes of pll_pfd cannot be held by a source, so each stage on
* the signal path is repeated here with the sizes of the cell, its input on
* a DC source and its next stage as load. These sizes must follow the cell.
.subckt inv vdd vss a y wn=0.5u wp=1u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends inv

* flip-flop output node, clock rising with the arm node precharged
* The keeper gates are held at vss, as qu is still low at the crossing,
* because a closed keeper loop latches the DC sweep.
.subckt setnode vdd vss clk b q
XMs1 b   clk s1  vss sg13_lv_nmos w=1u    l=0.13u
XMs2 s1  vdd vss vss sg13_lv_nmos w=0.5u  l=0.13u
XMr  b   vdd vdd vdd sg13_lv_pmos w=1u    l=0.13u
XMk1 b   vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XMk2 b   vss vss vss sg13_lv_nmos w=0.15u l=0.5u
XMq1 q   b   vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMq2 q   b   vdd vdd sg13_lv_pmos w=1.5u  l=0.13u
.ends setnode

* loads of qu: keeper, delay stage and ua
.subckt qload vdd vss a
XMk1 x1  a   vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XMk2 x1  a   vss vss sg13_lv_nmos w=0.15u l=0.5u
XMe1 x2  a   vss vss sg13_lv_nmos w=0.15u l=0.4u
XMe2 x2  a   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
Xua  vdd vss a x3 inv wn=0.3u wp=0.6u
.ends qload

* transmission gate into the output inverter
.subckt tgate vdd vss a y
XMn y vdd a vss sg13_lv_nmos w=0.5u l=0.13u
XMp y vss a vdd sg13_lv_pmos w=1u   l=0.13u
.ends tgate

Vdd   vdd  0   {vdd}
Vss   vss  0   0
Vmid  mid  0   {vdd/2}
Vsp   spn  0   0.65                   $ pump source node while up is on
Vsn   snn  0   0.55                   $ pump sink node while dn is on
Vvc   vcn  0   0.6

* s1: ref1, input inverter
Vi1   i1   0   dc 0.6 ac 1
X1    vdd vss i1 o1 inv wn=0.5u wp=1u
X1l   vdd vss o1 l1 inv wn=0.5u wp=1u

* s2: clkr, clock inverter with the flip-flop clock gates
Vi2   i2   0   dc 0.6 ac 1
X2    vdd vss i2 o2 inv wn=0.5u wp=1u
XM2a  vdd o2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM2b  vss o2 vss vss sg13_lv_nmos w=1u   l=0.13u

* s3: bu, set stack against keeper and qu inverter
Vi3   i3   0   dc 0.6 ac 1
X3    vdd vss i3 o3 q3 setnode

* s4: qu, with keeper, delay stage and ua
Vi4   i4   0   dc 0.6 ac 1
X4    vdd vss i4 o4 inv wn=0.3u wp=1.5u
X4l   vdd vss o4 qload

* s5: ua, into the gate and ub
Vi5   i5   0   dc 0.6 ac 1
X5    vdd vss i5 o5 inv wn=0.3u wp=0.6u
X5t   vdd vss o5 t5 tgate
X5u   vdd vss t5 l5a inv wn=1u wp=2u
X5b   vdd vss o5 l5b inv wn=0.5u wp=1u

* s10: da, weaker pull-up than ua, same loads
Vi10  i10  0   dc 0.6 ac 1
X10   vdd vss i10 o10 inv wn=0.3u wp=0.3u
X10t  vdd vss o10 t10 tgate
X10u  vdd vss t10 l10a inv wn=1u wp=2u
X10b  vdd vss o10 l10b inv wn=0.5u wp=1u

* s6: ub, into the upb inverter
Vi6   i6   0   dc 0.6 ac 1
X6    vdd vss i6 o6 inv wn=0.5u wp=1u
X6l   vdd vss o6 l6 inv wn=1u wp=2u

* s7: upb, into the source switch gate and wire
Vi7   i7   0   dc 0.6 ac 1
X7    vdd vss i7 o7 inv wn=1u wp=2u
XM7   vcn o7 spn vdd sg13_lv_pmos w=8u l=0.13u ng=2
cw_7  o7  vss 4f                      $ 20 um, PFD to pump

* s8: dt, transmission gate into the dn inverter
Vi8   i8   0   dc 0.6 ac 1
X8    vdd vss i8 o8 tgate
X8l   vdd vss o8 l8 inv wn=1u wp=2u

* s9: dn, into the sink switch gate and wire
Vi9   i9   0   dc 0.6 ac 1
X9    vdd vss i9 o9 inv wn=1u wp=2u
XM9   vcn o9 snn vss sg13_lv_nmos w=4u l=0.13u ng=2
cw_9  o9  vss 4f                      $ 20 um, PFD to pump

* ---------------------------------------------------------------------------
* PFD and pump in transient, zero phase error
* ---------------------------------------------------------------------------
Vaux  vaux 0   {vaux}
Xbias vdd vaux vss vss ib ib_cal ib_ea pll_bias
Xl_cal1 ib_cal ib_cal vdd  vdd  sg13_lv_pmos w=8u l=4u
Xl_cal2 ib_cal ib_cal vdd  vdd  sg13_lv_pmos w=8u l=4u
Xl_ea   ib_ea  ib_ea  vaux vaux sg13_hv_pmos w=8u l=1u
Vhold hold vss 0
Vt0   t0   vss 0                      $ code 4, centre of the trim
Vt1   t1   vss 0
Vt2   t2   vss {vdd}
Vref  ref_s 0 pulse(0 {vdd} 4.98n 40p 40p 9.96n 20n)
Vdiv  div_s 0 pulse(0 {vdd} 4.98n 40p 40p 9.96n 20n)
Xdref vdd vss ref_s ref driver
Xddiv vdd vss div_s div driver
cw_div div vss 30f                    $ 150 um, counters to PFD
cw_ref ref vss 20f                    $ 100 um, pad to PFD
Xpfd  vdd vss ref div hold up upb dn dnb pll_pfd
cw_up  up  vss 4f                     $ 20 um, PFD to pump
cw_upb upb vss 4f
cw_dn  dn  vss 4f
cw_dnb dnb vss 4f
Xcp   vdd vss up upb dn dnb t0 t1 t2 ib vctrl pll_cp
Vctl  vctrl 0 0.6

* ---------------------------------------------------------------------------
* pump held on for .noise, output current sensed
* ---------------------------------------------------------------------------
Xbiasn vdd vaux vss vss ibn ibn_cal ibn_ea pll_bias
Xln_cal1 ibn_cal ibn_cal vdd  vdd  sg13_lv_pmos w=8u l=4u
Xln_cal2 ibn_cal ibn_cal vdd  vdd  sg13_lv_pmos w=8u l=4u
Xln_ea   ibn_ea  ibn_ea  vaux vaux sg13_hv_pmos w=8u l=1u
Vupn  upn  0   {vdd}
Vupbn upbn 0   0
Vdnn  dnn  0   {vdd}
Vdnbn dnbn 0   0
Xcpn  vdd vss upn upbn dnn dnbn t0 t1 t2 ibn vctrln pll_cp
Vn    vctrln 0 dc 0.6 ac 1
Hsense isense 0 Vn 1                  $ 1 V per A, noiseless

.option method=trap reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
op
let vh = v(vdd) / 2
let vl = v(vdd) * 0.4
let vu = v(vdd) * 0.6
let vs = v(vdd)
set half = "$&vh"
set lo = "$&vl"
set hi = "$&vu"
set vsup = "$&vs"

* switching bias and output noise of each replica stage, 1 MHz to 100 GHz
dc vi1 0.3 0.9 2m
meas dc vsw1 when v(o1)=$half
set vsw1 = "$&vsw1"
alter vi1 dc = $vsw1
noise v(o1) vi1 dec 10 1meg 100g
let vn = onoise_total
set vn1 = "$&vn"
destroy all

dc vi2 0.3 0.9 2m
meas dc vsw2 when v(o2)=$half
set vsw2 = "$&vsw2"
alter vi2 dc = $vsw2
noise v(o2) vi2 dec 10 1meg 100g
let vn = onoise_total
set vn2 = "$&vn"
destroy all

dc vi3 0.3 0.9 2m
meas dc vsw3 when v(o3)=$half
set vsw3 = "$&vsw3"
alter vi3 dc = $vsw3
noise v(o3) vi3 dec 10 1meg 100g
let vn = onoise_total
set vn3 = "$&vn"
destroy all

dc vi4 0.3 0.9 2m
meas dc vsw4 when v(o4)=$half
set vsw4 = "$&vsw4"
alter vi4 dc = $vsw4
noise v(o4) vi4 dec 10 1meg 100g
let vn = onoise_total
set vn4 = "$&vn"
destroy all

dc vi5 0.3 0.9 2m
meas dc vsw5 when v(o5)=$half
set vsw5 = "$&vsw5"
alter vi5 dc = $vsw5
noise v(o5) vi5 dec 10 1meg 100g
let vn = onoise_total
set vn5 = "$&vn"
destroy all

dc vi10 0.3 0.9 2m
meas dc vsw10 when v(o10)=$half
set vsw10 = "$&vsw10"
alter vi10 dc = $vsw10
noise v(o10) vi10 dec 10 1meg 100g
let vn = onoise_total
set vn10 = "$&vn"
destroy all

dc vi6 0.3 0.9 2m
meas dc vsw6 when v(o6)=$half
set vsw6 = "$&vsw6"
alter vi6 dc = $vsw6
noise v(o6) vi6 dec 10 1meg 100g
let vn = onoise_total
set vn6 = "$&vn"
destroy all

dc vi7 0.3 0.9 2m
meas dc vsw7 when v(o7)=$half
set vsw7 = "$&vsw7"
alter vi7 dc = $vsw7
noise v(o7) vi7 dec 10 1meg 100g
let vn = onoise_total
set vn7 = "$&vn"
destroy all

dc vi8 0.3 0.9 2m
meas dc vsw8 when v(o8)=$half
set vsw8 = "$&vsw8"
alter vi8 dc = $vsw8
noise v(o8) vi8 dec 10 1meg 100g
let vn = onoise_total
set vn8 = "$&vn"
destroy all

dc vi9 0.3 0.9 2m
meas dc vsw9 when v(o9)=$half
set vsw9 = "$&vsw9"
alter vi9 dc = $vsw9
noise v(o9) vi9 dec 10 1meg 100g
let vn = onoise_total
set vn9 = "$&vn"
destroy all

* pump noise with both halves on, and the current of each half alone
* density at 1 MHz from the total over a 100 kHz band
noise v(isense) vn lin 3 0.95meg 1.05meg
let sn = onoise_total^2 / 1e5
set s_on = "$&sn"
destroy all
alter vdnn dc = 0
alter vdnbn dc = $vsup
op
let iu = i(vn)
set i_up = "$&iu"
alter vdnn dc = $vsup
alter vdnbn dc = 0
alter vupn dc = 0
alter vupbn dc = $vsup
op
let id = -i(vn)
set i_dn = "$&id"

* slopes through the crossings, 40% to 60% of vdd, second comparison
tran 1p 30n 0 5p
meas tran r1a when v(xpfd.ref1)=$hi fall=1 from=24n
meas tran r1b when v(xpfd.ref1)=$lo fall=1 from=24n
let r1 = 0.2 * $vsup / (r1b - r1a)
meas tran r2a when v(xpfd.clkr)=$lo rise=1 from=24n
meas tran r2b when v(xpfd.clkr)=$hi rise=1 from=24n
let r2 = 0.2 * $vsup / (r2b - r2a)
meas tran r3a when v(xpfd.bu)=$hi fall=1 from=24n
meas tran r3b when v(xpfd.bu)=$lo fall=1 from=24n
let r3 = 0.2 * $vsup / (r3b - r3a)
meas tran r4a when v(xpfd.qu)=$lo rise=1 from=24n
meas tran r4b when v(xpfd.qu)=$hi rise=1 from=24n
let r4 = 0.2 * $vsup / (r4b - r4a)
meas tran r5a when v(xpfd.ua)=$hi fall=1 from=24n
meas tran r5b when v(xpfd.ua)=$lo fall=1 from=24n
let r5 = 0.2 * $vsup / (r5b - r5a)
meas tran r6a when v(xpfd.ub)=$lo rise=1 from=24n
meas tran r6b when v(xpfd.ub)=$hi rise=1 from=24n
let r6 = 0.2 * $vsup / (r6b - r6a)
meas tran r7a when v(upb)=$hi fall=1 from=24n
meas tran r7b when v(upb)=$lo fall=1 from=24n
let r7 = 0.2 * $vsup / (r7b - r7a)
meas tran d1a when v(xpfd.div1)=$hi fall=1 from=24n
meas tran d1b when v(xpfd.div1)=$lo fall=1 from=24n
let d1 = 0.2 * $vsup / (d1b - d1a)
meas tran d2a when v(xpfd.clkd)=$lo rise=1 from=24n
meas tran d2b when v(xpfd.clkd)=$hi rise=1 from=24n
let d2 = 0.2 * $vsup / (d2b - d2a)
meas tran d3a when v(xpfd.bd)=$hi fall=1 from=24n
meas tran d3b when v(xpfd.bd)=$lo fall=1 from=24n
let d3 = 0.2 * $vsup / (d3b - d3a)
meas tran d4a when v(xpfd.qd)=$lo rise=1 from=24n
meas tran d4b when v(xpfd.qd)=$hi rise=1 from=24n
let d4 = 0.2 * $vsup / (d4b - d4a)
meas tran d5a when v(xpfd.da)=$hi fall=1 from=24n
meas tran d5b when v(xpfd.da)=$lo fall=1 from=24n
let d5 = 0.2 * $vsup / (d5b - d5a)
meas tran d6a when v(xpfd.dt)=$hi fall=1 from=24n
meas tran d6b when v(xpfd.dt)=$lo fall=1 from=24n
let d6 = 0.2 * $vsup / (d6b - d6a)
meas tran d7a when v(dn)=$lo rise=1 from=24n
meas tran d7b when v(dn)=$hi rise=1 from=24n
let d7 = 0.2 * $vsup / (d7b - d7a)
meas tran tu_on  when v(up)=$half rise=1 from=24n
meas tran tu_off when v(up)=$half fall=1 from=24n
meas tran td_on  when v(dn)=$half rise=1 from=24n
meas tran td_off when v(dn)=$half fall=1 from=24n

* edge jitter of each stage, noise over slope, in fs
let ref_s1 = $vn1 / abs(r1) * 1e15
let ref_s2 = $vn2 / abs(r2) * 1e15
let ref_s3 = $vn3 / abs(r3) * 1e15
let ref_s4 = $vn4 / abs(r4) * 1e15
let ref_s5 = $vn5 / abs(r5) * 1e15
let ref_s6 = $vn6 / abs(r6) * 1e15
let ref_s7 = $vn7 / abs(r7) * 1e15
let div_s1 = $vn1 / abs(d1) * 1e15
let div_s2 = $vn2 / abs(d2) * 1e15
let div_s3 = $vn3 / abs(d3) * 1e15
let div_s4 = $vn4 / abs(d4) * 1e15
let div_s5 = $vn10 / abs(d5) * 1e15
let div_s6 = $vn8 / abs(d6) * 1e15
let div_s7 = $vn9 / abs(d7) * 1e15
let ref_sq = ref_s1^2 + ref_s2^2 + ref_s3^2 + ref_s4^2 + ref_s5^2 + ref_s6^2 + ref_s7^2
let div_sq = div_s1^2 + div_s2^2 + div_s3^2 + div_s4^2 + div_s5^2 + div_s6^2 + div_s7^2
let sigma_pfd = sqrt(ref_sq + div_sq)

* pump share, sigma^2 = S_on tau / Icp^2
* The average noise of a pump that is on for tau in every period T is
* S_on tau / T, and the PFD gain refers it to sigma^2 = S_avg T / Icp^2.
let tau = ((tu_off - tu_on) + (td_off - td_on)) / 2
let icp = ($i_up + $i_dn) / 2
let sigma_cp = sqrt($s_on * tau) / icp * 1e15

let sw1 = $vsw1
let sw3 = $vsw3
let vn1_uv = $vn1 * 1e6
let vn3_uv = $vn3 * 1e6
let vn9_uv = $vn9 * 1e6
let son_rt = sqrt($s_on) * 1e12
let tau_ps = tau * 1e12
let icp_ua = icp * 1e6
let r3_vns = abs(r3) * 1e-9
echo "inv_switch_v = $&sw1"
echo "ff_switch_v = $&sw3"
echo "noise_ref1_uv = $&vn1_uv"
echo "noise_bu_uv = $&vn3_uv"
echo "noise_dn_uv = $&vn9_uv"
echo "slope_bu_v_ns = $&r3_vns"
echo "sigma_ref1_fs = $&ref_s1"
echo "sigma_clkr_fs = $&ref_s2"
echo "sigma_bu_fs = $&ref_s3"
echo "sigma_qu_fs = $&ref_s4"
echo "sigma_ua_fs = $&ref_s5"
echo "sigma_ub_fs = $&ref_s6"
echo "sigma_upb_fs = $&ref_s7"
echo "sigma_div1_fs = $&div_s1"
echo "sigma_clkd_fs = $&div_s2"
echo "sigma_bd_fs = $&div_s3"
echo "sigma_qd_fs = $&div_s4"
echo "sigma_da_fs = $&div_s5"
echo "sigma_dt_fs = $&div_s6"
echo "sigma_dn_fs = $&div_s7"
echo "cp_noise_pa_rthz = $&son_rt"
echo "cp_on_ps = $&tau_ps"
echo "cp_icp_ua = $&icp_ua"
echo "sigma_pfd_fs = $&sigma_pfd"
echo "sigma_cp_fs = $&sigma_cp"
.endc
.end
