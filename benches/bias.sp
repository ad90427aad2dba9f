* pyrecv bias: start-up from a VDD ramp, IDLE high for 4 us, switched gate load
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/bias.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VDDB feeds the bias alone, VDDL the stand-in loads, both ramped together.
VDDB   vdd    0  pwl(0 0 5n 0 6n {vdd})
VDDL   vddl   0  pwl(0 0 5n 0 6n {vdd})
VBENCH vbench 0  {vdd}

* ----------------------------------------------------------------------------
* Schedule (ns)
* ----------------------------------------------------------------------------
*   5-6        VDD ramp
*   180-200    reference window before IDLE
*   200-4200   IDLE high
*   4300-4400  reference window at the end
*   4400-4500  switched gates toggling at 250 MHz
VIDLS  idle_s 0  pwl(0 0 200n 0 200.05n {vdd} 4200n {vdd} 4200.05n 0)
VSWS   sw_s   0  pulse(0 {vdd} 4400n 50p 50p 1.95n 4n 25)
XBIDL  idle   idle_s vbench 0  sg13g2_buf_2
XBSW   sw     sw_s   vbench 0  sg13g2_buf_2
XBSWB  swb    sw     vbench 0  sg13g2_inv_2

* ----------------------------------------------------------------------------
* Bias and stand-in consumers
* ----------------------------------------------------------------------------
XBIAS  idle vbn vbp vdd 0  bias

* current source of 9 units into a resistor, current read in VIP
XMLP   lp   vbp  vddl vddl sg13_lv_pmos w=9u l=1u ng=9 as=1.35p ad=1.65p ps=12.3u pd=14.6u
VIP    lp   lpr  0
RLP    lpr  0    10k

* keeper of 4 units from a resistor, current read in VIN
RLN    vddl lnr  20k
VIN    lnr  ln   0
XMLN   ln   vbn  0    0    sg13_lv_nmos w=4u l=1u ng=4 as=0.6p ad=0.9p ps=5.8u pd=7.6u

* switched gates, about 20 fF on each line: channels formed and removed by
* the buffered 250 MHz square wave on source and drain
XMSWN  sw   vbn  sw   0    sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMSWP  swb  vbp  swb  vddl sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(idle) v(vbn) v(vbp) vddb#branch vip#branch vin#branch
tran 20p 4500n 0 2n
let ibias = -vddb#branch
let iunitp = vip#branch / 9
let iunitn = vin#branch / 4
wrdata bias.txt v(vdd) v(idle) v(vbn) v(vbp) ibias iunitn iunitp
.endc
.end
