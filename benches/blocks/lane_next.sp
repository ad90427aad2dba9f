* pyrecv lane with the next receiver core: 200-bit PRBS7 at 500 Mb/s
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
VMBI   vdd    vdd_bi  0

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
* The receiver's blocks are connected as in cells/next/receiver.sp.
XDRV   in  reset tx vdd_drv vddi 0                                          driver
XWIRE  tx  rx  0                                                            wire
XBI    low vbn vbp vdd_bi 0                                                 bias
XCP    rx a b c outb p1s p4s kc p2s kab vcl vdd_cp 0                            charge_pump
XTR    a rx high low low vdd_tr 0                                           trim_array
XFS    a b c out outb hold1 hold2 reset tail1 tail2b lim low p4s vcl vbn vbp vdd_fs 0 first_stage
XPG    out reset low vbn vbp p1s p4s kc p2s kab lim hold1 tail1 hold2 tail2b vdd_pg 0 pulse_gen
XLOAD  outl out vbench 0                                                    sg13g2_buf_1

* ----------------------------------------------------------------------------
* Trip points on the lane's own bias
* ----------------------------------------------------------------------------
* V_M: A tied to B, C at VSS, OUT held low
* V_C: C tied to B, A at VSS, OUT held high
XVM    vm  vm  low  om  obm  low  high low low high high low low vclm vbn vbp vbench 0  first_stage
XVC    low vc  vc   oc  obc  high low  low low high low  low low vclc vbn vbp vbench 0  first_stage

* A 1 TOhm shunt on every node lets the slow operating point converge.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(vm) v(vc) v(vcl) v(in) v(out) v(rx) v(a) v(b) v(c) v(p1s) v(p2s) v(hold1) v(vdd) v(vddi)
+    vdd#branch vddi#branch vmdrv#branch vmpg#branch vmcp#branch vmtr#branch vmfs#branch vmbi#branch
+    v(p4s) v(kc) v(kab) v(hold2) v(tail1) v(tail2b) v(vbn) v(vbp) v(outb) v(xfs.t) v(xfs.m) v(xfs.foot) v(xfs.f) v(xcp.cz) v(xfs.kx) v(xfs.bn)
tran 100p 460n
let ivdd = -vdd#branch
let ivddi = -vddi#branch
meas tran q_bias integ vmbi#branch from=55n to=455n
let energy_bias_fj = q_bias * v(vdd)[0] * 1e15 / 200
meas tran v_m find v(vm) at=60n
meas tran v_c find v(vc) at=60n
meas tran v_cl find v(vcl) at=60n
print energy_bias_fj
wrdata lane.txt v(in) v(out) v(rx) v(a) v(b) v(c) v(p1s) v(p2s) v(hold1) v(vdd) v(vddi) ivdd ivddi
+      vmdrv#branch vmpg#branch vmcp#branch vmtr#branch vmfs#branch
wrdata detail.txt v(p4s) v(kc) v(kab) v(hold2) v(tail1) v(tail2b) v(vbn) v(vbp) v(outb) vmbi#branch v(xfs.t) v(xfs.m) v(xfs.foot) v(xfs.f) v(xcp.cz) v(xfs.kx) v(xfs.bn)
.endc
.end
