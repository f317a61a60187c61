* ---------------------------------------------------------------------------
* pll_count.sp    behavioural program and swallow counters
* ---------------------------------------------------------------------------
.subckt pll_count vdd vss pout m0 m1 m2 a0 a1 rst mc div

* input gate loads
cpout  pout vss  5f
cm0    m0   vss  2f
cm1    m1   vss  2f
cm2    m2   vss  2f
ca0    a0   vss  2f
ca1    a1   vss  2f
crst   rst  vss  2f

* input buffers
ain    [pout m0 m1 m2 a0 a1 rst] [poutd m0d m1d m2d a0d a1d rstd] count_in
.model count_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* program counter, 0 to M-1
alow   zero count_low
.model count_low d_pulldown(load=0)
an0    [p0 p1 p2 m0d m1d m2d] n0 count_n0
an1    [p0 p1 p2 m0d m1d m2d] n1 count_n1
an2    [p0 p1 p2 m0d m1d m2d] n2 count_n2
.model count_n0 d_lut(table_values="0000000000000000100000001000000010100000101000001010100010101000"
+                     rise_delay=10p fall_delay=10p input_load=0)
.model count_n1 d_lut(table_values="0000000000000000000000000100000001100000011000000110000001100100"
+                     rise_delay=10p fall_delay=10p input_load=0)
.model count_n2 d_lut(table_values="0000000000000000000000000000000000000000000100000001100000011100"
+                     rise_delay=10p fall_delay=10p input_load=0)
ap0    n0 poutd zero rstd p0 p0b count_ff
ap1    n1 poutd zero rstd p1 p1b count_ff
ap2    n2 poutd zero rstd p2 p2b count_ff
.model count_ff d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=10p fall_delay=10p
+                     clk_load=0 data_load=0 set_load=0 reset_load=0)

* swallow, modulus 5 while the count is below A
amc    [p0 p1 p2 a0d a1d] mcl count_mc
.model count_mc d_lut(table_values="00000000100000001100000011100000"
+                     rise_delay=10p fall_delay=10p input_load=0)

* div high at count 0
adv    [p0 p1 p2] dvl count_div
.model count_div d_lut(table_values="10000000" rise_delay=10p fall_delay=10p input_load=0)

* output drivers
aout   [mcl dvl] [mc div] count_out
.model count_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends pll_count
