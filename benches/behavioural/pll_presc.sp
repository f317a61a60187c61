* ---------------------------------------------------------------------------
* pll_presc.sp    behavioural 4/5 dual-modulus prescaler
* ---------------------------------------------------------------------------
.subckt pll_presc vdd vss clk mc pout

* input gate loads
cclk   clk  vss  5f
cmc    mc   vss  3f

* input buffers
ain    [clk mc] [clkd mcd] presc_in
.model presc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* state 0 to 3, or 0 to 4 with mc high
alow   zero presc_low
.model presc_low d_pulldown(load=0)
an0    [q0 q1 q2 mcd] n0 presc_n0
an1    [q0 q1 q2 mcd] n1 presc_n1
an2    [q0 q1 q2 mcd] n2 presc_n2
.model presc_n0 d_lut(table_values="1010000010100000" rise_delay=10p fall_delay=10p input_load=0)
.model presc_n1 d_lut(table_values="0110000001100000" rise_delay=10p fall_delay=10p input_load=0)
.model presc_n2 d_lut(table_values="0000000000010000" rise_delay=10p fall_delay=10p input_load=0)
aq0    n0 clkd zero zero q0 q0b presc_ff
aq1    n1 clkd zero zero q1 q1b presc_ff
aq2    n2 clkd zero zero q2 q2b presc_ff
.model presc_ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p
+                     clk_load=0 data_load=0 set_load=0 reset_load=0)

* output high in states 0 and 1
apo    [q0 q1 q2] po presc_po
.model presc_po d_lut(table_values="11000000" rise_delay=10p fall_delay=10p input_load=0)
aout   [po] [pout] presc_out
.model presc_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends pll_presc
