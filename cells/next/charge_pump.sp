* ----------------------------------------------------------------------------
* charge_pump.sp  --  coupling capacitors, precharge switches and kicks
* ----------------------------------------------------------------------------
* Junction rule for every MOS: as = ad = W x 0.30u, ps = pd = 2 x (W + 0.30u).
.subckt charge_pump RX A B C OUTB P1S P4S KC P2S KAB VCL VDD VSS

* ----------------------------------------------------------------------------
* Coupling
* ----------------------------------------------------------------------------
* top plate on the gate net
* C_CL 90 fF: k of 0.70 on A with the trim units and the stack gates
XCCL  A     RX     cap_cmim w=7.7u  l=7.7u
* C_CH 45 fF: a smaller C loop settles within PHI1
XCCH  C     RX     cap_cmim w=5.5u  l=5.5u

* ----------------------------------------------------------------------------
* A precharge
* ----------------------------------------------------------------------------
* MN4, stacked minimum pair for low leakage in the low state
* 6u each: A falls below VTN within 100 ps of P4S
XMN4A A     P4S    N4   VSS  sg13_lv_nmos w=6u    l=0.13u as=1.8p  ad=1.8p  ps=12.6u pd=12.6u
XMN4B N4    P4S    VSS  VSS  sg13_lv_nmos w=6u    l=0.13u as=1.8p  ad=1.8p  ps=12.6u pd=12.6u

* MNZ, A to B autozero; L = 0.4u conducts at V_M at slow
* 3u: its resistance stays well below the stack's 1/gm
XMNZ  B     P2S    A    VSS  sg13_lv_nmos w=3u    l=0.4u  as=0.9p  ad=0.9p  ps=6.6u pd=6.6u

* ----------------------------------------------------------------------------
* C precharge
* ----------------------------------------------------------------------------
* NMOS T-switch with a PMOS across it. The NMOS pair passes V_C at slow, where
* V_C is below abs VTP, and the PMOS passes it at fast, where V_C is too high
* for the NMOS. Between pulses the middle node is held at VDD, so both NMOS see
* a negative VGS, and the PMOS gate sits above both terminals.
* NMOS 6u / 0.3u: lower threshold than minimum length for the slow corner
XMCA  C     P1S    MID  VSS  sg13_lv_nmos w=6u    l=0.3u  as=1.8p  ad=1.8p  ps=12.6u pd=12.6u
XMCB  B     P1S    MID  VSS  sg13_lv_nmos w=6u    l=0.3u  as=1.8p  ad=1.8p  ps=12.6u pd=12.6u
XMCM  MID   P1S    VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* MPC 6u: at tt V_C (0.65 V) sits where both NMOS are near cut-off
XMPC  C     P1SB   B    VDD  sg13_lv_pmos w=6u    l=0.13u as=1.8p  ad=1.8p  ps=12.6u pd=12.6u
* local inverter for the PMOS gate, 10 fF of MPC gate within 40 ps
XIPN  P1SB  P1S    VSS  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u
XIPP  P1SB  P1S    VDD  VDD  sg13_lv_pmos w=2u    l=0.13u as=0.6p  ad=0.6p  ps=4.6u pd=4.6u

* MNC holds C at VCL, a replica of V_C, while OUT is low, so the C
* precharge starts near V_C
XMNCA C     OUTB   NC   VSS  sg13_lv_nmos w=1.5u  l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u  $ stacked pair, C to VCL within 300 ps
XMNCB NC    OUTB   VCL  VSS  sg13_lv_nmos w=1.5u  l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u  $ stacked pair, C to VCL within 300 ps

* ----------------------------------------------------------------------------
* Kicks
* ----------------------------------------------------------------------------
* C_KA and C_KC set s_rise and s_fall with the switch charge of MNZ and MCA
XCKA  A     KAB    cap_cmim w=2u    l=2u
XCKC  C     KC     cap_cmim w=2.7u  l=2.7u  $ 11 fF: C about 45 mV above V_C before a fall at tt, after 120 mV of switch injection

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------
CWA   A     VSS    6f
CWC   C     VSS    5f
CWR   RX    VSS    4f
.ends charge_pump
