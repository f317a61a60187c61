ea_off: vring with ib absent, and vaux ramping while vdd is off
.include header.spice
.include $ROOT/cells/pll_bias.sp
.include $ROOT/cells/pll_ea.sp
.include $ROOT/cells/pll_vco.sp
.include $ROOT/cells/pll_outbuf.sp

* ---------------------------------------------------------------------------
* supplies and stimulus
* ---------------------------------------------------------------------------
.param vsup = {vdd}

* Both supplies are PWL sources so each case can set its own ramp by alter.
vvdd   vdd  0 dc {vsup}
vvaux  vaux 0 dc {vaux} pwl(0 0 100n {vaux})
vtap   vtap 0 dc {0.5*vsup}
rtap   vtap vset 5k                      $ tap ladder source resistance
* pll_bias powered down, pd on vdd
xbias  vdd vaux 0 pd ib_cp ib_cal ib pll_bias
rpd    vdd pd 1k
xl_cp   ib_cp  ib_cp  vdd vdd sg13_lv_pmos w=16u l=2u ng=16
xl_cal1 ib_cal ib_cal vdd vdd sg13_lv_pmos w=8u l=4u
xl_cal2 ib_cal ib_cal vdd vdd sg13_lv_pmos w=8u l=4u

vb0    b0_drv 0 0
vb1    b1_drv 0 0
vb2    b2_drv 0 0
rb0    b0_drv b0 1k
rb1    b1_drv b1 1k
rb2    b2_drv b2 1k

* ---------------------------------------------------------------------------
* blocks and loads
* ---------------------------------------------------------------------------
xea   vaux 0 ib vset vring gate pll_ea
xvco  vaux vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco
xbuf  vdd 0 ph0 clk_loc clk_out pll_outbuf

cw_vset     vset    0 10f                $ 50 um, pll_cal to pll_ea
cw_gate     gate    0 10f                $ 50 um, pll_ea to pass device
cw_vring    vring   0 20f                $ 100 um, regulator sense line
cw_ph0      ph0     0 10f                $ 50 um, ring tap to buffer
cw_clk_loc  clk_loc 0 40f                $ 200 um, buffer to both dividers
cl_div      clk_loc 0 30f                $ pll_presc and pll_div8 clock inputs
cl_spine    clk_out 0 0.5p               $ clock spine input

.options method=trap

* ---------------------------------------------------------------------------
* cases
* ---------------------------------------------------------------------------
.control
let vsup = @vvdd[dc]

* ib absent with both supplies up and vset at vmid
op
let vring_ib0_v = v(vring)
let gate_ib0_v  = v(gate)
echo "vring_ib0_v = $&vring_ib0_v"
echo "gate_ib0_v = $&gate_ib0_v"

* vaux ramps from 0 in 100 ns with vdd and vset at 0
alter vvdd dc = 0
alter vtap dc = 0
tran 0.2n 600n uic
meas tran vring_max max v(vring) from=0 to=600n
meas tran gate_max  max v(gate)  from=0 to=600n
meas tran vring_end avg v(vring) from=500n to=600n
echo "vring_ramp_max_v = $&vring_max"
echo "gate_ramp_max_v = $&gate_max"
echo "vring_ramp_end_v = $&vring_end"
.endc
.end
