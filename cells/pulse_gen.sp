* ----------------------------------------------------------------------------
* pulse_gen.sp  --  self-timed switch, hold and tail pulses
* ----------------------------------------------------------------------------
* Junction rule for every MOS: as = ad = W x 0.30u, ps = pd = 2 x (W + 0.30u).
.subckt pulse_gen OUT RESET REFRESH PHI1 CZ HOLD1 HOLD1B TAIL1 ZA HOLD2 TAIL2B VDD VSS

* ------------------------------------------------------- data delay line --
* input inverter, minimum to keep the load on OUT low
XOBFN  OUTB    OUT      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XOBFP  OUTB    OUT      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
* switch-phase stages, L = 0.6u for about 450 ps of switch phase at tt, which the
* C precharge needs. The wider device in each speeds up the OUT-rising edge,
* which passes one more gate on its way to PHI1 than the falling edge does to ZA.
XDL1N  DL1     OUTB     VSS     VSS  sg13_lv_nmos w=0.15u l=0.6u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XDL1P  DL1     OUTB     VDD     VDD  sg13_lv_pmos w=0.18u l=0.6u  as=0.054p ad=0.054p ps=0.96u pd=0.96u
XDL2N  DL2     DL1      VSS     VSS  sg13_lv_nmos w=0.18u l=0.6u  as=0.054p ad=0.054p ps=0.96u pd=0.96u
XDL2P  DL2     DL1      VDD     VDD  sg13_lv_pmos w=0.15u l=0.6u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u
* sharpener
XD1N   D1      DL2      VSS     VSS  sg13_lv_nmos w=0.35u l=0.13u as=0.105p ad=0.105p ps=1.3u  pd=1.3u
XD1P   D1      DL2      VDD     VDD  sg13_lv_pmos w=0.7u  l=0.13u as=0.21p  ad=0.21p  ps=2u    pd=2u
* D1B carries the wide ZA devices, D1X only the X gate, so PHI1 is not slowed by ZA.
XD1BN  D1B     D1       VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u
XD1BP  D1B     D1       VDD     VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p   ad=0.3p   ps=2.6u  pd=2.6u
XD1XN  D1X     D1       VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XD1XP  D1X     D1       VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u
* tail section, ends HOLD2
XTL1N  TL1     D1       VSS     VSS  sg13_lv_nmos w=0.15u l=0.2u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XTL1P  TL1     D1       VDD     VDD  sg13_lv_pmos w=0.15u l=0.2u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XTL2N  TL2     TL1      VSS     VSS  sg13_lv_nmos w=0.15u l=0.2u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XTL2P  TL2     TL1      VDD     VDD  sg13_lv_pmos w=0.15u l=0.2u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XD2BN  D2B     TL2      VSS     VSS  sg13_lv_nmos w=0.35u l=0.13u as=0.105p ad=0.105p ps=1.3u  pd=1.3u
XD2BP  D2B     TL2      VDD     VDD  sg13_lv_pmos w=0.7u  l=0.13u as=0.21p  ad=0.21p  ps=2u    pd=2u
* HOLD1 taps the tail section halfway because its latch path adds two gates.
* D1HB and D1HC delay the end of HOLD1 and TAIL1 by the two stages that XTD
* delays the start of TAIL1, so the tail still takes B to VSS before OUT is
* released.
XD1HAN D1HA    TL1      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XD1HAP D1HA    TL1      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XD1HBN D1HB    D1HA     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XD1HBP D1HB    D1HA     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XD1HCN D1HC    D1HB     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XD1HCP D1HC    D1HB     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XD1HN  D1H     D1HC     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XD1HP  D1H     D1HC     VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u

* ---------------------------------------------------------- refresh line --
* copy of the data line, with a longer channel to match the data pulse width
XRFBN  REFB    REFRESH  VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XRFBP  REFB    REFRESH  VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
* The refresh PHI1 starts one clear stage after REFRESH: while RDA, long and
* loaded by the CZ gate, is still low, CZ clears C (charge_pump MNCZ) and
* HOLD1, which starts from REFRESH at once, holds OUT. RDB then starts the
* line. HOLD1 leads the C switch by 1.1 ns at tt and 1.8 ns at slow_hot, well
* inside the 10 ns REFRESH pulse of the sequencer, which also ends RW through
* the same stage.
XRDAN  RDA     REFB     VSS     VSS  sg13_lv_nmos w=0.15u l=0.8u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XRDAP  RDA     REFB     VDD     VDD  sg13_lv_pmos w=0.18u l=0.8u  as=0.054p ad=0.054p ps=0.96u pd=0.96u
XRDBN  RDB     RDA      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XRDBP  RDB     RDA      VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u
* CZ = RH and not RDA, from RHB so that it starts with HOLD1; PMOS wide to
* drive the 6 fF of MNCZ and CZB gates in the charge pump
XCZN1  CZ      RHB      VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u
XCZN2  CZ      RDA      VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u
XCZP1  CZ      RHB      CZQ     VDD  sg13_lv_pmos w=3u    l=0.13u as=0.9p   ad=0.9p   ps=6.6u  pd=6.6u
XCZP2  CZQ     RDA      VDD     VDD  sg13_lv_pmos w=3u    l=0.13u as=0.9p   ad=0.9p   ps=6.6u  pd=6.6u
XRL1N  RL1     RDB      VSS     VSS  sg13_lv_nmos w=0.15u l=0.75u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XRL1P  RL1     RDB      VDD     VDD  sg13_lv_pmos w=0.18u l=0.75u as=0.054p ad=0.054p ps=0.96u pd=0.96u
XRL2N  RL2     RL1      VSS     VSS  sg13_lv_nmos w=0.18u l=0.75u as=0.054p ad=0.054p ps=0.96u pd=0.96u
XRL2P  RL2     RL1      VDD     VDD  sg13_lv_pmos w=0.15u l=0.75u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XR1N   R1      RL2      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XR1P   R1      RL2      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XRT1N  RT1     R1       VSS     VSS  sg13_lv_nmos w=0.15u l=0.2u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XRT1P  RT1     R1       VDD     VDD  sg13_lv_pmos w=0.15u l=0.2u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XRT2N  RT2     RT1      VSS     VSS  sg13_lv_nmos w=0.15u l=0.2u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XRT2P  RT2     RT1      VDD     VDD  sg13_lv_pmos w=0.15u l=0.2u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XR2BN  R2B     RT2      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XR2BP  R2B     RT2      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XR2N   R2      R2B      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XR2P   R2      R2B      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
* RW = REFRESH (after the clear stage) and not R1. It is wide because RW switches the wide refresh devices in X, ZA and ZAB.
XRWN1  RW      R1       VSS     VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u
XRWN2  RW      RDB      VSS     VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u
XRWP1  RW      R1       RWQ     VDD  sg13_lv_pmos w=3u    l=0.13u as=0.9p   ad=0.9p   ps=6.6u  pd=6.6u
XRWP2  RWQ     RDB      VDD     VDD  sg13_lv_pmos w=3u    l=0.13u as=0.9p   ad=0.9p   ps=6.6u  pd=6.6u
XRWBN  RWB     RW       VSS     VSS  sg13_lv_nmos w=1u    l=0.13u as=0.3p   ad=0.3p   ps=2.6u  pd=2.6u
XRWBP  RWB     RW       VDD     VDD  sg13_lv_pmos w=2u    l=0.13u as=0.6p   ad=0.6p   ps=4.6u  pd=4.6u
* RH = REFRESH and not R2
XRHN1  RH      R2       VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XRHN2  RH      REFB     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XRHP1  RH      R2       RHQ     VDD  sg13_lv_pmos w=1.2u  l=0.13u as=0.36p  ad=0.36p  ps=3u    pd=3u
XRHP2  RHQ     REFB     VDD     VDD  sg13_lv_pmos w=1.2u  l=0.13u as=0.36p  ad=0.36p  ps=3u    pd=3u
XRHBN  RHB     RH       VSS     VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u
XRHBP  RHB     RH       VDD     VDD  sg13_lv_pmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u

* ----------------------------------------------------------------- reset --
XRSBN  RESETB  RESET    VSS     VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u
XRSBP  RESETB  RESET    VDD     VDD  sg13_lv_pmos w=1.2u  l=0.13u as=0.36p  ad=0.36p  ps=3u    pd=3u
* reset tail, RTB rises a tail after RESET falls
XRTLN  RTL     RESETB   VSS     VSS  sg13_lv_nmos w=0.15u l=0.2u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XRTLP  RTL     RESETB   VDD     VDD  sg13_lv_pmos w=0.15u l=0.2u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XRTBN  RTB     RTL      VSS     VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u
XRTBP  RTB     RTL      VDD     VDD  sg13_lv_pmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u

* ----------------------------------------------------- PHI1 and the tail --
* X = not(OUT and (D1X or RW))
XXN1   X       D1X      XM      VSS  sg13_lv_nmos w=1u    l=0.13u as=0.3p   ad=0.3p   ps=2.6u  pd=2.6u
XXN2   XM      OUT      VSS     VSS  sg13_lv_nmos w=1u    l=0.13u as=0.3p   ad=0.3p   ps=2.6u  pd=2.6u
XXN3   X       RW       XM      VSS  sg13_lv_nmos w=1u    l=0.13u as=0.3p   ad=0.3p   ps=2.6u  pd=2.6u
XXP1   X       OUT      VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XXP2   X       D1X      XQ      VDD  sg13_lv_pmos w=1.3u  l=0.13u as=0.39p  ad=0.39p  ps=3.2u  pd=3.2u
XXP3   XQ      RW       VDD     VDD  sg13_lv_pmos w=2u    l=0.13u as=0.6p   ad=0.6p   ps=4.6u  pd=4.6u
* PHI1 driver, 8 fF
XPH1N  PHI1    X        VSS     VSS  sg13_lv_nmos w=0.55u l=0.13u as=0.165p ad=0.165p ps=1.7u  pd=1.7u
XPH1P  PHI1    X        VDD     VDD  sg13_lv_pmos w=1.1u  l=0.13u as=0.33p  ad=0.33p  ps=2.8u  pd=2.8u
* light copy of not X for the tail
XXTN   XT      X        VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XXTP   XT      X        VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u
* XTD, two stages after XT, starts TAIL1 after the C switch has opened: P1S
* falls two inverters after PHI1 in the charge pump, and a tail that pulled B
* down while the switch still conducted dragged C down with it
XXDAN  XDA     XT       VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XXDAP  XDA     XT       VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XXDN   XTD     XDA      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XXDP   XTD     XDA      VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u

* ------------------------------------------------------- HOLD1 and TAIL1 --
* Y = not(OUT and (D1H or RH)), sized to fall ahead of X
XYN1   Y       D1H      YM      VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u
XYN2   YM      OUT      VSS     VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u
XYN3   Y       RH       YM      VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u
XYP1   Y       OUT      VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XYP2   Y       D1H      YQ      VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p   ad=0.3p   ps=2.6u  pd=2.6u
XYP3   YQ      RH       VDD     VDD  sg13_lv_pmos w=2u    l=0.13u as=0.6p   ad=0.6p   ps=4.6u  pd=4.6u
* Latch S1 is set by XT once PHI1 has started and cleared by Y at the end of the hold.
* It keeps TAIL1 low in the gap where HOLD1 is already up and PHI1 is not.
XS1N1  S1      Y        VSS     VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u
XS1N2  S1      S1N      VSS     VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u
XS1P1  S1      Y        S1Q     VDD  sg13_lv_pmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u
XS1P2  S1Q     S1N      VDD     VDD  sg13_lv_pmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u
XS1N3  S1N     XT       VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XS1N4  S1N     S1       VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XS1P3  S1N     XT       S1R     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XS1P4  S1R     S1       VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XS1BN  S1B     S1       VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u
XS1BP  S1B     S1       VDD     VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p   ad=0.3p   ps=2.6u  pd=2.6u
* HOLD1 rises with Y and falls with S1B, the edge that also ends TAIL1.
XH1N1  HOLD1   Y        H1M     VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u
XH1N2  H1M     S1B      VSS     VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u
XH1P1  HOLD1   Y        VDD     VDD  sg13_lv_pmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u
XH1P2  HOLD1   S1B      VDD     VDD  sg13_lv_pmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u
XH1BN  HOLD1B  HOLD1    VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XH1BP  HOLD1B  HOLD1    VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u
* TAIL1 = not(XTD or S1B)
XT1N1  TAIL1   XTD      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XT1N2  TAIL1   S1B      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XT1P1  TAIL1   XTD      T1Q     VDD  sg13_lv_pmos w=1.2u  l=0.13u as=0.36p  ad=0.36p  ps=3u    pd=3u
XT1P2  T1Q     S1B      VDD     VDD  sg13_lv_pmos w=1.2u  l=0.13u as=0.36p  ad=0.36p  ps=3u    pd=3u

* -------------------------------------------------------------------- ZA --
* ZA = not(RESETB and (OUT or D1B and RWB)), one gate from OUT. RWB and RESETB
* rarely switch, so their devices are made wide to keep the kick path short.
XZN1   ZA      D1B      ZK      VSS  sg13_lv_nmos w=1.5u  l=0.13u as=0.45p  ad=0.45p  ps=3.6u  pd=3.6u
XZN2   ZK      RWB      ZM      VSS  sg13_lv_nmos w=5u    l=0.13u as=1.5p   ad=1.5p   ps=10.6u pd=10.6u
XZN3   ZA      OUT      ZM      VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XZN4   ZM      RESETB   VSS     VSS  sg13_lv_nmos w=5u    l=0.13u as=1.5p   ad=1.5p   ps=10.6u pd=10.6u
* OUT is placed next to ZA so that ZQ cannot dump charge into ZA after a PHI1 pulse.
XZP1   ZA      OUT      ZQ      VDD  sg13_lv_pmos w=1.6u  l=0.13u as=0.48p  ad=0.48p  ps=3.8u  pd=3.8u
XZP2   ZQ      D1B      VDD     VDD  sg13_lv_pmos w=2u    l=0.13u as=0.6p   ad=0.6p   ps=4.6u  pd=4.6u
XZP3   ZQ      RWB      VDD     VDD  sg13_lv_pmos w=2u    l=0.13u as=0.6p   ad=0.6p   ps=4.6u  pd=4.6u
XZP4   ZA      RESETB   VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u
* ZAB is the complement of ZA built from the same inputs, one gate earlier than an
* inverter on ZA.
XZBN1  ZAB     RESET    VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XZBN2  ZAB     OUTB     ZBM     VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u
XZBN3  ZBM     D1       VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u
XZBN4  ZBM     RW       VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u
XZBP1  ZBQ     RESET    VDD     VDD  sg13_lv_pmos w=2.5u  l=0.13u as=0.75p  ad=0.75p  ps=5.6u  pd=5.6u
XZBP2  ZAB     OUTB     ZBQ     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XZBP3  ZAB     D1       ZBR     VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p   ad=0.3p   ps=2.6u  pd=2.6u
XZBP4  ZBR     RW       ZBQ     VDD  sg13_lv_pmos w=2.5u  l=0.13u as=0.75p  ad=0.75p  ps=5.6u  pd=5.6u

* ------------------------------------------------------ HOLD2 and TAIL2B --
* HOLD2 = not(RESETB and RTB and (OUT or D2B and RHB))
XH2N1  HOLD2   D2B      H2K     VSS  sg13_lv_nmos w=0.7u  l=0.13u as=0.21p  ad=0.21p  ps=2u    pd=2u
XH2N2  H2K     RHB      H2M     VSS  sg13_lv_nmos w=1.4u  l=0.13u as=0.42p  ad=0.42p  ps=3.4u  pd=3.4u
XH2N3  HOLD2   OUT      H2M     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XH2N4  H2M     RTB      H2J     VSS  sg13_lv_nmos w=2u    l=0.13u as=0.6p   ad=0.6p   ps=4.6u  pd=4.6u
XH2N5  H2J     RESETB   VSS     VSS  sg13_lv_nmos w=2u    l=0.13u as=0.6p   ad=0.6p   ps=4.6u  pd=4.6u
XH2P1  HOLD2   OUT      H2Q     VDD  sg13_lv_pmos w=0.5u  l=0.13u as=0.15p  ad=0.15p  ps=1.6u  pd=1.6u
XH2P2  H2Q     D2B      VDD     VDD  sg13_lv_pmos w=0.7u  l=0.13u as=0.21p  ad=0.21p  ps=2u    pd=2u
XH2P3  H2Q     RHB      VDD     VDD  sg13_lv_pmos w=0.7u  l=0.13u as=0.21p  ad=0.21p  ps=2u    pd=2u
XH2P4  HOLD2   RESETB   VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XH2P5  HOLD2   RTB      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
* tail latch, set by ZA
XS2N1  S2B     ZA       VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XS2N2  S2B     S2       S2M     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XS2N3  S2M     HOLD2    VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XS2P1  S2Q     ZA       VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XS2P2  S2B     S2       S2Q     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XS2P3  S2B     HOLD2    S2Q     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XS2N   S2      S2B      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XS2P   S2      S2B      VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
* TAIL2B = not(ZAB and S2 and HOLD2), latest input on top
XT2N1  TAIL2B  ZAB      T2M     VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u
XT2N2  T2M     S2       T2K     VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u
XT2N3  T2K     HOLD2    VSS     VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u
XT2P1  TAIL2B  ZAB      VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u
XT2P2  TAIL2B  S2       VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u
XT2P3  TAIL2B  HOLD2    VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u

.ends pulse_gen
