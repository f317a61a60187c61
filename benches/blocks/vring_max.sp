vring_max: ring supply with vctrl at vdd, fastest band, real bias
* ---------------------------------------------------------------------------
* vring_max.sp    ring supply with vctrl held at vdd
* ---------------------------------------------------------------------------
.include header.spice
.include $ROOT/cells/pll_bias.sp
.include $ROOT/cells/pll_cal.sp
.include $ROOT/cells/pll_ea.sp
.include $ROOT/cells/pll_vco.sp
.include $ROOT/cells/pll_outbuf.sp

* ---------------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------------
vvdd    vdd     0  {vdd}
vvaux   vaux    0  {vaux}
rpd     vss_pd  pd 1k
vpd     vss_pd  0  0
xbias   vdd vaux 0 pd ib_cp ib_cal ib_ea pll_bias
xlcp    n_cp  n_cp  vdd vdd sg13_lv_pmos w=16u l=2u ng=16  $ input diode of pll_cp
vmcp    n_cp  ib_cp  0
cw_ib   ib_cal 0 40f                                    $ 200 um from pll_bias
cw_ibea ib_ea  0 40f                                    $ 200 um from pll_bias

* ---------------------------------------------------------------------------
* controls
* ---------------------------------------------------------------------------
* vctrl selected (000), precharge off, band 7
vlo     lo_src  0  0
vhi     hi_src  0  {vdd}
rs0     lo_src  s0  1k
rs1     lo_src  s1  1k
rs2     lo_src  s2  1k
rpre    lo_src  pre 1k
rb0     hi_src  b0  1k
rb1     hi_src  b1  1k
rb2     hi_src  b2  1k

* The filter node is held at vdd outright. The pump can source only 57 uA,
* so this loads the clamp shunt far harder than the loop ever does.
vctl    vctrl 0 {vdd}

* ---------------------------------------------------------------------------
* blocks and loads
* ---------------------------------------------------------------------------
xcal  vdd 0 ib_cal pre s0 s1 s2 vctrl vset pll_cal
xea   vaux 0 ib_ea vset vring gate pll_ea
xvco  vaux vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco
xbuf  vdd 0 ph0 clk_loc clk_out pll_outbuf

cw_vset     vset    0 10f                $ 50 um, pll_cal to pll_ea
cw_gate     gate    0 10f                $ 50 um, pll_ea to pass device
cw_vring    vring   0 20f                $ 100 um, regulator sense line
cw_ph0      ph0     0 10f                $ 50 um, ring tap to buffer
cw_clk_loc  clk_loc 0 40f                $ 200 um, buffer to both dividers
cl_div      clk_loc 0 30f                $ pll_presc and pll_div8 clock inputs
cl_spine    clk_out 0 0.5p               $ clock spine input

* start the ring away from its balance point, where a silent ring rests
.ic v(ph1)=0

* block.py adds an .ic of both bias cores' gates, taken from pll_bias alone at
* the same corner. Without it the operating point at ss, -40 C, 1.14 V can fail
* every gmin and source step.

* Start the operating point from gmin stepping, as in the osc bench, because
* the direct iteration diverges in the select logic of pll_cal.
.options method=trap
.options noopiter

* ---------------------------------------------------------------------------
* run and figures
* ---------------------------------------------------------------------------
* An 8 ps step keeps 50 steps a cycle up to 2.5 GHz. Figures are taken
* after 25 ns, once the regulator and the clamp have settled.
.control
let vsup = @vvdd[dc]
let vhalf = vsup/2
tran 8p 40n 0 8p
meas tran vring_peak max v(vring) from=25n to=40n
meas tran vring_mean avg v(vring) from=25n to=40n
meas tran vset_mean  avg v(vset)  from=25n to=40n
meas tran ishunt avg i(vctl) from=25n to=40n
meas tran vclamp_ref avg v(xcal.vclamp) from=25n to=40n
meas tran tfirst when v(clk_loc)=vhalf rise=1 from=28n
meas tran tlast  when v(clk_loc)=vhalf rise=11 from=28n
let f_clamp_mhz = 10/(tlast - tfirst)/1e6
let voff_v = vring_mean - vset_mean
let clamp_error_mv = (vset_mean - vclamp_ref)*1e3
echo "vring_max_v = $&vring_peak"
echo "vring_mean_v = $&vring_mean"
echo "vset_clamp_v = $&vset_mean"
let shunt_ma = -ishunt*1e3
echo "clamp_shunt_ma = $&shunt_ma"
echo "clamp_error_mv = $&clamp_error_mv"
echo "voff_v = $&voff_v"
echo "f_clamp_mhz = $&f_clamp_mhz"
.endc
.end
