* ----------------------------------------------------------------------------
* tw_sr.sp   set-reset latch with output buffer
* ----------------------------------------------------------------------------

.subckt tw_sr VDD VSS S R PD Q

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

.ends tw_sr
