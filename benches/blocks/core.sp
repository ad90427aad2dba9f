* pyrecv core: charge pump and first stage with stand-in pulses and bias
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/wire.inc
.include $ROOT/cells/driver.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Edges of IN, the two refresh starts (tl low state, th high state) and the
* stand-in pulse timing. P1S and P2S rise with OUT and end tsw + tph after the
* IN edge, so tsw is set per supply to the IN-to-switch delay of that corner.
* The LIM tap is ttap after tsw, and the kicks and tails follow the switch
* windows by tdt, which covers the stand-in's own gate delays.
.param ew   = 40p
.param trst = 10n
.param tr1  = 12n
.param tf1  = 14n
.param tr2  = 16n
.param tf2  = 18n
.param tl   = 21n
.param tr3  = 24n
.param th   = 27n
.param tf3  = 30n
.param tsw  = {vdd < 1.1 ? 1.0n : (vdd > 1.3 ? 0.55n : 0.75n)}
.param tph  = 0.6n
.param ttap = 0.25n
.param tp4  = 0.15n
.param tdt  = 250p
.param ttl  = 100p
.param iu   = 5u
.param step = 20m

VDD    vdd    0  {vdd}
VDDF   vddf   0  {vdd}
VDDI   vddi   0  {vddi}
VBENCH vbench 0  {vdd}
XTLO   low    vbench 0   sg13g2_tielo
XTHI   high   vbench 0   sg13g2_tiehi

* ----------------------------------------------------------------------------
* Bias stand-in
* ----------------------------------------------------------------------------
IBN    vdd   vbn   {iu}
XBN    vbn   vbn   0    0    sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
IBP    vbp   0     {iu}
XBP    vbp   vbp   vdd  vdd  sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
CBN    vbn   0     2p
CBP    vbp   vdd   2p

* ----------------------------------------------------------------------------
* Pulse generator stand-in
* ----------------------------------------------------------------------------
VRST    s_rst  0  pwl(0 {vdd} {trst} {vdd} {trst+ew} 0)
VDATA   s_data 0  pwl(0 0 {tr1} 0 {tr1+ew} {vdd} {tf1} {vdd} {tf1+ew} 0 {tr2} 0 {tr2+ew} {vdd} {tf2} {vdd} {tf2+ew} 0 {tr3} 0 {tr3+ew} {vdd} {tf3} {vdd} {tf3+ew} 0)
VWP1    s_wp1  0  pwl(0 0 {tr1} 0 {tr1+ew} {vdd} {tr1+tsw+tph} {vdd} {tr1+tsw+tph+ew} 0 {tr2} 0 {tr2+ew} {vdd} {tr2+tsw+tph} {vdd} {tr2+tsw+tph+ew} 0 {tr3} 0 {tr3+ew} {vdd} {tr3+tsw+tph} {vdd} {tr3+tsw+tph+ew} 0 {th} 0 {th+ew} {vdd} {th+tph} {vdd} {th+tph+ew} 0)
VWH1    s_wh1  0  pwl(0 0 {tr1} 0 {tr1+ew} {vdd} {tr1+tsw+tph+tdt+ttl} {vdd} {tr1+tsw+tph+tdt+ttl+ew} 0 {tr2} 0 {tr2+ew} {vdd} {tr2+tsw+tph+tdt+ttl} {vdd} {tr2+tsw+tph+tdt+ttl+ew} 0 {tr3} 0 {tr3+ew} {vdd} {tr3+tsw+tph+tdt+ttl} {vdd} {tr3+tsw+tph+tdt+ttl+ew} 0 {th} 0 {th+ew} {vdd} {th+tph+tdt+ttl} {vdd} {th+tph+tdt+ttl+ew} 0)
VTAIL1  s_tail1 0  pwl(0 0 {tr1+tsw+tph+tdt} 0 {tr1+tsw+tph+tdt+ew} {vdd} {tr1+tsw+tph+tdt+ttl} {vdd} {tr1+tsw+tph+tdt+ttl+ew} 0 {tr2+tsw+tph+tdt} 0 {tr2+tsw+tph+tdt+ew} {vdd} {tr2+tsw+tph+tdt+ttl} {vdd} {tr2+tsw+tph+tdt+ttl+ew} 0 {tr3+tsw+tph+tdt} 0 {tr3+tsw+tph+tdt+ew} {vdd} {tr3+tsw+tph+tdt+ttl} {vdd} {tr3+tsw+tph+tdt+ttl+ew} 0 {th+tph+tdt} 0 {th+tph+tdt+ew} {vdd} {th+tph+tdt+ttl} {vdd} {th+tph+tdt+ttl+ew} 0)
VKC     s_kc   0  pwl(0 0 {tr1+tsw+tph+tdt} 0 {tr1+tsw+tph+tdt+ew} {vdd} {tf1+tsw+tph/2} {vdd} {tf1+tsw+tph/2+ew} 0 {tr2+tsw+tph+tdt} 0 {tr2+tsw+tph+tdt+ew} {vdd} {tf2+tsw+tph/2} {vdd} {tf2+tsw+tph/2+ew} 0 {tr3+tsw+tph+tdt} 0 {tr3+tsw+tph+tdt+ew} {vdd} {th+tdt} {vdd} {th+tdt+ew} 0 {th+tph+tdt} 0 {th+tph+tdt+ew} {vdd} {tf3+tsw+tph/2} {vdd} {tf3+tsw+tph/2+ew} 0)
VKAB    s_kab  0  pwl(0 {vdd} {trst+tdt} {vdd} {trst+tdt+ew} 0 {tr1+tsw+tph/2} 0 {tr1+tsw+tph/2+ew} {vdd} {tf1+tsw+tph+tdt} {vdd} {tf1+tsw+tph+tdt+ew} 0 {tr2+tsw+tph/2} 0 {tr2+tsw+tph/2+ew} {vdd} {tf2+tsw+tph+tdt} {vdd} {tf2+tsw+tph+tdt+ew} 0 {tl+tdt} 0 {tl+tdt+ew} {vdd} {tl+tp4+tph+tdt} {vdd} {tl+tp4+tph+tdt+ew} 0 {tr3+tsw+tph/2} 0 {tr3+tsw+tph/2+ew} {vdd} {tf3+tsw+tph+tdt} {vdd} {tf3+tsw+tph+tdt+ew} 0)
VWP2    s_wp2  0  pwl(0 0 {tf1} 0 {tf1+ew} {vdd} {tf1+tsw+tph} {vdd} {tf1+tsw+tph+ew} 0 {tf2} 0 {tf2+ew} {vdd} {tf2+tsw+tph} {vdd} {tf2+tsw+tph+ew} 0 {tl+tp4} 0 {tl+tp4+ew} {vdd} {tl+tp4+tph} {vdd} {tl+tp4+tph+ew} 0 {tf3} 0 {tf3+ew} {vdd} {tf3+tsw+tph} {vdd} {tf3+tsw+tph+ew} 0)
VWH2    s_wh2  0  pwl(0 {vdd} {trst+tdt+ttl} {vdd} {trst+tdt+ttl+ew} 0 {tf1} 0 {tf1+ew} {vdd} {tf1+tsw+tph+tdt+ttl} {vdd} {tf1+tsw+tph+tdt+ttl+ew} 0 {tf2} 0 {tf2+ew} {vdd} {tf2+tsw+tph+tdt+ttl} {vdd} {tf2+tsw+tph+tdt+ttl+ew} 0 {tl} 0 {tl+ew} {vdd} {tl+tp4+tph+tdt+ttl} {vdd} {tl+tp4+tph+tdt+ttl+ew} 0 {tf3} 0 {tf3+ew} {vdd} {tf3+tsw+tph+tdt+ttl} {vdd} {tf3+tsw+tph+tdt+ttl+ew} 0)
VTAIL2  s_tail2 0  pwl(0 {vdd} {trst+tdt} {vdd} {trst+tdt+ew} 0 {trst+tdt+ttl} 0 {trst+tdt+ttl+ew} {vdd} {tf1+tsw+tph+tdt} {vdd} {tf1+tsw+tph+tdt+ew} 0 {tf1+tsw+tph+tdt+ttl} 0 {tf1+tsw+tph+tdt+ttl+ew} {vdd} {tf2+tsw+tph+tdt} {vdd} {tf2+tsw+tph+tdt+ew} 0 {tf2+tsw+tph+tdt+ttl} 0 {tf2+tsw+tph+tdt+ttl+ew} {vdd} {tl+tp4+tph+tdt} {vdd} {tl+tp4+tph+tdt+ew} 0 {tl+tp4+tph+tdt+ttl} 0 {tl+tp4+tph+tdt+ttl+ew} {vdd} {tf3+tsw+tph+tdt} {vdd} {tf3+tsw+tph+tdt+ew} 0 {tf3+tsw+tph+tdt+ttl} 0 {tf3+tsw+tph+tdt+ttl+ew} {vdd})
VWLB    s_wlb  0  pwl(0 0 {tf1} 0 {tf1+ew} {vdd} {tf1+tsw+ttap} {vdd} {tf1+tsw+ttap+ew} 0 {tf2} 0 {tf2+ew} {vdd} {tf2+tsw+ttap} {vdd} {tf2+tsw+ttap+ew} 0 {tl} 0 {tl+ew} {vdd} {tl+tp4+ttap} {vdd} {tl+tp4+ttap+ew} 0 {tf3} 0 {tf3+ew} {vdd} {tf3+tsw+ttap} {vdd} {tf3+tsw+ttap+ew} 0)
VWP4    s_wp4  0  pwl(0 0 {tl} 0 {tl+ew} {vdd} {tl+tp4} {vdd} {tl+tp4+ew} 0)

XBRST  rst    s_rst   vbench 0  sg13g2_buf_2
XBDAT  in     s_data  vbench 0  sg13g2_buf_2
XBWP1  wp1    s_wp1   vbench 0  sg13g2_buf_1
XBWH1  wh1    s_wh1   vbench 0  sg13g2_buf_1
XBT1   tail1  s_tail1 vbench 0  sg13g2_buf_2
XBKC   kc     s_kc    vbench 0  sg13g2_buf_2
XBKAB  kab    s_kab   vbench 0  sg13g2_buf_2
XBWP2  wp2    s_wp2   vbench 0  sg13g2_buf_1
XBWH2  wh2    s_wh2   vbench 0  sg13g2_buf_1
XBT2   tail2b s_tail2 vbench 0  sg13g2_buf_2
XBWLB  wlb    s_wlb   vbench 0  sg13g2_buf_1
XBWP4  wp4    s_wp4   vbench 0  sg13g2_buf_1

* switch and hold edges follow OUT, as in the pulse generator
XGP1   p1s    out     wp1    vbench 0  sg13g2_and2_2
XGP2A  p2d    outb    wp2    vbench 0  sg13g2_and2_1
XGP2   p2s    p2d     rst    vbench 0  sg13g2_or2_2
XGP4   p4s    p1s     wp4    vbench 0  sg13g2_or2_1
XGH1   hold1  out     wh1    vbench 0  sg13g2_and2_1
XGH2   hold2  outb    wh2    vbench 0  sg13g2_and2_1
XGLIM  lim    out     wlb    vbench 0  sg13g2_nor2_1

* ----------------------------------------------------------------------------
* Lane front end and receiver core
* ----------------------------------------------------------------------------
XDRV   in  rst  tx vdd vddi 0                                       driver
XWIRE  tx  rx   0                                                   wire
XCP  rx  a  b  c  outb  p1s  p4s  kc  p2s  kab  vcl  vdd  0  charge_pump
XTR    a   rx high low low vdd 0                                    trim_array
XFS  a  b  c  out  outb  hold1  hold2  rst  tail1  tail2b  lim  low  p4s  vcl  vbn  vbp  vddf  0  first_stage
XLOAD  outl out vbench 0                                            sg13g2_buf_1

* ----------------------------------------------------------------------------
* Equilibria
* ----------------------------------------------------------------------------
* V_M: A tied to B, C at VSS, limit closed, OUT held low
* V_C: C tied to B, A at VSS, limit bypassed, OUT held high
XVM  vm  vm  low  om  obm  low  high  low  low  high  high  low  low  vcl_vm  vbn  vbp  vdd  0  first_stage
XVC  low  vc  vc  oc  obc  high  low  low  low  high  low  low  low  vcl_vc  vbn  vbp  vdd  0  first_stage

* ----------------------------------------------------------------------------
* Coupling ratios
* ----------------------------------------------------------------------------
* Copies of the core held in each state, with a small RX step and no pulses.
VKR    rxk   0   pwl(0 0 2n 0 2.05n {step})
XCPL  rxk  al  bl  cl  obl  low  low  low  low  high  vcl_cpl  vdd  0  charge_pump
XTRL   al  rxk high low low vdd 0                                   trim_array
XFSL  al  bl  cl  ol  obl  low  low  low  low  low  high  low  low  vcl_fsl  vbn  vbp  vdd  0  first_stage
VAL    avl   0   pwl(0 {vdd} 1n {vdd} 1.1n 0)
XSWL   al  avl vml 0  sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XVML  vml  vml  low  o2  ob2  low  high  low  low  high  high  low  low  vcl_vml  vbn  vbp  vdd  0  first_stage
VCLH   chs   0   pwl(0 {vdd} 1n {vdd} 1.1n 0)
XCPH  rxk  ah  bh  ch  obh  low  low  low  low  high  vcl_cph  vdd  0  charge_pump
XTRH   ah  rxk high low low vdd 0                                   trim_array
XFSH  ah  bh  ch  oh  obh  low  low  low  high  high  low  low  low  vcl_fsh  vbn  vbp  vdd  0  first_stage
XSWH   ch  chs vch 0  sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XVCH  low  vch  vch  o3  ob3  high  low  low  low  high  low  low  low  vcl_vch  vbn  vbp  vdd  0  first_stage
VAH    ah    0   0

.options method=gear reltol=1e-4
.tran 5p 33n
.meas tran a_k0 find v(al) at=1.95n
.meas tran a_k1 find v(al) at=2.6n
.meas tran c_k0 find v(ch) at=1.95n
.meas tran c_k1 find v(ch) at=2.6n
.meas tran v_m find v(vm) at=5n
.meas tran v_c find v(vc) at=5n
.meas tran rx_r1 when v(rx)={vddi/2} rise=1 from={tr1}
.meas tran out_r1 when v(out)={vdd/2} rise=1 from={tr1}
.meas tran rx_f1 when v(rx)={vddi/2} fall=1 from={tf1}
.meas tran out_f1 when v(out)={vdd/2} fall=1 from={tf1}
.meas tran rx_r2 when v(rx)={vddi/2} rise=1 from={tr2}
.meas tran out_r2 when v(out)={vdd/2} rise=1 from={tr2}
.meas tran rx_f2 when v(rx)={vddi/2} fall=1 from={tf2}
.meas tran out_f2 when v(out)={vdd/2} fall=1 from={tf2}
.meas tran rx_r3 when v(rx)={vddi/2} rise=1 from={tr3}
.meas tran out_r3 when v(out)={vdd/2} rise=1 from={tr3}
.meas tran rx_f3 when v(rx)={vddi/2} fall=1 from={tf3}
.meas tran out_f3 when v(out)={vdd/2} fall=1 from={tf3}
.meas tran p1_on  when v(p1s)={vdd/2} rise=1 from={tr2}
.meas tran p1_off when v(p1s)={vdd/2} fall=1 from={tr2}
.meas tran p2_on  when v(p2s)={vdd/2} rise=1 from={tf1}
.meas tran p2_off when v(p2s)={vdd/2} fall=1 from={tf1}
.meas tran lim_up when v(lim)={vdd/2} rise=1 from={tf1}
.meas tran a_z_rst find v(a) when v(p2s)={vdd/2} fall=1 from=1n
.meas tran a_z_dat find v(a) when v(p2s)={vdd/2} fall=1 from={tf2}
.meas tran a_z_ref find v(a) when v(p2s)={vdd/2} fall=1 from={tl}
.meas tran c_z_dat find v(c) when v(p1s)={vdd/2} fall=1 from={tr1}
.meas tran c_z_ref find v(c) when v(p1s)={vdd/2} fall=1 from={th}
.meas tran a_pre_rst find v(a) at={tr1-100p}
.meas tran a_pre_dat find v(a) at={tr2-100p}
.meas tran a_pre_ref find v(a) at={tr3-100p}
.meas tran c_pre_dat find v(c) at={tf1-100p}
.meas tran c_pre_ref find v(c) at={tf3-100p}
.meas tran i_lo avg i(vddf) from={tr2-600p} to={tr2-100p}
.meas tran i_hi avg i(vddf) from={tf2-600p} to={tf2-100p}
.control
set num_threads=1
save v(rx) v(a) v(b) v(c) v(out) v(p1s) v(p2s) v(p4s) v(lim) v(kc) v(kab) v(hold1) v(hold2) v(vm) v(vc) i(vddf)
+ v(al) v(vml) v(ch) v(vch) v(rxk) v(tail1) v(tail2b)
run

* coupling ratios from the 20 mV step at 2 ns
let k   = (a_k1 - a_k0) / 0.02
let k_c = (c_k1 - c_k0) / 0.02

* equilibria

* receiver delay, RX 50% to OUT 50%
let delay_rise_after_reset_ps   = (out_r1 - rx_r1) * 1e12
let delay_fall_ps               = (out_f1 - rx_f1) * 1e12
let delay_rise_after_data_ps    = (out_r2 - rx_r2) * 1e12
let delay_fall_2_ps             = (out_f2 - rx_f2) * 1e12
let delay_rise_after_refresh_ps = (out_r3 - rx_r3) * 1e12
let delay_fall_after_refresh_ps = (out_f3 - rx_f3) * 1e12

* switch phases and their start after the OUT edge
let p1s_phase_ps = (p1_off - p1_on) * 1e12
let p2s_phase_ps = (p2_off - p2_on) * 1e12
let p1s_start_ps = (p1_on - out_r2) * 1e12
let p2s_start_ps = (p2_on - out_f1) * 1e12
let lim_tap_ps   = (lim_up - p2_on) * 1e12

* autozero residuals at the switch opening
let residual_a_reset_mv   = (a_z_rst - v_m) * 1000
let residual_a_data_mv    = (a_z_dat - v_m) * 1000
let residual_a_refresh_mv = (a_z_ref - v_m) * 1000
let residual_c_data_mv    = (c_z_dat - v_c) * 1000
let residual_c_refresh_mv = (c_z_ref - v_c) * 1000

* precharge levels 100 ps before the next IN edge

let delta_a_mv = (v_m - a_pre_dat) * 1000
let delta_c_mv = (c_pre_dat - v_c) * 1000
let s_rise_mv  = delta_a_mv / k
let s_fall_mv  = delta_c_mv / k_c
let a_pre_reset_mv   = (a_pre_rst - v_m) * 1000
let a_pre_data_mv    = (a_pre_dat - v_m) * 1000
let a_pre_refresh_mv = (a_pre_ref - v_m) * 1000
let c_pre_data_mv    = (c_pre_dat - v_c) * 1000
let c_pre_refresh_mv = (c_pre_ref - v_c) * 1000

* first stage supply current between edges
let stack_low_ua  = -i_lo * 1e6
let stack_high_ua = -i_hi * 1e6

print k k_c v_m v_c
print delay_rise_after_reset_ps delay_fall_ps delay_rise_after_data_ps delay_fall_2_ps delay_rise_after_refresh_ps delay_fall_after_refresh_ps
print p1s_phase_ps p2s_phase_ps p1s_start_ps p2s_start_ps lim_tap_ps
print residual_a_reset_mv residual_a_data_mv residual_a_refresh_mv residual_c_data_mv residual_c_refresh_mv
print a_pre_reset_mv a_pre_data_mv a_pre_refresh_mv c_pre_data_mv c_pre_refresh_mv
print delta_a_mv delta_c_mv s_rise_mv s_fall_mv stack_low_ua stack_high_ua
wrdata core.txt v(rx) v(a) v(b) v(c) v(out) v(p1s) v(p2s) v(lim) v(kc) v(kab) v(hold1) v(hold2) v(vm) v(vc) i(vddf)
.endc
.end
