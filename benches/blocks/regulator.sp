regulator: vring step response and loop gain with the ring as load
.include header.spice
.include $ROOT/cells/pll_bias.sp
.include $ROOT/cells/pll_ea.sp
.include $ROOT/cells/pll_vco.sp
.include $ROOT/cells/pll_outbuf.sp

* ---------------------------------------------------------------------------
* supplies and stimulus
* ---------------------------------------------------------------------------
.param vsup  = {vdd}
.param vstep = 0.06
.param tstep_at = 30n

vvdd     vdd      0  {vsup}
vvaux_ea vaux_ea  0  {vaux}
vvaux    vaux_vco 0  {vaux}

* 60 mV step at vmid, the size of a trim tap move
vtap  vtap 0 dc {0.5*vsup} ac 0 pwl(0 {0.5*vsup} {tstep_at} {0.5*vsup} {tstep_at+0.5n} {0.5*vsup+vstep})
rtap  vtap vset 5k                       $ tap ladder source resistance
* bias, input diodes of pll_cp and pll_cal on the outputs this bench does not hold
xbias vdd vaux_ea 0 pd ib_cp ib_cal ib pll_bias
vpd   pd_s 0 0
rpd   pd_s pd 1k
xl_cp   ib_cp  ib_cp  vdd vdd sg13_lv_pmos w=16u l=2u ng=16
xl_cal1 ib_cal ib_cal vdd vdd sg13_lv_pmos w=8u l=4u
xl_cal2 ib_cal ib_cal vdd vdd sg13_lv_pmos w=8u l=4u

vb0   b0_drv 0 0
vb1   b1_drv 0 0
vb2   b2_drv 0 0
rb0   b0_drv b0 1k
rb1   b1_drv b1 1k
rb2   b2_drv b2 1k

* ---------------------------------------------------------------------------
* blocks and loads
* ---------------------------------------------------------------------------
* vinj opens the loop at the sense line for the loop gain; the amplifier
* side is high impedance and the ring side is the pass device source.
xea   vaux_ea 0 ib vset vsense gate pll_ea
vinj  vsense vring dc 0 ac 0
xvco  vaux_vco vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco
xbuf  vdd 0 ph0 clk_loc clk_out pll_outbuf

cw_vset     vset    0 10f                $ 50 um, pll_cal to pll_ea
cw_gate     gate    0 10f                $ 50 um, pll_ea to pass device
cw_vring    vring   0 20f                $ 100 um, regulator sense line
cw_ph0      ph0     0 10f                $ 50 um, ring tap to buffer
cw_clk_loc  clk_loc 0 40f                $ 200 um, buffer to both dividers
cl_div      clk_loc 0 30f                $ pll_presc and pll_div8 clock inputs
cl_spine    clk_out 0 0.5p               $ clock spine input

* Small-signal ring model: for the AC runs the taps are held at the ring's
* balance point and rload draws the rest of the oscillating current, both
* set from the transient run. They are negligible during the transient.
chold0  ph0   0 1e-21
chold1  ph1   0 1e-21
chold2  ph2   0 1e-21
rload   vring 0 1e12

* start the ring away from its balance point, where a silent ring rests
.ic v(ph1)=0
.options method=trap

* With pll_bias in the deck, the direct Newton start of the closed-loop AC
* point ran to a singular matrix at xea.rf1, a numerical path of the kit's
* unlimited OSDI models, so the operating points start from gmin stepping.
.options noopiter

* ---------------------------------------------------------------------------
* step response, loop gain and closed-loop bandwidth per band
* ---------------------------------------------------------------------------
.control
let vsup    = @vvdd[dc]
let keep    = vector(7)
let bw_min  = 1e12
let pm_min  = 1e3
let settle_max = 0

foreach band 0 1 2 3 4 5 6 7
  let code = $band
  let bit2 = floor(code/4)
  let bit1 = floor(code/2) - 2*bit2
  let bit0 = code - 2*floor(code/2)
  alter vb0 dc = bit0*vsup
  alter vb1 dc = bit1*vsup
  alter vb2 dc = bit2*vsup
  alter chold0 = 1e-21
  alter chold1 = 1e-21
  alter chold2 = 1e-21
  alter rload = 1e12

  * step response with the ring running
  tran 10p 70n
  meas tran vr_before avg v(vring) from=20n to=30n
  meas tran vr_after  avg v(vring) from=55n to=70n
  meas tran i_osc     avg i(vvaux) from=20n to=30n
  meas tran i_ea      avg i(vvaux_ea) from=20n to=30n
  meas tran vr_peak   max v(vring) from=30n to=70n

  * settled once inside 3 mV (5% of the step) for good
  let band_hi = vr_after + 0.003
  let band_lo = vr_after - 0.003
  meas tran t_lo when v(vring)=band_lo cross=LAST from=30n
  let keep[0] = (t_lo - 30e-9)*1e9
  if vr_peak > band_hi
    meas tran t_hi when v(vring)=band_hi cross=LAST from=30n
    if t_hi > t_lo
      let keep[0] = (t_hi - 30e-9)*1e9
    end
  end
  let keep[1] = 100*(vr_peak - vr_after)/(vr_after - vr_before)
  let keep[2] = vr_before
  let keep[3] = -i_osc
  let keep[6] = -i_ea*@vvaux_ea[dc]*1e3

  * balance point of the held ring
  alter chold0 = 1
  alter chold1 = 1
  alter chold2 = 1
  op
  let i_bal = -i(vvaux)
  let r_fill = v(vring)/(keep[3] - i_bal)
  alter rload = r_fill

  * loop gain
  alter @vinj[acmag] = 1
  alter @vtap[acmag] = 0
  ac dec 40 1e5 1e10
  let loop = -v(vring)/v(vsense)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf when loop_db=0
  meas ac ph_ugf find loop_ph at=ugf
  let keep[4] = ugf/1e6
  let keep[5] = 180 + ph_ugf

  * closed-loop response from vset
  alter @vinj[acmag] = 0
  alter @vtap[acmag] = 1
  ac dec 40 1e5 1e10
  let closed_db = db(v(vring)/v(vtap))
  let ref_db = closed_db[0] - 3
  meas ac bw3 when closed_db=ref_db
  alter @vtap[acmag] = 0

  let ugf_mhz   = keep[4]
  let pm        = keep[5]
  let bw_mhz    = bw3/1e6
  let settle_ns = keep[0]
  let overshoot = keep[1]
  let vr_before = keep[2]
  let ring_ma   = keep[3]*1e3
  let ea_mw     = keep[6]
  echo "ea_ugf_mhz_b{$band} = $&ugf_mhz"
  echo "ea_pm_deg_b{$band} = $&pm"
  echo "ea_bw_mhz_b{$band} = $&bw_mhz"
  echo "vring_settle_ns_b{$band} = $&settle_ns"
  echo "vring_overshoot_pct_b{$band} = $&overshoot"
  echo "vring_b{$band} = $&vr_before"
  echo "supply_ma_b{$band} = $&ring_ma"
  echo "ea_mw_b{$band} = $&ea_mw"
  if bw_mhz < bw_min
    let bw_min = bw_mhz
  end
  if pm < pm_min
    let pm_min = pm
  end
  if settle_ns > settle_max
    let settle_max = settle_ns
  end
end

echo "ea_bw_mhz = $&bw_min"
echo "ea_pm_deg = $&pm_min"
echo "vring_settle_ns = $&settle_max"

* ---------------------------------------------------------------------------
* clamp
* ---------------------------------------------------------------------------
* Held ring with about 1 mA of load and vset up to 1.25 V. The error is the
* loss of vring slope between vmid and vacc_hi against an unclamped amplifier.
alter rload = 1.6e3
dc vtap 0.3 1.3 0.005
let v_mid = 0.5*vsup
let v_acc = 0.625*vsup
meas dc vr_mid   find v(vring) at=v_mid
meas dc vr_acc   find v(vring) at=v_acc
meas dc vr_clamp find v(vring) at=1.25
let clamp_error_mv = 1e3*((vr_acc - vr_mid) - (v_acc - v_mid))
echo "vring_clamp_v = $&vr_clamp"
echo "clamp_error_mv = $&clamp_error_mv"

* ---------------------------------------------------------------------------
* gate headroom at vaux = 2.375 V, -40 C, vring = 1.20 V
* ---------------------------------------------------------------------------
* The held ring and 750 ohm draw 2.4 mA at 1.2 V, above the 2 mA ring budget.
set temp = -40
alter vvaux_ea dc = 2.375
alter vvaux dc = 2.375
alter rload = 750
dc vtap 0.6 0.9 0.005
meas dc v_gate find v(gate) when v(vring)=1.2
meas dc i_pass find i(vvaux) when v(vring)=1.2
meas dc v_tap  find v(vtap) when v(vring)=1.2
let gate_spare_v = 2.375 - v_gate
let pass_ma = -i_pass*1e3
echo "gate_spare_v = $&gate_spare_v"
echo "gate_pass_ma = $&pass_ma"
echo "gate_vset_v = $&v_tap"
.endc
.end
