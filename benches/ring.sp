ring: fastest band with vring held through its port
* ---------------------------------------------------------------------------
* ring.sp    fastest band of the drawn ring at a held supply
* ---------------------------------------------------------------------------

* supplies
vvdd   vdd   0 {vdd}
vvaux  vaux  0 {vaux}
vring  vring 0 1.10                  $ top of the slow corner's window
vgate  gate  0 0

* band 7, every switch off
vb0    b0 0 {vdd}
vb1    b1 0 {vdd}
vb2    b2 0 {vdd}

* next stage
* The tap drives pll_outbuf's first inverter through 55 fF in the PLL; the
* same inverter stands in here, since pll_vco is judged alone.
xdut   vaux vdd 0 gate b0 b1 b2 vring ph0 ph1 ph2 pll_vco
xmln   out ph0 0    0    sg13_lv_nmos w=1u l=0.13u
xmlp   out ph0 vdd  vdd  sg13_lv_pmos w=2u l=0.13u
cw_ph0 ph0 0 10f          $ 50 um, ring tap to buffer
cl_out out 0 20f          $ next inverter

* kick to leave the metastable point
iks    0 ph1 pwl(0 0 0.1n 20u 0.3n 20u 0.4n 0)

.options method=trap
.tran 2p 70n uic

.control
set num_threads=1
run

* mid-swing crossings at vring / 2, after the start has died out
meas tran t1 when v(ph0)=0.55 rise=20
meas tran t2 when v(ph0)=0.55 rise=40
let f_top_mhz = 20/(t2-t1)/1e6
echo "f_top_mhz = $&f_top_mhz"
.endc
.end
