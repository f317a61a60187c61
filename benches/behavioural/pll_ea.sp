* ---------------------------------------------------------------------------
* pll_ea.sp    behavioural regulator amplifier and gate drive
* ---------------------------------------------------------------------------
.subckt pll_ea vaux vss ib vset vring gate

* unit reference, diode load on ib at vaux
Bref   vaux  ib   I = 10u*pow(0.1*ln(1+exp((v(vaux,ib)-0.7)/0.03)),2)
Bunit  unit  vss  V = pow(0.1*ln(1+exp((v(vaux,ib)-0.7)/0.03)),2)

* target, replica offset 0.40 V, clamp 1.20 V
Btgt   tgt   vss  V = min(v(vset,vss)+0.40, 1.20)

* transconductor into the gate
* gm = 2 pi 40 MHz x 1.01 pF sets the regulator pole with the pass gate of pll_vco.
Bgm    vss   gate I = 100u*v(unit)*tanh(2.54e-4*(v(tgt,vss)-v(vring,vss))/100u)
Bclamp gate  vss  I = 1m*ln(1+exp((v(gate,vss)-v(vaux,vss))/0.02))
Rleak  gate  vss  100meg

* pin loads
cset   vset  vss  10f
csense vring vss  5f
.ends pll_ea
