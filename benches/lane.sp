* pyrecv lane: 200-bit PRBS7 at 500 Mb/s through driver, wire and receiver
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/wire.inc
.include $ROOT/benches/data_500m.inc

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VDD and VDDI feed the lane alone, so their currents are the lane's energy.
* Each block of the lane takes VDD through its own meter.
VDD    vdd    0       {vdd}
VDDI   vddi   0       {vddi}
VBENCH vbench 0       {vdd}
VMDRV  vdd    vdd_drv 0
VMPG   vdd    vdd_pg  0
VMCP   vdd    vdd_cp  0
VMTR   vdd    vdd_tr  0
VMFS   vdd    vdd_fs  0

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
* The receiver's blocks are connected as in cells/receiver.sp, which a unit
* test compares with this list.
XDRV   in  reset tx vdd_drv vddi 0                                          driver
XWIRE  tx  rx  0                                                            wire
XCP    rx a b c out outb phi1 za cz low vdd_cp 0                            charge_pump
XTR    a rx high low low vdd_tr 0                                           trim_array
XFS    a b c out outb hold1 hold2 reset tail1 tail2b vdd_fs 0               first_stage
XPG    out reset low phi1 cz hold1 hold1b tail1 za hold2 tail2b vdd_pg 0 pulse_gen
XLOAD  outl out vbench 0                                                    sg13g2_buf_1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(in) v(out) v(rx) v(a) v(b) v(c) v(xcp.p1s) v(xcp.zs) v(hold1) v(vdd) v(vddi)
+    vdd#branch vddi#branch vmdrv#branch vmpg#branch vmcp#branch vmtr#branch vmfs#branch
tran 100p 460n
let ivdd = -vdd#branch
let ivddi = -vddi#branch
wrdata lane.txt v(in) v(out) v(rx) v(a) v(b) v(c) v(xcp.p1s) v(xcp.zs) v(hold1) v(vdd) v(vddi) ivdd ivddi
+      vmdrv#branch vmpg#branch vmcp#branch vmtr#branch vmfs#branch
.endc
.end
