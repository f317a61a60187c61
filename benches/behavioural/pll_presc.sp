* ---------------------------------------------------------------------------
* pll_presc.sp    behavioural 4/5 prescaler with reset retiming
* ---------------------------------------------------------------------------
.subckt pll_presc vdd vss clk rst mc pout rst_loc

* input gate loads
cclk   clk  vss  5f
crst   rst  vss  3f
cmc    mc   vss  3f

* input buffers
ain    [clk rst mc] [clkd rstd mcd] presc_in
.model presc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alow   zero presc_low
.model presc_low d_pulldown(load=0)

* reset retiming, set by rst, sampled on the rising clk edge and passed on
* the falling one
aclkn  [clkd] clkn presc_inv
.model presc_inv d_lut(table_values="10" rise_delay=10p fall_delay=10p input_load=0)
asmp   zero clkd rstd zero rsmp rsmpb presc_ff
art    rsmp clkn rstd zero rloc rlocb presc_ff

* clock gate
agate  [clkd rlocb] gclk presc_and
.model presc_and d_lut(table_values="0001" rise_delay=10p fall_delay=10p input_load=0)

* held state 100, or 000 with mc high
aset1  [rstd mcd] set1 presc_low_mc
aclr1  [rstd mcd] clr1 presc_high_mc
.model presc_high_mc d_lut(table_values="0001" rise_delay=10p fall_delay=10p input_load=0)
.model presc_low_mc d_lut(table_values="0100" rise_delay=10p fall_delay=10p input_load=0)

* q1 = nor(q2, q3), q2 = q1, q3 = q2 and mc
an1    [q1 q2 q3] n1 presc_n1
.model presc_n1 d_lut(table_values="11000000" rise_delay=10p fall_delay=10p input_load=0)
an3    [q2 mcd] n3 presc_and
aq1    n1 gclk set1 clr1 q1 q1b presc_ff
aq2    q1 gclk zero rstd q2 q2b presc_ff
aq3    n3 gclk zero rstd q3 q3b presc_ff
.model presc_ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p
+                     clk_load=0 data_load=0 set_load=0 reset_load=0)

* pout = not q2, and the retimed reset
aout   [q2b rloc] [pout rst_loc] presc_out
.model presc_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends pll_presc
