* pfd_hold    up and dn held low while hold is high
.include header.spice
.include $ROOT/cells/pll_pfd.sp

* ---------------------------------------------------------------------------
* source driver, two kit inverters
* ---------------------------------------------------------------------------
.subckt driver vdd vss in out
XMn1 mid in  vss vss sg13_lv_nmos w=0.5u l=0.13u
XMp1 mid in  vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMn2 out mid vss vss sg13_lv_nmos w=1u   l=0.13u
XMp2 out mid vdd vdd sg13_lv_pmos w=2u   l=0.13u
.ends driver

* ---------------------------------------------------------------------------
* supplies and edges
* ---------------------------------------------------------------------------
* ref leads div by 3 ns, so without hold up would be high for 3 ns a cycle.
* hold falls at 65 ns through 1 kohm, and the last cycle checks that the
* flip-flops work again.
Vdd   vdd  0   {vdd}
Vss   vss  0   0
Vhold hold_s 0 pwl(0 {vdd} 65n {vdd} 65.05n 0)
Rhold hold_s hold 1k
Vref  ref_s 0 pulse(0 {vdd} 4.98n 40p 40p 9.96n 20n)
Vdiv  div_s 0 pulse(0 {vdd} 7.98n 40p 40p 9.96n 20n)
Xdref vdd vss ref_s ref driver
Xddiv vdd vss div_s div driver
cw_div div vss 30f                    $ 150 um, counters to PFD
cw_ref ref vss 20f                    $ 100 um, pad to PFD

* ---------------------------------------------------------------------------
* PFD with the pump switch gates as load
* ---------------------------------------------------------------------------
Xpfd  vdd vss ref div hold up upb dn dnb pll_pfd
XMlu  vl  upb sl  vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMld  vl  up  sl  vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMln  vl  dn  sn  vss sg13_lv_nmos w=4u l=0.13u ng=2
XMlm  vl  dnb sn  vss sg13_lv_nmos w=4u l=0.13u ng=2
Vsl   sl  0   0.65
Vsn   sn  0   0.55
Vvl   vl  0   0.6
cw_up  up  vss 4f                     $ 20 um, PFD to pump
cw_upb upb vss 4f
cw_dn  dn  vss 4f
cw_dnb dnb vss 4f

.option method=trap reltol=1e-4
.control
tran 5p 90n 0 50p
meas tran up_hold_max max v(up) from=2n to=64n
meas tran dn_hold_max max v(dn) from=2n to=64n
meas tran upb_hold_min min v(upb) from=2n to=64n
meas tran up_after max v(up) from=84n to=90n
echo "hold_up_max_v = $&up_hold_max"
echo "hold_dn_max_v = $&dn_hold_max"
echo "hold_upb_min_v = $&upb_hold_min"
echo "released_up_max_v = $&up_after"
.endc
.end
