* ---------------------------------------------------------------------------
* pll_cp.sp    behavioural charge pump with geometric trim
* ---------------------------------------------------------------------------
.subckt pll_cp vdd vss up upb dn dnb t0 t1 t2 ib vctrl

* unit reference, diode load on ib
Bref   vdd   ib   I = 10u*pow(0.1*ln(1+exp((v(vdd,ib)-0.35)/0.02)),2)
Bunit  unit  vss  V = pow(0.1*ln(1+exp((v(vdd,ib)-0.35)/0.02)),2)

* trim code
Bcode  code  vss  V = 4/(1+exp(-(v(t2,vss)-0.5*v(vdd,vss))/0.02))
+                   + 2/(1+exp(-(v(t1,vss)-0.5*v(vdd,vss))/0.02))
+                   + 1/(1+exp(-(v(t0,vss)-0.5*v(vdd,vss))/0.02))

* steering
Bsup   sup   vss  V = 1/(1+exp(-(v(up,vss)-0.5*v(vdd,vss))/0.03))
Bsdn   sdn   vss  V = 1/(1+exp(-(v(dn,vss)-0.5*v(vdd,vss))/0.03))

* output, compliance 0.1 V from either rail
Bout   vss   vctrl I = 12u*pow(1.25,v(code))*v(unit)
+                   * (v(sup)*tanh(v(vdd,vctrl)/0.1) - v(sdn)*tanh(v(vctrl,vss)/0.1))

* pin loads
cup    up    vss  5f
cupb   upb   vss  5f
cdn    dn    vss  5f
cdnb   dnb   vss  5f
ct0    t0    vss  2f
ct1    t1    vss  2f
ct2    t2    vss  2f
cout   vctrl vss  50f
.ends pll_cp
