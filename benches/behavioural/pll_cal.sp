* ---------------------------------------------------------------------------
* pll_cal.sp    behavioural vset select and vctrl precharge
* ---------------------------------------------------------------------------
.subckt pll_cal vdd vss ib pre s0 s1 s2 vctrl vset

* unit reference, diode load on ib
Bref   vdd   ib   I = 10u*pow(0.1*ln(1+exp((v(vdd,ib)-0.35)/0.02)),2)
Bunit  unit  vss  V = pow(0.1*ln(1+exp((v(vdd,ib)-0.35)/0.02)),2)

* source code
Bcode  code  vss  V = (v(s2,vss) > 0.5*v(vdd,vss) ? 4 : 0)
+                   + (v(s1,vss) > 0.5*v(vdd,vss) ? 2 : 0)
+                   + (v(s0,vss) > 0.5*v(vdd,vss) ? 1 : 0)

* taps, trim step of 60 mV follows the unit current
Bsel   sel   vss  V = v(code) < 0.5 ? v(vctrl,vss)
+                   : v(code) < 1.5 ? 0.375*v(vdd,vss)
+                   : v(code) < 2.5 ? 0.500*v(vdd,vss)
+                   : v(code) < 3.5 ? 0.625*v(vdd,vss)
+                   : v(code) < 4.5 ? 0.500*v(vdd,vss) - 0.06*v(unit)
+                   : v(code) < 5.5 ? 0.500*v(vdd,vss) + 0.06*v(unit)
+                   : 0.500*v(vdd,vss)
Rsel   sel   vset 1k

* precharge through 8 kohm
Bpre   vss   vctrl I = (0.5*v(vdd,vss) - v(vctrl,vss))/8k
+                    / (1+exp(-(v(pre,vss)-0.5*v(vdd,vss))/0.02))

* pin loads
cpre   pre   vss  2f
cs0    s0    vss  2f
cs1    s1    vss  2f
cs2    s2    vss  2f
cin    vctrl vss  20f
.ends pll_cal
