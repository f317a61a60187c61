divider range bench, every N at 500 MHz and 1.4 GHz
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
vm2     pm2     0   dc 0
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
let trst = 1.6n
let errors = 0

foreach freq 0.5e9 1.4e9
  let fck = $freq
  let per = 1/fck
  let pw = per/2 - 40p
  alter @vclk[pulse] = [ 0 $&vsup 0.2n 40p 40p $&pw $&per ]
  let tag = fck/1e6

  foreach n 12 13 14 15 16

* program pins, N = 4M + A
    let mm = floor($n/4)
    let aa = $n - 4*mm
    let pin = floor(mm/4)*vsup
    alter @vm2[dc] = pin
    let pin = (floor(mm/2) - 2*floor(mm/4))*vsup
    alter @vm1[dc] = pin
    let pin = (mm - 2*floor(mm/2))*vsup
    alter @vm0[dc] = pin
    let pin = floor(aa/2)*vsup
    alter @va1[dc] = pin
    let pin = (aa - 2*floor(aa/2))*vsup
    alter @va0[dc] = pin

* reset, first div edge, one full period
    let tstop = trst + (2*$n + 6)*per
    let tstep = per/50
    tran $&tstep $&tstop 0 $&tstep uic

* edges after reset, counted before any measure
    let late = time gt trst
    let nd = length(late)
    let d = v(div) gt th
    let ndiv = floor(mean((d[1,nd-1] gt d[0,nd-2])*late[0,nd-2])*(nd - 1) + 0.5)
    let d = v(mon8) gt th
    let nmon = floor(mean((d[1,nd-1] gt d[0,nd-2])*late[0,nd-2])*(nd - 1) + 0.5)

    let ratio = 0
    if ndiv ge 2
      meas tran tdiv1 when v(div)=$&th rise=1 td=$&trst > /dev/null
      meas tran tdiv2 when v(div)=$&th rise=2 td=$&trst > /dev/null
      let ratio = (tdiv2 - tdiv1)/per
    end
    if abs(ratio - $n) gt 0.25
      let errors = errors + 1
    end
    echo div_ratio_n{$n}_f{$&tag} = $&ratio

    if nmon ge 2
      meas tran tmon1 when v(mon8)=$&th rise=1 td=$&trst > /dev/null
      let k = 2
      while k le nmon
        meas tran tmon2 when v(mon8)=$&th rise=$&k td=$&trst > /dev/null
        let mratio = (tmon2 - tmon1)/per
        if abs(mratio - 8) gt 0.25
          let errors = errors + 1
        end
        let tmon1 = tmon2
        let k = k + 1
      end
    else
      let errors = errors + 1
    end
  end
end

echo range_errors = $&errors
.endc
.end
