* ---------------------------------------------------------------------------
* pll_bias.sp    behavioural bias, three 10 uA sinks
* ---------------------------------------------------------------------------
.subckt pll_bias vdd vaux vss pd ib_cp ib_cal ib_ea

* enable
Ben   en     vss  V = 1/(1+exp((v(pd,vss)-0.5*v(vdd,vss))/0.02))

* output sinks
Bcp   ib_cp  vss  I = 10u*v(en)*tanh(v(ib_cp,vss)/0.05)
Bcal  ib_cal vss  I = 10u*v(en)*tanh(v(ib_cal,vss)/0.05)
Bea   ib_ea  vss  I = 10u*v(en)*tanh(v(ib_ea,vss)/0.05)

* leaks, so an unused output is not a floating node
rcp   ib_cp  vss  1g
rcal  ib_cal vss  1g
rea   ib_ea  vss  1g

* pin loads
cpd   pd     vss  2f
.ends pll_bias
