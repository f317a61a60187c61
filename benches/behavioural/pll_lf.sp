* ---------------------------------------------------------------------------
* pll_lf.sp    behavioural second-order loop filter
* ---------------------------------------------------------------------------
.subckt pll_lf vctrl vss

* series zero and shunt pole
R1   vctrl vz   4.9k
C1   vz    vss  304p
C2   vctrl vss  2.3p
.ends pll_lf
