* pyrecv lane: drift of net A and idle current in both held states
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/wire.inc
.include $ROOT/cells/receiver.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD    vdd    0  {vdd}
VDDI   vddi   0  {vddi}
VBENCH vbench 0  {vdd}

* ----------------------------------------------------------------------------
* Schedule (ns)
* ----------------------------------------------------------------------------
*   0-38       RESET from power-up
*   40-50      burst 1010..., ends low
*   50-5050    low state, IDLE low (drift)
*   5050-10050 low state, IDLE high (current, drift)
*   10100      rising edge, high state
*   10100-15100 high state, IDLE low (drift)
*   15100-20100 high state, IDLE high (current, drift)
*   20100-20300 IDLE low, state held
VRSTS  rst_s  0  pwl(0 {vdd} 38n {vdd} 38.05n 0)
VDATS  data   0  pwl(0 0 40n 0 40.05n {vdd} 42n {vdd} 42.05n 0 44n 0 44.05n {vdd} 46n {vdd} 46.05n 0
+                    10100n 0 10100.05n {vdd})
VIDLS  idle_s 0  pwl(0 0 5050n 0 5050.05n {vdd} 10050n {vdd} 10050.05n 0
+                    15100n 0 15100.05n {vdd} 20100n {vdd} 20100.05n 0)
XBIN   in     data   vbench 0  sg13g2_buf_2
XBRST  reset  rst_s  vbench 0  sg13g2_buf_2
XBIDL  idle   idle_s vbench 0  sg13g2_buf_2
XTLO   low    vbench 0         sg13g2_tielo
XTHI   high   vbench 0         sg13g2_tiehi

* ----------------------------------------------------------------------------
* Lane
* ----------------------------------------------------------------------------
XDRV   in  reset tx vdd vddi 0                           driver
XWIRE  tx  rx  0                                         wire
XRX    rx  out reset low idle high low low vdd 0         receiver
XLOAD  outl out vbench 0                                 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(xrx.a) v(out) v(idle) v(vdd) v(vddi) vdd#branch vddi#branch
tran 50p 20300n 0 1n
let ivdd = -vdd#branch
let ivddi = -vddi#branch
wrdata idle.txt v(xrx.a) v(out) v(idle) v(vdd) v(vddi) ivdd ivddi
.endc
.end
