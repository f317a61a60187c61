* ---------------------------------------------------------------------------
* pll_pfd.sp    behavioural tri-state PFD with delayed reset
* ---------------------------------------------------------------------------
.subckt pll_pfd vdd vss ref div hold up upb dn dnb

* input gate loads
cref   ref  vss  5f
cdiv   div  vss  5f
chold  hold vss  2f

* input buffers
ain    [ref div hold] [refd divd holdd] pfd_in
.model pfd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* flip-flops
ahigh  one pfd_high
.model pfd_high d_pullup(load=0)
aup    one refd one_n rst upd upbd pfd_ff
adn    one divd one_n rst dnd dnbd pfd_ff
alow   one_n pfd_low
.model pfd_low d_pulldown(load=0)
.model pfd_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p
+                   clk_load=0 data_load=0 set_load=0 reset_load=0)

* reset, 300 ps delay sets the pulse width
aboth  [upd dnd] both pfd_delay
.model pfd_delay d_and(rise_delay=270p fall_delay=10p input_load=0)
areset [both holdd] rst pfd_or
.model pfd_or d_or(rise_delay=10p fall_delay=10p input_load=0)

* output drivers
aout   [upd upbd dnd dnbd] [up upb dn dnb] pfd_out
.model pfd_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends pll_pfd
