* ---------------------------------------------------------------------------
* pll_lf.sp    second-order passive loop filter
* ---------------------------------------------------------------------------
.subckt pll_lf vctrl vss

* series zero resistor
Xr1  vctrl vz vss rppd w=1u l=18.8u b=0      $ 4.9 kohm, 1 um wide for matching to the trim-tap string

* integrating capacitor, 26 x 7.6 pF
* The kit caps one cmim at 8 pF, so C1 is split into equal squares. 198 pF puts
* the zero about 12 times below crossover. With the PFD's static offset gone the
* tail of a 1 ns phase step stays near 50 ps, and the precharge settles within
* the calibration time at every corner.
Xc1a vz vss cap_cmim w=71.13u l=71.13u
Xc1b vz vss cap_cmim w=71.13u l=71.13u
Xc1c vz vss cap_cmim w=71.13u l=71.13u
Xc1d vz vss cap_cmim w=71.13u l=71.13u
Xc1e vz vss cap_cmim w=71.13u l=71.13u
Xc1f vz vss cap_cmim w=71.13u l=71.13u
Xc1g vz vss cap_cmim w=71.13u l=71.13u
Xc1h vz vss cap_cmim w=71.13u l=71.13u
Xc1i vz vss cap_cmim w=71.13u l=71.13u
Xc1j vz vss cap_cmim w=71.13u l=71.13u
Xc1k vz vss cap_cmim w=71.13u l=71.13u
Xc1l vz vss cap_cmim w=71.13u l=71.13u
Xc1m vz vss cap_cmim w=71.13u l=71.13u
Xc1n vz vss cap_cmim w=71.13u l=71.13u
Xc1o vz vss cap_cmim w=71.13u l=71.13u
Xc1p vz vss cap_cmim w=71.13u l=71.13u
Xc1q vz vss cap_cmim w=71.13u l=71.13u
Xc1r vz vss cap_cmim w=71.13u l=71.13u
Xc1s vz vss cap_cmim w=71.13u l=71.13u
Xc1t vz vss cap_cmim w=71.13u l=71.13u
Xc1u vz vss cap_cmim w=71.13u l=71.13u
Xc1v vz vss cap_cmim w=71.13u l=71.13u
Xc1w vz vss cap_cmim w=71.13u l=71.13u
Xc1x vz vss cap_cmim w=71.13u l=71.13u
Xc1y vz vss cap_cmim w=71.13u l=71.13u
Xc1z vz vss cap_cmim w=71.13u l=71.13u

* shunt capacitor
Xc2  vctrl vss cap_cmim w=39.1u l=39.1u     $ 2.3 pF, third pole at 7 x 2 MHz

.ends pll_lf
