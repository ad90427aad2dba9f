* ----------------------------------------------------------------------------
* charge_pump.sp  --  coupling capacitors, precharge switches and kicks
* ----------------------------------------------------------------------------
* Junction rule for every MOS: as = ad = W x 0.30u, ps = pd = 2 x (W + 0.30u).
.subckt charge_pump RX A B C OUT OUTB PHI1 ZA CZ IDLE VDD VSS

* switch-gate drivers, local because the switch gates are large
* first stages minimum-ratio, so the pulse generator sees about 3 fF
XD1N  P1N   PHI1   VSS  VSS  sg13_lv_nmos w=0.75u l=0.13u as=0.23p ad=0.23p ps=2.1u pd=2.1u
XD1P  P1N   PHI1   VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
* P1S drives about 50 fF of switch gates
XD2N  P1S   P1N    VSS  VSS  sg13_lv_nmos w=3u    l=0.13u ng=2 as=0.68p ad=0.45p ps=4.8u pd=1.8u
XD2P  P1S   P1N    VDD  VDD  sg13_lv_pmos w=6u    l=0.13u ng=2 as=1.35p ad=0.9p  ps=7.6u pd=2.1u
XD3N  ZN    ZA     VSS  VSS  sg13_lv_nmos w=0.75u l=0.13u as=0.23p ad=0.23p ps=2.1u pd=2.1u
XD3P  ZN    ZA     VDD  VDD  sg13_lv_pmos w=1.5u  l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
* ZS drives MNZ (about 30 fF) and C_KA
XD4N  ZS    ZN     VSS  VSS  sg13_lv_nmos w=2.5u  l=0.13u ng=2 as=0.56p ad=0.38p ps=4.1u pd=1.6u
XD4P  ZS    ZN     VDD  VDD  sg13_lv_pmos w=5u    l=0.13u ng=2 as=1.13p ad=0.75p ps=6.6u pd=1.8u

* C kick edge, one gate after the switch gate so that it lands with the switch off
* KC drives C_KC (12 fF)
XD5N  KC    P1S    VSS  VSS  sg13_lv_nmos w=1.5u  l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
XD5P  KC    P1S    VDD  VDD  sg13_lv_pmos w=3u    l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u

* coupling, top plate on the gate net
* C_CL 64 fF: with the trim units k is about 0.56 on A
XCCL  A     RX     cap_cmim w=6.5u  l=6.5u
* C_CH 64 fF: k_C about 0.57
XCCH  C     RX     cap_cmim w=6.5u  l=6.5u

* MN4 holds A at VSS while OUT is high, so MP1 is fully on before PHI1
* starts and stays on between edges, and every C autozero, after a data rise
* or a refresh, runs with A at VSS. A stacked pair, to leak little in the
* low state.
* 2u each: grounds A from 0.7 V within about 300 ps of the OUT rise, before
* the C switch has closed far; wider pairs leaked A down in the low state
XMN4A A     OUT    N4   VSS  sg13_lv_nmos w=2u    l=0.13u as=0.6p  ad=0.6p  ps=4.6u pd=4.6u
XMN4B N4    OUT    VSS  VSS  sg13_lv_nmos w=2u    l=0.13u as=0.6p  ad=0.6p  ps=4.6u pd=4.6u

* MNZ, A to B autozero; long channel to conduct at V_M at slow
* 6u / 0.4u, two fingers with B on the shared drain to keep B light
XMNZ  B     ZS     A    VSS  sg13_lv_nmos w=6u    l=0.4u  ng=2 ad=0.9p  as=1.8p  pd=3.6u  ps=12.6u

* C to B autozero switch, an NMOS T-switch: a PMOS switch sits in a dead band at
* slow because V_C is below |VTP|. Between pulses the middle node is held at VDD, so
* both NMOS see a negative VGS and C does not leak towards B at VSS.
* 8u / 0.2u each: about 1 kohm for the pair, below the MP2 diode resistance
XMPCA C     P1S    MID  VSS  sg13_lv_nmos w=8u    l=0.2u  ng=2 ad=1.2p  as=2.4p  pd=3.0u  ps=16.6u
XMPCB B     P1S    MID  VSS  sg13_lv_nmos w=8u    l=0.2u  ng=2 ad=1.2p  as=2.4p  pd=3.0u  ps=16.6u
XMPCM MID   P1S    VDD  VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p  ad=0.3p  ps=2.6u pd=2.6u

* MNC holds C at VSS while OUT is low, stacked for low leakage
* 0.5u each: C only has to be held, not moved quickly
XMNCA C     OUTB   NC   VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMNCB NC    OUTB   VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* MNCZ clears C at the start of a refresh, before its PHI1, so that a refresh
* autozero starts from VSS like a data one and ends at the same level. Its
* source is CZB, at VDD between refreshes, so that it holds a negative gate
* voltage and does not leak C down in the high state.
* 3u, in series with the 3u pull-down of CZB: C is within 25 mV of VSS when
* the refresh PHI1 closes the C switch at tt, slow, slow_hot and fast
XCZBN CZB   CZ     VSS  VSS  sg13_lv_nmos w=3u    l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u
XCZBP CZB   CZ     VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMNCZ C     CZ     CZB  VSS  sg13_lv_nmos w=3u    l=0.13u as=0.9p  ad=0.9p  ps=6.6u pd=6.6u

* kicks
* C_KA 2.4 fF plus the channel charge of MNZ: delta_A of about 80 mV at tt
* C_KC 12 fF: C ends about 60 mV above V_C at tt after the T-switch charge and
* the unsettled autozero, which sets the falling threshold near 0.12 V
XCKA  A     ZS     cap_cmim w=1.2u  l=1.2u
XCKC  C     KC     cap_cmim w=2.8u  l=2.8u

* idle steps, A only while OUT is low and C only while OUT is high
* C_IA 9 fF and C_IC 7.5 fF: about 150 mV of IDLE step at 1.2 V
XCIA  A     IAB    cap_cmim w=2.4u  l=2.4u
XCIC  C     ICS    cap_cmim w=2.2u  l=2.2u
* step drivers minimum: the steps are slow and rare
XGA1  IAB   IDLE   GA   VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XGA2  GA    OUTB   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XGA3  IAB   IDLE   VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XGA4  IAB   OUTB   VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XGC1  ICB   IDLE   GC   VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XGC2  GC    OUT    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XGC3  ICB   IDLE   VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XGC4  ICB   OUT    VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XGC5  ICS   ICB    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XGC6  ICS   ICB    VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* estimated wiring
CWA   A     VSS    6f
CWC   C     VSS    5f
CWR   RX    VSS    4f
.ends charge_pump
