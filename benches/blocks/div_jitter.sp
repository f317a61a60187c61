divider edge jitter, stage noise over crossing slope
.include header.spice
.include $ROOT/cells/pll_presc.sp
.include $ROOT/cells/pll_count.sp
.include $ROOT/cells/pll_div8.sp

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
* The dividers have their own source so that their power is measured alone.
vdut    vdut    0   {vdd}
vdrv    vdrv    0   {vdd}

* ---------------------------------------------------------------------------
* clk_loc driver and wire
* ---------------------------------------------------------------------------
vclk    ck0     0   pulse(0 {vdd} 0.2n 40p 40p 0.585n 1.25n)
XMd1p   ck1     ck0 vdrv vdrv sg13_lv_pmos w=2u   l=0.13u  $ first inverter of the stand-in buffer
XMd1n   ck1     ck0 0    0    sg13_lv_nmos w=1u   l=0.13u  $ first inverter of the stand-in buffer
XMd2p   clk_loc ck1 vdrv vdrv sg13_lv_pmos w=4u   l=0.13u  $ clk_loc drive, 2x the first stage
XMd2n   clk_loc ck1 0    0    sg13_lv_nmos w=2u   l=0.13u  $ clk_loc drive, 2x the first stage
cw_clk_loc clk_loc 0 40f                                    $ 200 um, buffer to both dividers

* ---------------------------------------------------------------------------
* program pins and reset through 1 kohm
* ---------------------------------------------------------------------------
vm0     pm0     0   dc 0
vm1     pm1     0   dc 0
vm2     pm2     0   dc {vdd}
va0     pa0     0   dc 0
va1     pa1     0   dc 0
vrst    prst    0   pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
rm0     pm0     m0  1k
rm1     pm1     m1  1k
rm2     pm2     m2  1k
ra0     pa0     a0  1k
ra1     pa1     a1  1k
rrst    prst    rst 1k

* ---------------------------------------------------------------------------
* dividers
* ---------------------------------------------------------------------------
xpresc  vdut 0 clk_loc rst mc pout rst_loc pll_presc
xcount  vdut 0 pout m0 m1 m2 a0 a1 rst_loc mc div pll_count
xdiv8   vdut 0 clk_loc mon8 pll_div8
cw_pout pout 0 10f                                         $ 50 um, prescaler to counters
cw_mc   mc   0 10f                                         $ 50 um, counters back to prescaler
cw_rst  rst_loc 0 10f                                      $ 50 um, retimed reset to counters
cw_div  div  0 30f                                         $ 150 um, counters to PFD

* ---------------------------------------------------------------------------
* loads, PFD input and monitor flip-flop clock
* ---------------------------------------------------------------------------
XMl1p   divl    div  vdrv vdrv sg13_lv_pmos w=1u   l=0.13u  $ about 5 fF, PFD input inverter
XMl1n   divl    div  0    0    sg13_lv_nmos w=0.5u l=0.13u  $ about 5 fF, PFD input inverter
XMl2p   monl    mon8 vdrv vdrv sg13_lv_pmos w=1u   l=0.13u  $ about 5 fF, monitor clock input
XMl2n   monl    mon8 0    0    sg13_lv_nmos w=0.5u l=0.13u  $ about 5 fF, monitor clock input

.control
set noaskquit
let vsup = @vdut[dc]
let th = vsup/2
let total = 0
let slopes = vector(5)
let k = 1
let vn = 0
let sigma_fs = 0

* ---------------------------------------------------------------------------
* crossing slopes at one div edge, 800 MHz, N = 16
* ---------------------------------------------------------------------------
let per = 1.25n
tran 6.25p 30n 0 6.25p uic
meas tran tdiv when v(div)=$&th rise=1 td=1.6n > /dev/null
let tfrom = tdiv - 0.6n
let slope = deriv(v(pout))
meas tran s1 find slope when v(pout)=$&th rise=1 td=$&tfrom > /dev/null
let slope = deriv(v(xcount.yd))
meas tran s2 find slope when v(xcount.yd)=$&th fall=1 td=$&tfrom > /dev/null
let slope = deriv(v(xcount.od))
meas tran s3 find slope when v(xcount.od)=$&th rise=1 td=$&tfrom > /dev/null
let slope = deriv(v(xcount.odb))
meas tran s4 find slope when v(xcount.odb)=$&th fall=1 td=$&tfrom > /dev/null
let slope = deriv(v(div))
meas tran s5 find slope when v(div)=$&th rise=1 td=$&tfrom > /dev/null
let slopes[0] = abs(s1)
let slopes[1] = abs(s2)
let slopes[2] = abs(s3)
let slopes[3] = abs(s4)
let slopes[4] = abs(s5)
let slope_v_ns = slopes*1e-9
print slope_v_ns

* ---------------------------------------------------------------------------
* per stage, switching point, noise and jitter
* ---------------------------------------------------------------------------
* The replicas are a circuit of their own, because the operating point of the
* TSPC cells does not converge inside .noise.
source $ROOT/benches/blocks/div_stages.sp
foreach stage pout_inv retime_eval retime_out buffer_first buffer_div
  dc vr$&k 0 $&vsup 5m
  meas dc vin when v(r{$&k}o)=$&th > /dev/null
  alter @vr{$&k}[dc] = vin
  noise v(r{$&k}o) vr$&k dec 10 1e6 1e11
  let vn = onoise_total
  let sigma_fs = vn/slopes[k-1]*1e15
  let total = total + sigma_fs^2
  echo sigma_{$stage}_fs = $&sigma_fs
  let k = k + 1
end

let sigma_div_fs = sqrt(total)
let l1hz_div_dbc = 20*log10(2*pi*sigma_div_fs*1e-15)
echo sigma_div_fs = $&sigma_div_fs
echo l1hz_div_dbc = $&l1hz_div_dbc
.endc
.end
