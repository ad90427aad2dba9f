* ---------------------------------------------------------------------------
* driver.sp  --  low-swing lane driver with reset gating
* ---------------------------------------------------------------------------

* Diffusion for every device, whatever its finger count:
* ad = as = W x 0.30u and pd = ps = 2 x (W + 0.30u). This overstates the
* shared diffusions of fingered devices, which leaves some margin for layout.

.subckt driver IN RESET TX VDD VDDI VSS

* ---------------------------------------------------------------------------
* Reset gating
* ---------------------------------------------------------------------------
XMNRES   reset_n  RESET    VSS      VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   ad=0.15p  as=0.15p  pd=1.6u   ps=1.6u   $ static, minimum
XMPRES   reset_n  RESET    VDD      VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1   ad=0.3p   as=0.3p   pd=2.6u   ps=2.6u   $ lifts the footer gate within a few hundred ps at wake

* The footer is shared by both input NANDs. It is made wide so that the input
* devices behave almost like plain inverters, and its gate is static, so the
* width costs area but no switching energy.
XMNFOOT  foot     reset_n  VSS      VSS  sg13_lv_nmos  w=24u    l=0.13u  ng=12  ad=7.2p   as=7.2p   pd=48.6u  ps=48.6u  $ about 5x the input NMOS it serves

* ---------------------------------------------------------------------------
* Predriver
* ---------------------------------------------------------------------------
* down is NAND(IN, reset_n) skewed for a fast rise, which turns on MND and
* pulls up low on a falling IN.
XMNDIN   down     IN       foot     VSS  sg13_lv_nmos  w=2.2u   l=0.13u  ng=2   ad=0.66p  as=0.66p  pd=5u     ps=5u     $ releases MND and MNUP ahead of the up rise
XMPDIN   down     IN       VDD      VDD  sg13_lv_pmos  w=5.2u   l=0.13u  ng=3   ad=1.56p  as=1.56p  pd=11u    ps=11u    $ falling-edge path, strong
XMPDRES  down     reset_n  VDD      VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   ad=0.15p  as=0.15p  pd=1.6u   ps=1.6u   $ holds down high in reset only

* up_n is the same function skewed for a fast fall, which drives only the
* PMOS of the up stage.
XMNUIN   up_n     IN       foot     VSS  sg13_lv_nmos  w=4.8u   l=0.13u  ng=3   ad=1.44p  as=1.44p  pd=10.2u  ps=10.2u  $ rising-edge path, strong
XMPUIN   up_n     IN       VDD      VDD  sg13_lv_pmos  w=1.8u   l=0.13u  ng=1   ad=0.54p  as=0.54p  pd=4.2u   ps=4.2u   $ turns MPUP off on a falling IN
XMPURES  up_n     reset_n  VDD      VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   ad=0.15p  as=0.15p  pd=1.6u   ps=1.6u   $ holds up_n high in reset only

* The up stage takes its PMOS and NMOS gates from different nodes, so each
* edge of up follows the faster of the two NANDs.
XMPUP    up       up_n     VDD      VDD  sg13_lv_pmos  w=9u     l=0.13u  ng=5   ad=2.7p   as=2.7p   pd=18.6u  ps=18.6u  $ MNU gate to VDD in about 35 ps at slow
XMNUP    up       down     VSS      VSS  sg13_lv_nmos  w=2.4u   l=0.13u  ng=2   ad=0.72p  as=0.72p  pd=5.4u   ps=5.4u   $ larger loads down and slows the falling edge

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
XMNU     VDDI     up       TX       VSS  sg13_lv_nmos  w=16u    l=0.13u  ng=8   ad=4.8p   as=4.8p   pd=32.6u  ps=32.6u  $ source follower, sets the rising edge and settling
XMND     TX       down     VSS      VSS  sg13_lv_nmos  w=7u     l=0.13u  ng=4   ad=2.1p   as=2.1p   pd=14.6u  ps=14.6u  $ full gate drive, half the MNU width suffices

.ends driver
