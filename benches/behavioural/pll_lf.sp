* ---------------------------------------------------------------------------
* pll_lf.sp    behavioural second-order loop filter
* ---------------------------------------------------------------------------
.subckt pll_lf vctrl vss

* series zero and shunt pole
R1   vctrl vz   5.72k
C1   vz    vss  97.4p
C2   vctrl vss  2.03p
.ends pll_lf
