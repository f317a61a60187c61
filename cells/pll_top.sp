* ---------------------------------------------------------------------------
* pll_top.sp    clock PLL, leaf blocks joined
* ---------------------------------------------------------------------------
.subckt pll_top vdd vaux vss ref pd hold pre s0 s1 s2 b0 b1 b2 t0 t1 t2
+ m0 m1 m2 a0 a1 rst clk_out mon8

* bias
xbias   vdd vaux vss pd ib_cp ib_cal ib_ea pll_bias

* phase detector, pump, filter
xpfd    vdd vss ref div hold up upb dn dnb pll_pfd
xcp     vdd vss up upb dn dnb t0 t1 t2 ib_cp vctrl pll_cp
xlf     vctrl vss pll_lf

* calibration, regulator, oscillator
xcal    vdd vss ib_cal pre s0 s1 s2 vctrl vset pll_cal
xea     vaux vss ib_ea vset vring gate pll_ea
xvco    vaux vdd vss gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco
xbuf    vdd vss ph0 clk_loc clk_out pll_outbuf

* feedback and monitor dividers
xpresc  vdd vss clk_loc rst mc pout rst_loc pll_presc
xcount  vdd vss pout m0 m1 m2 a0 a1 rst_loc mc div pll_count
xdiv8   vdd vss clk_loc mon8 pll_div8

* wire loads
cw_vctrl    vctrl   vss 30f    $ 150 um, pump to filter and pll_cal
cw_vset     vset    vss 10f    $ 50 um, pll_cal to pll_ea
cw_gate     gate    vss 10f    $ 50 um, pll_ea to pass device
cw_vring    vring   vss 20f    $ 100 um, regulator sense line
cw_clk_loc  clk_loc vss 40f    $ 200 um, buffer to both dividers
cw_pout     pout    vss 10f    $ 50 um, prescaler to counters
cw_mc       mc      vss 10f    $ 50 um, counters back to prescaler
cw_rst_loc  rst_loc vss 10f    $ 50 um, retimed reset to counters
cw_div      div     vss 30f    $ 150 um, counters to PFD
cw_ph0      ph0     vss 10f    $ 50 um, ring tap to buffer
.ends pll_top
