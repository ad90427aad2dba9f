* pyrecv lane, next core: autozero residual of nets A and C
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/wire.inc

VDD    vdd    0  {vdd}
VDDI   vddi   0  {vddi}
VBENCH vbench 0  {vdd}

* ----------------------------------------------------------------------------
* Schedule (ns)
* ----------------------------------------------------------------------------
*   0-50    RESET from power-up
*   55-63   1-0-1-0 at 500 Mb/s
*   66-76   REFRESH with OUT low
*   80      rise
*   85-95   REFRESH with OUT high
*   100     fall, with 10 ns for its PHI2 where the fall is late
VRSTS  rst_s  0  pwl(0 {vdd} 50n {vdd} 50.05n 0)
VDATS  data   0  pwl(0 0 55n 0 55.05n {vdd} 57n {vdd} 57.05n 0 59n 0 59.05n {vdd} 61n {vdd} 61.05n 0
+                    80n 0 80.05n {vdd} 100n {vdd} 100.05n 0)
VREFS  ref_s  0  pwl(0 0 66n 0 66.05n {vdd} 76n {vdd} 76.05n 0 85n 0 85.05n {vdd} 95n {vdd} 95.05n 0)
XBIN   in     data   vbench 0  sg13g2_buf_2
XBRST  reset  rst_s  vbench 0  sg13g2_buf_2
XBREF  refr   ref_s  vbench 0  sg13g2_buf_2
XTLO   low    vbench 0         sg13g2_tielo
XTHI   high   vbench 0         sg13g2_tiehi

* The receiver's blocks as in cells/receiver.sp, so that the replicas share
* the lane's bias lines.
XDRV   in  reset tx vdd vddi 0                                           driver
XWIRE  tx  rx  0                                                         wire
XBI    low vbn vbp vdd 0                                                 bias
XCP    rx a b c outb p1s p4s kc p2s kab vcl vdd 0                        charge_pump
XTR    a rx high low low vdd 0                                           trim_array
XFS    a b c out outb hold1 hold2 reset tail1 tail2b lim low p4s vcl vbn vbp vdd 0 first_stage
XPG    out reset refr vbn vbp p1s p4s kc p2s kab lim hold1 tail1 hold2 tail2b vdd 0 pulse_gen
XLOAD  outl out vbench 0                                                 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Equilibria from replicas of the first stage
* ----------------------------------------------------------------------------
* V_M: A tied to B, OUT held low by HOLD2, so MP2 is shorted and the keeper off.
* V_C: C tied to B, A at VSS, OUT held high by HOLD1, so the keeper is on.
XVM    nm  nm  low outm outbm low  high low low high high low low vclm vbn vbp vdd 0  first_stage
XVC    low nc  nc  outc outbc high low  low low high low  low low vclc vbn vbp vdd 0  first_stage

* A 1 TOhm shunt on every node lets the slow operating point converge.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(a) v(c) v(xcp.cz) v(p2s) v(nm) v(nc) v(vdd)
tran 20p 110n 0 50p
wrdata autozero.txt v(a) v(c) v(xcp.cz) v(p2s) v(nm) v(nc) v(vdd)
.endc
.end
