ea_slew: vring against vset on code-7 pump pulses and select steps, real bias
* ---------------------------------------------------------------------------
* ea_slew.sp    regulator slew on pump pulses and select steps
* ---------------------------------------------------------------------------
.include header.spice
.include $ROOT/cells/pll_bias.sp
.include $ROOT/cells/pll_cp.sp
.include $ROOT/cells/pll_lf.sp
.include $ROOT/cells/pll_cal.sp
.include $ROOT/cells/pll_ea.sp
.include $ROOT/cells/pll_vco.sp
.include $ROOT/cells/pll_outbuf.sp

* ---------------------------------------------------------------------------
* events
* ---------------------------------------------------------------------------
* As in the trim, the select moves from vtrim_lo to vtrim_hi and back. The
* logic then hands off to vctrl, and the PFD gives one up and one down
* pulse, each event 80 ns after the last. Two more pulses of 57 uA, from a
* current source while pll_cp rests, repeat the design review's case. That
* is the code-7 current at 10 uA of bias, twice what pll_cp gives at ss, -40 C.
.param t_hi    = 150n
.param t_lo    = 230n
.param t_hand  = 310n
.param t_up    = 390n
.param t_dn    = 470n
.param t_sup   = 550n
.param t_sdn   = 630n
.param t_stop  = 710n
.param i_pulse = 57u
.param t_width = 10n
.param t_edge  = 50p

* ---------------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------------
.param vsup = {vdd}
vvdd    vdd     0  {vsup}
vvaux   vaux    0  {vaux}
rpd     vss_pd  pd 1k
vpd     vss_pd  0  0
xbias   vdd vaux 0 pd ib_cp ib_cal ib_ea pll_bias
cw_ib   ib_cal 0 40f                                    $ 200 um from pll_bias
cw_ibea ib_ea  0 40f                                    $ 200 um from pll_bias

* ---------------------------------------------------------------------------
* logic pins, 50 ps edges through 1 kohm (PFD outputs through 200 ohm)
* ---------------------------------------------------------------------------
* s2 s1 s0: 100 vtrim_lo, 101 vtrim_hi from t_hi, 100 vtrim_lo from t_lo,
* 000 vctrl from t_hand. The precharge holds the filter at vmid until t_hand.
vlo     lo_src  0  0
vhi     hi_src  0  {vsup}
vs2     s2_src  0  pwl(0 {vsup} {t_hand} {vsup} {t_hand+t_edge} 0)
vs0     s0_src  0  pwl(0 0 {t_hi} 0 {t_hi+t_edge} {vsup} {t_lo} {vsup} {t_lo+t_edge} 0)
vpre    pre_src 0  pwl(0 {vsup} {t_hand} {vsup} {t_hand+t_edge} 0)
rs0     s0_src  s0  1k
rs1     lo_src  s1  1k
rs2     s2_src  s2  1k
rpre    pre_src pre 1k
rt0     hi_src  t0  1k
rt1     hi_src  t1  1k
rt2     hi_src  t2  1k

* band 0, the slowest: every band draws about the same mean current
rb0     lo_src  b0  1k
rb1     lo_src  b1  1k
rb2     lo_src  b2  1k

vup     up_s    0  pwl(0 0 {t_up} 0 {t_up+t_edge} {vsup} {t_up+t_width} {vsup} {t_up+t_width+t_edge} 0)
vupb    upb_s   0  pwl(0 {vsup} {t_up} {vsup} {t_up+t_edge} 0 {t_up+t_width} 0 {t_up+t_width+t_edge} {vsup})
vdn     dn_s    0  pwl(0 0 {t_dn} 0 {t_dn+t_edge} {vsup} {t_dn+t_width} {vsup} {t_dn+t_width+t_edge} 0)
vdnb    dnb_s   0  pwl(0 {vsup} {t_dn} {vsup} {t_dn+t_edge} 0 {t_dn+t_width} 0 {t_dn+t_width+t_edge} {vsup})
rup     up_s    up  200
rupb    upb_s   upb 200
rdn     dn_s    dn  200
rdnb    dnb_s   dnb 200
ipulse  0 vctrl pwl(0 0 {t_sup} 0 {t_sup+t_edge} {i_pulse} {t_sup+t_width} {i_pulse} {t_sup+t_width+t_edge} 0
+                   {t_sdn} 0 {t_sdn+t_edge} {-i_pulse} {t_sdn+t_width} {-i_pulse} {t_sdn+t_width+t_edge} 0)

* ---------------------------------------------------------------------------
* blocks and loads
* ---------------------------------------------------------------------------
xcp   vdd 0 up upb dn dnb t0 t1 t2 ib_cp vctrl pll_cp
xlf   vctrl 0 pll_lf
xcal  vdd 0 ib_cal pre s0 s1 s2 vctrl vset pll_cal
xea   vaux 0 ib_ea vset vring gate pll_ea
xvco  vaux vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco
xbuf  vdd 0 ph0 clk_loc clk_out pll_outbuf

cw_vctrl    vctrl   0 30f                $ 150 um, pump to filter and pll_cal
cw_vset     vset    0 10f                $ 50 um, pll_cal to pll_ea
cw_gate     gate    0 10f                $ 50 um, pll_ea to pass device
cw_vring    vring   0 20f                $ 100 um, regulator sense line
cw_ph0      ph0     0 10f                $ 50 um, ring tap to buffer
cw_clk_loc  clk_loc 0 40f                $ 200 um, buffer to both dividers
cl_div      clk_loc 0 30f                $ pll_presc and pll_div8 clock inputs
cl_spine    clk_out 0 0.5p               $ clock spine input

* start the ring away from its balance point, where a silent ring rests
.ic v(ph1)=0

* 1 Tohm on every node and gmin stepping first, as in vring_max, because the
* operating point at ss, -40 C failed every gmin and source step without them
.options method=trap rshunt=1e12
.options noopiter

* ---------------------------------------------------------------------------
* events and figures
* ---------------------------------------------------------------------------
* vring is averaged over one ring period, so its ripple does not count as
* movement. Against an event whose vset rises, the wrong way is the fall of
* that mean below its level over the 10 ns before the event, up to the next
* event. For a falling vset it is the rise above that level.
.control
let vsup = @vvdd[dc]
let half = vsup/2
tran 10p 710n
meas tran t_a when v(ph0)=half rise=1 from=100n
meas tran t_b when v(ph0)=half rise=11 from=100n
let period = (t_b - t_a)/10
set period = "$&period"
linearize v(vring) v(vset)
let period = $period
wrdata ea_slew_wave.txt v(vset) v(vring)

let step  = time[1] - time[0]
let span  = floor(period/step + 0.5)
let total = length(time)
let area  = integ(v(vring))
let avg   = (area[span,total-1] - area[0,total-1-span])/(span*step)

let at    = vector(8)
let at[0] = 150e-9
let at[1] = 230e-9
let at[2] = 310e-9
let at[3] = 390e-9
let at[4] = 470e-9
let at[5] = 550e-9
let at[6] = 630e-9
let at[7] = 710e-9 - period
let sense = vector(7)
let sense[0] = 1
let sense[1] = -1
let sense[2] = 1
let sense[3] = 1
let sense[4] = -1
let sense[5] = 1
let sense[6] = -1
let wrong_max = 0

let k = 0
while k < 7
  let i0 = floor((at[k] - 10e-9)/step)
  let i1 = floor(at[k]/step)
  let i2 = floor(at[k+1]/step) - 1
  let ring_before = mean(avg[i0-span,i1-span])
  let set_before  = mean(v(vset)[i0,i1])
  let ring_low    = vecmin(avg[i1-span,i2-span])
  let ring_high   = vecmax(avg[i1-span,i2-span])
  let set_low     = vecmin(v(vset)[i1,i2])
  let set_high    = vecmax(v(vset)[i1,i2])
  if sense[k] > 0
    let set_move  = 1e3*(set_high - set_before)
    let ring_move = 1e3*(ring_high - ring_before)
    let wrong     = 1e3*(ring_before - ring_low)
  else
    let set_move  = 1e3*(set_before - set_low)
    let ring_move = 1e3*(ring_before - ring_low)
    let wrong     = 1e3*(ring_high - ring_before)
  end
  if wrong > wrong_max
    let wrong_max = wrong
  end
  let n = k
  echo "slew_vset_mv_e$&n = $&set_move"
  echo "slew_vring_mv_e$&n = $&ring_move"
  echo "slew_wrong_mv_e$&n = $&wrong"
  let k = k + 1
end

let f_ring = 1e-6/period
let i_s = floor(140e-9/step)
let v_ring = avg[i_s]
echo "slew_ring_mhz = $&f_ring"
echo "slew_vring_v = $&v_ring"
echo "slew_wrong_mv = $&wrong_max"
.endc
.end
