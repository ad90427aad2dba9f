* pyrecv pulse_gen block bench: switch phases, kicks, tails and holds
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies and stand-in bias
* ----------------------------------------------------------------------------
* VDD feeds the block alone, so its current is the block's energy.
.param iu = 5u
.param vh = {vdd/2} vlo = {0.1*vdd} vhi = {0.9*vdd}
VDD    vdd    0  {vdd}
VBENCH vbench 0  {vdd}
IBN    vbench vbn   {iu}
XBN    vbn    vbn   0      0       sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
CBN    vbn    0     300f
IBP    vbp    0     {iu}
XBP    vbp    vbp   vbench vbench  sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
CBP    vbp    0     300f

* ----------------------------------------------------------------------------
* Stimulus through standard cells
* ----------------------------------------------------------------------------
* RESET falls at 6 ns. Data: rise 10, fall 14, rise 18 ns. REFRESH with OUT
* high 22-32 ns, fall 36 ns, REFRESH with OUT low 40-50 ns, then eight bits of
* data from 60 ns (1 1 0 1 0 0 0 1).
VRSTS  rst_s  0  pwl(0 {vdd} 6n {vdd} 6.05n 0)
VOUTS  out_s  0  pwl(0 0 10n 0 10.05n {vdd} 14n {vdd} 14.05n 0 18n 0 18.05n {vdd}
+                    36n {vdd} 36.05n 0 60n 0 60.05n {vdd} 64n {vdd} 64.05n 0
+                    66n 0 66.05n {vdd} 68n {vdd} 68.05n 0 74n 0 74.05n {vdd})
VREFS  ref_s  0  pwl(0 0 22n 0 22.05n {vdd} 32n {vdd} 32.05n 0
+                    40n 0 40.05n {vdd} 50n {vdd} 50.05n 0)
XBOUT  out     out_s  vbench 0  sg13g2_buf_2
XBRST  reset   rst_s  vbench 0  sg13g2_buf_2
XBREF  refresh ref_s  vbench 0  sg13g2_buf_2

* ----------------------------------------------------------------------------
* Block and loads
* ----------------------------------------------------------------------------
XPG    out reset refresh vbn vbp p1s p4s kc p2s kab lim hold1 tail1 hold2 tail2b vdd 0 pulse_gen
CP1S   p1s    0  25f
CP4S   p4s    0  6f
CKC    kc     0  15f
CP2S   p2s    0  15f
CKAB   kab    0  5f
CLIM   lim    0  4f
CH1    hold1  0  4f
CT1    tail1  0  3f
CH2    hold2  0  4f
CT2    tail2b 0  4f

* ----------------------------------------------------------------------------
* Data rise at 10 ns
* ----------------------------------------------------------------------------
.meas tran r_p1s_delay  trig v(out)   val={vh}  td=9n rise=1 targ v(p1s)   val={vh}  td=9n rise=1
.meas tran r_p4s_delay  trig v(out)   val={vh}  td=9n rise=1 targ v(p4s)   val={vh}  td=9n rise=1
.meas tran r_phase      trig v(p1s)   val={vh}  td=9n rise=1 targ v(p1s)   val={vh}  td=9n fall=1
.meas tran r_p1s_end    trig v(out)   val={vh}  td=9n rise=1 targ v(p1s)   val={vh}  td=9n fall=1
.meas tran r_p4s_end    trig v(out)   val={vh}  td=9n rise=1 targ v(p4s)   val={vh}  td=9n fall=1
.meas tran r_kc_after   trig v(p1s)   val=0.2   td=9n fall=1 targ v(kc)    val={vlo} td=9n rise=1
.meas tran r_tail_after trig v(p1s)   val=0.2   td=9n fall=1 targ v(tail1) val={vlo} td=9n rise=1
.meas tran r_tail       trig v(tail1) val={vh}  td=9n rise=1 targ v(tail1) val={vh}  td=9n fall=1
.meas tran r_hold_lead  trig v(hold1) val={vh}  td=9n rise=1 targ v(p1s)   val={vh}  td=9n rise=1
.meas tran r_hold_end   trig v(out)   val={vh}  td=9n rise=1 targ v(hold1) val={vh}  td=9n fall=1
.meas tran r_hold_tail  trig v(tail1) val={vh}  td=9n fall=1 targ v(hold1) val={vh}  td=9n fall=1
.meas tran r_lim_low    trig v(out)   val={vh}  td=9n rise=1 targ v(lim)   val={vh}  td=9n fall=1
.meas tran r_kab_in_p4s trig v(kab)   val={vh}  td=9n rise=1 targ v(p4s)   val={vh}  td=9n fall=1

* ----------------------------------------------------------------------------
* Data fall at 14 ns
* ----------------------------------------------------------------------------
.meas tran f_p2s_delay  trig v(out)   val={vh}  td=13n fall=1 targ v(p2s)    val={vh}  td=13n rise=1
.meas tran f_phase      trig v(p2s)   val={vh}  td=13n rise=1 targ v(p2s)    val={vh}  td=13n fall=1
.meas tran f_p2s_end    trig v(out)   val={vh}  td=13n fall=1 targ v(p2s)    val={vh}  td=13n fall=1
.meas tran f_kc_fall    trig v(p2s)   val={vh}  td=13n rise=1 targ v(kc)     val={vh}  td=13n fall=1
.meas tran f_lim_tap    trig v(p2s)   val={vh}  td=13n rise=1 targ v(lim)    val={vh}  td=13n rise=1
.meas tran f_kab_after  trig v(p2s)   val=0.2   td=13n fall=1 targ v(kab)    val={vhi} td=13n fall=1
.meas tran f_tail_after trig v(p2s)   val=0.2   td=13n fall=1 targ v(tail2b) val={vhi} td=13n fall=1
.meas tran f_tail       trig v(tail2b) val={vh} td=13n fall=1 targ v(tail2b) val={vh}  td=13n rise=1
.meas tran f_hold_lead  trig v(hold2) val={vh}  td=13n rise=1 targ v(p2s)    val={vh}  td=13n rise=1
.meas tran f_hold_end   trig v(out)   val={vh}  td=13n fall=1 targ v(hold2)  val={vh}  td=13n fall=1
.meas tran f_hold_tail  trig v(tail2b) val={vh} td=13n rise=1 targ v(hold2)  val={vh}  td=13n fall=1

* ----------------------------------------------------------------------------
* Fall of RESET at 6 ns
* ----------------------------------------------------------------------------
.meas tran x_p2s_end    trig v(reset) val={vh}  td=5n fall=1 targ v(p2s)    val={vh}  td=5n fall=1
.meas tran x_kab_after  trig v(p2s)   val=0.2   td=5n fall=1 targ v(kab)    val={vhi} td=5n fall=1
.meas tran x_tail_after trig v(p2s)   val=0.2   td=5n fall=1 targ v(tail2b) val={vhi} td=5n fall=1
.meas tran x_kab_first  trig v(kab)   val={vh}  td=5n fall=1 targ v(tail2b) val={vh}  td=5n fall=1
.meas tran x_tail       trig v(tail2b) val={vh} td=5n fall=1 targ v(tail2b) val={vh}  td=5n rise=1
.meas tran x_hold_end   trig v(reset) val={vh}  td=5n fall=1 targ v(hold2)  val={vh}  td=5n fall=1
.meas tran x_lim_min    min v(lim)    from=5n to=9n

* ----------------------------------------------------------------------------
* REFRESH with OUT high at 22 ns
* ----------------------------------------------------------------------------
.meas tran h_hold_start trig v(refresh) val={vh} td=21n rise=1 targ v(hold1) val={vh}  td=21n rise=1
.meas tran h_p1s_start  trig v(refresh) val={vh} td=21n rise=1 targ v(p1s)   val={vh}  td=21n rise=1
.meas tran h_phase      trig v(p1s)   val={vh}  td=21n rise=1 targ v(p1s)    val={vh}  td=21n fall=1
.meas tran h_p4s_phase  trig v(p4s)   val={vh}  td=21n rise=1 targ v(p4s)    val={vh}  td=21n fall=1
.meas tran h_kc_fall    trig v(p1s)   val={vh}  td=21n rise=1 targ v(kc)     val={vh}  td=21n fall=1
.meas tran h_kc_after   trig v(p1s)   val=0.2   td=21n fall=1 targ v(kc)     val={vlo} td=21n rise=1
.meas tran h_tail_after trig v(p1s)   val=0.2   td=21n fall=1 targ v(tail1)  val={vlo} td=21n rise=1
.meas tran h_tail       trig v(tail1) val={vh}  td=21n rise=1 targ v(tail1)  val={vh}  td=21n fall=1
.meas tran h_hold_tail  trig v(tail1) val={vh}  td=21n fall=1 targ v(hold1)  val={vh}  td=21n fall=1
.meas tran h_p1s_again  max v(p1s)    from=25n to=36n
.meas tran h_p2s_any    max v(p2s)    from=21n to=36n
.meas tran h_lim_any    max v(lim)    from=21n to=36n

* ----------------------------------------------------------------------------
* REFRESH with OUT low at 40 ns
* ----------------------------------------------------------------------------
.meas tran l_hold_start trig v(refresh) val={vh} td=39n rise=1 targ v(hold2) val={vh}  td=39n rise=1
.meas tran l_p4s_start  trig v(refresh) val={vh} td=39n rise=1 targ v(p4s)   val={vh}  td=39n rise=1
.meas tran l_p4s_phase  trig v(p4s)   val={vh}  td=39n rise=1 targ v(p4s)    val={vh}  td=39n fall=1
.meas tran l_kab_in_p4s trig v(kab)   val={vh}  td=39n rise=1 targ v(p4s)    val={vh}  td=39n fall=1
.meas tran l_lim_low    trig v(p4s)   val={vh}  td=39n rise=1 targ v(lim)    val={vh}  td=39n fall=1
.meas tran l_gap        trig v(p4s)   val=0.2   td=39n fall=1 targ v(p2s)    val=0.2   td=39n rise=1
.meas tran l_phase      trig v(p2s)   val={vh}  td=39n rise=1 targ v(p2s)    val={vh}  td=39n fall=1
.meas tran l_lim_tap    trig v(p2s)   val={vh}  td=39n rise=1 targ v(lim)    val={vh}  td=39n rise=1
.meas tran l_kab_after  trig v(p2s)   val=0.2   td=39n fall=1 targ v(kab)    val={vhi} td=39n fall=1
.meas tran l_tail_after trig v(p2s)   val=0.2   td=39n fall=1 targ v(tail2b) val={vhi} td=39n fall=1
.meas tran l_tail       trig v(tail2b) val={vh} td=39n fall=1 targ v(tail2b) val={vh}  td=39n rise=1
.meas tran l_hold_tail  trig v(tail2b) val={vh} td=39n rise=1 targ v(hold2)  val={vh}  td=39n fall=1
.meas tran l_p2s_again  max v(p2s)    from=44n to=56n
.meas tran l_p4s_again  max v(p4s)    from=44n to=56n
.meas tran l_p1s_any    max v(p1s)    from=39n to=56n

* ----------------------------------------------------------------------------
* Energy from VDD
* ----------------------------------------------------------------------------
* Each pulse window is 4 ns. The standing current is given per 2 ns bit.
BPWR   pwr    0  v = {-1e15*vdd}*i(VDD)
.meas tran e_rise_fj   integ v(pwr) from=9.9n  to=13.9n
.meas tran e_fall_fj   integ v(pwr) from=13.9n to=17.9n
.meas tran e_quiet_fj  integ v(pwr) from=54n   to=56n
.meas tran e_random_fj integ v(pwr) from=59.9n to=75.9n

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(out) v(reset) v(refresh) v(p1s) v(p4s) v(kc) v(p2s) v(kab) v(lim) v(hold1) v(tail1) v(hold2) v(tail2b) i(VDD) v(pwr)
tran 2p 78n
wrdata pulse_gen.txt v(out) v(reset) v(refresh) v(p1s) v(p4s) v(kc) v(p2s) v(kab) v(lim) v(hold1) v(tail1) v(hold2) v(tail2b)
.endc
.end
