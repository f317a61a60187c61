* ---------------------------------------------------------------------------
* pll_div8.sp    behavioural divide-by-8 for the monitor
* ---------------------------------------------------------------------------
.subckt pll_div8 vdd vss clk mon8

* input gate load
cclk   clk  vss  5f

* divider
ain    [clk] [clkd] div8_in
.model div8_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
adiv   clkd q div8_fdiv
.model div8_fdiv d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=30p fall_delay=30p)
aout   [q] [mon8] div8_out
.model div8_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends pll_div8
