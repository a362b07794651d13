* ----------------------------------------------------------------------------
* tw_sr.sp   set-reset latch with output buffer
* ----------------------------------------------------------------------------

.subckt tw_sr VDD VSS S R PD CLKB Q EQ

* ---------------------------------------------------------------- input inverters

* Skewed low to catch the rising latch output early. The latch outputs see
* only these two equal inverters, because driving the set-reset gates
* directly loaded them by the stored state and moved the trip point by
* 0.8 mV with the previous decision.
XSN_N    SN    S     VSS    VSS  sg13_lv_nmos w=1u    l=0.13u
XSN_P    SN    S     VDD    VDD  sg13_lv_pmos w=0.5u  l=0.13u
XRN_N    RN    R     VSS    VSS  sg13_lv_nmos w=1u    l=0.13u
XRN_P    RN    R     VDD    VDD  sg13_lv_pmos w=0.5u  l=0.13u

XPDN_N   PDN   PD    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XPDN_P   PDN   PD    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u

* ---------------------------------------------------------------- latch

* QI = nand(SN, QB)
XQI_P1   QI    SN    VDD    VDD  sg13_lv_pmos w=2u    l=0.13u ng=2
XQI_P2   QI    QB    VDD    VDD  sg13_lv_pmos w=0.5u  l=0.13u
XQI_N1   QIM   SN    VSS    VSS  sg13_lv_nmos w=1u    l=0.13u
XQI_N2   QI    QB    QIM    VSS  sg13_lv_nmos w=1u    l=0.13u

* QB = nand(RN, QI, PDN), low when set
XQB_P1   QB    RN    VDD    VDD  sg13_lv_pmos w=2u    l=0.13u ng=2
XQB_P2   QB    QI    VDD    VDD  sg13_lv_pmos w=0.5u  l=0.13u
XQB_P3   QB    PDN   VDD    VDD  sg13_lv_pmos w=0.5u  l=0.13u
XQB_N1   QBM1  RN    VSS    VSS  sg13_lv_nmos w=2u    l=0.13u ng=2
XQB_N2   QBM2  PDN   QBM1   VSS  sg13_lv_nmos w=2u    l=0.13u ng=2
XQB_N3   QB    QI    QBM2   VSS  sg13_lv_nmos w=2u    l=0.13u ng=2

* ---------------------------------------------------------------- output

* 20 fF load
XOUT_N   Q     QB    VSS    VSS  sg13_lv_nmos w=1.5u  l=0.13u
XOUT_P   Q     QB    VDD    VDD  sg13_lv_pmos w=3u    l=0.13u ng=2

* ---------------------------------------------------------------- equaliser enable

* complements of the input inverters, equal load on both sides
XSP_N    SP    SN    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XSP_P    SP    SN    VDD    VDD  sg13_lv_pmos w=0.5u  l=0.13u
XRP_N    RP    RN    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XRP_P    RP    RN    VDD    VDD  sg13_lv_pmos w=0.5u  l=0.13u

* SAME = xnor(SN, RN) = aoi22(SN RP, SP RN)
* Both latch outputs rise together before one falls back, so "either
* decided" would fire early. Only exactly one high output counts.
XSA_P1   SAMEM SN    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u
XSA_P2   SAMEM RP    VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u
XSA_P3   SAME  SP    SAMEM  VDD  sg13_lv_pmos w=0.6u  l=0.13u
XSA_P4   SAME  RN    SAMEM  VDD  sg13_lv_pmos w=0.6u  l=0.13u
XSA_N1   SAME  SN    SAN1   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XSA_N2   SAN1  RP    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XSA_N3   SAME  SP    SAN2   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XSA_N4   SAN2  RN    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u

* EQ = nor(CLKB, SAME): high once decided, low from the falling edge
XEQ_P1   EQM   CLKB  VDD    VDD  sg13_lv_pmos w=0.6u  l=0.13u
XEQ_P2   EQ    SAME  EQM    VDD  sg13_lv_pmos w=0.6u  l=0.13u
XEQ_N1   EQ    CLKB  VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XEQ_N2   EQ    SAME  VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u

.ends tw_sr
