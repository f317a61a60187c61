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
crst   rst  vss  5f

* input buffers
ain    [pout m0 m1 m2 a0 a1 rst] [poutd m0d m1d m2d a0d a1d rstd] count_in
.model count_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alow   zero count_low
.model count_low d_pulldown(load=0)

* held count c = M while rst is high
as0    [rstd m0d] s0 count_set
ar0    [rstd m0d] r0 count_clr
as1    [rstd m1d] s1 count_set
ar1    [rstd m1d] r1 count_clr
as2    [rstd m2d] s2 count_set
ar2    [rstd m2d] r2 count_clr
.model count_set d_lut(table_values="0001" rise_delay=10p fall_delay=10p input_load=0)
.model count_clr d_lut(table_values="0100" rise_delay=10p fall_delay=10p input_load=0)

* program count, M down to 1, then M again
an0    [c0 c1 c2 m0d m1d m2d] n0 count_n0
an1    [c0 c1 c2 m0d m1d m2d] n1 count_n1
an2    [c0 c1 c2 m0d m1d m2d] n2 count_n2
.model count_n0 d_lut(table_values="1010101011101010101010101110101010101010111010101010101011101010"
+                     rise_delay=10p fall_delay=10p input_load=0)
.model count_n1 d_lut(table_values="1001100110011001110110011101100110011001100110011101100111011001"
+                     rise_delay=10p fall_delay=10p input_load=0)
.model count_n2 d_lut(table_values="1000011110000111100001111000011111000111110001111100011111000111"
+                     rise_delay=10p fall_delay=10p input_load=0)
ac0    n0 poutd s0 r0 c0 c0b count_ff
ac1    n1 poutd s1 r1 c1 c1b count_ff
ac2    n2 poutd s2 r2 c2 c2b count_ff
.model count_ff d_dff(clk_delay=40p set_delay=40p reset_delay=40p rise_delay=10p fall_delay=10p
+                     clk_load=0 data_load=0 set_load=0 reset_load=0)

* swallow, mc = c <= A, and a1 or a0 while rst is high
amc    [c0 c1 c2 a0d a1d rstd] mcl count_mc
.model count_mc d_lut(table_values="1000000011000000111000001111000000000000111111111111111111111111"
+                     rise_delay=10p fall_delay=10p input_load=0)

* div, the terminal count c = 1 one pout edge late
atc    [c0 c1 c2] tc count_tc
.model count_tc d_lut(table_values="01000000" rise_delay=10p fall_delay=10p input_load=0)
adv    tc poutd zero rstd dvl dvlb count_ff

* output drivers
aout   [mcl dvl] [mc div] count_out
.model count_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends pll_count
