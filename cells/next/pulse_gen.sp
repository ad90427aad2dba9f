* ----------------------------------------------------------------------------
* pulse_gen.sp  --  switch phases, kicks, tails and holds
* ----------------------------------------------------------------------------
* Junction rule for every MOS: as = ad = W x 0.30u, ps = pd = 2 x (W + 0.30u).
.subckt pulse_gen OUT RESET REFRESH VBN VBP P1S P4S KC P2S KAB LIM HOLD1 TAIL1 HOLD2 TAIL2B VDD VSS

* -------------------------------------------------------------------- inputs --
XOBN     OB      OUT     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ OB drives eight gates
XOBP     OB      OUT     VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u  $ OB drives eight gates
XOBFN    OBF     OUT     VSS     VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ OBF drives X2 alone, 1.6u of gate
XOBFP    OBF     OUT     VDD     VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p   ad=0.3p   ps=2.6u  pd=2.6u  $ OBF drives X2 alone, 1.6u of gate
XRBN     RB      RESET   VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, two gates
XRBP     RB      RESET   VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, two gates

* ----------------------------------------------------------- refresh request --
* F inverts the line input until stage 2 has flipped, then DONE holds it off
* until REFRESH falls, so one REFRESH pulse fires one sequence.
* M2B is held high and CD low while REFRESH is low, which keeps the compare of
* stage 2 with OUT from switching on every data edge. The line has settled
* before a refresh, so CD is already low when the hold is released.
XRFN     RFB     REFRESH VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XRFP     RFB     REFRESH VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XM2BN1   M2B     M2      M2BM1   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XM2BN2   M2BM1   REFRESH VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XM2BP1   M2B     M2      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, refresh logic only
XM2BP2   M2B     REFRESH VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XCDN1    CD      M2      CDM1    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XCDN2    CDM1    OB      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XCDN3    CD      M2B     CDM2    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XCDN4    CDM2    OUT     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XCDP1    CD      M2      CDQ1    VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, refresh logic only
XCDP2    CD      OB      CDQ1    VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, refresh logic only
XCDP3    CDQ1    M2B     CDQ2    VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, refresh logic only
XCDP4    CDQ1    OUT     CDQ2    VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, refresh logic only
XCDN5    CD      RFB     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XCDP5    CDQ2    RFB     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, refresh logic only
XDBN1    DB      DONE    DBM1    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XDBN2    DB      CD      DBM1    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XDBN3    DBM1    REFRESH VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XDBP1    DB      DONE    DBQ1    VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XDBP2    DBQ1    CD      VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XDBP3    DB      REFRESH VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XDNN     DONE    DB      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XDNP     DONE    DB      VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XFBN1    FB      REFRESH FBM1    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XFBN2    FBM1    DB      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XFBP1    FB      REFRESH VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XFBP2    FB      DB      VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XFN      F       FB      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XFP      F       FB      VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, refresh logic only
XLBN1    LB      OUT     LBM1    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, drives one starved stage
XLBN2    LBM1    FB      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, drives one starved stage
XLBN3    LB      OB      LBM2    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, drives one starved stage
XLBN4    LBM2    F       VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, drives one starved stage
XLBP1    LB      OUT     LBQ1    VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, drives one starved stage
XLBP2    LB      FB      LBQ1    VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, drives one starved stage
XLBP3    LBQ1    OB      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, drives one starved stage
XLBP4    LBQ1    F       VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, drives one starved stage

* ---------------------------------------------------------------- delay line --
* Current-starved stages on unit mirrors (w=1u l=1u, I_U each), so the phase
* follows the bias. Stage 1 (XL1SN and XL1SP) alone sets PHI1 and the end
* of a refresh pre-phase on P4S. The three stages set PHI2. LIM is no longer
* driven, because the first stage has no current limit.
XL1SP    L1VP    VBP     VDD     VDD  sg13_lv_pmos w=4u    l=1u    as=1.2p   ad=1.2p   ps=8.6u  pd=8.6u  $ 4 units of bias, stage 1
XL1P     N1      LB      L1VP    VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, current set by the mirror
XL1N     N1      LB      L1VN    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, current set by the mirror
XL1SN    L1VN    VBN     VSS     VSS  sg13_lv_nmos w=4u    l=1u    as=1.2p   ad=1.2p   ps=8.6u  pd=8.6u  $ 4 units of bias, stage 1
XM1N     M1      N1      VSS     VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ ends PHI1, 12 fF of X1 and X4 gates
XM1P     M1      N1      VDD     VDD  sg13_lv_pmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u  $ as XM1N
XL2SP    L2VP    VBP     VDD     VDD  sg13_lv_pmos w=4u    l=1u    as=1.2p   ad=1.2p   ps=8.6u  pd=8.6u  $ 4 units of bias, stage 2
XL2P     N2      M1      L2VP    VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, current set by the mirror
XL2N     N2      M1      L2VN    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, current set by the mirror
XL2SN    L2VN    VBN     VSS     VSS  sg13_lv_nmos w=4u    l=1u    as=1.2p   ad=1.2p   ps=8.6u  pd=8.6u  $ 4 units of bias, stage 2
XM2N     M2      N2      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, drives stage 3 and CD
XM2P     M2      N2      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, drives stage 3 and CD
XL3SP    L3VP    VBP     VDD     VDD  sg13_lv_pmos w=10u   l=1u    as=3p     ad=3p     ps=20.6u pd=20.6u  $ 10 units of bias, stage 3
XL3P     N3      M2      L3VP    VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, current set by the mirror
XL3N     N3      M2      L3VN    VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, current set by the mirror
XL3SN    L3VN    VBN     VSS     VSS  sg13_lv_nmos w=10u   l=1u    as=3p     ad=3p     ps=20.6u pd=20.6u  $ 10 units of bias, stage 3
XM3N     M3      N3      VSS     VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ drives DL, 0.8u of gate
XM3P     M3      N3      VDD     VDD  sg13_lv_pmos w=0.8u  l=0.13u as=0.24p  ad=0.24p  ps=2.2u  pd=2.2u  $ drives DL, 0.8u of gate
* DL also waits for P4S to fall, so the refresh pre-phase never overlaps P2S
XDLN1    DL      M3      DLM1    VSS  sg13_lv_nmos w=0.35u l=0.13u as=0.105p ad=0.105p ps=1.3u  pd=1.3u  $ narrow, trims the end of PHI2
XDLN2    DLM1    RB      VSS     VSS  sg13_lv_nmos w=0.35u l=0.13u as=0.105p ad=0.105p ps=1.3u  pd=1.3u  $ narrow, trims the end of PHI2
XDLN3    DL      P4S     VSS     VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ drives X2, 1.3u of gate
XDLP1    DL      M3      DLQ1    VDD  sg13_lv_pmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ drives X2, 1.3u of gate
XDLP2    DL      RB      DLQ1    VDD  sg13_lv_pmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ drives X2, 1.3u of gate
XDLP3    DLQ1    P4S     VDD     VDD  sg13_lv_pmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ drives X2, 1.3u of gate

* ----------------------------------------------------------------------- P1S --
* two stages from OUT, driver for 25 fF
XX1N1    X1      OUT     X1M1    VSS  sg13_lv_nmos w=1.4u  l=0.13u as=0.42p  ad=0.42p  ps=3.4u  pd=3.4u  $ stacked, X1 falls within 30 ps of OUT
XX1N2    X1M1    M1      VSS     VSS  sg13_lv_nmos w=1.4u  l=0.13u as=0.42p  ad=0.42p  ps=3.4u  pd=3.4u  $ stacked, X1 falls within 30 ps of OUT
XX1P1    X1      OUT     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, the OUT fall is not timed here
XX1P2    X1      M1      VDD     VDD  sg13_lv_pmos w=1.2u  l=0.13u as=0.36p  ad=0.36p  ps=3u    pd=3u  $ ends PHI1 within 30 ps of M1
XP1SN    P1S     X1      VSS     VSS  sg13_lv_nmos w=2u    l=0.13u as=0.6p   ad=0.6p   ps=4.6u  pd=4.6u  $ P1S drives CZ, S1 and Q1B, 2.5u of gate
XP1SP    P1S     X1      VDD     VDD  sg13_lv_pmos w=4u    l=0.13u as=1.2p   ad=1.2p   ps=8.6u  pd=8.6u  $ P1S drives CZ, S1 and Q1B, 2.5u of gate

* ----------------------------------------------------------------------- P4S --
* P4S runs only in a refresh with OUT low, from REFRESH until stage 1 ends.
* After a data rise A is left floating, so it enters the next PHI2 near V_M.
XX4N3    X4      OB      X4M2    VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ refresh path, not timed
XX4N4    X4M2    F       X4M3    VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ refresh path, not timed
XX4N5    X4M3    M1      VSS     VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ refresh path, not timed
XX4P3    X4      OB      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, the P4S end is not timed
XX4P4    X4      F       VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, the P4S end is not timed
XX4P5    X4      M1      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, the P4S end is not timed
XP4SN    P4S     X4      VSS     VSS  sg13_lv_nmos w=1u    l=0.13u as=0.3p   ad=0.3p   ps=2.6u  pd=2.6u  $ P4S load 25 fF (MN4, footer NOR)
XP4SP    P4S     X4      VDD     VDD  sg13_lv_pmos w=3u    l=0.13u as=0.9p   ad=0.9p   ps=6.6u  pd=6.6u  $ P4S load 25 fF (MN4, footer NOR)

* ----------------------------------------------------------------------- P2S --
* OBF serves this path alone, driver for 15 fF
XX2N1    X2      OBF     X2M1    VSS  sg13_lv_nmos w=1.3u  l=0.13u as=0.39p  ad=0.39p  ps=3.2u  pd=3.2u  $ stacked, X2 falls within 30 ps of OUT
XX2N2    X2M1    DL      VSS     VSS  sg13_lv_nmos w=1.3u  l=0.13u as=0.39p  ad=0.39p  ps=3.2u  pd=3.2u  $ stacked, X2 falls within 30 ps of OUT
XX2P1    X2      OBF     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, the OUT rise is not timed here
XX2P2    X2      DL      VDD     VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p   ad=0.3p   ps=2.6u  pd=2.6u  $ ends PHI2 within 30 ps of DL
XP2SN    P2S     X2      VSS     VSS  sg13_lv_nmos w=1.4u  l=0.13u as=0.42p  ad=0.42p  ps=3.4u  pd=3.4u  $ P2S drives 15 fF (MNZ, S2, Q2B)
XP2SP    P2S     X2      VDD     VDD  sg13_lv_pmos w=2.8u  l=0.13u as=0.84p  ad=0.84p  ps=6.2u  pd=6.2u  $ P2S drives 15 fF (MNZ, S2, Q2B)

* ------------------------------------------------------------------ PHI1 end --
* Q1 marks that P1S has been high. E1B falls once P1S is back low, which starts
* TAIL1 and KC three gates after the P1S edge, well below 0.2 V.
* sense of the switch gate, threshold below VDD/2
XS1N     S1      P1S     VSS     VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ wider than the PMOS for a low threshold
XS1P     S1      P1S     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ narrow, see the NMOS
XQ1BN1   Q1B     Q1      Q1BM1   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XQ1BN2   Q1BM1   I4      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XQ1BN3   Q1B     P1S     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XQ1BP1   Q1B     Q1      Q1BQ1   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XQ1BP2   Q1B     I4      Q1BQ1   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XQ1BP3   Q1BQ1   P1S     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XQ1N     Q1      Q1B     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XQ1P     Q1      Q1B     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XE1BN1   E1B     Q1      E1BM1   VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ stacked, starts TAIL1 and KC
XE1BN2   E1BM1   S1      VSS     VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ stacked, starts TAIL1 and KC
XE1BP1   E1B     Q1      VDD     VDD  sg13_lv_pmos w=0.2u  l=0.13u as=0.06p  ad=0.06p  ps=1u    pd=1u  $ weak, the E1B rise is not timed
XE1BP2   E1B     S1      VDD     VDD  sg13_lv_pmos w=0.2u  l=0.13u as=0.06p  ad=0.06p  ps=1u    pd=1u  $ weak, the E1B rise is not timed
* tail length, I2 and I3
XI1N     I1      E1B     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum
XI1P     I1      E1B     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum
XI2N     I2      I1      VSS     VSS  sg13_lv_nmos w=0.15u l=0.2u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ long channel, sets the TAIL1 length
XI2P     I2      I1      VDD     VDD  sg13_lv_pmos w=0.15u l=0.2u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ long channel, sets the TAIL1 length
XI3N     I3      I2      VSS     VSS  sg13_lv_nmos w=0.15u l=0.2u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ long channel, sets the TAIL1 length
XI3P     I3      I2      VDD     VDD  sg13_lv_pmos w=0.15u l=0.2u  as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ long channel, sets the TAIL1 length
XI4N     I4      I3      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum
XI4P     I4      I3      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum
XT1N1    TAIL1   E1B     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, the TAIL1 fall is not timed
XT1N2    TAIL1   I3      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, the TAIL1 fall is not timed
XT1P1    TAIL1   E1B     T1Q1    VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u  pd=1.5u  $ stacked, drives the 1u MNB gate
XT1P2    T1Q1    I3      VDD     VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.135p ad=0.135p ps=1.5u  pd=1.5u  $ stacked, drives the 1u MNB gate
XYN1     Y       KC      YM1     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XYN2     YM1     S1      YM2     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XYN3     YM2     S2      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XYP1     Y       KC      VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XYP2     Y       S1      VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XYP3     Y       S2      VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
* KC driver for 15 fF; falls while P1S or P2S is high
XKCN1    KC      E1B     KCM1    VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ stacked, KC falls in PHI1 or PHI2
XKCN2    KCM1    Y       VSS     VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ stacked, KC falls in PHI1 or PHI2
XKCP1    KC      E1B     VDD     VDD  sg13_lv_pmos w=0.9u  l=0.13u as=0.27p  ad=0.27p  ps=2.4u  pd=2.4u  $ KC rises within 40 ps of E1B
XKCP2    KC      Y       VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, holds KC high

* --------------------------------------------------------------------- HOLD1 --
* A1 is armed while OUT is low and by F
XA1BN1   A1B     A1      A1BM1   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XA1BN2   A1BM1   I4      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XA1BN3   A1B     OB      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XA1BN4   A1B     F       VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XA1BP1   A1B     A1      A1BQ1   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XA1BP2   A1B     I4      A1BQ1   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XA1BP3   A1BQ1   OB      A1BQ2   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XA1BP4   A1BQ2   F       VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XA1N     A1      A1B     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XA1P     A1      A1B     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XH1BN1   HOLD1B  OUT     H1BM1   VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u  $ stacked, HOLD1 rises with OUT
XH1BN2   H1BM1   A1      VSS     VSS  sg13_lv_nmos w=0.6u  l=0.13u as=0.18p  ad=0.18p  ps=1.8u  pd=1.8u  $ stacked, HOLD1 rises with OUT
XH1BP1   HOLD1B  OUT     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, the HOLD1 fall is not timed
XH1BP2   HOLD1B  A1      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, the HOLD1 fall is not timed
XH1N     HOLD1   HOLD1B  VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ drives the output gate, 3.5u of gate
XH1P     HOLD1   HOLD1B  VDD     VDD  sg13_lv_pmos w=0.9u  l=0.13u as=0.27p  ad=0.27p  ps=2.4u  pd=2.4u  $ drives the output gate, 3.5u of gate

* ------------------------------------------------------------------ PHI2 end --
* as PHI1, with the KAB kick ahead of TAIL2B; RESET sets KAB and Q2
XS2N     S2      P2S     VSS     VSS  sg13_lv_nmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ wider than the PMOS for a low threshold
XS2P     S2      P2S     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ narrow, see the NMOS
XQ2BN1   Q2B     Q2      Q2BM1   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XQ2BN2   Q2BM1   J4      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XQ2BN3   Q2B     P2S     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XQ2BP1   Q2B     Q2      Q2BQ1   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XQ2BP2   Q2B     J4      Q2BQ1   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XQ2BP3   Q2BQ1   P2S     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XQ2N     Q2      Q2B     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XQ2P     Q2      Q2B     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XE2BN1   E2B     Q2      E2BM1   VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ stacked, starts KAB and TAIL2B
XE2BN2   E2BM1   S2      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ stacked, starts KAB and TAIL2B
XE2BP1   E2B     Q2      VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, the E2B rise is not timed
XE2BP2   E2B     S2      VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum, the E2B rise is not timed
XKBBN1   KABB    KAB     KBBM1   VSS  sg13_lv_nmos w=0.2u  l=0.13u as=0.06p  ad=0.06p  ps=1u    pd=1u  $ minimum latch
XKBBN2   KABB    F       KBBM1   VSS  sg13_lv_nmos w=0.2u  l=0.13u as=0.06p  ad=0.06p  ps=1u    pd=1u  $ minimum latch
XKBBN3   KABB    RESET   KBBM1   VSS  sg13_lv_nmos w=0.2u  l=0.13u as=0.06p  ad=0.06p  ps=1u    pd=1u  $ minimum latch
XKBBN5   KABB    P1S     KBBM1   VSS  sg13_lv_nmos w=0.2u  l=0.13u as=0.06p  ad=0.06p  ps=1u    pd=1u  $ minimum latch
XKBBN4   KBBM1   E2B     VSS     VSS  sg13_lv_nmos w=0.2u  l=0.13u as=0.06p  ad=0.06p  ps=1u    pd=1u  $ minimum latch
XKBBP1   KABB    KAB     KBBQ1   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XKBBP2   KBBQ1   F       KBBQ2   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XKBBP3   KBBQ2   RESET   KBBQ3   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XKBBP5   KBBQ3   P1S     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XKBBP4   KABB    E2B     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XKABN    KAB     KABB    VSS     VSS  sg13_lv_nmos w=0.2u  l=0.13u as=0.06p  ad=0.06p  ps=1u    pd=1u  $ drives C_KA, under 10 fF
XKABP    KAB     KABB    VDD     VDD  sg13_lv_pmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ drives C_KA, under 10 fF
* tail length, J2 and J3
XJ1N     J1      E2B     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum
XJ1P     J1      E2B     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum
XJ2N     J2      J1      VSS     VSS  sg13_lv_nmos w=0.15u l=0.38u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ long channel, sets the TAIL2B length
XJ2P     J2      J1      VDD     VDD  sg13_lv_pmos w=0.15u l=0.38u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ long channel, sets the TAIL2B length
XJ3N     J3      J2      VSS     VSS  sg13_lv_nmos w=0.15u l=0.38u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ long channel, sets the TAIL2B length
XJ3P     J3      J2      VDD     VDD  sg13_lv_pmos w=0.15u l=0.38u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ long channel, sets the TAIL2B length
XJ4N     J4      J3      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum
XJ4P     J4      J3      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum
XT2N1    TAIL2B  KABB    T2M1    VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ stacked, TAIL2B falls within 40 ps
XT2N2    T2M1    J1      T2M2    VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ stacked, TAIL2B falls within 40 ps
XT2N3    T2M2    J4      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ stacked, TAIL2B falls within 40 ps
XT2P1    TAIL2B  KABB    VDD     VDD  sg13_lv_pmos w=0.2u  l=0.13u as=0.06p  ad=0.06p  ps=1u    pd=1u  $ minimum, the TAIL2B rise is not timed
XT2P2    TAIL2B  J1      VDD     VDD  sg13_lv_pmos w=0.2u  l=0.13u as=0.06p  ad=0.06p  ps=1u    pd=1u  $ minimum, the TAIL2B rise is not timed
XT2P3    TAIL2B  J4      VDD     VDD  sg13_lv_pmos w=0.2u  l=0.13u as=0.06p  ad=0.06p  ps=1u    pd=1u  $ minimum, the TAIL2B rise is not timed

* --------------------------------------------------------------------- HOLD2 --
* A2 is armed while OUT is high, by F and by RESET; HOLD2 is one gate from OUT
XA2BN1   A2B     A2      A2BM1   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XA2BN2   A2BM1   J4      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XA2BN3   A2B     OUT     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XA2BN4   A2B     F       VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XA2BN5   A2B     RESET   VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XA2BP1   A2B     A2      A2BQ1   VDD  sg13_lv_pmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ series of five, 0.4u each
XA2BP2   A2B     J4      A2BQ1   VDD  sg13_lv_pmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ series of five, 0.4u each
XA2BP3   A2BQ1   OUT     A2BQ2   VDD  sg13_lv_pmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ series of five, 0.4u each
XA2BP4   A2BQ2   F       A2BQ3   VDD  sg13_lv_pmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ series of five, 0.4u each
XA2BP5   A2BQ3   RESET   VDD     VDD  sg13_lv_pmos w=0.4u  l=0.13u as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ series of five, 0.4u each
XA2N     A2      A2B     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u  pd=0.9u  $ minimum latch
XA2P     A2      A2B     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum latch
XH2N1    HOLD2   A2B     H2M1    VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ HOLD2 falls one gate after OUT
XH2N2    HOLD2   OUT     H2M1    VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ HOLD2 falls one gate after OUT
XH2N3    H2M1    RB      VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ HOLD2 falls one gate after OUT
XH2P1    HOLD2   A2B     H2Q1    VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p   ad=0.3p   ps=2.6u  pd=2.6u  $ series pair, HOLD2 rises within 40 ps of OUT
XH2P2    H2Q1    OUT     VDD     VDD  sg13_lv_pmos w=1u    l=0.13u as=0.3p   ad=0.3p   ps=2.6u  pd=2.6u  $ series pair, HOLD2 rises within 40 ps of OUT
XH2P3    HOLD2   RB      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u  $ minimum, RESET only
.ends pulse_gen
