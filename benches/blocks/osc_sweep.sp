osc_sweep: bands across the calibration taps, regulator, ring and buffer
.include header.spice
.include $ROOT/cells/pll_bias.sp
.include $ROOT/cells/pll_ea.sp
.include $ROOT/cells/pll_vco.sp
.include $ROOT/cells/pll_outbuf.sp

* ---------------------------------------------------------------------------
* supplies and taps
* ---------------------------------------------------------------------------
* vsup is a separate parameter so that a crossing run can override vdd alone.
.param vsup     = {vdd}
.param vacc_lo  = {0.375*vsup}
.param vmid     = {0.500*vsup}
.param vacc_hi  = {0.625*vsup}
.param vtrim_lo = {vmid-0.06}
.param vtrim_hi = {vmid+0.06}
.param tpoint   = 21n

vvdd     vdd      0  {vsup}
vvaux_ea vaux_ea  0  {vaux}
vvaux    vaux_vco 0  {vaux}

* ---------------------------------------------------------------------------
* stimulus
* ---------------------------------------------------------------------------
* vset steps through the five taps in rising order, one every tpoint
vtap  vtap 0 pwl(0 {vacc_lo}
+     {1*tpoint} {vacc_lo}  {1*tpoint+0.5n} {vtrim_lo}
+     {2*tpoint} {vtrim_lo} {2*tpoint+0.5n} {vmid}
+     {3*tpoint} {vmid}     {3*tpoint+0.5n} {vtrim_hi}
+     {4*tpoint} {vtrim_hi} {4*tpoint+0.5n} {vacc_hi})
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
xea   vaux_ea 0 ib vset vring gate pll_ea
xvco  vaux_vco vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco
xbuf  vdd 0 ph0 clk_loc clk_out pll_outbuf

cw_vset     vset    0 10f                $ 50 um, pll_cal to pll_ea
cw_gate     gate    0 10f                $ 50 um, pll_ea to pass device
cw_vring    vring   0 20f                $ 100 um, regulator sense line
cw_ph0      ph0     0 10f                $ 50 um, ring tap to buffer
cw_clk_loc  clk_loc 0 40f                $ 200 um, buffer to both dividers
cl_div      clk_loc 0 30f                $ pll_presc and pll_div8 clock inputs
cl_spine    clk_out 0 0.5p               $ clock spine input

* start the ring away from its balance point
.ic v(ph1)=0

.options method=trap

* ---------------------------------------------------------------------------
* sweep
* ---------------------------------------------------------------------------
.control
let vsup   = @vvdd[dc]
let vhalf  = vsup/2
let tpoint = 21e-9
let settle = 9e-9
let freq   = vector(40)
let iring  = vector(40)
let pbuf   = vector(40)
let vrng   = vector(40)
let duty   = vector(2)

* Each band takes its time step from the fastest point of the band below,
* plus 15% for the band step, to keep 50 steps a cycle.
let tstep = 16.7e-12

foreach band 0 1 2 3 4 5 6 7
  let code = $band
  let bit2 = floor(code/4)
  let bit1 = floor(code/2) - 2*bit2
  let bit0 = code - 2*floor(code/2)
  alter vb0 dc = bit0*vsup
  alter vb1 dc = bit1*vsup
  alter vb2 dc = bit2*vsup
  tran $&tstep 105n

  let point = 0
  while point < 5
    let tstart = point*tpoint + settle
    meas tran tfirst when v(clk_out)=$&vhalf rise=1 from=$&tstart
    meas tran tlast  when v(clk_out)=$&vhalf rise=3 from=$&tstart
    meas tran ivco avg i(vvaux) from=$&tfirst to=$&tlast
    meas tran ivdd avg i(vvdd)  from=$&tfirst to=$&tlast
    meas tran vr   avg v(vring) from=$&tfirst to=$&tlast
    let index = 5*code + point
    let freq[index]  = 2/(tlast - tfirst)
    let iring[index] = -ivco
    let pbuf[index]  = -ivdd*vsup
    let vrng[index]  = vr
    let point = point + 1
  end
  let tstep = 1/(50*1.15*freq[5*code+4])
  if tstep > 25e-12
    let tstep = 25e-12
  end

  * duty cycle at the centre tap
  if code eq 4
    let tstart = 2*tpoint + settle
    meas tran trise when v(clk_out)=$&vhalf rise=1 from=$&tstart
    meas tran tfall when v(clk_out)=$&vhalf fall=1 from=$&trise
    meas tran tnext when v(clk_out)=$&vhalf rise=2 from=$&tstart
    let duty[0] = 100*(tfall - trise)/(tnext - trise)
    meas tran lrise when v(clk_loc)=$&vhalf rise=1 from=$&tstart
    meas tran lfall when v(clk_loc)=$&vhalf fall=1 from=$&lrise
    meas tran lnext when v(clk_loc)=$&vhalf rise=2 from=$&tstart
    let duty[1] = 100*(lfall - lrise)/(lnext - lrise)
  end
end

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
let span_acc  = 0.25*vsup
let span_trim = 0.12
let kvco_max  = 0
let kvco_min  = 1e12
let overlap   = 1e3
let cover_lo  = 1e12
let cover_hi  = 0

foreach band 0 1 2 3 4 5 6 7
  let code = $band
  let f_lo  = freq[5*code]
  let f_tlo = freq[5*code+1]
  let f_mid = freq[5*code+2]
  let f_thi = freq[5*code+3]
  let f_hi  = freq[5*code+4]
  echo "f_b{$band}_lo = $&f_lo"
  echo "f_b{$band}_tlo = $&f_tlo"
  echo "f_b{$band}_mid = $&f_mid"
  echo "f_b{$band}_thi = $&f_thi"
  echo "f_b{$band}_hi = $&f_hi"
  let kvco_acc  = (f_hi - f_lo)/span_acc/1e9
  let kvco_trim = (f_thi - f_tlo)/span_trim/1e9
  echo "kvco_b{$band}_ghz_v = $&kvco_acc"
  echo "kvco_trim_b{$band}_ghz_v = $&kvco_trim"
  if kvco_acc > kvco_max
    let kvco_max = kvco_acc
  end
  if f_lo < cover_lo
    let cover_lo = f_lo
  end
  if f_hi > cover_hi
    let cover_hi = f_hi
  end

  * local slope in each step of the window
  let slope = vector(4)
  let slope[0] = (f_tlo - f_lo)/(vsup*0.125 - 0.06)/1e9
  let slope[1] = (f_mid - f_tlo)/0.06/1e9
  let slope[2] = (f_thi - f_mid)/0.06/1e9
  let slope[3] = (f_hi - f_thi)/(vsup*0.125 - 0.06)/1e9
  if vecmin(slope) < kvco_min
    let kvco_min = vecmin(slope)
  end

  * overlap with the next band, as a share of the narrower one
  if code < 7
    let width    = f_hi - f_lo
    let next_lo  = freq[5*code+5]
    let next_hi  = freq[5*code+9]
    if next_hi - next_lo < width
      let width = next_hi - next_lo
    end
    let share    = 100*(f_hi - next_lo)/width
    if share < overlap
      let overlap = share
    end
  end
end

let cover_low_mhz  = cover_lo/1e6
let cover_high_mhz = cover_hi/1e6
echo "cover_low_mhz = $&cover_low_mhz"
echo "cover_high_mhz = $&cover_high_mhz"
echo "overlap_pct = $&overlap"
echo "kvco_max_ghz_v = $&kvco_max"
echo "kvco_min_ghz_v = $&kvco_min"

* ring current, offset and buffer
let ring_ma_max = 1e3*vecmax(iring)
let ring_ma_mid = 1e3*iring[22]
let voff_v      = vrng[22] - 0.5*vsup
let vring_max_v = vecmax(vrng)
echo "ring_ma_max = $&ring_ma_max"
echo "ring_ma_b4_mid = $&ring_ma_mid"
echo "voff_v = $&voff_v"
echo "vring_max_v = $&vring_max_v"

* buffer power, straight line through the slowest and fastest points
let f_slow = vecmin(freq)
let f_fast = vecmax(freq)
let p_slow = 0
let p_fast = 0
let index = 0
while index < 40
  if freq[index] = f_slow
    let p_slow = pbuf[index]
  end
  if freq[index] = f_fast
    let p_fast = pbuf[index]
  end
  let index = index + 1
end
let buf_mw_800 = 1e3*(p_slow + (p_fast - p_slow)*(800e6 - f_slow)/(f_fast - f_slow))
echo "buf_mw_800 = $&buf_mw_800"
let duty_out = duty[0]
let duty_loc = duty[1]
echo "duty_out_pct = $&duty_out"
echo "duty_loc_pct = $&duty_loc"
.endc
.end
