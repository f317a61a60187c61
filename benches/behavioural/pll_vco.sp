* ---------------------------------------------------------------------------
* pll_vco.sp    behavioural regulated ring oscillator with bands
* ---------------------------------------------------------------------------
.subckt pll_vco vaux vdd vss gate b0 b1 b2 vring ph0 ph1 ph2

* pass device, 2 mA at 0.2 V overdrive
Bpass  vaux  vring I = 0.05*pow(0.02*ln(1+exp((v(gate,vring)-0.7)/0.02)),2)
cgate  gate  vss  1p

* ring load and decoupling
Rring  vring vss  500
cdec   vring vss  10p

* band
Bband  band  vss  V = (v(b2,vss) > 0.5*v(vdd,vss) ? 4 : 0)
+                   + (v(b1,vss) > 0.5*v(vdd,vss) ? 2 : 0)
+                   + (v(b0,vss) > 0.5*v(vdd,vss) ? 1 : 0)

* frequency in GHz, 1.2 GHz/V about vring = vmid + 0.40 V
Blin   flin  vss  V = 0.57 + 0.04*v(band) + 1.2*(v(vring,vss) - 0.5*v(vdd,vss) - 0.40)
Bf     fghz  vss  V = 0.05*ln(1+exp(v(flin)/0.05))

* quadrature core, amplitude held at 1
Bqx    vss   qx   I = -6.2832e-3*v(fghz)*v(qy) + 1e-3*v(qx)*(1-v(qx)*v(qx)-v(qy)*v(qy))
Bqy    vss   qy   I =  6.2832e-3*v(fghz)*v(qx) + 1e-3*v(qy)*(1-v(qx)*v(qx)-v(qy)*v(qy))
cqx    qx    vss  1p
cqy    qy    vss  1p
rqx    qx    vss  1g
rqy    qy    vss  1g

* start, because the core rests at zero otherwise
Bkick  vss   qx   I = (time > 10p && time < 1n) ? 1m : 0

* taps, 0 to vring
Bp0    p0    vss  V = 0.5*v(vring,vss)*(1+tanh(v(qx)/0.15))
Bp1    p1    vss  V = 0.5*v(vring,vss)*(1+tanh((-0.5*v(qx)+0.866*v(qy))/0.15))
Bp2    p2    vss  V = 0.5*v(vring,vss)*(1+tanh((-0.5*v(qx)-0.866*v(qy))/0.15))
Rp0    p0    ph0  200
Rp1    p1    ph1  200
Rp2    p2    ph2  200

* pin loads
cb0    b0    vss  2f
cb1    b1    vss  2f
cb2    b2    vss  2f
.ends pll_vco
