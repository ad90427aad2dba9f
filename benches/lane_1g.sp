* pyrecv lane: 200-bit PRBS7 at 1 Gb/s through driver, wire and receiver
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/wire.inc
.include $ROOT/cells/receiver.sp
.include $ROOT/benches/data_1g.inc

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD    vdd    0  {vdd}
VDDI   vddi   0  {vddi}
VBENCH vbench 0  {vdd}

* ----------------------------------------------------------------------------
* Stimulus through standard cells
* ----------------------------------------------------------------------------
VRSTS  rst_s  0  pwl(0 {vdd} 50n {vdd} 50.05n 0)
XBIN   in     data   vbench 0  sg13g2_buf_2
XBRST  reset  rst_s  vbench 0  sg13g2_buf_2
XTLO   low    vbench 0         sg13g2_tielo
XTHI   high   vbench 0         sg13g2_tiehi

* ----------------------------------------------------------------------------
* Lane
* ----------------------------------------------------------------------------
XDRV   in  reset tx vdd vddi 0                           driver
XWIRE  tx  rx  0                                         wire
XRX    rx  out reset low low high low low vdd 0          receiver
XLOAD  outl out vbench 0                                 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(in) v(out) v(vdd)
tran 50p 260n
wrdata lane_1g.txt v(in) v(out) v(vdd)
.endc
.end
