* ---------------------------------------------------------------------------
* pll_outbuf.sp    behavioural level-restoring clock buffer
* ---------------------------------------------------------------------------
.subckt pll_outbuf vdd vss in clk_loc clk_out

* input gate load
cin    in    vss  10f

* self-biased threshold at the mean of the input
Bavg   avg_i vss  V = v(in,vss)
Ravg   avg_i avg  100k
Cavg   avg   vss  100f

* restoring stages
Bloc   loc_i vss  V = 0.5*v(vdd,vss)*(1+tanh((v(in,vss)-v(avg,vss))/0.02))
Rloc   loc_i clk_loc 200
Bout   out_i vss  V = 0.5*v(vdd,vss)*(1+tanh((v(in,vss)-v(avg,vss))/0.02))
Rout   out_i clk_out 50
.ends pll_outbuf
