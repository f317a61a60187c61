prescaler bench, highest clock that divides by 4 and by 5
* ---------------------------------------------------------------------------
* presc.sp    pll_presc fmax by 4 and by 5 on a 50 MHz grid
* ---------------------------------------------------------------------------
.include header.spice
.include $ROOT/cells/pll_presc.sp

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
vdut    vdut    0   {vdd}
vdrv    vdrv    0   {vdd}

* ---------------------------------------------------------------------------
* clk_loc driver, wire and pll_div8's clock input
* ---------------------------------------------------------------------------
vclk    ck0     0   pulse(0 {vdd} 0.2n 40p 40p 0.21n 0.5n)
XMd1p   ck1     ck0 vdrv vdrv sg13_lv_pmos w=2u   l=0.13u  $ first inverter of the stand-in buffer
XMd1n   ck1     ck0 0    0    sg13_lv_nmos w=1u   l=0.13u  $ first inverter of the stand-in buffer
XMd2p   clk_loc ck1 vdrv vdrv sg13_lv_pmos w=4u   l=0.13u  $ clk_loc drive, 2x the first stage
XMd2n   clk_loc ck1 0    0    sg13_lv_nmos w=2u   l=0.13u  $ clk_loc drive, 2x the first stage
cw_clk_loc clk_loc 0 40f                                    $ 200 um, buffer to both dividers
XMl1p   k8      clk_loc vdrv vdrv sg13_lv_pmos w=1.1u l=0.13u $ pll_div8's four clocked gates
XMl1n   k8      clk_loc 0    0    sg13_lv_nmos w=0.9u l=0.13u $ pll_div8's four clocked gates

* ---------------------------------------------------------------------------
* mc and reset through 1 kohm
* ---------------------------------------------------------------------------
vmc     pmc     0   dc 0
vrst    prst    0   pwl(0 {vdd} 1n {vdd} 1.05n 0)
rmc     pmc     mc  1k
rrst    prst    rst 1k

* ---------------------------------------------------------------------------
* prescaler
* ---------------------------------------------------------------------------
xpresc  vdut 0 clk_loc rst mc pout rst_loc pll_presc
cw_pout pout    0 10f                                      $ 50 um, prescaler to counters
cw_mc   mc      0 10f                                      $ 50 um, counters back to prescaler
cw_rst  rst_loc 0 10f                                      $ 50 um, retimed reset to counters

* ---------------------------------------------------------------------------
* pll_count's inputs on pout and rst_loc
* ---------------------------------------------------------------------------
* Each pair holds the gate widths that one counter flip-flop puts on pout
* (sampling and precharge PMOS, evaluate and output feet).
XMc0p   k0      pout vdrv vdrv sg13_lv_pmos w=0.8u l=0.13u  $ c0 clock gates
XMc0n   k0      pout 0    0    sg13_lv_nmos w=0.8u l=0.13u  $ c0 clock gates
XMc1p   k1      pout vdrv vdrv sg13_lv_pmos w=0.8u l=0.13u  $ c1 clock gates
XMc1n   k1      pout 0    0    sg13_lv_nmos w=0.8u l=0.13u  $ c1 clock gates
XMc2p   k2      pout vdrv vdrv sg13_lv_pmos w=0.8u l=0.13u  $ c2 clock gates
XMc2n   k2      pout 0    0    sg13_lv_nmos w=0.8u l=0.13u  $ c2 clock gates
XMcdp   kd      pout vdrv vdrv sg13_lv_pmos w=1.1u l=0.13u  $ div flip-flop clock gates
XMcdn   kd      pout 0    0    sg13_lv_nmos w=1.2u l=0.13u  $ div flip-flop clock gates
XMrp    kr      rst_loc vdrv vdrv sg13_lv_pmos w=1.6u l=0.13u $ counters' reset gates
XMrn    kr      rst_loc 0    0    sg13_lv_nmos w=2.7u l=0.13u $ counters' reset gates

.control
set noaskquit
let vsup = @vdut[dc]
let th = vsup/2

* ---------------------------------------------------------------------------
* search settings
* ---------------------------------------------------------------------------
* Seven halvings from 1000 and 7400 MHz land on the 50 MHz grid. The first
* SKIP output periods after the release are left out, and COUNT periods
* must then each lie within 0.25 clocks of the modulus.
let grid = 50e6
let flow = 1000e6
let steps = 7
let skip = 3
let count = 20
let tstart = 1.05n
let errors = 0

foreach modulus 4 5
  let mcv = ($modulus - 4)*vsup
  alter @vmc[dc] = mcv
  let lo = flow
  let hi = flow + grid*2^steps
  let k = -1

  while k lt steps
    if k lt 0
      let fck = lo
    else
      let fck = grid*floor((lo + hi)/(2*grid) + 0.5)
    end
    let per = 1/fck
    let pw = per/2 - 40p
    alter @vclk[pulse] = [ 0 $&vsup 0.2n 40p 40p $&pw $&per ]
    let tstop = tstart + (skip + count + 2)*$modulus*per + 3*per
    let tstep = per/50
    tran $&tstep $&tstop 0 $&tstep uic

* pout edges after the release, counted before any measure
    let late = time gt tstart
    let nd = length(late)
    let d = v(pout) gt th
    let nedge = floor(mean((d[1,nd-1] gt d[0,nd-2])*late[0,nd-2])*(nd - 1) + 0.5)

    let miss = 0
    if nedge lt skip + count + 1
      let miss = 1
    else
      let j = skip + 1
      meas tran tprev when v(pout)=$&th rise=$&j td=$&tstart > /dev/null
      while j le skip + count
        let j = j + 1
        meas tran tnext when v(pout)=$&th rise=$&j td=$&tstart > /dev/null
        let ratio = (tnext - tprev)/per
        if abs(ratio - $modulus) gt 0.25
          let miss = 1
        end
        let tprev = tnext
      end
    end

* The lowest clock must divide, or the search has no ground to stand on.
    if k lt 0
      if miss gt 0
        let errors = errors + 1
        let k = steps
      end
    else
      if miss eq 0
        let lo = fck
      else
        let hi = fck
      end
    end
    let k = k + 1
  end

  let fmax = lo/1e6
  if errors gt 0
    let fmax = 0
  end
  echo fmax_div{$modulus}_mhz = $&fmax
  if $modulus eq 4
    let fmax4 = fmax
  else
    let fmax_mhz = fmax
    if fmax4 lt fmax
      let fmax_mhz = fmax4
    end
    echo fmax_mhz = $&fmax_mhz
  end
end

echo presc_errors = $&errors
.endc
.end
