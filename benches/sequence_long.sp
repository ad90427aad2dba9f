* pyrecv lane: long idles, constant data and timeout requests with its sequencer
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
* Sequencer and sender in Icarus
* ----------------------------------------------------------------------------
* The bit clock is the only input, at 250 MHz with a bit on each edge.
* Outputs follow the module port order, the phase marker most significant bit
* first. The clock is a pulse source through an adc_bridge, so that Icarus
* only sees edges at time points ngspice has accepted. Its 250 ps ramps cross
* VDD/2 on the 1 ns grid.
VCLK   clk_a 0 pulse(0 {vdd} 0.875n 250p 250p 1.75n 4n)
ACLK   [clk_a] [clk_d] clock_in
.model clock_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
ASCEN  [clk_d]
+      [lane_in_d lane_reset_d refresh_d idle_d ready_d enable_d tx_valid_d
+       phase_4 phase_3 phase_2 phase_1 phase_0]
+      scenario
.model scenario d_cosim (simulation="ivlng"
+                        sim_args=["$ROOT/build/sequencer/scenario_long.vvp"]
+                        delay=1p)
ALANE  [lane_in_d lane_reset_d refresh_d idle_d]
+      [lane_in_b lane_reset_b refresh_b idle_b] lane_out
.model lane_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                           t_rise=50p t_fall=50p)
AFLAG  [ready_d] [ready] flag_out
.model flag_out dac_bridge (out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* ----------------------------------------------------------------------------
* Lane controls through standard cells
* ----------------------------------------------------------------------------
XBIN   in       lane_in_b     vbench 0  sg13g2_buf_2
XBRST  rst_near lane_reset_b  vbench 0  sg13g2_buf_2
XBREF  refresh  refresh_b     vbench 0  sg13g2_buf_2
XBIDL  idle     idle_b        vbench 0  sg13g2_buf_2
XTLO   low      vbench 0      sg13g2_tielo
XTHI   high     vbench 0      sg13g2_tiehi

* RESET reaches the far end about 500 ps late: an RC for the route and a
* buffer to restore its edge.
RSKEW  rst_near rst_route 5k
CSKEW  rst_route 0       140f
XBSKW  rst_far  rst_route vbench 0  sg13g2_buf_2

* ----------------------------------------------------------------------------
* Lane
* ----------------------------------------------------------------------------
XDRV   in  rst_far tx vdd vddi 0                          driver
XWIRE  tx  rx  0                                               wire
XRX    rx  out rst_near refresh idle high low low vdd 0  receiver
XLOAD  outl out vbench 0                                       sg13g2_buf_1

* power-up from these states, every other node at 0 V (uic): the operating
* point with them forced does not converge at slow
.ic v(xrx.a)={vdd} v(xrx.b)=0 v(out)={vdd}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(in) v(out) v(rst_near) v(refresh) v(vdd) v(xrx.a) v(ready)
tran 20p 60.98u 0 1n uic
wrdata sequence.txt v(in) v(out) v(rst_near) v(refresh) v(vdd) v(xrx.a) v(ready)
.endc
.end
