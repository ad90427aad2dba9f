* pyrecv lane: autozero residual of nets A and C against their equilibria
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/wire.inc
.include $ROOT/cells/receiver.sp

VDD    vdd    0  {vdd}
VDDI   vddi   0  {vddi}
VBENCH vbench 0  {vdd}

* ----------------------------------------------------------------------------
* RESET, then 1-0-1-0 at 500 Mb/s
* ----------------------------------------------------------------------------
VRSTS  rst_s  0  pwl(0 {vdd} 20n {vdd} 20.05n 0)
VDATS  data   0  pwl(0 0 25n 0 25.05n {vdd} 27n {vdd} 27.05n 0 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0)
XBIN   in     data   vbench 0  sg13g2_buf_2
XBRST  reset  rst_s  vbench 0  sg13g2_buf_2
XTLO   low    vbench 0         sg13g2_tielo
XTHI   high   vbench 0         sg13g2_tiehi

XDRV   in  reset tx vdd vddi 0                           driver
XWIRE  tx  rx  0                                         wire
XRX    rx  out reset low low high low low vdd 0          receiver
XLOAD  outl out vbench 0                                 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Equilibria from replicas of the first stage
* ----------------------------------------------------------------------------
* V_M: A tied to B, C at VSS, OUT held low by HOLD2 so the keeper is off.
* V_C: C tied to B, A at VSS, OUT held high by HOLD1 so the keeper is on.
XVM    nm  nm  low  outm  outbm  low  high low low high vdd 0   first_stage
XVC    low nc  nc   outc  outbc  high low  low low high vdd 0   first_stage

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(xrx.a) v(xrx.c) v(xrx.za) v(xrx.phi1) v(nm) v(nc) v(vdd)
tran 20p 36n
wrdata autozero.txt v(xrx.a) v(xrx.c) v(xrx.za) v(xrx.phi1) v(nm) v(nc) v(vdd)
.endc
.end
