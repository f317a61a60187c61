divider bench, prescaler, counters and divide-by-8 on a clk_loc driver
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

* Runs go in three phases: every N at 800 MHz, a bisection for the highest
* clock that still counts at N = 15 (three swallow cycles, mc toggling), and
* every N again at that clock. Each run is one reset, the first div edge and
* one full div period. divider_errors counts misses at 800 MHz only.
let phase = 1
let nn = 12
let fck = 0.8e9
let fpass = 0.5e9
let ffail = 6e9
let fstep = 0.1e9

while phase lt 4

* ---------------------------------------------------------------------------
* one run at fck and N = nn
* ---------------------------------------------------------------------------
  let per = 1/fck
  let pw = per/2 - 40p
  alter @vclk[pulse] = [ 0 $&vsup 0.2n 40p 40p $&pw $&per ]

  let mm = floor(nn/4)
  let aa = nn - 4*mm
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

  let tstop = trst + (2*nn + 6)*per
  let tstep = per/50
  tran $&tstep $&tstop 0 $&tstep uic

* Edges after reset are counted first, so that no measure runs past the data.
  let late = time gt trst
  let nd = length(late)
  let d = v(div) gt th
  let ndiv = floor(mean((d[1,nd-1] gt d[0,nd-2])*late[0,nd-2])*(nd - 1) + 0.5)
  let d = v(mon8) gt th
  let nmon = floor(mean((d[1,nd-1] gt d[0,nd-2])*late[0,nd-2])*(nd - 1) + 0.5)

  let miss = 0
  let ratio = 0
  if ndiv ge 2
    meas tran tdiv1 when v(div)=$&th rise=1 td=$&trst > /dev/null
    meas tran tdiv2 when v(div)=$&th rise=2 td=$&trst > /dev/null
    let ratio = (tdiv2 - tdiv1)/per
  end
  if abs(ratio - nn) gt 0.25
    let miss = miss + 1
  end

  let mratio = 0
  if nmon ge 2
    meas tran tmon1 when v(mon8)=$&th rise=1 td=$&trst > /dev/null
    let k = 2
    while k le nmon
      meas tran tmon2 when v(mon8)=$&th rise=$&k td=$&trst > /dev/null
      let mratio = (tmon2 - tmon1)/per
      if abs(mratio - 8) gt 0.25
        let miss = miss + 1
      end
      let tmon1 = tmon2
      let k = k + 1
    end
  else
    let miss = miss + 1
  end

* ---------------------------------------------------------------------------
* phase 1, every N at 800 MHz
* ---------------------------------------------------------------------------
  if phase eq 1
    let errors = errors + miss
    echo div_ratio_n$&nn = $&ratio

* The first div edge must follow the (N - 1)-th clk_loc edge counted from
* the first one after rst_loc falls, and come before the next. The held
* prescaler is one clock into its first cycle.
    let start = 0
    let held = v(rst_loc)
    meas tran rst_held find v(rst_loc) at=1.5n > /dev/null
    if ndiv ge 2 and rst_held gt th and held[nd-1] lt th
      meas tran trel when v(rst_loc)=$&th fall=1 > /dev/null
      meas tran tedge1 when v(clk_loc)=$&th rise=1 td=$&trel > /dev/null
      let start = (tdiv1 - tedge1)/per + 1
    end
    if start lt nn - 1 or start ge nn
      let errors = errors + 1
    end
    let delay_ps = (start - nn + 1)*per*1e12
    echo div_start_n$&nn = $&start
    echo clk_to_div_ps_n$&nn = $&delay_ps
    if nn eq 16
      meas tran idut avg i(vdut) from=$&tdiv1 to=$&tdiv2 > /dev/null
      let power_mw = -idut*vsup*1e3
      let v10 = 0.1*vsup
      let v90 = 0.9*vsup
      meas tran tclk10 when v(clk_loc)=$&v10 rise=4 > /dev/null
      meas tran tclk90 when v(clk_loc)=$&v90 rise=4 > /dev/null
      let clk_rise_ps = (tclk90 - tclk10)*1e12
      echo mon8_ratio = $&mratio
      echo power_mw = $&power_mw
      echo clk_rise_ps = $&clk_rise_ps
      let phase = 2
      let nn = 15
      let fck = 1.4e9
    else
      let nn = nn + 1
    end
    continue
  end

* ---------------------------------------------------------------------------
* phase 2, bisection at N = 15 on a 100 MHz grid
* ---------------------------------------------------------------------------
  if phase eq 2
    if miss eq 0
      let fpass = fck
    else
      let ffail = fck
    end
    if ffail - fpass gt 1.5*fstep
      let fck = fstep*floor((fpass + ffail)/(2*fstep) + 0.5)
    else
      let phase = 3
      let nn = 12
      let fck = fpass
    end
    continue
  end

* ---------------------------------------------------------------------------
* phase 3, every N at the highest passing clock
* ---------------------------------------------------------------------------
* A miss here steps the clock down by one grid step and restarts at N = 12,
* so fmax_ghz is the highest grid clock at which every N and mon8 count.
  if miss gt 0
    let fck = fck - fstep
    let nn = 12
    continue
  end
  echo div_ratio_n{$&nn}_fmax = $&ratio
  if nn eq 16
    let fmax_ghz = fck/1e9
    echo mon8_ratio_fmax = $&mratio
    echo fmax_ghz = $&fmax_ghz
    let phase = 4
  else
    let nn = nn + 1
  end
end

echo divider_errors = $&errors
.endc
.end
